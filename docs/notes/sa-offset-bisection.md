# sa_offset bench: a bisection step that the latch could not resolve in time

Seen with `signoff sim build/dev/h2.toml sa_offset --corner tt -j 2 --samples 0` (benches/sa_offset.sp).

- First cut: bisection over +-60 mV, 2.5 ns of transient, SAE at 1 ns. The first step is dv = 0 exactly; without
  mismatch the latch is balanced there and stays metastable. With the range made asymmetric (-60 .. +60.1 mV),
  a later step fell 8.6 uV from the trip point and Q was still mid-rail at 2.5 ns.
- Cause: the latch time constant is about 95 ps at tt (1 mV to 10 mV input moves the decision by 0.22 ns), so an
  input of a few uV needs about 1.3 ns more than the window gave.
- Fix: 4 ns after SAE (5 ns of transient), about 40 time constants; the bench still fails (prints no offset) if the
  latch has not resolved or Q is not at a rail at any step, and if either end point decides the wrong way.

## Cost: the search made cheaper (2026-12-24), numbers only

The search cost about 6 s a sample (3.0 CPU-minutes a corner of 30 samples on this machine). Changed, with no
change to the circuit or to what is measured:

- Steps: 9 bisection steps in place of 12 (resolution 0.23 mV, the figure within 0.12 mV of the trip point).
- Start bracket: still -60 .. +60.1 mV, but its two end-point runs are gone: the bracket holds the trip point when
  some step decided Q = 0 and some step Q = 1, and the bench prints no figure otherwise (below -60 or above +60 mV).
  The latch-resolved and Q-at-a-rail checks stay on every step.
- Time a step: SAE rises at 0.3 ns in place of 1 ns (the transient starts from its operating point, so nothing moves
  before SAE), with the same 4 ns after it (4.3 ns in all); the step cap is 50 ps in place of 20 ps (alone, on
  sample 1 at tt: the same 2.7476 mV figure at 20, 50 and 100 ps; 50 ps took 2.9 s against 3.5 s at 20 ps).

Check, the same 30 seeds before (commit 7425119's deck, run from a copy of that commit) and after:
`signoff sim signoff/sram16x16.toml sa_offset --corner tt --samples 30 -j 1` and the same at ff.

| corner | sigma before | sigma after | largest difference a sample | mean difference | CPU time before | after |
|--------|--------------|-------------|-----------------------------|-----------------|-----------------|-------|
| tt     | 6.1976 mV    | 6.1983 mV   | 0.103 mV                    | 0.058 mV        | 181 s           | 93 s  |
| ff     | 6.7640 mV    | 6.7635 mV   | 0.132 mV                    | 0.052 mV        | 184 s           | 97 s  |

Every sample within 0.2 mV. ss, sf and fs were not rerun with the new search. Offsets (mV) a sample:

| sample | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| 1 | 2.762 | 2.748 | 2.293 | 2.278 |
| 2 | 7.424 | 7.439 | 7.454 | 7.439 |
| 3 | 3.173 | 3.217 | 2.029 | 2.044 |
| 4 | 6.574 | 6.501 | 7.835 | 7.908 |
| 5 | 7.512 | 7.439 | 6.897 | 6.970 |
| 6 | -2.046 | -1.944 | -1.225 | -1.240 |
| 7 | 2.117 | 2.044 | 1.589 | 1.575 |
| 8 | -9.582 | -9.685 | -10.022 | -9.919 |
| 9 | -4.128 | -4.055 | -5.155 | -5.228 |
| 10 | 1.032 | 1.106 | 0.270 | 0.167 |
| 11 | -3.043 | -3.117 | -3.278 | -3.351 |
| 12 | -2.369 | -2.413 | -3.601 | -3.586 |
| 13 | -1.695 | -1.709 | -2.164 | -2.178 |
| 14 | -2.252 | -2.178 | -3.337 | -3.351 |
| 15 | 1.384 | 1.340 | 0.710 | 0.636 |
| 16 | -6.327 | -6.401 | -5.360 | -5.228 |
| 17 | 2.205 | 2.278 | 2.997 | 2.982 |
| 18 | -8.351 | -8.277 | -7.911 | -7.808 |
| 19 | -1.871 | -1.944 | -5.301 | -5.228 |
| 20 | 4.521 | 4.624 | 6.105 | 6.032 |
| 21 | -12.719 | -12.734 | -14.801 | -14.845 |
| 22 | -5.770 | -5.697 | -5.477 | -5.462 |
| 23 | 4.668 | 4.624 | 4.375 | 4.390 |
| 24 | 15.194 | 15.180 | 16.279 | 16.353 |
| 25 | 2.146 | 2.044 | 3.525 | 3.451 |
| 26 | -5.213 | -5.228 | -6.210 | -6.166 |
| 27 | 4.346 | 4.390 | 5.782 | 5.797 |
| 28 | -4.099 | -4.055 | -4.099 | -4.055 |
| 29 | 12.086 | 12.130 | 13.494 | 13.538 |
| 30 | -0.258 | -0.302 | -0.170 | -0.067 |
