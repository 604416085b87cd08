# svlctl: hold leakage at ff over its budget

Seen: `signoff sim build/dev/h3.toml svlctl_modes --corner ff`: hold_leak_clk0_na = 15.1, hold_leak_clk1_na = 12.9
(VDD current of svlctl alone after ~2 us in hold, CLK low / high), against 5 nA for msvl, svlctl and EN capture
together at ff/85C/1.32V. tt gives 0.49 nA, ss 0.25 nA.

Cause: not yet split by device. The stack estimate (about 30 nodes at 0.16-0.21 nA for a two-device stack of
minimum devices, plus the wider output drivers, from the kit models at ff/85C) predicts about 6-8 nA; the rest is
not yet accounted for (candidates: gate tunnelling of the on devices, the two flip-flops, the wide CM/PDM/NDW
drivers).

Fix (not yet done): a per-device current breakdown in hold at ff, then fewer always-on nodes (e.g. one-shots and
the t_rdy chain behind a small header enabled by ENR or ENP, with isolation gates at their outputs).
