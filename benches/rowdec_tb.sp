rowdec_tb: row decoder, all 16 addresses one-hot, WLEN to WL delay with a word line's real load, clamps in hold
* A0..A3 from sg13g2_buf_1 (a latch output each), all on VDDP as ctl is. WLEN from ctl's own read stage (copied from
* build/ctl.spice: the CLK inverter XMN1/XMP1 into ckw, the pull-up pair XMP57 + XMP58 (3 um each, in series; rdb
* low in a read) beside the write path's XMP59 (off), the pull-down XMN61 and the off stack XMN62/XMN63), ctl's own
* gates on WLEN (its w1 stage) and WLEN's wire (8.9 fF, spice/wireload.spice), so that WLEN's edge is the macro's; the
* clock into that stage (CLKI) from a copy of the isolation gate's output stage with ctl's clock gates as its load.
* V_W from the real W-SVL (cells/wsvl.sch) in read mode at the corner's code (PCW = NCW = NDB = 1, NDW = 0, through
* kit buffers), with its C_W and bias, so that a word line's charge makes V_W droop as in the macro; VW carries its
* wire (8.9 fF). The decoder's V_W is the W-SVL's level less dvw = 20 mV: the lowest V_W that a read sees at ss,
* the row's corner, is the level at the CLK rise after a write at t_CKL, 17.7 mV under the settled level (svl_levels,
* extracted array, code 8: vw_next 0.7233 V against vw_r_trim 0.7410 V; the access bench's reads after a write:
* 0.7274 V), rounded up. At the other corners the macro's lowest is further under its level (vw_next: tt -22.8 mV,
* ff -37.8, fs -45.3; sf +10.1), so there this bench's delay is up to 25 mV of V_W kinder than the macro's; no row
* reads it there (wl_rise_read is at ss; decoder_onehot does not depend on it). The first read after a wake is not
* this case: there V_W is still climbing to its read level (docs/design.md, "Block benches at the macro's levels").
* Each WL and RWL carries a word line's drawn load: 32 access gates of the bitcell (0.20/0.13 sg13_lv_nmos; 16 with
* drain and source at VSS, as the access device of a cell's low node under a high WL, 16 with both at VDD, the high
* node's), 3.0 fF of extracted wire (docs/design.md, "The drawn array") and the periphery's stub from the driver to
* the array's pin (0.75 fF; RWL 5.41 fF, spice/wireload.spice).
* Cycle k (k = 0..15, period 4 ns): address k set at k*4 + 0.2 ns, WLEN high from k*4 + 1 ns to k*4 + 3 ns.
* rowdec_errors counts, over the 16 cycles and the 16 word lines, each selected line that stays below 90 % of V_W
* and each other line that rises above 20 % of V_W anywhere in the cycle (address edges included), plus RWL
* missing a pulse. t_wl50_ns: WLEN 50 % to WL 50 % of V_W in cycle 0, the slower of WL0 and RWL; t_wl_ns: the same
* to 90 %; t_wl_fall_ns: WLEN 50 % falling to WL0 10 %; vw_read_v: the decoder's V_W at the start. Only cycle 0
* is timed: a word line every 4 ns (five times the macro's rate at 50 MHz) takes V_W about 20 mV down over the 16
* cycles at ss, while the W-SVL's bias restores it over tens of ns; the macro's reads start from the settled level
* (access bench at ss: V_W 0.740-0.742 V at each of its back-to-back reads). t_wl50_c15_ns: WL15 in cycle 15, for
* information (V_W then sagged).
* Hold (from 66 ns): the W-SVL goes to its hold state at 65 ns (NDW = 1, NCW = 0, NDB = 0: V_W to 0, dvw to 0),
* NCWB (the clamps' gate) rises at 65.5 ns, then VDDP decays to 0 over 20 ns with WLEN held at its rail (the worst
* case of a floating ctl); wl_hold_max_mv is the highest word line meanwhile.
* The clamps' effect: wl_off_max_mv, the highest unselected word line in the 16 access cycles with the clamps off
* (NCWB = 0, as in access), and i_clamp_hold_na, the current NCWB's source delivers in hold (the 17 clamps' gate current).

