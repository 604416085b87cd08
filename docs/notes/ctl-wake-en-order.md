# A word line in the wake cycle through ctl's EN latch

- Seen: the read-path slice (iso, ctl, rowdec, 16 columns, schematic array; scratch, ss/-20 C/1.08 V) with a wake
  edge whose VPOK (NCW) rises 3 ns after CLK, CLK still high: WL5 rose to 0.743 V (V_W) in the wake cycle. ctl alone
  with iso (same edge, NCW rising in 0.2 ns): ENI passed 50 % at 32.39 ns, CLKI at 32.48 ns, so the EN latch (open
  while CLK is low) took ENI = 1 before CLK closed it, and ACCESS = ENL.ENRL = 1.
- Cause: iso releases CLKI and ENI on the same NCW edge; ENI drives one small gate and wins. The ENR latch cannot
  stop it: in hold iso holds CLKI low, so at the wake edge ctl's latches are open while svlctl's ENR rises, and ENRL
  is 1 before VPOK (the plan's "ENR latched holds the last edge's ENR" holds only when CLKI rises at the edge).
- Fix: EN reaches its latch through two slow stages in ctl (stacked minimum inverters with 1.0 x 0.5 um gate loads),
  so CLK closes the EN latch first: the wake cycle has ENL = 0 whatever CLK does. Margin, ck1 50 % (latch closed)
  to the delayed EN 50 %, same bench: 165 ps at ff, 189 tt, 199 sf, 206 fs, 294 ss (NCW in 0.2 ns; with NCW rising
  over 2 ns, run at ss only, WLEN also stays low: the CLK gate's wider nMOS switch at a lower NCW). It costs EN
  set-up time only.
- ENR also reaches its latch through two slow stages, so that at an edge where ctl is powered and CLKI rises in
  time (svlctl's register changes ENR 0.2-0.5 ns after the CLK pin, about when the latch closes) the latch keeps the
  last edge's ENR. In the macro every ENR change happens at a hold or a wake edge, so this latch is a second guard.
- Runs: /tmp scratch decks, `ngspice -b` with the kit's corner models and build/{iso,ctl}.spice (not committed):
  wlen_max in the wake cycle 9 mV (ss), 13 mV (ff), 11 mV (tt), 10 mV (sf), 13 mV (fs) after the fix, 1.10 V before (ss). The slice's wake edge
  after the fix: docs/design.md, read cycle.
