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

## Revision 2: the trip and the SAE chain with K = 4 as drawn

Run: the read-path slice (iso, ctl, rowdec, 16 columns, spice/array.spice; scratch deck, `ngspice -b`, schematic,
nominal devices but the weak access device; V_W an ideal 0.70 V, V_M = VDD; reltol 1e-4, gear), read of row 15 right
after a write of row 15, the cell (15, 15) holding 0 with its BL-side access device +3.5 sigma (delvto 84.7 mV, as
benches/access_weak.sp), preloaded (a write of that cell at V_M = VDD, which the slice has and the macro has not,
fails at ss). Split BLB15 - BL15 at SAE 50 %:

| chain after RBL (ctl)                                                  | ss, -20 C, 1.08 V | sf, -20 C, 1.08 V |
|------------------------------------------------------------------------|-------------------|-------------------|
| trip inverter 0.3/0.9 (0.56 V at ss), NAND3 (rblb, ARM, CLK), driver    | write failed      | 125 mV            |
| trip inverter 0.2/1.5 (0.58 V at ss), NAND2 (rblb, ARM.CLK), driver     | 104 mV            | 117 mV            |

Aim: 3 sigma(SA) + 20 mV + 20 mV = 3 x 6.76 + 40 = 60 mV (the locked row asks at least 50). The built chain is the
fastest this structure gives: an inverter cannot trip much above VDD - |Vtp| (0.59 V at ss with 2.0/0.15, DC sweep),
and the three stages after RBL's 50 % take 0.52 ns at ss. With K = 4 the weak cell keeps about 45 mV more than it
needs; SAE could fire about 0.6 ns earlier at ss (split about linear in the time from WL 50 % to SAE, 1.5 ns now).
That needs a faster replica (K about 6-7, an estimate from RBL's fall time scaling as 1/K), which is the array's
(scripts/gen_array.py), not done here.