.param code = {trim}
.param dvw = 0.02
.param tp = 4n
.option reltol=1e-4 method=gear

Vddp VDDP 0 PWL(0 {vdd} 68n {vdd} 88n 0)
* the W-SVL, read mode until 65 ns, then hold; the decoder's V_W = its level - dvw
Xw PCW NCW NDW NDB T0 T1 T2 T3 VWS VDDA 0 wsvl
Vdvw VWS VW PWL(0 {dvw} 65n {dvw} 65.5n 0)
Cvw VW 0 8.904f
Vs_ncw sNCW 0 PWL(0 {vdd} 65n {vdd} 65.05n 0)
Vs_ndw sNDW 0 PWL(0 0 65n 0 65.05n {vdd})
Xb_pcw PCW VDDA VDDA 0 sg13g2_buf_4
Xb_ncw NCW sNCW VDDA 0 sg13g2_buf_4
Xb_ndw NDW sNDW VDDA 0 sg13g2_buf_4
Xb_ndb NDB sNCW VDDA 0 sg13g2_buf_4
Vt0 sT0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 sT1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 sT2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 sT3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Xb_t0 T0 sT0 VDDA 0 sg13g2_buf_4
Xb_t1 T1 sT1 VDDA 0 sg13g2_buf_4
Xb_t2 T2 sT2 VDDA 0 sg13g2_buf_4
Xb_t3 T3 sT3 VDDA 0 sg13g2_buf_4
Vdda VDDA 0 {vdd}
Vncwb NCWB 0 PWL(0 0 65.5n 0 65.55n {vdd})

Vs_a0 sA0 0 PULSE(0 {vdd} {tp+0.2n} 50p 50p {tp-50p} {2*tp})
Vs_a1 sA1 0 PULSE(0 {vdd} {2*tp+0.2n} 50p 50p {2*tp-50p} {4*tp})
Vs_a2 sA2 0 PULSE(0 {vdd} {4*tp+0.2n} 50p 50p {4*tp-50p} {8*tp})
Vs_a3 sA3 0 PWL(0 0 {8*tp+0.2n} 0 {8*tp+0.25n} {vdd})
Vs_wlen sWLEN 0 PWL(0 0
+ 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0   5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0   13n 0 13.05n {vdd} 15n {vdd} 15.05n 0
+ 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0   21n 0 21.05n {vdd} 23n {vdd} 23.05n 0
+ 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0   29n 0 29.05n {vdd} 31n {vdd} 31.05n 0
+ 33n 0 33.05n {vdd} 35n {vdd} 35.05n 0   37n 0 37.05n {vdd} 39n {vdd} 39.05n 0
+ 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0   45n 0 45.05n {vdd} 47n {vdd} 47.05n 0
+ 49n 0 49.05n {vdd} 51n {vdd} 51.05n 0   53n 0 53.05n {vdd} 55n {vdd} 55.05n 0
+ 57n 0 57.05n {vdd} 59n {vdd} 59.05n 0   61n 0 61.05n {vdd} 63n {vdd} 63.05n 0
+ 66.5n 0 66.55n {vdd})
Xb_a0 A0 sA0 VDDP 0 sg13g2_buf_1
Xb_a1 A1 sA1 VDDP 0 sg13g2_buf_1
Xb_a2 A2 sA2 VDDP 0 sg13g2_buf_1
Xb_a3 A3 sA3 VDDP 0 sg13g2_buf_1
* CLKI as the macro makes it: the isolation gate's output stage (build/iso.spice XMN6, XMP4-XMP6: 0.6 um nMOS, three
* 1.2 um pMOS in series, on VDD) driven from its inner node ckb (a kit buffer on the inverse of sWLEN), loaded by
* ctl's clock gates (0.72 um2: XMN1/XMP1 below and 0.39 um2 more as 4 fF); then ctl's WLEN stage in a read
* (build/ctl.spice), so WLEN follows sWLEN as it follows CLK in the macro
Eckb sCKB 0 VDDA sWLEN 1
Xb_ckb CKB sCKB VDDA 0 sg13g2_buf_4
XMN6 CKI CKB 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP4 CKI CKB CKP1 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP5 CKP1 CKB CKP2 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP6 CKP2 CKB VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
Cck CKI 0 4f
XMN1 ckw CKI 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 ckw CKI VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMP57 wlx ckw VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMP58 WLEN 0 wlx VDDP sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMP59 WLEN VDDP wlx VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN61 WLEN ckw 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN62 WLEN 0 wlnx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN63 wlnx VDDP 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* ctl's w1 stage on WLEN (XMN72, XMN73, XMP68, XMP69), and WLEN's wire
XMN72 w1 WLEN w1n 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN73 w1n WLEN 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP68 w1 WLEN w1p VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP69 w1p WLEN VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
Cw1 w1 0 1f
Cwlen WLEN 0 8.904f

