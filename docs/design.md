# sram16x16: blocks, ports, modes and timing

The design as built. The plan is ../shared/architecture.md; where this file differs, the line says why.
Design reference: T. Enomoto and N. Kobayashi, "Single-Power-Supply Six-Transistor CMOS SRAM Enabling Low-Voltage
Writing, Low-Voltage Reading, and Low Standby Power Consumption", IEICE Trans. Electron., 2023, sections 2.2 to 2.4.

## Supplies and data convention

- VDD: the one rail (1.08 to 1.32 V). VSS: ground. VDDP: the periphery supply behind the pgate header, off in hold.
- VM: the cell supply from the M-SVL. VW: the word-line driver supply from the W-SVL. NW: the bitcell pull-up body,
  tied to VDD in the array.
- A bitcell stores 1 when its node Q (on BL's side) is high: a read of a 1 leaves BL high and discharges BLB.
- Word i is row i; bit j of it is column j (16 bits a word, 16 columns: no column multiplexer, so a write writes
  every cell of the selected row and no cell is half-selected by columns).

## Ports (signals as in the plan; supplies last)

| block   | .subckt ports |
|---------|---------------|
| bitcell | BL BLB WL VM VS NW VSS (pull-down sources on VS, every nMOS body on VSS, pull-up bodies on NW) |
| rcell   | BL BLB WL VM VS NW VSS (replica bitcell: the bitcell's devices, left pull-down's gate on VM, so it pulls BL through access device and pull-down in series) |
| msvl    | CM PDM T0 T1 T2 T3 ENR VM VDD VSS |
| lsvl    | ENR VS VDD VSS (nSs footer on while ENR = 1; hold clamp: a diode of a cell pull-down's size; VDD unused inside) |
| wsvl    | PCW NCW NDW NDB T0 T1 T2 T3 VW VDD VSS |
| rowdec  | A0 A1 A2 A3 WLEN VW WL0 ... WL15 RWL VDDP VSS |
| column  | BL BLB PREB WEN D SAE QEN Q VDDP VSS VDD (VDD: only the n-well of the five pMOS on the bitlines, reverse-biased in hold; docs/notes/lsvl-diode-only.md) |
| svlctl  | CLK EN WER ENR CM PDM PCW NCW NDW NDB PGB RDY VDDP VDD VSS (VDDP: sensed, the wake waits for it) |
| ctl     | CLK A0 A1 A2 A3 D0 ... D15 WE AR0 AR1 AR2 AR3 DR0 ... DR15 WER PREB WLEN WEN SAE QEN RBL RDY VDDP VSS (in the top its inputs are iso's outputs CLKI, AI0..3, DI0..15, WEI) |
| iso     | CLK A0 A1 A2 A3 D0 ... D15 WE NCW CLKI AI0 ... AI3 DI0 ... DI15 WEI Q0 ... Q15 VDD VSS (always on: isolation gates XI = X and VPOK (NCW); Q clamps on while NCW = 0) |
| dff     | D CK Q VDD VSS (VDD is VDDP inside ctl, VDD in svlctl) |
| pgate   | PGB VDDP VDD VSS |
| array   | BL0..15 BLB0..15 WL0..15 RWL RBL CM PDM T0..T3 ENR VM VS VDD VSS (SPICE, typed by scripts/gen_array.py; holds msvl, lsvl, the replica column and its dummy column load) |
| sram16x16 | CLK EN WE A0..A3 D0..D15 Q0..Q15 T0..T3 VDD VSS (SPICE, spice/sram16x16.spice) |

CKP (a buffered clock from ctl to svlctl in the plan) is dropped: svlctl is always on and must see the clock in hold,
when ctl is unpowered, so it takes CLK itself; ctl buffers CLK for its own registers.

## Mode logic (svlctl, always on)

At each CLK rise svlctl captures EN into ENR, and the old ENR into ENP. Then

| signal | value | meaning |
|--------|-------|---------|
| ACCESS | ENR and ENP | an access cycle; ENR and not ENP is the wake cycle after hold |
| READ   | ACCESS and not WER | WER is gated by ENR inside svlctl, since it floats while VDDP is off |
| CM     | not READ | pSm on (V_M = VDD) only in read |
| PDM    | low pulse when CM rises | pSmd discharges C_M on entry to write or hold |
| VPOK   | set when VDDP is up (a skewed NAND senses VDDP), held until ENR falls | the wake waits for VDDP: VPOK is the NCW net |
| PCW    | 0 when ENR and not READ and VPOK | pSw on (V_W = VDD) in write and wake (once VDDP is up), off in read and hold |
| NCW    | VPOK (ENR, and VDDP up) | nSw gate and its hold switch: change only at hold entry and exit (R10); at a wake only once VDDP is up |
| NDW    | high pulse when READ rises, and when ENR falls | nSwd discharges C_W on entry to read or hold |
| NDB    | READ | weak bleed sink on V_W in read (R1); in hold and at a wake until VPOK the W-SVL's clamp (gate NCWB = not NCW, 0.3u/0.13u) holds V_W at 0: the bleed's 3 um2 gate held at VDD tunnelled 23 nA at ff in hold (docs/notes/svlctl-hold-loads.md) |
| PGB    | not ENR | periphery header off in hold |
| RDY    | ACCESS and CLK and CLK delayed by t_rdy and no NDW pulse | high once per access edge, after the mode's supplies switched; low between cycles, never high in hold or wake; t_rdy outlasts ENR's fall at a hold edge, so RDY cannot glitch there. Still a fixed delay, not the plan's events (docs/notes/svl-level-events.md, docs/notes/svl-level-sensors-first-try.md) |

ENR also goes to the M-SVL: in hold only the base leg of nSm is on.

The NDW and RDY drivers run from VDDP (down in hold, so their wide pull-ups leak nothing); their inputs ndwb and rdyb
are on VDD and hold NDW and RDY low in hold and while VDDP ramps at a wake. The rest of svlctl is on VDD.

## Cycle (ctl, on VDDP)

- CLK rise: AR, WER captured; DR captured only on writes (its registers' clock gated by WE). WE has a fast register
  of its own in ctl (no stacked devices: ctl is off in hold), since WER starts svlctl's read/write decision.
- RDY rise: WLEN = RDY and not SAE; WEN = RDY and WER; PREB = 1 (precharge off) from RDY rise until shortly after
  the word line has fallen.
- Read: RWL (replica word line, from WLEN) pulls RBL through k replica cells; SAE rises when RBL crosses an
  inverter's threshold, armed only if RBL was high when RDY rose (R5). SAE ends the word line (WLEN falls), isolates
  and fires the SAs; QEN lets the Q latches take the SA outputs; Q holds until the next read.
- Write: the write drivers pull BL (D = 0) or BLB (D = 1) low while WEN; the word line is at V_W = VDD and V_M is
  stepped down.
- CLK fall: RDY falls, then WLEN, WEN; then precharge (PREB = 0) restores the bitlines and RBL.
- Hold (EN = 0 at the edge): PGB = 1, V_W to 0 (the NDW pulse, then the W-SVL's clamp; the bleed is off), V_M steps down,
  RDY stays low, no word line rises.
- Wake (first EN = 1 edge after hold): PGB falls, VDDP comes up through the header; the W-SVL stays off (V_W held at 0
  by its clamp) until svlctl senses VDDP up (VPOK), so the row gates hold every word-line driver off before V_W rises;
  then V_W to VDD through pSw and the followers; bitlines precharged, no access.
- Pins: CLK (into ctl), A, D and WE reach ctl through iso's gates, on VDD and forced low while VPOK (NCW) = 0: in
  hold, and at a wake until VDDP is up, so ctl's registers are never clocked on a half-up VDDP (docs/notes/hold-isolation.md);
  svlctl takes CLK and EN directly (always on). Q0..Q15 are clamped low by iso while VPOK = 0.

The high phase of CLK must therefore cover the access (datasheet: minimum CLK high time).

## Own layout rule check (meas/rules.py)

On IHP the specification asks for two of the kit's rules to be measured by a script of the project's own as well:
LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the space beside a wide line
(Metal1 0.22 um beside wider than 0.30 um, Metal2-5 0.24 um beside wider than 0.39 um, each over a run above 1 um;
0.60 um beside wider than 10 um over a run above 10 um on Metal1-5; TopMetal2 5 um beside wider than 5 um over a run
above 50 um). `python3 -m meas.rules GDS [--top CELL]` (klayout's Python module) prints lub_nplus_areas, lub_ties,
lub_violations, lub_max_distance_um, m1_e_violations .. m5_e_violations, m1_f_violations .. m5_f_violations,
tm2_br_violations and wide_space_violations (their sum) as `name = number`, and each violation's rule and place on
stderr. It fails (exit 1, nothing printed) on a missing or unreadable file, a missing or ambiguous top cell, or a
layout with no Activ or no metal. Its header says what it takes from the kit's KLayout deck (layers, derived layers,
values, the opening that finds wide lines, the projection measure of the run) and where it differs:

- LU.b: a substrate tie is contacted p+ Activ outside NWell and PWell:block; N+ is Activ without pSD or nSD:block,
  outside NWell and PWell:block. Every part of the N+ must lie within 20 um (Euclidean, a 256-sided polygon
  inscribed in the circle) of a tie; the kit's deck flags an N+ area only when no part of it comes within its
  octagon reach, so it passes a long strip whose far end or middle lies beyond 20 um (run here: docs/notes/rules-
  wide-pair-shielding.md). lub_max_distance_um is the farthest N+ from its nearest tie (bisection to 1 nm); it is
  left out when there is N+ and no tie, and every N+ area then counts.
- Wide spacing: as the kit's deck, but unshielded, since with shielding two wide lines hide the gap between them
  (the kit's deck misses it as well: docs/notes/rules-wide-pair-shielding.md); a violation is one merged place, so
  one gap counts once per rule.

Tests: tests/test_rules.py on the layouts of tests/cases/rules/ (text, built as GDS at test time, each in four
orientations through one level of hierarchy): one violation with its place and the same layout just clean for each
rule, widths at and just over the limit, runs of 0.99, 1.00 and 1.01 um, N+ at 19, 20 and 21 um and at 19.80 and
20.5 um along a diagonal, two ties at 19 and 26 um, a strip between ties 38 and 42 um apart, an uncontacted tap and
a tap in NWell, a clean layout on every layer with each space at its limit, and a missing, garbled, truncated or
empty GDS, a missing or ambiguous top cell and layouts without Activ or without metal, which must fail. A copy of
the script with a space, width, run or distance doubled or halved, a space, width, run or distance equal to its
limit flagged, a square or the kit's reach for LU.b, ties without contacts, NWell ignored, Metal1's width on
Metal2-5, IND ignored or the check shielded fails them (run in /work/scratch/rules on 2026-12-24); the one change
they do not see is the Euclidean measure in place of the projection one, which differs only at 45-degree edges, not
drawn here.

Run on the kit's own layouts (2026-12-24, not committed): every one of the 84 standard cells of
libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds (`--top` each cell): no violation, lub_max_distance_um 0.850 to 1.640
(sg13g2_inv_1: 1 N+ area, 1 tie, 1.180 um; sg13g2_dfrbp_1: 8 N+ areas, 1 tie, 1.630 um); the kit's
RM_IHPSG13_1P_256x16_c2_bm_bist SRAM macro: 1704 N+ areas, 413 ties, no violation, lub_max_distance_um 8.920, in 22
s. The array's layout is not drawn yet, so the macro's own figures are not measured.
## The drawn array

The array (subcircuit `array` of spice/array.spice) is drawn by one short Magic script, layout/array.tcl
(`make layout`, batch Magic with the kit's rc file; it writes build/layout/array.gds). layout/bitcell.tcl paints
the bitcell, its replica variant and the tap cell by hand; layout/svl.tcl paints the M-SVL, the L-SVL and the
replica's loads as rows of unit fingers. signoff/array.toml (kind analog) holds it to the kit's KLayout DRC deck,
to LVS against spice/array.spice with its leaves (build/layout/array_sch.spice), and to the locked row on its hold
leakage (benches/array_hold.sp, on the extracted netlist, capacitance only). Picture: docs/array_layout.png
(layout/plot_array.py).

Bitcell: 1.65 um (along the word line) by 2.46 um (along the bitlines), 4.06 um2. Rows are mirrored about both
edges: two rows share each bitline contact (the bottom edge) and each n-well with its V_M line (the top edge).
Inside a cell, from the bottom: BL and BLB contacts; the word line in poly across both access devices; the n strip
Q | PD_L | VS | PD_R | QB (one shared source contact on VS); two Metal1 links that cross-couple the inverters (Q to
the right gate, QB to the left gate, at different heights); the p strip Q | PU_L | VM | PU_R | QB in the n-well.
Diffusion widens to 0.30 um around each contact and narrows to the device width (0.20 um nMOS, 0.15 um pMOS) at
the gate; contacts sit 0.14 um from a gate so that the wider part keeps 0.07 um from the poly. Each column's
lines run on their own layers: BL on Metal2, BLB on Metal3 (via1 and via2 on its contact), VS on Metal4 (a via
stack on the pull-downs' shared source); V_M is a Metal1 line along each pair of rows. With all three on Metal2 a
bitline ran 0.31 um from the next column's other bitline and 0.37 um from VS (12.7 fF of wire; 7.7 fF now).
The estimated loads of spice/wireload.spice assumed 2.4 um along the word line and 1.5 um along the bitline; the
drawn cell is shorter along the word line (1.65) and longer along the bitline (2.46).

Floor plan: word-line contacts WL0..15 (Metal1) and the V_M spine (Metal2) at the left, then a tap column; 16 data
columns; the replica column, 0.40 um further right (room for the rcell's pull-down gate, which reaches the V_M line
by a poly and Metal1 path on the cell's outer side), with its word-line contacts on Metal2 (RWL for the 4 rcells at
rows 0-3, VSS for the other 12); a second tap column. Above the array three Metal3 buses (VS, VDD, VSS) take the
columns' VS lines (via3) and the tap columns' VDD and VSS lines (via2); above them the M-SVL and the L-SVL. Below
the replica column, its dummy column load (the devices on RBL first, under its line) and the RWL gate loads. BL,
RBL and RWL end at the bottom edge on Metal2, BLB on Metal3.
Tap columns: a substrate tie (VSS) on every bitline-contact edge and an n-well tie (VDD) in every n-well, at both
sides of the 17 columns (30 um apart), so every N+ area lies within 15 um of a substrate tie (LU.b, checked by the
kit's deck through signoff). The n-well is on VDD; V_M and V_S are the cells' own nets.

M-SVL: the trim legs are 15 unit fingers 0.3/0.13 um on one diffusion, VDD and VM alternating; finger k belongs to
leg 3 - (trailing zeros of k), so leg 3 (8 fingers) takes every odd finger, leg 2 every second even one, and so on,
each leg spread symmetrically about the centre. The base leg's two diodes (3 x 1.0/0.13 um each) share one strip
through NB. pSmd (2 fingers) and pSm (8 fingers) of 1.0/0.13 um share one strip. The gating NAND2 and inverter of
each leg (0.15/0.13 um) sit in two rows above the legs.
L-SVL: the footer nSs as 10 fingers of 2.0/0.13 um (VS and VSS alternating), gate on the M-SVL's ENR bus, and the
diode clamp (0.2/0.13 um). (Before main's L-SVL change its rhigh sink, 10 x 0.5/170 um, was drawn as 45 straight
pieces beside the array, with EXTBlock and nSD added to the GDS after Magic: the sink alone was larger than the
array.)
The replica column's 16 cells share every port, so LVS cannot name their storage nodes: labels xr<r>_q and
xr<r>_qb on their Metal1 straps give the extracted netlist the schematic's names (the hold bench sets them).

State (run on this branch after merging main's L-SVL, `make layout`): Magic DRC of the flattened array 0 errors;
`signoff run signoff/array.toml --only drc,lvs,pex -j 1` passes (the kit's KLayout deck on one thread, LU.b
included; LVS matches every device); array.area_um2 = 4170.3 (the bounding box with the M-SVL, L-SVL and replica
loads; the cells with their tap columns and buses take 32.5 x 40.6 um). The project's rule check (`python3 -m
meas.rules build/layout/array.gds --top array`): lub_violations 0, lub_max_distance_um 14.835, wide_space_violations
0.

Extracted wiring capacitance (Magic, `signoff extract signoff/array.toml array`, the C elements only; junctions are
in the device models): BL 7.2-7.7 fF, BLB 5.9-7.3 fF, WL 3.0 fF, RWL 9.5 fF (its gate loads' buses: a data WL's
32 gates lie along 28 um of poly, RWL's 24 loads in two finger rows), RBL 8.1 fF (its dummy load right under its
line), VM 110 fF, VS 124 fF, a storage node 0.9 fF. spice/wireload.spice estimated BL 5.1 fF, WL 6.9 fF, VM
and VS 105 fF each.

Hold leakage of the drawn array alone (benches/array_hold.sp, `signoff sim signoff/array.toml array_hold --corner
C`, extracted, nominal devices, main's L-SVL of footer and diode), a bit, second 10 ms window:

| corner | leak_pa_per_bit (limit 400) | windows differ | V_M | V_S | V_M - V_S | bits kept |
|--------|-----------------------------|----------------|-----|-----|-----------|-----------|
| tt, 1.20 V, 25 C  | 1.64   | 0.0004 % | 0.818 V | 0.177 V | 0.641 V | 256 |
| ss, 1.08 V, -20 C | 0.032  | 0.34 %   | 0.648 V | 0.221 V | 0.427 V | 256 |
| ff, 1.32 V, 85 C  | 188.8  | 0 %      | 0.857 V | 0.224 V | 0.634 V | 256 |

With the earlier L-SVL (rhigh sink, 0.2 um base diodes) the same bench gave tt 3.34, ss 0.034, ff 208.4 pA
(extracted) and tt 3.44, ss 0.043, ff 209.2 pA (schematic). The macro's hold row counts the periphery as well.

The macro on the drawn array. signoff/sram16x16.toml lists `array` as a [[cell]] with its layout key (layout =
"build/layout/array.gds", schematic = "build/layout/array_sch.spice", parasitics = "c"), so every whole-macro deck
(benches/checkerboard, access, access_weak, hold, power, retention.sp, which no longer include spice/array.spice)
simulates the array's extraction; `--schematic` runs the same decks on the schematic array. Inside the DUT the
decks name the array's nets as the extraction does (signoff maps the DUT's own inner names, not those of a drawn
cell inside it): cell (r, c)'s storage nodes xdut.xarr.xc<r>_<c>_q and _qb (the seeds, the retention check), the
replica column's xdut.xarr.xr<r>_qb (seeds), and access_weak's shifted access device xdut.xarr.x370 (Magic's flat
device number of the device from BL15 through WL15 to xc15_15_q; tests/test_access.py extracts the array afresh
and fails if the number no longer names that device). spice/wireload.spice keeps only the periphery's own wires
(scripts/gen_top.py): BL and BLB 1.5 fF (10 um from the column to the array's pin), WL 0.75 fF (5 um from the
driver), RWL 5.4 fF (rowdec to the replica column's pin, the array's width), RBL 1.5 fF; VM and VS are gone (the
extraction has them: 110 and 124 fF); V_W, VDDP, CLK, PREB/WEN/SAE/QEN, DR, AR as before, V_W along the drawn
17 rows; and loads on WLEN, WRDY, WER, ENR and every SVL control net (CM PDM WSK PCW NCW NCWB NDW NDB PGB, 4.5 to
22.5 fF, the lengths in the file's header). WSK, NCWB and WRDY are nets of revision 2's svlctl: in the present
top they carry only their load. Runs and figures: docs/notes/macro-extracted-array.md.

An earlier trial (a scratch copy, before svlctl's faster RDY, not committed) gave t_access 3.109 ns at tt and
6.879 ns at ss with the drawn array against 2.880 and 5.998 ns with the schematic array and estimated loads.
