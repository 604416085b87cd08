# svlctl: PGB edge too slow at ss for the wake cycle

Seen: `signoff sim build/dev/h3.toml svlctl_modes --corner ss`: 6 ns after the wake edge PGB is still at 0.38 V
(pgb_c1, pgb_c7), and 6 ns after a hold edge it has reached only 0.87 V of 1.08 V (pgb_c0, c6, c9), into the 150 fF
bench load. pgate_tb at ss already needs 15.2 ns from a PGB edge (kit buffer) to VDDP at 90 %.

Cause: the PGB driver was sized for hold leakage only (nMOS 0.3 um, two in series; pMOS 0.3 um) against a
100-200 fF header gate.

Fix (not yet done): a wider pull-down (e.g. 2 x 1.0 um in series, about 1 nA more at ff/85C) and a wider pull-up.
Then check the wake at ss with svlctl driving pgate directly.