Xdut A0 A1 A2 A3 WLEN NCWB VW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP 0 rowdec
.subckt wlload WL VDDA VSS
* a data word line's drawn load: 32 access gates and 3.0 fF of wire
Cw WL VSS 3.0f
XGa0 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb0 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa1 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb1 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa2 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb2 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa3 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb3 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa4 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb4 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa5 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb5 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa6 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb6 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa7 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb7 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa8 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb8 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa9 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb9 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa10 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb10 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa11 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb11 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa12 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb12 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa13 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb13 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa14 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb14 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGa15 VSS WL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XGb15 VDDA WL VDDA VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
.ends wlload
* the stub from each driver to the array pin (spice/wireload.spice)
Cst0 WL0 0 0.750f
Cst1 WL1 0 0.750f
Cst2 WL2 0 0.750f
Cst3 WL3 0 0.750f
Cst4 WL4 0 0.750f
Cst5 WL5 0 0.750f
Cst6 WL6 0 0.750f
Cst7 WL7 0 0.750f
Cst8 WL8 0 0.750f
Cst9 WL9 0 0.750f
Cst10 WL10 0 0.750f
Cst11 WL11 0 0.750f
Cst12 WL12 0 0.750f
Cst13 WL13 0 0.750f
Cst14 WL14 0 0.750f
Cst15 WL15 0 0.750f
Cstr RWL 0 5.407f
XL0 WL0 VDDA 0 wlload
XL1 WL1 VDDA 0 wlload
XL2 WL2 VDDA 0 wlload
XL3 WL3 VDDA 0 wlload
XL4 WL4 VDDA 0 wlload
XL5 WL5 VDDA 0 wlload
XL6 WL6 VDDA 0 wlload
XL7 WL7 VDDA 0 wlload
XL8 WL8 VDDA 0 wlload
XL9 WL9 VDDA 0 wlload
XL10 WL10 VDDA 0 wlload
XL11 WL11 VDDA 0 wlload
XL12 WL12 VDDA 0 wlload
XL13 WL13 VDDA 0 wlload
XL14 WL14 VDDA 0 wlload
XL15 WL15 VDDA 0 wlload
XLr RWL VDDA 0 wlload

.save i(Vncwb) v(WLEN) v(VW) v(RWL) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11)
+ v(WL12) v(WL13) v(WL14) v(WL15)

