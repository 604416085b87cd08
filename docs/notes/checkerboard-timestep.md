# Checkerboard at tt: 'timestep too small' in the middle of the march

Command: `signoff sim signoff/sram16x16.toml checkerboard --corner tt -j 1` (benches/checkerboard.sp, the whole
macro from a supply ramp; then copies of its run folder cut to 700 ns and run by ngspice alone, one a core).

- Seen: the transient stopped at 663.6 ns (gear, reltol 1e-3), "Timestep too small ... trouble with node
  xb_clk.net1" (the inner node of the bench's kit buffer on CLK). The same deck with trap stopped at 623.5 ns, and
  with gear and itl4 = 200 at 262 ns, each 2 to 4 ns after a clock edge, with CLK itself steady: the step size
  collapsed through the whole 3,000-device matrix, and the node named is only where the error was largest. Every
  read before the stop was right (the stop is no functional failure: no bits were judged, and the row failed as
  not measured).
- Cause: the integration tolerance. The kit's PSP models through OSDI are known here to stop so (kit notes: gear
  with a tighter reltol helped).
- Fix: reltol 5e-4 with gear in the whole-macro benches: the 700 ns copy ran through (19 min); reltol 1e-4 also ran
  through but took 30 min for the same 700 ns, too slow for CI's checkerboards at five corners.

Second occurrence, at the cold corners (the design after the faster svlctl; `signoff run` of the whole
configuration, then copies of the ss run folder cut to 200 ns and run by ngspice alone):
- ss and sf (-20 C, 1.08 V): the transient stops 1 ns after the end of the 50 ns supply ramp (50.5 ns at ss,
  42 ns at sf), again naming xb_clk.net1, so these corners give no checkerboard figure. A kit sg13g2_buf_4 in place
  of the CLK driver's buf_2 stopped at 50.9 ns, and a ramp with its kink moved (99.9 % at 50 ns, 100 % at 60 ns) at
  50.9 ns: neither the driver nor the ramp's corner is the cause. trap at reltol 5e-4 ran through the first 200 ns.
- Open: the cause is not found. The likeliest place is the integration method at the cold corners (trap at 5e-4 passed where
  gear at 5e-4 stopped), against tt, where gear at 5e-4 ran the whole 1.42 us and trap at 1e-3 stopped; the next
  step is a whole checkerboard with trap at 5e-4 at every corner, or a slower look at which node moves at 50 ns.

Third place: the retention bench (stretch row; cells preloaded, `uic`, `tran 200p ... 0 2n`) stopped the same way
within its first 9 ns at tt, ss, sf and fs in CI (`bash .ci/run`), and ran at ff (256 of 256 retained); the hold
bench, the same deck at its own supply, ran at ff. The retention bench has not given a figure at those corners.
