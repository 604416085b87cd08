# Whole-macro transients stop at ss with the L-SVL's poly resistor

- Seen (2026-12-24, schematic, copies of the signoff run folders run by ngspice alone): with the L-SVL in the array,
  the whole-macro benches at reltol 5e-4 stopped with 'timestep too small' at ss: access_weak 4.66 ns after the
  first read's clock edge (2,144.66 ns, the same time point in every variant below), access 46.6 ns into the ramp
  and, with cshunt, 4.4 ns after a read edge; the checkerboard at sf 361 ns in. ngspice names "xb_clk.net1" (the
  bench's CLK buffer), but that node sat still at 1.08 V through the last steps (every node written): it is only
  the first node in the failed convergence test. At the stops the reads' bitlines, RBL and the SAs moved as in any
  read; the node with the sharpest change of slope was the resistor chain's RN1.
- Cause: the sink of the L-SVL is the kit's rhigh (the r3_cmc model through OSDI), ten segments in series, which sit
  at about 0 V across in access (the footer holds V_S at a few mV). ngspice warns of a singular matrix at the chain's
  nodes and of "V(i2,c) greater than vmax" there; the kit's issue tracker has the same singular-matrix warning on
  the internal node of series kit resistors (IHP-GmbH/IHP-Open-PDK issue 1082, "overvoltage warning when using
  resistors").
- Tried on access_weak at ss (copies of its run folder, to 2,300 ns), each at reltol 5e-4 unless named:

| variant | result |
|---------|--------|
| the ten rhigh segments replaced by ideal 500 kohm resistors (a test only) | ran through (split 172 mV at the first read) |
| Sparse 1.3 in place of KLU; itl4 = 50; gmin = 1e-15 | each stopped at 2,144.66 ns |
| cshunt = 1e-17 | stopped at 2,138.5 ns (access at 2,164.4 ns) |
| rshunt = 1e14 | stopped at 46.6 ns |
| one 1,700 um rhigh segment in place of ten | stopped at 2,138.4 ns |
| reltol 1e-4 | ran through: split 163.7 and 112.9 mV at the two reads of row 15 (572 CPU-s against about 300) |

- Fix (numerical, no circuit change): every whole-macro bench at reltol 1e-4 (scripts/gen_benches.py, header()).
  It roughly doubles their cost: CI's 2-core time goes up (review F10 stays open). A resistive sink that is not a
  poly resistor (a long MOS device at a low gate voltage, which needs V_M into lsvl) is the circuit change that
  would remove it; not tried.
- Cost seen in CI (README run [H], 6 cores): about 443 CPU-minutes in all, the five checkerboards 272 (54 minutes
  each, against about 22 at reltol 5e-4 before the L-SVL): CI 78 minutes on 6 cores, and about 220 on 2.
