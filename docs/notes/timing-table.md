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
