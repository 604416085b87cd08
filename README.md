# sram16x16: a 16 x 16 single-supply SVL SRAM hard macro on IHP SG13G2

sram16x16 is a 256-bit (16 words of 16 bits), single-port, synchronous SRAM hard macro for the sensor buffers of a
wearable ECG and activity-monitor chip, on IHP SG13G2 with sg13_lv MOS only. It runs from one 1.08 to 1.32 V rail
from -20 to 85 C, reads in 6 ns from the clock edge, and keeps its data through long standby at low leakage. It
uses the self-controllable voltage level (SVL) technique of Enomoto and Kobayashi ("Single-Power-Supply
Six-Transistor CMOS SRAM Enabling Low-Voltage Writing, Low-Voltage Reading, and Low Standby Power Consumption",
IEICE Trans. Electron., 2023, sections 2.2 to 2.4): an M-SVL steps the cell supply V_M down in write and hold, and a
W-SVL steps the word-line supply V_W down in read and to 0 in hold, each of a pull-up pMOS, a pull-down nMOS
follower of trimmable binary-weighted legs, and a bypass switch that discharges its node on entry to a mode. Four
static pins TRIM[3:0] set the legs of both SVLs.

```
 CLK EN WE A[3:0] D[15:0]                                        TRIM[3:0] (static, both SVLs)
   |  |  |   |      |   always on: array, msvl, lsvl, wsvl, svlctl, iso, pgate   |
   |  |  |  [iso: gates on VDD, forced low until VDDP is up; Q clamps]           |
   |  +--|---|------|------------------------------+                      |
 +-v-----v---v------v--------------+   WER        +-v----------------------v--+ PGB  +-------+
 | ctl (on VDDP): registers,       |------------->| svlctl: EN capture, wake, |----->| pgate |-> VDDP
 | PREB WLEN WEN SAE QEN           |<--- RDY -----| VPOK, CM PDM PCW NCW NDW  |      +-------+
 +--+--------+----------+----------+   RBL        +--+----------------+-------+
    | AR     | WLEN     | PREB WEN SAE QEN DR        | PCW NCW NDW NDB | CM PDM ENR
 +--v--------v--+   +---v--------------------------+ +v-------------+ +v-------------+ +-------------+
 | rowdec       |<VW| column x16 (on VDDP): pre-  | | wsvl: pSw,   | | msvl: pSm,   | | lsvl: nSs   |
 | (on VDDP),   |   | charge, write driver, latch | | nSw legs +   | | nSm legs,    | | footer,     |
 | WL drivers   |   | SA, Q latch                 | | hold switch, | | pSmd         | | rhigh sink, |
 | on VW        |   +--^-----------------------+--+ | nSwd, bleed  | +--+-----------+ | diode clamp |
 +---+----------+      | BL/BLB x16            | Q[15:0] +----------+    | VM        +--+----------+
     | WL[15:0], RWL   |                                                 |              | VS
 +---v-----------------+-------------------------------------------------v--------------v---+
 | array: 16 x 16 bitcells + replica column (RBL, K = 4) + dummy column load, with msvl and lsvl |
 +------------------------------------------------------------------------------------------+
```

Blocks, ports, the mode logic and the cycle: [docs/design.md](docs/design.md). The plan it follows and its review:
../shared/architecture.md and ../shared/design-review.md (not part of this repository); the project's review table
is [docs/review.md](docs/review.md). Design failures met on the way, each with its cause and fix: docs/notes/.

## Results

