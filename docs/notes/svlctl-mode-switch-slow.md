# svlctl: mode switch and t_rdy much slower than planned

Seen: `signoff sim build/dev/h3.toml svlctl_modes --corner ss` (and tt, ff): t_rdy_ns = 4.11 (ss), 2.19 (tt),
1.48 (ff) against about 1.0 ns at ss in the plan; CM falls 0.86 ns (ss) after CLK on read entry and NDW ends
~2.9 ns after CLK at ss, so RDY has to wait for it.

Cause: (1) WER comes from ctl's WE register, so the read/write decision cannot start before ctl's clock-to-Q and
WER driver (0.4 ns assumed in the bench); (2) every device that is off in hold sits in a stack of two or three for
hold leakage, which roughly halves the drive of each gate in the CM -> READ -> one-shot -> NDW path (five gates),
and (3) the delay stages scale by ~1.9x from tt to ss, so a pulse sized for ss is twice as long as needed at ff.

Fix (not yet done): take the read/write decision from a shorter path (fewer stacked stages between CM and NDW, or
WE registered in svlctl itself, which would change the port list in docs/design.md), and size the NDW and t_rdy
delays at ss with less margin. Open in the first cut.
