v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PCW}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=NCW}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=NDW}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=NDB}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=T0}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=T1}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=T2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=T3}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=VW}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VSS}
T {W-SVL: word-line driver supply V_W. Write and wake (PCW = 0): pSw holds V_W at VDD. Read (NCW = 1, PCW = 1): V_W = VDD - Vgs of the nSw followers at the bleed current; NDW (high pulse) lets nSwd drop V_W on entry. Hold (NCW = 0): hold switch and followers off, V_W held at 0 by the bleed. Trim legs 1, 2, 4, 8 units on when NCW and T(n).} -600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PCW}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VW}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {pSw 1u/0.13u: holds V_W at VDD in write and wake; C_W gives each word-line edge its charge, pSw restores it within the cycle} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=NCWB}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=H}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
T {hold switch 1u/0.13u, short channel (higher Vt, less leakage): a pMOS passes VDD whole, so the followers alone set v_nw; off in hold, so the low-Vt followers cannot leak VDD into the bleed and nSwd} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=NCW}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=NCWB}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VDD}
T {inverter NCW -> NCWB for the hold switch: minimum, switches only at hold entry and exit} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l13 lab=NCWB}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=NCW}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNB l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=H}
C {lab_pin.sym} -20 450 0 0 {name=l18 lab=NCW}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=VW}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VSS}
T {nSw base leg 3u/1u: follower; L = 1 um has the lowest Vgs at 1 uA here (reverse short-channel effect; longer L loses to W/L): v_nw = 0.42 V (ss) with this leg alone} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNSWD l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l21 lab=VW}
C {lab_pin.sym} -20 650 0 0 {name=l22 lab=NDW}
C {lab_pin.sym} 20 680 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l24 lab=VSS}
T {nSwd 4u/0.13u: strong finger, discharges C_W from VDD toward V_W(read) during the NDW pulse} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MNBL l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l25 lab=VW}
C {lab_pin.sym} -20 850 0 0 {name=l26 lab=NDB}
C {lab_pin.sym} 20 880 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l28 lab=VSS}
T {bleed 0.15u/20u: saturated long device, 0.93 uA (ss) .. 1.27 uA (ff) at V_W = 0.9 V: the follower's defined load in read; holds V_W at 0 in hold} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=CW model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l29 lab=VW}
C {lab_pin.sym} 0 1080 0 1 {name=l30 lab=VSS}
T {C_W, MIM 26u x 26u (about 1.0 pF): a word-line edge (10 fF of word line and its driver) costs under 15 mV before the followers respond} 60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=ML0 l=1u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l31 lab=H}
C {lab_pin.sym} 1180 -300 0 0 {name=l32 lab=G0}
C {lab_pin.sym} 1220 -270 0 1 {name=l33 lab=VW}
C {lab_pin.sym} 1220 -300 0 1 {name=l34 lab=VSS}
T {nSw trim leg 0: 1 unit(s) of 3u/1u as 1 finger(s); gate high when NCW and T0; in write its source sits at VDD and it carries nothing} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l36 lab=T0}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=NB0}
C {lab_pin.sym} 1220 0 0 1 {name=l38 lab=VDD}
T {NAND(NCW, T) and inverter: minimum, static but for hold entry and exit} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l40 lab=NCW}
C {lab_pin.sym} 1520 30 0 1 {name=l41 lab=NB0}
C {lab_pin.sym} 1520 0 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l43 lab=NB0}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=T0}
C {lab_pin.sym} 1220 230 0 1 {name=l45 lab=X0}
C {lab_pin.sym} 1220 200 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MNB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l47 lab=X0}
C {lab_pin.sym} 1180 350 0 0 {name=l48 lab=NCW}
C {lab_pin.sym} 1220 380 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 350 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l52 lab=NB0}
C {lab_pin.sym} 1520 230 0 1 {name=l53 lab=G0}
C {lab_pin.sym} 1520 200 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l55 lab=G0}
C {lab_pin.sym} 1480 350 0 0 {name=l56 lab=NB0}
C {lab_pin.sym} 1520 380 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 350 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=ML1 l=1u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l59 lab=H}
C {lab_pin.sym} 2080 -300 0 0 {name=l60 lab=G1}
C {lab_pin.sym} 2120 -270 0 1 {name=l61 lab=VW}
C {lab_pin.sym} 2120 -300 0 1 {name=l62 lab=VSS}
T {nSw trim leg 1: 2 unit(s) of 3u/1u as 2 finger(s); gate high when NCW and T1; in write its source sits at VDD and it carries nothing} 2160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l64 lab=T1}
C {lab_pin.sym} 2120 30 0 1 {name=l65 lab=NB1}
C {lab_pin.sym} 2120 0 0 1 {name=l66 lab=VDD}
T {NAND(NCW, T) and inverter: minimum, static but for hold entry and exit} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l68 lab=NCW}
C {lab_pin.sym} 2420 30 0 1 {name=l69 lab=NB1}
C {lab_pin.sym} 2420 0 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l71 lab=NB1}
C {lab_pin.sym} 2080 200 0 0 {name=l72 lab=T1}
C {lab_pin.sym} 2120 230 0 1 {name=l73 lab=X1}
C {lab_pin.sym} 2120 200 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 350 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l75 lab=X1}
C {lab_pin.sym} 2080 350 0 0 {name=l76 lab=NCW}
C {lab_pin.sym} 2120 380 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2120 350 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l80 lab=NB1}
C {lab_pin.sym} 2420 230 0 1 {name=l81 lab=G1}
C {lab_pin.sym} 2420 200 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 350 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l83 lab=G1}
C {lab_pin.sym} 2380 350 0 0 {name=l84 lab=NB1}
C {lab_pin.sym} 2420 380 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2420 350 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=ML2 l=1u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l87 lab=H}
C {lab_pin.sym} 2980 -300 0 0 {name=l88 lab=G2}
C {lab_pin.sym} 3020 -270 0 1 {name=l89 lab=VW}
C {lab_pin.sym} 3020 -300 0 1 {name=l90 lab=VSS}
T {nSw trim leg 2: 4 unit(s) of 3u/1u as 4 finger(s); gate high when NCW and T2; in write its source sits at VDD and it carries nothing} 3060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l92 lab=T2}
C {lab_pin.sym} 3020 30 0 1 {name=l93 lab=NB2}
C {lab_pin.sym} 3020 0 0 1 {name=l94 lab=VDD}
T {NAND(NCW, T) and inverter: minimum, static but for hold entry and exit} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MPB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l96 lab=NCW}
C {lab_pin.sym} 3320 30 0 1 {name=l97 lab=NB2}
C {lab_pin.sym} 3320 0 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l99 lab=NB2}
C {lab_pin.sym} 2980 200 0 0 {name=l100 lab=T2}
C {lab_pin.sym} 3020 230 0 1 {name=l101 lab=X2}
C {lab_pin.sym} 3020 200 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 350 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 320 0 1 {name=l103 lab=X2}
C {lab_pin.sym} 2980 350 0 0 {name=l104 lab=NCW}
C {lab_pin.sym} 3020 380 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3020 350 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 200 0 0 {name=MPI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3280 200 0 0 {name=l108 lab=NB2}
C {lab_pin.sym} 3320 230 0 1 {name=l109 lab=G2}
C {lab_pin.sym} 3320 200 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 350 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 320 0 1 {name=l111 lab=G2}
C {lab_pin.sym} 3280 350 0 0 {name=l112 lab=NB2}
C {lab_pin.sym} 3320 380 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 3320 350 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -300 0 0 {name=ML3 l=1u w=24.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 1 {name=l115 lab=H}
C {lab_pin.sym} 3880 -300 0 0 {name=l116 lab=G3}
C {lab_pin.sym} 3920 -270 0 1 {name=l117 lab=VW}
C {lab_pin.sym} 3920 -300 0 1 {name=l118 lab=VSS}
T {nSw trim leg 3: 8 unit(s) of 3u/1u as 8 finger(s); gate high when NCW and T3; in write its source sits at VDD and it carries nothing} 3960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MPA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3880 0 0 0 {name=l120 lab=T3}
C {lab_pin.sym} 3920 30 0 1 {name=l121 lab=NB3}
C {lab_pin.sym} 3920 0 0 1 {name=l122 lab=VDD}
T {NAND(NCW, T) and inverter: minimum, static but for hold entry and exit} 3960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l124 lab=NCW}
C {lab_pin.sym} 4220 30 0 1 {name=l125 lab=NB3}
C {lab_pin.sym} 4220 0 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l127 lab=NB3}
C {lab_pin.sym} 3880 200 0 0 {name=l128 lab=T3}
C {lab_pin.sym} 3920 230 0 1 {name=l129 lab=X3}
C {lab_pin.sym} 3920 200 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 350 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 320 0 1 {name=l131 lab=X3}
C {lab_pin.sym} 3880 350 0 0 {name=l132 lab=NCW}
C {lab_pin.sym} 3920 380 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3920 350 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=MPI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 4180 200 0 0 {name=l136 lab=NB3}
C {lab_pin.sym} 4220 230 0 1 {name=l137 lab=G3}
C {lab_pin.sym} 4220 200 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 350 0 0 {name=MNI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 320 0 1 {name=l139 lab=G3}
C {lab_pin.sym} 4180 350 0 0 {name=l140 lab=NB3}
C {lab_pin.sym} 4220 380 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 4220 350 0 1 {name=l142 lab=VSS}
