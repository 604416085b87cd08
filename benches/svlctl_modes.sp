svlctl_modes: svlctl alone with its loads through a mode sequence from power-up
* Cycles (CLK rise k at 150 ns + 20 ns k, 50 MHz, CLK high 10 ns): 0 power-up clock (EN = 0: hold), 1 wake, 2 write,
* 3 read, 4 read, 5 write, 6 hold, 7 wake, 8 read, 9 hold (from a read); then CLK low 2 us and high 2 us in hold,
* where the hold leakage is taken. VDD ramps 0 -> vdd in 100 ns with EN = 0 before edge 0.
* Pins are driven by kit buffers (sg13g2_buf_4) from their own supply. WER comes from ctl on VDDP: here its buffer
* runs from a bench VDDP that is off while ENR = 0 (so WER floats in hold, as in the macro), and it changes 0.4 ns
* after the CLK edge (ctl_seq gives t_clk_to_wer_ns = 0.36 at ss with its fast WE register: rounded up).
* svlctl senses VDDP (the wake waits for it) from the bench header xpg below.
* Loads are the SVL gates and wires as capacitors (estimates): CM 40 fF (pSm), PDM 20 fF (pSmd), PCW 30 fF (pSw),
* NCW 50 fF (nSw legs and hold switch), NDW 30 fF (nSwd), NDB 10 fF (bleed), PGB the pgate header itself, ENR 20 fF, RDY 15 fF.

xdut clk en wer enr cm pdm pcw ncw ndw ndb pgb rdy vddpx vdut 0 svlctl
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
vwe wers 0 pwl(0 0 190.4n 0 190.5n {vdd} 210.4n {vdd} 210.5n 0 250.4n 0 250.5n {vdd} 270.4n {vdd} 270.5n 0)

