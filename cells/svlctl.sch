v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=WER}
C {opin.sym} -600 -340 0 0 {name=p4 lab=ENR}
C {opin.sym} -600 -320 0 0 {name=p5 lab=CM}
C {opin.sym} -600 -300 0 0 {name=p6 lab=PDM}
C {opin.sym} -600 -280 0 0 {name=p7 lab=PCW}
C {opin.sym} -600 -260 0 0 {name=p8 lab=NCW}
C {opin.sym} -600 -240 0 0 {name=p9 lab=NDW}
C {opin.sym} -600 -220 0 0 {name=p10 lab=NDB}
C {opin.sym} -600 -200 0 0 {name=p11 lab=PGB}
C {opin.sym} -600 -180 0 0 {name=p12 lab=RDY}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=VDD}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=VSS}
T {svlctl: SVL mode control, always on from VDD. ENR = EN at CLK rise, ENP = old ENR; ACCESS = ENR.ENP;} -300 -800 0 0 0.3 0.3 {}
T {CM = not READ = not(ACCESS.not(WER.ENR)); PDM low pulse as CM rises; PCW = NDB = not(ENR.not READ); NCW = ENR;} -300 -760 0 0 0.3 0.3 {}
T {NDW high pulse as READ rises and as ENR falls; PGB = not ENR; RDY = ACCESS.CLK.CLK delayed (t_rdy).} -300 -720 0 0 0.3 0.3 {}
T {Hold state (EN = ENR = ENP = 0): every device that is off in hold sits in a stack of two or more (leakage at ff/85C/1.32V:} -300 -680 0 0 0.3 0.3 {}
T {0.16-0.21 nA for two minimum devices against 0.53-0.70 nA for one); WER floats in hold and only meets series ENR-gated devices.} -300 -640 0 0 0.3 0.3 {}
C {cells/dff.sym} 0 0 0 0 {name=xenr}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 60 -20 0 1 {name=l3 lab=ENR}
C {lab_pin.sym} 0 -60 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 60 0 0 {name=l5 lab=VSS}
T {ENR: EN captured at CLK rise (ENR = 0 after the power-up clock)} 40 40 0 0 0.12 0.12 {}
C {cells/dff.sym} 500 0 0 0 {name=xenp}
C {lab_pin.sym} 440 -20 0 0 {name=l6 lab=ENR}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 560 -20 0 1 {name=l8 lab=enp}
C {lab_pin.sym} 500 -60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 500 60 0 0 {name=l10 lab=VSS}
T {ENP: ENR of the previous edge (wake cycle: ENR and not ENP)} 540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=nwe}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=WER}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=nwe_n01}
C {lab_pin.sym} 1020 0 0 1 {name=l14 lab=VSS}
T {nwe = not(WER.ENR): WER gated by ENR; pMOS 0.6 for the read-entry edge, ENR nMOS doubled (off in hold: 2-stack)} 1040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=nwe_n01}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=ENR}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=nwe_n02}
C {lab_pin.sym} 1520 0 0 1 {name=l18 lab=VSS}
T {nwe = not(WER.ENR): WER gated by ENR; pMOS 0.6 for the read-entry edge, ENR nMOS doubled (off in hold: 2-stack)} 1540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=nwe_n02}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=ENR}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=VSS}
T {nwe = not(WER.ENR): WER gated by ENR; pMOS 0.6 for the read-entry edge, ENR nMOS doubled (off in hold: 2-stack)} 2040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l24 lab=WER}
C {lab_pin.sym} 2520 30 0 1 {name=l25 lab=nwe}
C {lab_pin.sym} 2520 0 0 1 {name=l26 lab=VDD}
T {nwe = not(WER.ENR): WER gated by ENR; pMOS 0.6 for the read-entry edge, ENR nMOS doubled (off in hold: 2-stack)} 2540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l28 lab=ENR}
C {lab_pin.sym} 3020 30 0 1 {name=l29 lab=nwe}
C {lab_pin.sym} 3020 0 0 1 {name=l30 lab=VDD}
T {nwe = not(WER.ENR): WER gated by ENR; pMOS 0.6 for the read-entry edge, ENR nMOS doubled (off in hold: 2-stack)} 3040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MN4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l31 lab=CM}
C {lab_pin.sym} 3480 0 0 0 {name=l32 lab=nwe}
C {lab_pin.sym} 3520 30 0 1 {name=l33 lab=CM_n01}
C {lab_pin.sym} 3520 0 0 1 {name=l34 lab=VSS}
T {CM = not READ into pSm gate (20-50 fF): nMOS 0.9 x3 falls in ~0.15 ns at ss on read entry, pMOS 0.6 rises on write entry; off in hold: ENR and ENP in series} 3540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=CM_n01}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=enp}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=CM_n02}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=VSS}
T {CM = not READ into pSm gate (20-50 fF): nMOS 0.9 x3 falls in ~0.15 ns at ss on read entry, pMOS 0.6 rises on write entry; off in hold: ENR and ENP in series} 40 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l39 lab=CM_n02}
C {lab_pin.sym} 480 300 0 0 {name=l40 lab=ENR}
C {lab_pin.sym} 520 330 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l42 lab=VSS}
T {CM = not READ into pSm gate (20-50 fF): nMOS 0.9 x3 falls in ~0.15 ns at ss on read entry, pMOS 0.6 rises on write entry; off in hold: ENR and ENP in series} 540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l44 lab=ENR}
C {lab_pin.sym} 1020 330 0 1 {name=l45 lab=CM}
C {lab_pin.sym} 1020 300 0 1 {name=l46 lab=VDD}
T {CM = not READ into pSm gate (20-50 fF): nMOS 0.9 x3 falls in ~0.15 ns at ss on read entry, pMOS 0.6 rises on write entry; off in hold: ENR and ENP in series} 1040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=enp}
C {lab_pin.sym} 1520 330 0 1 {name=l49 lab=CM}
C {lab_pin.sym} 1520 300 0 1 {name=l50 lab=VDD}
T {CM = not READ into pSm gate (20-50 fF): nMOS 0.9 x3 falls in ~0.15 ns at ss on read entry, pMOS 0.6 rises on write entry; off in hold: ENR and ENP in series} 1540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l52 lab=nwe}
C {lab_pin.sym} 2020 330 0 1 {name=l53 lab=CM}
C {lab_pin.sym} 2020 300 0 1 {name=l54 lab=VDD}
T {CM = not READ into pSm gate (20-50 fF): nMOS 0.9 x3 falls in ~0.15 ns at ss on read entry, pMOS 0.6 rises on write entry; off in hold: ENR and ENP in series} 2040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l55 lab=read}
C {lab_pin.sym} 2480 300 0 0 {name=l56 lab=CM}
C {lab_pin.sym} 2520 330 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2520 300 0 1 {name=l58 lab=VSS}
T {READ for the one-shots: pMOS 0.6 x2 (read-entry edge), off in hold: 2-stack} 2540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l59 lab=read_p01}
C {lab_pin.sym} 2980 300 0 0 {name=l60 lab=CM}
C {lab_pin.sym} 3020 330 0 1 {name=l61 lab=read}
C {lab_pin.sym} 3020 300 0 1 {name=l62 lab=VDD}
T {READ for the one-shots: pMOS 0.6 x2 (read-entry edge), off in hold: 2-stack} 3040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3480 300 0 0 {name=l64 lab=CM}
C {lab_pin.sym} 3520 330 0 1 {name=l65 lab=read_p01}
C {lab_pin.sym} 3520 300 0 1 {name=l66 lab=VDD}
T {READ for the one-shots: pMOS 0.6 x2 (read-entry edge), off in hold: 2-stack} 3540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=d1}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=read}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=d1_n01}
C {lab_pin.sym} 20 600 0 1 {name=l70 lab=VSS}
T {delay stage 1 (rises as READ falls): min, off in hold: 2-stack} 40 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l71 lab=d1_n01}
C {lab_pin.sym} 480 600 0 0 {name=l72 lab=read}
C {lab_pin.sym} 520 630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l74 lab=VSS}
T {delay stage 1 (rises as READ falls): min, off in hold: 2-stack} 540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=read}
C {lab_pin.sym} 1020 630 0 1 {name=l77 lab=d1}
C {lab_pin.sym} 1020 600 0 1 {name=l78 lab=VDD}
T {delay stage 1 (rises as READ falls): min, off in hold: 2-stack} 1040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l79 lab=d1}
C {lab_pin.sym} 1500 630 0 1 {name=l80 lab=VSS}
T {delay load: cap_cmim 4x4 um (~24 fF): sets the NDW read-entry pulse (one stage) and half the PDM pulse} 1540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l81 lab=d2}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=d1}
C {lab_pin.sym} 2020 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l84 lab=VSS}
T {delay stage 2: min, off in hold: 2-stack} 2040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l85 lab=d2_p01}
C {lab_pin.sym} 2480 600 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 2520 630 0 1 {name=l87 lab=d2}
C {lab_pin.sym} 2520 600 0 1 {name=l88 lab=VDD}
T {delay stage 2: min, off in hold: 2-stack} 2540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2980 600 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 3020 630 0 1 {name=l91 lab=d2_p01}
C {lab_pin.sym} 3020 600 0 1 {name=l92 lab=VDD}
T {delay stage 2: min, off in hold: 2-stack} 3040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 3500 600 0 0 {name=C2 model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 1 {name=l93 lab=d2}
C {lab_pin.sym} 3500 630 0 1 {name=l94 lab=VSS}
T {delay load: cap_cmim 3.2x3.2 um (~15 fF)} 3540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l95 lab=PDM}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=CM}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=PDM_n01}
C {lab_pin.sym} 20 900 0 1 {name=l98 lab=VSS}
T {PDM into pSmd gate (~20 fF): 0.45 x3 stack pulls it low in ~0.15 ns at ss; low while CM = 1 and d2 = 1} 40 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MN12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l99 lab=PDM_n01}
C {lab_pin.sym} 480 900 0 0 {name=l100 lab=d2}
C {lab_pin.sym} 520 930 0 1 {name=l101 lab=PDM_n02}
C {lab_pin.sym} 520 900 0 1 {name=l102 lab=VSS}
T {PDM into pSmd gate (~20 fF): 0.45 x3 stack pulls it low in ~0.15 ns at ss; low while CM = 1 and d2 = 1} 540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l103 lab=PDM_n02}
C {lab_pin.sym} 980 900 0 0 {name=l104 lab=d2}
C {lab_pin.sym} 1020 930 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l106 lab=VSS}
T {PDM into pSmd gate (~20 fF): 0.45 x3 stack pulls it low in ~0.15 ns at ss; low while CM = 1 and d2 = 1} 1040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1480 900 0 0 {name=l108 lab=CM}
C {lab_pin.sym} 1520 930 0 1 {name=l109 lab=PDM}
C {lab_pin.sym} 1520 900 0 1 {name=l110 lab=VDD}
T {PDM into pSmd gate (~20 fF): 0.45 x3 stack pulls it low in ~0.15 ns at ss; low while CM = 1 and d2 = 1} 1540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=d2}
C {lab_pin.sym} 2020 930 0 1 {name=l113 lab=PDM}
C {lab_pin.sym} 2020 900 0 1 {name=l114 lab=VDD}
T {PDM into pSmd gate (~20 fF): 0.45 x3 stack pulls it low in ~0.15 ns at ss; low while CM = 1 and d2 = 1} 2040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MN14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l115 lab=p1b}
C {lab_pin.sym} 2480 900 0 0 {name=l116 lab=read}
C {lab_pin.sym} 2520 930 0 1 {name=l117 lab=p1b_n01}
C {lab_pin.sym} 2520 900 0 1 {name=l118 lab=VSS}
T {p1b: low while READ = 1 and d1 = 1 (one delay stage after READ rises); nMOS 0.45 x3} 2540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MN15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l119 lab=p1b_n01}
C {lab_pin.sym} 2980 900 0 0 {name=l120 lab=read}
C {lab_pin.sym} 3020 930 0 1 {name=l121 lab=p1b_n02}
C {lab_pin.sym} 3020 900 0 1 {name=l122 lab=VSS}
T {p1b: low while READ = 1 and d1 = 1 (one delay stage after READ rises); nMOS 0.45 x3} 3040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MN16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l123 lab=p1b_n02}
C {lab_pin.sym} 3480 900 0 0 {name=l124 lab=d1}
C {lab_pin.sym} 3520 930 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 3520 900 0 1 {name=l126 lab=VSS}
T {p1b: low while READ = 1 and d1 = 1 (one delay stage after READ rises); nMOS 0.45 x3} 3540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=read}
C {lab_pin.sym} 20 1230 0 1 {name=l129 lab=p1b}
C {lab_pin.sym} 20 1200 0 1 {name=l130 lab=VDD}
T {p1b: low while READ = 1 and d1 = 1 (one delay stage after READ rises); nMOS 0.45 x3} 40 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l132 lab=d1}
C {lab_pin.sym} 520 1230 0 1 {name=l133 lab=p1b}
C {lab_pin.sym} 520 1200 0 1 {name=l134 lab=VDD}
T {p1b: low while READ = 1 and d1 = 1 (one delay stage after READ rises); nMOS 0.45 x3} 540 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l135 lab=enrb}
C {lab_pin.sym} 980 1200 0 0 {name=l136 lab=ENR}
C {lab_pin.sym} 1020 1230 0 1 {name=l137 lab=enrb_n01}
C {lab_pin.sym} 1020 1200 0 1 {name=l138 lab=VSS}
T {enrb = not ENR, sharpens the ENR edge; off in hold: 2-stack} 1040 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l139 lab=enrb_n01}
C {lab_pin.sym} 1480 1200 0 0 {name=l140 lab=ENR}
C {lab_pin.sym} 1520 1230 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l142 lab=VSS}
T {enrb = not ENR, sharpens the ENR edge; off in hold: 2-stack} 1540 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 lab=ENR}
C {lab_pin.sym} 2020 1230 0 1 {name=l145 lab=enrb}
C {lab_pin.sym} 2020 1200 0 1 {name=l146 lab=VDD}
T {enrb = not ENR, sharpens the ENR edge; off in hold: 2-stack} 2040 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MN19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l147 lab=g1}
C {lab_pin.sym} 2480 1200 0 0 {name=l148 lab=enrb}
C {lab_pin.sym} 2520 1230 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2520 1200 0 1 {name=l150 lab=VSS}
T {g1 = ENR delayed, min, off in hold: 2-stack} 2540 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MP16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l151 lab=g1_p01}
C {lab_pin.sym} 2980 1200 0 0 {name=l152 lab=enrb}
C {lab_pin.sym} 3020 1230 0 1 {name=l153 lab=g1}
C {lab_pin.sym} 3020 1200 0 1 {name=l154 lab=VDD}
T {g1 = ENR delayed, min, off in hold: 2-stack} 3040 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MP17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 3480 1200 0 0 {name=l156 lab=enrb}
C {lab_pin.sym} 3520 1230 0 1 {name=l157 lab=g1_p01}
C {lab_pin.sym} 3520 1200 0 1 {name=l158 lab=VDD}
T {g1 = ENR delayed, min, off in hold: 2-stack} 3540 1240 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C3 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l159 lab=g1}
C {lab_pin.sym} 0 1530 0 1 {name=l160 lab=VSS}
T {hold-entry NDW pulse load: cap_cmim 4x4 um (~24 fF)} 40 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MN20 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l161 lab=p2b}
C {lab_pin.sym} 480 1500 0 0 {name=l162 lab=enrb}
C {lab_pin.sym} 520 1530 0 1 {name=l163 lab=p2b_n01}
C {lab_pin.sym} 520 1500 0 1 {name=l164 lab=VSS}
T {p2b: low pulse as ENR falls; min} 540 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MN21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l165 lab=p2b_n01}
C {lab_pin.sym} 980 1500 0 0 {name=l166 lab=g1}
C {lab_pin.sym} 1020 1530 0 1 {name=l167 lab=p2b_n02}
C {lab_pin.sym} 1020 1500 0 1 {name=l168 lab=VSS}
T {p2b: low pulse as ENR falls; min} 1040 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN22 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l169 lab=p2b_n02}
C {lab_pin.sym} 1480 1500 0 0 {name=l170 lab=g1}
C {lab_pin.sym} 1520 1530 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l172 lab=VSS}
T {p2b: low pulse as ENR falls; min} 1540 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1980 1500 0 0 {name=l174 lab=enrb}
C {lab_pin.sym} 2020 1530 0 1 {name=l175 lab=p2b}
C {lab_pin.sym} 2020 1500 0 1 {name=l176 lab=VDD}
T {p2b: low pulse as ENR falls; min} 2040 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=MP19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2480 1500 0 0 {name=l178 lab=g1}
C {lab_pin.sym} 2520 1530 0 1 {name=l179 lab=p2b}
C {lab_pin.sym} 2520 1500 0 1 {name=l180 lab=VDD}
T {p2b: low pulse as ENR falls; min} 2540 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l181 lab=ndwx}
C {lab_pin.sym} 2980 1500 0 0 {name=l182 lab=p1b}
C {lab_pin.sym} 3020 1530 0 1 {name=l183 lab=ndwx_n01}
C {lab_pin.sym} 3020 1500 0 1 {name=l184 lab=VSS}
T {ndwx = p1 or p2: pMOS 0.45 x2, off in hold: 2-stack} 3040 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1500 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l185 lab=ndwx_n01}
C {lab_pin.sym} 3480 1500 0 0 {name=l186 lab=p2b}
C {lab_pin.sym} 3520 1530 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3520 1500 0 1 {name=l188 lab=VSS}
T {ndwx = p1 or p2: pMOS 0.45 x2, off in hold: 2-stack} 3540 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP20 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l189 lab=ndwx_p01}
C {lab_pin.sym} -20 1800 0 0 {name=l190 lab=p1b}
C {lab_pin.sym} 20 1830 0 1 {name=l191 lab=ndwx}
C {lab_pin.sym} 20 1800 0 1 {name=l192 lab=VDD}
T {ndwx = p1 or p2: pMOS 0.45 x2, off in hold: 2-stack} 40 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MP21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 480 1800 0 0 {name=l194 lab=p1b}
C {lab_pin.sym} 520 1830 0 1 {name=l195 lab=ndwx_p01}
C {lab_pin.sym} 520 1800 0 1 {name=l196 lab=VDD}
T {ndwx = p1 or p2: pMOS 0.45 x2, off in hold: 2-stack} 540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MP22 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l197 lab=ndwx_p11}
C {lab_pin.sym} 980 1800 0 0 {name=l198 lab=p2b}
C {lab_pin.sym} 1020 1830 0 1 {name=l199 lab=ndwx}
C {lab_pin.sym} 1020 1800 0 1 {name=l200 lab=VDD}
T {ndwx = p1 or p2: pMOS 0.45 x2, off in hold: 2-stack} 1040 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MP23 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1480 1800 0 0 {name=l202 lab=p2b}
C {lab_pin.sym} 1520 1830 0 1 {name=l203 lab=ndwx_p11}
C {lab_pin.sym} 1520 1800 0 1 {name=l204 lab=VDD}
T {ndwx = p1 or p2: pMOS 0.45 x2, off in hold: 2-stack} 1540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MN25 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l205 lab=ndwxb}
C {lab_pin.sym} 1980 1800 0 0 {name=l206 lab=ndwx}
C {lab_pin.sym} 2020 1830 0 1 {name=l207 lab=ndwxb_n01}
C {lab_pin.sym} 2020 1800 0 1 {name=l208 lab=VSS}
T {NDW buffer stage: 0.45 x2 / 0.6, off in hold: 2-stack} 2040 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1800 0 0 {name=MN26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l209 lab=ndwxb_n01}
C {lab_pin.sym} 2480 1800 0 0 {name=l210 lab=ndwx}
C {lab_pin.sym} 2520 1830 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2520 1800 0 1 {name=l212 lab=VSS}
T {NDW buffer stage: 0.45 x2 / 0.6, off in hold: 2-stack} 2540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1800 0 0 {name=MP24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2980 1800 0 0 {name=l214 lab=ndwx}
C {lab_pin.sym} 3020 1830 0 1 {name=l215 lab=ndwxb}
C {lab_pin.sym} 3020 1800 0 1 {name=l216 lab=VDD}
T {NDW buffer stage: 0.45 x2 / 0.6, off in hold: 2-stack} 3040 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1800 0 0 {name=MN27 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l217 lab=NDW}
C {lab_pin.sym} 3480 1800 0 0 {name=l218 lab=ndwxb}
C {lab_pin.sym} 3520 1830 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 3520 1800 0 1 {name=l220 lab=VSS}
T {NDW into nSwd gate (10-50 fF): pMOS 1.0 x2, off in hold: 2-stack} 3540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l221 lab=NDW_p01}
C {lab_pin.sym} -20 2100 0 0 {name=l222 lab=ndwxb}
C {lab_pin.sym} 20 2130 0 1 {name=l223 lab=NDW}
C {lab_pin.sym} 20 2100 0 1 {name=l224 lab=VDD}
T {NDW into nSwd gate (10-50 fF): pMOS 1.0 x2, off in hold: 2-stack} 40 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 480 2100 0 0 {name=l226 lab=ndwxb}
C {lab_pin.sym} 520 2130 0 1 {name=l227 lab=NDW_p01}
C {lab_pin.sym} 520 2100 0 1 {name=l228 lab=VDD}
T {NDW into nSwd gate (10-50 fF): pMOS 1.0 x2, off in hold: 2-stack} 540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MN28 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l229 lab=PCW}
C {lab_pin.sym} 980 2100 0 0 {name=l230 lab=CM}
C {lab_pin.sym} 1020 2130 0 1 {name=l231 lab=PCW_n01}
C {lab_pin.sym} 1020 2100 0 1 {name=l232 lab=VSS}
T {PCW into pSw gate (10-50 fF): nMOS 0.45 x3, off in hold: 2-stack} 1040 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MN29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l233 lab=PCW_n01}
C {lab_pin.sym} 1480 2100 0 0 {name=l234 lab=ENR}
C {lab_pin.sym} 1520 2130 0 1 {name=l235 lab=PCW_n02}
C {lab_pin.sym} 1520 2100 0 1 {name=l236 lab=VSS}
T {PCW into pSw gate (10-50 fF): nMOS 0.45 x3, off in hold: 2-stack} 1540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MN30 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l237 lab=PCW_n02}
C {lab_pin.sym} 1980 2100 0 0 {name=l238 lab=ENR}
C {lab_pin.sym} 2020 2130 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=l240 lab=VSS}
T {PCW into pSw gate (10-50 fF): nMOS 0.45 x3, off in hold: 2-stack} 2040 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2100 0 0 {name=MP27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2070 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2480 2100 0 0 {name=l242 lab=ENR}
C {lab_pin.sym} 2520 2130 0 1 {name=l243 lab=PCW}
C {lab_pin.sym} 2520 2100 0 1 {name=l244 lab=VDD}
T {PCW into pSw gate (10-50 fF): nMOS 0.45 x3, off in hold: 2-stack} 2540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2100 0 0 {name=MP28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 2980 2100 0 0 {name=l246 lab=CM}
C {lab_pin.sym} 3020 2130 0 1 {name=l247 lab=PCW}
C {lab_pin.sym} 3020 2100 0 1 {name=l248 lab=VDD}
T {PCW into pSw gate (10-50 fF): nMOS 0.45 x3, off in hold: 2-stack} 3040 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2100 0 0 {name=MN31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 1 {name=l249 lab=NDB}
C {lab_pin.sym} 3480 2100 0 0 {name=l250 lab=CM}
C {lab_pin.sym} 3520 2130 0 1 {name=l251 lab=NDB_n01}
C {lab_pin.sym} 3520 2100 0 1 {name=l252 lab=VSS}
T {NDB into the bleed gate (small): min, off in hold: 2-stack} 3540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l253 lab=NDB_n01}
C {lab_pin.sym} -20 2400 0 0 {name=l254 lab=ENR}
C {lab_pin.sym} 20 2430 0 1 {name=l255 lab=NDB_n02}
C {lab_pin.sym} 20 2400 0 1 {name=l256 lab=VSS}
T {NDB into the bleed gate (small): min, off in hold: 2-stack} 40 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MN33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l257 lab=NDB_n02}
C {lab_pin.sym} 480 2400 0 0 {name=l258 lab=ENR}
C {lab_pin.sym} 520 2430 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 520 2400 0 1 {name=l260 lab=VSS}
T {NDB into the bleed gate (small): min, off in hold: 2-stack} 540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MP29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 980 2400 0 0 {name=l262 lab=ENR}
C {lab_pin.sym} 1020 2430 0 1 {name=l263 lab=NDB}
C {lab_pin.sym} 1020 2400 0 1 {name=l264 lab=VDD}
T {NDB into the bleed gate (small): min, off in hold: 2-stack} 1040 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MP30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1480 2400 0 0 {name=l266 lab=CM}
C {lab_pin.sym} 1520 2430 0 1 {name=l267 lab=NDB}
C {lab_pin.sym} 1520 2400 0 1 {name=l268 lab=VDD}
T {NDB into the bleed gate (small): min, off in hold: 2-stack} 1540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MN34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l269 lab=NCW}
C {lab_pin.sym} 1980 2400 0 0 {name=l270 lab=enrb}
C {lab_pin.sym} 2020 2430 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2020 2400 0 1 {name=l272 lab=VSS}
T {NCW into nSw gate and hold switch (~50 fF, changes at hold entry/exit only): 0.3, off in hold: 2-stack} 2040 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2400 0 0 {name=MP31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l273 lab=NCW_p01}
C {lab_pin.sym} 2480 2400 0 0 {name=l274 lab=enrb}
C {lab_pin.sym} 2520 2430 0 1 {name=l275 lab=NCW}
C {lab_pin.sym} 2520 2400 0 1 {name=l276 lab=VDD}
T {NCW into nSw gate and hold switch (~50 fF, changes at hold entry/exit only): 0.3, off in hold: 2-stack} 2540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2400 0 0 {name=MP32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 2980 2400 0 0 {name=l278 lab=enrb}
C {lab_pin.sym} 3020 2430 0 1 {name=l279 lab=NCW_p01}
C {lab_pin.sym} 3020 2400 0 1 {name=l280 lab=VDD}
T {NCW into nSw gate and hold switch (~50 fF, changes at hold entry/exit only): 0.3, off in hold: 2-stack} 3040 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2400 0 0 {name=MN35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 1 {name=l281 lab=PGB}
C {lab_pin.sym} 3480 2400 0 0 {name=l282 lab=ENR}
C {lab_pin.sym} 3520 2430 0 1 {name=l283 lab=PGB_n01}
C {lab_pin.sym} 3520 2400 0 1 {name=l284 lab=VSS}
T {PGB into the header gate (100-200 fF): 0.3 x2 falls in ~2 ns at ss (wake cycle), off in hold: 2-stack} 3540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MN36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l285 lab=PGB_n01}
C {lab_pin.sym} -20 2700 0 0 {name=l286 lab=ENR}
C {lab_pin.sym} 20 2730 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l288 lab=VSS}
T {PGB into the header gate (100-200 fF): 0.3 x2 falls in ~2 ns at ss (wake cycle), off in hold: 2-stack} 40 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=MP33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 480 2700 0 0 {name=l290 lab=ENR}
C {lab_pin.sym} 520 2730 0 1 {name=l291 lab=PGB}
C {lab_pin.sym} 520 2700 0 1 {name=l292 lab=VDD}
T {PGB into the header gate (100-200 fF): 0.3 x2 falls in ~2 ns at ss (wake cycle), off in hold: 2-stack} 540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=MN37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 1 {name=l293 lab=accb}
C {lab_pin.sym} 980 2700 0 0 {name=l294 lab=ENR}
C {lab_pin.sym} 1020 2730 0 1 {name=l295 lab=accb_n01}
C {lab_pin.sym} 1020 2700 0 1 {name=l296 lab=VSS}
T {accb = not ACCESS: min} 1040 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=MN38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 1 {name=l297 lab=accb_n01}
C {lab_pin.sym} 1480 2700 0 0 {name=l298 lab=enp}
C {lab_pin.sym} 1520 2730 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1520 2700 0 1 {name=l300 lab=VSS}
T {accb = not ACCESS: min} 1540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=MP34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1980 2700 0 0 {name=l302 lab=ENR}
C {lab_pin.sym} 2020 2730 0 1 {name=l303 lab=accb}
C {lab_pin.sym} 2020 2700 0 1 {name=l304 lab=VDD}
T {accb = not ACCESS: min} 2040 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2700 0 0 {name=MP35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 2480 2700 0 0 {name=l306 lab=enp}
C {lab_pin.sym} 2520 2730 0 1 {name=l307 lab=accb}
C {lab_pin.sym} 2520 2700 0 1 {name=l308 lab=VDD}
T {accb = not ACCESS: min} 2540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2700 0 0 {name=MN39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2670 0 1 {name=l309 lab=acc}
C {lab_pin.sym} 2980 2700 0 0 {name=l310 lab=accb}
C {lab_pin.sym} 3020 2730 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 3020 2700 0 1 {name=l312 lab=VSS}
T {ACCESS: min, off in hold: 2-stack} 3040 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2700 0 0 {name=MP36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2670 0 1 {name=l313 lab=acc_p01}
C {lab_pin.sym} 3480 2700 0 0 {name=l314 lab=accb}
C {lab_pin.sym} 3520 2730 0 1 {name=l315 lab=acc}
C {lab_pin.sym} 3520 2700 0 1 {name=l316 lab=VDD}
T {ACCESS: min, off in hold: 2-stack} 3540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MP37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l318 lab=accb}
C {lab_pin.sym} 20 3030 0 1 {name=l319 lab=acc_p01}
C {lab_pin.sym} 20 3000 0 1 {name=l320 lab=VDD}
T {ACCESS: min, off in hold: 2-stack} 40 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3000 0 0 {name=MN40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 1 {name=l321 lab=c1}
C {lab_pin.sym} 480 3000 0 0 {name=l322 lab=CLK}
C {lab_pin.sym} 520 3030 0 1 {name=l323 lab=c1_n01}
C {lab_pin.sym} 520 3000 0 1 {name=l324 lab=VSS}
T {t_rdy delay stage 1: min x2 both sides (CLK level in hold is free)} 540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=MN41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 1 {name=l325 lab=c1_n01}
C {lab_pin.sym} 980 3000 0 0 {name=l326 lab=CLK}
C {lab_pin.sym} 1020 3030 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 1020 3000 0 1 {name=l328 lab=VSS}
T {t_rdy delay stage 1: min x2 both sides (CLK level in hold is free)} 1040 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=MP38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l329 lab=c1_p01}
C {lab_pin.sym} 1480 3000 0 0 {name=l330 lab=CLK}
C {lab_pin.sym} 1520 3030 0 1 {name=l331 lab=c1}
C {lab_pin.sym} 1520 3000 0 1 {name=l332 lab=VDD}
T {t_rdy delay stage 1: min x2 both sides (CLK level in hold is free)} 1540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=MP39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l333 lab=VDD}
C {lab_pin.sym} 1980 3000 0 0 {name=l334 lab=CLK}
C {lab_pin.sym} 2020 3030 0 1 {name=l335 lab=c1_p01}
C {lab_pin.sym} 2020 3000 0 1 {name=l336 lab=VDD}
T {t_rdy delay stage 1: min x2 both sides (CLK level in hold is free)} 2040 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2500 3000 0 0 {name=C4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2970 0 1 {name=l337 lab=c1}
C {lab_pin.sym} 2500 3030 0 1 {name=l338 lab=VSS}
T {t_rdy delay load: cap_cmim 4.5x4.5 um (~30 fF)} 2540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3000 0 0 {name=MN42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2970 0 1 {name=l339 lab=c2}
C {lab_pin.sym} 2980 3000 0 0 {name=l340 lab=c1}
C {lab_pin.sym} 3020 3030 0 1 {name=l341 lab=c2_n01}
C {lab_pin.sym} 3020 3000 0 1 {name=l342 lab=VSS}
T {t_rdy delay stage 2: min x2 both sides} 3040 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3000 0 0 {name=MN43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 1 {name=l343 lab=c2_n01}
C {lab_pin.sym} 3480 3000 0 0 {name=l344 lab=c1}
C {lab_pin.sym} 3520 3030 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 3520 3000 0 1 {name=l346 lab=VSS}
T {t_rdy delay stage 2: min x2 both sides} 3540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MP40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l347 lab=c2_p01}
C {lab_pin.sym} -20 3300 0 0 {name=l348 lab=c1}
C {lab_pin.sym} 20 3330 0 1 {name=l349 lab=c2}
C {lab_pin.sym} 20 3300 0 1 {name=l350 lab=VDD}
T {t_rdy delay stage 2: min x2 both sides} 40 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3300 0 0 {name=MP41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 480 3300 0 0 {name=l352 lab=c1}
C {lab_pin.sym} 520 3330 0 1 {name=l353 lab=c2_p01}
C {lab_pin.sym} 520 3300 0 1 {name=l354 lab=VDD}
T {t_rdy delay stage 2: min x2 both sides} 540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3300 0 0 {name=C5 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3270 0 1 {name=l355 lab=c2}
C {lab_pin.sym} 1000 3330 0 1 {name=l356 lab=VSS}
T {t_rdy delay load: cap_cmim 4.5x4.5 um (~30 fF)} 1040 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3300 0 0 {name=MN44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 1 {name=l357 lab=rdyb}
C {lab_pin.sym} 1480 3300 0 0 {name=l358 lab=c2}
C {lab_pin.sym} 1520 3330 0 1 {name=l359 lab=rdyb_n01}
C {lab_pin.sym} 1520 3300 0 1 {name=l360 lab=VSS}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 1540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MN45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 1 {name=l361 lab=rdyb_n01}
C {lab_pin.sym} 1980 3300 0 0 {name=l362 lab=CLK}
C {lab_pin.sym} 2020 3330 0 1 {name=l363 lab=rdyb_n02}
C {lab_pin.sym} 2020 3300 0 1 {name=l364 lab=VSS}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 2040 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3300 0 0 {name=MN46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3270 0 1 {name=l365 lab=rdyb_n02}
C {lab_pin.sym} 2480 3300 0 0 {name=l366 lab=acc}
C {lab_pin.sym} 2520 3330 0 1 {name=l367 lab=rdyb_n03}
C {lab_pin.sym} 2520 3300 0 1 {name=l368 lab=VSS}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 2540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3300 0 0 {name=MN47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3270 0 1 {name=l369 lab=rdyb_n03}
C {lab_pin.sym} 2980 3300 0 0 {name=l370 lab=acc}
C {lab_pin.sym} 3020 3330 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 3020 3300 0 1 {name=l372 lab=VSS}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 3040 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3300 0 0 {name=MP42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3270 0 1 {name=l373 lab=VDD}
C {lab_pin.sym} 3480 3300 0 0 {name=l374 lab=acc}
C {lab_pin.sym} 3520 3330 0 1 {name=l375 lab=rdyb}
C {lab_pin.sym} 3520 3300 0 1 {name=l376 lab=VDD}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 3540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MP43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l378 lab=CLK}
C {lab_pin.sym} 20 3630 0 1 {name=l379 lab=rdyb}
C {lab_pin.sym} 20 3600 0 1 {name=l380 lab=VDD}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 40 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3600 0 0 {name=MP44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3570 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 480 3600 0 0 {name=l382 lab=c2}
C {lab_pin.sym} 520 3630 0 1 {name=l383 lab=rdyb}
C {lab_pin.sym} 520 3600 0 1 {name=l384 lab=VDD}
T {rdyb = not(ACCESS.CLK.CLKd): nMOS 0.3 x4} 540 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3600 0 0 {name=MN48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 1 {name=l385 lab=RDY}
C {lab_pin.sym} 980 3600 0 0 {name=l386 lab=rdyb}
C {lab_pin.sym} 1020 3630 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 1020 3600 0 1 {name=l388 lab=VSS}
T {RDY into ctl (~10 fF): pMOS 0.45 x2, off in hold: 2-stack} 1040 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3600 0 0 {name=MP45 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=l389 lab=RDY_p01}
C {lab_pin.sym} 1480 3600 0 0 {name=l390 lab=rdyb}
C {lab_pin.sym} 1520 3630 0 1 {name=l391 lab=RDY}
C {lab_pin.sym} 1520 3600 0 1 {name=l392 lab=VDD}
T {RDY into ctl (~10 fF): pMOS 0.45 x2, off in hold: 2-stack} 1540 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3600 0 0 {name=MP46 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 1980 3600 0 0 {name=l394 lab=rdyb}
C {lab_pin.sym} 2020 3630 0 1 {name=l395 lab=RDY_p01}
C {lab_pin.sym} 2020 3600 0 1 {name=l396 lab=VDD}
T {RDY into ctl (~10 fF): pMOS 0.45 x2, off in hold: 2-stack} 2040 3640 0 0 0.12 0.12 {}
