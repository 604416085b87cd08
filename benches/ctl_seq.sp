ctl_seq: ctl alone with its loads: write, read, write, read, a hold edge and a wake-like edge
* CLK rise k at 20 ns + 20 ns k (50 MHz, high 10 ns). Cycle 0 write (A = 0101, D even bits 1, odd 0), 1 read (A = 1010),
* 2 write (A = 0101, D even 0, odd 1), 3 read, 4 a hold edge (EN = 0; ENR falls 0.3 ns after it, as svlctl's register),
* 5 a wake-like edge (EN = 1, ENR rises 0.3 ns after it), 6 a read. Pins through kit buffers (sg13g2_buf_4) on VDDP.
* WRDY stands for svlctl's: it rises 1.0 ns after CLK in the write cycles and falls with CLK.
* VDDP is a bench supply ramped to {vdd} in 5 ns (start from 0, uic); VDD (the RBL precharge's n-well) is steady.
* RBL: 25 fF (17 replica cells and wire, estimate) and a bench nMOS sink gated by WLEN standing for the replica
* cells under RWL (0.5/0.13: RBL falls through VDDP/2 about 1 ns after WLEN at tt).
* Loads (estimates): PREB, WEN, SAE, QEN 110 fF (16 columns x 5 fF + 30 fF wire); WLEN 37 fF (the 17 row gates,
* 2.65 um2 of gate, and 8.9 fF of wire, spice/wireload.spice); AR 10 fF; DR 5 fF; WER 20 fF (svlctl's gate and
* 7.5 fF of wire). The inputs from svlctl carry their wire (spice/wireload.spice) on their bench drivers: WRDY
* 7.5 fF; ENR 14.1 fF and the L-SVL's and M-SVL's gates (2.8 um2, 28 fF), so that their edges into ctl are the macro's.
* Prints the stage times of the read in cycle 1 and the write in cycle 2, the latched levels (AR0 and WER in the high
* phases of cycles 0 and 1, DR0 per cycle), and the guards: SAE in a write, WEN in a read, WLEN at the hold and
* wake-like edges (wlen_hold_max, wlen_wake_max and the larger, wlen_hold_wake_max: 0 expected; review G2).

xdut clk a0 a1 a2 a3 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 we en enr
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wer preb wlen wen sae qen rbl wrdy vddp vdd 0 ctl
vddp vddp 0 pwl(0 0 5n {vdd})
vdd vdd 0 {vdd}
vbuf vbuf 0 pwl(0 0 5n {vdd})

xbclk clk clks vbuf 0 sg13g2_buf_4
xbwrdy wrdy wrdys vbuf 0 sg13g2_buf_4
xbwe we wes vbuf 0 sg13g2_buf_4
xben en ens vbuf 0 sg13g2_buf_4
xbenr enr enrs vbuf 0 sg13g2_buf_4
xba0 a0 as vbuf 0 sg13g2_buf_4
xba1 a1 asb vbuf 0 sg13g2_buf_4
xba2 a2 as vbuf 0 sg13g2_buf_4
xba3 a3 asb vbuf 0 sg13g2_buf_4
xbd0 d0 ds vbuf 0 sg13g2_buf_4
xbd1 d1 dsb vbuf 0 sg13g2_buf_4
vclk clks 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
vwrdy wrdys 0 pwl(0 0 21n 0 21.05n {vdd} 30n {vdd} 30.05n 0 61n 0 61.05n {vdd} 70n {vdd} 70.05n 0)
* inputs change at 31 ns, 51 ns, ...: 1 ns after the CLK fall
vwe wes 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0)
ven ens 0 pwl(0 {vdd} 91n {vdd} 91.1n 0 111n 0 111.1n {vdd})
venr enrs 0 pwl(0 {vdd} 100.3n {vdd} 100.35n 0 120.3n 0 120.35n {vdd})
* address: cycles 0, 2 A = 0101 (as = 1); cycles 1, 3 A = 1010
vas as 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0)
vasb asb 0 pwl(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0 71n 0 71.1n {vdd})
* data: cycle 0 even bits 1; cycle 2 even bits 0; D moves in the read cycles too (DR must not)
vds ds 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n 0 71n 0 71.1n {vdd})
vdsb dsb 0 pwl(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n {vdd} 71n {vdd} 71.1n 0)