ccm cm 0 40f
cpdm pdm 0 20f
cpcw pcw 0 30f
cncw ncw 0 50f
cndw ndw 0 30f
cndb ndb 0 10f
* PGB drives the real periphery header (pgate, its own supply source so that svlctl's current stays apart); VDDP
* carries its decoupling only: t_vddp90 is CLK rise to VDDP at 90 % on a wake edge
xpg pgb vddpx vpg 0 pgate
vpg vpg 0 pwl(0 0 100n {vdd})
* the periphery's average current (0.1 mA at 50 MHz, estimate) as a resistor, so VDDP falls in hold
rper vddpx 0 12k
cenr enr 0 20f
crdy rdy 0 15f

.option reltol=1e-4 method=gear
.save v(vddpx) v(vbuf) v(clk) v(en) v(wer) v(enr) v(cm) v(pdm) v(pcw) v(ncw) v(ndw) v(ndb) v(pgb) v(rdy) i(vdut)
.tran 0.1n 4330n
.control
run
meas tran vsup find v(vbuf) at=120n
let hv = 0.5*vsup
* timing in the read-entry cycle 3 (after a write), the write-entry cycle 5 (after a read), the hold entries 6 and 9
meas tran t_rdy_s trig v(clk) val=hv rise=1 td=209n targ v(rdy) val=hv rise=1 td=209n
meas tran t_cm_read_s trig v(clk) val=hv rise=1 td=209n targ v(cm) val=hv fall=1 td=209n
meas tran t_pcw_write_s trig v(clk) val=hv rise=1 td=249n targ v(pcw) val=hv fall=1 td=249n
meas tran pdm_w_s trig v(pdm) val=hv fall=1 td=249n targ v(pdm) val=hv rise=1 td=249n
meas tran pdm_w9_s trig v(pdm) val=hv fall=1 td=329n targ v(pdm) val=hv rise=1 td=329n
meas tran ndw_w_s trig v(ndw) val=hv rise=1 td=209n targ v(ndw) val=hv fall=1 td=209n
meas tran ndw_w8_s trig v(ndw) val=hv rise=1 td=309n targ v(ndw) val=hv fall=1 td=309n
meas tran ndw_w6_s trig v(ndw) val=hv rise=1 td=269n targ v(ndw) val=hv fall=1 td=269n
meas tran ndw_w9_s trig v(ndw) val=hv rise=1 td=329n targ v(ndw) val=hv fall=1 td=329n
meas tran ndw_end_to_rdy_s trig v(ndw) val=hv fall=1 td=209n targ v(rdy) val=hv rise=1 td=209n
* read after wake (cycle 8): ENP rises at this edge, so ENP's clock-to-Q is in the path
meas tran t_rdy8_s trig v(clk) val=hv rise=1 td=309n targ v(rdy) val=hv rise=1 td=309n
meas tran t_cm_read8_s trig v(clk) val=hv rise=1 td=309n targ v(cm) val=hv fall=1 td=309n
meas tran t_ndw_end_s trig v(clk) val=hv rise=1 td=209n targ v(ndw) val=hv fall=1 td=209n
meas tran t_ndw_end8_s trig v(clk) val=hv rise=1 td=309n targ v(ndw) val=hv fall=1 td=309n
* wake edges 1 and 7: CLK to PGB 50 %, PGB 90 % to 10 %
meas tran t_pgb1_s trig v(clk) val=hv rise=1 td=169n targ v(pgb) val=hv fall=1 td=169n
meas tran t_pgb7_s trig v(clk) val=hv rise=1 td=289n targ v(pgb) val=hv fall=1 td=289n
meas tran vddp_at_wake find v(vddpx) at=170n
meas tran t_vddp1_s trig v(clk) val=hv rise=1 td=169n targ v(vddpx) val=0.9*vsup rise=1 td=169n
meas tran t_vddp7_s trig v(clk) val=hv rise=1 td=289n targ v(vddpx) val=0.9*vsup rise=1 td=289n
meas tran pgb_tf7_s trig v(pgb) val=0.9*vsup fall=1 td=289n targ v(pgb) val=0.1*vsup fall=1 td=289n
meas tran rdy_max_a max v(rdy) from=100n to=190n
meas tran rdy_max_b max v(rdy) from=270n to=310n
meas tran rdy_max_c max v(rdy) from=330n to=4330n
meas tran ilk_clk0 avg i(vdut) from=2130n to=2330n
meas tran ilk_clk1 avg i(vdut) from=4130n to=4330n
let t_rdy_ns = t_rdy_s*1e9
let t_cm_read_ns = t_cm_read_s*1e9
let t_pcw_write_ns = t_pcw_write_s*1e9
let pdm_w_ns = pdm_w_s*1e9
let pdm_w9_ns = pdm_w9_s*1e9
let ndw_w_ns = ndw_w_s*1e9
let ndw_w8_ns = ndw_w8_s*1e9
let ndw_w6_ns = ndw_w6_s*1e9
let ndw_w9_ns = ndw_w9_s*1e9
let ndw_end_to_rdy_ns = ndw_end_to_rdy_s*1e9
let t_rdy8_ns = t_rdy8_s*1e9
let t_cm_read8_ns = t_cm_read8_s*1e9
let t_ndw_end_ns = t_ndw_end_s*1e9
let t_ndw_end8_ns = t_ndw_end8_s*1e9
let rdy_after_cm_ns = (t_rdy_s - t_cm_read_s)*1e9
let rdy_after_cm8_ns = (t_rdy8_s - t_cm_read8_s)*1e9
let t_pgb_wake_ns = t_pgb1_s*1e9
let t_pgb_wake7_ns = t_pgb7_s*1e9
let pgb_fall_ns = pgb_tf7_s*1e9
let t_vddp90_ns = t_vddp1_s*1e9
let t_vddp90_7_ns = t_vddp7_s*1e9
let rdy_in_hold = vecmax(rdy_max_a)
if rdy_max_b > rdy_in_hold
  let rdy_in_hold = rdy_max_b
end
if rdy_max_c > rdy_in_hold
  let rdy_in_hold = rdy_max_c
end
let hold_leak_clk0_na = -ilk_clk0*1e9
let hold_leak_clk1_na = -ilk_clk1*1e9
print t_rdy_ns t_cm_read_ns t_pcw_write_ns pdm_w_ns pdm_w9_ns ndw_w_ns ndw_w8_ns ndw_w6_ns ndw_w9_ns ndw_end_to_rdy_ns
print t_rdy8_ns t_cm_read8_ns t_ndw_end_ns t_ndw_end8_ns rdy_after_cm_ns rdy_after_cm8_ns t_pgb_wake_ns t_pgb_wake7_ns pgb_fall_ns t_vddp90_ns t_vddp90_7_ns vddp_at_wake
print rdy_in_hold hold_leak_clk0_na hold_leak_clk1_na
* output levels per cycle, 6 ns after each CLK rise (in the high phase, after the pulses)
let k = 0
while k < 10
  let ts = 156e-9 + k*20e-9
  meas tran enr_c$&k find v(enr) at=$&ts
  meas tran cm_c$&k find v(cm) at=$&ts
  meas tran pdm_c$&k find v(pdm) at=$&ts
  meas tran pcw_c$&k find v(pcw) at=$&ts
  meas tran ncw_c$&k find v(ncw) at=$&ts
  meas tran ndw_c$&k find v(ndw) at=$&ts
  meas tran ndb_c$&k find v(ndb) at=$&ts
  meas tran pgb_c$&k find v(pgb) at=$&ts
  meas tran rdy_c$&k find v(rdy) at=$&ts
  let k = k + 1
end
.endc
.end
