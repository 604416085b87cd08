# Revision 2 integrated: the macro on the extracted array, and what keeps it off main

Branch r2-int, 2026-12-25. The three parts of revision 2 (SVL blocks: svlctl, msvl, wsvl; read path: iso, ctl,
rowdec; the macro's configuration with the drawn array and the new bench cases) were merged and the top retyped
(scripts/gen_top.py). Runs: `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1 --out /tmp/int/RUN`, the array
extracted (capacitance only), the periphery schematic, code 8, unless said.

## Figures of the integrated macro

| bench, corner | figure |
|---------------|--------|
| access ss | t_access 4.064 ns (the first read after the 3 ms hold; reads after writes at t_CKL 3.94 and 3.87 ns, after 0.5 us in read 3.57, back to back 3.59); stages from CLK: WLEN 0.755, WL 50 % 1.359, RBL trip 2.838, SAE 3.466, Q 4.064 ns |
| access tt | t_access 1.520 ns (WLEN 0.443, WL 0.605, RBL 0.941, SAE 1.197, Q 1.520) |
| checkerboard tt, ff, fs | 512 bits each; slowest read 1.504 (tt), 0.95 ns (ff) |
| checkerboard ss, sf | stopped ('timestep too small' at the bench's CLK buffer, 389.04 ns at ss, 116.3 ns at sf) before ctl's armd got its load; with it ss gives 512 bits, slowest read 3.780 ns (docs/notes/checkerboard-trip-step.md); sf not rerun |
| hold ff | 355.1 pA a bit (395.5 on main's schematic macro), 256 bits kept, windows 0.05 % apart, Q at most 8.6 uV, largest WL/RWL 1.1 mV at the hold edge and 15 uV in hold |
| svl_levels, five corners | bands met at code 8 after the M-SVL's second sizes (docs/notes/svl-band-power-extracted.md); codes monotonic |
| wake, five corners | largest WL or RWL in the wake cycle 1.8-2.1 mV (CLK high 40 ns at the wake edge) |
| ctl_seq, svlctl_modes, retention | WLEN at hold and wake-like edges at most 14.6 mV; WRDY and WSK at most 6.8 mV; 256 bits at 0.8 V at all five corners |
| access_weak ss, sf | splits 134.7-145.2 mV (ss) and 151.0-163.0 mV (sf) in the reads of row 15 before the hold; the read after the hold printed about 0 mV: a bench fault, not the circuit's (below) |
| power tt | 153.9 uW against 150 before the W-SVL's nSwd went from 7 to 4 um; 139.05 uW after (a copy at reltol 1e-4, docs/notes/svl-band-power-extracted.md) |

## Faults found on the way

- access_weak's split after the real hold: the deck measured BL and BLB `AT=$&tsae`, and ngspice substitutes the
  time with 7 digits, 1 ns at 3 ms, which put that read's split before its clock edge (both bitlines precharged:
  0 mV). The deck now takes each bitline `FIND ... WHEN v(xdut.SAE)=vh RISE=1 TD=<edge>`.
- access_weak's shifted device: the drawn M-SVL's new devices moved Magic's numbering (X370 to X374); the test that
  extracts the array and checks the name caught it. Its skip when a tool is missing is now a failure.
- The SVL bench still included spice/array.spice and named the schematic array's nodes; it now takes the
  configuration's extracted array, and rowdec's new NCWB pin.
- The access benches' 3 ms hold at tmax 1 us: ngspice merges breakpoints closer than its minbreak (by default
  5e-5 tmax); with minbreak set to 20 ps the hold runs at tmax 20 us: t_access equal within 0.1 ps at tt and 1.4 ps
  at ss, 31 % fewer points (copies of the access run folders, ngspice alone: 566 CPU-s at tt, 597 at ss).
- 'timestep too small' about 3 ns after a read's CLK rise at ss, reported at the bench's CLK buffer: bench-side
  variants (cshunt 1e-17, gmin 1e-10, abstol 1e-10, vntol 1e-5, a sg13g2_buf_4, an RC in front of the buffer) all
  stopped 2.9-3.2 ns after some CLK rise; the cause was in ctl (armd, about 1 fF, lifted above VDDP at the RBL
  trip): docs/notes/checkerboard-trip-step.md.

## Why it is not on main yet

CPU time. The checkerboard on the extracted array takes about 23 CPU-minutes a corner (vntol copy at ss: 1,094
CPU-s to 823 of its 1,030 ns), against 18 on the schematic array; the access benches about 10 minutes a corner
with the 3 ms hold even at tmax 20 us. The whole CI is then about 225-250 CPU-minutes, about 115-125 minutes on two
cores, over the 100 minutes that CI keeps (and near the 120-minute limit). To land it, CI needs about 50
CPU-minutes back without weakening the design or a bench's case: candidates are the checkerboard's numerics on the
extracted array (trtol 12 stopped with the first circuit; the armd stop is now mended), the real hold in a bench of
its own at the corners where it settles differently, and the SVL bench's cost.

Also open before landing: the checkerboard at sf after the armd load, the power bench on the final sizes
(139 uW was with the PDM delay's smaller MIM), svlctl_modes after the PDM delay's MIM went back to 4.5 um, and the
pending items of signoff/pending (timing table, code bands, margins by code, bench conditions, the real hold at ss).
