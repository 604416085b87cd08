ctl_seq: ctl alone with its loads, a write, a read, a write and a read
* CLK rise k at 20 ns + 20 ns k (50 MHz, high 10 ns). Cycle 0 write (A = 0101, D even bits 1, odd 0), 1 read (A = 1010),
* 2 write (A = 0101, D even 0, odd 1), 3 read. Pins through kit buffers (sg13g2_buf_4). RDY stands for svlctl's: its
* buffer input rises 1.0 ns after CLK rises and falls with CLK. VDDP is a bench supply ramped to {vdd} in 5 ns (start from 0, uic).
* RBL: 25 fF (17 replica cells and wire, estimate) and a bench nMOS sink gated by WLEN standing for the replica
* cells under RWL (0.5/0.13: RBL falls through VDDP/2 about 1 ns after WLEN at tt).
* Loads (estimates): PREB, WEN, SAE, QEN 110 fF (16 columns x 5 fF + 30 fF wire); WLEN 20 fF; AR 10 fF; DR 5 fF; WER 20 fF.

xdut clk a0 a1 a2 a3 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 we
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wer preb wlen wen sae qen rbl rdy vddp 0 ctl
vddp vddp 0 pwl(0 0 5n {vdd})
vbuf vbuf 0 pwl(0 0 5n {vdd})

xbclk clk clks vbuf 0 sg13g2_buf_4
xbrdy rdy rdys vbuf 0 sg13g2_buf_4
xbwe we wes vbuf 0 sg13g2_buf_4
xba0 a0 as vbuf 0 sg13g2_buf_4
xba1 a1 asb vbuf 0 sg13g2_buf_4
xba2 a2 as vbuf 0 sg13g2_buf_4
xba3 a3 asb vbuf 0 sg13g2_buf_4
xbd0 d0 ds vbuf 0 sg13g2_buf_4
xbd1 d1 dsb vbuf 0 sg13g2_buf_4
vclk clks 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
vrdy rdys 0 pulse(0 {vdd} 21n 50p 50p 8.95n 20n)
vwe wes 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
* address: cycles 0, 2 A = 0101 (as = 1); cycles 1, 3 A = 1010
vas as 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vasb asb 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd})
* data: cycle 0 even bits 1; cycle 2 even bits 0; D moves in the read cycles too (DR must not)
vds ds 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n 0 70n 0 70.1n {vdd})
vdsb dsb 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n {vdd} 70n {vdd} 70.1n 0)

* replica bitline
crbl rbl 0 25f
xsink rbl wlen 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