.control
* tmax 20 ps (the cap was tstep, 10 ps; linearize keeps the 10 ps grid): against it at tt t_wl50 and t_wl within
* 2.2 ps (1 %), the word lines' levels within 0.4 mV, 60 CPU-s against 87 (docs/notes/ci-time-revision2.md)
tran 10p 90n 0 20p
meas tran m_icl avg i(vncwb) from=70n to=90n
* before linearize, which keeps only the listed vectors
let i_clamp_hold_na = abs(m_icl) * 1e9
echo "i_clamp_hold_na = $&i_clamp_hold_na"
* everything below on a 10 ps grid (linearize takes the tran step, and makes the current plot)
linearize v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl) v(vw) v(wlen)
let vw_r = v(vw)[0]
meas tran m_wlen_hi max v(wlen) from=1n to=3n
let v50 = m_wlen_hi / 2
let v90 = 0.9 * vw_r
let v10 = 0.1 * vw_r
let v50w = 0.5 * vw_r
* delays, on cycles 0, 5, 10, 15 and RWL's first pulse
meas tran m_d0 trig v(wlen) val=v50 rise=1 targ v(wl0) val=v90 rise=1
meas tran m_d5 trig v(wlen) val=v50 rise=6 targ v(wl5) val=v90 rise=1
meas tran m_d10 trig v(wlen) val=v50 rise=11 targ v(wl10) val=v90 rise=1
meas tran m_d15 trig v(wlen) val=v50 rise=16 targ v(wl15) val=v90 rise=1
meas tran m_dr trig v(wlen) val=v50 rise=1 targ v(rwl) val=v90 rise=1
meas tran m_h0 trig v(wlen) val=v50 rise=1 targ v(wl0) val=v50w rise=1
meas tran m_h5 trig v(wlen) val=v50 rise=6 targ v(wl5) val=v50w rise=1
meas tran m_h10 trig v(wlen) val=v50 rise=11 targ v(wl10) val=v50w rise=1
meas tran m_h15 trig v(wlen) val=v50 rise=16 targ v(wl15) val=v50w rise=1
meas tran m_hr trig v(wlen) val=v50 rise=1 targ v(rwl) val=v50w rise=1
meas tran m_f0 trig v(wlen) val=v50 fall=1 targ v(wl0) val=v10 fall=1
let tw = m_d0
if m_dr > tw
  let tw = m_dr
end
let th = m_h0
if m_hr > th
  let th = m_hr
end
let t_wl50_c15_ns = m_h15 * 1e9
echo "t_wl50_c15_ns = $&t_wl50_c15_ns"
let t_wl50_ns = th * 1e9
echo "t_wl50_ns = $&t_wl50_ns"
let t_wl_ns = tw * 1e9
let t_rwl_ns = m_dr * 1e9
let t_wl_fall_ns = m_f0 * 1e9
echo "t_wl_ns = $&t_wl_ns"
echo "t_rwl_ns = $&t_rwl_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "vw_read_v = $&vw_r"

* one-hot check: sample index = time / 10 ps
let errs = 0
let offmax = 0
let k = 0
while k < 16
  let i1 = k * 400
  let i2 = k * 400 + 399
  let j = 0
  foreach wl v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
    let w = $wl
    let seg = w[$&i1,$&i2]
    let mx = vecmax(seg)
    if j = k
      if mx < v90
        let errs = errs + 1
      end
    else
      if mx > 0.2 * vw_r
        let errs = errs + 1
      end
      if mx > offmax
        let offmax = mx
      end
    end
    let j = j + 1
  end
  let wr = v(rwl)
  let segr = wr[$&i1,$&i2]
  if vecmax(segr) < v90
    let errs = errs + 1
  end
  let k = k + 1
end
echo "rowdec_errors = $&errs"
let wl_off_max_mv = offmax * 1000
echo "wl_off_max_mv = $&wl_off_max_mv"

* hold: from 66.6 ns (V_W at 0, WLEN at its rail) to the end, VDDP decaying
let hmax = 0
foreach wl v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl)
  let w = $wl
  let seg = w[6660,8999]
  if vecmax(seg) > hmax
    let hmax = vecmax(seg)
  end
end
let wl_hold_max_mv = hmax * 1000
echo "wl_hold_max_mv = $&wl_hold_max_mv"
.endc
.end
