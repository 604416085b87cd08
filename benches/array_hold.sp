array_hold: hold current of the drawn array alone (16 x 16 cells, replica and dummy columns, M-SVL, L-SVL), a bit
* Hold: ENR = 0 (footer off, the M-SVL's trim legs gated off: only its base leg, MB1-MB2, holds V_M), CM = PDM = 1
* (pSm and pSmd off), every word line and RWL at 0, bitlines and RBL floating, a checkerboard held: cell (r, c) stores
* (r + c) mod 2 (Q high for 1). T0..T3 carry code 8, the macro's first-cut code; with ENR = 0 every trim leg's gate is
* at 0 whatever the code, so no code enters these corners (signoff/array.limits.toml).
* Start: V_M and V_S take up to milliseconds to settle (pA to nA into some 100 fF at ss), and an operating point alone
* does not hold the data: from .nodeset at the stored levels it fell to the cells' metastable point (Q = QB, whose
* crowbar current pulls V_M down). So the transient's operating point (no uic) holds every cell node at its stored
* level (.ic: VDD - 0.7 V and 0.05 V), which puts V_M and V_S near those levels through the cells' on devices and every
* other node (M-SVL, L-SVL, bitlines) at its own DC level; at t = 0 the cells are released and the transient runs 40 ms
* with steps up to 0.5 ms: the cells keep their data, and the implicit steps follow V_M, V_S and the bitlines to their
* settled levels. A start with uic (every other node at 0) overshot V_M to 1.28 V at ff in the first step and flipped
* half the cells.
* Figure: the current from VDD (every device of the array on VDD: n-well, M-SVL, L-SVL, dummy loads, replica BLB)
* averaged over two consecutive 10 ms windows, 20-30 ms and 30-40 ms; each window divided by 256 and printed, with their
* difference; leak_pa_per_bit is the second window. The bench's sources CM, PDM, ENR, T0..T3 are ideal (gate loads only).
* Nodes are named as in the schematic (xdut.xc<r>_<c>.q); signoff maps them onto the extracted netlist (the replica
* cells' by their labels in the layout, xr<r>_q and xr<r>_qb, as LVS cannot tell those 16 cells apart).
* Typed once by a short loop (cells row by row); spice/array.spice is the reference for the names.
* gear: with the L-SVL's earlier rhigh sink, a trapezoidal run stopped at ff ('timestep too small' at a cell node)
.option method=gear reltol=1e-4
Vdd VDD 0 {vdd}
Xdut BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
* word lines WL0..WL15 and RWL at 0; WSK at 0 (the M-SVL's write sink and write base leg off, as in hold)
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RBL CM PDM 0 T0 T1 T2 T3 ENR VM VS VDD 0 array
Vcm CM 0 {vdd}
Vpdm PDM 0 {vdd}
Venr ENR 0 0
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 {vdd}
* the cells' high and low node levels held during the operating point (first guesses; then V_M and V_S found)
.param vqh={vdd-0.7} vql=0.05
* hold levels and bitlines
.nodeset v(vm)={vqh} v(vs)={vql} v(rbl)={vdd/2-0.3}
.nodeset v(bl0)={vdd/2-0.3} v(blb0)={vdd/2-0.3}
.nodeset v(bl1)={vdd/2-0.3} v(blb1)={vdd/2-0.3}
.nodeset v(bl2)={vdd/2-0.3} v(blb2)={vdd/2-0.3}
.nodeset v(bl3)={vdd/2-0.3} v(blb3)={vdd/2-0.3}
.nodeset v(bl4)={vdd/2-0.3} v(blb4)={vdd/2-0.3}
.nodeset v(bl5)={vdd/2-0.3} v(blb5)={vdd/2-0.3}
.nodeset v(bl6)={vdd/2-0.3} v(blb6)={vdd/2-0.3}
.nodeset v(bl7)={vdd/2-0.3} v(blb7)={vdd/2-0.3}
.nodeset v(bl8)={vdd/2-0.3} v(blb8)={vdd/2-0.3}
.nodeset v(bl9)={vdd/2-0.3} v(blb9)={vdd/2-0.3}
.nodeset v(bl10)={vdd/2-0.3} v(blb10)={vdd/2-0.3}
.nodeset v(bl11)={vdd/2-0.3} v(blb11)={vdd/2-0.3}
.nodeset v(bl12)={vdd/2-0.3} v(blb12)={vdd/2-0.3}
.nodeset v(bl13)={vdd/2-0.3} v(blb13)={vdd/2-0.3}
.nodeset v(bl14)={vdd/2-0.3} v(blb14)={vdd/2-0.3}
.nodeset v(bl15)={vdd/2-0.3} v(blb15)={vdd/2-0.3}
* the checkerboard: cell (r, c) stores (r + c) mod 2
.ic v(xdut.xc0_0.q)={vql} v(xdut.xc0_0.qb)={vqh} v(xdut.xc0_1.q)={vqh} v(xdut.xc0_1.qb)={vql} v(xdut.xc0_2.q)={vql} v(xdut.xc0_2.qb)={vqh} v(xdut.xc0_3.q)={vqh} v(xdut.xc0_3.qb)={vql}
.ic v(xdut.xc0_4.q)={vql} v(xdut.xc0_4.qb)={vqh} v(xdut.xc0_5.q)={vqh} v(xdut.xc0_5.qb)={vql} v(xdut.xc0_6.q)={vql} v(xdut.xc0_6.qb)={vqh} v(xdut.xc0_7.q)={vqh} v(xdut.xc0_7.qb)={vql}
.ic v(xdut.xc0_8.q)={vql} v(xdut.xc0_8.qb)={vqh} v(xdut.xc0_9.q)={vqh} v(xdut.xc0_9.qb)={vql} v(xdut.xc0_10.q)={vql} v(xdut.xc0_10.qb)={vqh} v(xdut.xc0_11.q)={vqh} v(xdut.xc0_11.qb)={vql}
.ic v(xdut.xc0_12.q)={vql} v(xdut.xc0_12.qb)={vqh} v(xdut.xc0_13.q)={vqh} v(xdut.xc0_13.qb)={vql} v(xdut.xc0_14.q)={vql} v(xdut.xc0_14.qb)={vqh} v(xdut.xc0_15.q)={vqh} v(xdut.xc0_15.qb)={vql}
.ic v(xdut.xc1_0.q)={vqh} v(xdut.xc1_0.qb)={vql} v(xdut.xc1_1.q)={vql} v(xdut.xc1_1.qb)={vqh} v(xdut.xc1_2.q)={vqh} v(xdut.xc1_2.qb)={vql} v(xdut.xc1_3.q)={vql} v(xdut.xc1_3.qb)={vqh}
.ic v(xdut.xc1_4.q)={vqh} v(xdut.xc1_4.qb)={vql} v(xdut.xc1_5.q)={vql} v(xdut.xc1_5.qb)={vqh} v(xdut.xc1_6.q)={vqh} v(xdut.xc1_6.qb)={vql} v(xdut.xc1_7.q)={vql} v(xdut.xc1_7.qb)={vqh}
.ic v(xdut.xc1_8.q)={vqh} v(xdut.xc1_8.qb)={vql} v(xdut.xc1_9.q)={vql} v(xdut.xc1_9.qb)={vqh} v(xdut.xc1_10.q)={vqh} v(xdut.xc1_10.qb)={vql} v(xdut.xc1_11.q)={vql} v(xdut.xc1_11.qb)={vqh}
.ic v(xdut.xc1_12.q)={vqh} v(xdut.xc1_12.qb)={vql} v(xdut.xc1_13.q)={vql} v(xdut.xc1_13.qb)={vqh} v(xdut.xc1_14.q)={vqh} v(xdut.xc1_14.qb)={vql} v(xdut.xc1_15.q)={vql} v(xdut.xc1_15.qb)={vqh}
.ic v(xdut.xc2_0.q)={vql} v(xdut.xc2_0.qb)={vqh} v(xdut.xc2_1.q)={vqh} v(xdut.xc2_1.qb)={vql} v(xdut.xc2_2.q)={vql} v(xdut.xc2_2.qb)={vqh} v(xdut.xc2_3.q)={vqh} v(xdut.xc2_3.qb)={vql}
.ic v(xdut.xc2_4.q)={vql} v(xdut.xc2_4.qb)={vqh} v(xdut.xc2_5.q)={vqh} v(xdut.xc2_5.qb)={vql} v(xdut.xc2_6.q)={vql} v(xdut.xc2_6.qb)={vqh} v(xdut.xc2_7.q)={vqh} v(xdut.xc2_7.qb)={vql}
.ic v(xdut.xc2_8.q)={vql} v(xdut.xc2_8.qb)={vqh} v(xdut.xc2_9.q)={vqh} v(xdut.xc2_9.qb)={vql} v(xdut.xc2_10.q)={vql} v(xdut.xc2_10.qb)={vqh} v(xdut.xc2_11.q)={vqh} v(xdut.xc2_11.qb)={vql}
.ic v(xdut.xc2_12.q)={vql} v(xdut.xc2_12.qb)={vqh} v(xdut.xc2_13.q)={vqh} v(xdut.xc2_13.qb)={vql} v(xdut.xc2_14.q)={vql} v(xdut.xc2_14.qb)={vqh} v(xdut.xc2_15.q)={vqh} v(xdut.xc2_15.qb)={vql}
.ic v(xdut.xc3_0.q)={vqh} v(xdut.xc3_0.qb)={vql} v(xdut.xc3_1.q)={vql} v(xdut.xc3_1.qb)={vqh} v(xdut.xc3_2.q)={vqh} v(xdut.xc3_2.qb)={vql} v(xdut.xc3_3.q)={vql} v(xdut.xc3_3.qb)={vqh}
.ic v(xdut.xc3_4.q)={vqh} v(xdut.xc3_4.qb)={vql} v(xdut.xc3_5.q)={vql} v(xdut.xc3_5.qb)={vqh} v(xdut.xc3_6.q)={vqh} v(xdut.xc3_6.qb)={vql} v(xdut.xc3_7.q)={vql} v(xdut.xc3_7.qb)={vqh}
.ic v(xdut.xc3_8.q)={vqh} v(xdut.xc3_8.qb)={vql} v(xdut.xc3_9.q)={vql} v(xdut.xc3_9.qb)={vqh} v(xdut.xc3_10.q)={vqh} v(xdut.xc3_10.qb)={vql} v(xdut.xc3_11.q)={vql} v(xdut.xc3_11.qb)={vqh}
.ic v(xdut.xc3_12.q)={vqh} v(xdut.xc3_12.qb)={vql} v(xdut.xc3_13.q)={vql} v(xdut.xc3_13.qb)={vqh} v(xdut.xc3_14.q)={vqh} v(xdut.xc3_14.qb)={vql} v(xdut.xc3_15.q)={vql} v(xdut.xc3_15.qb)={vqh}
.ic v(xdut.xc4_0.q)={vql} v(xdut.xc4_0.qb)={vqh} v(xdut.xc4_1.q)={vqh} v(xdut.xc4_1.qb)={vql} v(xdut.xc4_2.q)={vql} v(xdut.xc4_2.qb)={vqh} v(xdut.xc4_3.q)={vqh} v(xdut.xc4_3.qb)={vql}
.ic v(xdut.xc4_4.q)={vql} v(xdut.xc4_4.qb)={vqh} v(xdut.xc4_5.q)={vqh} v(xdut.xc4_5.qb)={vql} v(xdut.xc4_6.q)={vql} v(xdut.xc4_6.qb)={vqh} v(xdut.xc4_7.q)={vqh} v(xdut.xc4_7.qb)={vql}
.ic v(xdut.xc4_8.q)={vql} v(xdut.xc4_8.qb)={vqh} v(xdut.xc4_9.q)={vqh} v(xdut.xc4_9.qb)={vql} v(xdut.xc4_10.q)={vql} v(xdut.xc4_10.qb)={vqh} v(xdut.xc4_11.q)={vqh} v(xdut.xc4_11.qb)={vql}
.ic v(xdut.xc4_12.q)={vql} v(xdut.xc4_12.qb)={vqh} v(xdut.xc4_13.q)={vqh} v(xdut.xc4_13.qb)={vql} v(xdut.xc4_14.q)={vql} v(xdut.xc4_14.qb)={vqh} v(xdut.xc4_15.q)={vqh} v(xdut.xc4_15.qb)={vql}
.ic v(xdut.xc5_0.q)={vqh} v(xdut.xc5_0.qb)={vql} v(xdut.xc5_1.q)={vql} v(xdut.xc5_1.qb)={vqh} v(xdut.xc5_2.q)={vqh} v(xdut.xc5_2.qb)={vql} v(xdut.xc5_3.q)={vql} v(xdut.xc5_3.qb)={vqh}
.ic v(xdut.xc5_4.q)={vqh} v(xdut.xc5_4.qb)={vql} v(xdut.xc5_5.q)={vql} v(xdut.xc5_5.qb)={vqh} v(xdut.xc5_6.q)={vqh} v(xdut.xc5_6.qb)={vql} v(xdut.xc5_7.q)={vql} v(xdut.xc5_7.qb)={vqh}
.ic v(xdut.xc5_8.q)={vqh} v(xdut.xc5_8.qb)={vql} v(xdut.xc5_9.q)={vql} v(xdut.xc5_9.qb)={vqh} v(xdut.xc5_10.q)={vqh} v(xdut.xc5_10.qb)={vql} v(xdut.xc5_11.q)={vql} v(xdut.xc5_11.qb)={vqh}
.ic v(xdut.xc5_12.q)={vqh} v(xdut.xc5_12.qb)={vql} v(xdut.xc5_13.q)={vql} v(xdut.xc5_13.qb)={vqh} v(xdut.xc5_14.q)={vqh} v(xdut.xc5_14.qb)={vql} v(xdut.xc5_15.q)={vql} v(xdut.xc5_15.qb)={vqh}
.ic v(xdut.xc6_0.q)={vql} v(xdut.xc6_0.qb)={vqh} v(xdut.xc6_1.q)={vqh} v(xdut.xc6_1.qb)={vql} v(xdut.xc6_2.q)={vql} v(xdut.xc6_2.qb)={vqh} v(xdut.xc6_3.q)={vqh} v(xdut.xc6_3.qb)={vql}
.ic v(xdut.xc6_4.q)={vql} v(xdut.xc6_4.qb)={vqh} v(xdut.xc6_5.q)={vqh} v(xdut.xc6_5.qb)={vql} v(xdut.xc6_6.q)={vql} v(xdut.xc6_6.qb)={vqh} v(xdut.xc6_7.q)={vqh} v(xdut.xc6_7.qb)={vql}
.ic v(xdut.xc6_8.q)={vql} v(xdut.xc6_8.qb)={vqh} v(xdut.xc6_9.q)={vqh} v(xdut.xc6_9.qb)={vql} v(xdut.xc6_10.q)={vql} v(xdut.xc6_10.qb)={vqh} v(xdut.xc6_11.q)={vqh} v(xdut.xc6_11.qb)={vql}
.ic v(xdut.xc6_12.q)={vql} v(xdut.xc6_12.qb)={vqh} v(xdut.xc6_13.q)={vqh} v(xdut.xc6_13.qb)={vql} v(xdut.xc6_14.q)={vql} v(xdut.xc6_14.qb)={vqh} v(xdut.xc6_15.q)={vqh} v(xdut.xc6_15.qb)={vql}
.ic v(xdut.xc7_0.q)={vqh} v(xdut.xc7_0.qb)={vql} v(xdut.xc7_1.q)={vql} v(xdut.xc7_1.qb)={vqh} v(xdut.xc7_2.q)={vqh} v(xdut.xc7_2.qb)={vql} v(xdut.xc7_3.q)={vql} v(xdut.xc7_3.qb)={vqh}
.ic v(xdut.xc7_4.q)={vqh} v(xdut.xc7_4.qb)={vql} v(xdut.xc7_5.q)={vql} v(xdut.xc7_5.qb)={vqh} v(xdut.xc7_6.q)={vqh} v(xdut.xc7_6.qb)={vql} v(xdut.xc7_7.q)={vql} v(xdut.xc7_7.qb)={vqh}
.ic v(xdut.xc7_8.q)={vqh} v(xdut.xc7_8.qb)={vql} v(xdut.xc7_9.q)={vql} v(xdut.xc7_9.qb)={vqh} v(xdut.xc7_10.q)={vqh} v(xdut.xc7_10.qb)={vql} v(xdut.xc7_11.q)={vql} v(xdut.xc7_11.qb)={vqh}
.ic v(xdut.xc7_12.q)={vqh} v(xdut.xc7_12.qb)={vql} v(xdut.xc7_13.q)={vql} v(xdut.xc7_13.qb)={vqh} v(xdut.xc7_14.q)={vqh} v(xdut.xc7_14.qb)={vql} v(xdut.xc7_15.q)={vql} v(xdut.xc7_15.qb)={vqh}
.ic v(xdut.xc8_0.q)={vql} v(xdut.xc8_0.qb)={vqh} v(xdut.xc8_1.q)={vqh} v(xdut.xc8_1.qb)={vql} v(xdut.xc8_2.q)={vql} v(xdut.xc8_2.qb)={vqh} v(xdut.xc8_3.q)={vqh} v(xdut.xc8_3.qb)={vql}
.ic v(xdut.xc8_4.q)={vql} v(xdut.xc8_4.qb)={vqh} v(xdut.xc8_5.q)={vqh} v(xdut.xc8_5.qb)={vql} v(xdut.xc8_6.q)={vql} v(xdut.xc8_6.qb)={vqh} v(xdut.xc8_7.q)={vqh} v(xdut.xc8_7.qb)={vql}
.ic v(xdut.xc8_8.q)={vql} v(xdut.xc8_8.qb)={vqh} v(xdut.xc8_9.q)={vqh} v(xdut.xc8_9.qb)={vql} v(xdut.xc8_10.q)={vql} v(xdut.xc8_10.qb)={vqh} v(xdut.xc8_11.q)={vqh} v(xdut.xc8_11.qb)={vql}
.ic v(xdut.xc8_12.q)={vql} v(xdut.xc8_12.qb)={vqh} v(xdut.xc8_13.q)={vqh} v(xdut.xc8_13.qb)={vql} v(xdut.xc8_14.q)={vql} v(xdut.xc8_14.qb)={vqh} v(xdut.xc8_15.q)={vqh} v(xdut.xc8_15.qb)={vql}
.ic v(xdut.xc9_0.q)={vqh} v(xdut.xc9_0.qb)={vql} v(xdut.xc9_1.q)={vql} v(xdut.xc9_1.qb)={vqh} v(xdut.xc9_2.q)={vqh} v(xdut.xc9_2.qb)={vql} v(xdut.xc9_3.q)={vql} v(xdut.xc9_3.qb)={vqh}
.ic v(xdut.xc9_4.q)={vqh} v(xdut.xc9_4.qb)={vql} v(xdut.xc9_5.q)={vql} v(xdut.xc9_5.qb)={vqh} v(xdut.xc9_6.q)={vqh} v(xdut.xc9_6.qb)={vql} v(xdut.xc9_7.q)={vql} v(xdut.xc9_7.qb)={vqh}
.ic v(xdut.xc9_8.q)={vqh} v(xdut.xc9_8.qb)={vql} v(xdut.xc9_9.q)={vql} v(xdut.xc9_9.qb)={vqh} v(xdut.xc9_10.q)={vqh} v(xdut.xc9_10.qb)={vql} v(xdut.xc9_11.q)={vql} v(xdut.xc9_11.qb)={vqh}
.ic v(xdut.xc9_12.q)={vqh} v(xdut.xc9_12.qb)={vql} v(xdut.xc9_13.q)={vql} v(xdut.xc9_13.qb)={vqh} v(xdut.xc9_14.q)={vqh} v(xdut.xc9_14.qb)={vql} v(xdut.xc9_15.q)={vql} v(xdut.xc9_15.qb)={vqh}
.ic v(xdut.xc10_0.q)={vql} v(xdut.xc10_0.qb)={vqh} v(xdut.xc10_1.q)={vqh} v(xdut.xc10_1.qb)={vql} v(xdut.xc10_2.q)={vql} v(xdut.xc10_2.qb)={vqh} v(xdut.xc10_3.q)={vqh} v(xdut.xc10_3.qb)={vql}
.ic v(xdut.xc10_4.q)={vql} v(xdut.xc10_4.qb)={vqh} v(xdut.xc10_5.q)={vqh} v(xdut.xc10_5.qb)={vql} v(xdut.xc10_6.q)={vql} v(xdut.xc10_6.qb)={vqh} v(xdut.xc10_7.q)={vqh} v(xdut.xc10_7.qb)={vql}
.ic v(xdut.xc10_8.q)={vql} v(xdut.xc10_8.qb)={vqh} v(xdut.xc10_9.q)={vqh} v(xdut.xc10_9.qb)={vql} v(xdut.xc10_10.q)={vql} v(xdut.xc10_10.qb)={vqh} v(xdut.xc10_11.q)={vqh} v(xdut.xc10_11.qb)={vql}
.ic v(xdut.xc10_12.q)={vql} v(xdut.xc10_12.qb)={vqh} v(xdut.xc10_13.q)={vqh} v(xdut.xc10_13.qb)={vql} v(xdut.xc10_14.q)={vql} v(xdut.xc10_14.qb)={vqh} v(xdut.xc10_15.q)={vqh} v(xdut.xc10_15.qb)={vql}
.ic v(xdut.xc11_0.q)={vqh} v(xdut.xc11_0.qb)={vql} v(xdut.xc11_1.q)={vql} v(xdut.xc11_1.qb)={vqh} v(xdut.xc11_2.q)={vqh} v(xdut.xc11_2.qb)={vql} v(xdut.xc11_3.q)={vql} v(xdut.xc11_3.qb)={vqh}
.ic v(xdut.xc11_4.q)={vqh} v(xdut.xc11_4.qb)={vql} v(xdut.xc11_5.q)={vql} v(xdut.xc11_5.qb)={vqh} v(xdut.xc11_6.q)={vqh} v(xdut.xc11_6.qb)={vql} v(xdut.xc11_7.q)={vql} v(xdut.xc11_7.qb)={vqh}
.ic v(xdut.xc11_8.q)={vqh} v(xdut.xc11_8.qb)={vql} v(xdut.xc11_9.q)={vql} v(xdut.xc11_9.qb)={vqh} v(xdut.xc11_10.q)={vqh} v(xdut.xc11_10.qb)={vql} v(xdut.xc11_11.q)={vql} v(xdut.xc11_11.qb)={vqh}
.ic v(xdut.xc11_12.q)={vqh} v(xdut.xc11_12.qb)={vql} v(xdut.xc11_13.q)={vql} v(xdut.xc11_13.qb)={vqh} v(xdut.xc11_14.q)={vqh} v(xdut.xc11_14.qb)={vql} v(xdut.xc11_15.q)={vql} v(xdut.xc11_15.qb)={vqh}
.ic v(xdut.xc12_0.q)={vql} v(xdut.xc12_0.qb)={vqh} v(xdut.xc12_1.q)={vqh} v(xdut.xc12_1.qb)={vql} v(xdut.xc12_2.q)={vql} v(xdut.xc12_2.qb)={vqh} v(xdut.xc12_3.q)={vqh} v(xdut.xc12_3.qb)={vql}
.ic v(xdut.xc12_4.q)={vql} v(xdut.xc12_4.qb)={vqh} v(xdut.xc12_5.q)={vqh} v(xdut.xc12_5.qb)={vql} v(xdut.xc12_6.q)={vql} v(xdut.xc12_6.qb)={vqh} v(xdut.xc12_7.q)={vqh} v(xdut.xc12_7.qb)={vql}
.ic v(xdut.xc12_8.q)={vql} v(xdut.xc12_8.qb)={vqh} v(xdut.xc12_9.q)={vqh} v(xdut.xc12_9.qb)={vql} v(xdut.xc12_10.q)={vql} v(xdut.xc12_10.qb)={vqh} v(xdut.xc12_11.q)={vqh} v(xdut.xc12_11.qb)={vql}
.ic v(xdut.xc12_12.q)={vql} v(xdut.xc12_12.qb)={vqh} v(xdut.xc12_13.q)={vqh} v(xdut.xc12_13.qb)={vql} v(xdut.xc12_14.q)={vql} v(xdut.xc12_14.qb)={vqh} v(xdut.xc12_15.q)={vqh} v(xdut.xc12_15.qb)={vql}
.ic v(xdut.xc13_0.q)={vqh} v(xdut.xc13_0.qb)={vql} v(xdut.xc13_1.q)={vql} v(xdut.xc13_1.qb)={vqh} v(xdut.xc13_2.q)={vqh} v(xdut.xc13_2.qb)={vql} v(xdut.xc13_3.q)={vql} v(xdut.xc13_3.qb)={vqh}
.ic v(xdut.xc13_4.q)={vqh} v(xdut.xc13_4.qb)={vql} v(xdut.xc13_5.q)={vql} v(xdut.xc13_5.qb)={vqh} v(xdut.xc13_6.q)={vqh} v(xdut.xc13_6.qb)={vql} v(xdut.xc13_7.q)={vql} v(xdut.xc13_7.qb)={vqh}
.ic v(xdut.xc13_8.q)={vqh} v(xdut.xc13_8.qb)={vql} v(xdut.xc13_9.q)={vql} v(xdut.xc13_9.qb)={vqh} v(xdut.xc13_10.q)={vqh} v(xdut.xc13_10.qb)={vql} v(xdut.xc13_11.q)={vql} v(xdut.xc13_11.qb)={vqh}
.ic v(xdut.xc13_12.q)={vqh} v(xdut.xc13_12.qb)={vql} v(xdut.xc13_13.q)={vql} v(xdut.xc13_13.qb)={vqh} v(xdut.xc13_14.q)={vqh} v(xdut.xc13_14.qb)={vql} v(xdut.xc13_15.q)={vql} v(xdut.xc13_15.qb)={vqh}
.ic v(xdut.xc14_0.q)={vql} v(xdut.xc14_0.qb)={vqh} v(xdut.xc14_1.q)={vqh} v(xdut.xc14_1.qb)={vql} v(xdut.xc14_2.q)={vql} v(xdut.xc14_2.qb)={vqh} v(xdut.xc14_3.q)={vqh} v(xdut.xc14_3.qb)={vql}
.ic v(xdut.xc14_4.q)={vql} v(xdut.xc14_4.qb)={vqh} v(xdut.xc14_5.q)={vqh} v(xdut.xc14_5.qb)={vql} v(xdut.xc14_6.q)={vql} v(xdut.xc14_6.qb)={vqh} v(xdut.xc14_7.q)={vqh} v(xdut.xc14_7.qb)={vql}
.ic v(xdut.xc14_8.q)={vql} v(xdut.xc14_8.qb)={vqh} v(xdut.xc14_9.q)={vqh} v(xdut.xc14_9.qb)={vql} v(xdut.xc14_10.q)={vql} v(xdut.xc14_10.qb)={vqh} v(xdut.xc14_11.q)={vqh} v(xdut.xc14_11.qb)={vql}
.ic v(xdut.xc14_12.q)={vql} v(xdut.xc14_12.qb)={vqh} v(xdut.xc14_13.q)={vqh} v(xdut.xc14_13.qb)={vql} v(xdut.xc14_14.q)={vql} v(xdut.xc14_14.qb)={vqh} v(xdut.xc14_15.q)={vqh} v(xdut.xc14_15.qb)={vql}
.ic v(xdut.xc15_0.q)={vqh} v(xdut.xc15_0.qb)={vql} v(xdut.xc15_1.q)={vql} v(xdut.xc15_1.qb)={vqh} v(xdut.xc15_2.q)={vqh} v(xdut.xc15_2.qb)={vql} v(xdut.xc15_3.q)={vql} v(xdut.xc15_3.qb)={vqh}
.ic v(xdut.xc15_4.q)={vqh} v(xdut.xc15_4.qb)={vql} v(xdut.xc15_5.q)={vql} v(xdut.xc15_5.qb)={vqh} v(xdut.xc15_6.q)={vqh} v(xdut.xc15_6.qb)={vql} v(xdut.xc15_7.q)={vql} v(xdut.xc15_7.qb)={vqh}
.ic v(xdut.xc15_8.q)={vqh} v(xdut.xc15_8.qb)={vql} v(xdut.xc15_9.q)={vql} v(xdut.xc15_9.qb)={vqh} v(xdut.xc15_10.q)={vqh} v(xdut.xc15_10.qb)={vql} v(xdut.xc15_11.q)={vql} v(xdut.xc15_11.qb)={vqh}
.ic v(xdut.xc15_12.q)={vqh} v(xdut.xc15_12.qb)={vql} v(xdut.xc15_13.q)={vql} v(xdut.xc15_13.qb)={vqh} v(xdut.xc15_14.q)={vqh} v(xdut.xc15_14.qb)={vql} v(xdut.xc15_15.q)={vql} v(xdut.xc15_15.qb)={vqh}
* replica column: Q low (rcells: held low by the pull-down on V_M; the other 12: either state holds)
.ic v(xdut.xr0.q)={vql} v(xdut.xr0.qb)={vqh}
.ic v(xdut.xr1.q)={vql} v(xdut.xr1.qb)={vqh}
.ic v(xdut.xr2.q)={vql} v(xdut.xr2.qb)={vqh}
.ic v(xdut.xr3.q)={vql} v(xdut.xr3.qb)={vqh}
.ic v(xdut.xr4.q)={vql} v(xdut.xr4.qb)={vqh}
.ic v(xdut.xr5.q)={vql} v(xdut.xr5.qb)={vqh}
.ic v(xdut.xr6.q)={vql} v(xdut.xr6.qb)={vqh}
.ic v(xdut.xr7.q)={vql} v(xdut.xr7.qb)={vqh}
.ic v(xdut.xr8.q)={vql} v(xdut.xr8.qb)={vqh}
.ic v(xdut.xr9.q)={vql} v(xdut.xr9.qb)={vqh}
.ic v(xdut.xr10.q)={vql} v(xdut.xr10.qb)={vqh}
.ic v(xdut.xr11.q)={vql} v(xdut.xr11.qb)={vqh}
.ic v(xdut.xr12.q)={vql} v(xdut.xr12.qb)={vqh}
.ic v(xdut.xr13.q)={vql} v(xdut.xr13.qb)={vqh}
.ic v(xdut.xr14.q)={vql} v(xdut.xr14.qb)={vqh}
.ic v(xdut.xr15.q)={vql} v(xdut.xr15.qb)={vqh}
.save i(vdd) v(vm) v(vs)
.save v(xdut.xc0_0.q) v(xdut.xc0_0.qb) v(xdut.xc0_1.q) v(xdut.xc0_1.qb) v(xdut.xc0_2.q) v(xdut.xc0_2.qb) v(xdut.xc0_3.q) v(xdut.xc0_3.qb) v(xdut.xc0_4.q) v(xdut.xc0_4.qb) v(xdut.xc0_5.q) v(xdut.xc0_5.qb) v(xdut.xc0_6.q) v(xdut.xc0_6.qb) v(xdut.xc0_7.q) v(xdut.xc0_7.qb) v(xdut.xc0_8.q) v(xdut.xc0_8.qb) v(xdut.xc0_9.q) v(xdut.xc0_9.qb) v(xdut.xc0_10.q) v(xdut.xc0_10.qb) v(xdut.xc0_11.q) v(xdut.xc0_11.qb) v(xdut.xc0_12.q) v(xdut.xc0_12.qb) v(xdut.xc0_13.q) v(xdut.xc0_13.qb) v(xdut.xc0_14.q) v(xdut.xc0_14.qb) v(xdut.xc0_15.q) v(xdut.xc0_15.qb)
.save v(xdut.xc1_0.q) v(xdut.xc1_0.qb) v(xdut.xc1_1.q) v(xdut.xc1_1.qb) v(xdut.xc1_2.q) v(xdut.xc1_2.qb) v(xdut.xc1_3.q) v(xdut.xc1_3.qb) v(xdut.xc1_4.q) v(xdut.xc1_4.qb) v(xdut.xc1_5.q) v(xdut.xc1_5.qb) v(xdut.xc1_6.q) v(xdut.xc1_6.qb) v(xdut.xc1_7.q) v(xdut.xc1_7.qb) v(xdut.xc1_8.q) v(xdut.xc1_8.qb) v(xdut.xc1_9.q) v(xdut.xc1_9.qb) v(xdut.xc1_10.q) v(xdut.xc1_10.qb) v(xdut.xc1_11.q) v(xdut.xc1_11.qb) v(xdut.xc1_12.q) v(xdut.xc1_12.qb) v(xdut.xc1_13.q) v(xdut.xc1_13.qb) v(xdut.xc1_14.q) v(xdut.xc1_14.qb) v(xdut.xc1_15.q) v(xdut.xc1_15.qb)
.save v(xdut.xc2_0.q) v(xdut.xc2_0.qb) v(xdut.xc2_1.q) v(xdut.xc2_1.qb) v(xdut.xc2_2.q) v(xdut.xc2_2.qb) v(xdut.xc2_3.q) v(xdut.xc2_3.qb) v(xdut.xc2_4.q) v(xdut.xc2_4.qb) v(xdut.xc2_5.q) v(xdut.xc2_5.qb) v(xdut.xc2_6.q) v(xdut.xc2_6.qb) v(xdut.xc2_7.q) v(xdut.xc2_7.qb) v(xdut.xc2_8.q) v(xdut.xc2_8.qb) v(xdut.xc2_9.q) v(xdut.xc2_9.qb) v(xdut.xc2_10.q) v(xdut.xc2_10.qb) v(xdut.xc2_11.q) v(xdut.xc2_11.qb) v(xdut.xc2_12.q) v(xdut.xc2_12.qb) v(xdut.xc2_13.q) v(xdut.xc2_13.qb) v(xdut.xc2_14.q) v(xdut.xc2_14.qb) v(xdut.xc2_15.q) v(xdut.xc2_15.qb)
.save v(xdut.xc3_0.q) v(xdut.xc3_0.qb) v(xdut.xc3_1.q) v(xdut.xc3_1.qb) v(xdut.xc3_2.q) v(xdut.xc3_2.qb) v(xdut.xc3_3.q) v(xdut.xc3_3.qb) v(xdut.xc3_4.q) v(xdut.xc3_4.qb) v(xdut.xc3_5.q) v(xdut.xc3_5.qb) v(xdut.xc3_6.q) v(xdut.xc3_6.qb) v(xdut.xc3_7.q) v(xdut.xc3_7.qb) v(xdut.xc3_8.q) v(xdut.xc3_8.qb) v(xdut.xc3_9.q) v(xdut.xc3_9.qb) v(xdut.xc3_10.q) v(xdut.xc3_10.qb) v(xdut.xc3_11.q) v(xdut.xc3_11.qb) v(xdut.xc3_12.q) v(xdut.xc3_12.qb) v(xdut.xc3_13.q) v(xdut.xc3_13.qb) v(xdut.xc3_14.q) v(xdut.xc3_14.qb) v(xdut.xc3_15.q) v(xdut.xc3_15.qb)
.save v(xdut.xc4_0.q) v(xdut.xc4_0.qb) v(xdut.xc4_1.q) v(xdut.xc4_1.qb) v(xdut.xc4_2.q) v(xdut.xc4_2.qb) v(xdut.xc4_3.q) v(xdut.xc4_3.qb) v(xdut.xc4_4.q) v(xdut.xc4_4.qb) v(xdut.xc4_5.q) v(xdut.xc4_5.qb) v(xdut.xc4_6.q) v(xdut.xc4_6.qb) v(xdut.xc4_7.q) v(xdut.xc4_7.qb) v(xdut.xc4_8.q) v(xdut.xc4_8.qb) v(xdut.xc4_9.q) v(xdut.xc4_9.qb) v(xdut.xc4_10.q) v(xdut.xc4_10.qb) v(xdut.xc4_11.q) v(xdut.xc4_11.qb) v(xdut.xc4_12.q) v(xdut.xc4_12.qb) v(xdut.xc4_13.q) v(xdut.xc4_13.qb) v(xdut.xc4_14.q) v(xdut.xc4_14.qb) v(xdut.xc4_15.q) v(xdut.xc4_15.qb)
.save v(xdut.xc5_0.q) v(xdut.xc5_0.qb) v(xdut.xc5_1.q) v(xdut.xc5_1.qb) v(xdut.xc5_2.q) v(xdut.xc5_2.qb) v(xdut.xc5_3.q) v(xdut.xc5_3.qb) v(xdut.xc5_4.q) v(xdut.xc5_4.qb) v(xdut.xc5_5.q) v(xdut.xc5_5.qb) v(xdut.xc5_6.q) v(xdut.xc5_6.qb) v(xdut.xc5_7.q) v(xdut.xc5_7.qb) v(xdut.xc5_8.q) v(xdut.xc5_8.qb) v(xdut.xc5_9.q) v(xdut.xc5_9.qb) v(xdut.xc5_10.q) v(xdut.xc5_10.qb) v(xdut.xc5_11.q) v(xdut.xc5_11.qb) v(xdut.xc5_12.q) v(xdut.xc5_12.qb) v(xdut.xc5_13.q) v(xdut.xc5_13.qb) v(xdut.xc5_14.q) v(xdut.xc5_14.qb) v(xdut.xc5_15.q) v(xdut.xc5_15.qb)
.save v(xdut.xc6_0.q) v(xdut.xc6_0.qb) v(xdut.xc6_1.q) v(xdut.xc6_1.qb) v(xdut.xc6_2.q) v(xdut.xc6_2.qb) v(xdut.xc6_3.q) v(xdut.xc6_3.qb) v(xdut.xc6_4.q) v(xdut.xc6_4.qb) v(xdut.xc6_5.q) v(xdut.xc6_5.qb) v(xdut.xc6_6.q) v(xdut.xc6_6.qb) v(xdut.xc6_7.q) v(xdut.xc6_7.qb) v(xdut.xc6_8.q) v(xdut.xc6_8.qb) v(xdut.xc6_9.q) v(xdut.xc6_9.qb) v(xdut.xc6_10.q) v(xdut.xc6_10.qb) v(xdut.xc6_11.q) v(xdut.xc6_11.qb) v(xdut.xc6_12.q) v(xdut.xc6_12.qb) v(xdut.xc6_13.q) v(xdut.xc6_13.qb) v(xdut.xc6_14.q) v(xdut.xc6_14.qb) v(xdut.xc6_15.q) v(xdut.xc6_15.qb)
.save v(xdut.xc7_0.q) v(xdut.xc7_0.qb) v(xdut.xc7_1.q) v(xdut.xc7_1.qb) v(xdut.xc7_2.q) v(xdut.xc7_2.qb) v(xdut.xc7_3.q) v(xdut.xc7_3.qb) v(xdut.xc7_4.q) v(xdut.xc7_4.qb) v(xdut.xc7_5.q) v(xdut.xc7_5.qb) v(xdut.xc7_6.q) v(xdut.xc7_6.qb) v(xdut.xc7_7.q) v(xdut.xc7_7.qb) v(xdut.xc7_8.q) v(xdut.xc7_8.qb) v(xdut.xc7_9.q) v(xdut.xc7_9.qb) v(xdut.xc7_10.q) v(xdut.xc7_10.qb) v(xdut.xc7_11.q) v(xdut.xc7_11.qb) v(xdut.xc7_12.q) v(xdut.xc7_12.qb) v(xdut.xc7_13.q) v(xdut.xc7_13.qb) v(xdut.xc7_14.q) v(xdut.xc7_14.qb) v(xdut.xc7_15.q) v(xdut.xc7_15.qb)
.save v(xdut.xc8_0.q) v(xdut.xc8_0.qb) v(xdut.xc8_1.q) v(xdut.xc8_1.qb) v(xdut.xc8_2.q) v(xdut.xc8_2.qb) v(xdut.xc8_3.q) v(xdut.xc8_3.qb) v(xdut.xc8_4.q) v(xdut.xc8_4.qb) v(xdut.xc8_5.q) v(xdut.xc8_5.qb) v(xdut.xc8_6.q) v(xdut.xc8_6.qb) v(xdut.xc8_7.q) v(xdut.xc8_7.qb) v(xdut.xc8_8.q) v(xdut.xc8_8.qb) v(xdut.xc8_9.q) v(xdut.xc8_9.qb) v(xdut.xc8_10.q) v(xdut.xc8_10.qb) v(xdut.xc8_11.q) v(xdut.xc8_11.qb) v(xdut.xc8_12.q) v(xdut.xc8_12.qb) v(xdut.xc8_13.q) v(xdut.xc8_13.qb) v(xdut.xc8_14.q) v(xdut.xc8_14.qb) v(xdut.xc8_15.q) v(xdut.xc8_15.qb)
.save v(xdut.xc9_0.q) v(xdut.xc9_0.qb) v(xdut.xc9_1.q) v(xdut.xc9_1.qb) v(xdut.xc9_2.q) v(xdut.xc9_2.qb) v(xdut.xc9_3.q) v(xdut.xc9_3.qb) v(xdut.xc9_4.q) v(xdut.xc9_4.qb) v(xdut.xc9_5.q) v(xdut.xc9_5.qb) v(xdut.xc9_6.q) v(xdut.xc9_6.qb) v(xdut.xc9_7.q) v(xdut.xc9_7.qb) v(xdut.xc9_8.q) v(xdut.xc9_8.qb) v(xdut.xc9_9.q) v(xdut.xc9_9.qb) v(xdut.xc9_10.q) v(xdut.xc9_10.qb) v(xdut.xc9_11.q) v(xdut.xc9_11.qb) v(xdut.xc9_12.q) v(xdut.xc9_12.qb) v(xdut.xc9_13.q) v(xdut.xc9_13.qb) v(xdut.xc9_14.q) v(xdut.xc9_14.qb) v(xdut.xc9_15.q) v(xdut.xc9_15.qb)
.save v(xdut.xc10_0.q) v(xdut.xc10_0.qb) v(xdut.xc10_1.q) v(xdut.xc10_1.qb) v(xdut.xc10_2.q) v(xdut.xc10_2.qb) v(xdut.xc10_3.q) v(xdut.xc10_3.qb) v(xdut.xc10_4.q) v(xdut.xc10_4.qb) v(xdut.xc10_5.q) v(xdut.xc10_5.qb) v(xdut.xc10_6.q) v(xdut.xc10_6.qb) v(xdut.xc10_7.q) v(xdut.xc10_7.qb) v(xdut.xc10_8.q) v(xdut.xc10_8.qb) v(xdut.xc10_9.q) v(xdut.xc10_9.qb) v(xdut.xc10_10.q) v(xdut.xc10_10.qb) v(xdut.xc10_11.q) v(xdut.xc10_11.qb) v(xdut.xc10_12.q) v(xdut.xc10_12.qb) v(xdut.xc10_13.q) v(xdut.xc10_13.qb) v(xdut.xc10_14.q) v(xdut.xc10_14.qb) v(xdut.xc10_15.q) v(xdut.xc10_15.qb)
.save v(xdut.xc11_0.q) v(xdut.xc11_0.qb) v(xdut.xc11_1.q) v(xdut.xc11_1.qb) v(xdut.xc11_2.q) v(xdut.xc11_2.qb) v(xdut.xc11_3.q) v(xdut.xc11_3.qb) v(xdut.xc11_4.q) v(xdut.xc11_4.qb) v(xdut.xc11_5.q) v(xdut.xc11_5.qb) v(xdut.xc11_6.q) v(xdut.xc11_6.qb) v(xdut.xc11_7.q) v(xdut.xc11_7.qb) v(xdut.xc11_8.q) v(xdut.xc11_8.qb) v(xdut.xc11_9.q) v(xdut.xc11_9.qb) v(xdut.xc11_10.q) v(xdut.xc11_10.qb) v(xdut.xc11_11.q) v(xdut.xc11_11.qb) v(xdut.xc11_12.q) v(xdut.xc11_12.qb) v(xdut.xc11_13.q) v(xdut.xc11_13.qb) v(xdut.xc11_14.q) v(xdut.xc11_14.qb) v(xdut.xc11_15.q) v(xdut.xc11_15.qb)
.save v(xdut.xc12_0.q) v(xdut.xc12_0.qb) v(xdut.xc12_1.q) v(xdut.xc12_1.qb) v(xdut.xc12_2.q) v(xdut.xc12_2.qb) v(xdut.xc12_3.q) v(xdut.xc12_3.qb) v(xdut.xc12_4.q) v(xdut.xc12_4.qb) v(xdut.xc12_5.q) v(xdut.xc12_5.qb) v(xdut.xc12_6.q) v(xdut.xc12_6.qb) v(xdut.xc12_7.q) v(xdut.xc12_7.qb) v(xdut.xc12_8.q) v(xdut.xc12_8.qb) v(xdut.xc12_9.q) v(xdut.xc12_9.qb) v(xdut.xc12_10.q) v(xdut.xc12_10.qb) v(xdut.xc12_11.q) v(xdut.xc12_11.qb) v(xdut.xc12_12.q) v(xdut.xc12_12.qb) v(xdut.xc12_13.q) v(xdut.xc12_13.qb) v(xdut.xc12_14.q) v(xdut.xc12_14.qb) v(xdut.xc12_15.q) v(xdut.xc12_15.qb)
.save v(xdut.xc13_0.q) v(xdut.xc13_0.qb) v(xdut.xc13_1.q) v(xdut.xc13_1.qb) v(xdut.xc13_2.q) v(xdut.xc13_2.qb) v(xdut.xc13_3.q) v(xdut.xc13_3.qb) v(xdut.xc13_4.q) v(xdut.xc13_4.qb) v(xdut.xc13_5.q) v(xdut.xc13_5.qb) v(xdut.xc13_6.q) v(xdut.xc13_6.qb) v(xdut.xc13_7.q) v(xdut.xc13_7.qb) v(xdut.xc13_8.q) v(xdut.xc13_8.qb) v(xdut.xc13_9.q) v(xdut.xc13_9.qb) v(xdut.xc13_10.q) v(xdut.xc13_10.qb) v(xdut.xc13_11.q) v(xdut.xc13_11.qb) v(xdut.xc13_12.q) v(xdut.xc13_12.qb) v(xdut.xc13_13.q) v(xdut.xc13_13.qb) v(xdut.xc13_14.q) v(xdut.xc13_14.qb) v(xdut.xc13_15.q) v(xdut.xc13_15.qb)
.save v(xdut.xc14_0.q) v(xdut.xc14_0.qb) v(xdut.xc14_1.q) v(xdut.xc14_1.qb) v(xdut.xc14_2.q) v(xdut.xc14_2.qb) v(xdut.xc14_3.q) v(xdut.xc14_3.qb) v(xdut.xc14_4.q) v(xdut.xc14_4.qb) v(xdut.xc14_5.q) v(xdut.xc14_5.qb) v(xdut.xc14_6.q) v(xdut.xc14_6.qb) v(xdut.xc14_7.q) v(xdut.xc14_7.qb) v(xdut.xc14_8.q) v(xdut.xc14_8.qb) v(xdut.xc14_9.q) v(xdut.xc14_9.qb) v(xdut.xc14_10.q) v(xdut.xc14_10.qb) v(xdut.xc14_11.q) v(xdut.xc14_11.qb) v(xdut.xc14_12.q) v(xdut.xc14_12.qb) v(xdut.xc14_13.q) v(xdut.xc14_13.qb) v(xdut.xc14_14.q) v(xdut.xc14_14.qb) v(xdut.xc14_15.q) v(xdut.xc14_15.qb)
.save v(xdut.xc15_0.q) v(xdut.xc15_0.qb) v(xdut.xc15_1.q) v(xdut.xc15_1.qb) v(xdut.xc15_2.q) v(xdut.xc15_2.qb) v(xdut.xc15_3.q) v(xdut.xc15_3.qb) v(xdut.xc15_4.q) v(xdut.xc15_4.qb) v(xdut.xc15_5.q) v(xdut.xc15_5.qb) v(xdut.xc15_6.q) v(xdut.xc15_6.qb) v(xdut.xc15_7.q) v(xdut.xc15_7.qb) v(xdut.xc15_8.q) v(xdut.xc15_8.qb) v(xdut.xc15_9.q) v(xdut.xc15_9.qb) v(xdut.xc15_10.q) v(xdut.xc15_10.qb) v(xdut.xc15_11.q) v(xdut.xc15_11.qb) v(xdut.xc15_12.q) v(xdut.xc15_12.qb) v(xdut.xc15_13.q) v(xdut.xc15_13.qb) v(xdut.xc15_14.q) v(xdut.xc15_14.qb) v(xdut.xc15_15.q) v(xdut.xc15_15.qb)
.control
tran 1n 40m 0 500u
let ivdd = -i(vdd)
meas tran iw1 avg ivdd from=20m to=30m
meas tran iw2 avg ivdd from=30m to=40m
let w1 = iw1 / 256 * 1e12
let w2 = iw2 / 256 * 1e12
let dpct = 100 * (iw2 - iw1) / iw2
let n = length(time) - 1
let vmh = v(vm)[n]
let vsh = v(vs)[n]
let vmvs = vmh - vsh
echo leak_w1_pa_per_bit = $&w1
echo leak_w2_pa_per_bit = $&w2
echo settle_pct = $&dpct
echo leak_pa_per_bit = $&w2
echo vm_hold_v = $&vmh
echo vs_hold_v = $&vsh
echo vm_minus_vs_v = $&vmvs
* bits that still hold their value at the end (checkerboard)
let ok = 0
let ok = ok + ((v(xdut.xc0_0.q)[n] - v(xdut.xc0_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_1.q)[n] - v(xdut.xc0_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_2.q)[n] - v(xdut.xc0_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_3.q)[n] - v(xdut.xc0_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_4.q)[n] - v(xdut.xc0_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_5.q)[n] - v(xdut.xc0_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_6.q)[n] - v(xdut.xc0_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_7.q)[n] - v(xdut.xc0_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_8.q)[n] - v(xdut.xc0_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_9.q)[n] - v(xdut.xc0_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_10.q)[n] - v(xdut.xc0_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_11.q)[n] - v(xdut.xc0_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_12.q)[n] - v(xdut.xc0_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_13.q)[n] - v(xdut.xc0_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc0_14.q)[n] - v(xdut.xc0_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc0_15.q)[n] - v(xdut.xc0_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_0.q)[n] - v(xdut.xc1_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_1.q)[n] - v(xdut.xc1_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_2.q)[n] - v(xdut.xc1_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_3.q)[n] - v(xdut.xc1_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_4.q)[n] - v(xdut.xc1_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_5.q)[n] - v(xdut.xc1_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_6.q)[n] - v(xdut.xc1_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_7.q)[n] - v(xdut.xc1_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_8.q)[n] - v(xdut.xc1_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_9.q)[n] - v(xdut.xc1_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_10.q)[n] - v(xdut.xc1_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_11.q)[n] - v(xdut.xc1_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_12.q)[n] - v(xdut.xc1_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_13.q)[n] - v(xdut.xc1_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc1_14.q)[n] - v(xdut.xc1_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc1_15.q)[n] - v(xdut.xc1_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_0.q)[n] - v(xdut.xc2_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_1.q)[n] - v(xdut.xc2_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_2.q)[n] - v(xdut.xc2_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_3.q)[n] - v(xdut.xc2_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_4.q)[n] - v(xdut.xc2_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_5.q)[n] - v(xdut.xc2_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_6.q)[n] - v(xdut.xc2_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_7.q)[n] - v(xdut.xc2_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_8.q)[n] - v(xdut.xc2_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_9.q)[n] - v(xdut.xc2_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_10.q)[n] - v(xdut.xc2_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_11.q)[n] - v(xdut.xc2_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_12.q)[n] - v(xdut.xc2_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_13.q)[n] - v(xdut.xc2_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc2_14.q)[n] - v(xdut.xc2_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc2_15.q)[n] - v(xdut.xc2_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_0.q)[n] - v(xdut.xc3_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_1.q)[n] - v(xdut.xc3_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_2.q)[n] - v(xdut.xc3_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_3.q)[n] - v(xdut.xc3_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_4.q)[n] - v(xdut.xc3_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_5.q)[n] - v(xdut.xc3_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_6.q)[n] - v(xdut.xc3_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_7.q)[n] - v(xdut.xc3_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_8.q)[n] - v(xdut.xc3_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_9.q)[n] - v(xdut.xc3_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_10.q)[n] - v(xdut.xc3_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_11.q)[n] - v(xdut.xc3_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_12.q)[n] - v(xdut.xc3_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_13.q)[n] - v(xdut.xc3_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc3_14.q)[n] - v(xdut.xc3_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc3_15.q)[n] - v(xdut.xc3_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_0.q)[n] - v(xdut.xc4_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_1.q)[n] - v(xdut.xc4_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_2.q)[n] - v(xdut.xc4_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_3.q)[n] - v(xdut.xc4_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_4.q)[n] - v(xdut.xc4_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_5.q)[n] - v(xdut.xc4_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_6.q)[n] - v(xdut.xc4_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_7.q)[n] - v(xdut.xc4_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_8.q)[n] - v(xdut.xc4_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_9.q)[n] - v(xdut.xc4_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_10.q)[n] - v(xdut.xc4_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_11.q)[n] - v(xdut.xc4_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_12.q)[n] - v(xdut.xc4_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_13.q)[n] - v(xdut.xc4_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc4_14.q)[n] - v(xdut.xc4_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc4_15.q)[n] - v(xdut.xc4_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_0.q)[n] - v(xdut.xc5_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_1.q)[n] - v(xdut.xc5_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_2.q)[n] - v(xdut.xc5_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_3.q)[n] - v(xdut.xc5_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_4.q)[n] - v(xdut.xc5_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_5.q)[n] - v(xdut.xc5_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_6.q)[n] - v(xdut.xc5_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_7.q)[n] - v(xdut.xc5_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_8.q)[n] - v(xdut.xc5_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_9.q)[n] - v(xdut.xc5_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_10.q)[n] - v(xdut.xc5_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_11.q)[n] - v(xdut.xc5_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_12.q)[n] - v(xdut.xc5_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_13.q)[n] - v(xdut.xc5_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc5_14.q)[n] - v(xdut.xc5_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc5_15.q)[n] - v(xdut.xc5_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_0.q)[n] - v(xdut.xc6_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_1.q)[n] - v(xdut.xc6_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_2.q)[n] - v(xdut.xc6_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_3.q)[n] - v(xdut.xc6_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_4.q)[n] - v(xdut.xc6_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_5.q)[n] - v(xdut.xc6_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_6.q)[n] - v(xdut.xc6_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_7.q)[n] - v(xdut.xc6_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_8.q)[n] - v(xdut.xc6_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_9.q)[n] - v(xdut.xc6_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_10.q)[n] - v(xdut.xc6_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_11.q)[n] - v(xdut.xc6_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_12.q)[n] - v(xdut.xc6_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_13.q)[n] - v(xdut.xc6_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc6_14.q)[n] - v(xdut.xc6_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc6_15.q)[n] - v(xdut.xc6_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_0.q)[n] - v(xdut.xc7_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_1.q)[n] - v(xdut.xc7_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_2.q)[n] - v(xdut.xc7_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_3.q)[n] - v(xdut.xc7_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_4.q)[n] - v(xdut.xc7_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_5.q)[n] - v(xdut.xc7_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_6.q)[n] - v(xdut.xc7_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_7.q)[n] - v(xdut.xc7_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_8.q)[n] - v(xdut.xc7_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_9.q)[n] - v(xdut.xc7_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_10.q)[n] - v(xdut.xc7_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_11.q)[n] - v(xdut.xc7_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_12.q)[n] - v(xdut.xc7_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_13.q)[n] - v(xdut.xc7_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc7_14.q)[n] - v(xdut.xc7_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc7_15.q)[n] - v(xdut.xc7_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_0.q)[n] - v(xdut.xc8_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_1.q)[n] - v(xdut.xc8_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_2.q)[n] - v(xdut.xc8_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_3.q)[n] - v(xdut.xc8_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_4.q)[n] - v(xdut.xc8_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_5.q)[n] - v(xdut.xc8_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_6.q)[n] - v(xdut.xc8_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_7.q)[n] - v(xdut.xc8_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_8.q)[n] - v(xdut.xc8_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_9.q)[n] - v(xdut.xc8_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_10.q)[n] - v(xdut.xc8_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_11.q)[n] - v(xdut.xc8_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_12.q)[n] - v(xdut.xc8_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_13.q)[n] - v(xdut.xc8_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc8_14.q)[n] - v(xdut.xc8_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc8_15.q)[n] - v(xdut.xc8_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_0.q)[n] - v(xdut.xc9_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_1.q)[n] - v(xdut.xc9_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_2.q)[n] - v(xdut.xc9_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_3.q)[n] - v(xdut.xc9_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_4.q)[n] - v(xdut.xc9_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_5.q)[n] - v(xdut.xc9_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_6.q)[n] - v(xdut.xc9_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_7.q)[n] - v(xdut.xc9_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_8.q)[n] - v(xdut.xc9_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_9.q)[n] - v(xdut.xc9_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_10.q)[n] - v(xdut.xc9_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_11.q)[n] - v(xdut.xc9_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_12.q)[n] - v(xdut.xc9_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_13.q)[n] - v(xdut.xc9_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc9_14.q)[n] - v(xdut.xc9_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc9_15.q)[n] - v(xdut.xc9_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_0.q)[n] - v(xdut.xc10_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_1.q)[n] - v(xdut.xc10_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_2.q)[n] - v(xdut.xc10_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_3.q)[n] - v(xdut.xc10_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_4.q)[n] - v(xdut.xc10_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_5.q)[n] - v(xdut.xc10_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_6.q)[n] - v(xdut.xc10_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_7.q)[n] - v(xdut.xc10_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_8.q)[n] - v(xdut.xc10_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_9.q)[n] - v(xdut.xc10_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_10.q)[n] - v(xdut.xc10_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_11.q)[n] - v(xdut.xc10_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_12.q)[n] - v(xdut.xc10_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_13.q)[n] - v(xdut.xc10_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc10_14.q)[n] - v(xdut.xc10_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc10_15.q)[n] - v(xdut.xc10_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_0.q)[n] - v(xdut.xc11_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_1.q)[n] - v(xdut.xc11_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_2.q)[n] - v(xdut.xc11_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_3.q)[n] - v(xdut.xc11_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_4.q)[n] - v(xdut.xc11_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_5.q)[n] - v(xdut.xc11_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_6.q)[n] - v(xdut.xc11_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_7.q)[n] - v(xdut.xc11_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_8.q)[n] - v(xdut.xc11_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_9.q)[n] - v(xdut.xc11_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_10.q)[n] - v(xdut.xc11_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_11.q)[n] - v(xdut.xc11_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_12.q)[n] - v(xdut.xc11_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_13.q)[n] - v(xdut.xc11_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc11_14.q)[n] - v(xdut.xc11_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc11_15.q)[n] - v(xdut.xc11_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_0.q)[n] - v(xdut.xc12_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_1.q)[n] - v(xdut.xc12_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_2.q)[n] - v(xdut.xc12_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_3.q)[n] - v(xdut.xc12_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_4.q)[n] - v(xdut.xc12_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_5.q)[n] - v(xdut.xc12_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_6.q)[n] - v(xdut.xc12_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_7.q)[n] - v(xdut.xc12_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_8.q)[n] - v(xdut.xc12_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_9.q)[n] - v(xdut.xc12_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_10.q)[n] - v(xdut.xc12_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_11.q)[n] - v(xdut.xc12_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_12.q)[n] - v(xdut.xc12_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_13.q)[n] - v(xdut.xc12_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc12_14.q)[n] - v(xdut.xc12_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc12_15.q)[n] - v(xdut.xc12_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_0.q)[n] - v(xdut.xc13_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_1.q)[n] - v(xdut.xc13_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_2.q)[n] - v(xdut.xc13_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_3.q)[n] - v(xdut.xc13_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_4.q)[n] - v(xdut.xc13_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_5.q)[n] - v(xdut.xc13_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_6.q)[n] - v(xdut.xc13_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_7.q)[n] - v(xdut.xc13_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_8.q)[n] - v(xdut.xc13_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_9.q)[n] - v(xdut.xc13_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_10.q)[n] - v(xdut.xc13_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_11.q)[n] - v(xdut.xc13_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_12.q)[n] - v(xdut.xc13_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_13.q)[n] - v(xdut.xc13_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc13_14.q)[n] - v(xdut.xc13_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc13_15.q)[n] - v(xdut.xc13_15.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_0.q)[n] - v(xdut.xc14_0.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_1.q)[n] - v(xdut.xc14_1.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_2.q)[n] - v(xdut.xc14_2.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_3.q)[n] - v(xdut.xc14_3.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_4.q)[n] - v(xdut.xc14_4.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_5.q)[n] - v(xdut.xc14_5.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_6.q)[n] - v(xdut.xc14_6.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_7.q)[n] - v(xdut.xc14_7.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_8.q)[n] - v(xdut.xc14_8.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_9.q)[n] - v(xdut.xc14_9.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_10.q)[n] - v(xdut.xc14_10.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_11.q)[n] - v(xdut.xc14_11.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_12.q)[n] - v(xdut.xc14_12.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_13.q)[n] - v(xdut.xc14_13.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc14_14.q)[n] - v(xdut.xc14_14.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc14_15.q)[n] - v(xdut.xc14_15.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_0.q)[n] - v(xdut.xc15_0.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_1.q)[n] - v(xdut.xc15_1.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_2.q)[n] - v(xdut.xc15_2.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_3.q)[n] - v(xdut.xc15_3.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_4.q)[n] - v(xdut.xc15_4.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_5.q)[n] - v(xdut.xc15_5.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_6.q)[n] - v(xdut.xc15_6.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_7.q)[n] - v(xdut.xc15_7.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_8.q)[n] - v(xdut.xc15_8.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_9.q)[n] - v(xdut.xc15_9.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_10.q)[n] - v(xdut.xc15_10.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_11.q)[n] - v(xdut.xc15_11.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_12.q)[n] - v(xdut.xc15_12.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_13.q)[n] - v(xdut.xc15_13.qb)[n]) lt 0)
let ok = ok + ((v(xdut.xc15_14.q)[n] - v(xdut.xc15_14.qb)[n]) gt 0)
let ok = ok + ((v(xdut.xc15_15.q)[n] - v(xdut.xc15_15.qb)[n]) lt 0)
echo bits_retained = $&ok
.endc
.end
