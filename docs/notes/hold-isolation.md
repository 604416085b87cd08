# Pins back-power the gated periphery in hold

Seen (review of the first circuit, F2): in hold VDDP is off, but A, D and WE went straight into ctl's transmission
gates and registers on VDDP, and CLK into ctl's clock inverter. A pin held high then forward-biases the junctions of
devices whose n-well sits on VDDP (about 0 V), lifts VDDP past the header and feeds the periphery's leakage; Q,
driven by the column's latch on VDDP, floats mid-rail into the user's logic.

- Cause: no boundary between the pins (any level in hold) and the VDDP domain; the Q latch is on VDDP.
- Fix: a leaf cells/iso.sch (scripts/sch/iso.py), always on from VDD, in the top between the pins and ctl. Each of
  CLK (ctl's copy), A0-A3, D0-D15 and WE passes XI = NOR(NOR(X, PGB), PGB): X in access, 0 while PGB = 1 (hold),
  so every input of the VDDP domain sits at 0 in hold and the pins see only gates on VDD. Each pull-up holds two off
  PGB pMOS in series in hold (a 2-stack with VDD across); pull-downs have no VDS. svlctl keeps CLK and EN directly
  (it is always on). Sixteen nMOS clamps (0.3/0.13, gate PGB) hold Q0-Q15 at 0 in hold; they are in iso, not in
  the column, so that the column keeps its ports (sa_offset and column_rw instantiate it).
- Timing: CLK into ctl gains two gates; the access edge is unchanged otherwise (A, D, WE set-up 5 ns in the benches).
  At the wake edge PGB falls about 1.7 ns after CLK (ss), so ctl sees a late rising CLKI in the wake cycle, with RDY
  low and nothing to access; at a hold edge ctl captures at CLK rise before PGB rises.
- Figures: see the wake bench (iso on its own supply, 16 inputs high and 5 low in hold, figure iso_hold_na;
  Q0's largest level in hold, q0_hold_max) in docs/notes/wake-wordline-bump.md.

## Enable moved from PGB to VPOK (NCW)

- Seen: the access bench with its first read after a 2 us hold stopped at ss 18 ns after the wake edge ('timestep too
  small'; access_weak at ss, copies of its run folder with every node written). At the wake VDDP rose over some 15 ns
  (0.30 V at 4 ns, 0.94 V at 18 ns after CLK); iso passed CLK to ctl as soon as PGB fell, so CLKI rose with VDDP at
  0.3 V, and ctl's WE register and its 16 D registers, powering up with VDDP, sat at mid-level (ws 0.53 / wsb 0.31 V,
  every D slave 0.51 V) and resolved together. In silicon a register clocked on a half-up supply may take any state,
  and WER feeds svlctl's read/write decision.
- Fix: iso's gates are enabled by svlctl's VPOK latch (NCW: set once VDDP is up, cleared with ENR) instead of not PGB;
  the Q clamps by ISOB = not NCW. ctl then sees no input and no clock until VDDP is up (about 10 ns after the wake edge
  at ss, within the wake cycle), and Q stays clamped until the column's latch is powered.
