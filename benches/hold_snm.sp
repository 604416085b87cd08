hold_snm: hold static noise margin (butterfly square) of one bitcell at the hold levels of the real M-SVL and L-SVL
* The whole array (spice/array.spice: 272 cells, replica and dummy column, msvl, lsvl) in hold: ENR = 0 (footer off,
* only msvl's base leg), CM = 1, PDM = 1 (no pulse), every word line and RWL at 0, bitlines floating as in hold (the
* column is unpowered: its devices are left out, so each bitline sits where its 16 cells' access devices put it).
* V_M and V_S are therefore set by the array's own leakage at this corner, with every cell's mismatch drawn. The cell
* under test is bitcell_ol (the bitcell with its loop opened, scripts/open_loop.py) on the array's VM and VS, on
* column 0's bitlines, WL = 0. One .dc sweep of QIN = QBIN from 0 to V_M + 50 mV gives both half-cell curves of the same
* mismatch draw; meas.butterfly hold reads hold_curves.txt and prints the smaller eye as snm_mv.
* Why a .dc and not a transient: in hold V_S and V_M move by pA to nA into some 100 fF, over milliseconds at ss;
* every node carries current in hold, so the operating point is defined. The cells start from a checkerboard
* (.nodeset), so no cell sits at its metastable point. vm_hold / vs_hold: the levels with QIN at 0.
.include spice/array.spice
.param code = {trim}
.param vq1 = {vdd-0.62}
.param vq0 = 0.02
* start the operating point near the hold levels (V_M about VDD - 0.62 V, V_S near 0 where the leakage is small):
* from far off it can spend many minutes in gmin stepping with pA currents at ss
.nodeset v(vm)={vdd-0.62} v(vs)=0.02 v(xa.xmsvl.nb)={vdd-0.31} v(rbl)=0.05
.nodeset v(bl0)=0.03 v(blb0)=0.03 v(bl1)=0.03 v(blb1)=0.03 v(bl2)=0.03 v(blb2)=0.03 v(bl3)=0.03 v(blb3)=0.03 v(bl4)=0.03 v(blb4)=0.03 v(bl5)=0.03 v(blb5)=0.03 v(bl6)=0.03 v(blb6)=0.03 v(bl7)=0.03 v(blb7)=0.03 v(bl8)=0.03 v(blb8)=0.03 v(bl9)=0.03 v(blb9)=0.03 v(bl10)=0.03 v(blb10)=0.03 v(bl11)=0.03 v(blb11)=0.03 v(bl12)=0.03 v(blb12)=0.03 v(bl13)=0.03 v(blb13)=0.03 v(bl14)=0.03 v(blb14)=0.03 v(bl15)=0.03 v(blb15)=0.03
Vdd VDD 0 {vdd}
Xa BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RBL CM PDM T0 T1 T2 T3 ENR VM VS VDD 0 array
Vcm CM 0 {vdd}
Vpdm PDM 0 {vdd}
Venr ENR 0 0
Vt0 T0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xc BL0 BLB0 0 VM VS VDD 0 QIN QBIN bitcell_ol
Vin QIN 0 0
Vinb QBIN QIN 0
.nodeset v(xa.xc0_0.q)={vq0} v(xa.xc0_0.qb)={vq1} v(xa.xc0_1.q)={vq1} v(xa.xc0_1.qb)={vq0} v(xa.xc0_2.q)={vq0} v(xa.xc0_2.qb)={vq1} v(xa.xc0_3.q)={vq1} v(xa.xc0_3.qb)={vq0}
.nodeset v(xa.xc0_4.q)={vq0} v(xa.xc0_4.qb)={vq1} v(xa.xc0_5.q)={vq1} v(xa.xc0_5.qb)={vq0} v(xa.xc0_6.q)={vq0} v(xa.xc0_6.qb)={vq1} v(xa.xc0_7.q)={vq1} v(xa.xc0_7.qb)={vq0}
.nodeset v(xa.xc0_8.q)={vq0} v(xa.xc0_8.qb)={vq1} v(xa.xc0_9.q)={vq1} v(xa.xc0_9.qb)={vq0} v(xa.xc0_10.q)={vq0} v(xa.xc0_10.qb)={vq1} v(xa.xc0_11.q)={vq1} v(xa.xc0_11.qb)={vq0}
.nodeset v(xa.xc0_12.q)={vq0} v(xa.xc0_12.qb)={vq1} v(xa.xc0_13.q)={vq1} v(xa.xc0_13.qb)={vq0} v(xa.xc0_14.q)={vq0} v(xa.xc0_14.qb)={vq1} v(xa.xc0_15.q)={vq1} v(xa.xc0_15.qb)={vq0}
.nodeset v(xa.xc1_0.q)={vq1} v(xa.xc1_0.qb)={vq0} v(xa.xc1_1.q)={vq0} v(xa.xc1_1.qb)={vq1} v(xa.xc1_2.q)={vq1} v(xa.xc1_2.qb)={vq0} v(xa.xc1_3.q)={vq0} v(xa.xc1_3.qb)={vq1}
.nodeset v(xa.xc1_4.q)={vq1} v(xa.xc1_4.qb)={vq0} v(xa.xc1_5.q)={vq0} v(xa.xc1_5.qb)={vq1} v(xa.xc1_6.q)={vq1} v(xa.xc1_6.qb)={vq0} v(xa.xc1_7.q)={vq0} v(xa.xc1_7.qb)={vq1}
.nodeset v(xa.xc1_8.q)={vq1} v(xa.xc1_8.qb)={vq0} v(xa.xc1_9.q)={vq0} v(xa.xc1_9.qb)={vq1} v(xa.xc1_10.q)={vq1} v(xa.xc1_10.qb)={vq0} v(xa.xc1_11.q)={vq0} v(xa.xc1_11.qb)={vq1}
.nodeset v(xa.xc1_12.q)={vq1} v(xa.xc1_12.qb)={vq0} v(xa.xc1_13.q)={vq0} v(xa.xc1_13.qb)={vq1} v(xa.xc1_14.q)={vq1} v(xa.xc1_14.qb)={vq0} v(xa.xc1_15.q)={vq0} v(xa.xc1_15.qb)={vq1}
.nodeset v(xa.xc2_0.q)={vq0} v(xa.xc2_0.qb)={vq1} v(xa.xc2_1.q)={vq1} v(xa.xc2_1.qb)={vq0} v(xa.xc2_2.q)={vq0} v(xa.xc2_2.qb)={vq1} v(xa.xc2_3.q)={vq1} v(xa.xc2_3.qb)={vq0}
.nodeset v(xa.xc2_4.q)={vq0} v(xa.xc2_4.qb)={vq1} v(xa.xc2_5.q)={vq1} v(xa.xc2_5.qb)={vq0} v(xa.xc2_6.q)={vq0} v(xa.xc2_6.qb)={vq1} v(xa.xc2_7.q)={vq1} v(xa.xc2_7.qb)={vq0}
.nodeset v(xa.xc2_8.q)={vq0} v(xa.xc2_8.qb)={vq1} v(xa.xc2_9.q)={vq1} v(xa.xc2_9.qb)={vq0} v(xa.xc2_10.q)={vq0} v(xa.xc2_10.qb)={vq1} v(xa.xc2_11.q)={vq1} v(xa.xc2_11.qb)={vq0}
.nodeset v(xa.xc2_12.q)={vq0} v(xa.xc2_12.qb)={vq1} v(xa.xc2_13.q)={vq1} v(xa.xc2_13.qb)={vq0} v(xa.xc2_14.q)={vq0} v(xa.xc2_14.qb)={vq1} v(xa.xc2_15.q)={vq1} v(xa.xc2_15.qb)={vq0}
.nodeset v(xa.xc3_0.q)={vq1} v(xa.xc3_0.qb)={vq0} v(xa.xc3_1.q)={vq0} v(xa.xc3_1.qb)={vq1} v(xa.xc3_2.q)={vq1} v(xa.xc3_2.qb)={vq0} v(xa.xc3_3.q)={vq0} v(xa.xc3_3.qb)={vq1}
.nodeset v(xa.xc3_4.q)={vq1} v(xa.xc3_4.qb)={vq0} v(xa.xc3_5.q)={vq0} v(xa.xc3_5.qb)={vq1} v(xa.xc3_6.q)={vq1} v(xa.xc3_6.qb)={vq0} v(xa.xc3_7.q)={vq0} v(xa.xc3_7.qb)={vq1}
.nodeset v(xa.xc3_8.q)={vq1} v(xa.xc3_8.qb)={vq0} v(xa.xc3_9.q)={vq0} v(xa.xc3_9.qb)={vq1} v(xa.xc3_10.q)={vq1} v(xa.xc3_10.qb)={vq0} v(xa.xc3_11.q)={vq0} v(xa.xc3_11.qb)={vq1}
.nodeset v(xa.xc3_12.q)={vq1} v(xa.xc3_12.qb)={vq0} v(xa.xc3_13.q)={vq0} v(xa.xc3_13.qb)={vq1} v(xa.xc3_14.q)={vq1} v(xa.xc3_14.qb)={vq0} v(xa.xc3_15.q)={vq0} v(xa.xc3_15.qb)={vq1}
.nodeset v(xa.xc4_0.q)={vq0} v(xa.xc4_0.qb)={vq1} v(xa.xc4_1.q)={vq1} v(xa.xc4_1.qb)={vq0} v(xa.xc4_2.q)={vq0} v(xa.xc4_2.qb)={vq1} v(xa.xc4_3.q)={vq1} v(xa.xc4_3.qb)={vq0}
.nodeset v(xa.xc4_4.q)={vq0} v(xa.xc4_4.qb)={vq1} v(xa.xc4_5.q)={vq1} v(xa.xc4_5.qb)={vq0} v(xa.xc4_6.q)={vq0} v(xa.xc4_6.qb)={vq1} v(xa.xc4_7.q)={vq1} v(xa.xc4_7.qb)={vq0}
.nodeset v(xa.xc4_8.q)={vq0} v(xa.xc4_8.qb)={vq1} v(xa.xc4_9.q)={vq1} v(xa.xc4_9.qb)={vq0} v(xa.xc4_10.q)={vq0} v(xa.xc4_10.qb)={vq1} v(xa.xc4_11.q)={vq1} v(xa.xc4_11.qb)={vq0}
.nodeset v(xa.xc4_12.q)={vq0} v(xa.xc4_12.qb)={vq1} v(xa.xc4_13.q)={vq1} v(xa.xc4_13.qb)={vq0} v(xa.xc4_14.q)={vq0} v(xa.xc4_14.qb)={vq1} v(xa.xc4_15.q)={vq1} v(xa.xc4_15.qb)={vq0}
.nodeset v(xa.xc5_0.q)={vq1} v(xa.xc5_0.qb)={vq0} v(xa.xc5_1.q)={vq0} v(xa.xc5_1.qb)={vq1} v(xa.xc5_2.q)={vq1} v(xa.xc5_2.qb)={vq0} v(xa.xc5_3.q)={vq0} v(xa.xc5_3.qb)={vq1}
.nodeset v(xa.xc5_4.q)={vq1} v(xa.xc5_4.qb)={vq0} v(xa.xc5_5.q)={vq0} v(xa.xc5_5.qb)={vq1} v(xa.xc5_6.q)={vq1} v(xa.xc5_6.qb)={vq0} v(xa.xc5_7.q)={vq0} v(xa.xc5_7.qb)={vq1}
.nodeset v(xa.xc5_8.q)={vq1} v(xa.xc5_8.qb)={vq0} v(xa.xc5_9.q)={vq0} v(xa.xc5_9.qb)={vq1} v(xa.xc5_10.q)={vq1} v(xa.xc5_10.qb)={vq0} v(xa.xc5_11.q)={vq0} v(xa.xc5_11.qb)={vq1}
.nodeset v(xa.xc5_12.q)={vq1} v(xa.xc5_12.qb)={vq0} v(xa.xc5_13.q)={vq0} v(xa.xc5_13.qb)={vq1} v(xa.xc5_14.q)={vq1} v(xa.xc5_14.qb)={vq0} v(xa.xc5_15.q)={vq0} v(xa.xc5_15.qb)={vq1}
.nodeset v(xa.xc6_0.q)={vq0} v(xa.xc6_0.qb)={vq1} v(xa.xc6_1.q)={vq1} v(xa.xc6_1.qb)={vq0} v(xa.xc6_2.q)={vq0} v(xa.xc6_2.qb)={vq1} v(xa.xc6_3.q)={vq1} v(xa.xc6_3.qb)={vq0}
.nodeset v(xa.xc6_4.q)={vq0} v(xa.xc6_4.qb)={vq1} v(xa.xc6_5.q)={vq1} v(xa.xc6_5.qb)={vq0} v(xa.xc6_6.q)={vq0} v(xa.xc6_6.qb)={vq1} v(xa.xc6_7.q)={vq1} v(xa.xc6_7.qb)={vq0}
.nodeset v(xa.xc6_8.q)={vq0} v(xa.xc6_8.qb)={vq1} v(xa.xc6_9.q)={vq1} v(xa.xc6_9.qb)={vq0} v(xa.xc6_10.q)={vq0} v(xa.xc6_10.qb)={vq1} v(xa.xc6_11.q)={vq1} v(xa.xc6_11.qb)={vq0}
.nodeset v(xa.xc6_12.q)={vq0} v(xa.xc6_12.qb)={vq1} v(xa.xc6_13.q)={vq1} v(xa.xc6_13.qb)={vq0} v(xa.xc6_14.q)={vq0} v(xa.xc6_14.qb)={vq1} v(xa.xc6_15.q)={vq1} v(xa.xc6_15.qb)={vq0}
.nodeset v(xa.xc7_0.q)={vq1} v(xa.xc7_0.qb)={vq0} v(xa.xc7_1.q)={vq0} v(xa.xc7_1.qb)={vq1} v(xa.xc7_2.q)={vq1} v(xa.xc7_2.qb)={vq0} v(xa.xc7_3.q)={vq0} v(xa.xc7_3.qb)={vq1}
.nodeset v(xa.xc7_4.q)={vq1} v(xa.xc7_4.qb)={vq0} v(xa.xc7_5.q)={vq0} v(xa.xc7_5.qb)={vq1} v(xa.xc7_6.q)={vq1} v(xa.xc7_6.qb)={vq0} v(xa.xc7_7.q)={vq0} v(xa.xc7_7.qb)={vq1}
.nodeset v(xa.xc7_8.q)={vq1} v(xa.xc7_8.qb)={vq0} v(xa.xc7_9.q)={vq0} v(xa.xc7_9.qb)={vq1} v(xa.xc7_10.q)={vq1} v(xa.xc7_10.qb)={vq0} v(xa.xc7_11.q)={vq0} v(xa.xc7_11.qb)={vq1}
.nodeset v(xa.xc7_12.q)={vq1} v(xa.xc7_12.qb)={vq0} v(xa.xc7_13.q)={vq0} v(xa.xc7_13.qb)={vq1} v(xa.xc7_14.q)={vq1} v(xa.xc7_14.qb)={vq0} v(xa.xc7_15.q)={vq0} v(xa.xc7_15.qb)={vq1}
.nodeset v(xa.xc8_0.q)={vq0} v(xa.xc8_0.qb)={vq1} v(xa.xc8_1.q)={vq1} v(xa.xc8_1.qb)={vq0} v(xa.xc8_2.q)={vq0} v(xa.xc8_2.qb)={vq1} v(xa.xc8_3.q)={vq1} v(xa.xc8_3.qb)={vq0}
.nodeset v(xa.xc8_4.q)={vq0} v(xa.xc8_4.qb)={vq1} v(xa.xc8_5.q)={vq1} v(xa.xc8_5.qb)={vq0} v(xa.xc8_6.q)={vq0} v(xa.xc8_6.qb)={vq1} v(xa.xc8_7.q)={vq1} v(xa.xc8_7.qb)={vq0}
.nodeset v(xa.xc8_8.q)={vq0} v(xa.xc8_8.qb)={vq1} v(xa.xc8_9.q)={vq1} v(xa.xc8_9.qb)={vq0} v(xa.xc8_10.q)={vq0} v(xa.xc8_10.qb)={vq1} v(xa.xc8_11.q)={vq1} v(xa.xc8_11.qb)={vq0}
.nodeset v(xa.xc8_12.q)={vq0} v(xa.xc8_12.qb)={vq1} v(xa.xc8_13.q)={vq1} v(xa.xc8_13.qb)={vq0} v(xa.xc8_14.q)={vq0} v(xa.xc8_14.qb)={vq1} v(xa.xc8_15.q)={vq1} v(xa.xc8_15.qb)={vq0}
.nodeset v(xa.xc9_0.q)={vq1} v(xa.xc9_0.qb)={vq0} v(xa.xc9_1.q)={vq0} v(xa.xc9_1.qb)={vq1} v(xa.xc9_2.q)={vq1} v(xa.xc9_2.qb)={vq0} v(xa.xc9_3.q)={vq0} v(xa.xc9_3.qb)={vq1}
.nodeset v(xa.xc9_4.q)={vq1} v(xa.xc9_4.qb)={vq0} v(xa.xc9_5.q)={vq0} v(xa.xc9_5.qb)={vq1} v(xa.xc9_6.q)={vq1} v(xa.xc9_6.qb)={vq0} v(xa.xc9_7.q)={vq0} v(xa.xc9_7.qb)={vq1}
.nodeset v(xa.xc9_8.q)={vq1} v(xa.xc9_8.qb)={vq0} v(xa.xc9_9.q)={vq0} v(xa.xc9_9.qb)={vq1} v(xa.xc9_10.q)={vq1} v(xa.xc9_10.qb)={vq0} v(xa.xc9_11.q)={vq0} v(xa.xc9_11.qb)={vq1}
.nodeset v(xa.xc9_12.q)={vq1} v(xa.xc9_12.qb)={vq0} v(xa.xc9_13.q)={vq0} v(xa.xc9_13.qb)={vq1} v(xa.xc9_14.q)={vq1} v(xa.xc9_14.qb)={vq0} v(xa.xc9_15.q)={vq0} v(xa.xc9_15.qb)={vq1}
.nodeset v(xa.xc10_0.q)={vq0} v(xa.xc10_0.qb)={vq1} v(xa.xc10_1.q)={vq1} v(xa.xc10_1.qb)={vq0} v(xa.xc10_2.q)={vq0} v(xa.xc10_2.qb)={vq1} v(xa.xc10_3.q)={vq1} v(xa.xc10_3.qb)={vq0}
.nodeset v(xa.xc10_4.q)={vq0} v(xa.xc10_4.qb)={vq1} v(xa.xc10_5.q)={vq1} v(xa.xc10_5.qb)={vq0} v(xa.xc10_6.q)={vq0} v(xa.xc10_6.qb)={vq1} v(xa.xc10_7.q)={vq1} v(xa.xc10_7.qb)={vq0}
.nodeset v(xa.xc10_8.q)={vq0} v(xa.xc10_8.qb)={vq1} v(xa.xc10_9.q)={vq1} v(xa.xc10_9.qb)={vq0} v(xa.xc10_10.q)={vq0} v(xa.xc10_10.qb)={vq1} v(xa.xc10_11.q)={vq1} v(xa.xc10_11.qb)={vq0}
.nodeset v(xa.xc10_12.q)={vq0} v(xa.xc10_12.qb)={vq1} v(xa.xc10_13.q)={vq1} v(xa.xc10_13.qb)={vq0} v(xa.xc10_14.q)={vq0} v(xa.xc10_14.qb)={vq1} v(xa.xc10_15.q)={vq1} v(xa.xc10_15.qb)={vq0}
.nodeset v(xa.xc11_0.q)={vq1} v(xa.xc11_0.qb)={vq0} v(xa.xc11_1.q)={vq0} v(xa.xc11_1.qb)={vq1} v(xa.xc11_2.q)={vq1} v(xa.xc11_2.qb)={vq0} v(xa.xc11_3.q)={vq0} v(xa.xc11_3.qb)={vq1}
.nodeset v(xa.xc11_4.q)={vq1} v(xa.xc11_4.qb)={vq0} v(xa.xc11_5.q)={vq0} v(xa.xc11_5.qb)={vq1} v(xa.xc11_6.q)={vq1} v(xa.xc11_6.qb)={vq0} v(xa.xc11_7.q)={vq0} v(xa.xc11_7.qb)={vq1}
.nodeset v(xa.xc11_8.q)={vq1} v(xa.xc11_8.qb)={vq0} v(xa.xc11_9.q)={vq0} v(xa.xc11_9.qb)={vq1} v(xa.xc11_10.q)={vq1} v(xa.xc11_10.qb)={vq0} v(xa.xc11_11.q)={vq0} v(xa.xc11_11.qb)={vq1}
.nodeset v(xa.xc11_12.q)={vq1} v(xa.xc11_12.qb)={vq0} v(xa.xc11_13.q)={vq0} v(xa.xc11_13.qb)={vq1} v(xa.xc11_14.q)={vq1} v(xa.xc11_14.qb)={vq0} v(xa.xc11_15.q)={vq0} v(xa.xc11_15.qb)={vq1}
.nodeset v(xa.xc12_0.q)={vq0} v(xa.xc12_0.qb)={vq1} v(xa.xc12_1.q)={vq1} v(xa.xc12_1.qb)={vq0} v(xa.xc12_2.q)={vq0} v(xa.xc12_2.qb)={vq1} v(xa.xc12_3.q)={vq1} v(xa.xc12_3.qb)={vq0}
.nodeset v(xa.xc12_4.q)={vq0} v(xa.xc12_4.qb)={vq1} v(xa.xc12_5.q)={vq1} v(xa.xc12_5.qb)={vq0} v(xa.xc12_6.q)={vq0} v(xa.xc12_6.qb)={vq1} v(xa.xc12_7.q)={vq1} v(xa.xc12_7.qb)={vq0}
.nodeset v(xa.xc12_8.q)={vq0} v(xa.xc12_8.qb)={vq1} v(xa.xc12_9.q)={vq1} v(xa.xc12_9.qb)={vq0} v(xa.xc12_10.q)={vq0} v(xa.xc12_10.qb)={vq1} v(xa.xc12_11.q)={vq1} v(xa.xc12_11.qb)={vq0}
.nodeset v(xa.xc12_12.q)={vq0} v(xa.xc12_12.qb)={vq1} v(xa.xc12_13.q)={vq1} v(xa.xc12_13.qb)={vq0} v(xa.xc12_14.q)={vq0} v(xa.xc12_14.qb)={vq1} v(xa.xc12_15.q)={vq1} v(xa.xc12_15.qb)={vq0}
.nodeset v(xa.xc13_0.q)={vq1} v(xa.xc13_0.qb)={vq0} v(xa.xc13_1.q)={vq0} v(xa.xc13_1.qb)={vq1} v(xa.xc13_2.q)={vq1} v(xa.xc13_2.qb)={vq0} v(xa.xc13_3.q)={vq0} v(xa.xc13_3.qb)={vq1}
.nodeset v(xa.xc13_4.q)={vq1} v(xa.xc13_4.qb)={vq0} v(xa.xc13_5.q)={vq0} v(xa.xc13_5.qb)={vq1} v(xa.xc13_6.q)={vq1} v(xa.xc13_6.qb)={vq0} v(xa.xc13_7.q)={vq0} v(xa.xc13_7.qb)={vq1}
.nodeset v(xa.xc13_8.q)={vq1} v(xa.xc13_8.qb)={vq0} v(xa.xc13_9.q)={vq0} v(xa.xc13_9.qb)={vq1} v(xa.xc13_10.q)={vq1} v(xa.xc13_10.qb)={vq0} v(xa.xc13_11.q)={vq0} v(xa.xc13_11.qb)={vq1}
.nodeset v(xa.xc13_12.q)={vq1} v(xa.xc13_12.qb)={vq0} v(xa.xc13_13.q)={vq0} v(xa.xc13_13.qb)={vq1} v(xa.xc13_14.q)={vq1} v(xa.xc13_14.qb)={vq0} v(xa.xc13_15.q)={vq0} v(xa.xc13_15.qb)={vq1}
.nodeset v(xa.xc14_0.q)={vq0} v(xa.xc14_0.qb)={vq1} v(xa.xc14_1.q)={vq1} v(xa.xc14_1.qb)={vq0} v(xa.xc14_2.q)={vq0} v(xa.xc14_2.qb)={vq1} v(xa.xc14_3.q)={vq1} v(xa.xc14_3.qb)={vq0}
.nodeset v(xa.xc14_4.q)={vq0} v(xa.xc14_4.qb)={vq1} v(xa.xc14_5.q)={vq1} v(xa.xc14_5.qb)={vq0} v(xa.xc14_6.q)={vq0} v(xa.xc14_6.qb)={vq1} v(xa.xc14_7.q)={vq1} v(xa.xc14_7.qb)={vq0}
.nodeset v(xa.xc14_8.q)={vq0} v(xa.xc14_8.qb)={vq1} v(xa.xc14_9.q)={vq1} v(xa.xc14_9.qb)={vq0} v(xa.xc14_10.q)={vq0} v(xa.xc14_10.qb)={vq1} v(xa.xc14_11.q)={vq1} v(xa.xc14_11.qb)={vq0}
.nodeset v(xa.xc14_12.q)={vq0} v(xa.xc14_12.qb)={vq1} v(xa.xc14_13.q)={vq1} v(xa.xc14_13.qb)={vq0} v(xa.xc14_14.q)={vq0} v(xa.xc14_14.qb)={vq1} v(xa.xc14_15.q)={vq1} v(xa.xc14_15.qb)={vq0}
.nodeset v(xa.xc15_0.q)={vq1} v(xa.xc15_0.qb)={vq0} v(xa.xc15_1.q)={vq0} v(xa.xc15_1.qb)={vq1} v(xa.xc15_2.q)={vq1} v(xa.xc15_2.qb)={vq0} v(xa.xc15_3.q)={vq0} v(xa.xc15_3.qb)={vq1}
.nodeset v(xa.xc15_4.q)={vq1} v(xa.xc15_4.qb)={vq0} v(xa.xc15_5.q)={vq0} v(xa.xc15_5.qb)={vq1} v(xa.xc15_6.q)={vq1} v(xa.xc15_6.qb)={vq0} v(xa.xc15_7.q)={vq0} v(xa.xc15_7.qb)={vq1}
.nodeset v(xa.xc15_8.q)={vq1} v(xa.xc15_8.qb)={vq0} v(xa.xc15_9.q)={vq0} v(xa.xc15_9.qb)={vq1} v(xa.xc15_10.q)={vq1} v(xa.xc15_10.qb)={vq0} v(xa.xc15_11.q)={vq0} v(xa.xc15_11.qb)={vq1}
.nodeset v(xa.xc15_12.q)={vq1} v(xa.xc15_12.qb)={vq0} v(xa.xc15_13.q)={vq0} v(xa.xc15_13.qb)={vq1} v(xa.xc15_14.q)={vq1} v(xa.xc15_14.qb)={vq0} v(xa.xc15_15.q)={vq0} v(xa.xc15_15.qb)={vq1}
.nodeset v(xa.xr0.qb)={vq1} v(xa.xr1.qb)={vq1} v(xa.xr2.qb)={vq1} v(xa.xr3.qb)={vq1} v(xa.xr4.qb)={vq1} v(xa.xr5.qb)={vq1} v(xa.xr6.qb)={vq1} v(xa.xr7.qb)={vq1}
.nodeset v(xa.xr8.qb)={vq1} v(xa.xr9.qb)={vq1} v(xa.xr10.qb)={vq1} v(xa.xr11.qb)={vq1} v(xa.xr12.qb)={vq1} v(xa.xr13.qb)={vq1} v(xa.xr14.qb)={vq1} v(xa.xr15.qb)={vq1}
.control
set wr_vecnames
op
let vmh = v(vm)
let vsh = v(vs)
let vdiff = v(vm)-v(vs)
echo vm_hold = $&vmh
echo vs_hold = $&vsh
echo vm_minus_vs = $&vdiff
* QIN = QBIN from 0 to 50 mV past V_M in 10 mV steps (both eyes lie between V_S and V_M)
let vend = v(vm) + 0.05
dc vin 0 $&vend 0.01
wrdata hold_curves.txt v(qin) v(xc.qb) v(xc.q)
.endc
.end
