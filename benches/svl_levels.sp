svl_levels: the SVLs' levels and bands: the real M-SVL on the array, the real W-SVL on the row decoder, driven by svlctl
* Transient (the trim code of the corner, {trim}): VDD ramps in 50 ns with EN = 0; CLK rises at 60 ns (power-up
* clock: hold), 80 ns (wake; the cycle is 40 ns long, VPOK comes about 10 ns after the edge at ss), 120 ns (read:
* idle at the read levels for 40 ns), 160 ns (write of word 0, WE = 1: CLK high t_CKH = 5 ns), falls at 165 ns,
* rises at 170 ns (write of word 1 right after it, t_CKL = 5 ns: a burst of writes), falls at 175 ns, rises at
* 180 ns (read, after t_CKL = 5 ns). Blocks: svlctl, pgate (VDDP, the periphery's current as 12 kohm), wsvl, rowdec
* (AR0 from a kit buffer on VDDP, changed in the CLK low phase as ctl's latch passes A: word 0, then word 1;
* WLEN = WRDY through a kit buffer on VDDP, as ctl gives WLEN in a write), the array (extracted: 272 cells, msvl,
* lsvl). Bitlines: BL and RBL to VDD, BLB to VSS through 2 kohm each (precharge and write driver as a source
* impedance): each write flips its word's 16 cells (words 0 and 1 seeded at Q = 0), so V_M carries a write's load
* in both writes.
* Pins through kit buffers (sg13g2_buf_4); WER from a buffer on VDDP that follows WE (ctl's latch is open while CLK
* is low).
* Figures (name = number):
*  vm_band_mv: |V_M at WL0's 50 % rise in the first write - V_M(write) settled| (the plan's band: 30 mV);
*  vm_band2_mv: the same at WL1's 50 % rise in the second write, right after the first (t_CKL = 5 ns);
*  vm_wrdy_mv: the first write's at WRDY's 50 % rise; vw_band_mv: |V_W at the CLK rise after the first write
*  (t_CKL = 5 ns) - V_W(read) settled before the write| (band 50 mV); vw_band2_mv: the same at the read's CLK rise
*  after the second write; t_wrdy_ns: CLK to WRDY; vw_at_wrdy_gap_mv: VDD - V_W at WRDY.
*  Static levels (operating points of a second M-SVL and W-SVL with static controls: M-SVL in write with the
*  array's leakage in write as kit MOS with m=, the W-SVL in read at its bias) at codes 0..15: vm_w<k> and vw_r<k> for k = 0, 4, 8, 12, 15; vm_span_mv,
*  vw_span_mv (level at 15 - level at 0); vm_nonmono, vw_nonmono (count of steps k -> k+1 that do not rise);
*  vm_w_trim, vw_r_trim (at the trim code); vm_step01_mv, vm_step1415_mv, vw_step01_mv, vw_step1415_mv.
.param code = {trim}
* the array: the drawn array's extraction, from the configuration's [[cell]] array (its cell nodes xc<r>_<c>_q)
* KLU: at tt every printed figure equal to its last digit to the default solver's, 106 CPU-s against 174
* (docs/notes/ci-time-revision2.md)
.option reltol=3e-4 method=gear klu
Vdd VDD 0 PWL(0 0 50n {vdd})
Vddb VDDB 0 PWL(0 0 50n {vdd})
* --- transient: svlctl, pgate, wsvl, rowdec, array
Vs_clk sCLK 0 PWL(0 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 120n 0 120.1n {vdd}
+ 125n {vdd} 125.1n 0 160n 0 160.1n {vdd} 165n {vdd} 165.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0 180n 0
+ 180.1n {vdd})
Xb_clk CLK sCLK VDDB 0 sg13g2_buf_4
Vs_en sEN 0 PWL(0 0 70n 0 70.1n {vdd})
Xb_en EN sEN VDDB 0 sg13g2_buf_4
Vs_we sWE 0 PWL(0 0 155n 0 155.1n {vdd} 177n {vdd} 177.1n 0)
Xb_we WER sWE VDDP 0 sg13g2_buf_4
Vs_a0 sA0 0 PWL(0 0 167n 0 167.1n {vdd})
Xb_a0 AR0 sA0 VDDP 0 sg13g2_buf_4
Xsv CLK EN WER ENR CM PDM WSK PCW NCW NCWB NDW NDB PGB WRDY VDDP VDD 0 svlctl
Xpg PGB VDDP VDD 0 pgate
Rper VDDP 0 12k
Cvddp VDDP 0 45f
Xb_wlen WLEN WRDY VDDP 0 sg13g2_buf_4

Vt0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VDDB 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDDB 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDDB 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDDB 0 sg13g2_buf_4
Xw PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xrd AR0 0 0 0 WLEN NCWB VW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP 0 rowdec
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL CM PDM WSK T0 T1 T2 T3 ENR VM VS VDD 0 array
Rbl0 BL0 VDD 2k
Rblb0 BLB0 0 2k
Rbl1 BL1 VDD 2k
Rblb1 BLB1 0 2k
Rbl2 BL2 VDD 2k
Rblb2 BLB2 0 2k
Rbl3 BL3 VDD 2k
Rblb3 BLB3 0 2k
Rbl4 BL4 VDD 2k
Rblb4 BLB4 0 2k
Rbl5 BL5 VDD 2k
Rblb5 BLB5 0 2k
Rbl6 BL6 VDD 2k
Rblb6 BLB6 0 2k
Rbl7 BL7 VDD 2k
Rblb7 BLB7 0 2k
Rbl8 BL8 VDD 2k
Rblb8 BLB8 0 2k
Rbl9 BL9 VDD 2k
Rblb9 BLB9 0 2k
Rbl10 BL10 VDD 2k
Rblb10 BLB10 0 2k
Rbl11 BL11 VDD 2k
Rblb11 BLB11 0 2k
Rbl12 BL12 VDD 2k
Rblb12 BLB12 0 2k
Rbl13 BL13 VDD 2k
Rblb13 BLB13 0 2k
Rbl14 BL14 VDD 2k
Rblb14 BLB14 0 2k
Rbl15 BL15 VDD 2k
Rblb15 BLB15 0 2k
Rrbl RBL VDD 2k
* cells seeded (uic): words 0 and 1 at Q = 0 (the writes flip them), the others at Q = 1
* the static circuits start just under their code-0 levels at every corner (they approach from below, as followers do fast)
.ic v(vws)={vdd-0.55} v(vms)={vdd-0.6}
.ic v(xarr.xc0_0_qb)=0.3 v(xarr.xc0_1_qb)=0.3 v(xarr.xc0_2_qb)=0.3 v(xarr.xc0_3_qb)=0.3 v(xarr.xc0_4_qb)=0.3 v(xarr.xc0_5_qb)=0.3
.ic v(xarr.xc0_6_qb)=0.3 v(xarr.xc0_7_qb)=0.3 v(xarr.xc0_8_qb)=0.3 v(xarr.xc0_9_qb)=0.3 v(xarr.xc0_10_qb)=0.3 v(xarr.xc0_11_qb)=0.3
.ic v(xarr.xc0_12_qb)=0.3 v(xarr.xc0_13_qb)=0.3 v(xarr.xc0_14_qb)=0.3 v(xarr.xc0_15_qb)=0.3 v(xarr.xc1_0_qb)=0.3 v(xarr.xc1_1_qb)=0.3
.ic v(xarr.xc1_2_qb)=0.3 v(xarr.xc1_3_qb)=0.3 v(xarr.xc1_4_qb)=0.3 v(xarr.xc1_5_qb)=0.3 v(xarr.xc1_6_qb)=0.3 v(xarr.xc1_7_qb)=0.3
.ic v(xarr.xc1_8_qb)=0.3 v(xarr.xc1_9_qb)=0.3 v(xarr.xc1_10_qb)=0.3 v(xarr.xc1_11_qb)=0.3 v(xarr.xc1_12_qb)=0.3 v(xarr.xc1_13_qb)=0.3
.ic v(xarr.xc1_14_qb)=0.3 v(xarr.xc1_15_qb)=0.3 v(xarr.xc2_0_q)=0.3 v(xarr.xc2_1_q)=0.3 v(xarr.xc2_2_q)=0.3 v(xarr.xc2_3_q)=0.3
.ic v(xarr.xc2_4_q)=0.3 v(xarr.xc2_5_q)=0.3 v(xarr.xc2_6_q)=0.3 v(xarr.xc2_7_q)=0.3 v(xarr.xc2_8_q)=0.3 v(xarr.xc2_9_q)=0.3
.ic v(xarr.xc2_10_q)=0.3 v(xarr.xc2_11_q)=0.3 v(xarr.xc2_12_q)=0.3 v(xarr.xc2_13_q)=0.3 v(xarr.xc2_14_q)=0.3 v(xarr.xc2_15_q)=0.3
.ic v(xarr.xc3_0_q)=0.3 v(xarr.xc3_1_q)=0.3 v(xarr.xc3_2_q)=0.3 v(xarr.xc3_3_q)=0.3 v(xarr.xc3_4_q)=0.3 v(xarr.xc3_5_q)=0.3
.ic v(xarr.xc3_6_q)=0.3 v(xarr.xc3_7_q)=0.3 v(xarr.xc3_8_q)=0.3 v(xarr.xc3_9_q)=0.3 v(xarr.xc3_10_q)=0.3 v(xarr.xc3_11_q)=0.3
.ic v(xarr.xc3_12_q)=0.3 v(xarr.xc3_13_q)=0.3 v(xarr.xc3_14_q)=0.3 v(xarr.xc3_15_q)=0.3 v(xarr.xc4_0_q)=0.3 v(xarr.xc4_1_q)=0.3
.ic v(xarr.xc4_2_q)=0.3 v(xarr.xc4_3_q)=0.3 v(xarr.xc4_4_q)=0.3 v(xarr.xc4_5_q)=0.3 v(xarr.xc4_6_q)=0.3 v(xarr.xc4_7_q)=0.3
.ic v(xarr.xc4_8_q)=0.3 v(xarr.xc4_9_q)=0.3 v(xarr.xc4_10_q)=0.3 v(xarr.xc4_11_q)=0.3 v(xarr.xc4_12_q)=0.3 v(xarr.xc4_13_q)=0.3
.ic v(xarr.xc4_14_q)=0.3 v(xarr.xc4_15_q)=0.3 v(xarr.xc5_0_q)=0.3 v(xarr.xc5_1_q)=0.3 v(xarr.xc5_2_q)=0.3 v(xarr.xc5_3_q)=0.3
.ic v(xarr.xc5_4_q)=0.3 v(xarr.xc5_5_q)=0.3 v(xarr.xc5_6_q)=0.3 v(xarr.xc5_7_q)=0.3 v(xarr.xc5_8_q)=0.3 v(xarr.xc5_9_q)=0.3
.ic v(xarr.xc5_10_q)=0.3 v(xarr.xc5_11_q)=0.3 v(xarr.xc5_12_q)=0.3 v(xarr.xc5_13_q)=0.3 v(xarr.xc5_14_q)=0.3 v(xarr.xc5_15_q)=0.3
.ic v(xarr.xc6_0_q)=0.3 v(xarr.xc6_1_q)=0.3 v(xarr.xc6_2_q)=0.3 v(xarr.xc6_3_q)=0.3 v(xarr.xc6_4_q)=0.3 v(xarr.xc6_5_q)=0.3
.ic v(xarr.xc6_6_q)=0.3 v(xarr.xc6_7_q)=0.3 v(xarr.xc6_8_q)=0.3 v(xarr.xc6_9_q)=0.3 v(xarr.xc6_10_q)=0.3 v(xarr.xc6_11_q)=0.3
.ic v(xarr.xc6_12_q)=0.3 v(xarr.xc6_13_q)=0.3 v(xarr.xc6_14_q)=0.3 v(xarr.xc6_15_q)=0.3 v(xarr.xc7_0_q)=0.3 v(xarr.xc7_1_q)=0.3
.ic v(xarr.xc7_2_q)=0.3 v(xarr.xc7_3_q)=0.3 v(xarr.xc7_4_q)=0.3 v(xarr.xc7_5_q)=0.3 v(xarr.xc7_6_q)=0.3 v(xarr.xc7_7_q)=0.3
.ic v(xarr.xc7_8_q)=0.3 v(xarr.xc7_9_q)=0.3 v(xarr.xc7_10_q)=0.3 v(xarr.xc7_11_q)=0.3 v(xarr.xc7_12_q)=0.3 v(xarr.xc7_13_q)=0.3
.ic v(xarr.xc7_14_q)=0.3 v(xarr.xc7_15_q)=0.3 v(xarr.xc8_0_q)=0.3 v(xarr.xc8_1_q)=0.3 v(xarr.xc8_2_q)=0.3 v(xarr.xc8_3_q)=0.3
.ic v(xarr.xc8_4_q)=0.3 v(xarr.xc8_5_q)=0.3 v(xarr.xc8_6_q)=0.3 v(xarr.xc8_7_q)=0.3 v(xarr.xc8_8_q)=0.3 v(xarr.xc8_9_q)=0.3
.ic v(xarr.xc8_10_q)=0.3 v(xarr.xc8_11_q)=0.3 v(xarr.xc8_12_q)=0.3 v(xarr.xc8_13_q)=0.3 v(xarr.xc8_14_q)=0.3 v(xarr.xc8_15_q)=0.3
.ic v(xarr.xc9_0_q)=0.3 v(xarr.xc9_1_q)=0.3 v(xarr.xc9_2_q)=0.3 v(xarr.xc9_3_q)=0.3 v(xarr.xc9_4_q)=0.3 v(xarr.xc9_5_q)=0.3
.ic v(xarr.xc9_6_q)=0.3 v(xarr.xc9_7_q)=0.3 v(xarr.xc9_8_q)=0.3 v(xarr.xc9_9_q)=0.3 v(xarr.xc9_10_q)=0.3 v(xarr.xc9_11_q)=0.3
.ic v(xarr.xc9_12_q)=0.3 v(xarr.xc9_13_q)=0.3 v(xarr.xc9_14_q)=0.3 v(xarr.xc9_15_q)=0.3 v(xarr.xc10_0_q)=0.3 v(xarr.xc10_1_q)=0.3
.ic v(xarr.xc10_2_q)=0.3 v(xarr.xc10_3_q)=0.3 v(xarr.xc10_4_q)=0.3 v(xarr.xc10_5_q)=0.3 v(xarr.xc10_6_q)=0.3 v(xarr.xc10_7_q)=0.3
.ic v(xarr.xc10_8_q)=0.3 v(xarr.xc10_9_q)=0.3 v(xarr.xc10_10_q)=0.3 v(xarr.xc10_11_q)=0.3 v(xarr.xc10_12_q)=0.3 v(xarr.xc10_13_q)=0.3
.ic v(xarr.xc10_14_q)=0.3 v(xarr.xc10_15_q)=0.3 v(xarr.xc11_0_q)=0.3 v(xarr.xc11_1_q)=0.3 v(xarr.xc11_2_q)=0.3 v(xarr.xc11_3_q)=0.3
.ic v(xarr.xc11_4_q)=0.3 v(xarr.xc11_5_q)=0.3 v(xarr.xc11_6_q)=0.3 v(xarr.xc11_7_q)=0.3 v(xarr.xc11_8_q)=0.3 v(xarr.xc11_9_q)=0.3
.ic v(xarr.xc11_10_q)=0.3 v(xarr.xc11_11_q)=0.3 v(xarr.xc11_12_q)=0.3 v(xarr.xc11_13_q)=0.3 v(xarr.xc11_14_q)=0.3 v(xarr.xc11_15_q)=0.3
.ic v(xarr.xc12_0_q)=0.3 v(xarr.xc12_1_q)=0.3 v(xarr.xc12_2_q)=0.3 v(xarr.xc12_3_q)=0.3 v(xarr.xc12_4_q)=0.3 v(xarr.xc12_5_q)=0.3
.ic v(xarr.xc12_6_q)=0.3 v(xarr.xc12_7_q)=0.3 v(xarr.xc12_8_q)=0.3 v(xarr.xc12_9_q)=0.3 v(xarr.xc12_10_q)=0.3 v(xarr.xc12_11_q)=0.3
.ic v(xarr.xc12_12_q)=0.3 v(xarr.xc12_13_q)=0.3 v(xarr.xc12_14_q)=0.3 v(xarr.xc12_15_q)=0.3 v(xarr.xc13_0_q)=0.3 v(xarr.xc13_1_q)=0.3
.ic v(xarr.xc13_2_q)=0.3 v(xarr.xc13_3_q)=0.3 v(xarr.xc13_4_q)=0.3 v(xarr.xc13_5_q)=0.3 v(xarr.xc13_6_q)=0.3 v(xarr.xc13_7_q)=0.3
.ic v(xarr.xc13_8_q)=0.3 v(xarr.xc13_9_q)=0.3 v(xarr.xc13_10_q)=0.3 v(xarr.xc13_11_q)=0.3 v(xarr.xc13_12_q)=0.3 v(xarr.xc13_13_q)=0.3
.ic v(xarr.xc13_14_q)=0.3 v(xarr.xc13_15_q)=0.3 v(xarr.xc14_0_q)=0.3 v(xarr.xc14_1_q)=0.3 v(xarr.xc14_2_q)=0.3 v(xarr.xc14_3_q)=0.3
.ic v(xarr.xc14_4_q)=0.3 v(xarr.xc14_5_q)=0.3 v(xarr.xc14_6_q)=0.3 v(xarr.xc14_7_q)=0.3 v(xarr.xc14_8_q)=0.3 v(xarr.xc14_9_q)=0.3
.ic v(xarr.xc14_10_q)=0.3 v(xarr.xc14_11_q)=0.3 v(xarr.xc14_12_q)=0.3 v(xarr.xc14_13_q)=0.3 v(xarr.xc14_14_q)=0.3 v(xarr.xc14_15_q)=0.3
.ic v(xarr.xc15_0_q)=0.3 v(xarr.xc15_1_q)=0.3 v(xarr.xc15_2_q)=0.3 v(xarr.xc15_3_q)=0.3 v(xarr.xc15_4_q)=0.3 v(xarr.xc15_5_q)=0.3
.ic v(xarr.xc15_6_q)=0.3 v(xarr.xc15_7_q)=0.3 v(xarr.xc15_8_q)=0.3 v(xarr.xc15_9_q)=0.3 v(xarr.xc15_10_q)=0.3 v(xarr.xc15_11_q)=0.3
.ic v(xarr.xc15_12_q)=0.3 v(xarr.xc15_13_q)=0.3 v(xarr.xc15_14_q)=0.3 v(xarr.xc15_15_q)=0.3
* --- static levels: a second M-SVL in write (CM = PDM = WSK = ENR = 1) on the array's leakage in write (the leaking
* devices of 256 cells as kit MOS with m = 256, each cell's high node at V_M and low node at 0, bitlines at VDD, word
* lines at 0, V_S = 0; the replica column left out), a second W-SVL in read (PCW = NCW = NDB = 1, NDW = 0) with its
* bias as the load (word-line drivers, off, draw nothing in DC), on their own steady supply VDDS; T steps through codes 0..15
* during the transient (code 0 until 40 ns, from nothing, then 7 ns a code, 10 ns for code 4 and 20 ns for code 8,
* where the wide legs' gates switch), each level read 0.5 ns before the next step
Vdds VDDS 0 {vdd}
Vsc1 SC1 0 {vdd}
Vs0 TS0 0 PWL(0 {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 47n {1*vdd} 47.1n {0*vdd} 54n {0*vdd} 54.1n {1*vdd} 61n {1*vdd} 61.1n {0*vdd} 71n {0*vdd} 71.1n {1*vdd} 78n {1*vdd} 78.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 92n {1*vdd} 92.1n {0*vdd} 112n {0*vdd} 112.1n {1*vdd} 119n {1*vdd} 119.1n {0*vdd} 126n {0*vdd} 126.1n {1*vdd} 133n {1*vdd} 133.1n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 147n {1*vdd} 147.1n {0*vdd} 154n {0*vdd} 154.1n {1*vdd})
Vs1 TS1 0 PWL(0 {0*vdd} 40n {0*vdd} 40.1n {0*vdd} 47n {0*vdd} 47.1n {1*vdd} 54n {1*vdd} 54.1n {1*vdd} 61n {1*vdd} 61.1n {0*vdd} 71n {0*vdd} 71.1n {0*vdd} 78n {0*vdd} 78.1n {1*vdd} 85n {1*vdd} 85.1n {1*vdd} 92n {1*vdd} 92.1n {0*vdd} 112n {0*vdd} 112.1n {0*vdd} 119n {0*vdd} 119.1n {1*vdd} 126n {1*vdd} 126.1n {1*vdd} 133n {1*vdd} 133.1n {0*vdd} 140n {0*vdd} 140.1n {0*vdd} 147n {0*vdd} 147.1n {1*vdd} 154n {1*vdd} 154.1n {1*vdd})
Vs2 TS2 0 PWL(0 {0*vdd} 40n {0*vdd} 40.1n {0*vdd} 47n {0*vdd} 47.1n {0*vdd} 54n {0*vdd} 54.1n {0*vdd} 61n {0*vdd} 61.1n {1*vdd} 71n {1*vdd} 71.1n {1*vdd} 78n {1*vdd} 78.1n {1*vdd} 85n {1*vdd} 85.1n {1*vdd} 92n {1*vdd} 92.1n {0*vdd} 112n {0*vdd} 112.1n {0*vdd} 119n {0*vdd} 119.1n {0*vdd} 126n {0*vdd} 126.1n {0*vdd} 133n {0*vdd} 133.1n {1*vdd} 140n {1*vdd} 140.1n {1*vdd} 147n {1*vdd} 147.1n {1*vdd} 154n {1*vdd} 154.1n {1*vdd})
Vs3 TS3 0 PWL(0 {0*vdd} 40n {0*vdd} 40.1n {0*vdd} 47n {0*vdd} 47.1n {0*vdd} 54n {0*vdd} 54.1n {0*vdd} 61n {0*vdd} 61.1n {0*vdd} 71n {0*vdd} 71.1n {0*vdd} 78n {0*vdd} 78.1n {0*vdd} 85n {0*vdd} 85.1n {0*vdd} 92n {0*vdd} 92.1n {1*vdd} 112n {1*vdd} 112.1n {1*vdd} 119n {1*vdd} 119.1n {1*vdd} 126n {1*vdd} 126.1n {1*vdd} 133n {1*vdd} 133.1n {1*vdd} 140n {1*vdd} 140.1n {1*vdd} 147n {1*vdd} 147.1n {1*vdd} 154n {1*vdd} 154.1n {1*vdd})
Xms SC1 SC1 SC1 TS0 TS1 TS2 TS3 SC1 VMS VDDS 0 msvl
XLA2 VMS 0 0 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=256
XLA3 0 VMS VMS VDDS sg13_lv_pmos w=0.15u l=0.13u ng=1 m=256
XLA5 VDDS 0 VMS 0 sg13_lv_nmos w=0.20u l=0.13u ng=1 m=256
Xws SC1 SC1 0 SC1 TS0 TS1 TS2 TS3 VWS VDDS 0 wsvl
.control
* the transient at the trim code (the static circuits step through the codes meanwhile)
tran 0.02n 181n 0 0.1n uic
let vv = vecmax(v(vdds))
let vmw = vector(16)
let vwr = vector(16)
compose tsv values 39.5e-9 46.5e-9 53.5e-9 60.5e-9 70.5e-9 77.5e-9 84.5e-9 91.5e-9 111.5e-9 118.5e-9 125.5e-9 132.5e-9 139.5e-9 146.5e-9 153.5e-9 169.5e-9
let k = 0
while k < 16
  let ts = tsv[k]
  meas tran vmk find v(vms) at=$&ts
  meas tran vwk find v(vws) at=$&ts
  let vmw[k] = vmk
  let vwr[k] = vwk
  let k = k + 1
end
let vm_w0 = vmw[0]
let vm_w4 = vmw[4]
let vm_w8 = vmw[8]
let vm_w12 = vmw[12]
let vm_w15 = vmw[15]
let vw_r0 = vwr[0]
let vw_r4 = vwr[4]
let vw_r8 = vwr[8]
let vw_r12 = vwr[12]
let vw_r15 = vwr[15]
let vm_span_mv = (vmw[15] - vmw[0])*1000
let vw_span_mv = (vwr[15] - vwr[0])*1000
let vm_step01_mv = (vmw[1] - vmw[0])*1000
let vm_step1415_mv = (vmw[15] - vmw[14])*1000
let vw_step01_mv = (vwr[1] - vwr[0])*1000
let vw_step1415_mv = (vwr[15] - vwr[14])*1000
let vm_nonmono = 0
let vw_nonmono = 0
let k = 0
while k < 15
  if vmw[k+1] <= vmw[k]
    let vm_nonmono = vm_nonmono + 1
  end
  if vwr[k+1] <= vwr[k]
    let vw_nonmono = vw_nonmono + 1
  end
  let k = k + 1
end
let ct = floor((vecmax(v(st0)) + 2*vecmax(v(st1)) + 4*vecmax(v(st2)) + 8*vecmax(v(st3)))/vv + 0.5)
let vm_w_trim = vmw[ct]
let vw_r_trim = vwr[ct]
print vm_w0 vm_w4 vm_w8 vm_w12 vm_w15 vm_span_mv vm_step01_mv vm_step1415_mv vm_nonmono vm_w_trim
print vw_r0 vw_r4 vw_r8 vw_r12 vw_r15 vw_span_mv vw_step01_mv vw_step1415_mv vw_nonmono vw_r_trim
let hv = 0.5*vv
* svlctl's PDM one-shot in each write: its delayed input readd at the second write's CLK rise (it must be back
* high, or PDM does not fall) and PDM's least level in each write's high phase
meas tran readd_w2 find v(xsv.readd) at=170n
meas tran pdm_min_w1 min v(pdm) from=160n to=165n
meas tran pdm_min_w2 min v(pdm) from=170n to=175n
meas tran t_wrdy_s trig v(clk) val=hv rise=1 td=159n targ v(wrdy) val=hv rise=1 td=159n
meas tran t_wl_s trig v(clk) val=hv rise=1 td=159n targ v(wl0) val=hv rise=1 td=159n
meas tran vm_at_wrdy find v(vm) when v(wrdy)=hv rise=1 td=159n
meas tran vm_at_wl find v(vm) when v(wl0)=hv rise=1 td=159n
meas tran vw_at_wrdy find v(vw) when v(wrdy)=hv rise=1 td=159n
meas tran vw_pre find v(vw) at=159.9n
meas tran vw_pre2 find v(vw) at=150n
meas tran vw_next find v(vw) when v(clk)=hv rise=1 td=169n
meas tran vw_min_low min v(vw) from=165n to=170n
meas tran vm_min_w min v(vm) from=160n to=165n
meas tran vm_next find v(vm) when v(clk)=hv rise=1 td=169n
meas tran q0_end find v(xarr.xc0_0_q) at=170n
* the second write (word 1, CLK rise at 170 ns, right after the first) and the read after it (180 ns)
meas tran t_wl2_s trig v(clk) val=hv rise=1 td=169n targ v(wl1) val=hv rise=1 td=169n
meas tran vm_at_wl2 find v(vm) when v(wl1)=hv rise=1 td=169n
meas tran vm_min_w2 min v(vm) from=170n to=175n
meas tran vw_next2 find v(vw) when v(clk)=hv rise=1 td=179n
meas tran q1_end find v(xarr.xc1_0_q) at=180n
let t_wrdy_ns = t_wrdy_s*1e9
let t_wl_ns = t_wl_s*1e9
let vm_band_mv = abs(vm_at_wl - vm_w_trim)*1000
let vm_wrdy_mv = abs(vm_at_wrdy - vm_w_trim)*1000
let vw_band_mv = abs(vw_next - vw_pre)*1000
let t_wl2_ns = t_wl2_s*1e9
let vm_band2_mv = abs(vm_at_wl2 - vm_w_trim)*1000
let vw_band2_mv = abs(vw_next2 - vw_pre)*1000
let vw_pre_drift_mv = (vw_pre - vw_pre2)*1000
let vw_pre_vs_op_mv = (vw_pre - vw_r_trim)*1000
let vw_at_wrdy_gap_mv = (vv - vw_at_wrdy)*1000
print t_wrdy_ns t_wl_ns vm_at_wl vm_at_wrdy vm_band_mv vm_wrdy_mv vm_min_w vw_pre vw_next vw_band_mv vw_min_low vw_pre_drift_mv vw_pre_vs_op_mv vw_at_wrdy_gap_mv vm_next q0_end
print t_wl2_ns vm_at_wl2 vm_band2_mv vm_min_w2 vw_next2 vw_band2_mv q1_end readd_w2 pdm_min_w1 pdm_min_w2
.endc
.end
