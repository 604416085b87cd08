v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column: precharge and equalise (PREB = 0), write pull-downs (WEN), latch sense amplifier isolated from the bitlines while it fires (SAE = 1), Q set/reset latch (QEN), all on VDDP} -300 -400 0 0 0.3 0.3 {}
T {ports: BL BLB PREB WEN D SAE QEN Q VDDP VSS VDD (docs/design.md). VDD (always on) is only the n-well of the five pMOS on the bitlines (M1, M2, M3, M10, M11): in hold VDDP is near 0 V and a well on VDDP would let them pull the floating bitlines to VDDP, so every cell storing 1 would leak through its access device at VGS = 0; with the well at VDD they are reverse-biased in hold and unchanged in use (VDDP = VDD then). Loads: bitline about 20 fF; Q drives a kit flip-flop input plus about 20 fF of wire.} -300 -360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=PREB}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=WEN}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=D}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=SAE}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=QEN}
C {opin.sym} -300 -60 0 0 {name=p8 lab=Q}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VDD}

T {--- precharge and equalise: PREB = 0 pulls BL and BLB to VDDP} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PREB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.4/0.13: restores a 20 fF bitline from 0 V to within 10 mV of VDDP in about 0.5 ns at ss; with M2, M3 PREB sees about 3 fF} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PREB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {0.4/0.13: as M1, for BLB} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PREB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {0.3/0.13 equaliser: shares the two lines' charge so they leave precharge equal, whatever M1/M2 mismatch} 840 -50 0 0 0.2 0.2 {}

T {--- write drivers: BL low when WEN and D = 0, BLB low when WEN and D = 1} 0 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=BL}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=WN1}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {0.7/0.13 (stack of two with M5): pulls 20 fF of bitline below 0.1 V in about 0.3 ns at ss, and holds it there against the cell's pull-up through its access device} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=WN1}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=VSS}
T {0.7/0.13: WEN at the foot, so WEN sees only two gates (M5, M7), about 2.5 fF} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=D}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=WN2}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
T {0.7/0.13: as M4, for BLB} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l25 lab=WN2}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=WEN}
C {lab_pin.sym} 420 530 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l28 lab=VSS}
T {0.7/0.13: as M5} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=D}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=VDDP}
T {DB inverter 0.3/0.2: drives only M4's gate (1.5 fF); D sees M6 plus this inverter, about 2 fF} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l33 lab=DB}
C {lab_pin.sym} 780 500 0 0 {name=l34 lab=D}
C {lab_pin.sym} 820 530 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l36 lab=VSS}

T {--- sense amplifier: S/SB follow BL/BLB through M10/M11 while SAE = 0; SAE rising cuts them off and starts the tail M16} 0 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=BL}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=S}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=VDD}
T {isolation pMOS 0.4/0.13: passes a near-VDDP level well, settles S to BL within 0.1 ns; small so SAE sees about 1 fF each} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l41 lab=BLB}
C {lab_pin.sym} 380 800 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 420 830 0 1 {name=l43 lab=SB}
C {lab_pin.sym} 420 800 0 1 {name=l44 lab=VDD}
T {as M10, for BLB} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M12 l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=SB}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=S}
C {lab_pin.sym} 20 1000 0 1 {name=l48 lab=VDDP}
T {latch pMOS 1.0/0.4 (0.4 um2, 3.5 mV sigma each): they turn on only after the nMOS pair has split S/SB by |Vtp|, so their offset counts reduced} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M13 l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} 380 1000 0 0 {name=l50 lab=S}
C {lab_pin.sym} 420 1030 0 1 {name=l51 lab=SB}
C {lab_pin.sym} 420 1000 0 1 {name=l52 lab=VDDP}
T {as M12} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M14 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l53 lab=S}
C {lab_pin.sym} -20 1200 0 0 {name=l54 lab=SB}
C {lab_pin.sym} 20 1230 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=VSS}
T {input pair 2.0/0.5 = 1.0 um2 (spec >= 0.85): 3.9 mV sigma a device, 5.5 mV the pair; L 0.5 keeps gate area without a wide drain on S} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M15 l=0.5u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l57 lab=SB}
C {lab_pin.sym} 380 1200 0 0 {name=l58 lab=S}
C {lab_pin.sym} 420 1230 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 420 1200 0 1 {name=l60 lab=VSS}
T {as M14} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 780 1200 0 0 {name=l62 lab=SAE}
C {lab_pin.sym} 820 1230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l64 lab=VSS}
T {tail 1.0/0.13: resolves S/SB within about 0.3 ns at ss from a 50 mV split; SAE sees M10, M11, M16: about 3.5 fF} 840 1150 0 0 0.2 0.2 {}

