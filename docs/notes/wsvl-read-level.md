# W-SVL read level: v_nw at ss stays above 0.3 V; at ss the entry pulse leaves V_W high

Commands: `signoff sim build/dev/h1.toml vw_level --corner ss,fs -j 2` (benches/vw_level.sp, code 8, the W-SVL
as in cells/wsvl.sch: pSw 1u, hold switch 1u, followers 3u/1u + code x 3u/1u, nSwd 4u/0.13u, bleed 0.15u/20u,
C_W 26u x 26u MIM), and a DC sweep of the codes in a development deck (W-SVL in read mode, bleed on, 17 drivers).

- v_nw = VDD - V_W(read), settled, against the code (0, 2, 4, 6, 8, 10, 12, 15), mV:
  ss 394 363 351 342 336 332 328 323; tt 346 .. 261; fs 303 .. 203; ff 286 .. 185; sf 377 .. 304.
  vw_level at code 8 agrees: vnw_10us_mv = 336.39 (ss), 221.37 (fs).
- Failure against the plan: v_nw <= 0.3 V at ss/-20 C/1.08 V is not reached at any code (323 mV at code 15). The
  follower is 3 um + code x 3 um at L = 1 um (the length with the least Vgs at 1 uA: 0.13 um 496 mV, 0.3 um 417,
  1 um 382, 3 um 387 for W = 4 um at ss). Width buys only about 59 mV a decade, and the source sits 0.75 V above
  the substrate (body effect), so reaching 0.3 V at ss needs about 4x the width (100 um of gate) or a smaller bleed.
- Why it is left so: the plan's bound comes from the read current, and benches/iread.sp shows the -3.5 sigma cell
  (access Vt +85 mV) sinking 0.4 uA up to v_nw = 448 mV at ss, and 4.0 uA at 0.3 V, 1.06 uA at 0.4 V
  (`signoff sim build/dev/h1.toml iread --corner ss -j 1`). So every code 0..15 meets the read-current need at ss
  (v_nw 394 mV at code 0). Fix if the 0.3 V figure must hold: halve the bleed (L = 40 um, about 0.5 uA, -21 mV) and
  widen the unit to 6 um.
- Entry to read mode (vw_level, code 8; V_W starts at VDD from write mode, NDW pulse 0.4 ns, WL0 rises at 14 ns):

  | corner | V_W after NDW (V) | vw_pre (V) | vw_edge (V) | droop (mV) | wl0_hi (V) | vw_10us (V) | v_nw 10 us (mV) |
  |---|---|---|---|---|---|---|---|
  | ss 1.08 V -20 C | 0.7996 | 0.7996 | 0.7894 | 10.2 | 0.7895 | 0.7436 | 336 |
  | fs 1.32 V 85 C | 0.6416 | 0.9686 | 0.9732 | -4.6 (rising) | 1.0249 | 1.0986 | 221 |

  The word-line edge costs 10 mV at ss, under the 15 mV line (C_W is enough). The NDW pulse is not matched across
  corners: at ss nSwd (slow, cold) brings V_W from 1.08 V only to 0.80 V, 56 mV above the settled level, and the
  bleed takes it down over some 100 ns; at fs it overshoots to 0.64 V (v_nw 0.68 V) and the followers bring V_W up
  to 0.97 V by the first edge and 1.10 V later. Effect on the read margin at ss: with V_W held at 0.7996 V against
  0.7436 V, one draw's margin falls from 391 to 365 mV (a development deck: read_margin with V_W from a bench
  source); the locked read_margin row takes the settled level. At fs the low first level costs read current, not
  margin. Fix (in wsvl/svlctl, not taken in this cut): end
  the NDW pulse when V_W reaches its level (e.g. from a replica of the follower drop) instead of a fixed 0.4 ns, so
  that V_W lands at its read level at every corner; a wider nSwd or a longer pulse helps ss and worsens fs.
