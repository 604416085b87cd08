# Margin benches: a .dc sweep lost a sample at ss (floating node in the M-SVL)

Command: `signoff sim build/dev/h1.toml read_margin --corner ss -j 2 --samples 30 --at vdd=1.08` (reltol 1e-4),
first cut of benches/read_margin.sp (one `.dc` of QIN = QBIN from 0 to VDD): sample 13 gave no figure,
"doAnalyses: DC: Timestep too small; vin = 0.045: trouble with node vm", and the fallback operating point (gmin
stepping, source stepping, transient op) failed too. With reltol 1e-3 (the sign-off configuration) the same draw
ran, so the bench passed by chance of tolerance, not by construction.

- Cause: in read mode V_M = VDD (pSm on), so the M-SVL's hold leg (two diode-connected nMOS in series from VDD to
  V_M) carries no current and its midpoint NB has no DC value: it is held by sub-pA leakage, about gmin, at
  ss/-20 C. Printed along the sweep (itl2 = 400 to get past the step) NB sat at 1.078 V up to QIN = 45 mV and
  jumped to 0.787 V at 50 mV; that step took more than the 100 Newton iterations a .dc step is given. Taking out
  any one of the M-SVL, the W-SVL or the diode pair made the draw converge, so it was marginal, not one bad device.
- Fix (benches/read_margin.sp, benches/write_margin.sp): the sweep is a transient. It starts from nothing (uic,
  no operating point to find): VDD ramps in 100 ns, the SVLs settle by 1 us, then QIN = QBIN ramps 0 -> VDD in
  2 us and only the ramp is written (linearized to a 10 ns grid, 200 points). A floating node keeps its charge in
  a transient, as in the circuit. Quasi-static check against the .dc on draws where both ran (ss, 1.08 V):
  read 381.99 against 382.24 mV (seed 3), 378.93 against 379.04 (seed 12); write 504.43 against 504.36 mV (seed 3);
  V_W 0.743175 against 0.7431746 V, V_M(write) 0.607624 against 0.6076234 V. Seed 13 now gives 371.99 mV.
- The M-SVL itself is not changed: NB floating in read mode is harmless in the circuit (the leg is off by
  construction while pSm holds V_M at VDD).
