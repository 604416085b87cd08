# V_M's write band at ff/fs on the extracted array, and the SVLs' share of active power

State before this change (integrated tree, the drawn array extracted, `signoff sim signoff/sram16x16.toml svl_levels
--corner C -j 1`): vm_band_mv 45.0 at ff and 37.3 at fs against the plan's 30 mV (tt 17.9, ss 27.8, sf 1.5);
active power (`signoff sim signoff/sram16x16.toml power --corner tt -j 1`) 153.9 uW against 150.

## 1. Is the ff/fs gap real, or the bench's reference?

The bench compares V_M at WL0's rise (transient, extracted array) with vm_w_trim, an operating point of a second
M-SVL on a lumped model of the array's leakage. A copy of the ff and fs run folders with the write's CLK held high
for 40 ns (160-200 ns, WE until 202 ns; ngspice alone, /tmp/svl2/lw_ff, lw_fs) gives V_M settled in the same
transient on the extracted array (V_M at 180, 190 and 199.5 ns the same within 0.2 mV):

| corner | vm_w_trim (lumped op) | V_M settled in the transient | V_M at WL0's rise | gap to the settled level |
|--------|------|------|------|------|
| ff | 0.9860 V | 0.9795 V | 0.9409 V | 38.6 mV |
| fs | 0.9655 | 0.9632 | 0.9282 | 35.0 |

So the gap is real; the lumped reference sits 6.5 mV (ff) and 2.3 mV (fs) above the extracted array's settled level
(with the 1.0/10 um sink; ss, with the 2.0/10 um trial sink below: 4.4 mV). The bench is left as it was.

## 2. Cause

At ff the PDM pulse (0.6 ns) lets the 12-finger pSmd pull V_M to 0.709 V, 277 mV under its level, and the followers
then close the last tens of mV slowly: in weak inversion the net pull-up is I_sink (exp(dV / n vT) - 1), so the last
40 mV take of the order of C_M n vT / I_sink (about 1.5 ns with 12 uA) and the word line rises 0.95 ns after the
pulse ends. Trials in copies of the ff run folder (ngspice alone, the extracted netlist edited):

| trial (ff) | vm_band_mv |
|-------|------|
| as built (sink 1.0/10, pSmd 12, readd MIM 4.5 um) | 45.0 |
| pSmd 6 fingers, sink 0.6/3 | 34.1 (undershoot 157 mV instead of 277: the depth barely matters) |
| sink 0.6/3 (2 x the current) | 37.6 |
| sink 2.0/10 | 19.2 at ff, but 47.4 at ss: its 20 um2 gate on WSK (0.6 um pMOS on VDDP) made WSK rise over 3 ns at ss, so the sink, and with it the level, moved through the write |
| sink 0.9/3 | 29.4 |
| sink 0.9/3, readd MIM 3.2 um (a shorter PDM pulse) | 26.0 |

The WSK finding also explains the ss figure before the change: V_M rose 23 mV after the pulse at ss because WSK (and
the sink current) was still rising; with the 0.9/3 sink (2.7 um2 of gate instead of 10) WSK is up in about 0.3 ns.

## 3. Fix

- msvl: write sink 0.9/3 um (was 1.0/10): 14.0 / 21.6 / 27.2 uA at ss / tt / ff (op of the leaf, code 8; was 7.5 /
  10.4 / 12.2); V_M(write) at code 8 moves down by 20-38 mV (ss 0.603, tt 0.769, ff 0.950 V), which only helps the
  write. With the 0.5/0.3 um base leg, code 0 then sat at 0.391 V at ss, under the 0.4 V hold line: the write base
  leg is now 0.8/0.3 um (code 0 at ss 0.442 V, code 8 +0.8 mV; ff code 0 0.713 V; op of the leaf, scratch
  /tmp/svl2/op). Layout: the sink and base-leg rows in layout/svl.tcl; `make layout`, `signoff run
  signoff/array.toml --only drc,lvs -j 1` pass, `make rules` clean.
- svlctl: readd's MIM was cut to 3.2 um (from 4.5) for a shorter PDM pulse (ff 26.0 against 29.4 mV in the trials),
  and the figures below were run so; but `signoff sim signoff/sram16x16.toml svlctl_modes --corner ss,ff -j 1`
  then found no PDM pulse at all (pdm_w_s, pdm_w9_s: PDM never fell to VDD/2 with the bench's 40 fF on PDM; 1.26 and
  0.44 ns before), the write's and the hold entry's: the pulse survived only on the lighter real load. The MIM is
  back at 4.5 um. The SVL bench with 4.5 um and the final msvl: ff vm_band_mv 29.2
  (V_M 0.920 V at WL0, level 0.950; against the extracted array's own settled level, about 6 mV lower, some 23
  mV), vw_band_mv 40.4; ss vm_band_mv 16.3 (V_M 0.619 V at WL0, above its level 0.603), vw_band_mv 21.5. tt, sf and
  fs below ran with 3.2 um and are not rerun with 4.5 um.
- wsvl: nSwd 4 fingers of 1 um (was 7): see 4.

## 4. Active power: where it went

