# L-SVL: a long nMOS as the resistive sink leaks through its gate

Run: scratch operating points (ngspice -b, schematic netlists) of the array in hold (ENR = 0, CM = PDM = 1, every word
line at 0, bitlines floating) with msvl and lsvl, ff/85 C/1.32 V, nominal devices.

- First cut: the hold sink as four 0.15/40 um sg13_lv_nmos in series, gate at VDD (about 4 MOhm). The array with its
  M-SVL and L-SVL drew 153 nA from VDD, against 40 nA for the cells and 3 nA for both SVLs.
- Cause: gate tunnelling, not channel leakage. One sg13_lv_nmos at ff/85 C with 1.32 V on its gate draws 4.8 nA a
  um2 of gate (1 x 1 um, op); the 24 um2 string drew 117 nA. A MOS resistor at minimum width has R and gate area both
  in proportion to L: 46 nA of gate current per MOhm at 1.32 V (0.15/10 um: 0.24 MOhm, 11 nA). At 0.7 V on the gate
  it is still 1.3 nA per MOhm, and lsvl's ports (ENR VS VDD VSS) offer no lower gate voltage in hold.
- Fix: the sink is the kit's rhigh poly resistor (1360 Ohm/sq, no gate): 10 segments of 0.5/170 um in series,
  5.0 MOhm typical, about 3.3 MOhm at bcs and 85 C. Its cost is area: 1700 um of 0.5 um poly, a meander beside the
  array of the order of the array's own area. Array with msvl and lsvl at ff/85 C/1.32 V: 53.6 nA from VDD, V_S
  0.125 V (op, scratch).

Whole macro with this L-SVL: `signoff sim signoff/sram16x16.toml hold --corner ff -j 1` (schematic, estimated wire
loads, ff/85 C/1.32 V): leak_pa_per_bit = 398.58 (limit 400), vm_hold_v = 0.699, 256 bits retained.
