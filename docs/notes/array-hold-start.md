# array_hold: the starting state of a hold transient of the whole array

Run: `signoff sim signoff/array.toml array_hold --corner CORNER --schematic` (schematic netlists of the array, its
leaves, msvl and lsvl as they were then, with the rhigh sink; nominal devices), tt, ss and ff.

- First cut: an operating point with .nodeset on every cell node at its stored level (V_M near VDD - 0.6 V, V_S
  near 0.1 V), then a 3 us transient from it. tt: 42.96 pA a bit, both windows equal, but 120 of 256 cells held
  their bit: every cell sat at Q = QB = 0.177 V.
- Cause: the operating point converged to the cells' metastable point (nodesets only start Newton; from the same
  nodesets placed at the settled levels it fell there again). A metastable cell conducts its crowbar current, which
  pulled V_M down to 0.416 V and gave a leakage figure for no held data.
- Second cut: .ic on the cell nodes (held during the operating point, no uic), then a 3 us transient. Data kept, but
  the two 1 us windows differed by 37 % at tt: a cell node held during the operating point clamps V_M or V_S through
  the cell's on device, so the operating point has V_M and V_S at the held levels, not at their own. Re-running the
  operating point with the cells held at the V_M and V_S just found (alterparam, reset) moved V_M by 5 mV a pass.
- Third cut: uic with every cell node, V_M, V_S and the bitlines set by .ic, 4 ms with steps up to 50 us. tt and ss
  kept their data; ff lost 128 of 256: in the first step, with the M-SVL's and L-SVL's inner nodes at 0, V_M jumped
  to 1.28 V and V_S to 0.43 V, and half the cells fell.
- Fix: the operating point with the cells held by .ic (every other node at its DC level, V_M and V_S near the held
  levels), then the cells released at t = 0 and a 40 ms transient with steps up to 0.5 ms (gear, reltol 1e-4); the
  figure is the second of two 10 ms windows (20-30, 30-40 ms). Schematic figures: tt 3.44 pA a bit (windows equal
  to 1e-4 %, V_M 0.579 V, V_S 4.3 mV), ss 0.043 pA (0.20 %, V_M 0.459 V), ff 209.2 pA (0 %, V_M 0.672 V, V_S
  0.125 V); 256 of 256 bits kept at each. At 4 ms the ss windows still differed by 7 %.
