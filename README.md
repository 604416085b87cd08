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
 | WL drivers   |   | SA, Q latch                 | | hold switch, | | pSmd         | | diode clamp |
 | on VW        |   +--^-----------------------+--+ | nSwd, bleed  | +--+-----------+ |             |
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

All sram16x16 figures are from ngspice on the leaf schematics (junction areas from the kit's models) with
estimated wire loads (spice/wireload.spice): the schematic view. The array is drawn and extracted in its own
configuration (signoff/array.toml, below), but the macro's benches do not simulate the extracted array yet
(signoff/pending, array-extracted-in-macro), although the specification asks for it in the access-time and hold
rows. Unless a row says otherwise the figures are from run [I]: the whole CI (`env HOME= bash .ci/run` on a clean
clone of commit d61ae94, 8 cores, 2026-12-24), which ran every bench at every corner and ended SIGNOFF FAIL on one
item only: the pending row of hold_leakage, which that run met, had not been removed (it is removed since; no
circuit, bench or configuration changed after d61ae94). Earlier runs: [H] the CI of commit 132b48d; [B] the margin
benches on the first circuit (2026-12-23); [S] copies of run folders run by ngspice alone (docs/notes/).

| row | limit | figure | where | state |
|-----|-------|--------|-------|-------|
| function_tt: checkerboard and inverse (march), bits right | 512 of 512 | 512 | tt | met |
| function: the same at every corner (14 ns clock) | 512 of 512 | 512 at tt, ss, ff, sf and fs | all | met |
| t_access: clock edge to slowest Q (reads after a 2 us hold, after 0.5 us in read mode, after a write) | <= 6.0 ns | 5.872 ns (ss); least 1.838 (ff) | all | met (schematic array; 6.879 ns at ss in a trial with the extracted array, docs/design.md) |
| t_access_4ns (stretch) | <= 4.0 ns | 5.872 ns (ss) | all | unmet, gates nothing |
| read_margin, mean - 3 sigma, 30 samples, code 8 | >= 80 mV | 182.7 mV (fs, 1.08 V) | all, 1.08 and 1.32 V | met |
| write_margin, mean - 3 sigma, 30 samples, code 8 | >= 100 mV | 445.9 mV (ff, 1.08 V) | all, 1.08 and 1.32 V | met |
| sa_offset_sigma, 30 samples | <= 10 mV | 6.76 mV (ff); least 5.79 | all | met |
| hold_leakage, whole macro / 256, settled, inputs low and high | <= 400 pA | 395.5 pA | ff, 1.32 V, 85 C | met |
| hold_retention, bits read back after hold | 256 of 256 | 256 | ff | met |
| active_power, 50 MHz, write/read alternating | <= 150 uW | 109.9 uW | tt | met |
| retention_0v8 (stretch), cells holding their bit after a 0.8 V hold | 256 of 256 | 256 | all | met (stretch, gates nothing) |
| march_model, model_agreement | 0 errors, <= 10 % | not built (no model yet) | | open (pending) |
| trim_bench, trim_reset, trim_routed, trim slacks | 0, 0, 0, >= 0 | not built (no trim-search logic yet) | | open (pending) |
| rdy_quiet (own row, S1): RDY in hold and wake | <= 50 mV | 1.2 mV (ff) | all | met |
| decoder_onehot (own row, S2): wrong word lines | 0 | 0 | all | met |
| hold_headroom (own row, F1): V_M - V_S in hold, settled | >= 0.4 V | 0.4085 V (ss, 1.08 V); greatest 0.720 | all, 1.08 and 1.32 V | met |
| hold_snm (F1), mean - 3 sigma, 30 samples | >= 40 mV | 102.8 mV (ss); greatest 284.2 | ss, ff | met |
| weak_cell_split (own row, F3): split at SAE, access device +3.5 sigma | >= 50 mV | 112.3 mV (ss); sf 144.8 | ss, sf | met |
| hold_settled (own row, F7): two 1 us windows | <= 3 % | 0.012 % | ff | met |
| q_low_in_hold (own row, F2) | <= 0.1 V | 1.3 uV | ff | met |
| wake_wl (own row, F5): largest WL or RWL in the wake cycle | <= 0.1 V | 12.4 mV (ss); least 8.9 | all | met |

The drawn array (signoff/array.toml, run [I]): DRC clean (the kit's KLayout deck), LVS match, 4,170 um2;
array_hold_leakage (locked, extracted) 188.8 pA a bit at ff, least 0.032 (ss; 1.64 at tt in the drawing's own run, docs/design.md), limit 400; the own LU.b and
wide-metal check (`make rules`): 0 violations, farthest N+ 14.8 um from a substrate tie. Its three own rows stand in
signoff/pending with a 'tool:' reason (signoff runs a command bench only if it reads a netlist).

![The drawn array](docs/array_layout.png)

Trim: code 8 at every corner (first cut: every code 0 to 15 passes both margins at 1.08 V, so the margins do not
bound it; the trim search is not built). The SVL steps in the typical checkerboard run: V_M about 0.78 V in write
and VDD in read, V_W at VDD in write and about 0.85-0.9 V in read, V_W at 0 in the hold after power-up
(docs/svl_levels_tt.png, schematic, from `signoff sim signoff/sram16x16.toml checkerboard --corner tt` on
2026-12-23 on the first circuit (before the L-SVL, the isolation gates and the 14 ns checkerboard clock), plotted by
scripts/plot_svl.py; it was not redrawn for this circuit).

![SVL levels](docs/svl_levels_tt.png)

## Use

Required tools: ngspice, xschem, Magic, netgen, KLayout (with its Python module) and `signoff`, with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk). `signoff` is
the project's sign-off: it runs the benches at every corner and holds each figure to the locked specification. Only
its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending (printed at the end of every test run), and `SIGNOFF FAIL` fails CI.

On a fresh machine, from the repository's root:

    bash .ci/setup && make main     # the main job: the whole macro at typical, checkerboard; prints bits_ok
    bash .ci/setup && make test     # the tests: netlists, own tests, the drawn array and its own rule
                                    # check, signoff run on each configuration, signoff/pending

`make netlist` writes the leaf cells' SPICE from cells/*.sch into build/ with the kit's xschemrc. CI (.ci/run) runs
the second command and prints the time it took at its end. `signoff run` runs as many benches at once as the
machine has cores (`JOBS`, from nproc), the whole-macro transients first, each ngspice on one thread; each bench's
time-out is sized for one core. The whole-macro transients are most of the time: they run at reltol 1e-4 (at 5e-4
and 3e-4 the checkerboard and access_weak stopped at ss, also after the L-SVL lost its poly resistor;
docs/notes/lsvl-diode-only.md), and a checkerboard takes about 54 minutes of one core.

CI time, measured on clean clones of this 8-core machine:
- run [I] (commit d61ae94, 2026-12-24, `env HOME= bash .ci/run`, 8 jobs, helpers' runs on the same machine): 3,751 s
  (62.5 minutes; signoff's spec group of sram16x16 3,708 s): over the aim of 30 minutes on 8 cores. Its five
  checkerboards ran side by side for 50 minutes each.
- run [H] (commit 132b48d, 6 cores): 4,665 s; from its per-run times about 443 CPU-minutes in all, the five
  checkerboards 272, access 52, access_weak 19, wake 18, hold 17, power 16, sa_offset 12, retention 11, the rest 27.
- 2 cores: not measured on this circuit; from run [H]'s CPU time it needs about 220 minutes, over the 120 allowed.
The 2-core CI within 100 minutes (review F10) is not met: the whole-macro transients need reltol 1e-4 (looser
tolerances stopped them, with and without the L-SVL's former poly resistor), and a checkerboard costs about 54
minutes of one core.

## Layout of the repository

- cells/: leaf blocks as xschem schematics (bitcell, rcell, msvl, lsvl, wsvl, rowdec, column, svlctl, ctl, dff,
  pgate, iso);
  all but column.sch (hand-written) and dff.sym are typed from device lists with the reason for each size by
  scripts/sch/<cell>.py (`make generated` retypes them and the other generated files).
- spice/: the array (typed by scripts/gen_array.py), the top sram16x16 and its estimated wire loads (typed by
  scripts/gen_top.py).
- benches/: ngspice decks; the whole-macro ones are typed by scripts/gen_benches.py.
- meas/: measurements the project writes (butterfly-square margins in read, write and hold, access time, and
  meas/rules.py: the kit's LU.b and wide-metal spacing rules measured on a GDS), with tests in tests/.
- layout/: the drawn array as short Magic Tcl scripts (array.tcl, the hand-painted bitcell in bitcell.tcl, the M-SVL,
  L-SVL and replica loads in svl.tcl); `make layout` writes build/layout/array.gds (not committed);
  layout/plot_array.py draws docs/array_layout.png from it. signoff/array.toml judges it: DRC (the kit's KLayout
  deck), LVS (Magic and netgen against spice/array.spice with its leaves), extraction (capacitance) and the locked
  row on the drawn array's hold leakage (benches/array_hold.sp). `make rules` runs meas/rules.py on it.
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list.
