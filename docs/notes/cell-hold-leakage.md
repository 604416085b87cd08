# Bitcell hold leakage at ff/85 C: the array alone exceeds its budget

Command: `signoff sim build/dev/h1.toml cell_leak --corner ff -j 1` (benches/cell_leak.sp; one cell, WL = 0,
NW = VDD = 1.32 V, V_M stepped 0.6 .. 1.32 V, 200 ns a step, current averaged over the last 50 ns of each step).

| V_M (V) | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.32 |
|---|---|---|---|---|---|---|---|---|
| BL = BLB = 0 (upper bound), pA | 592 | 647 | 707 | 778 | 868 | 993 | 1182 | 1587 |
| BL at Q, BLB at QB (no access leakage, lower bound), pA | 303 | | 378 | | 500 | | | 1163 |

(pull-downs and access devices 0.20/0.13 um, pull-ups 0.15/0.13 um; the first cut at 0.15 um nMOS gave 758 and
386 pA at 0.6 V.)

- Failure: 272 cells at V_M = 0.6 V take 82 to 161 nA against the plan's 50 nA array line and the macro's
  102.4 nA (400 pA a bit) limit. Stepping V_M from 1.32 V to 0.6 V buys only 2.7x (upper bound): the off nMOS
  (pull-down, and the access device into a low bitline) carry subthreshold current at Vgs = 0 that falls with Vds
  only through DIBL. The pull-ups are not the problem: with the body at VDD and the source at V_M the off pMOS
  leaks 20 pA against 420 pA with no body bias (single devices, ff/85 C, 0.6 V).
- What was tried: the nMOS width. Off current of one sg13_lv_nmos at 0.6 V, ff/85 C, against W (L = 0.13 um):
  367 pA at 0.15, 292 at 0.18, 284 at 0.20, 286 at 0.22, 334 at 0.30, 1100 at 1.0; and against L at W = 0.15:
  367 at 0.13, 427 at 0.14, 620 at 0.16 (reverse short-channel effect). Fix taken: pull-downs and access devices at
  W = 0.20 um, the least off current (-23 %), which also raises read current and keeps the ratio at 1.
- Still open: the remaining gap needs a cut of the nMOS Vgs in hold (e.g. a raised cell ground or a negative word
  line), which the plan's cell ports do not have, or an eased hold line. The M-SVL's base leg is two diodes in
  series so V_M(hold) sits low (0.61 V at ff after 1 us, 0.75 V at ss), not at VDD - Vgs of one follower.
