# The datasheet's timing: a 5 ns CLK high phase does not hold a write at ss

## Seen

The plan budgets t_CKH and t_CKL at 5 ns each (../shared/architecture.md, the write's CLK low phase budget). With
the checkerboard's and the access benches' clock at 5 ns high and 5 ns low (`signoff sim signoff/sram16x16.toml
access --corner tt,ss,ff,sf,fs -j 5`, 2026-12-25, the array extracted), tt, ff, sf and fs read right, but at ss the
read right after the first write read the old word (meas/access.py: "read at edge 3: Q0 = 1.025 V, expected 0").

## Cause

In that write (the first access after the 20 ns wake cycle) WLEN never rose: a write's word line waits for WRDY,
which svlctl gives once pSw has lifted V_W to within 30 mV of VDD, and V_W started the write at 0.27 V (after the
wake it had not reached its read level, about 0.75 V at ss) and came within 30 mV of VDD only 4.8 ns after CLK, so
CLK fell first and the write did not happen. In the next write (V_W from its read level, 0.76 V) WLEN rose through
half of VDD 4.7 ns and the word line 4.9 ns after CLK: that write made it with about 0.1 ns to spare. The SVL bench gives CLK to WRDY
3.78 ns at ss at code 8 (t_wrdy_ns). A write at ss needs that, the word line's rise and the cell's flip inside the
high phase: more than 5 ns.

## Fix

The datasheet's minimum CLK high time is 7 ns, low time 5 ns (scripts/gen_benches.py: T_CKH, T_CKL; the checkerboard
and the access benches run at a 12 ns clock, 7 ns high and 5 ns low, so every CI run shows the macro working at
them). A shorter high phase would need a faster V_W lift in a write (pSw) or a write that starts before V_W is up:
not done here, and the plan's 5 ns stays unmet (docs/review.md).

## First run of the timing bench, and a fault of the bench it showed

`signoff sim signoff/sram16x16.toml timing --corner ss,ff -j 2 --out /tmp/s25/tim12` (benches/timing.sp as of
commit a738764, 12 ns clock, the array extracted, code 8; the machine shared with a CI run and other simulations):
at ss the transient stopped at 7.0016 ms ('timestep too small' at the CLK buffer, in the wake cases near the end;
the ff run was not finished when this was written). The cases before the stop, at ss:

| case (ns) | passed | failed | least passing with every larger one passing |
|-----------|--------|--------|---------------------------------------------|
| t_AS: address arriving before the read's edge | 1.0 to 0.1, both directions | - | 0.1 (the least case tried) |
| t_AH: next address after the edge (read right, the next row's WL under 0.1 V) | 1.0 to 0.3; 0.2 and 0.1 into row 0 | 0.2 and 0.1 into row 15 | 0.3 |
| t_DS: D arriving before the write's edge | 0.6 to -0.2 | - | -0.2 (the least case tried) |
| t_DH: next D after the write's edge | - | 0.6 to 0 | none: even 0.6 ns was too short |
| t_WS: WE rising before the write's edge | 0.6 to 0.1 | 0 | 0.1 |
| t_WH: WE falling after the write's edge | 0.6 | 0.3 to 0 | 0.6 |
| wake cycle before a read (first read right by 6.0 ns) | 20, 16 | 13, 11 | 16 |
| wake cycle before a write | 20, 16 | (13 and 11 lay past the stop) | - |

The deck printed the two wake cases past the stop as passed: each case's flag was a product of comparisons, and a
`meas` that fails (its time never reached) leaves the flag as it was. Fix: each check now adds 1 to a count that
must reach the number of checks, and every case fails unless the transient reached its end (t_last); a small
deck showed a failed meas leaving the count short. D's hold is longer than 0.6 ns at ss (D's registers take D after
CLK's way through iso and ctl), so the cases now start at 2.0 ns. These figures are a first look, not the
datasheet's: the bench is to be rerun at ss and ff (`make timing`) with these fixes.
