# Whole-macro benches: 'timestep too small' at power-up and in the march

## First occurrence: tt, in the middle of the march

Command: `signoff sim signoff/sram16x16.toml checkerboard --corner tt -j 1` (benches/checkerboard.sp, the whole
macro from a supply ramp; then copies of its run folder cut to 700 ns and run by ngspice alone, one a core).

- Seen: the transient stopped at 663.6 ns (gear, reltol 1e-3), "Timestep too small ... trouble with node
  xb_clk.net1" (the inner node of the bench's kit buffer on CLK). The same deck with trap stopped at 623.5 ns, and
  with gear and itl4 = 200 at 262 ns, each 2 to 4 ns after a clock edge, with CLK itself steady.
- Fix: reltol 5e-4 with gear in the whole-macro benches: the 700 ns copy ran through (19 min); reltol 1e-4 also ran
  through but took 30 min for the same 700 ns.

## Second occurrence: ss and sf at the end of the supply ramp; the retention bench at its start

- Seen: with reltol 5e-4 and gear the checkerboard stopped 1 ns after the end of the 50 ns supply ramp at ss
  (50.5 ns) and at 42.0 ns at sf, the step cut from about 100 ps to 2.5e-22 s, again naming xb_clk.net1. The
  retention bench (cells preloaded by .ic, supply steady, `uic`, tmax 2 ns) stopped within its first 9 ns at tt,
  ss, sf and fs (at sf: 5.4 ns). A CLK driver of twice the strength, a moved ramp corner, abstol 1e-9 or 1e-10, and
  vntol 1e-5 each stopped at the same place (42.03 ns at sf, copies of the run folder, 150 ns).
- Cause: identical latches powering up in lockstep. With no mismatch in the nominal runs, every bitcell (256 data
  cells and the replica column's 16) sits at q = qb through the slow ramp (about 0.5 V at ss at 50 ns) and all of
  them resolve in the same time step; the 16 bench load flip-flops (clock tied low, nothing to set them) do the
  same at about 44 ns, and from `uic` with the supply already up the whole periphery starts from 0 V at once. The
  node named in the message is only the first unconverged node in node order. Once Newton fails at a normal step
  the step is cut by 8 again and again; at steps far below a picosecond rounding in the capacitor currents is larger
  than the current tolerance, so it never converges again. This was found by dumping the last steps of copies of
  the ss and sf decks (the cells' q and qb, then the load flip-flops' inner nodes, were the nodes that moved).
- What did not fix it: a tmax of 0.5, 1 or 2 ns for the whole run (stops in the ramp at 30 to 56 ns), trap at
  reltol 5e-4 (through the ss ramp, but stopped at 160.5 ns at fs), gear at reltol 1e-4 (stopped at 50.7 ns at
  ss), abstol and vntol as above. After the ramp the periphery's latches on VDDP (ctl's four address registers,
  whose mb nodes went 0.33 to 0.73 V in the last step at ss) power up together as the header lifts VDDP, so seeds at
  t = 0 cannot serve them: there only a short step helps (a tmax of 0.5 ns after 50 ns stopped at 56 ns at ss).
- Fix (numerical, no circuit change), in scripts/gen_benches.py:
  1. Power-up seeds: `.ic` of 0.3 V at t = 0 (every rail at 0, `uic`) on one storage node of each bitcell and each
     replica-column cell, so each cell powers up on a defined side instead of at the metastable point. A cell without
     mismatch has no preferred side; in silicon mismatch picks one. The checkerboard seeds the inverse of its first
     pattern, so its first writes flip every cell.
  2. The 16 bench load flip-flops held in reset (RESET_B low): a defined state; only their D input loads Q, the same
     gate as before.
     (Since 2026-12-25 Q is loaded by a kit buffer's input instead, a heavier load with no latch in it:
     reltol-latch-flip.md.)
  3. The hold and retention benches start from the same supply ramp instead of a steady supply with `uic`; the
     seeds are their preload (a full-level `.ic` with the rails at 0 would drain into V_M). Copies of the deck run
     to 130 ns (ramp, the power-up hold edge) held all 256 cells on their seeded side at 125 ns at tt, ss, ff, sf
     and fs (scratch copies of the run folder, ngspice alone, one core each). Their supply is typed in 1 ns
     pieces wherever the clock runs: each piece's corner is a breakpoint, after which ngspice takes a short step,
     so the step stays short through power-up, wake and reads, while a 5 ns tmax serves the 4 us hold.
  4. The checkerboard keeps ngspice's step cap (tstep, 200 ps) and reltol 5e-4 (below).

