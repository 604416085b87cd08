v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VM}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=NW}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VM}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=NW}
T {PU left 0.15u/0.13u: minimum; loses to PG at WL = VDD with V_M stepped down (write); body on NW = VDD, reverse-biased in hold (off current 20x lower)} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {PD left 0.20u/0.13u: width of least off current (ff/85C: 284 pA at 0.20u, 367 pA at 0.15u, 334 pA at 0.30u; longer L leaks more); gate at V_M beats PG at WL = V_W(read)} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=VM}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=NW}
T {PU right 0.15u/0.13u: as PU left} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {PD right 0.20u/0.13u: as PD left} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=BL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {PG left 0.20u/0.13u: as PD (least off current), ratio 1 to PD: read stability from the stepped-down WL; -3.5 sigma cell sinks 4 uA at v_nw 0.3 V, ss} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
T {PG right 0.20u/0.13u: as PG left} 660 180 0 0 0.2 0.2 {}
T {replica bitcell: the bitcell's devices and sizes, node Q tied to VSS, so it always pulls BL when WL is high (QB held high by PU right)} -400 -420 0 0 0.25 0.25 {}
