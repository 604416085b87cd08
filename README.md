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
   |  |  |   |      |         always on: array, msvl, wsvl, svlctl, pgate |
   |  +--|---|------|------------------------------+                      |
 +-v-----v---v------v--------------+   WER        +-v----------------------v--+ PGB  +-------+
 | ctl (on VDDP): registers,       |------------->| svlctl: EN capture, wake, |----->| pgate |-> VDDP
 | PREB WLEN WEN SAE QEN           |<--- RDY -----| CM PDM PCW NCW NDW NDB    |      +-------+
 +--+--------+----------+----------+   RBL        +--+----------------+-------+
    | AR     | WLEN     | PREB WEN SAE QEN DR        | PCW NCW NDW NDB | CM PDM ENR
 +--v--------v--+   +---v--------------------------+ +v-------------+ +v-------------+
 | rowdec       |<VW| column x16 (on VDDP): pre-  | | wsvl: pSw,   | | msvl: pSm,   |
 | (on VDDP),   |   | charge, write driver, latch | | nSw legs +   | | nSm legs,    |
 | WL drivers   |   | SA, Q latch                 | | hold switch, | | pSmd         |
 | on VW        |   +--^-----------------------+--+ | nSwd, bleed  | +--+-----------+
 +---+----------+      | BL/BLB x16            | Q[15:0] +----------+    | VM
     | WL[15:0], RWL   |                                                 |
 +---v-----------------+-------------------------------------------------v---+
 | array: 16 x 16 bitcells + replica column (RBL), n-wells at VDD, with msvl   |
 +---------------------------------------------------------------------------+
```

Blocks, ports, the mode logic and the cycle: [docs/design.md](docs/design.md). The plan it follows and its review:
../shared/architecture.md and ../shared/design-review.md (not part of this repository); the project's review table
is [docs/review.md](docs/review.md). Design failures met on the way, each with its cause and fix: docs/notes/.

## Results

RESULTS_TABLE

## Use

Required tools: ngspice, xschem and `signoff`, with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk). `signoff` is
the project's sign-off: it runs the benches at every corner and holds each figure to the locked specification. Only
its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending (printed at the end of every test run), and `SIGNOFF FAIL` fails CI.

On a fresh machine, from the repository's root:

    bash .ci/setup && make main     # the main job: the whole macro at typical, checkerboard; prints bits_ok
    bash .ci/setup && make test     # the tests: netlists, own tests, signoff run, signoff/pending

`make netlist` writes the leaf cells' SPICE from cells/*.sch into build/ with the kit's xschemrc. CI (.ci/run) runs
the second command. CI_TIME

## Layout of the repository

- cells/: leaf blocks as xschem schematics (bitcell, rcell, msvl, wsvl, rowdec, column, svlctl, ctl, dff, pgate).
- spice/: the array (typed by scripts/gen_array.py), the top sram16x16 and its estimated wire loads (typed by
  scripts/gen_top.py).
- benches/: ngspice decks; the whole-macro ones are typed by scripts/gen_benches.py.
- meas/: measurements the project writes (butterfly-square margins, access time), with tests in tests/.
- signoff/: the configuration, the locked limits (an unchanged copy) and the pending list.