T {--- Q latch: SN/SBN rise only when S or SB has fallen. While QEN = 1, SETB = NAND(QEN, SBN) pulls Q up through M25 (BL high: Q = 1) and the stack QEN.SN pulls Q down; QEN = 0 leaves Q to a weak keeper (M28-M31), so Q holds until the next read. One stage from SN or SETB to the pin} 0 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=S}
C {lab_pin.sym} 20 1630 0 1 {name=l67 lab=SN}
C {lab_pin.sym} 20 1600 0 1 {name=l68 lab=VDDP}
T {SN inverter, pMOS 0.15 / nMOS 0.4: threshold skewed low, so the common-mode dip of S and SB while the latch resolves does not trip it} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l69 lab=SN}
C {lab_pin.sym} -20 1800 0 0 {name=l70 lab=S}
C {lab_pin.sym} 20 1830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} 380 1600 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 420 1630 0 1 {name=l75 lab=SBN}
C {lab_pin.sym} 420 1600 0 1 {name=l76 lab=VDDP}
T {SBN inverter: as M17/M18, so S and SB carry equal loads} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l77 lab=SBN}
C {lab_pin.sym} 380 1800 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 420 1830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 780 1600 0 0 {name=l82 lab=QEN}
C {lab_pin.sym} 820 1630 0 1 {name=l83 lab=SETB}
C {lab_pin.sym} 820 1600 0 1 {name=l84 lab=VDDP}
T {SETB = NAND(QEN, SBN): pMOS 0.3/0.13, nMOS stack 0.5/0.13; drives M25's 1.2 um gate (about 2 fF) in about 40 ps} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=l85 lab=VDDP}
C {lab_pin.sym} 1080 1600 0 0 {name=l86 lab=SBN}
C {lab_pin.sym} 1120 1630 0 1 {name=l87 lab=SETB}
C {lab_pin.sym} 1120 1600 0 1 {name=l88 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l89 lab=SETB}
C {lab_pin.sym} 780 1800 0 0 {name=l90 lab=SBN}
C {lab_pin.sym} 820 1830 0 1 {name=l91 lab=SX1}
C {lab_pin.sym} 820 1800 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l93 lab=SX1}
C {lab_pin.sym} 780 2000 0 0 {name=l94 lab=QEN}
C {lab_pin.sym} 820 2030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l96 lab=VSS}
T {QEN sees M21, M24, M27: 1.8 um of gate, about 3.5 fF} 840 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l97 lab=VDDP}
C {lab_pin.sym} 1380 1600 0 0 {name=l98 lab=SETB}
C {lab_pin.sym} 1420 1630 0 1 {name=l99 lab=Q}
C {lab_pin.sym} 1420 1600 0 1 {name=l100 lab=VDDP}
T {Q pull-up 1.2/0.13: about 25 fF (flip-flop input plus 20 fF of wire) to 50 % in about 70 ps at ss} 1440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=M26 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 1380 1800 0 0 {name=l102 lab=SN}
C {lab_pin.sym} 1420 1830 0 1 {name=l103 lab=RX1}
C {lab_pin.sym} 1420 1800 0 1 {name=l104 lab=VSS}
T {Q pull-down stack 1.0/0.13 x2 (SN at the top, QEN at the foot): matches M25's pull-up} 1440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=M27 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l105 lab=RX1}
C {lab_pin.sym} 1380 2000 0 0 {name=l106 lab=QEN}
C {lab_pin.sym} 1420 2030 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 2000 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l109 lab=VDDP}
C {lab_pin.sym} 1780 1600 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 1820 1630 0 1 {name=l111 lab=QK}
C {lab_pin.sym} 1820 1600 0 1 {name=l112 lab=VDDP}
T {keeper sense inverter 0.3/0.2: QK = NOT Q} 1840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=M29 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l113 lab=QK}
C {lab_pin.sym} 1780 1800 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1820 1830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1820 1800 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=M30 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l117 lab=VDDP}
C {lab_pin.sym} 2180 1600 0 0 {name=l118 lab=QK}
C {lab_pin.sym} 2220 1630 0 1 {name=l119 lab=Q}
C {lab_pin.sym} 2220 1600 0 1 {name=l120 lab=VDDP}
T {keeper feedback 0.15/0.5 both: a few uA, holds Q against leakage and wire coupling, loses to M25 or M26/M27 by 20:1 or more} 2240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=M31 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=l121 lab=Q}
C {lab_pin.sym} 2180 1800 0 0 {name=l122 lab=QK}
C {lab_pin.sym} 2220 1830 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2220 1800 0 1 {name=l124 lab=VSS}
