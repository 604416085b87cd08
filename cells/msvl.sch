v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CM}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=PDM}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=T0}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=T1}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=T2}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=T3}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=ENR}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VM}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=VSS}
T {M-SVL: cell supply V_M. Read (CM = 0): pSm lifts V_M to VDD. Write and hold (CM = 1): V_M = VDD - Vgs of the nSm followers at the array's own load; PDM (low pulse) lets pSmd drop V_M on entry. Trim legs 1, 2, 4, 8 units on when ENR and T(n); in hold (ENR = 0) only the base leg.} -600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPSM l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CM}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VM}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {pSm 8u/0.13u, 8 fingers: lifts C_M (272 cells + wire, about 0.6 pF) from its lowest step (code 0, ss) to within 50 mV of VDD in 0.8 ns: 0.29 ns at ss from 0.84 V} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPSMD l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VM}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=PDM}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {pSmd 2u/0.13u: pulls C_M down during the PDM pulse; a pMOS to VSS stops near |Vtp| by itself} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MB1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {nSm base leg, upper diode 0.2u/0.13u: two diodes in series set V_M(hold) = VDD - 2 Vgs at the array's leakage (lower V_M, less hold leakage; the cell keeps its data far below it)} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MB2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VM}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {nSm base leg, lower diode 0.2u/0.13u: width of least off current, as the cell's} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=ML0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=G0}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=VM}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=VSS}
T {nSm trim leg 0: 1 unit(s) of 0.3u/0.13u as 1 finger(s); gate high (follower from VDD) when ENR and T0; in read its source sits at VDD and it carries nothing} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=T0}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=NB0}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=VDD}
T {NAND(ENR, T) and inverter: minimum size, static but for hold entry and exit} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ENR}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=NB0}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=NB0}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=T0}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=X0}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MNB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l33 lab=X0}
C {lab_pin.sym} 880 350 0 0 {name=l34 lab=ENR}
C {lab_pin.sym} 920 380 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 350 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=NB0}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=G0}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l41 lab=G0}
C {lab_pin.sym} 1180 350 0 0 {name=l42 lab=NB0}
C {lab_pin.sym} 1220 380 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 350 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=ML1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l46 lab=G1}
C {lab_pin.sym} 1820 -270 0 1 {name=l47 lab=VM}
C {lab_pin.sym} 1820 -300 0 1 {name=l48 lab=VSS}
T {nSm trim leg 1: 2 unit(s) of 0.3u/0.13u as 2 finger(s); gate high (follower from VDD) when ENR and T1; in read its source sits at VDD and it carries nothing} 1860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=T1}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=NB1}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=VDD}
T {NAND(ENR, T) and inverter: minimum size, static but for hold entry and exit} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l54 lab=ENR}
C {lab_pin.sym} 2120 30 0 1 {name=l55 lab=NB1}
C {lab_pin.sym} 2120 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=NB1}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=T1}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=X1}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l61 lab=X1}
C {lab_pin.sym} 1780 350 0 0 {name=l62 lab=ENR}
C {lab_pin.sym} 1820 380 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 350 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l66 lab=NB1}
C {lab_pin.sym} 2120 230 0 1 {name=l67 lab=G1}
C {lab_pin.sym} 2120 200 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 350 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l69 lab=G1}
C {lab_pin.sym} 2080 350 0 0 {name=l70 lab=NB1}
C {lab_pin.sym} 2120 380 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 350 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=ML2 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2680 -300 0 0 {name=l74 lab=G2}
C {lab_pin.sym} 2720 -270 0 1 {name=l75 lab=VM}
C {lab_pin.sym} 2720 -300 0 1 {name=l76 lab=VSS}
T {nSm trim leg 2: 4 unit(s) of 0.3u/0.13u as 4 finger(s); gate high (follower from VDD) when ENR and T2; in read its source sits at VDD and it carries nothing} 2760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l78 lab=T2}
C {lab_pin.sym} 2720 30 0 1 {name=l79 lab=NB2}
C {lab_pin.sym} 2720 0 0 1 {name=l80 lab=VDD}
T {NAND(ENR, T) and inverter: minimum size, static but for hold entry and exit} 2760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l82 lab=ENR}
C {lab_pin.sym} 3020 30 0 1 {name=l83 lab=NB2}
C {lab_pin.sym} 3020 0 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l85 lab=NB2}
C {lab_pin.sym} 2680 200 0 0 {name=l86 lab=T2}
C {lab_pin.sym} 2720 230 0 1 {name=l87 lab=X2}
C {lab_pin.sym} 2720 200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 350 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 320 0 1 {name=l89 lab=X2}
C {lab_pin.sym} 2680 350 0 0 {name=l90 lab=ENR}
C {lab_pin.sym} 2720 380 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2720 350 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2980 200 0 0 {name=l94 lab=NB2}
C {lab_pin.sym} 3020 230 0 1 {name=l95 lab=G2}
C {lab_pin.sym} 3020 200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 350 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 320 0 1 {name=l97 lab=G2}
C {lab_pin.sym} 2980 350 0 0 {name=l98 lab=NB2}
C {lab_pin.sym} 3020 380 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3020 350 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=ML3 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3580 -300 0 0 {name=l102 lab=G3}
C {lab_pin.sym} 3620 -270 0 1 {name=l103 lab=VM}
C {lab_pin.sym} 3620 -300 0 1 {name=l104 lab=VSS}
T {nSm trim leg 3: 8 unit(s) of 0.3u/0.13u as 8 finger(s); gate high (follower from VDD) when ENR and T3; in read its source sits at VDD and it carries nothing} 3660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l106 lab=T3}
C {lab_pin.sym} 3620 30 0 1 {name=l107 lab=NB3}
C {lab_pin.sym} 3620 0 0 1 {name=l108 lab=VDD}
T {NAND(ENR, T) and inverter: minimum size, static but for hold entry and exit} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MPB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 3880 0 0 0 {name=l110 lab=ENR}
C {lab_pin.sym} 3920 30 0 1 {name=l111 lab=NB3}
C {lab_pin.sym} 3920 0 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l113 lab=NB3}
C {lab_pin.sym} 3580 200 0 0 {name=l114 lab=T3}
C {lab_pin.sym} 3620 230 0 1 {name=l115 lab=X3}
C {lab_pin.sym} 3620 200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 350 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 320 0 1 {name=l117 lab=X3}
C {lab_pin.sym} 3580 350 0 0 {name=l118 lab=ENR}
C {lab_pin.sym} 3620 380 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3620 350 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 200 0 0 {name=MPI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 3880 200 0 0 {name=l122 lab=NB3}
C {lab_pin.sym} 3920 230 0 1 {name=l123 lab=G3}
C {lab_pin.sym} 3920 200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 350 0 0 {name=MNI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 320 0 1 {name=l125 lab=G3}
C {lab_pin.sym} 3880 350 0 0 {name=l126 lab=NB3}
C {lab_pin.sym} 3920 380 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3920 350 0 1 {name=l128 lab=VSS}
