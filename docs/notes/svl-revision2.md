# SVL blocks to revision 2: svlctl, msvl, wsvl and the SVL bench

Later change (docs/notes/svl-band-power-extracted.md): write sink 0.9/3 um, write base leg 0.8/0.3 um, nSwd 4 um,
readd MIM 3.2 um; the figures below are of the sizes they name.

What changed (architecture.md "Modes", "Trim", review F12, F15, G1, G3), the failures met on the way, and the figures.
All figures are schematic (leaf netlists from cells/*.sch), one core, ngspice through `signoff sim` unless said.

## Circuits

- msvl: write base leg MWB 0.5/0.3 um (gate WSK) and units of 1.5/0.3 um (1, 2, 4, 8 fingers, gates ENR.T as before) as
  the followers; write sink: a 1.0/10 um nMOS behind two 0.3/0.13 um nMOS switches, all gates WSK (7.5 uA at ss,
  10.4 tt, 12.2 ff at code 8); the two-diode stack (2 x 3/0.13 um) unchanged as the only hold path; pSmd 6/0.13 um (a pMOS to VSS: it stops near |Vtp|).
- wsvl: bias 0.5/20 um (gate NDB = VPOK: on in read and write, off in hold): 3.5 uA ss .. 4.3 uA ff; followers base
  1/1 um, units 12/1 um as 4 fingers of 3 um; pSw and the hold switch stacks of two pMOS at L = 0.3 um (32 um and
  6 um wide); nSwd 7/0.13 um; leg-gate drivers with pMOS 2-stacks at L = 0.3 um (0.6, 1.2, 2.2, 4.5 um).
- svlctl: see docs/design.md, "Mode logic": WRITE set at the CLK rise if EN is still high, held until CLKd (CLK
  through a MIM-loaded delay) falls; WSK, PCW, CM, PDM, NDW from it; NDB = VPOK; NCWB = not VPOK; WRDY from a
  replica of pSw.

## Failures met, their cause and fix

1. One wide finger is not the device: sg13_lv_nmos w=24u ng=1 at L = 1 um gives Vgs 289 mV at 1 uA (ss), 24u as
   8 fingers 341 mV, the same as 8 separate 3 um devices (scratch op, /tmp/svl/dev/ng.sp). Legs are drawn and
   netlisted as fingers of 3 um at most.
2. The long sink leaks in hold: a 0.6/10 um nMOS (low Vt, reverse short-channel effect) with VGS = 0 leaks about
   1 nA at ff, 85 C from V_M (0.86 V); behind two 0.3/0.13 um switches the stack leaks 0.11 nA. A pMOS switch (gate
   WSKB, off by 0.45 V in hold) leaked nothing but starved the sink at ss (VSG = V_M, 1.6 uA at code 0, span 85 mV).
3. pSw's off current: a 2-stack of 6/0.13 um pMOS leaks 5.6 nA at ff in hold (the W-SVL took 13.8 nA by op, 27.8 nA
   with 20 um, which restored V_W in time); a pMOS at L = 0.3 um leaks 7.8 times less (4.26 to 0.55 nA/um at ff,
   1.32 V) for 1.9 times less conductance near VDD (ss). pSw 2 x 32/0.3 um: V_W from code 0's read level to within
   20 mV of VDD 2.3 ns after PCW falls at ss (was 4.4 ns with 6/0.13 um); W-SVL hold 10.9 nA at ff (was 14.54).
   The same change at L = 0.3 um on svlctl's pMOS that are off in hold (a 0.3 um 2-stack: 0.48 to 0.13 nA).
4. A write step glitched at a hold edge: ENR, heavily loaded, falls 0.97 ns after CLK at ss (0.45 at ff), so
   CLK.ENR.ENP.WER was high for that time when WE was high at the hold edge (WSK to 73 mV at ff with a CLK delay of
   0.25 ns). Fix: WRITE is set only while EN (the pin) is still high, then holds itself; no CLK delay on the set.
5. The followers' gates dipped: the NDW pulse swings V_W by 0.3-0.6 V and the followers' gate-source capacitance
   (96 um2 of gate in leg 3) pulled leg 3's gate from 1.08 to 0.94 V at ss (minimum 0.15/0.6 um drivers), so V_W
   recovered at 40 mV/ns and the band failed (119 mV). Leg-gate drivers of 0.6-4.5 um at L = 0.3 um: 42 mV at ss.
6. pSw fought the NDW pulse: PCW rose slowly into pSw's 10 um2 of gate, so V_W went back above its read level at
   the next edge (tt: +88 mV). PCW's pull-up 1.0 um (it is on in hold: no leakage cost).
7. The SVL bench's operating point failed: the static circuits' trim nodes (ST0) and the transient's (sT0) are one
   node to ngspice (names are not case-sensitive); the static levels are now sampled during the transient.

8. Wide units leak in hold: the units' gates sit at 0 with VDD on their drains; 45 um of 3/0.3 um units added
   0.47 nA at ff (gate-drain leakage, width-proportional, the same at L = 0.13 um) to the hold_snm deck's supply
   current (48.49 nA with the first circuit's M-SVL, op, ff, 1.32 V). Units 1.5/0.3 um: +0.41 nA in all (units
   0.23, the sink's stack 0.10, pSmd 0.10), against 3.6 nA saved in the W-SVL.
9. V_M's band at ff: with 1.5 um units and a 0.6/10 um sink (8 uA) V_M was still 29.5 mV under its level at the
   word line (the PDM pulse is 0.69 ns at ff, the follower's last 30 mV take C vT / I); a 1.0/10 um sink
   (12 uA): 8.4 mV.

## Figures (schematic)

Static levels, operating points of the leaf netlists (scratch decks /tmp/svl/dev/mop.py and wop.py: the M-SVL in
write, CM = PDM = WSK = ENR = VDD, no array load; the W-SVL in read at its bias), mV, codes 0, 1, 2, 4, 8, 12, 15:

| corner | V_M(write) | span | sink | v_nw = VDD - V_W(read), codes 0, 1, 4, 8, 12, 14, 15 | span | bias |
|--------|------------|------|------|------------------------------------------------------|------|------|
| ss 1.08 V -20 C | 449 550 577 601 622 633 639 | 191 | 7.5 uA | 517 391 354 338 328 325 323 | 194 | 3.48 uA |
| tt 1.20 V 25 C  | 595 710 743 772 798 811 819 | 224 | 10.4 | 483 339 296 276 265 261 259 | 224 | 4.10 |
| ff 1.32 V 85 C  | 756 885 922 956 986 1002 1011 | 255 | 12.2 | 439 274 224 201 188 183 181 | 258 | 4.31 |
| sf 1.08 V -20 C | 469 569 597 622 643 655 661 | 192 | 8.2 | 499 372 335 319 309 305 304 | 195 | 3.70 |
| fs 1.32 V 85 C  | 734 865 902 936 966 982 990 | 256 | 11.5 | 457 292 242 219 206 201 199 | 258 | 4.11 |

Five-corner spread at code 8: v_nm = VDD - V_M(write) 458 (ss) to 334 mV (ff): 124 mV; v_nw 338 (ss) to 201 (ff):
137 mV; each under the smallest span (191 and 194 mV at ss). Steps shrink with the code; every step rises.
V_W(read) at ss, code 8: 0.742 V (the first circuit: 0.744 V settled).


Bands and write timing: the SVL bench (`signoff sim signoff/sram16x16.toml svl_levels --corner C -j 1`, code 8 unless
`-D trim_C=K`), schematic, the array (spice/array.spice) as V_M's load and rowdec as V_W's, svlctl driving:

| corner | code | V_M at WL0's rise - settled write level (30 mV) | V_W at the next CLK rise - settled read level (50 mV) | CLK to WRDY | CLK to WL0 | VDD - V_W at WRDY |
|--------|------|------|------|---------|---------|---------|
| ss | 8  | 21.2 mV | 42.6 mV | 3.80 ns | 4.25 ns | 6.3 mV |
| tt | 8  | 3.9  | 25.6 | 2.41 | 2.68 | 16.5 |
| ff | 8  | 8.4  | 31.3 | 1.83 | 2.01 | 21.7 |
| sf | 8  | 8.3  | 28.6 | 2.95 | 3.29 | 10.6 |
| fs | 8  | 2.7  | 42.7 | 2.16 | 2.38 | 20.0 |
| ss | 15 | 17.2 | 36.0 | 3.81 | 4.26 | 6.1 |
| ss | 0  | 150.6 (open) | 91.6 (open) | 3.79 | 4.24 | 11.8 |
| fs | 0  | 58.0 (open) | 259.6 (open) | 2.13 | 2.36 | 43.8 (open) |

Open at code 0: with the base leg alone, V_M cannot be pulled under 0.45 V at ss by pSmd (a pMOS to VSS stops near
|Vtp|: V_M least 0.58 V in 1.9 ns of PDM), and the NDW pulse takes V_W 0.11-0.36 V under its code-0 level, from
where the 1 um base leg alone does not lift it within t_CKL. WRDY's replica, sized at ss and code 8 with twice the
margin, is 44 mV early at fs and code 0 (V_W starts 0.25 V lower there). Codes 0-2 need larger base legs (less
span) or a level-ended NDW pulse; not done. The bench's static sample at code 0 reads 36 mV under the operating
point at ss (0.526 against 0.563 V); not explained yet.

Hold and the other block benches (schematic, `signoff sim signoff/sram16x16.toml BENCH --corner C -j 1`):
- aon_hold, ff: svlctl_hold_na 13.03 (the first circuit 13.04; now with rowdec's 17 clamps on NCWB, about 0.17 nA
  of gate tunnelling), iso 6.54; wsvl_hold, ff: 11.44 nA (14.54).
- the hold_snm deck's supply current at ff, 1.32 V (M-SVL, L-SVL, lumped array; op in a copy of its run folder):
  48.90 nA against 48.49 nA with the first circuit's M-SVL (+0.41 nA, above).
- hold_snm (`--corner ss,ff --samples 30`): hold_headroom 0.4083 V at ss, 1.08 V (0.4085 with the first circuit's
  M-SVL, the same deck); hold SNM mean - 3 sigma 115.4 mV at ss.
- svlctl_modes: wrdy_in_hold (WRDY and WSK, hold and wake cycles, a hold edge with WE high) 4.4-6.8 mV at all five
  corners; CLK to WRDY 4.22 ns at ss in that bench (its PCW load, 100 fF, is an estimate; 3.80 ns in the SVL bench),
  1.95 ns at ff; the first write after a wake 4.97 ns at ss (ENP's clock-to-Q is in the path); the hold-entry PDM
  pulse 0.44-1.28 ns.
- write_margin (`--samples 30`), V_M at its write level with the sink on (code 8): 462.2 mV at ss (V_M 0.62 V at
  1.08 V), 419.8 mV at ff (0.74 V), mean - 3 sigma, limit 100.
- array_hold on the drawn array (`signoff sim signoff/array.toml array_hold --corner ff -j 1`, extracted, after
  `make layout`; `signoff run signoff/array.toml --only drc,lvs -j 1` passes DRC and LVS): 190.14 pA a bit (188.8
  with the first circuit's M-SVL), V_M 0.857 V, V_S 0.224 V, V_M - V_S 0.633 V, 256 bits kept; area 4312.3 um2.
- wake (F5): benches/wake.sp is not this part's (it instantiates ctl, whose revision 2 ports are another part's);
  a scratch copy of its fs run folder with revision 2's svlctl, its WRDY on the first circuit's ctl's RDY input and
  rowdec's 17 clamps on NCWB (ngspice alone): wl_wake_max_v 9.1 mV at fs (limit 0.1 V; the first circuit 9.2 mV),
  WRDY at most 8.1 mV in the wake cycle. Its t_vw90 (V_W to 90 % of VDD) has no value: in revision 2 V_W rises to
  its read level at a wake, not to VDD.

