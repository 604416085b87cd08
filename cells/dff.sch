v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=CK}
C {opin.sym} -600 -360 0 0 {name=p3 lab=Q}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VSS}
T {dff: static master-slave flip-flop, rising edge, transmission gates. Master transparent while CK = 0, slave while CK = 1.} -300 -720 0 0 0.3 0.3 {}
T {Every inverter is a stack of two minimum devices a side: hold leakage (in svlctl this cell is always on) is 0.16-0.21 nA a node} -300 -680 0 0 0.3 0.3 {}
T {at ff/85C/1.32V against 0.53-0.70 nA for one device; speed is not needed (clock-to-Q about 0.3 ns at ss).} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ckb_n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 40 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ckb_n1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ckb_p1}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=ckb}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 1040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=ckb_p1}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 1540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=cki}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=cki_n1}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 2040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=cki_n1}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 2540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l25 lab=cki_p1}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 3020 30 0 1 {name=l27 lab=cki}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=VDD}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 3040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=cki_p1}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=VDD}
T {clock inverter: 0.15/0.13 x2 stack: leakage, min size} 3540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=D}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=m}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {master input TG, on while CK=0: 0.15 min, tiny node} 40 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l37 lab=m}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=cki}
C {lab_pin.sym} 520 330 0 1 {name=l39 lab=D}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=VDD}
T {master input TG, on while CK=0: 0.15 min, tiny node} 540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l41 lab=mb}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=m}
C {lab_pin.sym} 1020 330 0 1 {name=l43 lab=mb_n1}
C {lab_pin.sym} 1020 300 0 1 {name=l44 lab=VSS}
T {master inverter: 0.15/0.13 x2 stack: leakage, min size} 1040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=mb_n1}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=m}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=VSS}
T {master inverter: 0.15/0.13 x2 stack: leakage, min size} 1540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l49 lab=mb_p1}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=m}
C {lab_pin.sym} 2020 330 0 1 {name=l51 lab=mb}
C {lab_pin.sym} 2020 300 0 1 {name=l52 lab=VDD}
T {master inverter: 0.15/0.13 x2 stack: leakage, min size} 2040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2480 300 0 0 {name=l54 lab=m}
C {lab_pin.sym} 2520 330 0 1 {name=l55 lab=mb_p1}
C {lab_pin.sym} 2520 300 0 1 {name=l56 lab=VDD}
T {master inverter: 0.15/0.13 x2 stack: leakage, min size} 2540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=mb}
C {lab_pin.sym} 3020 330 0 1 {name=l59 lab=m_cp}
C {lab_pin.sym} 3020 300 0 1 {name=l60 lab=VDD}
T {master keeper, on while CK=1: min, stacked by its clock device} 3040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l61 lab=m_cp}
C {lab_pin.sym} 3480 300 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 3520 330 0 1 {name=l63 lab=m}
C {lab_pin.sym} 3520 300 0 1 {name=l64 lab=VDD}
T {master keeper, on while CK=1: min, stacked by its clock device} 3540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=m}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=cki}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=m_cn}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {master keeper, on while CK=1: min, stacked by its clock device} 40 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l69 lab=m_cn}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=mb}
C {lab_pin.sym} 520 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l72 lab=VSS}
T {master keeper, on while CK=1: min, stacked by its clock device} 540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l73 lab=mb}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=cki}
C {lab_pin.sym} 1020 630 0 1 {name=l75 lab=s}
C {lab_pin.sym} 1020 600 0 1 {name=l76 lab=VSS}
T {slave TG, on while CK=1: min} 1040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l77 lab=s}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1520 630 0 1 {name=l79 lab=mb}
C {lab_pin.sym} 1520 600 0 1 {name=l80 lab=VDD}
T {slave TG, on while CK=1: min} 1540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l81 lab=sb}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=s}
C {lab_pin.sym} 2020 630 0 1 {name=l83 lab=sb_n1}
C {lab_pin.sym} 2020 600 0 1 {name=l84 lab=VSS}
T {slave inverter: 0.15/0.13 x2 stack: leakage, min size} 2040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l85 lab=sb_n1}
C {lab_pin.sym} 2480 600 0 0 {name=l86 lab=s}
C {lab_pin.sym} 2520 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l88 lab=VSS}
T {slave inverter: 0.15/0.13 x2 stack: leakage, min size} 2540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l89 lab=sb_p1}
C {lab_pin.sym} 2980 600 0 0 {name=l90 lab=s}
C {lab_pin.sym} 3020 630 0 1 {name=l91 lab=sb}
C {lab_pin.sym} 3020 600 0 1 {name=l92 lab=VDD}
T {slave inverter: 0.15/0.13 x2 stack: leakage, min size} 3040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MP12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 3480 600 0 0 {name=l94 lab=s}
C {lab_pin.sym} 3520 630 0 1 {name=l95 lab=sb_p1}
C {lab_pin.sym} 3520 600 0 1 {name=l96 lab=VDD}
T {slave inverter: 0.15/0.13 x2 stack: leakage, min size} 3540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=s_cp}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VDD}
T {slave keeper, on while CK=0: min} 40 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MP14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l101 lab=s_cp}
C {lab_pin.sym} 480 900 0 0 {name=l102 lab=cki}
C {lab_pin.sym} 520 930 0 1 {name=l103 lab=s}
C {lab_pin.sym} 520 900 0 1 {name=l104 lab=VDD}
T {slave keeper, on while CK=0: min} 540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l105 lab=s}
C {lab_pin.sym} 980 900 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 1020 930 0 1 {name=l107 lab=s_cn}
C {lab_pin.sym} 1020 900 0 1 {name=l108 lab=VSS}
T {slave keeper, on while CK=0: min} 1040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l109 lab=s_cn}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=sb}
C {lab_pin.sym} 1520 930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l112 lab=VSS}
T {slave keeper, on while CK=0: min} 1540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l113 lab=Q}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=s}
C {lab_pin.sym} 2020 930 0 1 {name=l115 lab=Q_n1}
C {lab_pin.sym} 2020 900 0 1 {name=l116 lab=VSS}
T {output: 0.3 x2 stack drives ~10 fF (AR, ENR fan-out) in ~0.2 ns; leakage 0.3-0.4 nA} 2040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l117 lab=Q_n1}
C {lab_pin.sym} 2480 900 0 0 {name=l118 lab=s}
C {lab_pin.sym} 2520 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2520 900 0 1 {name=l120 lab=VSS}
T {output: 0.3 x2 stack drives ~10 fF (AR, ENR fan-out) in ~0.2 ns; leakage 0.3-0.4 nA} 2540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l121 lab=Q_p1}
C {lab_pin.sym} 2980 900 0 0 {name=l122 lab=s}
C {lab_pin.sym} 3020 930 0 1 {name=l123 lab=Q}
C {lab_pin.sym} 3020 900 0 1 {name=l124 lab=VDD}
T {output: 0.3 x2 stack drives ~10 fF (AR, ENR fan-out) in ~0.2 ns; leakage 0.3-0.4 nA} 3040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 900 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3480 900 0 0 {name=l126 lab=s}
C {lab_pin.sym} 3520 930 0 1 {name=l127 lab=Q_p1}
C {lab_pin.sym} 3520 900 0 1 {name=l128 lab=VDD}
T {output: 0.3 x2 stack drives ~10 fF (AR, ENR fan-out) in ~0.2 ns; leakage 0.3-0.4 nA} 3540 940 0 0 0.12 0.12 {}
