# Time of one whole-macro cycle at tt (R13)

Command: `signoff sim signoff/sram16x16.toml access --corner tt -j 1` (benches/access.sp: the whole macro as
schematic with wire loads, kit buffers on every pin, 8 clock edges of 20 ns after 20 ns of start, cells preloaded by
.ic, `tran 200p ... uic`, gear, reltol 1e-3), one ngspice thread on this machine.

- First try, `tran 10p` (ngspice then takes at most 10 ps a step) and no `uic`: the operating point with the
  preloaded cells was still in gmin stepping after 5 minutes and was stopped. Cause: 3,000 PSP devices with
  latches and no supply ramp. Fix: `uic` (the .ic values and the sources' t = 0 values are the start; the first
  edge is a hold edge, so the control settles before any access).
- With `tran 10p ... uic`: more than 6 minutes for 160 ns (stopped). With `tran 200p ... uic`: 4 min 7 s for
  160 ns, 1,245 time points, about 30 s for each 20 ns cycle (trap instead of gear: 4 min 1 s, 1,089 points).
- t_access at tt from the two runs: 3.73 ns (gear) and 3.88 ns (trap), a 4 % spread from the integration method
  alone at reltol 1e-3.

What follows for CI: the checkerboard (66 cycles after a 100 ns supply ramp) takes about 35 minutes a corner on
one thread, and its five corners run side by side; the whole-macro benches are sized by cycle count: checkerboard
66 cycles, access 7, power 20, hold and retention 17 plus a 4 us stopped clock.
