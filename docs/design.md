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
| msvl    | CM PDM WSK T0 T1 T2 T3 ENR VM VDD VSS (WSK: the write sink and the write base leg, on in a write's CLK-high phase) |
| lsvl    | ENR VS VDD VSS (nSs footer on while ENR = 1; hold clamp: a diode of a cell pull-down's size; VDD unused inside) |
| wsvl    | PCW NCW NDW NDB T0 T1 T2 T3 VW VDD VSS |
| rowdec  | A0 A1 A2 A3 WLEN NCWB VW WL0 ... WL15 RWL VDDP VSS (NCWB: gate of the 17 always-on WL/RWL clamps, from svlctl; in the top A0..A3 are ctl's AR0..AR3) |
| column  | BL BLB PREB WEN D SAE QEN Q VDDP VSS VDD (VDD: only the n-well of the five pMOS on the bitlines, reverse-biased in hold; docs/notes/lsvl-diode-only.md) |
| svlctl  | CLK EN WER ENR CM PDM WSK PCW NCW NCWB NDW NDB PGB WRDY VDDP VDD VSS (VDDP: sensed, the wake waits for it; NCWB: not VPOK, the WL/RWL clamps' gate; WRDY: into ctl, V_W restored in a write) |
| ctl     | CLK A0 A1 A2 A3 D0 ... D15 WE EN ENR AR0 AR1 AR2 AR3 DR0 ... DR15 WER PREB WLEN WEN SAE QEN RBL WRDY VDDP VDD VSS (in the top its inputs are iso's outputs CLKI, AI0..3, DI0..15, WEI, ENI; ENR and WRDY from svlctl; VDD only for the RBL precharge pMOS's n-well) |
| iso     | CLK A0 A1 A2 A3 D0 ... D15 WE EN NCW CLKI AI0 ... AI3 DI0 ... DI15 WEI ENI Q0 ... Q15 VDD VSS (always on: isolation gates XI = X and VPOK (NCW); Q clamps on while NCW = 0) |
| dff     | D CK Q VDD VSS (VDD is VDDP inside ctl, VDD in svlctl) |
| pgate   | PGB VDDP VDD VSS |
| array   | BL0..15 BLB0..15 WL0..15 RWL RBL CM PDM WSK T0..T3 ENR VM VS VDD VSS (SPICE, typed by scripts/gen_array.py; holds msvl, lsvl, the replica column and its dummy column load) |
| sram16x16 | CLK EN WE A0..A3 D0..D15 Q0..Q15 T0..T3 VDD VSS (SPICE, spice/sram16x16.spice) |

CKP (a buffered clock from ctl to svlctl in the plan) is dropped: svlctl is always on and must see the clock in hold,
when ctl is unpowered, so it takes CLK itself; ctl buffers CLK for its own registers.

## Mode logic (svlctl, always on; revision 2)

Idle is the read mode: V_M = VDD (pSm on), V_W = VDD - v_nw (the nSw followers at the bias), so a read changes no
supply. At each CLK rise svlctl captures EN into ENR, and the old ENR into ENP. Then

| signal | value | meaning |
|--------|-------|---------|
| CLKd   | CLK through two inverters loaded by MIM caps (0.6-0.7 ns at ss) | the write's steps end after ctl's word line has fallen |
| WRITE  | (CLK or CLKd) and WER and ENP and ENR and (EN or WRITE) | set at the CLK rise of a write (EN must still be high: a hold edge, EN = 0, raises nothing although ENR falls about 1 ns after CLK at ss); held by itself until CLKd falls. WER (ctl's latch, floats in hold) meets only this ENR-gated stack. The datasheet's hold time of EN covers the set (about 0.3 ns, 0.7 ns in the first access after a wake, where ENP rises late) |
| CM     | not(ENR and not WRITE) | pSm off in a write and in hold |
| PDM    | low pulse when CM rises; re-armed as soon as CM falls (a pMOS stack on CM recharges the pulse's delay node), so every write of a burst at t_CKL = 5 ns gets it | pSmd pulls V_M under its write level (write entry), toward the hold level (hold entry) |
| WSK    | WRITE (driver on VDDP) | the M-SVL's write sink and write base leg |
| PCW    | not WRITE | pSw on in a write only (the wake no longer uses it: the followers lift V_W from 0 to its read level once VPOK is set) |
| NDW    | high pulse when WRITE falls, and when ENR falls (driver on VDDP) | nSwd pulls V_W under its read level after a write; to 0 at hold entry |
| VPOK   | set when VDDP is up (a skewed NAND senses VDDP), held until ENR falls | the NCW net: nSw legs, hold switch, iso |
| NCWB   | not VPOK, on VDD | gates of rowdec's WL and RWL clamps, high in hold and at a wake until VDDP is up |
| NDB    | VPOK (driver on VDDP) | the W-SVL's bias, on in access (read and write), off in hold |
| PGB    | not ENR | periphery header off in hold |
| WRDY   | CLK and RP high (driver on VDDP) | RP: a replica of pSw (the same pMOS stack at L 0.3 um, 1/32 wide, from VDDP, gates NCWB and PCW) charging a MIM from 0 in a write, reset by PCW otherwise: a delay of the same devices, sized at ss so that V_W is within 15 mV of VDD (twice the 30 mV margin) when WRDY rises. From 0, under any V_W(read), so it is never early at ss |

Each device that is off in hold with VDD across sits in a stack of two; the pMOS among them at L = 0.3 um (a 0.3/0.3 um
2-stack leaks 0.13 nA at ff, 85 C, 1.32 V, against 0.48 nA at L = 0.13 um); the drivers of WSK, NDW, NDB and WRDY run
from VDDP (down in hold), their inputs on VDD hold them low in hold and while VDDP ramps at a wake.

## Trim legs (M-SVL and W-SVL; revision 2)

Each stepped level is a follower at a defined load: V_M(write) = VDD - Vgs of the nSm legs (write base leg 0.8/0.3 um,
units 1.5/0.3 um: 1, 2, 4, 8 fingers) at the write sink (a 0.9/3 um nMOS behind two 0.3/0.13 um switches, gate WSK:
14.0-27.2 uA over the corners); V_W(read) = VDD - Vgs of the nSw legs (base 1/1 um, units 12/1 um as 4 fingers of 3 um) at
the bias (0.5/20 um, gate NDB: 3.5-4.3 uA). The followers run in weak inversion at that current, so a code moves its
level by about vT ln((W_b + (k+1) W_u)/(W_b + k W_u)) (the source, on a body at VSS, moves by vT, not n vT, per e-fold
of width): the steps are monotonic and shrink with the code (ss, schematic, operating points: V_M 101 mV from code 0 to 1
and 1.8 mV from 14 to 15; V_W 126 and 1.6 mV), and the small base legs make code 0 stand far below code 1, so codes 0-15 span more
than the five corners' spread at code 8. Equal steps would need the followers' gate trimmed, not their width (review
G1). Figures: docs/notes/svl-revision2.md.

The hold path of the M-SVL is the two-diode stack alone (review G3): the write base leg, the units and the sink are
off in hold (gates at 0), and the sink's two short switches keep the low-Vt long sink from leaking V_M away.

## Cycle (ctl, on VDDP; revision 2)

- CLK low: A, WE and EN pass latches open while CLK is low (AR, WER and ENL follow the pins through iso), so the row
  is decoded and the read or write prepared before the edge; ENR (svlctl's register) passes a fourth latch. The
  latches close at the edge; ACCESS = ENL.ENRL is this edge's EN and the last edge's ENR (review G2).
- CLK rise, read (ACCESS, not WER): WLEN = CLK.ACCESS.not WER.not SAE, one AOI gate after ctl's CLK inverter; PREB = 1
  (precharge off) two stages after CLK; the row's NAND3 and its driver on V_W lift the word line and RWL.
- Read: RWL pulls RBL through the K = 4 replica cells; SAE rises when RBL passes the trip inverter (skewed high),
  armed only if RBL was high when CLK rose (ARM latch open while CLK is low, R5). SAE and QEN come from one NAND2
  stage (s0); s0 ends WLEN (two stages), isolates and fires the SAs; the Q latches take the SA outputs; Q holds until
  the next read.
- CLK rise, write (ACCESS, WER): WLEN and WEN = CLK.ACCESS.WER.WRDY, WRDY from svlctl once V_W is at VDD; the write
  drivers pull BL (D = 0) or BLB (D = 1) low; the D registers are clocked by CLK.WER.ACCESS only.
- CLK fall: a write's WLEN falls at once (the AOI's CLK input); PREB falls once WLEN delayed (two slow stages) has
  fallen, so precharge starts after the word line is down; SAE and WEN fall; the latches open.
- Hold (EN = 0 at the edge): ENL = 0, so no word line rises; PGB = 1, V_W to 0, V_M steps down; the WL and RWL clamps
  (gate NCWB) hold every line at VSS while the drivers are unpowered.
- Wake (first EN = 1 edge after hold): iso holds CLKI and ENI low until VPOK; they are released together, and EN
  reaches its latch through two slow stages, so CLK closes it first: ENL = 0 in the wake cycle whatever CLK does
  (docs/notes/ctl-wake-en-order.md). Bitlines and RBL precharged, no access.
- Pins: CLK (into ctl), A, D, WE and EN reach ctl through iso's gates, on VDD and forced low while VPOK (NCW) = 0: in
  hold, and at a wake until VDDP is up, so ctl's latches and registers are never clocked on a half-up VDDP
  (docs/notes/hold-isolation.md); svlctl takes CLK and EN directly (always on). Q0..Q15 are clamped low by iso while
  VPOK = 0.

The high phase of CLK must therefore cover the access (datasheet: minimum CLK high time).

### Read path of revision 2: stage times (read-path slice)

Run: a scratch slice deck (not committed; `ngspice -b` with the kit's corner models, reltol 1e-4, gear, uic): iso,
ctl, rowdec, 16 columns and spice/array.spice (schematic, nominal devices), the pins through kit buffers
(sg13g2_buf_2) as the macro's benches, each Q loaded by a sg13g2_buf_1 and 20 fF; V_W from an ideal source at
VDD - 0.38 V in reads (0.70 V at ss, the lowest read level; VDD in the write's high phase), V_M = VDD (ideal), VDDP =
VDD (no header), ENR, NCW, NCWB and WRDY from sources (WRDY 1.0 ns after CLK in the write); wire loads as
spice/wireload.spice with the drawn array's figures (BL 1.5 fF, WL 0.75, RWL 5.4, RBL 1.5, PREB/WEN/SAE/QEN 8.76,
WLEN 10, AR 3, DR 4.5 fF). Cycles of 12 ns (high 6 ns): read row 5 (0xAAAA), write row 15 (0x5555), read row 15
(every Q toggles), read row 5, a hold edge (EN = 0), a wake-like edge (ENR rising 0.3 ns after it), read row 15, a
hold edge with NCW falling 1 ns after it, a wake edge with NCW rising 3 ns after it while CLK is still high, read
row 5. Stage times from CLK 50 % at the pin, each to the next (ns), the read of row 15 right after its write:

| stage (plan budget)                                   | ss, -20 C, 1.08 V | tt, 25 C, 1.20 V | ff, 85 C, 1.32 V | sets it |
|-------------------------------------------------------|-------------------|------------------|------------------|---------|
| CLK pin (bench buffer) through iso to CLKI (0.3)      | 0.319             | 0.213            | 0.162            | iso's CLK NAND3 0.6 um nMOS, output pMOS 3 x 1.2 um stack |
| CLKI to WLEN 50 % (0.2)                               | 0.340             | 0.207            | 0.141            | ctl's ckw 1.0/1.5, WLEN AOI21 pMOS 3.0 + 3.0 in series, nMOS 1.0; 17 row NAND3 tops (0.9 um) |
| WLEN to WL 50 % of V_W (0.5)                          | 0.407             | 0.171            | 0.102            | rowdec NAND3 nMOS 0.9 x3, WL driver pMOS 1.6 um on V_W |
| WL 50 % to RBL trip (rblb 50 %) (1.3)                 | 1.233             | 0.322            | 0.161            | K = 4 rcells (array), RBL load; trip inverter 0.2/1.5 (0.58 V at ss) |
| trip to SAE 50 % (0.4)                                | 0.295             | 0.166            | 0.123            | s0 NAND2 1.2/0.8, SAE driver 1.5/3.0 into 16 columns and wire |
| SAE to the last Q 50 % (0.6)                          | 0.486             | 0.291            | 0.199            | column: SA tail 1.0, SN/SBN inverters, SETB, Q pMOS 1.2 (unchanged) |
| t_access (3.3; stretch 4.0)                           | 3.081             | 1.371            | 0.888            | |

At ss the other reads give 3.079 ns (back to back, every Q toggling), 3.084 ns (first read after the wake-like edge)
and 3.084 ns (first read after the wake edge, taken on Q15); every read returned the right word. No word line rose
at the hold edges or the wake edges: highest WL or RWL 0.03 mV, 0.05 mV, 1.4 mV and 0.8 mV (RWL 0.04 mV) at ss;
SAE in the write 20 mV. These are schematic figures at an ideal V_W and V_M: the extracted array and the SVLs' own
levels are the macro's benches (the integrator's). Weak cell (+3.5 sigma access device, preloaded): split at SAE
104 mV at ss (t_access 3.11 ns), 117 mV at sf (docs/notes/replica-k.md).

Row decoder alone (benches/rowdec_tb.sp, `signoff sim signoff/sram16x16.toml rowdec_tb --corner ss,ff,tt -j 1`;
each WL and RWL with 32 access gates and 3.0 fF, V_W = VDD - 0.36 V, WLEN from a sg13g2_buf_4): WLEN 50 % to WL 50 %
0.339 ns at ss (V_W 0.72 V; 90 % 0.559 ns), 0.092 ns at ff (0.96 V); 16 of 16 addresses one-hot at each; the
highest unselected line in the access cycles 1.6 mV (ss), 2.6 mV (ff); the 17 clamps' gate current in hold 0.006 nA
(ss), 0.167 nA (ff). In the bench's hold entry (V_W to 0, then VDDP collapsing in 20 ns with WLEN at its rail) the
selected row (V_W = 0, driver on) reaches 15 mV (ss) and 23 mV (ff) for a moment, with its clamp on; not traced
further. These are the bench before review F13; it now takes V_W from the real W-SVL
and WLEN from ctl's own stage ("Block benches at the macro's levels", below): 0.494 ns at ss.

Address timing (iso, ctl and rowdec alone, scratch deck, pins through sg13g2_buf_2, V_W = VDD - 0.38 V): the pin A0
reaches its predecoded lines 1.12 ns after its edge at ss (0.66 tt, 0.46 ff; rising, the slower), and WLEN rises
0.69 ns after CLK (0.43 tt, 0.31 ff): a set-up time of 0.43 ns at ss (0.23 tt, 0.16 ff) keeps a late address off the
word lines. The latches close (ctl's cki) 0.63 ns after CLK at ss (0.39 tt, 0.27 ff), before WLEN rises; an address
pin falling reaches the latch 0.10 ns after its edge (0.06 tt, 0.05 ff), so the hold time is 0.53 ns at ss (0.32 tt,
0.22 ff). A datasheet t_AS and t_AH of 1.0 ns each leave margin. D has no such margin: hold D
until the CLK fall, as every bench does. A D hold of 1.0 ns loses writes at ss. EN's set-up is longer by its two delay stages (docs/notes/ctl-wake-en-order.md).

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

M-SVL (revision 2): the trim legs are 15 unit fingers 1.5/0.3 um on one diffusion, VDD and VM alternating; finger k
belongs to leg 3 - (trailing zeros of k), so leg 3 (8 fingers) takes every odd finger, leg 2 every second even one,
and so on, each leg spread symmetrically about the centre. Beside them: the hold path's two diodes (3 x 1.0/0.13 um
each) on one strip through NB; the write base leg (0.8/0.3 um, gate WSK); the sink's two switches (0.3/0.13 um) and
the sink (0.9/3 um), gates WSK (the WSK bus is labelled). pSmd (12 fingers) and pSm (8 fingers) of 1.0/0.13 um share one strip.
The gating NAND2 and inverter of each leg (0.15/0.13 um) sit in two rows above the legs. (Before revision 2 the units
were 0.3/0.13 um fingers, with no write base leg or sink.)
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

## Block benches at the macro's levels (review F13)

Each margin and decoder bench takes the level that the macro's own SVLs give in that mode, at that timing, with the
array's load; where one fixed offset serves all five corners it is the macro's largest figure rounded up, so the
bench is harsher than the macro, never kinder, except where said. Macro: the extracted array, periphery schematic,
code 8, `signoff sim signoff/sram16x16.toml svl_levels --corner ss -j 1` and `... access --corner ss -j 1` (its
waveform read at each CLK rise); benches: `signoff sim signoff/sram16x16.toml BENCH --corner ss -j 1` (the margins'
levels from the 30-sample runs below, their nominal value 0.1-0.4 mV from the samples' centre). At ss (1.08 V,
-20 C):

| bench | quantity | bench | macro (run, case) | bench against macro |
|-------|----------|-------|-------------------|---------------------|
| write_margin | V_M at the write's word-line rise | 0.621 V (M-SVL with the array's write leakage 0.601 + 20 mV) | 0.619 V (svl_levels vm_at_wl; the access bench's writes 0.611, 0.608) | +2 mV, harsher |
| write_margin | word line in the write | 1.055 V (V_W = VDD, less 25 mV) | 1.073 V (V_W at WRDY, svl_levels); the line reaches 1.077 V (access) | 18 mV lower, harsher: the offset is ff's gap (22.8 mV) |
| write_margin | V_S | 0 | 0.2 mV (access) | a higher V_S eases the write |
| read_margin | V_W (the highest a read sees) | 0.772 V (W-SVL 0.742 + 30 mV) | 0.749 V (access, read right after a write at t_CKL; 0.745 after 0.5 us in read, svl_levels vw_pre) | +23 mV, harsher: the offset is sf's (+28.1 mV: 0.789 against 0.761) |
| read_margin | V_S while reading | 5.4 mV (L-SVL with the whole row reading, bitlines at VDD) | 3.3 mV (access, WL high) | +2.1 mV, harsher |
| read_margin | V_M while reading | 1.080 V | 1.0786 V (access, least while WL is high) | 1.4 mV kinder, within 10 mV |
| rowdec_tb | V_W at WLEN's rise | 0.722 V (W-SVL 0.742 less 20 mV, with its C_W and bias) | 0.723 V (svl_levels vw_next, after a write at t_CKL); 0.729 V (access, same case) | 1-7 mV lower, harsher |
| rowdec_tb | WLEN 50 % to WL 50 % | 0.423 ns (WL0), 0.494 ns (RWL, its 5.4 fF stub) | 0.389 ns at V_W 0.729 V (access, read after a write); 0.357-0.370 ns in the other reads | +8.7 % (WL0) |
| rowdec_tb | WLEN's edge, 20-80 % | 187 ps (ctl's read stage, CLKI from the isolation gate's stage, ctl's gates, 8.9 fF of wire; VDDP ideal) | 230-254 ps (access, three reads) | 19-26 % faster, kinder: not traced (VDDP behind the header in the macro is a candidate) |

Other corners (the choices, and the macro's figures at every corner: docs/notes/bench-conditions-macro.md): at the
corners whose supply the margin benches also run (sf at 1.08 V, ff and fs at 1.32 V) the read bench's V_W is 2-3 mV
(sf) and 29 mV (ff, fs) above the macro's highest, the write bench's V_M 13-21 mV above the macro's at the word
line's rise, V_S in read 2-8 mV above; the decoder's V_W is ss's offset (-20 mV), so at tt, ff and fs, where a read
after a write sees V_W 23-45 mV under its level, the bench's delay is kinder than the macro's (no row reads it
there; wl_rise_read is at ss). Not covered: the first read after a wake (access bench at ss, 20 ns wake cycle): V_W
0.645 V at WLEN, WLEN to WL 50 % 0.580 ns, over the decoder's 0.5 ns line: V_W has not reached its read level
(docs/notes/bench-conditions-macro.md).

Rows before and after (before: the tree of commit 7e18d84; five corners; margins mean - 3 sigma of 30 samples at
1.08 V / 1.32 V, `--samples 30 --at vdd=1.08,1.32`):

| row | before | after |
|-----|--------|-------|
| read_margin (80 mV), mV, tt / ss / ff / sf / fs | 289.8, 314.9 / 352.1, 390.0 / 206.7, 217.8 / 355.2, 383.8 / 206.3, 224.6 | 254.8, 283.3 / 315.7, 354.8 / 176.3, 193.0 / 322.2, 353.5 / 173.0, 195.5 |
| write_margin (100 mV), mV | 451.6, 546.5 / 462.4, 569.5 / 423.6, 512.3 / 454.2, 551.2 / 445.0, 539.1 | 445.1, 539.9 / 457.1, 563.0 / 415.4, 504.5 / 446.8, 543.0 / 439.1, 531.6 |
| wl_rise_read (0.5 ns, ss) | 0.339 ns (ideal V_W 0.72 V, WLEN from a sg13g2_buf_4) | 0.494 ns (RWL; WL0 0.423) |
| rowdec_tb t_wl50_ns tt / ff / sf / fs | 0.146 / 0.094 / 0.205 / 0.119 ns | 0.184 / 0.107 / 0.276 / 0.137 ns |
| decoder_onehot | 0 at every corner | 0 at every corner |
| wake_wl (0.1 V) | 2.1 mV (run [L], docs/notes/revision2-integration.md) | 1.89-2.11 mV over the five corners |
| wrdy_quiet (0.05 V), five corners | 4.44-6.84 mV | 4.45-6.84 mV (svlctl_modes at ss: CLK to WRDY in a write after a read 4.209 -> 4.238 ns, PDM pulse 1.246 ns both) |
| ctl_no_access_hold_wake (0.1 V), tt, ss, ff | 10.4-14.6 mV | 10.4-14.7 mV |

## Timing for the datasheet (first look)

CLK high at least 7 ns and low at least 5 ns: the checkerboard and the access benches run at exactly these (12 ns
clock) at every corner in CI. The plan's 5 ns high phase does not hold a write at ss: WRDY comes 3.8-4.8 ns after
CLK there (docs/notes/timing-table.md). Set-up and hold of A, D and WE and the wake cycle's least length come from
benches/timing.sp (`make timing`, ss and ff); its first run (2026-12-25) gave at ss / ff: t_AS 0.1 / 0.1 ns (the
least case tried), t_AH 0.3 / 0.2, t_DS -0.2 / -0.2 (the least case), t_DH above 0.6 at ss (no case passed) / 0.6,
t_WS 0.1 / 0.1, t_WH 0.6 / 0.3, the wake cycle before a read 16 / 13 ns. That run stopped at ss at 7.0 ms and the
deck then counted a failed measurement as a pass (since mended), so these are not yet the datasheet's figures
(signoff/pending, timing-table).
