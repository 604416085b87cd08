# Replica column: K and the weak cell's split at SAE

The replica column now tracks a data column (review F3): RBL carries a dummy column load inside the array (the
column's precharge/equaliser, write-driver, SA isolation and SA input devices, cells/column.sch sizes), each rcell
discharges RBL through its access device and a pull-down in series (the pull-down's gate on V_M), and RWL drives
the gate load of a data word line (4 rcells' 8 access gates and 12 pairs of access-sized gates: 32 in all).

Run: scratch transient (ngspice -b, schematic netlists, nominal devices), ss/-20 C/1.08 V. The whole array
(spice/array.spice written with `python3 scripts/gen_array.py k=N`) in read (ENR = 1, CM = 0), RBL precharged, with
ctl's RBL devices (precharge pMOS 0.6, threshold inverter 0.3/0.6) and 5.1 fF of wire; beside it a data column:
16 bitcells, the column (cells/column.sch, precharge off, SAE = 0) and 5.1 fF on each bitline, the selected cell
storing 0 with its access device's Vt 3.5 sigma high (sigma = 3.9 mV um / sqrt(0.20 x 0.13 um2) = 24.2 mV, shift
84.6 mV, as a gate offset, as in benches/iread.sp), the word line carrying a data WL's 32 access gates. WL and RWL
from identical drivers (rowdec's 0.6/0.3) on V_W = 0.742 V (the settled read level at ss/1.08 V, code 8, from
read_margin), the same input edge; 6.9 fF of wire each. SAE taken when ctl's RBL inverter output passes VDD/2;
the split is BLB - BL of the weak cell's column at that instant.

| K (rcells on RWL) | trip after WL at 50 % | weak cell's split at the trip |
|-------------------|-----------------------|-------------------------------|
| 2                 | 1.65 ns               | 115 mV                        |
| 4                 | 1.20 ns               | 65 mV                         |
| 5                 | 1.10 ns               | 55 mV                         |

Needed: 3 sigma(SA) + 20 mV = 3 x 6.8 + 20 = 41 mV. K = 4: 65 mV, 24 mV above it (left for V_W droop under the
row's read current, the rcells' own mismatch, averaged over four, and extraction), and the trip 1.2 ns after the
word line, inside the 2.5 ns bitline step. Before this change (K = 2, rcells with Q tied to VSS, no dummy load,
RWL with 4 gates) the same weak cell had 21 mV at the trip (review F3).

Not run: the split with mismatch on every device, at sf, and on the whole macro (the access bench's weak-cell case).
