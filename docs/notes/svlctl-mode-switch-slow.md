# svlctl: mode switch and t_rdy slower than planned

Target: t_rdy (CLK 50 % to RDY 50 %) about 1.2 ns at ss/-20 C/1.08 V and no more than 1.5 ns (the read-cycle table:
0.4 ns to registers, 0.8 ns mode switch), with RDY still after the end of NDW and after the ~0.8 ns pSm needs
once CM has fallen.

First cut: `signoff sim build/dev/h3.toml svlctl_modes --corner ss`: t_rdy_ns = 4.11 (ss), 2.19 (tt), 1.48 (ff);
CM fell 0.86 ns after CLK and NDW ended ~2.9 ns after CLK at ss.
Causes: (1) WER came from ctl's WE register (stacked, minimum devices) and a two-stage driver: ctl_seq gave
t_clk_to_wer_ns = 0.87 at ss; (2) the CM -> READ -> one-shot -> NDW path had five gates, each with its devices
stacked for hold leakage; (3) the t_rdy delay was two stacked stages with 30 fF MIM loads.

Fixes made:
- ctl: the WE register is now a fast master-slave flip-flop typed inside ctl (ctl is on VDDP, off in hold, so
  nothing needs stacking), with its slave opened by ck1 one stage after CLK and WER driven directly by its output
  inverter: t_clk_to_wer_ns = 0.357 (ss), 0.224 (tt), 0.158 (ff) (`signoff sim build/dev/h3.toml ctl_seq --corner X -j 1`).
  The svlctl_modes bench keeps WER 0.4 ns after CLK (rounded up from that figure).
- svlctl: the read-entry NDW pulse is one complex gate ndwb = not[(nwe.cmd.ENP.ENR) + (enrb.enrd)] fed by nwe in
  parallel with CM, and one driver (two gates after nwe instead of five after CM). Devices that are on in hold, or
  whose node has no VDS across them in hold (e.g. CM's pull-ups, CM being high), are wide; only devices off in hold
  with full VDS are stacked (reasoned per device in the schematic's notes).
- RDY = ENR.ENP.CLK.CLKd.ndwb: RDY now waits for the NDW pulse logically, not by a delay margin.

Result (`signoff sim build/dev/h3.toml svlctl_modes --corner ss|tt|ff -j 1`), read after write (cycle 3) / read after
wake (cycle 8): t_rdy_ns = 2.23 / 2.33 (ss), 1.35 / 1.41 (tt), 1.07 / 1.01 (ff); CM falls 0.70 / 1.06 ns after CLK
at ss (rdy_after_cm 1.53 / 1.27 ns, so V_M has its 0.8 ns); NDW ends 1.73 / 2.12 ns after CLK at ss.

Still unmet: t_rdy <= 1.5 ns at ss. Two causes remain. (a) The CLK delay in RDY must outlast ENR's fall at a hold
edge at every corner (see svlctl-rdy-hold-edge-glitch.md); sized for tt/ff it is ~2.2 ns at ss. (b) At ss the NDW
driver's pull-up (1.2 um x2, off in hold) rises slowly into 30 fF and the read-after-wake case waits for ENP's
clock-to-Q (~0.5 ns at ss) before CM can fall. Next fix: take the RDY delay from the EN register's own output edge
(a delay that starts when ENR/ENP have settled, so it can be short at ss), and a faster ENP path.
