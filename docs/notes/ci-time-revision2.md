# CI time of revision 2: the benches' numerics, shown equal at tt and run at every corner

## Seen

Clean-clone CI of the revision-2 branch (run [L] in docs/notes/revision2-integration.md, 8 cores) spent 265
CPU-minutes in simulation against about 181 on main (README, run [J]); scaled from run [J]'s 91 minutes on two
cores, about 133 minutes pinned to two cores: over the 120-minute limit. The drawn array's extraction made every
whole-macro bench dearer (the checkerboard 24 CPU-minutes a corner against 18 on the schematic array), and the
access benches had taken reltol 1e-4 with trtol 3 to get past a 'timestep too small' stop at ss that came from
ctl's armd node (docs/notes/checkerboard-trip-step.md), mended since.

## What was run

Copies of signoff's run folders (`signoff sim signoff/sram16x16.toml BENCH --corner tt -j 1 --out /tmp/s25/...`,
then `ngspice -b run.sp` in a copy with one line changed and the run's .spiceinit), one ngspice thread each, 3 to
8 runs at once on the 8-core machine; user CPU seconds. Then every changed deck through `signoff sim ... --corner
tt,ss,ff,sf,fs` (the access_weak deck at ss and sf, its row's corners). Nothing in a circuit changed.

## Access benches (access, access_weak)

| variant of benches/access.sp at tt | CPU s | time points | t_access (slowest read) | every read against the committed deck |
|------------------------------------|-------|-------------|-------------------------|---------------------------------------|
| committed: reltol 1e-4, trtol 3, supply in 1 ns pieces where the clock runs | 589 | 6,176 | 1.5196 ns | - |
| 1e-4, trtol 7 | 492 | 4,936 | 1.5218 ns | 1.6 to 3.0 ps later |
| 3e-4, trtol 3 | 452 | 4,642 | 1.5216 ns | 1.6 to 4.5 ps later |
| 3e-4, trtol 7 | 355 | 3,806 | 1.5268 ns | 7.1 to 11.5 ps later; stage times 1 to 8 ps later |
| 1e-4, trtol 3, no 1 ns pieces after the power-up | 546 | 5,206 | 1.5196 ns | within 1.0 ps |
| 3e-4, trtol 7, no 1 ns pieces after the power-up | 307 | 2,811 | - | the first read after the hold read Q0 = 0 V for a 1: an integration error (the same deck with the pieces reads right), so the pieces stay |

The looser tolerance makes every read a few picoseconds later (0.5 to 0.8 %), the safe side of a maximum. Kept:
reltol 3e-4 (as the other whole-macro benches) with the supply's 1 ns pieces. At every corner (`signoff sim
signoff/sram16x16.toml access --corner tt,ss,ff,sf,fs -j 5`): at trtol 7 the ss run stopped in the supply ramp
(46.7 ns, 'timestep too small' at the CLK buffer, as the periphery's latches power up); copies of that ss folder
cut to 300 ns ran through the ramp at trtol 5, 6 and 8 and stopped at reltol 2e-4 with trtol 7 (46.3 ns). Kept:
trtol 8, which ran at all five corners (at tt each read 7.0 to 12.5 ps, at most 0.83 %, later than the
committed deck's): t_access 4.0878 ns at ss (the first read after the hold; 4.055 ns at 1e-4
and trtol 3 in run [L]: 33 ps later), 2.3121 sf, 1.5269 tt, 1.2654 fs, 0.9557 ff; stages at ss from CLK: WLEN
0.762, WL 50 % 1.368, RBL trip 2.858, SAE 3.488, Q 4.088 ns. access_weak at trtol 8: the weak cell's split 138.9 mV
at ss and 161.0 mV at sf (138.5 and 162.3 in run [L]).

The back-to-back reads were two pairs (row 15 then row 0, twice). The second pair repeated the first within 1.6 ps
at tt, 5.2 ps at ss, 0.4 ps at sf, ff and fs (trtol 8, run acc5t8), and the weak cell's split within 0.6 mV (row 15's
second back-to-back read: 144.1 against 143.5 mV at ss, 161.1 against 161.0 at sf; the least split is another
read's), so the deck keeps one pair (two reads, each toggling every Q); the checkerboard's last sixteen reads are
back to back as well and give the slowest_read row. Per corner: about 320 CPU-s against about 630 (run [L]).

## Block benches

| bench (tt) | change | CPU s before / after | figures against before |
|------------|--------|----------------------|------------------------|
| svlctl_modes | tmax 1 ns (the cap was tstep, 0.1 ns, through 4.3 us, 4 us of it hold) | 68 / 13 | every printed level within 19 uV |
| ctl_seq | tmax 100 ps (was tstep, 20 ps) | 69 / 34 | times within 10 ps (1.3 %), guard levels within 0.17 mV |
| rowdec_tb | tmax 20 ps (was tstep, 10 ps; linearize keeps its 10 ps grid) | 87 / 60 | t_wl50, t_wl within 2.2 ps (1 %), levels within 0.4 mV; tmax 50 ps was 39 s but 8.5 ps (3.7 %) on t_wl, not kept |
| svl_levels | KLU (was the default solver) | 174 / 106 | every printed figure equal to its last digit; tmax 0.2 ns as well stopped at 35 ns ('timestep too small'), not kept |
| retention | tmax 20 ns (was 5 ns), as the hold bench | 86 / 56 | 256 bits; every cell node within 0.05 mV |
| wake | tmax 2 ns (was 0.5 ns): 48 / 35 s at tt, but it stopped at ss ('timestep too small', 82.2 ns, svlctl's ENR register) | not kept | |

Then at the five corners: svlctl_modes (wrdy_quiet 6.84 mV at ff, as run [L]), ctl_seq (ctl_no_access_hold_wake
14.6 mV at ff), rowdec_tb (decoder_onehot 0 at all five; wl_rise_read 0.339 ns at ss), svl_levels
(vm_write_band 29.19 mV at ff, vw_read_band 49.02 mV at fs, codes monotonic: the figures of run [L]), retention
(below).

## The checkerboard

Its cost is its own: 1,386 CPU-s at tt (512 bits, slowest read 1.5046 ns), 12,600 accepted points, 87 % of the
time in the models' load (`rusage all` over its first 260 ns: 2,535 accepted and 615 rejected points, 12,613
iterations, 220 of 251 s in load). What was tried on copies of that deck:

| variant | result |
|---------|--------|
| trtol 9 (whole run, tt) | 512 bits, 1,337 CPU-s: 3.5 % less, not worth a new stop at some corner |
| vntol 1e-5; vntol 1e-5 with abstol 1e-11 (first 260 ns) | 12,381 and 12,265 iterations against 12,613, the same points: 2 to 3 % |
| itl4 20 (first 260 ns) | the same iterations and points: the rejected points are the error control's, not Newton's |

trtol 12 stopped at tt (docs/notes/revision2-integration.md). So the five checkerboards stay at about 24
CPU-minutes each, 121 of the CI's minutes.

## Result

The clean-clone CI of commit 7e18d84 pinned to two cores (README, run [M2]: `env HOME= taskset -c 0,1 bash
.ci/run`, while cores 2-7 ran the 6-core CI of the same commit, run [M], and other simulations): 6,893 s (114.9
minutes), SIGNOFF OPEN, the same table of figures as run [M]. Its run folders hold 224 CPU-minutes of simulation
against 265 in run [L]: checkerboard 124 (five runs), access 27 (was 53), access_weak 10 (15), hold 9.7, svl_levels
9.0 (13.9), power 8.6, sa_offset 7.6, write_margin 6.5, retention 5.5 (6.8), rowdec_tb 5.0 (7.9), wake 4.1,
read_margin 3.7, ctl_seq 1.9 (3.6), svlctl_modes 1.2 (5.8), hold_snm 0.3. Within the 120-minute limit; not within
the 100 minutes kept as a margin, which would need about 25 CPU-minutes more off: the checkerboards alone take 62
minutes on two cores, and none of the settings tried above takes more than 4 % off them.

## After: the 12 ns clock

With the checkerboard and the access benches at CLK high 7 ns and low 5 ns (docs/notes/timing-table.md) the access
deck at trtol 8 stopped at tt (235.3 ns, 'timestep too small'); copies of that folder cut to 420 ns ran through at
trtol 6, 7, 9 and 10, and trtol 7 stops in the ss supply ramp (above), so the access benches take trtol 6: all five
corners ran (t_access 4.077 ns at ss, 1.522 tt), and access_weak at ss and sf (139.5, 161.2 mV). The checkerboard at
12 ns gave 512 at all five corners (slowest read 3.704 ns at ss). CI run [N] (README, 8 cores shared with other
simulations): 3,086 s, green; the two-core time of this commit was not measured.
