# W-SVL hold current over its 15 nA line

Command: `signoff sim build/dev/h1.toml wsvl_hold --corner ff -j 1` (benches/wsvl_hold.sp, ff/85 C/1.32 V, code 8).

- First cut: pSw 2 um and the pMOS hold switch 2 um: i_wsvl_hold_na = 21.2 (V_W held at 21 mV by the bleed).
- Cause: both are off pMOS with VDD across them (pSw into V_W, which the bleed holds near 0; the hold switch into
  the follower drain), and their off current scales with width; the five small gates (NCW inverter, four
  NAND-inverter leg drivers) add a few nA.
- Fix: pSw 1 um (the 1 pF C_W gives each word-line edge its charge, pSw only restores it within the cycle) and the
  hold switch 1 um (it passes the 1 uA read current with a few mV of drop): i_wsvl_hold_na = 12.8, V_W 17 mV.
- Later: pSw became a stack of two 6 um pMOS (gates PCW and NCWB, both off in hold) for the wake (V_W must reach
  VDD within the wake cycle once VDDP is up, docs/notes/wake-wordline-bump.md): `signoff sim
  signoff/sram16x16.toml wsvl_hold --corner ff`: i_wsvl_hold_na = 14.43, V_W 18 mV (line 15 nA).