All figures are from ngspice on the leaf schematics (junction areas from the kit's models) with estimated wire
loads (spice/wireload.spice): the schematic view. The array is not drawn yet, so no figure is from an extracted
layout, although the specification asks for the extracted array in the access-time and hold rows. Runs: [A]
`signoff run signoff/sram16x16.toml -j 5` (2026-12-23; checkerboard, access); [B] `signoff sim
signoff/sram16x16.toml read_margin|write_margin --corner C --samples 30 --at vdd=1.08,1.32` (2026-12-23); [C]
`signoff sim ... sa_offset --samples 30` (2026-12-23; tt, ss, ff on the column's development configuration, sf and
fs on signoff/sram16x16.toml); [D] `signoff sim signoff/sram16x16.toml power --corner tt` (2026-12-23, and again
2026-12-24 with the same figure); [E] `signoff sim signoff/sram16x16.toml hold --corner ff` (2026-12-24, the bench
from a supply ramp); [F] `signoff sim signoff/sram16x16.toml svlctl_modes rowdec_tb` (2026-12-23); [R] `signoff
sim signoff/sram16x16.toml retention --corner tt,ss,ff,sf,fs -j 5` (2026-12-24); [S] the checkerboard deck
(benches/checkerboard.sp) at each corner, copies of its signoff run folder run by ngspice alone, one core each
(2026-12-24, docs/notes/checkerboard-timestep.md); [G] the whole CI (`bash .ci/run` on two clean clones, 2026-12-24, at
commit 1f240cc), which ran every bench again at every corner and gave the figures below (its table:
build/signoff/sram16x16/spec/table.md), SIGNOFF OPEN: 512 of 512 at all five corners, retention 256 at all five,
t_access 5.28 ns at ss, hold leakage 571.7 pA a bit.

| row | limit | figure | where | state | run |
|-----|-------|--------|-------|-------|-----|
| function_tt: checkerboard and inverse (march), bits right | 512 of 512 | 512 | tt | met | [A], [S], [G] |
| function: the same at every corner | 512 of 512 | 512 at tt, ss, ff, sf and fs | all | met | [S], [G] |
| t_access: clock edge to slowest Q | <= 6.0 ns | 5.28 ns (ss); tt 2.65, ff 1.78, sf 3.39, fs 2.30 | all | met on the schematic | [A] |
| t_access_4ns (stretch) | <= 4.0 ns | 5.28 ns (ss) | all | unmet, gates nothing | [A] |
| read_margin, mean - 3 sigma, 30 samples, code 8 | >= 80 mV | 202.8 mV (fs, 1.08 V); tt 284.3, ss 346.0, ff 204.3, sf 349.3 at 1.08 V | all, 1.08 and 1.32 V | met | [B] |
| write_margin, mean - 3 sigma, 30 samples, code 8 | >= 100 mV | 445.5 mV (ff, 1.08 V) | all, 1.08 and 1.32 V | met | [B] |
| sa_offset_sigma, 30 samples | <= 10 mV | 6.77 mV (ff); tt 6.21, ss 5.80, sf 5.93, fs 6.56 | all | met | [C] |
| hold_leakage, whole macro / 256 | <= 400 pA | 571.7 pA (146 nA in all; V_M 0.617 V, V_W 9 mV in hold) | ff, 1.32 V, 85 C | unmet (pending) | [E] |
| hold_retention, bits read back after hold | 256 of 256 | 256 | ff | met | [E] |
| active_power, 50 MHz, write/read alternating | <= 150 uW | 105.7 uW | tt | met | [D] |
| retention_0v8 (stretch), bits after a 0.8 V hold | 256 of 256 | 256 at tt, ss, ff, sf and fs | all | met (stretch, gates nothing) | [R] |
| march_model, model_agreement | 0 errors, <= 10 % | not built (no model yet) | | open (pending) | |
| trim_bench, trim_reset, trim_routed, trim slacks | 0, 0, 0, >= 0 | not built (no trim-search logic yet) | | open (pending) | |
| rdy_quiet (own row, S1): RDY in hold and wake | <= 50 mV | 1.4 mV (ff) | all | met | [F] |
| decoder_onehot (own row, S2): wrong word lines | 0 | 0 | all | met | [F] |

Trim: code 8 at every corner (first cut: every code 0 to 15 passes both margins at 1.08 V, so the margins do not
bound it; the trim search is not built). The SVL steps in the typical checkerboard run: V_M about 0.78 V in write
and VDD in read, V_W at VDD in write and about 0.85-0.9 V in read, V_W at 0 in the hold after power-up
(docs/svl_levels_tt.png, schematic, from `signoff sim signoff/sram16x16.toml checkerboard --corner tt` on
2026-12-23 at the design before the last svlctl change, plotted by scripts/plot_svl.py; run [A]'s tt checkerboard
of the final design also gave 512 of 512).

![SVL levels](docs/svl_levels_tt.png)

## Use

Required tools: ngspice, xschem and `signoff`, with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk). `signoff` is
the project's sign-off: it runs the benches at every corner and holds each figure to the locked specification. Only
its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending (printed at the end of every test run), and `SIGNOFF FAIL` fails CI.

On a fresh machine, from the repository's root:

    bash .ci/setup && make main     # the main job: the whole macro at typical, checkerboard; prints bits_ok
    bash .ci/setup && make test     # the tests: netlists, own tests, signoff run, signoff/pending

`make netlist` writes the leaf cells' SPICE from cells/*.sch into build/ with the kit's xschemrc. CI (.ci/run) runs
the second command and prints the time it took at its end. `signoff run` runs as many benches at once as the
machine has cores (`JOBS`, from nproc), each ngspice on one thread; each bench's time-out is sized for one core. The
whole-macro transients are most of the time (about 0.44 CPU-minutes a 20 ns cycle; a checkerboard about 28 minutes,
docs/notes/checkerboard-timestep.md). Run [G] on clean clones (commit 1f240cc), both at
once on this 8-core machine: 2,623 s (44 minutes) on 6 cores (`taskset -c 2-7`), and 7,677 s (128 minutes, 253
CPU-minutes) on 2 cores (`env HOME= taskset -c 0,1 bash .ci/run`), both SIGNOFF OPEN. The 2-core run is over CI's
120 minutes: not yet met (review F10). sa_offset has since taken a 20 ps step in place of 5 ps (offsets within
0.09 mV over its 150 samples, `signoff sim signoff/sram16x16.toml sa_offset --corner tt,ss,ff,sf,fs --samples 30`;
about 20 CPU-minutes less); the 2-core CI has not been run again since.

## Layout of the repository

- cells/: leaf blocks as xschem schematics (bitcell, rcell, msvl, lsvl, wsvl, rowdec, column, svlctl, ctl, dff,
  pgate, iso);
  all but column.sch (hand-written) and dff.sym are typed from device lists with the reason for each size by
  scripts/sch/<cell>.py (`make generated` retypes them and the other generated files).
- spice/: the array (typed by scripts/gen_array.py), the top sram16x16 and its estimated wire loads (typed by
  scripts/gen_top.py).
- benches/: ngspice decks; the whole-macro ones are typed by scripts/gen_benches.py.
- meas/: measurements the project writes (butterfly-square margins, access time), with tests in tests/.
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list.
