# Read-entry pulse and RDY still timed, not ended on levels; a write right after a read starts with V_W low

State of the W-SVL's entry pulse and RDY after the wake and isolation fixes (not fixed in this round).

- NDW (read entry) is still a fixed-width pulse from svlctl's cmd delay: at ss it leaves V_W 56 mV above the settled
  read level, at fs it overshoots (docs/notes/wsvl-read-level.md). RDY = ENR.ENP.CLK.CLKd.not NDW still carries the
  CLK delay that outlasts ENR's fall at a hold edge: `signoff sim signoff/sram16x16.toml svlctl_modes --corner ss`
  gives t_rdy_ns = 2.23 (read after write) and t_rdy8_ns = 2.32 (read after wake), plan 1.2 ns.
- Write right after a read: `signoff sim signoff/sram16x16.toml vw_level --corner ss` (write entry after 10 us in
  read, PCW and NDB fall together), with pSw now a stack of two 6 um pMOS: V_W is 277, 192 and 81 mV below VDD
  0.5, 1 and 2 ns after PCW falls, and within 20 mV of VDD 3.3 ns after it (t_restore20_ns). PCW falls 1.96 ns
  after CLK at ss (svlctl_modes, t_pcw_write_ns), so the write's word line (RDY 2.2 ns, WLEN and WL after it)
  rises with V_W still some 100-250 mV low. Sizing pSw for it would take about 10x the width, and pSw's off
  current is most of the W-SVL's hold line (14.4 of 15 nA at ff).
- Why it is left: ending NDW on V_W's level and making RDY wait for V_W restored (write) and V_M within 50 mV of VDD
  (read after write) need level detectors that a logic gate cannot be: VDD - 50 mV and the follower's level are
  inside one pMOS threshold of VDD. The design the plan asks for:
  a replica of the follower legs (the same base and trim legs, gates on the same G0..G3, drain on the hold-switch
  node, its own always-on bleed) gives V_REF at the settled read level at every corner and code; a comparator
  (nMOS pair, enabled only in access) ends NDW when V_W falls to V_REF; with nSwd's slope at ss (~0.4 V/ns) a
  comparator and driver delay of 0.2 ns overshoots by ~80 mV, so nSwd must be split (strong to V_REF + ~60 mV,
  then a weak finger) or the comparator offset set by a second replica point. The same comparator type, against
  VDD - 50 mV from a small divider of VDD, gives "V_M restored" and "V_W restored" events for RDY.
