# sram16x16: review table

Each finding of the plan's design review (R1 to R13, ../shared/design-review.md), of its second review (S1 to S3)
and of the review of the first circuit (F1 to F10), the bench, case or test that covers it, and its state with the
run that showed it. "Schematic" means the leaf
schematics with junction areas and estimated wire loads; nothing here is from an extracted layout yet.

| id | finding (short) | covered by | state |
|----|-----------------|------------|-------|
| R1 | V_W in read had no defined level (a follower loaded only by leakage creeps up) | wsvl bleed sink (~1 uA, NDB) in read and hold; benches/vw_level.sp at ss and fs; read_margin uses the real W-SVL with its bleed and a WL driver | closed for the level: V_W at the WL edge 0.789 V and 10 us into read 0.744 V at ss, 0.973 / 1.099 V at fs (schematic, `signoff sim build/dev/h1.toml vw_level --corner ss,fs`, code 8; docs/notes/wsvl-read-level.md). Open: the fixed-width NDW entry pulse leaves V_W 56 mV above its settled level for ~100 ns at ss and undershoots at fs |
| R2 | The W-SVL leaked VDD to ground in hold | pMOS hold switch (off in hold) in series with nSw; benches/wsvl_hold.sp at ff/85 C/1.32 V | closed against its 15 nA line: 12.8 nA (schematic, `signoff sim build/dev/h1.toml wsvl_hold --corner ff`; first cut 21.2 nA, docs/notes/wsvl-hold-current.md) |
| R3 | The periphery alone spent the hold budget | pgate: two 10 um pMOS in series, off in hold; benches/pgate_tb.sp; hold bench reads back all 256 bits after the wake cycle | header closed against its 15 nA line: 10.0 nA at ff (schematic, `signoff sim build/dev/h3.toml pgate_tb --corner ff`); read-back after wake: 256 of 256 at ff (hold bench, schematic, `signoff sim signoff/sram16x16.toml hold --corner ff`) |
| R4 | The array's hold leakage was budgeted from VDD - Vt | benches/cell_leak.sp: one cell against V_M at ff/85 C/1.32 V; hold bench | open: 592 pA a cell at V_M = 0.6 V (bitlines at 0, upper bound), 303 pA (bitlines at the nodes), so 272 cells take 82 to 161 nA against the 50 nA line (schematic, docs/notes/cell-hold-leakage.md); whole macro: 571.7 pA a bit at ff, limit 400 (hold bench, schematic, same run), pending |
| R5 | First access after hold on floating bitlines | wake cycle with precharge and no access (svlctl, ctl); SAE armed only if RBL was high when RDY rose (ctl); access bench's first read after hold; checkerboard starts from power-up hold and wake | closed at tt, ss, ff, sf (access bench read 0 right, schematic, signoff run below); the checkerboard's first writes after wake are right at tt, ss, ff, sf and fs (docs/notes/checkerboard-timestep.md) |
| R6 | Hold to read started V_W from 0 through the follower | wake cycle: pSw on (PCW = 0) drives V_W to VDD; read entry steps it down with NDW | closed: the first read after hold is right with t_access of the read after hold inside the row (access bench, read 0, first after hold: 2.65 ns tt, 5.06 ss, 1.78 ff, 3.34 sf, 2.30 fs; schematic, `signoff run signoff/sram16x16.toml`, 2026-12-23) |
| R7 | No interlock between the SVLs and the word line | RDY (svlctl) waits for the NDW pulse to end and for a delay sized for pSm; ctl starts WLEN and WEN only on RDY; own row rdy_quiet (RDY below 50 mV through hold and wake edges) | interlock closed by construction and by svlctl_modes at all five corners (t_rdy 1.35 ns tt, 2.23 ss, 1.07 ff; RDY at most 1.4 mV in hold and wake). Open: the read-after-write disturb transient with mismatch at ss and fs is not built; the access bench reads right after a write (read 3) at every corner run |
| R8 | Read current budgeted for the nominal cell | benches/iread.sp: I_read against V_W for a nominal and a -3.5 sigma access device (+85 mV gate offset) at ss/-20 C/1.08 V; replica with k = 2 | partly closed: at v_nw = 0.3 V the nominal cell sinks 7.9 uA and the -3.5 sigma cell 4.0 uA; the weak cell keeps 0.4 uA up to v_nw = 448 mV, and the settled v_nw at ss is 323 to 394 mV over the codes (schematic, `signoff sim build/dev/h1.toml iread --corner ss`). The plan's v_nw <= 0.3 V at ss is not met at any code; the current it stood for is |
| R9 | SAE timed for the average cell | replica column: k = 2 rcells on RWL (scripts/gen_array.py), sized for a weak cell at about 1/3 of nominal current | open: the access bench with the access device shifted by -3.5 sigma (a named case) is not built yet |
| R10 | Follower gate charge every cycle | NCW = ENR: the follower gates switch only at hold entry and exit; power bench | closed: 105.7 uW at tt, 50 MHz (schematic, `signoff sim signoff/sram16x16.toml power --corner tt`), against 150 uW |
| R11 | Registers under-budgeted in active power | D registers clocked only on writes (latch clock gate in ctl; ctl_seq shows them holding through reads); power bench | closed: 105.7 uW at tt, 50 MHz (schematic, `signoff sim signoff/sram16x16.toml power --corner tt`), against 150 uW |
| R12 | SA offset: per-device sigma taken as the pair's | input pair 2.0/0.5 um (1.0 um2); benches/sa_offset.sp, 30 samples, bisection | closed: sigma 6.21 mV tt, 5.80 ss, 6.77 ff, 5.93 sf, 6.56 fs against 10 mV (schematic; tt/ss/ff `signoff sim build/dev/h2.toml sa_offset --samples 30`, sf/fs `signoff sim signoff/sram16x16.toml sa_offset --corner sf,fs --samples 30`) |
| R13 | CI time of whole-macro transients | one cycle timed first (docs/notes/macro-cycle-time.md: about 30 s a 20 ns cycle at tt); benches sized by cycle count; power-up seeds as the preload where writing is not tested; settings tried for cost in docs/notes/checkerboard-timestep.md | measured: one cycle about 30 s at tt; a whole-macro cycle about 0.44 CPU-minutes, a checkerboard about 28 CPU-minutes; the whole CI on clean clones (README run [G]): 44 minutes on 6 cores, 128 minutes on 2 cores (over the 120 allowed) |
| S1 | A stale RDY could let a word line rise on a hold edge | RDY = ACCESS and CLK and delayed CLK and no NDW pulse; own row rdy_quiet | closed: RDY at most 1.4 mV (ff) in hold and wake cycles at all five corners (svlctl_modes, schematic) |
| S2 | The checkerboard passed with a broken row decoder | checkerboard writes the inverse as a march (read old word, write inverse, at each address); own row decoder_onehot (rowdec_tb, every address one-hot) | closed: rowdec_errors = 0 at all five corners; checkerboard 512 of 512 at tt with the march |
| S3 | The model could not fail a write or disturb a read | the rule is in the model's pending row | not built yet (model pending) |
| F1 | Hold leakage is structural: the cells' off pull-down and access devices sit at VGS = 0 | hold bench at ff (leak_pa_per_bit, V_M and V_W in hold); the L-SVL (bitcell VS port, lsvl leaf), V_S in the hold bench and the hold-SNM bench are not built yet | open: 571.7 pA a bit at ff against 400, V_M 0.617 V and V_W 9 mV in hold (hold bench, schematic, `signoff sim signoff/sram16x16.toml hold --corner ff`, 2026-12-24), pending hold_leakage |
| F2 | Pins back-power the gated periphery in hold; Q floats | not built yet: isolation gates on VDD in front of the VDDP domain, the Q clamp, the hold bench with every input high and every input low | open |
| F3 | The replica column does not track the data column (weak cell at ss: 21 mV split at the trip) | not built yet: dummy column load on RBL, replica cells through a pull-down, RWL loaded as a word line, and R9's weak-cell access case at ss and sf | open |
| F4 | t_access taken at a favourable V_W | the access bench reads right after the read-entry pulse only; the level-ended pulse, RDY after its events and the read after 0.5 us in read mode are not built yet | open |
| F5 | Word lines rise at the wake edge (0.43-0.45 V at fs) | not built yet: pSw waiting for VDDP or word lines clamped while VDDP is low, and the wake word-line row | open |
| F6 | The checkerboard has no figure at ss and sf | power-up seeds on every cell (`.ic` 0.3 V, `uic`) and the bench load flip-flops held in reset (scripts/gen_benches.py; cause and runs in docs/notes/checkerboard-timestep.md); the checkerboard in CI at all five corners | closed: 512 of 512 at tt, ss, ff, sf and fs, numerically (no circuit change), shown equal at tt against the deck without seeds (docs/notes/checkerboard-timestep.md; copies of the run folder, and CI run [G] of the README) |
| F7 | Hold figures from unsettled states | not built yet: the hold bench's two windows (within 3 %) and the access bench's hold of 2 us or more | open |
| F8 | A write right after a read starts with a low word line | not built yet: WLEN of a write waiting for V_W, and the dynamic write-after-read case at sf with mismatch | open |
| F9 | The trim search has nothing to find | not built yet: the model's march per code at the minimum CLK high time; trim codes stay first-cut (signoff/pending trim-codes) | open |
| F10 | CI fails on a 2-core machine | Makefile: jobs from nproc (one ngspice thread a run); bench time-outs sized for one core; the whole-macro benches made cheaper without a circuit change (hold and retention: seeds as their preload, no write phase, 1 ns pieces and a 5 ns tmax through the hold; KLU; sa_offset with a 20 ps step; chgtol, reltol 1e-3, a 400 ps cap and a 14 ns clock tried and not kept, docs/notes/checkerboard-timestep.md) | open: 128 minutes on 2 cores (README run [G], 253 CPU-minutes, with a 6-core CI on the same machine for its first 44 minutes) against 120; sa_offset made cheaper since (about 20 CPU-minutes), not yet rerun on 2 cores |

## Second review of the plan (S1 to S3), in short

- S1, stale RDY: ctl had no EN input, so only RDY could stop an access, and nothing said when RDY falls; a hold edge
  after a write could have raised a word line with the write drivers on. Held for the plan. The design keeps RDY
  low between cycles (RDY = ACCESS and CLK and delayed CLK, docs/design.md), never high in hold or wake.
- S2, a checkerboard cannot see a decoder slip: rows of equal words hide an address that selects another row. Held
  for the plan. The checkerboard bench writes the inverse as a march (read the old word, write its inverse, at each
  address), so a row shared by two addresses reads wrong.
- S3, a model that cannot fail a write or disturb a read makes its march and trim codes meaningless. Held for the
  plan. The model is not built yet; the rule is in its pending row: margins per code and corner from the block
  benches, a read with negative margin flips the cell, a write with negative margin leaves it.