## Cost: what was tried to make the checkerboard cheaper (2026-12-24)

The five checkerboards are most of CI's time (the whole macro costs about 0.44 CPU-minutes a 20 ns cycle). Each
variant below is benches/checkerboard.sp changed in one setting, run as a copy of its signoff run folder by ngspice
alone (one thread), 5 to 19 runs at once on the 8-core machine; times are user CPU seconds.

| variant | result | time |
|---------|--------|------|
| seeds and reset loads, gear, reltol 5e-4, tstep 200 ps (kept) | 512 at tt, ss, ff, sf, fs | 1,724 s tt, 1,676 s ss |
| chgtol 1e-13 (default 1e-14) | stopped at 161.5 ns tt, 603.5 ss, 180.9 ff, 100.7 sf, 221.2 fs (`signoff sim signoff/sram16x16.toml checkerboard --corner tt,ss,ff,sf,fs -j 5`) | a third fewer points over the first 420 ns at ss |
| reltol 1e-3 | stopped at 464.7 ns ss, 543.1 ns sf; tt ran (512) | 1,470 s tt |
| tstep 400 ps | stopped at 55.8 ns at ss (end of the ramp) | |
| tstep 400 ps, rail in 0.2 ns pieces up to 140 ns | the pieces cost 3,872 points in the first 200 ns at tt (the kept deck 1,407): more than the cap saves; not run to the end | |
| clock period 14 ns | 512 at ss, sf, tt | 1,530 s ss, 1,574 sf, 1,615 tt: 7 to 9 % less |
| KLU in place of Sparse 1.3 (kept) | the same time points and iterations over the first 200 ns at tt (3,872 and 10,612, on the variant above with 0.2 ns pieces); whole runs: 512 at tt, ss, ff, sf and fs | 244 s against 267 s for those 200 ns: 8 % less; whole runs 1,338 s tt, 1,289 ss, 1,284 ff, 1,316 sf, 1,409 fs (5 to 9 runs at once) |

- Where the time goes (kept deck at tt, 13,253 points): 40 % of the steps sit at the 200 ps cap in the quiet part
  of each cycle, but they take one or two Newton iterations; most of the time is in the 3 ns after each clock edge,
  where the error control sets the step. 84 % of the analysis time is the models' load (`rusage all`, first
  200 ns at tt of the variant with 0.2 ns pieces: 225 s of 267 s), so the solver gains little and fewer or cheaper steps are the only lever.
- The period was not shortened: 7 to 9 % is little, and 50 MHz is the macro's clock in the specification.
- Hold and retention: 0.5 ns pieces with a 2 ns tmax took 744 s at ss; 1 ns pieces 652 s; a 5 ns tmax 687 s; both
  592 s (kept), each with 256 of 256 retained (retention copies at ss). With the kept settings: retention 256 of 256
  at tt, ss, ff, sf and fs (`signoff sim signoff/sram16x16.toml retention --corner tt,ss,ff,sf,fs -j 5`); hold at ff
  571.7 pA a bit against 571.6 with the 0.5 ns / 2 ns settings, 256 retained (`signoff sim ... hold --corner ff`).

## Shown

- The seeded deck is the same circuit run from a defined power-up: at tt, against the deck without seeds (both
  512), from 460 ns on (every row written) V_M differs by 0.02 mV on average, V_W by 0.002 mV, WL0 by 0.002 mV, BL0
  by 0.04 mV and Q0 by 0.14 mV (11.7 mV at most, at an edge); before 460 ns V_M differs by up to 55 mV, because the
  rows not yet written hold different power-up states. With KLU in place of Sparse 1.3 the tt checkerboard took the same 13,253 time points and gave the same waveforms (CLK, V_M, V_W, WL0, BL0, BLB0, Q0, VDD within 1 uV at every point).
