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
rows. Unless a row says otherwise the figures are from run [J]: the whole CI (`env HOME= bash .ci/run` on a clean
clone of commit 9ea93d3, 8 cores, 2026-12-25), which ran every bench at every corner and ended SIGNOFF OPEN (every
failure listed in signoff/pending); after 9ea93d3 only README.md, docs/, the reasons in signoff/pending, comment
lines of the generated decks and an unused argument of scripts/gen_benches.py changed (run [K] below).
Earlier runs: [I] the CI of commit d61ae94 (2026-12-24); [H] the CI of commit 132b48d; [B] the margin benches on the
first circuit (2026-12-23); [S] copies of run folders run by ngspice alone (docs/notes/).

| row | limit | figure | where | state |
|-----|-------|--------|-------|-------|
| function_tt: checkerboard and inverse (march), bits right | 512 of 512 | 512 | tt | met |
| function: the same at every corner (14 ns clock, 20 ns wake cycle) | 512 of 512 | 512 at tt, ss, ff, sf and fs | all | met |
| t_access: clock edge to slowest Q (14 ns clock: reads after a 2 us hold, after a write, after 0.5 us in read mode, and four back to back in read mode with every Q toggling) | <= 6.0 ns | 6.246 ns (ss: the back-to-back reads 6.120-6.246, the others at most 5.876); tt 2.817, sf 3.814, fs 2.410, ff 1.840 | all | unmet at ss, pending (review F17: the back-to-back reads are the slowest; revision 2's read path mends it); schematic array (6.879 ns at ss in a trial with the extracted array, docs/design.md) |
| t_access_4ns (stretch) | <= 4.0 ns | 6.246 ns (ss) | all | unmet, gates nothing |
| read_margin, mean - 3 sigma, 30 samples, code 8 | >= 80 mV | 182.7 mV (fs, 1.08 V) | all, 1.08 and 1.32 V | met |
| write_margin, mean - 3 sigma, 30 samples, code 8 | >= 100 mV | 445.9 mV (ff, 1.08 V) | all, 1.08 and 1.32 V | met |
| sa_offset_sigma, 30 samples | <= 10 mV | 6.76 mV (ff); least 5.79 | all | met |
| hold_leakage, whole macro / 256, settled, inputs low and high | <= 400 pA | 395.5 pA | ff, 1.32 V, 85 C | met |
| hold_retention, bits read back after hold | 256 of 256 | 256 | ff | met |
| active_power, 50 MHz, write/read alternating | <= 150 uW | 110.4 uW | tt | met |
| retention_0v8 (stretch), cells holding their bit after a 0.8 V hold | 256 of 256 | 256 | all | met (stretch, gates nothing) |
| march_model, model_agreement | 0 errors, <= 10 % | not built (no model yet) | | open (pending) |
| trim_bench, trim_reset, trim_routed, trim slacks | 0, 0, 0, >= 0 | not built (no trim-search logic yet) | | open (pending) |
| rdy_quiet (own row, S1): RDY in hold and wake | <= 50 mV | 1.2 mV (ff) | all | met |
| decoder_onehot (own row, S2): wrong word lines | 0 | 0 | all | met |
| hold_headroom (own row, F1): V_M - V_S in hold, settled | >= 0.4 V | 0.4085 V (ss, 1.08 V); greatest 0.720 | all, 1.08 and 1.32 V | met |
| hold_snm (F1), mean - 3 sigma, 30 samples | >= 40 mV | 102.8 mV (ss); greatest 284.2 | ss, ff | met |
| slowest_read (own row, F17): the checkerboard's slowest read, CLK to the last Q | <= 6.0 ns | 6.204 ns (ss); tt 2.826, sf 3.813, fs 2.421, ff 1.815 | all | unmet at ss, pending (as t_access) |
| weak_cell_split (own row, F3): split at SAE, access device +3.5 sigma, in every read of its row | >= 50 mV | 101.0 mV (ss, in the back-to-back reads); sf 135.8 | ss, sf | met |
| hold_settled (own row, F7): two 1 us windows | <= 3 % | 0.012 % | ff | met |
| q_low_in_hold (own row, F2) | <= 0.1 V | 1.4 uV | ff | met |
| wake_wl (own row, F5): largest WL or RWL in the wake cycle | <= 0.1 V | 12.4 mV (ss); least 8.9 | all | met |

The drawn array (signoff/array.toml, run [J]): DRC clean (the kit's KLayout deck), LVS match, 4,170 um2;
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
time-out is about three times its CPU time on one core. The whole-macro transients are most of the time. They run
with gear and KLU at reltol 3e-4 where their figures are counts or levels (checkerboard, access_weak, hold, power,
retention) and at 1e-4 where a time is the figure (access); never at ngspice's default 1e-3, where a latch flipped
in one large step (review F16). The checkerboard also takes trtol 12. Inputs change at the CLK fall before the edge
that takes them, and Q is loaded by a kit buffer's input (heavier than a flip-flop's D pin, an eighth of its
devices). Against the same checkerboard at reltol 1e-4 with flip-flop loads, run [J]'s gave the same 512 bits at tt
and ss and its slowest read 0.7 ps (tt) and 22 ps (ss) earlier; the count and level benches gave the same counts,
levels within 0.8 mV and currents within 0.05 % at 3e-4 as at 1e-4 (docs/notes/reltol-latch-flip.md). A
checkerboard takes about 18 minutes of one core, an access bench 6.5. ngspice still stops now and then with
'timestep too small' at a slight change of any deck (the same note): every deck here was run at each of its corners
in run [J].

CI time, measured on clean clones of this 8-core machine (`env HOME= bash .ci/run`, from `git clone`, beside shared/):
- run [J] (commit 9ea93d3, 2026-12-25), 8 cores, 8 jobs: 1,551 s (25.9 minutes; signoff's spec group of
  sram16x16 1,526 s; four scratch checkerboards, copies of run folders, were still finishing in its first 4
  minutes). From its run folders about 181 CPU-minutes of simulation: the five checkerboards 90, access 32,
  access_weak 10, power 7.5, hold 7.4, sa_offset 7.1, retention 6.9, write_margin 5.8, svlctl_modes 5.1, wake 5.1,
  read_margin 3.2, the rest 2.
- run [J2] (the same commit, `env HOME= taskset -c 0,1 bash .ci/run`, 2 jobs, the machine otherwise idle): 5,468 s
  (91.1 minutes; spec group 5,422 s), SIGNOFF OPEN with the same table of figures as run [J]: within the 100
  minutes that review F10 asks and the 120 that CI has.
- run [K] (commit d22656c, the decks' comments and the docs changed since 9ea93d3), 8 cores: 1,631 s, SIGNOFF OPEN,
  the same table of figures as run [J].
- earlier: run [I] (commit d61ae94, 8 cores) 3,751 s; run [H] (commit 132b48d, 6 cores) 4,665 s, about 443
  CPU-minutes; the 2-core CI of those circuits was not measured (about 220 minutes estimated).

## Layout of the repository

- cells/: leaf blocks as xschem schematics (bitcell, rcell, msvl, lsvl, wsvl, rowdec, column, svlctl, ctl, dff,
  pgate, iso);
  all but column.sch (hand-written) and dff.sym are typed from device lists with the reason for each size by
  scripts/sch/<cell>.py (`make generated` retypes them and the other generated files).
- spice/: the array (typed by scripts/gen_array.py), the top sram16x16 and its estimated wire loads (typed by
  scripts/gen_top.py).
- benches/: ngspice decks; the whole-macro ones, and the lists of their reads (access.reads, checkerboard.reads)
  that meas/access.py reads, are typed by scripts/gen_benches.py.
- meas/: measurements the project writes (butterfly-square margins in read, write and hold, access time (the
  access bench's t_access and the checkerboard's slowest read), and
  meas/rules.py: the kit's LU.b and wide-metal spacing rules measured on a GDS), with tests in tests/.
- layout/: the drawn array as short Magic Tcl scripts (array.tcl, the hand-painted bitcell in bitcell.tcl, the M-SVL,
  L-SVL and replica loads in svl.tcl); `make layout` writes build/layout/array.gds (not committed);
  layout/plot_array.py draws docs/array_layout.png from it. signoff/array.toml judges it: DRC (the kit's KLayout
  deck), LVS (Magic and netgen against spice/array.spice with its leaves), extraction (capacitance) and the locked
  row on the drawn array's hold leakage (benches/array_hold.sp). `make rules` runs meas/rules.py on it.
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list.
