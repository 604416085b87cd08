# Hold levels without a poly resistor: an L-SVL diode and a wide M-SVL base leg; bitline pMOS wells on VDD

Runs: scratch operating points (ngspice -b) of msvl and lsvl with the array's hold load lumped as in
benches/hold_snm.sp (every data cell as kit MOS with m = 128 a state, bitlines floating), at the five corners and both
supply limits; scratch copies of the hold bench's run folder (ff, 85 C, 1.32 V, the first 8 us phase, inputs low);
then the benches named below. Schematic, estimated wire loads.

## Cause: two things kept the hold current high

1. The L-SVL's rhigh sink held V_S at 0.10-0.13 V at ff (V_S = I x R with R about 3.3 MOhm at bcs, 85 C), below the
   plan's 0.15-0.3 V, and the kit's r3_cmc resistor forced reltol 1e-4 on every whole-macro transient
   (lsvl-rhigh-numerics.md). It was there because a diode clamp alone left V_M - V_S at 0.22-0.29 V at tt and ss
   (lsvl-diode-clamp-cold.md): but what failed there was V_M (the base leg's two 0.2 um diodes drop 0.3 V each at pA),
   not V_S, which a diode of the cells' own pull-down size keeps at 0.18-0.26 V everywhere.
2. In the whole macro the bitlines sat at VDDP's hold level: the hold bench's copy printed BL0 43 mV, BLB0 44 mV,
   VDDP 22 mV, and 76.3 nA into VM against 39.1 nA out of VS: 37 nA of the cells' current left through the bitlines
   into the columns. The precharge, equaliser and SA isolation pMOS (M1, M2, M3, M10, M11 of cells/column.sch) had
   their n-well on VDDP: in hold (VDDP near 0) with the bitline as source they conduct, so every cell storing 1
   leaked through its access device at VGS = 0 (the F1 case that a raised V_S does not reach).

## Fix

- column: the n-well of those five pMOS on VDD (a new port; VDDP = VDD in use, so nothing changes there). The same
  run folder with only that change: BL0 88 mV, VDDP 7.5 mV, 55.3 nA into VM (was 76.3), 130.1 nA for the whole macro
  (was 150.7), V_M 0.658 V, V_S 0.118 V.
- lsvl: the footer and the diode only (no resistor). msvl: the base leg's two diodes 3/0.13 um in 3 fingers (were
  0.2/0.13), so V_M sits above V_S + 0.4 V at every corner. Lumped operating points (trim 8) for base-leg widths:

| base-leg diodes | ff 1.32: V_M, V_S, I | gap ff 1.08 | gap fs 1.08 | gap ss 1.08 | gap sf 1.08 |
|-----------------|----------------------|-------------|-------------|-------------|-------------|
| 2 x 0.2 um      | (with rhigh) 0.672, 0.125, 53.6 nA | 0.371 | 0.383 | 0.458 |  0.557 |
| 2 x 2 um        | 0.848, 0.223, 47.8 nA | 0.437 | 0.465 | 0.409 | 0.476 |
| 2 x 4 um        | 0.901, 0.229, 52.1 nA | 0.481 | 0.522 | 0.447 | 0.489 |
| 1 x 0.2 um      | 0.970, 0.237, 59.5 nA | 0.527 | 0.567 | 0.506 | 0.515 |

  3 um lies between the first two rows: the hold current at ff rises with V_M (about 10 % per 0.1 V) and the least
  gap is at ss, so the base leg is as narrow as keeps ss above 0.4 V.
- Also tried and dropped: a long nMOS sink with its gate at VDD (its gate current, 168 nA at ff:
  lsvl-sink-gate-leakage.md), the same with its gate on V_M (58 nA, V_S 0.18 V), and a V_M follower whose gate sits on
  a stack of diodes fed by an off device (V_M 0.2-0.44 V: far too low at every corner).

## Result (schematic)

- `signoff sim signoff/sram16x16.toml hold_snm --corner ss,ff,fs,tt,sf`: hold_headroom least 0.4085 V (ss, 1.08 V;
  10 values 0.409-0.720 V), met at every corner and supply (fs was 0.269 V); hold SNM mean - 3 sigma least 92.0 mV
  (at fs, which failed before), met.
- `signoff sim signoff/sram16x16.toml access --corner ss`: t_access 5.9982 ns (5.9957 before), met with 1.8 ps to
  spare; access_weak at ss: split 113.0 mV (112.9 before).
- `signoff sim signoff/sram16x16.toml hold --corner ff`: 498.3 pA a bit (was 599.5), V_M 0.843 V, V_S 0.217 V, VDDP
  8.4 mV, windows within 0.007 %, 256 bits retained, Q 1.3 uV. Still over 400: the rest is the always-on periphery
  (svlctl and iso 44.9 nA against a 10 nA line). By block, a copy of that run folder with a 0 V source in each
  always-on block's VDD (inputs low, average over 7-8 us): the array with its SVLs 55.1 nA (50.1 nA into VM, 38.9 nA
  out of VS: 11 nA still leave through the bitlines, into the write drivers' stacks), svlctl 38.2, the W-SVL 14.4,
  the header 9.9, iso 6.7 nA (124.8 nA from VDD); bitlines at 96-99 mV.
- Numerics: with the resistor gone, looser tolerances were tried again on the whole-macro benches (scratch copies of
  the signoff run folders, ngspice alone, one thread each): access_weak at ss stopped at 5e-4 (2.784 us, in the
  read after 0.5 us in read mode) and ran at 3e-4 (7.0 min, splits 165.9 and 108.3 mV) and 2e-4 (7.6 min, 167.3 and
  109.5 mV); the checkerboard stopped at ss at 5e-4 (642 ns) and at 3e-4 (126 ns), and gave 512 at sf at 5e-4
  (26.8 min) and 3e-4 (31.5 min). So the poly resistor was not the only cause of the stops, and the benches stay at
  reltol 1e-4, which ran every corner in CI run [H]. `.option bypass=1` changed nothing (295 CPU-s with it, 289 without, for
  the checkerboard's first 200 ns at ss).
