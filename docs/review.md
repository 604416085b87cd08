# sram16x16: review table

Each finding of the plan's design review (R1 to R13, ../shared/design-review.md), of its second review (S1 to S3)
of the review of the first circuit (F1 to F10), of the review of the drawn circuit and of revision 2 (F11 to F15,
G1 to G3), of the CPU-time measurement (F16, F17) and of the project's own runs (T1, B1 to B5), the bench, case or test that covers it, and its state with the
run that showed it. "Schematic" means the leaf
schematics with junction areas and estimated wire loads; rows that name branch r2-int are from the macro on the drawn
array's extraction (capacitance only) with the periphery schematic.

| id | finding (short) | covered by | state |
|----|-----------------|------------|-------|
| R1 | V_W in read had no defined level (a follower loaded only by leakage creeps up) | wsvl bleed sink (~1 uA, NDB) in read and hold; benches/vw_level.sp at ss and fs; read_margin uses the real W-SVL with its bleed and a WL driver | closed for the level: V_W at the WL edge 0.789 V and 10 us into read 0.744 V at ss, 0.973 / 1.099 V at fs (schematic, `signoff sim build/dev/h1.toml vw_level --corner ss,fs`, code 8; docs/notes/wsvl-read-level.md). Open: the fixed-width NDW entry pulse leaves V_W 56 mV above its settled level for ~100 ns at ss and undershoots at fs; since docs/notes/svlctl-hold-loads.md the bleed is on in read only and a 0.3/0.13 um clamp holds V_W at 0 in hold (wsvl_hold at ff: 14.54 nA, V_W 0.02 mV), a departure from the plan's mode table (bleed on in hold) |
| R2 | The W-SVL leaked VDD to ground in hold | pMOS hold switch (off in hold) in series with nSw; benches/wsvl_hold.sp at ff/85 C/1.32 V | closed against its 15 nA line: 12.8 nA (schematic, `signoff sim build/dev/h1.toml wsvl_hold --corner ff`; first cut 21.2 nA, docs/notes/wsvl-hold-current.md) |
| R3 | The periphery alone spent the hold budget | pgate: two 10 um pMOS in series, off in hold; benches/pgate_tb.sp; hold bench reads back all 256 bits after the wake cycle | header closed against its 15 nA line: 10.0 nA at ff (schematic, `signoff sim build/dev/h3.toml pgate_tb --corner ff`); read-back after wake: 256 of 256 at ff (hold bench, schematic, `signoff sim signoff/sram16x16.toml hold --corner ff`) |
| R4 | The array's hold leakage was budgeted from VDD - Vt | benches/cell_leak.sp: one cell against V_M at ff/85 C/1.32 V; hold bench | open: 592 pA a cell at V_M = 0.6 V (bitlines at 0, upper bound), 303 pA (bitlines at the nodes), so 272 cells take 82 to 161 nA against the 50 nA line (schematic, docs/notes/cell-hold-leakage.md); whole macro: 571.7 pA a bit at ff before the L-SVL, 599.5 pA with it (README run [H]), limit 400, pending |
| R5 | First access after hold on floating bitlines | wake cycle with precharge and no access (svlctl, ctl); SAE armed only if RBL was high when RDY rose (ctl); access bench's first read after hold; checkerboard starts from power-up hold and wake | closed at tt, ss, ff, sf (access bench read 0 right, schematic, signoff run below); the checkerboard's first writes after wake are right at tt, ss, ff, sf and fs (docs/notes/checkerboard-timestep.md) |
| R6 | Hold to read started V_W from 0 through the follower | wake cycle: pSw on (PCW = 0) drives V_W to VDD; read entry steps it down with NDW | closed: the first read after hold is right with t_access of the read after hold inside the row (access bench, read 0, first after hold: 2.65 ns tt, 5.06 ss, 1.78 ff, 3.34 sf, 2.30 fs; schematic, `signoff run signoff/sram16x16.toml`, 2026-12-23) |
| R7 | No interlock between the SVLs and the word line | revision 2: a read changes no supply (idle is the read mode); a write's WLEN and WEN wait for WRDY (svlctl: a replica of pSw that trips when V_W is within 30 mV of VDD, sized at ss with twice the margin); own row wrdy_quiet (WRDY and WSK below 50 mV through hold and wake cycles, a hold edge with WE high included) | closed for the write by WRDY: V_W at WRDY 6-22 mV under VDD at code 8 (the SVL bench, five corners; 44 mV at fs and code 0 on the first cut, pending svl-bands-codes); wrdy_quiet at most 6.8 mV at all five corners (branch r2-int, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`, 2026-12-25, the array extracted (capacitance only) and the periphery schematic). Open: the read-after-write disturb transient with mismatch at ss and fs is not built |
| R8 | Read current budgeted for the nominal cell | benches/iread.sp: I_read against V_W for a nominal and a -3.5 sigma access device (+85 mV gate offset) at ss/-20 C/1.08 V; replica with k = 2 | partly closed: at v_nw = 0.3 V the nominal cell sinks 7.9 uA and the -3.5 sigma cell 4.0 uA; the weak cell keeps 0.4 uA up to v_nw = 448 mV, and the settled v_nw at ss is 323 to 394 mV over the codes (schematic, `signoff sim build/dev/h1.toml iread --corner ss`). The plan's v_nw <= 0.3 V at ss is not met at any code; the current it stood for is |
| R9 | SAE timed for the average cell | replica column: K = 4 rcells through their pull-down, dummy column load, RWL with a word line's gate load; named bench access_weak (+3.5 sigma Vt on one access device, the +85 mV the plan's -3.5 sigma cell stands for) | closed: split at SAE 112.9 mV ss, 146.8 mV sf against 3 x 10 mV + 20 mV (own row weak_cell_split, README run [H]) |
| R10 | Follower gate charge every cycle | NCW = ENR: the follower gates switch only at hold entry and exit; power bench | closed: 105.7 uW at tt, 50 MHz (schematic, `signoff sim signoff/sram16x16.toml power --corner tt`), against 150 uW |
| R11 | Registers under-budgeted in active power | D registers clocked only on writes (latch clock gate in ctl; ctl_seq shows them holding through reads); power bench | closed: 105.7 uW at tt, 50 MHz (schematic, `signoff sim signoff/sram16x16.toml power --corner tt`), against 150 uW |
| R12 | SA offset: per-device sigma taken as the pair's | input pair 2.0/0.5 um (1.0 um2); benches/sa_offset.sp, 30 samples, bisection | closed: sigma 6.21 mV tt, 5.80 ss, 6.77 ff, 5.93 sf, 6.56 fs against 10 mV (schematic; tt/ss/ff `signoff sim build/dev/h2.toml sa_offset --samples 30`, sf/fs `signoff sim signoff/sram16x16.toml sa_offset --corner sf,fs --samples 30`) |
| R13 | CI time of whole-macro transients | one cycle timed first (docs/notes/macro-cycle-time.md: about 30 s a 20 ns cycle at tt); benches sized by cycle count; power-up seeds as the preload where writing is not tested; settings tried for cost in docs/notes/checkerboard-timestep.md | measured: one cycle about 30 s at tt; a whole-macro cycle about 0.44 CPU-minutes, a checkerboard about 28 CPU-minutes; the whole CI on clean clones (README run [G]): 44 minutes on 6 cores, 128 minutes on 2 cores (over the 120 allowed) |
| S1 | A stale RDY could let a word line rise on a hold edge | revision 2 has no RDY: WLEN and WEN only when ACCESS = EN latched and ENR latched (ctl); own rows ctl_no_access_hold_wake, hold_edge_wl, wrdy_quiet | closed: WLEN at most 14.6 mV at hold and wake-like edges (ctl_seq, five corners), the largest WL or RWL in a hold edge's cycle 1.1 mV at ff (hold bench), WRDY and WSK at most 6.8 mV (branch r2-int, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`, 2026-12-25, the array extracted (capacitance only) and the periphery schematic) |
| S2 | The checkerboard passed with a broken row decoder | checkerboard writes the inverse as a march (read old word, write inverse, at each address); own row decoder_onehot (rowdec_tb, every address one-hot) | closed: rowdec_errors = 0 at all five corners; checkerboard 512 of 512 at tt with the march |
| S3 | The model could not fail a write or disturb a read | the rule is in the model's pending row | not built yet (model pending) |
| F1 | Hold leakage is structural: the cells' off pull-down and access devices sit at VGS = 0 | the L-SVL: bitcell port VS, leaf lsvl (footer nSs 20/0.13 um and a diode of a cell pull-down's size; no resistor since docs/notes/lsvl-diode-only.md), the M-SVL's base leg of two 3/0.13 um diodes, the columns' bitline pMOS with their n-well on VDD (in hold the bitlines were pulled to VDDP's 22 mV, so every cell storing 1 leaked through its access device at VGS = 0); hold bench (two phases, two windows, V_S, V_M - V_S, pin currents, Q); hold_snm bench (V_M and V_S from the real M-SVL and L-SVL with the array's leakage as kit MOS with m=, 30 samples) with the own rows hold_snm (ss, ff) and hold_headroom (every corner, 1.08 and 1.32 V) | met on the schematic: hold 395.5 pA a bit at ff, settled (limit 400; 498.3 with the old svlctl and W-SVL bleed, 599.5 before the L-SVL change; `signoff sim signoff/sram16x16.toml hold --corner ff`); by block before the svlctl change the array took 55.1 nA; the drawn array alone, extracted: 188.8 pA a bit at ff (array_hold, signoff/array.toml, met); V_M - V_S least 0.4085 V (ss, 1.08 V), met at every corner and supply (was 0.269 V at fs); hold SNM mean - 3 sigma least 92.0 mV (fs; ss, ff, tt and sf higher), met. Schematic; `signoff sim signoff/sram16x16.toml hold --corner ff` and `... hold_snm --corner ss,ff,fs,tt,sf` (docs/notes/lsvl-diode-only.md) |
| F2 | Pins back-power the gated periphery in hold; Q floats | leaf iso (always on): every input into ctl (CLK, A, D, WE) through a gate forced low until VPOK (NCW), 16 Q clamps; hold bench phase 2 with every input high; own row q_low_in_hold | closed in the hold bench at ff: Q at most 2.9 uV in hold, input pins 1.5 nA (EN, CLK high), 588.6 pA a bit with inputs low and 599.5 with inputs high (CI run [H], schematic); iso's enable moved to VPOK so that ctl is never clocked on a half-up VDDP (docs/notes/hold-isolation.md); in the whole macro at ff iso takes 6.7 nA and svlctl 38.2 nA, over the plan's 10 nA line for both (pending hold_leakage); after svlctl's change (the W-SVL bleed gate no longer held at VDD in hold: 23.4 nA of svlctl's 38.2 went into its gate tunnelling) svlctl 13.2 nA and iso 6.5 nA (benches/aon_hold.sp at ff, docs/notes/svlctl-hold-loads.md), still over their 10 nA line, inside the macro's limit |
| F3 | The replica column does not track the data column (weak cell at ss: 21 mV split at the trip) | RBL with a dummy column load, rcells through their pull-down, RWL with a data word line's gate load, K = 4 (docs/notes/replica-k.md); named bench access_weak (+3.5 sigma Vt on cell (15, 15)'s access device by its delvto), own row weak_cell_split (ss, sf) | met: split at SAE 112.9 mV at ss (the read after 0.5 us in read mode; 163.7 mV at the first read after hold), 146.8 mV at sf, against 50 mV (CI run [H], schematic); the replica's K = 4 with the dummy column load cost t_access: 5.996 ns at ss |
| F4 | t_access taken at a favourable V_W | replaced by revision 2 (review F11, F15): reads wait for no supply and no pulse; the access bench reads after writes at t_CKL, after 0.5 us in read, back to back with every Q toggling, and after a 3 ms hold entered from a read | closed by revision 2: t_access 4.088 ns at ss (the first read after the hold; the other reads 3.53-3.74 ns), 1.527 ns at tt (CI run [M] of the README, the array extracted (capacitance only) and the periphery schematic); the level-ended pulse and RDY after its events are no longer in the design |
| F5 | Word lines rise at the wake edge (0.43-0.45 V at fs) | svlctl's VPOK latch: PCW (pSw) waits until VDDP is up; pSw two 6 um in series; benches/wake.sp, own row wake_wl | closed: 18.0 mV at ff, 12.5 ss, 11.9 sf, 10.7 tt, 9.8 fs (was 0.351 V at fs; CI run [H], schematic; the bench needed a 0.5 ns tmax at ss, docs/notes/wake-wordline-bump.md) |
| F6 | The checkerboard has no figure at ss and sf | power-up seeds on every cell (`.ic` 0.3 V, `uic`) and the bench load flip-flops held in reset (scripts/gen_benches.py; cause and runs in docs/notes/checkerboard-timestep.md); the checkerboard in CI at all five corners | closed: 512 of 512 at tt, ss, ff, sf and fs, numerically (no circuit change), shown equal at tt against the deck without seeds (docs/notes/checkerboard-timestep.md; copies of the run folder, and CI run [G] of the README); on the circuit with the L-SVL and iso (svlctl's mode registers also seeded, reltol 1e-4, a 14 ns clock) again 512 at all five corners (README run [H]) |
| F7 | Hold figures from unsettled states | hold bench: 8 us with inputs low, 4 us with inputs high, two 1 us windows each, own row hold_settled; access bench's first read after a 2 us hold; the hold levels of every corner from an operating point (hold_snm), since the whole macro's V_M takes hundreds of us to settle at tt and ss | closed at ff: windows within 0.011 % (CI run [H], schematic) |
| F8 | A write right after a read starts with a low word line | revision 2: the write's WLEN waits for WRDY (V_W within 30 mV of VDD); benches/write_after_read.sp (a slice, 30 samples at sf) on the revision 2 ports | closed for the word line by WRDY (the SVL bench: V_W 6-22 mV under VDD at WRDY, code 8, five corners, branch r2-int, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`, 2026-12-25, the array extracted (capacitance only) and the periphery schematic); the dynamic write with mismatch is not rerun on revision 2 and its row is still not in CI (pending write-after-read-row) |
| F9 | The trim search has nothing to find | not built yet: the model's march per code at the minimum CLK high time; trim codes stay first-cut (signoff/pending trim-codes) | open |
| F10 | CI fails on a 2-core machine | Makefile: jobs from nproc; time-outs about three times each run's one-core CPU time; benches made cheaper with no circuit change (inputs at the CLK fall, reltol 3e-4 on the count and level benches, trtol 12 on the checkerboard, a kit buffer's input as Q's load, the wake bench from uic, the hold bench's tmax 20 ns; earlier: retention from the cell nodes, sa_offset 9 bisection steps, hold_snm lumped, the checkerboard at 14 ns); docs/notes/reltol-latch-flip.md | closed for the first circuit: the whole CI on a clean clone of 9ea93d3 took 1,551 s on 8 cores (README run [J], about 181 CPU-minutes of simulation, the five checkerboards 90) and 5,468 s = 91.1 minutes pinned to two cores (`taskset -c 0,1`, run [J2]). Revision 2 on the extracted array: 6,893 s = 114.9 minutes pinned to two cores (run [M2], commit 7e18d84, 224 CPU-minutes, the checkerboards 124), green and within CI's 120 minutes but over the 100 kept as a margin; the access benches at reltol 3e-4 and block benches' step caps took 41 CPU-minutes off (docs/notes/ci-time-revision2.md). Open: the margin to 100 minutes |
| F11 | t_access misses 6 ns at ss once the array is extracted (6.88 ns; supplies' step paid on every read) | revision 2's read path: A, WE, EN and ENR latches open while CLK is low, WLEN from CLK through one gate qualified by ACCESS, WL and RWL drivers 1.6 um on V_W, SAE and QEN from one stage (ctl, rowdec); supplies idle at their read levels (svlctl); signoff/sram16x16.toml lists the drawn array with its layout key; the access bench prints the stage times | met on the extracted array: t_access 4.088 ns at ss, 0.956-4.088 ns over the five corners (clean-clone CI run [M] of the README, commit 7e18d84; stages from CLK at ss: WLEN 0.762, WL 50 % 1.368, RBL trip 2.858, SAE 3.488, Q 4.088 ns; 4.055 ns in run [L] at reltol 1e-4 with trtol 3, docs/notes/ci-time-revision2.md), 1.527 at tt; the checkerboard's slowest read 3.668 ns at ss, 1.505 tt, 0.947 ff (run [M]); the 4 ns stretch missed at ss by the first read after a wake (V_W still under its read level) |
| F12 | The trim code does not move the write level | msvl: a write sink (gate WSK, on only in a write's CLK-high phase) and a write base leg, the units in weak inversion at the sink; the SVL bench (benches/svl_levels.sp) prints V_M(write) and V_W(read) at codes 0, 4, 8, 12, 15 with the span; own rows vm_codes_monotonic, vw_codes_monotonic | closed for the levels: codes monotonic at all five corners (first cut, docs/notes/svl-revision2.md; the later sizes in docs/notes/svl-band-power-extracted.md). Margins and t_access against the code: `make codes` ran once (signoff/pending margins-by-code): read margin 164-403 mV over codes 0-15 at ss and fs, write margin 435-573 mV, but at ss code 0 a write failed in 2 of 30 samples and a read after 0.5 us in read returned a wrong bit; three access runs stopped ('timestep too small'). Open |
| F13 | Benches taken at conditions the macro never sees | rowdec_tb with a word line's drawn load (32 access gates, 3.0 fF) at the read V_W (own row wl_rise_read); wire loads on WLEN, WRDY, WER, ENR and every SVL control net (spice/wireload.spice) | mostly met: write_margin, read_margin and rowdec_tb take the macro's levels at ss within 10 mV or harsher (table in docs/design.md, 'Block benches at the macro's levels'; docs/notes/bench-conditions-macro.md); rows after it in CI run [N]: read margin 173.0 mV (fs), write margin 415.4 mV (ff), wl_rise_read 0.494 ns (6 ps to spare). Open: the decoder bench's WLEN edge is 19-26 % faster than the macro's and its V_W kinder at tt, ff, fs (pending bench-conditions) |
| F14 | Word lines float in hold; the real hold is not read at ss | an always-on clamp (0.15/0.13 um nMOS, gate NCWB) on every WL and RWL (rowdec); the RBL precharge's n-well on VDD (ctl); own row hold_wl (largest WL or RWL in hold <= 20 mV); the access bench's read after a 3 ms hold entered from a read | closed for the lines: 15 uV in hold at ff (hold bench, branch r2-int, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`, 2026-12-25, the array extracted (capacitance only) and the periphery schematic). Open: at ss the 3 ms hold ends with V_S at -0.04 V, not at its hold level (the hold edge kicks V_S to -0.13 V; pending real-hold-ss) |
| F15 | Levels set by fixed-width pulses | no level is set by a pulse's width: the NDW and PDM pulses bring V_W and V_M near their levels, the followers with the bias and the write sink settle them; own rows vm_write_band (V_M at the write's word-line rise within 30 mV of its settled write level) and vw_read_band (V_W at the CLK rise after a write at t_CKL within 50 mV of its settled read level) | met at each corner's code (8): V_M band 12.0 tt, 15.9 ss, 29.2 ff, 2.0 sf, 24.1 fs mV, in a second write right after the first 12.2, 16.8, 29.7, 1.9, 24.6 (own row vm_write_band_b2b); V_W band 35.9, 19.2, 40.3, 5.8, 49.0 mV (CI run [O]). At other codes (`make codes`): both met at codes 12 and 15; missed at code 0 (V_M up to 137.4 mV, V_W up to 185.7 mV, `make codes` 2026-12-26) and at code 4 at ff and fs: the pulses end at levels that do not follow the code (pending svl-bands-codes; a first cut that mends V_W's band, on branch r2-svlc, not merged) |
| G1 | Equal trim steps cannot come from binary-weighted legs | followers in weak inversion at the bias (W-SVL, 3.5-4.3 uA) and at the write sink (M-SVL), small base legs; steps shrink with the code (docs/design.md); the SVL bench's levels at codes 0, 4, 8, 12, 15 | closed: every step rises at all five corners, e.g. V_M(write) at ss 101 mV from code 0 to 1 and 1.8 mV from 14 to 15; spans 191-256 mV (V_M) and 194-258 mV (v_nw) against five-corner spreads of 124 and 137 mV (first cut, docs/notes/svl-revision2.md) |
| G2 | Word lines rise at hold edges and in wake cycles (revision 2's WLEN) | WLEN and WEN only when ACCESS = EN latched and ENR latched; EN and ENR reach their latches through slow stages so the EN latch closes first at a wake (docs/notes/ctl-wake-en-order.md); the wake bench with CLK high 40 ns at the wake edge (slower than VPOK); the hold bench's hold edge right after a read with WE low (own row hold_edge_wl) | closed: wake_wl 1.9-2.1 mV at all five corners, hold_edge_wl 1.1 mV at ff (CI run [N]); the wake cycle's least length, first look (benches/timing.sp, docs/notes/timing-table.md): 16 ns before a read at ss, 13 at ff; to be rerun (pending timing-table) |
| G3 | One nSm base leg cannot be the hold path and the write base leg | msvl: the two-diode stack stays the only hold path; a separate write base leg (0.8/0.3 um, gate WSK) and the units | closed: hold 355.1 pA a bit at ff on the extracted array (was 395.5 on the schematic; hold bench, branch r2-int, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`, 2026-12-25, the array extracted (capacitance only) and the periphery schematic); V_M(write) at code 0 at ss 0.442 V, over the 0.4 V hold line (operating point, docs/notes/svl-band-power-extracted.md) |
| F16 | A latch flips in one large step at ngspice's default tolerance (tt, reltol 1e-3: 496 of 512) | every whole-macro bench at reltol 3e-4 or tighter with the reason beside the option (scripts/gen_benches.py: RELTOL_COUNT 3e-4; the access benches, whose figure is a time, took 1e-4 until revision 2 and now 3e-4 with trtol 8, each read at tt 7 to 13 ps later than at 1e-4: docs/notes/ci-time-revision2.md); the evidence and the 3e-4 against 1e-4 comparison at tt and ss in docs/notes/reltol-latch-flip.md | closed: the checkerboards at 3e-4 (trtol 12) give 512 at every corner (README run [J]); at tt and ss the same bits as at 1e-4 (the note) |
| F17 | The access bench missed the slowest read (the checkerboard's back-to-back reads: 6.21-6.23 ns at ss against 5.872) | the access bench reads twice back to back in read mode after 0.5 us there, every Q toggling, at the checkerboard's 14 ns clock (a second pair repeated the first within 5.2 ps at ss and was dropped for CPU time, docs/notes/ci-time-revision2.md); the checkerboard's last 16 reads are back to back and it prints its slowest read through meas/access.py (own row slowest_read, <= 6.0 ns) | mended by revision 2 (F11): on the extracted array the checkerboard's slowest read 3.668 ns at ss, 1.505 tt, 0.947 ff; the access bench's back-to-back reads 3.58-3.59 ns at ss and its slowest read 4.088 ns (the first after a wake); CI run [M] of the README |
| T1 | The plan's 5 ns CLK high phase does not hold a write at ss (found by the access bench at 5 ns high and low) | the checkerboard and the access benches at CLK high 7 ns, low 5 ns (scripts/gen_benches.py T_CKH, T_CKL), the datasheet's minima; docs/notes/timing-table.md | open against the plan: WRDY 3.8-4.8 ns after CLK at ss; 512 bits and t_access met at every corner at 7/5 ns (CI run [N]) |
| B1 | After a 20 ns wake cycle at ss V_W is far under its read level (0.27 V at the next edge, 0.645 V at WLEN in the first read) | the access bench's read after a real hold; the timing bench's wake cases | open: the first read after a wake is the slowest (4.077 ns at ss) and its WL rise 0.58 ns; the wake cycle's least length before a read 16 ns at ss (first look); V_W is lifted by the followers alone (review R6's case) |
| B2 | svlctl's PDM pulse has little room on its load (with 52.6 fF it no longer reached VDD/2; works at 40 fF; the estimated load about 28 fF) | svlctl_modes with the wire loads of spice/wireload.spice (docs/notes/bench-conditions-macro.md) | open: not sized for margin yet |
| B3 | The SVL bench's settled write level at ff and fs (an operating point) sits 37 and 23 mV above the same M-SVL settled 1 us in a transient | write_margin's nominal level against svl_levels' vm_w_trim (docs/notes/bench-conditions-macro.md) | open: vm_write_band at ff and fs may be taken against an unsettled reference |
| B4 | A read right after a write at sf sees V_W 28 mV above its level in the access bench, 7.5 mV in the SVL bench | read_margin takes +30 mV (docs/design.md) | open: the two benches' cases differ (not traced) |
| B5 | svlctl's PDM one-shot did not re-arm within t_CKL: writes after a write met the word line at V_M near VDD | svl_levels' second write; own row vm_write_band_b2b | closed: 29.7 mV worst (ff), CI run [O] (docs/notes/svlctl-pdm-rearm.md) |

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
