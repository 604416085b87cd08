# Level-ended NDW and event-driven RDY: a first try that did not work yet (not in the design)

Aim (plan: Modes, Read cycle; review F4, F8): NDW of a read entry ends when V_W reaches its read level (within
20 mV at every corner); RDY rises once the mode's events are in (read: V_W landed and V_M within 50 mV of VDD;
write: V_W restored to VDD, so the write's word line is at VDD). Tried on a development copy of svlctl, a new leaf
svlsense and svlctl_modes with the real W-SVL and M-SVL (V_M with the array's 456 fF); none of it is committed.

What was built:
- RDY = CLK.ACC.(CLKd.EV + RDY), with ACC = EN(k).EN(k-1) taken from the master latches of the ENR and ENP
  flip-flops (typed inline, one pair of clock inverters): the masters hold EN and ENR as they were at the edge and
  are settled before it, so RDY cannot glitch at a hold edge and needs no delay that outlasts ENR's fall. CLKd only
  covers WER's arrival (0.36 ns at ss). EV = not WER.(V_W landed).(V_M restored) + WER.(V_W restored). RDY is held
  by itself until CLK falls. SEN = CLK.ACC.not RDY enables the sensors (a few ns a cycle).
- V_REF: a copy of the W-SVL's follower (hold switch, base leg, trim legs on T0..T3, bleed) running at the bleed
  current in every access cycle: V_REF = 0.744 (ss), 0.923 (tt), 1.116 (ff), 0.762 (sf), 1.099 (fs) V at code 8,
  against the W-SVL's settled 0.7436 V at ss and 1.0986 V at fs (vw_level's vw_10us): within 1 mV.
- Comparators, each with a built-in offset (width ratio of the pair) as its threshold, outputs 1 (not ready) while
  SEN = 0, on VDDP so that they draw nothing in hold.

What failed, and why:
1. An nMOS pair with a pMOS mirror cannot compare levels near VDD at 1.08 V: with the inputs at VDD the pair's
   sources sit a Vgs below VDD and its drains a pMOS Vsg below VDD, so the pair has no VDS. At tt "V_W restored"
   never resolved with V_W = VDD; at ff the V_W/V_REF comparator's threshold was -64 to -114 mV (V_REF is 0.2 V under
   VDD there). Fix that worked in a DC sweep (scratch deck, five corners): both inputs through matched nMOS followers
   (2u/0.5u, sinks 0.15u/2u); for VDD against V_W or V_M an nMOS pair (reference side 1.45 x wider): threshold
   20-36 mV below VDD; for V_W against V_REF a pMOS pair after the followers (one width a side): trips 8 (ss), 15
   (sf), 24 (tt), 36 (fs), 42 (ff) mV above V_REF.
2. In the transient at ss the sensors were too slow: SEN (9 long-channel tail and sink gates, ~40 fF) took 1.5 ns
   to rise; with the sinks shortened, the V_M comparator still reported V_M restored 1.2 ns after V_M reached VDD.
3. The read-entry window (cmd, the old fixed pulse, kept as a time-out) closed 0.7 ns after CM fell at ss, before
   NDW, gated now by SEN and by the comparator, had brought V_W down (1.08 -> 1.03 V); the comparator then kept RDY
   low for the rest of the cycle (a hang, not a slow read). A time-out must not end the pulse without also letting
   RDY go.

What it would take (next): a faster sensor stage (tails and sinks at minimum length with a bias that does not load
SEN, or a clocked StrongARM latch sampled every ~0.2 ns while SEN), SEN from a driver sized for its load, a
time-out that sets EV as well as ending NDW, and a nSwd split (strong finger to ~V_REF + 60 mV, then a weak one)
if the comparator's delay times nSwd's slope (~0.4 V/ns at ss) overshoots by more than 20 mV.