* replica bitline
crbl rbl 0 25f
xsink rbl wlen 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

cpreb preb 0 110f
cwen wen 0 110f
csae sae 0 110f
cqen qen 0 110f
cwlen wlen 0 37f
cwer wer 0 20f
* svlctl's outputs into ctl: their wire (and ENR's other gates)
cwrdy wrdy 0 7.5f
cenr enr 0 42.5f
car0 ar0 0 10f
car1 ar1 0 10f
car2 ar2 0 10f
car3 ar3 0 10f
cdr0 dr0 0 5f
cdr1 dr1 0 5f
cdr2 dr2 0 5f
cdr3 dr3 0 5f
cdr4 dr4 0 5f
cdr5 dr5 0 5f
cdr6 dr6 0 5f
cdr7 dr7 0 5f
cdr8 dr8 0 5f
cdr9 dr9 0 5f
cdr10 dr10 0 5f
cdr11 dr11 0 5f
cdr12 dr12 0 5f
cdr13 dr13 0 5f
cdr14 dr14 0 5f
cdr15 dr15 0 5f

.option reltol=1e-4 method=gear
.save v(vddp) v(clk) v(wrdy) v(wer) v(preb) v(wlen) v(wen) v(sae) v(qen) v(rbl) v(ar0) v(ar1) v(dr0) v(dr1) i(vddp)
+ v(en) v(enr)
* tmax 100 ps (the cap was tstep, 20 ps): against it at tt every time within 10 ps (1.3 %) and every guard level
* within 0.17 mV, 34 CPU-s against 69 (docs/notes/ci-time-revision2.md)
.tran 20p 140n 0 100p uic
.control
run
meas tran vsup find v(vddp) at=10n
let hv = 0.5*vsup
* read cycle 1 (CLK rise 40 ns)
meas tran t_clk_to_wlen_s trig v(clk) val=hv rise=1 td=39n targ v(wlen) val=hv rise=1 td=39n
meas tran t_clk_to_preb_s trig v(clk) val=hv rise=1 td=39n targ v(preb) val=hv rise=1 td=39n
meas tran t_clk_to_sae_s trig v(clk) val=hv rise=1 td=39n targ v(sae) val=hv rise=1 td=39n
meas tran t_rbl_to_sae_s trig v(rbl) val=hv fall=1 td=39n targ v(sae) val=hv rise=1 td=39n
meas tran t_sae_to_wlen_fall_s trig v(sae) val=hv rise=1 td=39n targ v(wlen) val=hv fall=1 td=39n
meas tran t_sae_to_qen_s trig v(sae) val=hv rise=1 td=39n targ v(qen) val=hv rise=1 td=39n
meas tran t_clkfall_to_sae_fall_s trig v(clk) val=hv fall=1 td=39n targ v(sae) val=hv fall=1 td=39n
meas tran t_clkfall_to_preb_fall_s trig v(clk) val=hv fall=1 td=39n targ v(preb) val=hv fall=1 td=39n
meas tran rbl_restored find v(rbl) at=59n
* write cycle 2 (CLK rise 60 ns)
meas tran t_clk_to_dr_s trig v(clk) val=hv rise=1 td=59n targ v(dr0) val=hv fall=1 td=59n
meas tran t_wrdy_to_wen_s trig v(wrdy) val=hv rise=1 td=59n targ v(wen) val=hv rise=1 td=59n
meas tran t_wrdy_to_wlen_s trig v(wrdy) val=hv rise=1 td=59n targ v(wlen) val=hv rise=1 td=59n
meas tran t_clkfall_to_wlen_fall_w_s trig v(clk) val=hv fall=1 td=59n targ v(wlen) val=hv fall=1 td=59n
meas tran t_wlenfall_to_preb_fall_s trig v(wlen) val=hv fall=1 td=69n targ v(preb) val=hv fall=1 td=69n
* levels and guards
meas tran dr0_c0 find v(dr0) at=35n
meas tran dr0_c1 find v(dr0) at=55n
meas tran dr0_c2 find v(dr0) at=75n
meas tran dr0_c3 find v(dr0) at=95n
meas tran dr1_c1 find v(dr1) at=55n
meas tran ar0_c0 find v(ar0) at=25n
meas tran ar0_c1 find v(ar0) at=45n
meas tran wer_c0 find v(wer) at=25n
meas tran wer_c1 find v(wer) at=45n
meas tran sae_max_write_a max v(sae) from=20n to=40n
meas tran sae_max_write_b max v(sae) from=60n to=80n
meas tran wen_max_read_a max v(wen) from=40n to=60n
meas tran wen_max_read_b max v(wen) from=80n to=100n
meas tran qen_max_write max v(qen) from=60n to=80n
meas tran wlen_hold_max max v(wlen) from=100n to=120n
meas tran wlen_wake_max max v(wlen) from=120n to=140n
meas tran sae_hold_wake_max max v(sae) from=100n to=140n
meas tran preb_wake_max max v(preb) from=120n to=140n
meas tran iavg avg i(vddp) from=20n to=100n
let t_clk_to_wlen_ns = t_clk_to_wlen_s*1e9
let t_clk_to_preb_ns = t_clk_to_preb_s*1e9
let t_clk_to_sae_ns = t_clk_to_sae_s*1e9
let t_rbl_to_sae_ns = t_rbl_to_sae_s*1e9
let t_sae_to_wlen_fall_ns = t_sae_to_wlen_fall_s*1e9
let t_sae_to_qen_ns = t_sae_to_qen_s*1e9
let t_clkfall_to_sae_fall_ns = t_clkfall_to_sae_fall_s*1e9
let t_clkfall_to_preb_fall_ns = t_clkfall_to_preb_fall_s*1e9
let t_clk_to_dr_ns = t_clk_to_dr_s*1e9
let t_wrdy_to_wen_ns = t_wrdy_to_wen_s*1e9
let t_wrdy_to_wlen_ns = t_wrdy_to_wlen_s*1e9
let t_clkfall_to_wlen_fall_w_ns = t_clkfall_to_wlen_fall_w_s*1e9
let t_wlen_fall_to_preb_fall_ns = t_wlenfall_to_preb_fall_s*1e9
let sae_in_write = sae_max_write_a
if sae_max_write_b > sae_in_write
  let sae_in_write = sae_max_write_b
end
let wen_in_read = wen_max_read_a
if wen_max_read_b > wen_in_read
  let wen_in_read = wen_max_read_b
end
let wlen_hold_wake_max = wlen_hold_max
if wlen_wake_max > wlen_hold_wake_max
  let wlen_hold_wake_max = wlen_wake_max
end
let e_cycle_pj = -iavg*vsup*20e-9*1e12
print t_clk_to_wlen_ns t_clk_to_preb_ns t_clk_to_sae_ns t_rbl_to_sae_ns t_sae_to_wlen_fall_ns t_sae_to_qen_ns
print t_clkfall_to_sae_fall_ns t_clkfall_to_preb_fall_ns rbl_restored
print t_clk_to_dr_ns t_wrdy_to_wen_ns t_wrdy_to_wlen_ns t_clkfall_to_wlen_fall_w_ns t_wlen_fall_to_preb_fall_ns
print dr0_c0 dr0_c1 dr0_c2 dr0_c3 dr1_c1 ar0_c0 ar0_c1 wer_c0 wer_c1 sae_in_write wen_in_read qen_max_write
print wlen_hold_max wlen_wake_max wlen_hold_wake_max sae_hold_wake_max preb_wake_max e_cycle_pj
.endc
.end
