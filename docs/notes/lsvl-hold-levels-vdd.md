# Hold levels: a V_M that follows VDD leaves no room to raise V_S at ff (open)

Runs: scratch operating points (ngspice -b, schematic netlists, nominal devices) of the array in hold with msvl and
lsvl (ENR = 0, CM = PDM = 1, trim 8, word lines at 0, bitlines floating, checkerboard), corner temperatures.

Committed design (msvl base leg two 0.2/0.13 diodes; lsvl footer, 5 MOhm rhigh, 0.2/0.13 diode):

| corner, VDD | V_M (V) | V_S (V) | V_M - V_S (V) | from VDD |
|-------------|---------|---------|---------------|----------|
| ff, 1.32    | 0.672   | 0.125   | 0.547         | 53.5 nA  |
| ff, 1.08    | 0.483   | 0.112   | 0.371         | 48.1 nA  |
| fs, 1.08    | 0.440   | 0.057   | 0.383         | 20.5 nA  |
| tt, 1.08    | 0.486   | 0.004   | 0.482         | 0.79 nA  |
| ss, 1.08    | 0.459   | 0.00004 | 0.458         | 11 pA    |
| sf, 1.08    | 0.557   | 0.0005  | 0.557         | 80 pA    |

fs at 1.08 V fails too (0.383 V), besides ff. (A first cut of these runs with the cells' node guesses at 0.6/0.2 V
found sf at 0.32 V and fs at 0.28 V with the checkerboard cells at their metastable points: an operating point
artefact; guesses at V_M and V_S give the table.)

Array current from VM against forced V_M and V_S (ff, 85 C, VDD 1.32 V, msvl and lsvl removed), nA:

| V_M \ V_S | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 |
|-----------|------|------|------|------|------|------|
| 0.65      | 53.8 | 41.4 | 32.6 | 26.1 | 21.0 | 17.0 |
| 0.70      | 57.4 | 44.6 | 35.5 | 28.7 | 23.4 | 19.2 |
| 0.80      | 66.1 | 52.4 | 42.5 | 35.1 | 29.2 | 24.6 |
| 0.90      | 77.6 | 62.8 | 52.2 | 44.0 | 37.5 | 32.3 |
| 1.00      | 93.9 | 78.0 | 66.3 | 57.2 | 50.0 | 44.1 |

- V_S is the lever (body bias of the off pull-downs: about x0.6 per 0.1 V); V_M costs about 8 % per 0.1 V.
- Cause of the conflict: V_M = VDD - (the hold leg's drops), so V_M - V_S at 1.32 V is that at 1.08 V plus about
  0.18 V. With V_M - V_S >= 0.42 V at ff/1.08 V, ff/1.32 V sits near V_M - V_S = 0.6 V; there the current falls
  below 43 nA (about 360 pA a bit for the macro) only for V_S >= 0.25-0.3 V, so V_M(ff, 1.08 V) >= 0.7 V.
- Tried (same runs; 1d = msvl base leg one 0.2/0.13 diode, V_M = VDD - Vgs):

| msvl / lsvl clamp             | ff 1.32: V_S, I    | gap ff 1.08 | gap ss 1.08 | gap sf 1.08 |
|-------------------------------|--------------------|-------------|-------------|-------------|
| 1d / rhigh + diode (as now)   | 0.168 V, 71.7 nA   | 0.591       | 0.723       |             |
| 1d / diode 0.2/0.13, no R     | 0.237 V, 59.6 nA   | 0.527       | 0.504       |             |
| 1d / two diodes in series     | 0.427 V, 40.8 nA   | 0.371       | 0.314       | 0.326       |
| 1d / 0.2/0.13 over 2/0.13     | 0.364 V, 45.5 nA   | 0.424       | 0.380       | 0.386       |
| 1d / diode 0.2/0.5 (lower Vt) | 0.125 V, 81.9 nA   | 0.619       | 0.603       | 0.605       |
| 1d / footer only              | 0.640 V, 31.1 nA   | 0.211       | 0.204       | 0.139       |
| V_M = V_S + 3 Vgs (follower)  | 0.088 V, 40.2 nA   | 0.136       | 0.228       |             |

  A diode clamp strong enough for low leakage at ff lets V_S climb at cold (the known cold problem, lsvl-diode-
  clamp-cold.md), and the rhigh sink that fixes cold pulls V_S down at ff unless it is some 30 MOhm (six times the
  present 1700 um meander).
- Where V_M's current comes from at ff/1.32 V (same run, device currents): the base leg 28.1 nA, pSm's off current
  20.4 nA (8 um pMOS, gate at VDD); into VSS: rhigh 39 nA, footer 11.5 nA, diode 2.7 nA.
- Also tried, a hold level referenced to V_S with no bandgap: follower (1 um) from VDD, its gate on a chain of k
  diodes to VS fed by an off nMOS (gate on source) from VDD. Each diode then drops only n vT ln(W_bias / W_diode):
  k = 6, 0.15/0.13 diodes, 2 um bias: V_M - V_S 0.31 V at ff/1.08 V, 0.33 V at fs/1.08 V (34.7 nA at ff/1.32 V).
  A larger ratio needs a bias current of several nA at ff.
- A whole-macro hold_levels bench (a 4 us transient, since removed) read its levels before V_M had settled at ff:
  `signoff sim signoff/sram16x16.toml hold_levels --corner ff --at vdd=1.08,1.32 -j 1`: vm_minus_vs_v 0.4135 V at
  1.08 V (V_M 0.525 V, settle_pct 6.4) and 0.578 V at 1.32 V (leak 398.8 pA a bit); `--corner fs`: 0.618 V at
  1.08 V (V_M 0.684 V), 0.772 V at 1.32 V. The settled operating points above (0.371 V and 0.383 V) are where the
  levels go; that bench passed the row only because it stopped early; the row now takes the settled levels from the hold_snm bench's
  operating point at every corner and supply (0.269 V at fs/1.08 V there).
- Not fixed; msvl and lsvl unchanged. What would: a V_S that follows V_M (a clamp referenced to V_M, so V_M - V_S
  stays near 0.45-0.5 V at both supplies) or a hold level for V_M referenced to VSS rather than VDD; either needs
  lsvl to see VM (a port; scripts/gen_array.py) and a bias of well under 1 nA at ff.

## The whole macro's hold current by block (ff, 1.32 V, 85 C, every input low, settled)

A copy of the hold bench's run folder from CI run [H] (README) with a 0 V source in the VDD connection of each
always-on block, averaged over the same 1 us window at the end of the 8 us phase (ngspice alone): the array with
its M-SVL and L-SVL 81.5 nA, svlctl 38.2 nA, the W-SVL 14.4 nA, pgate (the gated periphery's floor) 9.9 nA, iso
6.7 nA: 150.7 nA (588.6 pA a bit), V_M 0.625 V, V_S 0.098 V. Against the plan's lines: the array 81.5 against 43,
svlctl and iso 44.9 against 10; the W-SVL and the header are within theirs. svlctl in the macro takes more than
its own bench's 15.6 nA (its VDDP sense input and its outputs' loads are there); not split further.
