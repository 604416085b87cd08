rowdec_tb: row decoder, all 16 addresses one-hot, WLEN to WL delay, and no word line in hold
* A0..A3 from sg13g2_buf_1 (a register output each), WLEN from a sg13g2_buf_4 (ctl's WLEN driver), all powered
* from VDDP as ctl is. V_W = VDD - 0.28 V (the read level, about 0.8 V at ss). Each WL and RWL carries 10 fF
* (16 cells' access gates and the wire).
* Cycle k (k = 0..15, period 4 ns): address k set at k*4 + 0.2 ns, WLEN high from k*4 + 1 ns to k*4 + 3 ns.
* rowdec_errors counts, over the 16 cycles and the 16 word lines, each selected line that stays below 90 % of V_W
* and each other line that rises above 20 % of V_W anywhere in the cycle (address edges included), plus RWL
* missing a pulse. t_wl_ns: WLEN 50 % to WL 90 % of V_W, slowest of WL0, WL5, WL10, WL15 and RWL;
* t_wl_fall_ns: WLEN 50 % falling to WL0 10 %.
* Hold (from 66 ns): V_W falls to 0, then VDDP decays to 0 over 20 ns with WLEN held at its rail (the worst case
* of a floating ctl); wl_hold_max_mv is the highest word line meanwhile.

.param vnw = 0.28
.param tp = 4n
.option reltol=1e-4 method=gear

Vddp VDDP 0 PWL(0 {vdd} 68n {vdd} 88n 0)
Vvw VW 0 PWL(0 {vdd-vnw} 65n {vdd-vnw} 66n 0)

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
Xb_wlen WLEN sWLEN VDDP 0 sg13g2_buf_4

Xdut A0 A1 A2 A3 WLEN VW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP 0 rowdec
C0 WL0 0 10f
C1 WL1 0 10f
C2 WL2 0 10f
C3 WL3 0 10f
C4 WL4 0 10f
C5 WL5 0 10f
C6 WL6 0 10f
C7 WL7 0 10f
C8 WL8 0 10f
C9 WL9 0 10f
C10 WL10 0 10f
C11 WL11 0 10f
C12 WL12 0 10f
C13 WL13 0 10f
C14 WL14 0 10f
C15 WL15 0 10f
Crwl RWL 0 10f

.save v(WLEN) v(VW) v(RWL) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11)
+ v(WL12) v(WL13) v(WL14) v(WL15)

.control
tran 10p 90n
* everything below on a 10 ps grid (linearize takes the tran step, and makes the current plot)
linearize v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl) v(vw) v(wlen)
let vw_r = v(vw)[0]
meas tran m_wlen_hi max v(wlen) from=1n to=3n
let v50 = m_wlen_hi / 2
let v90 = 0.9 * vw_r
let v10 = 0.1 * vw_r
* delays, on cycles 0, 5, 10, 15 and RWL's first pulse
meas tran m_d0 trig v(wlen) val=v50 rise=1 targ v(wl0) val=v90 rise=1
meas tran m_d5 trig v(wlen) val=v50 rise=6 targ v(wl5) val=v90 rise=1
meas tran m_d10 trig v(wlen) val=v50 rise=11 targ v(wl10) val=v90 rise=1
meas tran m_d15 trig v(wlen) val=v50 rise=16 targ v(wl15) val=v90 rise=1
meas tran m_dr trig v(wlen) val=v50 rise=1 targ v(rwl) val=v90 rise=1
meas tran m_f0 trig v(wlen) val=v50 fall=1 targ v(wl0) val=v10 fall=1
let tw = m_d0
if m_d5 > tw
  let tw = m_d5
end
if m_d10 > tw
  let tw = m_d10
end
if m_d15 > tw
  let tw = m_d15
end
let t_wl_ns = tw * 1e9
let t_rwl_ns = m_dr * 1e9
let t_wl_fall_ns = m_f0 * 1e9
echo "t_wl_ns = $&t_wl_ns"
echo "t_rwl_ns = $&t_rwl_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "vw_read_v = $&vw_r"

* one-hot check: sample index = time / 10 ps
let errs = 0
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
