# svlctl: hold leakage at ff over its budget

Line: msvl + svlctl + EN capture <= 5 nA at ff/85C/1.32V. Measured: `signoff sim build/dev/h3.toml svlctl_modes
--corner ff -j 1`, VDD current of svlctl alone after ~2 us in hold: hold_leak_clk0_na (CLK low, clock stopped right
after the hold edge, so ENP = 1) / hold_leak_clk1_na (CLK high, after a second hold edge, ENP = 0):
first cut 15.1 / 12.9; now 15.4 / 13.9 (tt 0.93 / 0.65, ss 0.58 / 0.32). Not met.

Breakdown (a development copy of the same deck that samples every device's terminal currents and biases at the
end of each hold window; a leaking path is counted once, at its device with |VDS| > 0.3 V), ff, CLK low, 15.4 nA:
- gate outputs of svlctl 7.7 nA: NDW pull-up 1.2 um x2 1.38; PGB pull-down 2.0 um x2 0.89; RDY pull-up 0.6 um x2
  0.83; CM pull-down (ENR doubled) 0.76; READ, NCW pull-ups 0.3 um x2 0.48 each; ndwb hold branch 0.39; rdyb 0.33;
  PDM 0.31; ndwb read branch 0.30; eleven minimum 2-stacks 0.16-0.21 each (c1, c2, cmd, readd, enrb, enrd, NDB, ...).
- the two flip-flops 5.9 nA (ENR 2.5, ENP 3.4): output stage 0.83 (pMOS 0.6 x2) / 0.40; slave transmission gate
  0.71 + 0.53 when its two sides differ (ENP = 1 with D = 0); keepers and clock inverters 0.16-0.61 each.
- gate tunnelling of on devices: 2.0 nA in all (about 0.1-0.2 nA per um of on gate, most on the wide on nMOS).
The first-cut breakdown (same method) was led by CM's single off 0.9 um ENR device (1.46 nA with ENP = 1), the
two flip-flops (2-3 nA each) and the NDW driver (1.2 nA).

Changes in this round: ENR doubled in every ENR-gated stack (CM, PCW, NDB, rdyb, ndwb, nwe), so the ENP = 1 hold
state has two off devices in series too (CM's single 1.8 um ENR device was 3.3 nA before it was doubled); fewer
always-on nodes on the read path (accb/acc, p1b/p2b/ndwx/ndwxb removed). The speed fixes added width that is off
in hold (NDW, PGB, RDY, the flip-flop output, its clock inverters), which ate the saving.

What would meet it (not done): the cost is width that is off in hold with full VDS, about 1 nA per um of 2-stack
at ff; the fast edges (CM, NDW, RDY, PGB) need that width. Next: put the access-only logic (read/write decision,
read-entry one-shot, RDY) on an internal rail behind a small ENR-controlled header inside svlctl, with ENR-gated
output stages holding the hold levels, so that only the header, the EN register and the level outputs leak; and a
flip-flop whose slave does not hold full VDS across its transmission gate in hold.
