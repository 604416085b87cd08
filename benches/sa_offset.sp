sa_offset: column sense-amplifier input offset, by bisection on the bitline difference
* The column alone. Precharge off (PREB = 1), write drivers off (WEN = 0). BL and BLB are held through 2 kOhm and
* 20 fF (the bitline) at vcm + dv/2 and vcm - dv/2, vcm = VDDP - 20 mV (a read leaves one line near VDDP and the
* other a few tens of mV below). SAE rises at 0.3 ns through a kit buffer (the transient starts from its operating
* point, so nothing moves before SAE; 4 ns to resolve, about 40 latch time constants at tt); QEN follows it through
* a second buffer; Q (a kit flip-flop input plus 20 fF of wire) shows the decision: Q = 1 means BL was taken as the
* higher line.
* Bisection: 9 steps over -60 .. +60.1 mV (resolution 0.23 mV: the figure lies within 0.12 mV of the trip point;
* the first step is not exactly 0, where a mismatch-free latch balances). The range holds the trip point only if
* some step decided Q = 0 and some step Q = 1; otherwise no figure.
* Each step a 4.3 ns transient with a 50 ps step cap. Against the earlier search (both ends checked by two more
* runs, 12 steps, SAE at 1 ns, 5 ns at 20 ps): the same offsets within 0.2 mV at tt and ff on the same 30 seeds,
* in half the time (docs/notes/sa-offset-bisection.md).
* Mismatch is kept across alterparam and reset, so every step sees the same sample.
* Prints offset_mv: the signed dv (BL - BLB) at which Q flips.

.param dv = 0
.param vcm = {vdd - 0.02}
.option reltol=1e-4 method=gear

Vdd VDDP 0 {vdd}
Vddb VDDB 0 {vdd}

* bitline sources through a real source impedance
Vbl sBL 0 {vcm + dv/2}
Vblb sBLB 0 {vcm - dv/2}
Rbl sBL BL 2k
Rblb sBLB BLB 2k
Cbl BL 0 20f
Cblb BLB 0 20f

* controls through kit buffers with real edges
Vs_preb sPREB 0 {vdd}
Xb_preb PREB sPREB VDDB 0 sg13g2_buf_1
Vs_wen sWEN 0 0
Xb_wen WEN sWEN VDDB 0 sg13g2_buf_1
Vs_d sD 0 0
Xb_d D sD VDDB 0 sg13g2_buf_1
Vs_sae sSAE 0 PWL(0 0 0.3n 0 0.35n {vdd})
Xb_sae SAE sSAE VDDB 0 sg13g2_buf_1
Xb_qen QEN SAE VDDB 0 sg13g2_buf_1

Xdut BL BLB PREB WEN D SAE QEN Q VDDP 0 VDDP column

* Q load: a kit flip-flop's D input and 20 fF of wire
Cq Q 0 20f
Vs_ck sCK 0 0
Vs_rb sRB 0 {vdd}
Xff FQ sCK Q sRB VDDB 0 sg13g2_dfrbpq_1

.save v(Q) v(xdut.S) v(xdut.SB) v(VDDP)

.control
* scalars that must outlive each run's plot are kept as shell variables (set), not vectors
set lov = -0.06
set hiv = 0.0601
set fails = 0
set seen0 = 0
set seen1 = 0
repeat 9
  let lo = $lov
  let hi = $hiv
  let mid = (lo + hi) / 2
  set midv = "$&mid"
  alterparam dv = $midv
  reset
  tran 50p 4.3n
  let vdd_v = v(vddp)[0]
  set vddv = "$&vdd_v"
  let last = length(v(q)) - 1
  let qm = v(q)[last]
  let sdiff = abs(v(xdut.s)[last] - v(xdut.sb)[last])
  if sdiff < 0.8 * $vddv
    echo "sa_offset: latch did not resolve at dv = $midv"
    set fails = 1
  end
  if abs(qm - $vddv / 2) < 0.4 * $vddv
    echo "sa_offset: Q not at a rail at dv = $midv"
    set fails = 1
  end
  if qm > $vddv / 2
    set hiv = $midv
    set seen1 = 1
  else
    set lov = $midv
    set seen0 = 1
  end
  destroy all
end
if $seen0 = 0
  echo "sa_offset: no step gave Q = 0: the offset is below -60 mV"
  set fails = 1
end
if $seen1 = 0
  echo "sa_offset: no step gave Q = 1: the offset is above +60 mV"
  set fails = 1
end
if $fails = 0
  let offset_mv = 1000 * ($lov + $hiv) / 2
  print offset_mv
else
  echo "sa_offset: no offset figure (see above)"
end
.endc
.end
