# The access bench's real hold: V_S is kicked below ground at the hold edge and takes milliseconds at ss

Runs: benches/access.sp (scripts/gen_benches.py, access()), `signoff sim signoff/sram16x16.toml access --corner C
-j 1 --out /tmp/ext/RUN`, the first circuit (svlctl with RDY, no WL clamps), the array extracted (capacitance only),
code 8, 2026-12-25. The hold is entered right after a read of row 0 (EN = 0, WE = 0 at the edge), the clock then
stops low; V_M, V_S and V_W are read from the bench's waveform (access_wave.txt).

## What the hold looks like

| after the hold edge (856 ns) | tt V_M | tt V_S | ss V_M | ss V_S |
|------------------------------|--------|--------|--------|--------|
| 0                            | 1.200  | 0.000  | 1.080  | 0.000  |
| 0.1 us                       | 0.936  | -0.129 | 0.829  | -0.130 |
| 1 us                         | 0.957  | -0.084 | 0.829  | -0.130 |
| 10 us                        | 0.967  | -0.026 | 0.828  | -0.130 |
| 100 us                       | 0.885  | 0.060  | 0.820  | -0.121 |
| 1 ms                         | 0.815  | 0.174  | 0.779  | -0.071 |
| 3 ms                         | 0.803  | 0.170  | 0.720  | -0.032 |
| 10 ms                        | 0.803  | 0.170  | 0.647  | 0.038  |
| 100 ms                       | 0.803  | 0.170  | (see below) |   |

(tt: run acc_tt, 100 ms hold; ss: run acc_ss, an earlier cut of the same bench with a 10 ms hold and tmax 10 us.)

- At the hold edge V_S falls to -0.13 V (ss) and -0.14 V (tt) within 0.1 us (about -0.14 V at its lowest at tt) and then rises only by the cells' own
  leakage once the footer is off. The drop comes with V_M's step down (pSmd) and the footer's gate (ENR) falling;
  both couple into V_S's 124 fF (extracted), and nothing holds V_S at 0 once the footer is off: the L-SVL's clamp is
  a diode to VSS, which does not conduct below 0. With V_S under 0 the pull-downs' sources sit below the substrate
  (n+ to p-substrate forward by 0.13 V: negligible current at these temperatures) and the cells' supply V_M - V_S is
  larger, not smaller, so no bit is lost; but the hold level of V_S is reached from below, by leakage.
- tt: V_S crosses 0 after about 25 us and settles at 0.170 V within 3 ms; V_M settles at 0.803 V. Over the last
  10 ms of the 100 ms hold neither moved (vm_drift_mv = vs_drift_mv = 0).
- ss: V_S was still at 0.038 V after 10 ms, rising 9.2 mV in the last ms (V_M 0.647 V, falling 3.6 mV in the last
  ms). The drawn array's settled hold levels at ss are V_M 0.648 V, V_S 0.221 V (docs/design.md, array_hold, 40 ms
  from an operating point near those levels), so at ss the real hold takes several tens of milliseconds from a
  read. The bench's hold is 100 ms for every corner (tmax 100 us: where the clock runs, the supply's 1 ns pieces
  keep the step short; the hold itself took about 900 steps at tt).
- ff (the hold bench, which enters hold the same way, right after a read with WE low: `signoff sim
  signoff/sram16x16.toml hold --corner ff -j 1`, run hold_ff): V_M 1.027, 0.978, 0.915, 0.869, 0.856 V and V_S
  0.069, 0.109, 0.160, 0.208, 0.221 V at 0.5, 1, 2, 4 and 8 us after the hold edge: settled within about 8 us (the
  drawn array alone, array_hold: 0.857 and 0.224 V). The same bench at tt (run hold_tt): V_S -0.098, -0.081,
  -0.063, -0.045, -0.027 V at the same times, still far from its 0.170 V.

The first read after the real hold at tt took 3.210 ns, the slowest of that run was a read right after a write at
t_CKL (also 3.210 ns: read 0); at ss (10 ms hold) 5.771 ns, faster than the back-to-back reads (7.259 ns).

What this means for the design (not changed here: the L-SVL and svlctl are other files): a V_S kicked 0.13 V below
ground makes the hold's first milliseconds at ss a different state from the settled hold that the hold-leakage and
hold-SNM figures describe; the hold level is approached from below, so the settled figures stay the bound for
stability, and the hold leakage measured after 8 us at ff (hold bench) would be taken while V_S is still rising if ff
behaves like tt at a hundredth of the time; it does (above), and its two windows agree within 0.28 %. The hold bench now prints V_M and V_S 0.5, 1, 2, 4 and 8 us after its
hold edge, so its windows can be judged against this.