- Whole checkerboards, seeded: 512 of 512 at tt, ss, ff, sf and fs with Sparse 1.3 (copies of the run folder, up
  to 11 at once on the 8-core machine, 2,082 to 2,185 s of analysis each) and again with KLU (the table above),
  and in CI (README, run [G]). With KLU, hold at ff 571.7 pA a bit, 256 retained; retention at ss and sf 256;
  t_access 5.28 ns at ss (the same figures as with Sparse 1.3; copies of the run folders, and `signoff sim
  signoff/sram16x16.toml access --corner tt,ss,ff,sf,fs`, `... power --corner tt`: 105.7 uW).

## CI time on two cores (2026-12-24)

The whole CI on clean clones of commit 1f240cc (README run [G]), run at once on the 8-core machine: 2,623 s on 6
cores and 7,677 s (128 minutes, 253 CPU-minutes) on 2 cores, both SIGNOFF OPEN. Per run on 6 cores: checkerboard
1,296 to 1,384 s, retention and hold about 450 s, power 456 s, access about 150 s; sa_offset about 8 CPU-minutes a
corner. The 2-core run is over the 120 minutes allowed. Since then sa_offset takes a 20 ps step (offsets within
0.09 mV over its 150 samples, half the time); the 2-core CI has not been rerun. Still open (F10).

## Cost, second round (2026-12-24): trtol, the checkerboard's period, cheaper hold and retention benches

Copies of the run folders (scripts' headers of the corner, the leaf netlists, the deck) run by ngspice alone, one
thread each, 4 to 8 runs at once on the 8-core machine; user CPU seconds.

| variant | result | time |
|---------|--------|------|
| checkerboard with 1 ns supply pieces wherever the clock runs and a 5 ns tmax (as the hold bench) | 512 at ss and sf | 1,274 s ss, 1,257 s sf: no gain over the 200 ps cap (1,289 s, 1,316 s) |
| the same with 2 ns pieces | stopped at 44.9 ns at ss (in the ramp) | |
| checkerboard, first 400 ns, trtol 12 (default 7) | 2,921 points against 3,259 at tt, 2,804 against 3,116 at ss; from 200 ns on V_M within 1.5 mV on average (5.3 mV at most), WL0 0.3 mV, Q0 0.1 mV; bitlines 3-4 mV on average (up to 0.2 V at an edge, where a few ps of shift show) | 318 s against 353 s at tt, 307 against 346 at ss: 10 to 13 % less; but the whole checkerboard with it stopped at ss at 1,325 ns (432 bits measured), and with it and the 14 ns clock at 187 ns at ss and 283 ns at sf: not kept |
| retention: no wake and no reads; each cell's q and qb compared at the end of the hold with the rail back at VDD | 256 at ss | 104 s against about 450 s |
| power: from a supply ramp with the seeds as preload, 1 ns pieces, 5 ns tmax | 105.55 uW at tt (105.7 before) | 416 s against about 450 s (kept) |

The checkerboard's clock is 14 ns (T_CB in scripts/gen_benches.py): the function row does not need 50 MHz, the
high phase of 7 ns covers the 6 ns access, and the earlier 14 ns runs gave 512 at ss, sf and tt in 7 to 9 % less
time (table above). The access bench keeps 20 ns (its figure is the time from the edge), the power bench 50 MHz
(the specification's clock for that row).

## Third occurrence (2026-12-24): svlctl's mode registers at power-up, ctl's registers at a wake

- Seen at ss (access_weak, copies of its run folder with every node written): 43 ns into the ramp svlctl's ENR and
  ENP registers (no reset; the first clock with EN = 0 defines them) sat with their slave nodes at mid-level and
  resolved together as the transient stopped. Fix (numerical): their slave node s seeded at VDD at t = 0 with the
  cells' seeds (scripts/gen_benches.py, seeds()); the wake bench and the write-after-read bench seed them too.
- Seen next, 18 ns after the wake edge: ctl's WE and D registers clocked while VDDP was at 0.3 V. That one is a
  circuit fault, fixed in the circuit (iso's gates enabled by VPOK; docs/notes/hold-isolation.md).
