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
 | ctl (on VDDP): latches, ACCESS, |------------->| svlctl: EN capture, wake, |----->| pgate |-> VDDP
 | PREB WLEN WEN SAE QEN           |<--- WRDY ----| VPOK, CM PDM WSK PCW NCW  |      +-------+
 +--+--------+----------+----------+   RBL        +--+----------------+-------+
    | AR     | WLEN     | PREB WEN SAE QEN DR        | PCW NCW NDW NDB | CM PDM ENR
 +--v--------v--+   +---v--------------------------+ +v-------------+ +v-------------+ +-------------+
 | rowdec       |<VW| column x16 (on VDDP): pre-  | | wsvl: pSw,   | | msvl: pSm,   | | lsvl: nSs   |
 | (on VDDP),   |   | charge, write driver, latch | | nSw legs +   | | nSm legs,    | | footer,     |
 | WL drivers   |   | SA, Q latch                 | | hold switch, | | pSmd, write  | | diode clamp |
 | on VW, clamps|   +--^-----------------------+--+ | nSwd, bias   | | sink (WSK)   | |             |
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

Revision 2 of the plan (../shared/architecture.md; review findings F11-F15 and G1-G3): the supplies idle at their
read levels, a read waits for no supply, a write's word line waits for WRDY, and the CLK low phase restores the read
levels after a write. All sram16x16 figures are from ngspice on the macro with the drawn array extracted
(capacitance only, from layout/array.tcl through signoff's extraction) and the periphery as leaf schematics
(junction areas from the kit's models) with its own estimated wire loads (spice/wireload.spice): the specification
asks for the extracted array in the access-time and hold rows. Unless a row says otherwise the figures are from run
[O]: the whole CI (`env HOME= bash .ci/run` on a clean clone of commit 320aabc, 8 cores, 2026-12-26), which ran
every bench at every corner and ended SIGNOFF OPEN (every failure listed in signoff/pending; the failures are the
model and trim-search rows, not built yet). Since run [N] (commit a738764, 2026-12-25) svlctl's PDM one-shot
re-arms within the CLK low phase, so every write of a burst gets the write assist, and the SVL bench makes two
writes back to back (docs/notes/svlctl-pdm-rearm.md). Since run [M] (commit 7e18d84, the same circuit) the checkerboard and
the access benches run at a 12 ns clock (CLK high 7 ns, low 5 ns: the datasheet's minima, docs/notes/timing-table.md)
and the margin and decoder benches at the macro's own levels (review F13, docs/design.md). Earlier: [M] and [M2]
(commit 7e18d84 on 6 and 2 cores); [L] the CI of the revision-2 branch before its CI-time changes
(docs/notes/revision2-integration.md); [J] the CI of the first circuit (schematic array); [S] copies of run folders
run by ngspice alone (docs/notes/).

| row | limit | figure | where | state |
|-----|-------|--------|-------|-------|
| function_tt: checkerboard and inverse (march), bits right | 512 of 512 | 512 | tt | met |
| function: the same at every corner (12 ns clock: CLK high 7 ns, low 5 ns, the datasheet's minima; 20 ns wake cycle) | 512 of 512 | 512 at tt, ss, ff, sf and fs | all | met |
| t_access: clock edge to slowest Q (the checkerboard's clock: reads right after writes, after 0.5 us in read mode, two back to back with every Q toggling, after a 3 ms hold) | <= 6.0 ns | 4.078 ns (ss: the first read after the hold; the others 3.53-3.73); tt 1.522, sf 2.318, fs 1.263, ff 0.954 | all | met |
| t_access_4ns (stretch) | <= 4.0 ns | 4.078 ns (ss) | all | unmet at ss, gates nothing |
| read_margin, mean - 3 sigma, 30 samples, code 8, at the highest V_W a read sees | >= 80 mV | 173.0 mV (fs, 1.08 V) | all, 1.08 and 1.32 V | met |
| write_margin, mean - 3 sigma, 30 samples, code 8, at V_M at the word line's rise (the SVL bench's, in a first write and in a write right after a write alike) | >= 100 mV | 415.4 mV (ff, 1.08 V) | all, 1.08 and 1.32 V | met |
| sa_offset_sigma, 30 samples | <= 10 mV | 6.76 mV (ff); least 5.79 (ss) | all | met |
| hold_leakage, whole macro / 256, settled, inputs low and high | <= 400 pA | 355.9 pA | ff, 1.32 V, 85 C | met |
| hold_retention, bits read back after hold | 256 of 256 | 256 | ff | met |
| active_power, 50 MHz, write/read alternating | <= 150 uW | 143.9 uW | tt | met |
| retention_0v8 (stretch), cells holding their bit after a 0.8 V hold | 256 of 256 | 256 at every corner (the deck at trtol 6; in run [O] the sf run stopped in the supply ramp, docs/notes/svlctl-pdm-rearm.md) | all | met (stretch, gates nothing) |
| march_model, model_agreement | 0 errors, <= 10 % | not built (no model yet) | | open (pending) |
| trim_bench, trim_reset, trim_routed, trim slacks | 0, 0, 0, >= 0 | not built (no trim-search logic yet) | | open (pending) |
| wrdy_quiet (own row, S1): WRDY and WSK through hold and wake cycles | <= 50 mV | 6.8 mV (ff) | all | met |
| decoder_onehot (own row, S2): wrong word lines | 0 | 0 | all | met |
| wl_rise_read (own row, F11, F13): WLEN 50 % to WL 50 %, drawn loads, WLEN from ctl's stage, V_W from the W-SVL | <= 0.5 ns | 0.494 ns (RWL) | ss | met (6 ps to spare) |
| ctl_no_access_hold_wake (own row, G2): WLEN at a hold edge and a wake-like edge | <= 0.1 V | 14.6 mV (ff) | tt, ss, ff | met |
| hold_headroom (own row, F1): V_M - V_S in hold, settled | >= 0.4 V | 0.408 V (ss, 1.08 V); greatest 0.719 | all, 1.08 and 1.32 V | met |
| hold_snm (F1), mean - 3 sigma, 30 samples | >= 40 mV | 115.4 mV (ss); greatest 274.8 | ss, ff | met |
| slowest_read (own row, F17): the checkerboard's slowest read, CLK to the last Q | <= 6.0 ns | 3.722 ns (ss); tt 1.526, sf 2.323, fs 1.232, ff 0.957 | all | met |
| weak_cell_split (own row, F3): split at SAE, access device +3.5 sigma, in every read of its row | >= 50 mV | 139.5 mV (ss); sf 161.2 | ss, sf | met |
| hold_settled (own row, F7): two 1 us windows | <= 3 % | 0.054 % | ff | met |
| q_low_in_hold (own row, F2) | <= 0.1 V | 8.6 uV | ff | met |
| hold_edge_wl (own row, G2): largest WL or RWL in a hold edge's cycle, right after a read | <= 0.1 V | 1.1 mV | ff | met |
| hold_wl (own row, F14): largest WL or RWL in hold | <= 20 mV | 15 uV | ff | met |
| wake_wl (own row, F5): largest WL or RWL in the wake cycle | <= 0.1 V | 2.1 mV (sf); least 1.8 | all | met |
| vm_write_band (own row, F15): V_M at the write's word-line rise against its write level, code 8 | <= 30 mV | 29.2 mV (ff); least 2.0 (sf) | all | met (thin; at other codes see signoff/pending, svl-bands-codes) |
| vm_write_band_b2b (own row, F15, B5): the same in a second write right after the first (t_CKL 5 ns) | <= 30 mV | 29.7 mV (ff); least 1.9 (sf) | all | met (thin, as above) |
| vw_read_band (own row, F15): V_W at the CLK rise after a write (t_CKL 5 ns) against its read level, code 8 | <= 50 mV | 49.0 mV (fs); least 5.8 (sf) | all | met (thin; as above) |
| vm_codes_monotonic, vw_codes_monotonic (own rows, G1): steps of codes 0..15 that do not rise | 0 | 0 | all | met |

The weakest figures: t_access at ss sits in the first read after a wake, when V_W has not reached its read level
after a 20 ns wake cycle; the SVL bands at code 8 are within 1 mV of their limits at ff (V_M) and fs (V_W), and at
code 0 they miss at every corner but fs (V_M 47.5 mV and V_W 84.6 mV at tt, `make codes` on 2026-12-26), which
signoff/pending carries (svl-bands-codes). At code 0 the macro also fails at ss: a write in 2 of 30 mismatch samples
and the read after 0.5 us in read (`make codes`, signoff/pending margins-by-code), so the trim search must not pick
it there. At the crossing ss, 1.08 V, 85 C the V_W band is 66.1 mV (signoff/pending, crossing-vw-band).

The drawn array (signoff/array.toml, run [O]; unchanged since run [N]): DRC clean (the kit's KLayout deck), LVS match, 4,312 um2;
array_hold_leakage (locked, extracted) 190.2 pA a bit at ff, least 0.038 (ss), limit 400; the own LU.b and
wide-metal check (`make rules`): 0 violations, farthest N+ 14.8 um from a substrate tie. Its three own rows stand in signoff/pending with a 'tool:' reason (signoff runs a command bench only
if it reads a netlist).

![The drawn array](docs/array_layout.png)

Trim: code 8 at every corner (first cut: every code 0 to 15 passes both margins at 1.08 V, so the margins do not
bound it; the trim search is not built). The SVL steps in the typical checkerboard run: V_M at its hold level (about
0.6 V) and V_W at 0 in the hold after power-up; from the wake on both idle at their read levels (V_M at VDD, V_W
about 0.9 V); in each write's CLK-high phase, the 16 writes back to back included, V_M steps down to about 0.76 V
and V_W up to VDD, and the low phase restores the read levels (docs/svl_levels_tt.png: the array extracted,
periphery schematic, the tt checkerboard of run [O], plotted by scripts/plot_svl.py). V_M at WLEN's rise in the
checkerboard's 32 writes lies within 10.7 mV of its write level at tt, 21.9 at ss, 25.2 at ff, 11.0 at sf and 21.1
at fs (a scratch copy of the checkerboard deck that also saves WLEN, 2026-12-26, docs/notes/svlctl-pdm-rearm.md).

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
with gear and KLU at reltol 3e-4, never at ngspice's default 1e-3, where a latch flipped in one large step (review
F16; docs/notes/reltol-latch-flip.md: counts the same and levels within 0.8 mV at 3e-4 as at 1e-4). The access
benches, whose figure is a time, take trtol 6 (trtol 7 and 8 each stopped at some corner): at tt each read was 7 to 13
ps later (at most 0.9 %, at trtol 8 on the 14 ns clock) than at 1e-4 with trtol 3, in about half the CPU time (docs/notes/ci-time-revision2.md); their supply is typed in 1 ns pieces wherever
the clock runs (without them a read after the hold went wrong at 3e-4). Inputs change at the CLK fall before the
edge that takes them: that is the input timing the macro needs until the timing table is measured (D in particular
must be held until the CLK fall: a D hold of 1.0 ns loses writes at ss). Q is loaded by a kit buffer's input. On the extracted array a checkerboard takes about 23
minutes of one core (87 % of it the models' load), an access bench about 5.5. ngspice still stops now and then with
'timestep too small' at a slight change of any deck (the same notes): every deck here was run at each of its
corners in run [O], but for the retention deck, whose sf run stopped there and which was then given trtol 6 and run
at each corner alone (docs/notes/svlctl-pdm-rearm.md).

CI time, measured on clean clones of this 8-core machine (`env HOME= bash .ci/run`, from `git clone`, beside shared/):
- run [O] (commit 320aabc, 2026-12-26, 8 jobs, the machine otherwise idle): 2,290 s, SIGNOFF OPEN with the table
  above. Its run folders took 282 minutes of wall time between them with eight at once (the five checkerboards 146,
  access 35, access_weak 15, svl_levels 13, hold 12, power 11, rowdec_tb 9, write_margin 9, sa_offset 9,
  retention 7, wake 6, read_margin 6, the rest 5): more than one core's time, since eight runs share the machine.
- run [N] (commit a738764, 2026-12-25, 8 jobs, beside two timing runs and the code sweep, `make codes`, on the
  same cores): 3,086 s, SIGNOFF OPEN with the table above. Not measured on two cores; its decks cost less than
  [M2]'s (the checkerboard's 64 cycles at 12 ns in place of 14).
- run [M2] (commit 7e18d84, 2026-12-25, `env HOME= taskset -c 0,1 bash .ci/run`, 2 jobs): 6,893 s (114.9
  minutes), SIGNOFF OPEN with the same table as run [M]. Cores 2-7 meanwhile ran run [M] and other simulations, so the
  memory was shared. Within the 120 minutes that CI has, over the 100 that review F10 keeps as a margin: 224
  CPU-minutes of simulation (its run folders: the five checkerboards 124, access 27, access_weak 10, hold 9.7,
  svl_levels 9.0, power 8.6, sa_offset 7.6, write_margin 6.5, retention 5.5, rowdec_tb 5.0, wake 4.1, read_margin
  3.7, the rest 3.4). The checkerboards alone are 62 of the minutes on two cores (docs/notes/ci-time-revision2.md).
- run [M] (the same commit, `taskset -c 2-7`, 6 jobs, beside run [M2] and up to four other simulations): 3,238 s.
- run [L] (the revision-2 branch before its CI-time changes, 8 cores): 2,155 s, about 265 CPU-minutes.
- first circuit (schematic array): run [J] (commit 9ea93d3) 1,551 s on 8 cores, about 181 CPU-minutes; run [J2]
  (the same commit on two cores, the machine otherwise idle) 5,468 s.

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
