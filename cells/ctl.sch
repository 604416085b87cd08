v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=A0}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=A1}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=A2}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=A3}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=D0}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=D1}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=D2}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=D3}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=D4}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=D5}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=D6}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=D7}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=D8}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=D9}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=D10}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=D11}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=D12}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=D13}
C {ipin.sym} -600 -20 0 0 {name=p20 lab=D14}
C {ipin.sym} -600 0 0 0 {name=p21 lab=D15}
C {ipin.sym} -600 20 0 0 {name=p22 lab=WE}
C {opin.sym} -600 40 0 0 {name=p23 lab=AR0}
C {opin.sym} -600 60 0 0 {name=p24 lab=AR1}
C {opin.sym} -600 80 0 0 {name=p25 lab=AR2}
C {opin.sym} -600 100 0 0 {name=p26 lab=AR3}
C {opin.sym} -600 120 0 0 {name=p27 lab=DR0}
C {opin.sym} -600 140 0 0 {name=p28 lab=DR1}
C {opin.sym} -600 160 0 0 {name=p29 lab=DR2}
C {opin.sym} -600 180 0 0 {name=p30 lab=DR3}
C {opin.sym} -600 200 0 0 {name=p31 lab=DR4}
C {opin.sym} -600 220 0 0 {name=p32 lab=DR5}
C {opin.sym} -600 240 0 0 {name=p33 lab=DR6}
C {opin.sym} -600 260 0 0 {name=p34 lab=DR7}
C {opin.sym} -600 280 0 0 {name=p35 lab=DR8}
C {opin.sym} -600 300 0 0 {name=p36 lab=DR9}
C {opin.sym} -600 320 0 0 {name=p37 lab=DR10}
C {opin.sym} -600 340 0 0 {name=p38 lab=DR11}
C {opin.sym} -600 360 0 0 {name=p39 lab=DR12}
C {opin.sym} -600 380 0 0 {name=p40 lab=DR13}
C {opin.sym} -600 400 0 0 {name=p41 lab=DR14}
C {opin.sym} -600 420 0 0 {name=p42 lab=DR15}
C {opin.sym} -600 440 0 0 {name=p43 lab=WER}
C {opin.sym} -600 460 0 0 {name=p44 lab=PREB}
C {opin.sym} -600 480 0 0 {name=p45 lab=WLEN}
C {opin.sym} -600 500 0 0 {name=p46 lab=WEN}
C {opin.sym} -600 520 0 0 {name=p47 lab=SAE}
C {opin.sym} -600 540 0 0 {name=p48 lab=QEN}
C {iopin.sym} -600 560 0 0 {name=p49 lab=RBL}
C {ipin.sym} -600 580 0 0 {name=p50 lab=RDY}
C {iopin.sym} -600 600 0 0 {name=p51 lab=VDDP}
C {iopin.sym} -600 620 0 0 {name=p52 lab=VSS}
T {ctl: access control on VDDP (off in hold). Registers: A -> AR, WE -> WER at CLK rise; D -> DR only on writes (clock gated by} -300 -760 0 0 0.3 0.3 {}
T {a latch transparent while CLK is low, then CLK.WE). WLEN = RDY.not SAE; WEN = RDY.WER; PREB = RDY or WLEN delayed ~0.25 ns;} -300 -720 0 0 0.3 0.3 {}
T {ARM = RBL high when RDY rose (latch open while RDY is low); SAE = RDY.not WER.ARM.(RBL below the inverter threshold); QEN = SAE buffered.} -300 -680 0 0 0.3 0.3 {}
T {RBL is precharged to VDDP by a pMOS while PREB = 0. Sizes: drivers of PREB/WEN/SAE/QEN for ~110 fF (16 columns and wire).} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ck1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CLK input inverter: 0.3/0.6, one load on the CLK pin} 40 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ck1}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDDP}
T {CLK input inverter: 0.3/0.6, one load on the CLK pin} 540 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=cki}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ck1}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {CLK buffer: 0.6/1.2 drives 5 register clocks and the clock gate (~10 fF)} 1040 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ck1}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=cki}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDDP}
T {CLK buffer: 0.6/1.2 drives 5 register clocks and the clock gate (~10 fF)} 1540 40 0 0 0.12 0.12 {}
C {cells/dff.sym} 2000 0 0 0 {name=xa0}
C {lab_pin.sym} 1940 -20 0 0 {name=l17 lab=A0}
C {lab_pin.sym} 1940 0 0 0 {name=l18 lab=cki}
C {lab_pin.sym} 2060 -20 0 1 {name=l19 lab=AR0}
C {lab_pin.sym} 2000 -60 0 0 {name=l20 lab=VDDP}
C {lab_pin.sym} 2000 60 0 0 {name=l21 lab=VSS}
T {address register} 2040 40 0 0 0.12 0.12 {}
C {cells/dff.sym} 2500 0 0 0 {name=xa1}
C {lab_pin.sym} 2440 -20 0 0 {name=l22 lab=A1}
C {lab_pin.sym} 2440 0 0 0 {name=l23 lab=cki}
C {lab_pin.sym} 2560 -20 0 1 {name=l24 lab=AR1}
C {lab_pin.sym} 2500 -60 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 2500 60 0 0 {name=l26 lab=VSS}
T {address register} 2540 40 0 0 0.12 0.12 {}
C {cells/dff.sym} 3000 0 0 0 {name=xa2}
C {lab_pin.sym} 2940 -20 0 0 {name=l27 lab=A2}
C {lab_pin.sym} 2940 0 0 0 {name=l28 lab=cki}
C {lab_pin.sym} 3060 -20 0 1 {name=l29 lab=AR2}
C {lab_pin.sym} 3000 -60 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 3000 60 0 0 {name=l31 lab=VSS}
T {address register} 3040 40 0 0 0.12 0.12 {}
C {cells/dff.sym} 3500 0 0 0 {name=xa3}
C {lab_pin.sym} 3440 -20 0 0 {name=l32 lab=A3}
C {lab_pin.sym} 3440 0 0 0 {name=l33 lab=cki}
C {lab_pin.sym} 3560 -20 0 1 {name=l34 lab=AR3}
C {lab_pin.sym} 3500 -60 0 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 3500 60 0 0 {name=l36 lab=VSS}
T {address register} 3540 40 0 0 0.12 0.12 {}
C {cells/dff.sym} 0 300 0 0 {name=xwe}
C {lab_pin.sym} -60 280 0 0 {name=l37 lab=WE}
C {lab_pin.sym} -60 300 0 0 {name=l38 lab=cki}
C {lab_pin.sym} 60 280 0 1 {name=l39 lab=wer0}
C {lab_pin.sym} 0 240 0 0 {name=l40 lab=VDDP}
C {lab_pin.sym} 0 360 0 0 {name=l41 lab=VSS}
T {WE register} 40 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l42 lab=werb}
C {lab_pin.sym} 480 300 0 0 {name=l43 lab=wer0}
C {lab_pin.sym} 520 330 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l45 lab=VSS}
T {not WER: 0.3/0.6} 540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l46 lab=VDDP}
C {lab_pin.sym} 980 300 0 0 {name=l47 lab=wer0}
C {lab_pin.sym} 1020 330 0 1 {name=l48 lab=werb}
C {lab_pin.sym} 1020 300 0 1 {name=l49 lab=VDDP}
T {not WER: 0.3/0.6} 1040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l50 lab=WER}
C {lab_pin.sym} 1480 300 0 0 {name=l51 lab=werb}
C {lab_pin.sym} 1520 330 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l53 lab=VSS}
T {WER driver: 0.6/1.2 into svlctl (wire ~20 fF) and WEN gate} 1540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=werb}
C {lab_pin.sym} 2020 330 0 1 {name=l56 lab=WER}
C {lab_pin.sym} 2020 300 0 1 {name=l57 lab=VDDP}
T {WER driver: 0.6/1.2 into svlctl (wire ~20 fF) and WEN gate} 2040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l58 lab=WE}
C {lab_pin.sym} 2480 300 0 0 {name=l59 lab=ck1}
C {lab_pin.sym} 2520 330 0 1 {name=l60 lab=ln}
C {lab_pin.sym} 2520 300 0 1 {name=l61 lab=VSS}
T {clock-gate latch input, open while CLK = 0: min} 2540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l62 lab=ln}
C {lab_pin.sym} 2980 300 0 0 {name=l63 lab=cki}
C {lab_pin.sym} 3020 330 0 1 {name=l64 lab=WE}
C {lab_pin.sym} 3020 300 0 1 {name=l65 lab=VDDP}
T {clock-gate latch input, open while CLK = 0: min} 3040 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l66 lab=lnb}
C {lab_pin.sym} 3480 300 0 0 {name=l67 lab=ln}
C {lab_pin.sym} 3520 330 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 3520 300 0 1 {name=l69 lab=VSS}
T {clock-gate latch inverter: min} 3540 340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l70 lab=VDDP}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=ln}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=lnb}
C {lab_pin.sym} 20 600 0 1 {name=l73 lab=VDDP}
T {clock-gate latch inverter: min} 40 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 480 600 0 0 {name=l75 lab=lnb}
C {lab_pin.sym} 520 630 0 1 {name=l76 lab=ln_cp}
C {lab_pin.sym} 520 600 0 1 {name=l77 lab=VDDP}
T {clock-gate latch keeper, on while CLK = 1: min} 540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l78 lab=ln_cp}
C {lab_pin.sym} 980 600 0 0 {name=l79 lab=ck1}
C {lab_pin.sym} 1020 630 0 1 {name=l80 lab=ln}
C {lab_pin.sym} 1020 600 0 1 {name=l81 lab=VDDP}
T {clock-gate latch keeper, on while CLK = 1: min} 1040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l82 lab=ln}
C {lab_pin.sym} 1480 600 0 0 {name=l83 lab=cki}
C {lab_pin.sym} 1520 630 0 1 {name=l84 lab=ln_cn}
C {lab_pin.sym} 1520 600 0 1 {name=l85 lab=VSS}
T {clock-gate latch keeper, on while CLK = 1: min} 1540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l86 lab=ln_cn}
C {lab_pin.sym} 1980 600 0 0 {name=l87 lab=lnb}
C {lab_pin.sym} 2020 630 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l89 lab=VSS}
T {clock-gate latch keeper, on while CLK = 1: min} 2040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l90 lab=gen}
C {lab_pin.sym} 2480 600 0 0 {name=l91 lab=lnb}
C {lab_pin.sym} 2520 630 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l93 lab=VSS}
T {latched WE: min} 2540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l94 lab=VDDP}
C {lab_pin.sym} 2980 600 0 0 {name=l95 lab=lnb}
C {lab_pin.sym} 3020 630 0 1 {name=l96 lab=gen}
C {lab_pin.sym} 3020 600 0 1 {name=l97 lab=VDDP}
T {latched WE: min} 3040 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l98 lab=gckb}
C {lab_pin.sym} 3480 600 0 0 {name=l99 lab=cki}
C {lab_pin.sym} 3520 630 0 1 {name=l100 lab=gckb_n01}
C {lab_pin.sym} 3520 600 0 1 {name=l101 lab=VSS}
T {not(CLK.WE latched): 0.3} 3540 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l102 lab=gckb_n01}
C {lab_pin.sym} -20 900 0 0 {name=l103 lab=gen}
C {lab_pin.sym} 20 930 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l105 lab=VSS}
T {not(CLK.WE latched): 0.3} 40 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l106 lab=VDDP}
C {lab_pin.sym} 480 900 0 0 {name=l107 lab=cki}
C {lab_pin.sym} 520 930 0 1 {name=l108 lab=gckb}
C {lab_pin.sym} 520 900 0 1 {name=l109 lab=VDDP}
T {not(CLK.WE latched): 0.3} 540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l110 lab=VDDP}
C {lab_pin.sym} 980 900 0 0 {name=l111 lab=gen}
C {lab_pin.sym} 1020 930 0 1 {name=l112 lab=gckb}
C {lab_pin.sym} 1020 900 0 1 {name=l113 lab=VDDP}
T {not(CLK.WE latched): 0.3} 1040 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l114 lab=gck}
C {lab_pin.sym} 1480 900 0 0 {name=l115 lab=gckb}
C {lab_pin.sym} 1520 930 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l117 lab=VSS}
T {gated clock: 0.6/1.2 drives 16 register clocks (~20 fF with wire)} 1540 940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l118 lab=VDDP}
C {lab_pin.sym} 1980 900 0 0 {name=l119 lab=gckb}
C {lab_pin.sym} 2020 930 0 1 {name=l120 lab=gck}
C {lab_pin.sym} 2020 900 0 1 {name=l121 lab=VDDP}
T {gated clock: 0.6/1.2 drives 16 register clocks (~20 fF with wire)} 2040 940 0 0 0.12 0.12 {}
C {cells/dff.sym} 2500 900 0 0 {name=xd0}
C {lab_pin.sym} 2440 880 0 0 {name=l122 lab=D0}
C {lab_pin.sym} 2440 900 0 0 {name=l123 lab=gck}
C {lab_pin.sym} 2560 880 0 1 {name=l124 lab=DR0}
C {lab_pin.sym} 2500 840 0 0 {name=l125 lab=VDDP}
C {lab_pin.sym} 2500 960 0 0 {name=l126 lab=VSS}
T {data register, clocked on writes only} 2540 940 0 0 0.12 0.12 {}
C {cells/dff.sym} 3000 900 0 0 {name=xd1}
C {lab_pin.sym} 2940 880 0 0 {name=l127 lab=D1}
C {lab_pin.sym} 2940 900 0 0 {name=l128 lab=gck}
C {lab_pin.sym} 3060 880 0 1 {name=l129 lab=DR1}
C {lab_pin.sym} 3000 840 0 0 {name=l130 lab=VDDP}
C {lab_pin.sym} 3000 960 0 0 {name=l131 lab=VSS}
T {data register, clocked on writes only} 3040 940 0 0 0.12 0.12 {}
C {cells/dff.sym} 3500 900 0 0 {name=xd2}
C {lab_pin.sym} 3440 880 0 0 {name=l132 lab=D2}
C {lab_pin.sym} 3440 900 0 0 {name=l133 lab=gck}
C {lab_pin.sym} 3560 880 0 1 {name=l134 lab=DR2}
C {lab_pin.sym} 3500 840 0 0 {name=l135 lab=VDDP}
C {lab_pin.sym} 3500 960 0 0 {name=l136 lab=VSS}
T {data register, clocked on writes only} 3540 940 0 0 0.12 0.12 {}
C {cells/dff.sym} 0 1200 0 0 {name=xd3}
C {lab_pin.sym} -60 1180 0 0 {name=l137 lab=D3}
C {lab_pin.sym} -60 1200 0 0 {name=l138 lab=gck}
C {lab_pin.sym} 60 1180 0 1 {name=l139 lab=DR3}
C {lab_pin.sym} 0 1140 0 0 {name=l140 lab=VDDP}
C {lab_pin.sym} 0 1260 0 0 {name=l141 lab=VSS}
T {data register, clocked on writes only} 40 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 500 1200 0 0 {name=xd4}
C {lab_pin.sym} 440 1180 0 0 {name=l142 lab=D4}
C {lab_pin.sym} 440 1200 0 0 {name=l143 lab=gck}
C {lab_pin.sym} 560 1180 0 1 {name=l144 lab=DR4}
C {lab_pin.sym} 500 1140 0 0 {name=l145 lab=VDDP}
C {lab_pin.sym} 500 1260 0 0 {name=l146 lab=VSS}
T {data register, clocked on writes only} 540 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 1000 1200 0 0 {name=xd5}
C {lab_pin.sym} 940 1180 0 0 {name=l147 lab=D5}
C {lab_pin.sym} 940 1200 0 0 {name=l148 lab=gck}
C {lab_pin.sym} 1060 1180 0 1 {name=l149 lab=DR5}
C {lab_pin.sym} 1000 1140 0 0 {name=l150 lab=VDDP}
C {lab_pin.sym} 1000 1260 0 0 {name=l151 lab=VSS}
T {data register, clocked on writes only} 1040 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 1500 1200 0 0 {name=xd6}
C {lab_pin.sym} 1440 1180 0 0 {name=l152 lab=D6}
C {lab_pin.sym} 1440 1200 0 0 {name=l153 lab=gck}
C {lab_pin.sym} 1560 1180 0 1 {name=l154 lab=DR6}
C {lab_pin.sym} 1500 1140 0 0 {name=l155 lab=VDDP}
C {lab_pin.sym} 1500 1260 0 0 {name=l156 lab=VSS}
T {data register, clocked on writes only} 1540 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 2000 1200 0 0 {name=xd7}
C {lab_pin.sym} 1940 1180 0 0 {name=l157 lab=D7}
C {lab_pin.sym} 1940 1200 0 0 {name=l158 lab=gck}
C {lab_pin.sym} 2060 1180 0 1 {name=l159 lab=DR7}
C {lab_pin.sym} 2000 1140 0 0 {name=l160 lab=VDDP}
C {lab_pin.sym} 2000 1260 0 0 {name=l161 lab=VSS}
T {data register, clocked on writes only} 2040 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 2500 1200 0 0 {name=xd8}
C {lab_pin.sym} 2440 1180 0 0 {name=l162 lab=D8}
C {lab_pin.sym} 2440 1200 0 0 {name=l163 lab=gck}
C {lab_pin.sym} 2560 1180 0 1 {name=l164 lab=DR8}
C {lab_pin.sym} 2500 1140 0 0 {name=l165 lab=VDDP}
C {lab_pin.sym} 2500 1260 0 0 {name=l166 lab=VSS}
T {data register, clocked on writes only} 2540 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 3000 1200 0 0 {name=xd9}
C {lab_pin.sym} 2940 1180 0 0 {name=l167 lab=D9}
C {lab_pin.sym} 2940 1200 0 0 {name=l168 lab=gck}
C {lab_pin.sym} 3060 1180 0 1 {name=l169 lab=DR9}
C {lab_pin.sym} 3000 1140 0 0 {name=l170 lab=VDDP}
C {lab_pin.sym} 3000 1260 0 0 {name=l171 lab=VSS}
T {data register, clocked on writes only} 3040 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 3500 1200 0 0 {name=xd10}
C {lab_pin.sym} 3440 1180 0 0 {name=l172 lab=D10}
C {lab_pin.sym} 3440 1200 0 0 {name=l173 lab=gck}
C {lab_pin.sym} 3560 1180 0 1 {name=l174 lab=DR10}
C {lab_pin.sym} 3500 1140 0 0 {name=l175 lab=VDDP}
C {lab_pin.sym} 3500 1260 0 0 {name=l176 lab=VSS}
T {data register, clocked on writes only} 3540 1240 0 0 0.12 0.12 {}
C {cells/dff.sym} 0 1500 0 0 {name=xd11}
C {lab_pin.sym} -60 1480 0 0 {name=l177 lab=D11}
C {lab_pin.sym} -60 1500 0 0 {name=l178 lab=gck}
C {lab_pin.sym} 60 1480 0 1 {name=l179 lab=DR11}
C {lab_pin.sym} 0 1440 0 0 {name=l180 lab=VDDP}
C {lab_pin.sym} 0 1560 0 0 {name=l181 lab=VSS}
T {data register, clocked on writes only} 40 1540 0 0 0.12 0.12 {}
C {cells/dff.sym} 500 1500 0 0 {name=xd12}
C {lab_pin.sym} 440 1480 0 0 {name=l182 lab=D12}
C {lab_pin.sym} 440 1500 0 0 {name=l183 lab=gck}
C {lab_pin.sym} 560 1480 0 1 {name=l184 lab=DR12}
C {lab_pin.sym} 500 1440 0 0 {name=l185 lab=VDDP}
C {lab_pin.sym} 500 1560 0 0 {name=l186 lab=VSS}
T {data register, clocked on writes only} 540 1540 0 0 0.12 0.12 {}
C {cells/dff.sym} 1000 1500 0 0 {name=xd13}
C {lab_pin.sym} 940 1480 0 0 {name=l187 lab=D13}
C {lab_pin.sym} 940 1500 0 0 {name=l188 lab=gck}
C {lab_pin.sym} 1060 1480 0 1 {name=l189 lab=DR13}
C {lab_pin.sym} 1000 1440 0 0 {name=l190 lab=VDDP}
C {lab_pin.sym} 1000 1560 0 0 {name=l191 lab=VSS}
T {data register, clocked on writes only} 1040 1540 0 0 0.12 0.12 {}
C {cells/dff.sym} 1500 1500 0 0 {name=xd14}
C {lab_pin.sym} 1440 1480 0 0 {name=l192 lab=D14}
C {lab_pin.sym} 1440 1500 0 0 {name=l193 lab=gck}
C {lab_pin.sym} 1560 1480 0 1 {name=l194 lab=DR14}
C {lab_pin.sym} 1500 1440 0 0 {name=l195 lab=VDDP}
C {lab_pin.sym} 1500 1560 0 0 {name=l196 lab=VSS}
T {data register, clocked on writes only} 1540 1540 0 0 0.12 0.12 {}
C {cells/dff.sym} 2000 1500 0 0 {name=xd15}
C {lab_pin.sym} 1940 1480 0 0 {name=l197 lab=D15}
C {lab_pin.sym} 1940 1500 0 0 {name=l198 lab=gck}
C {lab_pin.sym} 2060 1480 0 1 {name=l199 lab=DR15}
C {lab_pin.sym} 2000 1440 0 0 {name=l200 lab=VDDP}
C {lab_pin.sym} 2000 1560 0 0 {name=l201 lab=VSS}
T {data register, clocked on writes only} 2040 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1500 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l202 lab=rdyb}
C {lab_pin.sym} 2480 1500 0 0 {name=l203 lab=RDY}
C {lab_pin.sym} 2520 1530 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2520 1500 0 1 {name=l205 lab=VSS}
T {not RDY: 0.3/0.6, one load on RDY} 2540 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=MP13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l206 lab=VDDP}
C {lab_pin.sym} 2980 1500 0 0 {name=l207 lab=RDY}
C {lab_pin.sym} 3020 1530 0 1 {name=l208 lab=rdyb}
C {lab_pin.sym} 3020 1500 0 1 {name=l209 lab=VDDP}
T {not RDY: 0.3/0.6, one load on RDY} 3040 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1500 0 0 {name=MN14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l210 lab=rdyi}
C {lab_pin.sym} 3480 1500 0 0 {name=l211 lab=rdyb}
C {lab_pin.sym} 3520 1530 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 3520 1500 0 1 {name=l213 lab=VSS}
T {RDY buffer: 0.45/0.9 into 5 gate inputs} 3540 1540 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP14 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l214 lab=VDDP}
C {lab_pin.sym} -20 1800 0 0 {name=l215 lab=rdyb}
C {lab_pin.sym} 20 1830 0 1 {name=l216 lab=rdyi}
C {lab_pin.sym} 20 1800 0 1 {name=l217 lab=VDDP}
T {RDY buffer: 0.45/0.9 into 5 gate inputs} 40 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MP15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l218 lab=VDDP}
C {lab_pin.sym} 480 1800 0 0 {name=l219 lab=PREB}
C {lab_pin.sym} 520 1830 0 1 {name=l220 lab=RBL}
C {lab_pin.sym} 520 1800 0 1 {name=l221 lab=VDDP}
T {RBL precharge: 0.6/0.13 restores ~25 fF in ~0.3 ns while PREB = 0} 540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l222 lab=rblb}
C {lab_pin.sym} 980 1800 0 0 {name=l223 lab=RBL}
C {lab_pin.sym} 1020 1830 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1020 1800 0 1 {name=l225 lab=VSS}
T {RBL threshold inverter: 0.3/0.6, trip near VDDP/2} 1040 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l226 lab=VDDP}
C {lab_pin.sym} 1480 1800 0 0 {name=l227 lab=RBL}
C {lab_pin.sym} 1520 1830 0 1 {name=l228 lab=rblb}
C {lab_pin.sym} 1520 1800 0 1 {name=l229 lab=VDDP}
T {RBL threshold inverter: 0.3/0.6, trip near VDDP/2} 1540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l230 lab=rblb}
C {lab_pin.sym} 1980 1800 0 0 {name=l231 lab=rdyb}
C {lab_pin.sym} 2020 1830 0 1 {name=l232 lab=an}
C {lab_pin.sym} 2020 1800 0 1 {name=l233 lab=VSS}
T {ARM latch input, open while RDY = 0: min} 2040 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=MP17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l234 lab=an}
C {lab_pin.sym} 2480 1800 0 0 {name=l235 lab=rdyi}
C {lab_pin.sym} 2520 1830 0 1 {name=l236 lab=rblb}
C {lab_pin.sym} 2520 1800 0 1 {name=l237 lab=VDDP}
T {ARM latch input, open while RDY = 0: min} 2540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1800 0 0 {name=MN17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l238 lab=anb}
C {lab_pin.sym} 2980 1800 0 0 {name=l239 lab=an}
C {lab_pin.sym} 3020 1830 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 3020 1800 0 1 {name=l241 lab=VSS}
T {ARM = not an: min} 3040 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1800 0 0 {name=MP18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l242 lab=VDDP}
C {lab_pin.sym} 3480 1800 0 0 {name=l243 lab=an}
C {lab_pin.sym} 3520 1830 0 1 {name=l244 lab=anb}
C {lab_pin.sym} 3520 1800 0 1 {name=l245 lab=VDDP}
T {ARM = not an: min} 3540 1840 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l246 lab=VDDP}
C {lab_pin.sym} -20 2100 0 0 {name=l247 lab=anb}
C {lab_pin.sym} 20 2130 0 1 {name=l248 lab=an_cp}
C {lab_pin.sym} 20 2100 0 1 {name=l249 lab=VDDP}
T {ARM latch keeper, on while RDY = 1: min} 40 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MP20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2070 0 1 {name=l250 lab=an_cp}
C {lab_pin.sym} 480 2100 0 0 {name=l251 lab=rdyb}
C {lab_pin.sym} 520 2130 0 1 {name=l252 lab=an}
C {lab_pin.sym} 520 2100 0 1 {name=l253 lab=VDDP}
T {ARM latch keeper, on while RDY = 1: min} 540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MN18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l254 lab=an}
C {lab_pin.sym} 980 2100 0 0 {name=l255 lab=rdyi}
C {lab_pin.sym} 1020 2130 0 1 {name=l256 lab=an_cn}
C {lab_pin.sym} 1020 2100 0 1 {name=l257 lab=VSS}
T {ARM latch keeper, on while RDY = 1: min} 1040 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MN19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l258 lab=an_cn}
C {lab_pin.sym} 1480 2100 0 0 {name=l259 lab=anb}
C {lab_pin.sym} 1520 2130 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 1520 2100 0 1 {name=l261 lab=VSS}
T {ARM latch keeper, on while RDY = 1: min} 1540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MN20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l262 lab=s1b}
C {lab_pin.sym} 1980 2100 0 0 {name=l263 lab=rdyi}
C {lab_pin.sym} 2020 2130 0 1 {name=l264 lab=s1b_n01}
C {lab_pin.sym} 2020 2100 0 1 {name=l265 lab=VSS}
T {not(RDY.not WER): 0.3} 2040 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2100 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2070 0 1 {name=l266 lab=s1b_n01}
C {lab_pin.sym} 2480 2100 0 0 {name=l267 lab=werb}
C {lab_pin.sym} 2520 2130 0 1 {name=l268 lab=VSS}
C {lab_pin.sym} 2520 2100 0 1 {name=l269 lab=VSS}
T {not(RDY.not WER): 0.3} 2540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2100 0 0 {name=MP21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 1 {name=l270 lab=VDDP}
C {lab_pin.sym} 2980 2100 0 0 {name=l271 lab=rdyi}
C {lab_pin.sym} 3020 2130 0 1 {name=l272 lab=s1b}
C {lab_pin.sym} 3020 2100 0 1 {name=l273 lab=VDDP}
T {not(RDY.not WER): 0.3} 3040 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2100 0 0 {name=MP22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 1 {name=l274 lab=VDDP}
C {lab_pin.sym} 3480 2100 0 0 {name=l275 lab=werb}
C {lab_pin.sym} 3520 2130 0 1 {name=l276 lab=s1b}
C {lab_pin.sym} 3520 2100 0 1 {name=l277 lab=VDDP}
T {not(RDY.not WER): 0.3} 3540 2140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l278 lab=s2b}
C {lab_pin.sym} -20 2400 0 0 {name=l279 lab=rblb}
C {lab_pin.sym} 20 2430 0 1 {name=l280 lab=s2b_n01}
C {lab_pin.sym} 20 2400 0 1 {name=l281 lab=VSS}
T {not(ARM.RBL low): 0.3} 40 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l282 lab=s2b_n01}
C {lab_pin.sym} 480 2400 0 0 {name=l283 lab=anb}
C {lab_pin.sym} 520 2430 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 520 2400 0 1 {name=l285 lab=VSS}
T {not(ARM.RBL low): 0.3} 540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MP23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l286 lab=VDDP}
C {lab_pin.sym} 980 2400 0 0 {name=l287 lab=rblb}
C {lab_pin.sym} 1020 2430 0 1 {name=l288 lab=s2b}
C {lab_pin.sym} 1020 2400 0 1 {name=l289 lab=VDDP}
T {not(ARM.RBL low): 0.3} 1040 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MP24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l290 lab=VDDP}
C {lab_pin.sym} 1480 2400 0 0 {name=l291 lab=anb}
C {lab_pin.sym} 1520 2430 0 1 {name=l292 lab=s2b}
C {lab_pin.sym} 1520 2400 0 1 {name=l293 lab=VDDP}
T {not(ARM.RBL low): 0.3} 1540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l294 lab=sae0}
C {lab_pin.sym} 1980 2400 0 0 {name=l295 lab=s1b}
C {lab_pin.sym} 2020 2430 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 2020 2400 0 1 {name=l297 lab=VSS}
T {SAE = not(s1b or s2b): 0.3/0.6} 2040 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2400 0 0 {name=MN25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l298 lab=sae0}
C {lab_pin.sym} 2480 2400 0 0 {name=l299 lab=s2b}
C {lab_pin.sym} 2520 2430 0 1 {name=l300 lab=VSS}
C {lab_pin.sym} 2520 2400 0 1 {name=l301 lab=VSS}
T {SAE = not(s1b or s2b): 0.3/0.6} 2540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2400 0 0 {name=MP25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l302 lab=sae0_p01}
C {lab_pin.sym} 2980 2400 0 0 {name=l303 lab=s1b}
C {lab_pin.sym} 3020 2430 0 1 {name=l304 lab=sae0}
C {lab_pin.sym} 3020 2400 0 1 {name=l305 lab=VDDP}
T {SAE = not(s1b or s2b): 0.3/0.6} 3040 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2400 0 0 {name=MP26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 1 {name=l306 lab=VDDP}
C {lab_pin.sym} 3480 2400 0 0 {name=l307 lab=s2b}
C {lab_pin.sym} 3520 2430 0 1 {name=l308 lab=sae0_p01}
C {lab_pin.sym} 3520 2400 0 1 {name=l309 lab=VDDP}
T {SAE = not(s1b or s2b): 0.3/0.6} 3540 2440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MN26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l310 lab=saeb}
C {lab_pin.sym} -20 2700 0 0 {name=l311 lab=sae0}
C {lab_pin.sym} 20 2730 0 1 {name=l312 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l313 lab=VSS}
T {not SAE: 0.45/0.9 into the SAE driver and the WLEN gate} 40 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2700 0 0 {name=MP27 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l314 lab=VDDP}
C {lab_pin.sym} 480 2700 0 0 {name=l315 lab=sae0}
C {lab_pin.sym} 520 2730 0 1 {name=l316 lab=saeb}
C {lab_pin.sym} 520 2700 0 1 {name=l317 lab=VDDP}
T {not SAE: 0.45/0.9 into the SAE driver and the WLEN gate} 540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=MN27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 1 {name=l318 lab=SAE}
C {lab_pin.sym} 980 2700 0 0 {name=l319 lab=saeb}
C {lab_pin.sym} 1020 2730 0 1 {name=l320 lab=VSS}
C {lab_pin.sym} 1020 2700 0 1 {name=l321 lab=VSS}
T {SAE driver: 1.0/2.0 into ~110 fF, ~0.1 ns edges at ss} 1040 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2700 0 0 {name=MP28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 1 {name=l322 lab=VDDP}
C {lab_pin.sym} 1480 2700 0 0 {name=l323 lab=saeb}
C {lab_pin.sym} 1520 2730 0 1 {name=l324 lab=SAE}
C {lab_pin.sym} 1520 2700 0 1 {name=l325 lab=VDDP}
T {SAE driver: 1.0/2.0 into ~110 fF, ~0.1 ns edges at ss} 1540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MN28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l326 lab=qb}
C {lab_pin.sym} 1980 2700 0 0 {name=l327 lab=SAE}
C {lab_pin.sym} 2020 2730 0 1 {name=l328 lab=VSS}
C {lab_pin.sym} 2020 2700 0 1 {name=l329 lab=VSS}
T {QEN buffer stage: 0.3/0.6 (QEN after SAE)} 2040 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2700 0 0 {name=MP29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 1 {name=l330 lab=VDDP}
C {lab_pin.sym} 2480 2700 0 0 {name=l331 lab=SAE}
C {lab_pin.sym} 2520 2730 0 1 {name=l332 lab=qb}
C {lab_pin.sym} 2520 2700 0 1 {name=l333 lab=VDDP}
T {QEN buffer stage: 0.3/0.6 (QEN after SAE)} 2540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2700 0 0 {name=MN29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2670 0 1 {name=l334 lab=QEN}
C {lab_pin.sym} 2980 2700 0 0 {name=l335 lab=qb}
C {lab_pin.sym} 3020 2730 0 1 {name=l336 lab=VSS}
C {lab_pin.sym} 3020 2700 0 1 {name=l337 lab=VSS}
T {QEN driver: 1.0/2.0 into ~110 fF} 3040 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2700 0 0 {name=MP30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2670 0 1 {name=l338 lab=VDDP}
C {lab_pin.sym} 3480 2700 0 0 {name=l339 lab=qb}
C {lab_pin.sym} 3520 2730 0 1 {name=l340 lab=QEN}
C {lab_pin.sym} 3520 2700 0 1 {name=l341 lab=VDDP}
T {QEN driver: 1.0/2.0 into ~110 fF} 3540 2740 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN30 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l342 lab=wl0b}
C {lab_pin.sym} -20 3000 0 0 {name=l343 lab=rdyi}
C {lab_pin.sym} 20 3030 0 1 {name=l344 lab=wl0b_n01}
C {lab_pin.sym} 20 3000 0 1 {name=l345 lab=VSS}
T {not(RDY.not SAE): 0.45} 40 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3000 0 0 {name=MN31 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 1 {name=l346 lab=wl0b_n01}
C {lab_pin.sym} 480 3000 0 0 {name=l347 lab=saeb}
C {lab_pin.sym} 520 3030 0 1 {name=l348 lab=VSS}
C {lab_pin.sym} 520 3000 0 1 {name=l349 lab=VSS}
T {not(RDY.not SAE): 0.45} 540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=MP31 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 1 {name=l350 lab=VDDP}
C {lab_pin.sym} 980 3000 0 0 {name=l351 lab=rdyi}
C {lab_pin.sym} 1020 3030 0 1 {name=l352 lab=wl0b}
C {lab_pin.sym} 1020 3000 0 1 {name=l353 lab=VDDP}
T {not(RDY.not SAE): 0.45} 1040 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=MP32 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l354 lab=VDDP}
C {lab_pin.sym} 1480 3000 0 0 {name=l355 lab=saeb}
C {lab_pin.sym} 1520 3030 0 1 {name=l356 lab=wl0b}
C {lab_pin.sym} 1520 3000 0 1 {name=l357 lab=VDDP}
T {not(RDY.not SAE): 0.45} 1540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MN32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l358 lab=WLEN}
C {lab_pin.sym} 1980 3000 0 0 {name=l359 lab=wl0b}
C {lab_pin.sym} 2020 3030 0 1 {name=l360 lab=VSS}
C {lab_pin.sym} 2020 3000 0 1 {name=l361 lab=VSS}
T {WLEN driver: 0.6/1.2 into the row gates (~20 fF)} 2040 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3000 0 0 {name=MP33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2970 0 1 {name=l362 lab=VDDP}
C {lab_pin.sym} 2480 3000 0 0 {name=l363 lab=wl0b}
C {lab_pin.sym} 2520 3030 0 1 {name=l364 lab=WLEN}
C {lab_pin.sym} 2520 3000 0 1 {name=l365 lab=VDDP}
T {WLEN driver: 0.6/1.2 into the row gates (~20 fF)} 2540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3000 0 0 {name=MN33 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2970 0 1 {name=l366 lab=wenb}
C {lab_pin.sym} 2980 3000 0 0 {name=l367 lab=rdyi}
C {lab_pin.sym} 3020 3030 0 1 {name=l368 lab=wenb_n01}
C {lab_pin.sym} 3020 3000 0 1 {name=l369 lab=VSS}
T {not(RDY.WER): 0.45} 3040 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3000 0 0 {name=MN34 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 1 {name=l370 lab=wenb_n01}
C {lab_pin.sym} 3480 3000 0 0 {name=l371 lab=WER}
C {lab_pin.sym} 3520 3030 0 1 {name=l372 lab=VSS}
C {lab_pin.sym} 3520 3000 0 1 {name=l373 lab=VSS}
T {not(RDY.WER): 0.45} 3540 3040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MP34 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l374 lab=VDDP}
C {lab_pin.sym} -20 3300 0 0 {name=l375 lab=rdyi}
C {lab_pin.sym} 20 3330 0 1 {name=l376 lab=wenb}
C {lab_pin.sym} 20 3300 0 1 {name=l377 lab=VDDP}
T {not(RDY.WER): 0.45} 40 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3300 0 0 {name=MP35 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l378 lab=VDDP}
C {lab_pin.sym} 480 3300 0 0 {name=l379 lab=WER}
C {lab_pin.sym} 520 3330 0 1 {name=l380 lab=wenb}
C {lab_pin.sym} 520 3300 0 1 {name=l381 lab=VDDP}
T {not(RDY.WER): 0.45} 540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3300 0 0 {name=MN35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3270 0 1 {name=l382 lab=WEN}
C {lab_pin.sym} 980 3300 0 0 {name=l383 lab=wenb}
C {lab_pin.sym} 1020 3330 0 1 {name=l384 lab=VSS}
C {lab_pin.sym} 1020 3300 0 1 {name=l385 lab=VSS}
T {WEN driver: 1.0/2.0 into ~110 fF} 1040 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3300 0 0 {name=MP36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 1 {name=l386 lab=VDDP}
C {lab_pin.sym} 1480 3300 0 0 {name=l387 lab=wenb}
C {lab_pin.sym} 1520 3330 0 1 {name=l388 lab=WEN}
C {lab_pin.sym} 1520 3300 0 1 {name=l389 lab=VDDP}
T {WEN driver: 1.0/2.0 into ~110 fF} 1540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MN36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 1 {name=l390 lab=w1}
C {lab_pin.sym} 1980 3300 0 0 {name=l391 lab=WLEN}
C {lab_pin.sym} 2020 3330 0 1 {name=l392 lab=w1_n01}
C {lab_pin.sym} 2020 3300 0 1 {name=l393 lab=VSS}
T {WLEN delay stage 1: min x2 (slow on purpose)} 2040 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3300 0 0 {name=MN37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3270 0 1 {name=l394 lab=w1_n01}
C {lab_pin.sym} 2480 3300 0 0 {name=l395 lab=WLEN}
C {lab_pin.sym} 2520 3330 0 1 {name=l396 lab=VSS}
C {lab_pin.sym} 2520 3300 0 1 {name=l397 lab=VSS}
T {WLEN delay stage 1: min x2 (slow on purpose)} 2540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3300 0 0 {name=MP37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3270 0 1 {name=l398 lab=w1_p01}
C {lab_pin.sym} 2980 3300 0 0 {name=l399 lab=WLEN}
C {lab_pin.sym} 3020 3330 0 1 {name=l400 lab=w1}
C {lab_pin.sym} 3020 3300 0 1 {name=l401 lab=VDDP}
T {WLEN delay stage 1: min x2 (slow on purpose)} 3040 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3300 0 0 {name=MP38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3270 0 1 {name=l402 lab=VDDP}
C {lab_pin.sym} 3480 3300 0 0 {name=l403 lab=WLEN}
C {lab_pin.sym} 3520 3330 0 1 {name=l404 lab=w1_p01}
C {lab_pin.sym} 3520 3300 0 1 {name=l405 lab=VDDP}
T {WLEN delay stage 1: min x2 (slow on purpose)} 3540 3340 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MN38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} -20 3600 0 0 {name=l407 lab=w1}
C {lab_pin.sym} 20 3630 0 1 {name=l408 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l409 lab=VSS}
T {WLEN delay load: nMOS 0.5x0.5 (~2 fF)} 40 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3600 0 0 {name=MN39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3570 0 1 {name=l410 lab=wlend}
C {lab_pin.sym} 480 3600 0 0 {name=l411 lab=w1}
C {lab_pin.sym} 520 3630 0 1 {name=l412 lab=wlend_n01}
C {lab_pin.sym} 520 3600 0 1 {name=l413 lab=VSS}
T {WLEN delay stage 2: min x2} 540 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3600 0 0 {name=MN40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 1 {name=l414 lab=wlend_n01}
C {lab_pin.sym} 980 3600 0 0 {name=l415 lab=w1}
C {lab_pin.sym} 1020 3630 0 1 {name=l416 lab=VSS}
C {lab_pin.sym} 1020 3600 0 1 {name=l417 lab=VSS}
T {WLEN delay stage 2: min x2} 1040 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3600 0 0 {name=MP39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=l418 lab=wlend_p01}
C {lab_pin.sym} 1480 3600 0 0 {name=l419 lab=w1}
C {lab_pin.sym} 1520 3630 0 1 {name=l420 lab=wlend}
C {lab_pin.sym} 1520 3600 0 1 {name=l421 lab=VDDP}
T {WLEN delay stage 2: min x2} 1540 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3600 0 0 {name=MP40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 1 {name=l422 lab=VDDP}
C {lab_pin.sym} 1980 3600 0 0 {name=l423 lab=w1}
C {lab_pin.sym} 2020 3630 0 1 {name=l424 lab=wlend_p01}
C {lab_pin.sym} 2020 3600 0 1 {name=l425 lab=VDDP}
T {WLEN delay stage 2: min x2} 2040 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3600 0 0 {name=MN41 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3570 0 1 {name=l426 lab=VSS}
C {lab_pin.sym} 2480 3600 0 0 {name=l427 lab=wlend}
C {lab_pin.sym} 2520 3630 0 1 {name=l428 lab=VSS}
C {lab_pin.sym} 2520 3600 0 1 {name=l429 lab=VSS}
T {WLEN delay load: nMOS 0.5x0.5 (~2 fF)} 2540 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3600 0 0 {name=MN42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3570 0 1 {name=l430 lab=preb0}
C {lab_pin.sym} 2980 3600 0 0 {name=l431 lab=rdyi}
C {lab_pin.sym} 3020 3630 0 1 {name=l432 lab=VSS}
C {lab_pin.sym} 3020 3600 0 1 {name=l433 lab=VSS}
T {not(RDY or WLEN delayed): 0.3/0.6} 3040 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3600 0 0 {name=MN43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3570 0 1 {name=l434 lab=preb0}
C {lab_pin.sym} 3480 3600 0 0 {name=l435 lab=wlend}
C {lab_pin.sym} 3520 3630 0 1 {name=l436 lab=VSS}
C {lab_pin.sym} 3520 3600 0 1 {name=l437 lab=VSS}
T {not(RDY or WLEN delayed): 0.3/0.6} 3540 3640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MP41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l438 lab=preb0_p01}
C {lab_pin.sym} -20 3900 0 0 {name=l439 lab=rdyi}
C {lab_pin.sym} 20 3930 0 1 {name=l440 lab=preb0}
C {lab_pin.sym} 20 3900 0 1 {name=l441 lab=VDDP}
T {not(RDY or WLEN delayed): 0.3/0.6} 40 3940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3900 0 0 {name=MP42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3870 0 1 {name=l442 lab=VDDP}
C {lab_pin.sym} 480 3900 0 0 {name=l443 lab=wlend}
C {lab_pin.sym} 520 3930 0 1 {name=l444 lab=preb0_p01}
C {lab_pin.sym} 520 3900 0 1 {name=l445 lab=VDDP}
T {not(RDY or WLEN delayed): 0.3/0.6} 540 3940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3900 0 0 {name=MN44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3870 0 1 {name=l446 lab=PREB}
C {lab_pin.sym} 980 3900 0 0 {name=l447 lab=preb0}
C {lab_pin.sym} 1020 3930 0 1 {name=l448 lab=VSS}
C {lab_pin.sym} 1020 3900 0 1 {name=l449 lab=VSS}
T {PREB driver: 1.0/2.0 into ~110 fF} 1040 3940 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3900 0 0 {name=MP43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 1 {name=l450 lab=VDDP}
C {lab_pin.sym} 1480 3900 0 0 {name=l451 lab=preb0}
C {lab_pin.sym} 1520 3930 0 1 {name=l452 lab=PREB}
C {lab_pin.sym} 1520 3900 0 1 {name=l453 lab=VDDP}
T {PREB driver: 1.0/2.0 into ~110 fF} 1540 3940 0 0 0.12 0.12 {}
