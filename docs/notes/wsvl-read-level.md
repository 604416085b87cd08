# W-SVL read level: v_nw at ss stays above 0.3 V

Commands: `signoff sim build/dev/h1.toml vw_level --corner ss -j 1` (and fs), and a DC sweep of the codes in a
development deck (W-SVL in read mode, bleed on, 17 word-line drivers).

- v_nw = VDD - V_W(read), settled, against the code (0, 2, 4, 6, 8, 10, 12, 15), mV:
  ss 394 363 351 342 336 332 328 323; tt 346 .. 261; fs 303 .. 203; ff 286 .. 185; sf 377 .. 304.
- Failure against the plan: v_nw <= 0.3 V at ss/-20 C/1.08 V is not reached at any code (323 mV at code 15). The
  follower is 3 um + code x 3 um at L = 1 um (the length with the least Vgs at 1 uA: 0.13 um 496 mV, 0.3 um 417,
  1 um 382, 3 um 387 for W = 4 um at ss). Width buys only about 59 mV a decade, and the source sits 0.75 V above
  the substrate (body effect), so reaching 0.3 V at ss needs about 4x the width (100 um of gate) or a smaller bleed.
- Why it is left so in this cut: the plan's bound comes from the read current, and benches/iread.sp shows the
  -3.5 sigma cell (access Vt +85 mV) sinking 0.4 uA up to v_nw = 448 mV at ss, and 4.0 uA at 0.3 V, 1.06 uA at
  0.4 V (`signoff sim build/dev/h1.toml iread --corner ss -j 1`). At code 15 and ss the weak cell sinks about 2.5 uA.
- Fix if the 0.3 V figure must hold: halve the bleed (L = 40 um, about 0.5 uA, -21 mV) and widen the unit to 6 um.
