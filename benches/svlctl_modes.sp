svlctl_modes: svlctl alone with its loads through a mode sequence from power-up (revision 2: idle = read levels)
* Cycles (CLK rise k at 150 ns + 20 ns k, 50 MHz, CLK high 10 ns): 0 power-up clock (EN = 0: hold), 1 wake, 2 write,
* 3 read, 4 read, 5 write, 6 hold, 7 wake, 8 read, 9 hold (from a read); then CLK low 2 us and high 2 us in hold,
* where the hold leakage is taken. VDD ramps 0 -> vdd in 100 ns with EN = 0 before edge 0.
* Pins are driven by kit buffers (sg13g2_buf_4) from their own supply. WER comes from ctl on VDDP: here its buffer
* runs from a bench VDDP that is off while ENR = 0 (so WER floats in hold, as in the macro), and it changes in the
* CLK low phase, 5 ns before the edge (ctl's WE latch is open while CLK is low); it is high at the hold edge 6.
* svlctl senses VDDP (the wake waits for it) from the bench header xpg below.
* Loads: each net's gates and wire as capacitors: the earlier estimates of the gates, or where larger the built
* blocks' gate area (build/*.spice) at 10 fF/um2 plus the net's wire from spice/wireload.spice:
*   CM 40 fF (pSm and the hold path, 1.0 um2 + 12.6 fF of wire: 23 fF), PDM 40 (pSmd 1.6 um2 + 12.6: 28 fF), WSK 100
*   (the write sink, base leg and switches 3.0 um2 + 12.6: 43 fF), PCW 103.5 (pSw 9.6 um2 + 7.5), NCW 55.5 (the W-SVL's
*   1.2 um2 and the isolation gates' 2.1 um2 + 22.5), NDW 30 (nSwd 0.5 um2 + 7.5: 13 fF), NDB 107.5 (the bias 10 um2 +
*   7.5), ENR 42.5 (the L-SVL's footer 2.6 um2, M-SVL and ctl + 14.1), WRDY 15 (ctl's gate 0.1 um2 + 7.5), WER 7.5 of
*   wire (the buffer below stands for ctl's driver), PGB the pgate header itself + 4.5; NCWB: the 17 WL/RWL clamps
*   of rowdec as kit nMOS 0.15/0.13 (their gate tunnelling in hold is svlctl's current) and 20 fF of wire (13.4 in
*   spice/wireload.spice). With 52.6 fF on PDM (40 + 12.6) svlctl's PDM pulse no longer reached VDD/2 at any corner
*   (docs/notes/bench-conditions-macro.md).

xdut clk en wer enr cm pdm wsk pcw ncw ncwb ndw ndb pgb wrdy vddpx vdut 0 svlctl
vdut vdut 0 pwl(0 0 100n {vdd})
vbuf vbuf 0 pwl(0 0 100n {vdd})
vddp vddpb 0 pwl(0 0 172n 0 173n {vdd} 272n {vdd} 273n 0 292n 0 293n {vdd} 332n {vdd} 333n 0)

xbclk clk clks vbuf 0 sg13g2_buf_4
xben en ens vbuf 0 sg13g2_buf_4
xbwe wer wers vddpb 0 sg13g2_buf_4
vclk clks 0 pwl(0 0 150n 0 150.05n {vdd} 160n {vdd} 160.05n 0 170n 0 170.05n {vdd} 180n {vdd} 180.05n 0 190n 0
+ 190.05n {vdd} 200n {vdd} 200.05n 0 210n 0 210.05n {vdd} 220n {vdd} 220.05n 0 230n 0 230.05n {vdd} 240n {vdd}
+ 240.05n 0 250n 0 250.05n {vdd} 260n {vdd} 260.05n 0 270n 0 270.05n {vdd} 280n {vdd} 280.05n 0 290n 0
+ 290.05n {vdd} 300n {vdd} 300.05n 0 310n 0 310.05n {vdd} 320n {vdd} 320.05n 0 330n 0 330.05n {vdd} 340n {vdd}
+ 340.05n 0 2330n 0 2330.05n {vdd})
ven ens 0 pwl(0 0 165n 0 165.1n {vdd} 265n {vdd} 265.1n 0 285n 0 285.1n {vdd} 325n {vdd} 325.1n 0)
vwe wers 0 pwl(0 0 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0 245n 0 245.1n {vdd} 275n {vdd} 275.1n 0)

ccm cm 0 40f
cpdm pdm 0 40f
cpcw pcw 0 103.5f
cncw ncw 0 55.5f
cndw ndw 0 30f
cndb ndb 0 107.5f
cwsk wsk 0 100f
cncwb ncwb 0 20f
xcl0 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl1 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl2 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl3 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl4 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl5 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl6 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl7 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl8 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl9 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl10 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl11 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl12 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl13 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl14 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl15 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xcl16 0 ncwb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* PGB drives the real periphery header (pgate, its own supply source so that svlctl's current stays apart); VDDP
* carries its decoupling only: t_vddp90 is CLK rise to VDDP at 90 % on a wake edge
xpg pgb vddpx vpg 0 pgate
vpg vpg 0 pwl(0 0 100n {vdd})
* the periphery's average current (0.1 mA at 50 MHz, estimate) as a resistor, so VDDP falls in hold
rper vddpx 0 12k
cenr enr 0 42.5f
cwrdy wrdy 0 15f
cwer wer 0 7.5f
cpgb pgb 0 4.5f

.option reltol=1e-4 method=gear
.save v(vddpx) v(vbuf) v(clk) v(en) v(wer) v(enr) v(cm) v(pdm) v(wsk) v(pcw) v(ncw) v(ncwb) v(ndw) v(ndb) v(pgb) v(wrdy) i(vdut)
* tmax 1 ns (ngspice takes tstep, 0.1 ns, as the cap when none is given): the 4 us of hold at the end took 40,000
* capped steps; the edges keep their short steps (each source corner is a breakpoint). Against the 0.1 ns cap at tt:
* every printed level within 19 uV, 13 CPU-s against 68 (docs/notes/ci-time-revision2.md)
.tran 0.1n 4330n 0 1n
.control
run
meas tran vsup find v(vbuf) at=120n
let hv = 0.5*vsup
* write entry: cycle 2 (write right after the wake: ENP rises at this edge) and cycle 5 (write after a read)
meas tran t_wrdy2_s trig v(clk) val=hv rise=1 td=189n targ v(wrdy) val=hv rise=1 td=189n
meas tran t_wrdy5_s trig v(clk) val=hv rise=1 td=249n targ v(wrdy) val=hv rise=1 td=249n
meas tran t_pcw_write_s trig v(clk) val=hv rise=1 td=249n targ v(pcw) val=hv fall=1 td=249n
meas tran t_wsk_on_s trig v(clk) val=hv rise=1 td=249n targ v(wsk) val=hv rise=1 td=249n
meas tran t_cm_write_s trig v(clk) val=hv rise=1 td=249n targ v(cm) val=hv rise=1 td=249n
meas tran pdm_w_s trig v(pdm) val=hv fall=1 td=249n targ v(pdm) val=hv rise=1 td=249n
* the restore at the CLK fall after write 5 (260 ns): WRDY off, then WSK off, pSm on (CM = 0), the NDW pulse
meas tran t_wrdy_off_s trig v(clk) val=hv fall=1 td=259n targ v(wrdy) val=hv fall=1 td=259n
meas tran t_wsk_off_s trig v(clk) val=hv fall=1 td=259n targ v(wsk) val=hv fall=1 td=259n
meas tran t_cm_restore_s trig v(clk) val=hv fall=1 td=259n targ v(cm) val=hv fall=1 td=259n
meas tran t_ndw_s trig v(clk) val=hv fall=1 td=259n targ v(ndw) val=hv rise=1 td=259n
meas tran ndw_w_s trig v(ndw) val=hv rise=1 td=259n targ v(ndw) val=hv fall=1 td=259n
* hold entries 6 (after a write, WER high at the edge) and 9 (after a read)
meas tran ndw_w6_s trig v(ndw) val=hv rise=1 td=269n targ v(ndw) val=hv fall=1 td=269n
meas tran ndw_w9_s trig v(ndw) val=hv rise=1 td=329n targ v(ndw) val=hv fall=1 td=329n
meas tran pdm_w9_s trig v(pdm) val=hv fall=1 td=329n targ v(pdm) val=hv rise=1 td=329n
* wake edges 1 and 7: CLK to PGB 50 %, PGB 90 % to 10 %, VDDP 90 %
meas tran t_pgb1_s trig v(clk) val=hv rise=1 td=169n targ v(pgb) val=hv fall=1 td=169n
meas tran t_pgb7_s trig v(clk) val=hv rise=1 td=289n targ v(pgb) val=hv fall=1 td=289n
meas tran vddp_at_wake find v(vddpx) at=170n
meas tran t_vddp1_s trig v(clk) val=hv rise=1 td=169n targ v(vddpx) val=0.9*vsup rise=1 td=169n
meas tran t_vddp7_s trig v(clk) val=hv rise=1 td=289n targ v(vddpx) val=0.9*vsup rise=1 td=289n
meas tran pgb_tf7_s trig v(pgb) val=0.9*vsup fall=1 td=289n targ v(pgb) val=0.1*vsup fall=1 td=289n
* WRDY and WSK in hold and wake cycles (power-up and wake 100-190 ns, hold edge 6 and wake 7 270-310 ns, hold 9 on)
meas tran wrdy_max_a max v(wrdy) from=100n to=190n
meas tran wrdy_max_b max v(wrdy) from=270n to=310n
meas tran wrdy_max_c max v(wrdy) from=330n to=4330n
meas tran wsk_max_a max v(wsk) from=100n to=190n
meas tran wsk_max_b max v(wsk) from=270n to=310n
meas tran wsk_max_c max v(wsk) from=330n to=4330n
* and in the read cycles 3, 4 (after a write's restore) and 8: no write step
meas tran wrdy_rd_a max v(wrdy) from=210.9n to=250n
meas tran wsk_rd_a max v(wsk) from=210.9n to=250n
meas tran wrdy_rd_b max v(wrdy) from=310n to=330n
meas tran wsk_rd_b max v(wsk) from=310n to=330n
meas tran ilk_clk0 avg i(vdut) from=2130n to=2330n
meas tran ilk_clk1 avg i(vdut) from=4130n to=4330n
let t_wrdy_ns = t_wrdy5_s*1e9
let t_wrdy2_ns = t_wrdy2_s*1e9
let t_pcw_write_ns = t_pcw_write_s*1e9
let t_wsk_on_ns = t_wsk_on_s*1e9
let t_cm_write_ns = t_cm_write_s*1e9
let pdm_w_ns = pdm_w_s*1e9
let pdm_w9_ns = pdm_w9_s*1e9
let t_wrdy_off_ns = t_wrdy_off_s*1e9
let t_wsk_off_ns = t_wsk_off_s*1e9
let t_cm_restore_ns = t_cm_restore_s*1e9
let t_ndw_ns = t_ndw_s*1e9
let ndw_w_ns = ndw_w_s*1e9
let ndw_w6_ns = ndw_w6_s*1e9
let ndw_w9_ns = ndw_w9_s*1e9
let t_pgb_wake_ns = t_pgb1_s*1e9
let t_pgb_wake7_ns = t_pgb7_s*1e9
let pgb_fall_ns = pgb_tf7_s*1e9
let t_vddp90_ns = t_vddp1_s*1e9
let t_vddp90_7_ns = t_vddp7_s*1e9
let wrdy_in_hold = vecmax(wrdy_max_a)
if wrdy_max_b > wrdy_in_hold
  let wrdy_in_hold = wrdy_max_b
end
if wrdy_max_c > wrdy_in_hold
  let wrdy_in_hold = wrdy_max_c
end
if wsk_max_a > wrdy_in_hold
  let wrdy_in_hold = wsk_max_a
end
if wsk_max_b > wrdy_in_hold
  let wrdy_in_hold = wsk_max_b
end
if wsk_max_c > wrdy_in_hold
  let wrdy_in_hold = wsk_max_c
end
let wrdy_in_read = vecmax(wrdy_rd_a)
if wsk_rd_a > wrdy_in_read
  let wrdy_in_read = wsk_rd_a
end
if wrdy_rd_b > wrdy_in_read
  let wrdy_in_read = wrdy_rd_b
end
if wsk_rd_b > wrdy_in_read
  let wrdy_in_read = wsk_rd_b
end
let hold_leak_clk0_na = -ilk_clk0*1e9
let hold_leak_clk1_na = -ilk_clk1*1e9
print t_wrdy_ns t_wrdy2_ns t_pcw_write_ns t_wsk_on_ns t_cm_write_ns pdm_w_ns pdm_w9_ns
print t_wrdy_off_ns t_wsk_off_ns t_cm_restore_ns t_ndw_ns ndw_w_ns ndw_w6_ns ndw_w9_ns
print t_pgb_wake_ns t_pgb_wake7_ns pgb_fall_ns t_vddp90_ns t_vddp90_7_ns vddp_at_wake
print wrdy_in_hold wrdy_in_read hold_leak_clk0_na hold_leak_clk1_na
* output levels per cycle, 6 ns after each CLK rise (in the high phase, after the pulses)
let k = 0
while k < 10
  let ts = 156e-9 + k*20e-9
  meas tran enr_c$&k find v(enr) at=$&ts
  meas tran cm_c$&k find v(cm) at=$&ts
  meas tran pdm_c$&k find v(pdm) at=$&ts
  meas tran wsk_c$&k find v(wsk) at=$&ts
  meas tran pcw_c$&k find v(pcw) at=$&ts
  meas tran ncw_c$&k find v(ncw) at=$&ts
  meas tran ncwb_c$&k find v(ncwb) at=$&ts
  meas tran ndw_c$&k find v(ndw) at=$&ts
  meas tran ndb_c$&k find v(ndb) at=$&ts
  meas tran pgb_c$&k find v(pgb) at=$&ts
  meas tran wrdy_c$&k find v(wrdy) at=$&ts
  let k = k + 1
end
.endc
.end