cpreb preb 0 110f
cwen wen 0 110f
csae sae 0 110f
cqen qen 0 110f
cwlen wlen 0 20f
cwer wer 0 20f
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
.save v(vddp) v(clk) v(rdy) v(wer) v(preb) v(wlen) v(wen) v(sae) v(qen) v(rbl) v(ar0) v(ar1) v(dr0) v(dr1) i(vddp)
.tran 20p 100n uic
.control
run
meas tran vsup find v(vddp) at=10n
let hv = 0.5*vsup
* read cycle 1 (CLK rise 40 ns)
meas tran t_clk_to_ar_s trig v(clk) val=hv rise=1 td=39n targ v(ar0) val=hv fall=1 td=39n
meas tran t_clk_to_wer_s trig v(clk) val=hv rise=1 td=39n targ v(wer) val=hv fall=1 td=39n
meas tran t_clk_to_wlen_s trig v(clk) val=hv rise=1 td=39n targ v(wlen) val=hv rise=1 td=39n
meas tran t_rdy_to_wlen_s trig v(rdy) val=hv rise=1 td=39n targ v(wlen) val=hv rise=1 td=39n
meas tran t_rdy_to_preb_s trig v(rdy) val=hv rise=1 td=39n targ v(preb) val=hv rise=1 td=39n
meas tran t_rdy_to_sae_s trig v(rdy) val=hv rise=1 td=39n targ v(sae) val=hv rise=1 td=39n
meas tran t_rbl_to_sae_s trig v(rbl) val=hv fall=1 td=39n targ v(sae) val=hv rise=1 td=39n
meas tran t_sae_to_wlen_fall_s trig v(sae) val=hv rise=1 td=39n targ v(wlen) val=hv fall=1 td=39n
meas tran t_sae_to_qen_s trig v(sae) val=hv rise=1 td=39n targ v(qen) val=hv rise=1 td=39n
meas tran t_rdyfall_to_sae_fall_s trig v(rdy) val=hv fall=1 td=39n targ v(sae) val=hv fall=1 td=39n
meas tran t_rdyfall_to_preb_fall_s trig v(rdy) val=hv fall=1 td=39n targ v(preb) val=hv fall=1 td=39n
meas tran rbl_restored find v(rbl) at=59n
* write cycle 2 (CLK rise 60 ns)
meas tran t_clk_to_dr_s trig v(clk) val=hv rise=1 td=59n targ v(dr0) val=hv fall=1 td=59n
meas tran t_clk_to_wen_s trig v(clk) val=hv rise=1 td=59n targ v(wen) val=hv rise=1 td=59n
meas tran t_wlenfall_to_preb_fall_s trig v(wlen) val=hv fall=1 td=69n targ v(preb) val=hv fall=1 td=69n
meas tran wlen_w_write_s trig v(wlen) val=hv rise=1 td=59n targ v(wlen) val=hv fall=1 td=59n
* levels and guards
meas tran dr0_c0 find v(dr0) at=35n
meas tran dr0_c1 find v(dr0) at=55n
meas tran dr0_c2 find v(dr0) at=75n
meas tran dr0_c3 find v(dr0) at=95n
meas tran dr1_c1 find v(dr1) at=55n
meas tran ar0_c0 find v(ar0) at=35n
meas tran ar0_c1 find v(ar0) at=55n
meas tran wer_c0 find v(wer) at=35n
meas tran wer_c1 find v(wer) at=55n
meas tran sae_max_write_a max v(sae) from=20n to=40n
meas tran sae_max_write_b max v(sae) from=60n to=80n
meas tran wen_max_read_a max v(wen) from=40n to=60n
meas tran wen_max_read_b max v(wen) from=80n to=100n
meas tran qen_max_write max v(qen) from=60n to=80n
meas tran sae_c3 max v(sae) from=80n to=100n
meas tran iavg avg i(vddp) from=20n to=100n
let t_clk_to_ar_ns = t_clk_to_ar_s*1e9
let t_clk_to_wer_ns = t_clk_to_wer_s*1e9
let t_clk_to_wlen_ns = t_clk_to_wlen_s*1e9
let t_rdy_to_wlen_ns = t_rdy_to_wlen_s*1e9
let t_rdy_to_preb_ns = t_rdy_to_preb_s*1e9
let t_rdy_to_sae_ns = t_rdy_to_sae_s*1e9
let t_rbl_to_sae_ns = t_rbl_to_sae_s*1e9
let t_sae_to_wlen_fall_ns = t_sae_to_wlen_fall_s*1e9
let t_sae_to_qen_ns = t_sae_to_qen_s*1e9
let t_rdyfall_to_sae_fall_ns = t_rdyfall_to_sae_fall_s*1e9
let t_rdyfall_to_preb_fall_ns = t_rdyfall_to_preb_fall_s*1e9
let t_clk_to_dr_ns = t_clk_to_dr_s*1e9
let t_clk_to_wen_ns = t_clk_to_wen_s*1e9
let t_wlen_fall_to_preb_fall_ns = t_wlenfall_to_preb_fall_s*1e9
let wlen_w_write_ns = wlen_w_write_s*1e9
let sae_in_write = sae_max_write_a
if sae_max_write_b > sae_in_write
  let sae_in_write = sae_max_write_b
end
let wen_in_read = wen_max_read_a
if wen_max_read_b > wen_in_read
  let wen_in_read = wen_max_read_b
end
let e_cycle_pj = -iavg*vsup*20e-9*1e12
print t_clk_to_ar_ns t_clk_to_wer_ns t_clk_to_wlen_ns t_rdy_to_wlen_ns t_rdy_to_preb_ns t_rdy_to_sae_ns t_rbl_to_sae_ns
print t_sae_to_wlen_fall_ns t_sae_to_qen_ns t_rdyfall_to_sae_fall_ns t_rdyfall_to_preb_fall_ns rbl_restored
print t_clk_to_dr_ns t_clk_to_wen_ns t_wlen_fall_to_preb_fall_ns wlen_w_write_ns
print dr0_c0 dr0_c1 dr0_c2 dr0_c3 dr1_c1 ar0_c0 ar0_c1 wer_c0 wer_c1 sae_in_write wen_in_read qen_max_write sae_c3 e_cycle_pj
.endc
.end