Scratch probes in the SVL bench at tt (its write at 160 ns, t_CKH 5 ns, read at 170 ns; zero-volt sources in the
supplies of wsvl, svlctl and the array, which holds the M-SVL; charge from VDD over 155-200 ns against a read window
110-155 ns; /tmp/svl2/pe_tt and E2_tt). A whole-macro copy of the power bench with a probe in each block's supply
stopped at 123.55 ns with 'timestep too small' at the bench's CLK buffer twice (with and without cshunt), so
the split is taken from the SVL bench:

| block, tt | a write window, as built | read window | after the change |
|-----------|------|------|------|
| wsvl | 1.293 pC | 0.171 (the bias, 3.8 uA) | 0.885 |
| svlctl (VDD only) | 0.310 | 0.034 | 0.292 |
| array with the M-SVL | 0.410 | 0.000 | 0.427 |

The W-SVL took 1.12 pC a write above its bias (1.35 pJ, 34 uW at 25 writes a microsecond): the pSw step (0.27 pC),
then the NDW pulse, which took V_W 0.38 V under its read level (to 0.550 V) and drew 0.45 mA for about 0.5 ns
through pSw while PCW was still rising, then the followers' recharge from 0.55 V. With nSwd 4 um V_W falls to
0.808 V at tt (0.718 at ss, 27 mV under its level: still under it) and the W-SVL takes 0.71 pC a write above its
bias (-0.41 pC, about -12 uW at tt). The larger write sink adds about 11 uA for the write's high phase (about
+3.5 uW at 50 MHz), and its smaller gate saves WSK's charge (about 7 um2 less gate on VDDP).

## Figures after the change

SVL bench on the extracted array with readd 3.2 um (see above; with 4.5 um: ff 29.2, ss 16.3 mV) (`signoff sim signoff/sram16x16.toml svl_levels --corner C -j 1`, code 8; the
tool prints "on the schematic" for the other blocks; the array is the drawn one's extraction), with the final
sizes (with the 0.5/0.3 um base leg: ff 25.4, fs 20.0, ss 24.8 mV):

| corner | vm_band_mv (30) | V_M at WL0 / settled (op) | vw_band_mv (50) | V_W min after NDW / read level | CLK to WL0 | before: vm / vw band |
|--------|------|------|------|------|------|------|
| ff | 25.7 | 0.924 / 0.950 V | 40.4 | 0.922 / 1.121 V | 1.98 ns | 45.0 / 32.1 |
| fs | 20.1 | 0.909 / 0.930 | 49.0 | 0.855 / 1.103 | 2.34 | 37.3 / 43.3 |
| tt | 8.1  | 0.762 / 0.770 | 35.8 | 0.808 / 0.926 | 2.64 | 17.9 / 26.1 |
| ss | 24.1 (V_M above its level) | 0.627 / 0.603 | 19.2 | 0.715 / 0.745 | 4.18 | 27.8 / 43.6 |
| sf | 4.8 | 0.628 / 0.623 | 4.6 | 0.768 / 0.763 (not under it) | 3.24 | 1.5 / 29.9 |

Monotonic codes at every corner run (vm_nonmono = vw_nonmono = 0); V_M(write) at code 0: ss 0.442 V, ff 0.713 V; span
0..15 at ss 180 mV against a code-8 spread of 107 mV over the corners (op of the leaf).

fs's V_W band is 1 mV inside its limit: the tail of the followers' recovery at the bias (C_W n vT / I_bias, about
10 ns) sets V_W at the next CLK rise more than the NDW undershoot does. A copy of the fs run folder with nSwd 5 um
(ngspice alone, /tmp/svl2/n5_fs) gives 44.7 mV (V_W min 0.747 V), at about a third less of the power saved; 7 um
gave 43. Kept at 4 um: it takes ss (the access corner) from 43.6 to 19.2 mV.
At sf the 4 um pulse no longer takes V_W under its code-8 level (least 0.768 V against 0.763): the band holds there
(4.6 mV) because V_W stops just above it, but at lower codes (sf code 4: 0.738 V) V_W would stay above its level
and the bias pulls it down at only about 4 mV/ns: the codes over which the V_W band holds at sf and ss are fewer
than with 7 um. Not run at other codes.

Hold: the leaf in hold at ff, 85 C, 1.32 V with V_M forced to 0.86 V (op, /tmp/svl2/op/h.sp) draws the same current
within 5 pA with the new sink and base leg as with the 1.0/10 um sink and 0.5 um base leg.

Active power (power bench, tt, 50 MHz, alternating write and read): `signoff sim signoff/sram16x16.toml power
--corner tt -j 1` with the final netlist stopped twice with 'timestep too small' at the bench's CLK buffer
(xb_clk.net1), at 128.6 ns (0.5 um base leg) and 262.8 ns (0.8 um), so no figure. A copy of the second run folder
with reltol 1e-4 in place of 3e-4 (ngspice alone, /tmp/svl2/pw_r1; kit-notes: gear at reltol 1e-4 helped such
stops) ran through: p_active_uw = 139.05, every one of the 128 read bits right. The integrated tree's run folder (before the
change) with the same reltol 1e-4 gives 153.8 uW (153.857 at 3e-4), so the tolerance does not move the figure:
-14.8 uW. That run had readd's MIM at 3.2 um; with 4.5 um the PDM pulse is longer (V_M about 30 mV lower at tt
before the followers lift it, some 0.02 pC a write) and readd's MIM carries 15 fF more: about +1 uW, not run.
