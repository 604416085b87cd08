# The macro on the drawn array: first runs of the whole-macro benches on the extraction

Runs: this tree on 2026-12-25, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1 --out /tmp/ext/RUN`
(signoff extracts the array, capacitance only, and writes the deck into the run folder), or copies of those run
folders run by ngspice alone with one option changed (`ngspice -b run.sp` in the copy, with the run's .spiceinit).
Each ngspice on one thread; the machine's 8 cores were shared with up to four other runs, so the CPU times are user
seconds of a loaded machine (`/usr/bin/time -v`). The first circuit (svlctl with RDY, ctl without the ACCESS
qualifier, rowdec without WL clamps), trim code 8, nominal devices.

## What changed in the decks

- signoff/sram16x16.toml lists `array` with its layout key; the decks no longer include spice/array.spice.
- Cell nodes as the extraction names them: xdut.xarr.xc<r>_<c>_q/_qb, xdut.xarr.xr<r>_qb (seeds, retention);
  access_weak's alter names the extracted device xdut.xarr.x370 (tests/test_access.py checks the number on a fresh
  extraction).
- spice/wireload.spice: the periphery's own wires only, plus WLEN, WRDY, WER, ENR and the SVL control nets
  (docs/design.md, "The drawn array").
- access: reads right after a write at t_CKL (a 5 ns CLK low phase after each write), after 0.5 us in read, four
  back to back with every Q toggling, and after a real hold (a read, the hold edge with WE low, 3 ms, a 20 ns
  wake cycle, two reads; tmax 1 us); meas/access.py --stages prints the slowest read's CLK to WLEN, WL 50 % (half the level
  the word line reaches), RBL trip (VDD/2, falling), SAE and Q. V_M and V_S at the wake edge and their drift over
  the last 10 ms of the hold (docs/notes/access-real-hold.md).
- hold: the hold edge right after a read, WE low; the largest WL0..WL15 and RWL in the hold edge's cycle and in
  hold; V_M and V_S 0.5-8 us after the hold edge.
- wake (a block bench, no array): CLK high for 40 ns at the wake edge, longer than VPOK; KLU (below).

## Figures

| bench, corner | run | result | user CPU s |
|---------------|-----|--------|------------|
| access tt (100 ms hold, tmax 100 us: see below) | acc_tt | t_access 3.210 ns (slowest: read right after a write at t_CKL); stages of that read from CLK: WLEN 1.336, WL 50 % 1.614, RBL trip 2.341, SAE 2.751, Q 3.210 ns; after the real hold 3.181 ns; back to back 2.88-2.91 ns; V_M 0.803 V, V_S 0.170 V at the wake edge, no drift | 563 |
| access ss (10 ms hold, tmax 10 us, an earlier read order) | acc_ss | t_access 7.259 ns, the back-to-back reads 7.10-7.26 ns; stages of the slowest: WLEN 2.397, WL 50 % 3.090, RBL trip 5.652, SAE 6.504, Q 7.259 ns; read after a write at t_CKL 6.507 ns; after the 10 ms hold 5.771 ns; V_M 0.647 V, V_S 0.038 V at the wake edge (not settled) | 550 |
| access ss (100 ms hold, tmax 100 us) | acc_ss2 | stopped at 791.5 ns, 'timestep too small' at a step of 1.25e-16 s (5.5 ns after the edge of the read after 0.5 us in read mode, as RBL trips) | |
| access_weak ss (100 ms hold, tmax 100 us; 3e-4, x370 shifted) | weak_ss | stopped at 791.6 ns, the same place, the same step | |
| access ss (3 ms hold, tmax 1 us, trtol 7) | acc_ss3 | stopped at 791.46 ns again, now at a step of 1.25e-18 s: the same read, as RBL falls through 0.53 V (ctl's trip) after a 263 ps step; the stop is not chaotic here (three decks, two tolerances, three tmax values, the same time to 0.1 ns) | |
| access tt (3 ms hold, tmax 1 us, trtol 7) | acc_tt3 | the same reads as acc_tt within 7 ps (t_access 3.210 ns, stages 1.336, 1.614, 2.341, 2.751, 3.210 ns); after the 3 ms hold 3.180 ns; V_M 0.803 V, V_S 0.170 V at the wake edge, moved under 0.005 mV over the last 0.3 ms | 599 |
| access ss (the committed deck: 3 ms hold, tmax 1 us, trtol 3) | copy ss3_t3 | t_access 7.262 ns (the last back-to-back read; the four 7.100-7.262 ns); stages of it from CLK: WLEN 2.396, WL 50 % 3.084, RBL trip 5.644, SAE 6.509, Q 7.262 ns; right after writes at t_CKL 6.492 and 6.483 ns; after 0.5 us in read 6.783 ns; after the 3 ms hold 5.940 and 6.216 ns; V_M 0.720 V, V_S -0.032 V at the wake edge (still moving 6.9 and 4.2 mV over the last 0.3 ms) | 745 |
| access tt, trtol 3 (the committed deck) | copy tt3_t3 | t_access 3.202 ns against 3.210 at trtol 7 (each read within 8 ps of it); stages 1.331, 1.608, 2.334, 2.744, 3.202 ns; after the hold 3.174 ns; V_M 0.803 V, V_S 0.170 V at the wake edge | 734 |
| access_weak ss, trtol 3 (the committed deck) | copy wss_t3 | ran; the weak cell's split at SAE 224.6 mV (right after a write at t_CKL), 187.0 and 181.4 mV (back to back), but -0.015 mV in the first read after the 3 ms hold, so split_mv = -0.015 (limit 50): in that read RBL tripped 4.32 ns and SAE rose 5.08 ns after the edge with BL15 and BLB15 level. Not explained yet (the waveform did not record BL15, BLB15); every read's Q was right. t_access 7.264 ns, stages 2.402, 3.092, 5.657, 6.511, 7.264 ns | 589 |
| hold tt | hold_tt | 256 retained; 6.57 pA a bit; WL/RWL largest 0.033 mV in the hold edge's cycle, 0.009 mV in hold; Q in hold 0.1 uV; windows 5.4 % apart (V_S still rising from -0.13 V; the row is ff's) | 564 |
| hold ss | hold_ss | stopped at 46.3 ns, in the supply ramp ('timestep too small'; the hold bench's rows are all at ff and it had not been run at ss before) | 45 (to the stop) |
| hold ff | hold_ff | 369.0 pA a bit (inputs high; 364.0 low; the schematic array gave 395.5), windows 0.28 % apart, 256 retained, Q in hold 8.7 uV; WL/RWL largest 0.085 mV in the hold edge's cycle, 0.019 mV in hold; V_M 0.856 V, V_S 0.221 V (0.634 V apart); VDDP still 0.689 V after 8 us | 574 |
| checkerboard tt | cb_tt | stopped at 976.3 ns, 'timestep too small' (2.3 ns after the edge of the read of row 12, as RBL trips); the 448 bits strobed before it all right | 1,105 (to the stop) |
| checkerboard tt, rshunt 1e14 | copy tt_r | stopped at the same 976.275 ns | 1,207 (to the stop) |
| checkerboard tt, trtol 7 (the committed deck since) | copy tt_t7 | 512 bits; slowest read 3.219 ns (the first read of the march; `python3 -m meas.access benches/checkerboard.reads checkerboard_wave.txt`) | 1,428 |
| checkerboard ss | cb_ss | stopped at 503.6 ns (5.6 ns after a read's edge, as RBL trips); 80 bits strobed before it, all right | 520 (to the stop) |
| checkerboard ss, trtol 7 | copy ss_a | stopped at 952.3 ns (6.3 ns after the edge of the read of row 10, as SAE rises); 416 bits strobed, all right | 1,347 (to the stop) |
| wake tt, ss, ff, sf, fs | wake_C | largest WL/RWL in the wake cycle 10.7, 12.1, 8.9, 11.9, 9.2 mV (the same over the 40 ns high phase alone); VPOK 8.55, 10.29, 7.85, 8.21, 9.41 ns after the edge | 55, 58, 52, 50, 51 |

The extracted array is slower than the schematic with the old estimates, as the trial in docs/design.md found: at
ss the back-to-back reads take 7.26 ns against 6.246 ns on the schematic (CI run [J]), most of it between the word
line and the replica's trip (2.56 ns here against 1.3 ns on the schematic: RWL carries 9.5 fF of drawn wire and the
estimated 5.4 fF to its pin, RBL 8.1 fF of drawn wire). Revision 2's read path (other files) is what mends it.

## 'Timestep too small' on the extracted array

Every stop was in a read, between the replica's trip and SAE (tt 2.3 ns, ss 5.5-6.3 ns after the read's edge),
the same place as the stop of the schematic checkerboard at ss at 3e-4 (docs/notes/reltol-latch-flip.md). A change
of trtol moved the ss stop (503.6 to 952.3 ns); rshunt 1e14 did not move the tt stop by a picosecond, so the stop is
not in the matrix's conditioning of the floating nets (the extraction's eight floating Metal1 pieces carry signoff's
1e15 ohm to ground; no net has only capacitors). 'singular matrix' warnings came in the last steps at a node of the
row being read (xdut.xarr.xc10_15_qb at ss) or of iso (xdut.xiso.isob at tt): the step was already far below a
picosecond there. Not located further in this pass.

The wake bench (no array) stopped at ss 23.2 ns after its wake edge with the 40 ns high phase, at the same time
with tmax 0.5 and 0.25 ns and at reltol 2e-4 ('trouble with node xsvl.xenr.ckb'); with KLU it ran through at every
corner, and tt gave the same figures with and without KLU (every printed figure equal to its last digit).

## tmax of the access benches

A long hold needs long steps, and ngspice's one step limit (tmax) sets two more things (traninit.c, dctran.c):
the smallest step before it gives up, 1e-11 tmax, and the closest two breakpoints may lie before one is dropped,
5e-5 tmax. With tmax 100 us these are 1 fs and 5 ns: the supply's 1 ns pieces and the inputs' 100 ps edges lost
their breakpoints, and the access stops above came at 1.25e-16 s, the first cut under 1 fs. The committed decks
take tmax 1 us (10 fs and 50 ps, under the 100 ps edges) and a 3 ms hold (tt settles in 3 ms, ff in 8 us; ss does
not settle in any hold that a CI run can afford: docs/notes/access-real-hold.md). The acc_tt figures above are from
the 100 us deck, kept as a record; they are not the committed deck's.

## CPU time

User CPU seconds on one core (the runs above, `/usr/bin/time -v` around `signoff sim` or around ngspice in a copy
of the run folder; signoff's own part, extraction and netlists, is about 5 s):

| bench | before (schematic, CI run [J]) | now (extracted) | time-out in the toml |
|-------|-------------------------------|-----------------|----------------------|
| checkerboard | about 1,080 s a corner (90 CPU-minutes for five) | trtol 7 (committed): tt 1,428 s; ss 1,347 s to its stop at 952 of 1,030 ns (about 1,460 s whole); trtol 12: tt 1,105 s to 976 ns | 75 min (was 60) |
| access | about 390 s a corner (32 CPU-minutes for five) | trtol 3 (committed): tt 734 s, ss 745 s; trtol 7: tt 599 s (3 ms hold), 563 s (100 ms hold), ss 550 s (10 ms hold) | 40 min (was 30) |
| access_weak | about 300 s a corner (ss, sf) | see the table above (copy wss_t3) | 40 min (was 30) |
| hold | 445 s (ff) | tt 564 s, ff 574 s | 30 min |
| wake | about 61 s a corner | 50-58 s a corner (KLU) | default |

So CI grows: about +30 CPU-minutes for the five checkerboards at trtol 7 (24 a corner against 18), about +30 for
access at five corners at trtol 3 (12.4 a corner against 6.5), perhaps +10 for access_weak, +2 for hold: about
250 CPU-minutes against 181, some 125 minutes on two cores against the 100 that review F10 asks. Not yet brought back: the access bench's reads (nine, four of them back to back) and its holds
are where it could give time back, once its deck runs at every corner.
