write_after_read: a write of the opposite value right after a read of the same cell, through the real control path
* Review F8: a write right after a read starts with the word-line supply V_W at its read level; pSw restores it
* into C_W (about 1 pF) while the write's word line rises, so the word line may rise below VDD. This bench runs
* the real control path for one cell: VDD ramps with EN = 0 (the cells seeded, uic), one hold edge, a wake edge,
* a read of row 15 (cell (15,0) holds 1), and at the next edge a write of 0 into it (D0 = 0, WE = 1), 20 ns cycles.
* Blocks (by their .subckt names, ports as in build/*.spice): pgate, svlctl, ctl, wsvl, msvl, rowdec, column
* (column 0), bitcell and rcell. bitcell ports: BL BLB WL VM NW VSS; rcell the same.
* Loads that stand for the rest of the macro (schematic view, spice/wireload.spice's wire estimates):
*  - row 15's 16 cells are real (the word line's gate load); the 15 not on column 0 have BL = BLB = VDD (a
*    precharged bitline pair, so their access devices load WL15 as in a read).
*  - column 0's bitlines carry the 15 other rows' cells (word lines low) and 5.1 fF of wire each.
*  - the replica column (2 rcells on RWL, 14 bitcells) as in spice/array.spice: the read ends from RBL as in the macro.
*  - V_M: the 47 cells here plus 225 cells x 1.29 fF (one data-holding cell's charge on VM from 0.70 to 1.08 V at
*    sf, -20 C: 1.287 fF; their leakage at sf/-20 C is pA, nothing against the followers over 20 ns) and 105 fF wire.
*  - the 15 missing columns' gates on PREB, WEN, SAE and QEN: one kit device a line and type, 15 x a column's
*    width, source and drain on the rail that the column's device sits on; DR1-DR15 load only their registers.
*  - VW: all 17 word-line drivers are in rowdec; VDDP: 45 fF of grid and pgate's own decoupling. The 15 missing
*    columns draw their precharge current from VDDP after the read's CLK fall, 10 ns before the write edge.
* Inputs through kit buffers (sg13g2_buf_2) from PWL sources on {vdd}; TRIM[3:0] from {trim}.
* Prints (each a figure of this sample):
*  flips           1 if cell (15,0) still holds 1 after the write's word line has fallen, else 0
*  vw_rd_v         V_W at the write's clock edge (its read level, where pSw starts)
*  vw_wlen_v       V_W when WLEN rises in the write (50 % of VDD)
*  wl_peak_v       the word line's highest level in the write; wl_deficit_mv = VDD - wl_peak_v
*  t_flip_ns       WL15 rise (50 % of VDD) to the cell's nodes crossing
*  write_slack_ns  the cell's nodes crossing to WL15's fall (50 % of its peak): time the write had to spare
*  wl_at_flip_v, vw_at_flip_v  the word line and V_W when the cell's nodes cross
* With no figure (the run fails) if the read before it did not return the cell's 1 on Q0.
* Numerics: gear and KLU as the whole-macro benches, reltol 1e-4 (their 5e-4 stopped 2 of 30 draws at sf with
* 'timestep too small' 1 ns after the wake or the read edge, where V_M steps and every cell's high node follows it;
* a 100 ps step cap at 5e-4 still stopped 2 draws: docs/notes/write-after-read-bench.md).
.option reltol=1e-4 method=gear klu
* supplies: VDD feeds the blocks alone, VDDB the bench's drivers and loads; a 20 ns ramp, first edge at 30 ns
* (the whole-macro benches: 50 and 100 ns; the figures agree within a few mV and ps: see the bench's note)
Vdd VDD 0 PWL(0 0 20n {vdd})
Vddb VDDB 0 PWL(0 0 20n {vdd})
Vs_CLK sCLK 0 PWL(0.000n 0 30.000n 0 30.100n {vdd*1} 40.000n {vdd*1} 40.100n 0 50.000n 0 50.100n {vdd*1}
+ 60.000n {vdd*1} 60.100n 0 70.000n 0 70.100n {vdd*1} 80.000n {vdd*1} 80.100n 0 90.000n 0 90.100n {vdd*1}
+ 100.000n {vdd*1} 100.100n 0)
Xb_CLK CLK sCLK VDDB 0 sg13g2_buf_2
Vs_EN sEN 0 PWL(0.000n 0 45.000n 0 45.100n {vdd*1})
Xb_EN EN sEN VDDB 0 sg13g2_buf_2
Vs_WE sWE 0 PWL(0.000n 0 85.000n 0 85.100n {vdd*1})
Xb_WE WE sWE VDDB 0 sg13g2_buf_2
Vs_D0 sD0 0 PWL(0.000n {vdd*1} 85.000n {vdd*1} 85.100n 0)
Xb_D0 D0 sD0 VDDB 0 sg13g2_buf_2
* A[3:0] = 15 throughout (row 15), D[15:1] = 0 (their registers load nothing that matters here)
Xb_A0 A0 VDDB VDDB 0 sg13g2_buf_2
Xb_A1 A1 VDDB VDDB 0 sg13g2_buf_2
Xb_A2 A2 VDDB VDDB 0 sg13g2_buf_2
Xb_A3 A3 VDDB VDDB 0 sg13g2_buf_2
Xb_DX DX 0 VDDB 0 sg13g2_buf_2
* TRIM[3:0] from {trim}, following the ramp
Vs_T0 sT0 0 PWL(0 0 20n {vdd*(floor(trim/1)-2*floor(trim/2))})
Xb_T0 T0 sT0 VDDB 0 sg13g2_buf_2
Vs_T1 sT1 0 PWL(0 0 20n {vdd*(floor(trim/2)-2*floor(trim/4))})
Xb_T1 T1 sT1 VDDB 0 sg13g2_buf_2
Vs_T2 sT2 0 PWL(0 0 20n {vdd*(floor(trim/4)-2*floor(trim/8))})
Xb_T2 T2 sT2 VDDB 0 sg13g2_buf_2
Vs_T3 sT3 0 PWL(0 0 20n {vdd*(floor(trim/8)-2*floor(trim/16))})
Xb_T3 T3 sT3 VDDB 0 sg13g2_buf_2
* the blocks, wired as in spice/sram16x16.spice (VSS is node 0)
Xpg PGB VDDP VDD 0 pgate
Xsvl CLK EN WER ENR CM PDM WSK PCW NCW NCWB NDW NDB PGB WRDY VDDP VDD 0 svlctl
* the isolation gates between the pins and ctl, as in the macro (always on; in access they pass the pins)
Xiso CLK A0 A1 A2 A3 D0 DX DX DX DX DX DX DX DX DX DX DX DX DX DX DX WE EN NCW CLKI A0I A1I A2I A3I D0I
+ DXI1 DXI2 DXI3 DXI4 DXI5 DXI6 DXI7 DXI8 DXI9 DXI10 DXI11 DXI12 DXI13 DXI14 DXI15 WEI ENI Q0 QX1 QX2 QX3 QX4 QX5 QX6 QX7 QX8 QX9 QX10 QX11 QX12 QX13 QX14 QX15 VDD 0 iso
Xctl CLKI A0I A1I A2I A3I D0I DXI1 DXI2 DXI3 DXI4 DXI5 DXI6 DXI7 DXI8 DXI9 DXI10 DXI11 DXI12 DXI13 DXI14 DXI15 WEI ENI ENR AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3
+ DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 WER PREB WLEN WEN SAE QEN RBL WRDY VDDP VDD 0 ctl
Xwsvl PCW NCW NDW NDB T0 T1 T2 T3 VW VDD 0 wsvl
Xmsvl CM PDM WSK T0 T1 T2 T3 ENR VM VDD 0 msvl
* the L-SVL on the slice's cells: its footer ties VS to VSS in access (ENR = 1), as in the array
Xlsvl ENR VS VDD 0 lsvl
Xrd AR0 AR1 AR2 AR3 WLEN NCWB VW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP 0
+ rowdec
Xcol0 BL0 BLB0 PREB WEN DR0 SAE QEN Q0 VDDP 0 VDD column
* Q0's load: a kit flip-flop's D input (held in reset: a defined power-up state) and 20 fF of wire
Xld0 ldq0 0 Q0 0 VDDB 0 sg13g2_dfrbpq_1
Cq0 Q0 0 20f
* the 15 missing columns' gate loads (a column: PREB 0.4 + 0.4 + 0.3 um pMOS; WEN 0.7 + 0.7 um nMOS;
* SAE 0.4 + 0.4 um pMOS with source at the bitline and 1.0 um nMOS tail; QEN 0.3 um pMOS, 0.5 + 1.0 um nMOS)
XlPREB VDDP PREB VDDP VDDP sg13_lv_pmos w=16.5u l=0.13u ng=15 m=1
XlWEN 0 WEN 0 0 sg13_lv_nmos w=21u l=0.13u ng=30 m=1
XlSAEp VDDP SAE VDDP VDDP sg13_lv_pmos w=12u l=0.13u ng=30 m=1
XlSAEn 0 SAE 0 0 sg13_lv_nmos w=15u l=0.13u ng=15 m=1
XlQENp VDDP QEN VDDP VDDP sg13_lv_pmos w=4.5u l=0.13u ng=15 m=1
XlQENn 0 QEN 0 0 sg13_lv_nmos w=22.5u l=0.13u ng=30 m=1
* wire loads (spice/wireload.spice's values for these nets)
Cbl0 BL0 0 5.1f
Cblb0 BLB0 0 5.1f
Cwl0 WL0 0 6.87f
Cwl1 WL1 0 6.87f
Cwl2 WL2 0 6.87f
Cwl3 WL3 0 6.87f
Cwl4 WL4 0 6.87f
Cwl5 WL5 0 6.87f
Cwl6 WL6 0 6.87f
Cwl7 WL7 0 6.87f
Cwl8 WL8 0 6.87f
Cwl9 WL9 0 6.87f
Cwl10 WL10 0 6.87f
Cwl11 WL11 0 6.87f
Cwl12 WL12 0 6.87f
Cwl13 WL13 0 6.87f
Cwl14 WL14 0 6.87f
Cwl15 WL15 0 6.87f
Crwl RWL 0 6.87f
Crbl RBL 0 5.1f
Cvm VM 0 105.42f
Cvmcells VM 0 290f
Cvw VW 0 6.6f
Cvddp VDDP 0 45f
Cclk CLK 0 15f
Cpreb PREB 0 8.76f
Cwen WEN 0 8.76f
Csae SAE 0 8.76f
Cqen QEN 0 8.76f
Cdr0 DR0 0 4.5f
Cdr1 DR1 0 4.5f
Cdr2 DR2 0 4.5f
Cdr3 DR3 0 4.5f
Cdr4 DR4 0 4.5f
Cdr5 DR5 0 4.5f
Cdr6 DR6 0 4.5f
Cdr7 DR7 0 4.5f
Cdr8 DR8 0 4.5f
Cdr9 DR9 0 4.5f
Cdr10 DR10 0 4.5f
Cdr11 DR11 0 4.5f
Cdr12 DR12 0 4.5f
Cdr13 DR13 0 4.5f
Cdr14 DR14 0 4.5f
Cdr15 DR15 0 4.5f
Car0 AR0 0 3f
Car1 AR1 0 3f
Car2 AR2 0 3f
Car3 AR3 0 3f
* row 15: its 16 cells on WL15; cell (15,0) on the real column, the other 15 on bitlines at VDD
Xc15_0 BL0 BLB0 WL15 VM VS VDD 0 bitcell
Xc15_1 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_2 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_3 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_4 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_5 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_6 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_7 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_8 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_9 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_10 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_11 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_12 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_13 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_14 VDD VDD WL15 VM VS VDD 0 bitcell
Xc15_15 VDD VDD WL15 VM VS VDD 0 bitcell
* column 0's other 15 cells (rows 0-14): the bitline's access-device load, word lines low
Xc0_0 BL0 BLB0 WL0 VM VS VDD 0 bitcell
Xc1_0 BL0 BLB0 WL1 VM VS VDD 0 bitcell
Xc2_0 BL0 BLB0 WL2 VM VS VDD 0 bitcell
Xc3_0 BL0 BLB0 WL3 VM VS VDD 0 bitcell
Xc4_0 BL0 BLB0 WL4 VM VS VDD 0 bitcell
Xc5_0 BL0 BLB0 WL5 VM VS VDD 0 bitcell
Xc6_0 BL0 BLB0 WL6 VM VS VDD 0 bitcell
Xc7_0 BL0 BLB0 WL7 VM VS VDD 0 bitcell
Xc8_0 BL0 BLB0 WL8 VM VS VDD 0 bitcell
Xc9_0 BL0 BLB0 WL9 VM VS VDD 0 bitcell
Xc10_0 BL0 BLB0 WL10 VM VS VDD 0 bitcell
Xc11_0 BL0 BLB0 WL11 VM VS VDD 0 bitcell
Xc12_0 BL0 BLB0 WL12 VM VS VDD 0 bitcell
Xc13_0 BL0 BLB0 WL13 VM VS VDD 0 bitcell
Xc14_0 BL0 BLB0 WL14 VM VS VDD 0 bitcell
* replica column, as in spice/array.spice: 2 rcells on RWL pull RBL, 14 bitcells (word line at VSS) load it
Xr0 RBL VDD RWL VM VS VDD 0 rcell
Xr1 RBL VDD RWL VM VS VDD 0 rcell
Xr2 RBL VDD 0 VM VS VDD 0 bitcell
Xr3 RBL VDD 0 VM VS VDD 0 bitcell
Xr4 RBL VDD 0 VM VS VDD 0 bitcell
Xr5 RBL VDD 0 VM VS VDD 0 bitcell
Xr6 RBL VDD 0 VM VS VDD 0 bitcell
Xr7 RBL VDD 0 VM VS VDD 0 bitcell
Xr8 RBL VDD 0 VM VS VDD 0 bitcell
Xr9 RBL VDD 0 VM VS VDD 0 bitcell
Xr10 RBL VDD 0 VM VS VDD 0 bitcell
Xr11 RBL VDD 0 VM VS VDD 0 bitcell
Xr12 RBL VDD 0 VM VS VDD 0 bitcell
Xr13 RBL VDD 0 VM VS VDD 0 bitcell
Xr14 RBL VDD 0 VM VS VDD 0 bitcell
Xr15 RBL VDD 0 VM VS VDD 0 bitcell
* power-up seeds (scripts/gen_benches.py, seeds()): 0.3 V at t = 0 on the node that is to power up high.
* svlctl's EN registers (ENR, ENP; no reset: the first clock edge sets them) are seeded too, on their slave
* node s (high: ENR = ENP = 0, the hold state the first edge sets). s carries the output stage's gates, about
* six times its own capacitance, so 2 V at t = 0 shares down to about 0.27 V within the first step, the cells'
* 0.3 V (0.3 V there became 0.045 V and decided nothing). Unseeded, most mismatch draws at sf powered up with
* ENR = 1 (read mode) and the transient stopped in the ramp (docs/notes/write-after-read-bench.md)
.ic v(xc15_0.q)=0.3 v(xc15_1.qb)=0.3 v(xc15_2.q)=0.3 v(xc15_3.qb)=0.3 v(xc15_4.q)=0.3 v(xc15_5.qb)=0.3
.ic v(xc15_6.q)=0.3 v(xc15_7.qb)=0.3 v(xc15_8.q)=0.3 v(xc15_9.qb)=0.3 v(xc15_10.q)=0.3 v(xc15_11.qb)=0.3
.ic v(xc15_12.q)=0.3 v(xc15_13.qb)=0.3 v(xc15_14.q)=0.3 v(xc15_15.qb)=0.3 v(xc0_0.qb)=0.3 v(xc1_0.q)=0.3
.ic v(xc2_0.qb)=0.3 v(xc3_0.q)=0.3 v(xc4_0.qb)=0.3 v(xc5_0.q)=0.3 v(xc6_0.qb)=0.3 v(xc7_0.q)=0.3
.ic v(xc8_0.qb)=0.3 v(xc9_0.q)=0.3 v(xc10_0.qb)=0.3 v(xc11_0.q)=0.3 v(xc12_0.qb)=0.3 v(xc13_0.q)=0.3
.ic v(xc14_0.qb)=0.3 v(xr0.qb)=0.3 v(xr1.qb)=0.3 v(xr2.qb)=0.3 v(xr3.qb)=0.3 v(xr4.qb)=0.3
.ic v(xr5.qb)=0.3 v(xr6.qb)=0.3 v(xr7.qb)=0.3 v(xr8.qb)=0.3 v(xr9.qb)=0.3 v(xr10.qb)=0.3
.ic v(xr11.qb)=0.3 v(xr12.qb)=0.3 v(xr13.qb)=0.3 v(xr14.qb)=0.3 v(xr15.qb)=0.3 v(xsvl.xenr.s)=2
.ic v(xsvl.xenp.s)=2
* edges (ns): hold 30, wake 50, read 70, write 90; end 104
.save v(CLK) v(VDD) v(Q0) v(WLEN) v(VW) v(WL15) v(VM) v(xc15_0.q) v(xc15_0.qb) v(BL0) v(BLB0) v(WRDY) v(PCW)
+ v(SAE) v(WEN) v(VDDP) v(ENR)
.control
* uic: every node at 0 V at t = 0 (all rails at 0) but the seeds
tran 200p 104.0n uic
let tlast = time[length(time) - 1]
meas tran vdd_now FIND v(VDD) AT=70.0n
let vh = vdd_now / 2
meas tran q_rd FIND v(Q0) AT=89.5n
meas tran q_end FIND v(xc15_0.q) AT=103.5n
meas tran qb_end FIND v(xc15_0.qb) AT=103.5n
meas tran vw_rd FIND v(VW) AT=90.0n
meas tran t_wlen WHEN v(WLEN)=$&vh RISE=1 FROM=90.0n
meas tran vw_wlen FIND v(VW) AT=$&t_wlen
meas tran wl_peak MAX v(WL15) FROM=90.0n TO=104.0n
meas tran t_wlup WHEN v(WL15)=$&vh RISE=1 FROM=90.0n
let wl_half = wl_peak / 2
meas tran t_wldn WHEN v(WL15)=$&wl_half FALL=1 FROM=90.0n
if tlast < 104.0e-9 - 1e-12
  echo "write_after_read: the transient stopped at $&tlast s; no figure"
else
if q_rd < vh
  echo "write_after_read: the read before the write gave Q0 = $&q_rd, not the cell's 1; no figure"
else
  let flips = 0
  if q_end > qb_end
    let flips = 1
  end
  echo "flips = $&flips"
  echo "vw_rd_v = $&vw_rd"
  echo "vw_wlen_v = $&vw_wlen"
  echo "wl_peak_v = $&wl_peak"
  let deficit = 1000 * (vdd_now - wl_peak)
  echo "wl_deficit_mv = $&deficit"
  if flips = 0
    meas tran t_x WHEN v(xc15_0.q)=v(xc15_0.qb) CROSS=1 FROM=90.0n
    let t_flip = 1e9 * (t_x - t_wlup)
    let slack = 1e9 * (t_wldn - t_x)
    meas tran wl_x FIND v(WL15) AT=$&t_x
    meas tran vw_x FIND v(VW) AT=$&t_x
    echo "t_flip_ns = $&t_flip"
    echo "wl_at_flip_v = $&wl_x"
    echo "vw_at_flip_v = $&vw_x"
    echo "write_slack_ns = $&slack"
  end
end
end
.endc
.end
