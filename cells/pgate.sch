v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PGB}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VSS}
T {pgate: periphery header VDD -> VDDP, two pMOS in series (gate PGB, off in hold), and VDDP decoupling.} -300 -800 0 0 0.3 0.3 {}
T {Width from the hold-leakage line (15 nA at ff/85C/1.32V): two 10 um pMOS in series leak 9.8 nA there (kit models, transient).} -300 -760 0 0 0.3 0.3 {}
T {The header carries the periphery average (~0.1 mA, ~30 mV); the current peaks (2-5 mA for ~0.2-0.5 ns, e.g. 0.4 pC to} -300 -720 0 0 0.3 0.3 {}
T {restore 16 bitlines after a write) come from the decoupling. It is thin-oxide nMOS gate capacitance: about 9 fF/um2 (estimate) against} -300 -680 0 0 0.3 0.3 {}
T {1.5 fF/um2 for cap_cmim, and it is on VDDP, which is off in hold, so its gate leakage costs nothing in hold.} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PGB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {header, upper: 10/0.13 ng=4; the stack of two sets the off leakage (9.8 nA at ff/85C)} 40 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PGB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VDDP}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {header, lower: 10/0.13 ng=4; on: the pair is ~0.4 kohm at tt, ~0.54 kohm at ss (pgate_tb: 41 / 54 mV at 0.1 mA)} 540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=VDDP}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {VDDP decoupling: nMOS gate 100/2 ng=20 (~1.8 pF, estimated from ~9 fF/um2); L 2 um keeps the channel resistance low} 1040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=VDDP}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {VDDP decoupling: nMOS gate 100/2 ng=20 (~1.8 pF, estimated from ~9 fF/um2); L 2 um keeps the channel resistance low} 1540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {VDDP decoupling: nMOS gate 100/2 ng=20 (~1.8 pF, estimated from ~9 fF/um2); L 2 um keeps the channel resistance low} 2040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN4 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {VDDP decoupling: nMOS gate 100/2 ng=20 (~1.8 pF, estimated from ~9 fF/um2); L 2 um keeps the channel resistance low} 2540 40 0 0 0.12 0.12 {}
