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
| checkerboard ss, sf | stopped ('timestep too small' at the bench's CLK buffer, 389.04 ns at ss, 116.3 ns at sf) before ctl's armd got its load; with it ss gives 512 bits, slowest read 3.780 ns (docs/notes/checkerboard-trip-step.md); in run [L] (below) 512 bits at every corner |
| hold ff | 355.1 pA a bit (395.5 on main's schematic macro), 256 bits kept, windows 0.05 % apart, Q at most 8.6 uV, largest WL/RWL 1.1 mV at the hold edge and 15 uV in hold |
| svl_levels, five corners | bands met at code 8 after the M-SVL's second sizes (docs/notes/svl-band-power-extracted.md); codes monotonic |
| wake, five corners | largest WL or RWL in the wake cycle 1.8-2.1 mV (CLK high 40 ns at the wake edge) |
| ctl_seq, svlctl_modes, retention | WLEN at hold and wake-like edges at most 14.6 mV; WRDY and WSK at most 6.8 mV; 256 bits at 0.8 V at all five corners |
| access_weak ss, sf | splits 134.7-145.2 mV (ss) and 151.0-163.0 mV (sf) in the reads of row 15 before the hold; the read after the hold printed about 0 mV: a bench fault, not the circuit's (below) |
| power tt | 153.9 uW against 150 before the W-SVL's nSwd went from 7 to 4 um; 143.7 uW after (run [L]) |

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

## Clean-clone CI of the branch (run [L], commit e678c8a)

`git clone -b r2-int` beside ../shared, `env HOME= bash .ci/run` on 8 cores: exit 0, 2,155 s, SIGNOFF OPEN with
every failure in signoff/pending (only the model and trim-logic rows fail). Figures (extracted array, periphery
schematic, code 8): function 512 bits at all five corners; t_access 4.055 ns at ss (0.948-4.055 over the five
corners; the 4 ns stretch missed at ss); slowest_read 3.668 ns at ss; read margin 206.3 mV (fs, 1.08 V), write
margin 423.6 mV (ff, 1.08 V), SA sigma 6.76 mV; hold 355.1 pA a bit at ff, 256 kept, windows 0.054 % apart;
active power 143.7 uW at tt; weak cell's split 138.5 mV (ss), 162.3 (sf); hold SNM 115.4 mV (ss); hold headroom
0.408 V; wake_wl 2.1 mV; wl_rise_read 0.339 ns; vm_write_band 29.2 mV (ff), vw_read_band 49.0 mV (fs); codes
monotonic; wrdy_quiet 6.8 mV; ctl_no_access_hold_wake 14.6 mV; hold_edge_wl 1.1 mV, hold_wl 15 uV.

Simulation time of that run (each run folder's run.log time less its run.sp time, one ngspice thread each, eight at
a time), minutes: checkerboard 120.8 (5 runs), access 52.8 (5), access_weak 15.0 (2), svl_levels 13.9 (5), hold
8.7, power 8.1, rowdec_tb 7.9, retention 6.8, sa_offset 6.8, write_margin 6.4, svlctl_modes 5.8, wake 4.5,
read_margin 3.7, ctl_seq 3.6, hold_snm 0.4: 265 in all, against about 181 for main's run [J] (README). Scaled from
run [J]'s 91 minutes on two cores, this CI would take about 133 minutes pinned to two cores: over the 100 minutes
that CI keeps and over the 120-minute limit. It was not run on two cores.

## Why it is not on main yet

CPU time (run [L] above): the checkerboard on the extracted array takes about 24 minutes a corner against 18 on
the schematic array, the access benches about 10.5 minutes a corner (the 3 ms hold included, at tmax 20 us). To land it, CI needs about 50
CPU-minutes back without weakening the design or a bench's case: candidates are the checkerboard's numerics on the
extracted array (trtol 12 stopped with the first circuit; the armd stop is now mended), the real hold in a bench of
its own at the corners where it settles differently, and the SVL bench's cost.

Run [L] ran every bench of the configuration once on the final sizes (the checkerboard at sf, the power bench,
svlctl_modes included). Still open: the pending items of signoff/pending (timing table, code bands, margins by
code, bench conditions, the real hold at ss), and the thin bands (V_M 0.8 mV inside its limit at ff, V_W 1.0 mV at
fs).

Tried after run [L] (copies of its checkerboard run folders, ngspice alone): trtol 12 in place of 7 stopped at tt
with 'timestep too small' at the bench's CLK buffer at 247.2 ns (254 CPU-s in), so it is not the lever on this
circuit either; the ss copy was stopped unfinished. The same tt folder at trtol 7, alone on the machine: 1,374 CPU-s
(22.9 minutes), 512 bits: the checkerboard's cost on the extracted array is its own, not the eight-way load's.

## Landed

After the CI-time changes of docs/notes/ci-time-revision2.md (commit 7e18d84), the clean-clone CI ran green on six
cores (README run [M], 3,238 s with other simulations on the same cores) and on two (run [M2], 6,893 s = 114.9
minutes, 224 CPU-minutes), SIGNOFF OPEN with every failure in signoff/pending, and the branch was merged into main.
