# Word lines bump at the wake edge

Seen in the typical checkerboard run (`signoff sim signoff/sram16x16.toml checkerboard --corner tt`, plotted in
docs/svl_levels_tt.png): at the wake edge after the power-up hold, WL0 rises to about 0.4 V for a few ns while no
access is under way. benches/wake.sp (svlctl, pgate, iso, ctl, W-SVL and rowdec, each WL and RWL 20 fF; a 600 ns
hold after the power-up clock, then the wake edge) on the circuit before the fix:
`signoff sim signoff/sram16x16.toml wake --corner fs`: wl_wake_max_v = 0.351 V (WL0; RWL 0.308 V), limit 0.1 V.

- Cause: at the wake edge svlctl turned pSw on (PCW = 0) and the nSw followers on (NCW = ENR), so V_W rose to VDD
  at once, while VDDP was still coming up through the header (11-22 ns to 90 %, ff to ss, in this bench). The row
  gates run on VDDP, so their outputs, the WL drivers' inputs, were still low, and every word-line driver passed
  part of V_W to its word line until VDDP was up. Gating pSw alone would not do: the followers lift V_W too.
- Fix: svlctl senses VDDP. vplb = not(ENR.(VDDP + NCW)) is a NAND skewed high (VDDP pMOS 0.6 um against a 0.15/2 um
  nMOS), latched by NCW and cleared by ENR; NCW = not vplb is VPOK. PCW = NDB = not(ENR.CM.VPOK), NCW = VPOK: at a
  wake the bleed holds V_W at 0, pSw and the followers stay off until VDDP is up; once set, VPOK holds through dips
  of VDDP in access. pSw became a stack of two 6 um pMOS (MPSWA gate NCWB, MPSW gate PCW) so that V_W still
  reaches VDD in the wake cycle at ss: with the 1 um single pSw V_W was at 0.996 V (of 1.08) at the next edge
  at ss and the first read's word line took 6.9 ns (NDW then pulled V_W from a low start to 0.60 V).
- Cost: W-SVL hold current `signoff sim signoff/sram16x16.toml wsvl_hold --corner ff`: i_wsvl_hold_na = 14.43
  (was 12.8 with the 1 um single pSw; line 15 nA).
- Bench numerics: with tmax 0.5 ns (fewer points through the 600 ns hold) the ss run stopped at 110 ns, at the
  end of the supply ramp ('timestep too small' at svlctl's ENR flip-flop slave node, the start-up stop seen on the
  whole-macro benches); with tmax = tstep = 0.1 ns it runs at every corner tried, about 10 CPU-minutes at ss and
  2-3 at the others.
- Open: on the final circuit (pSw 2 x 6 um, iso with NAND inputs) the ss run did not finish within signoff's
  30 minutes (`signoff sim signoff/sram16x16.toml wake --corner ss`), so the row has no value at ss: a failure
  until the bench's start-up runs there. The same deck on the first fixed circuit (pSw 1 um, NOR iso) finished
  at ss in about 11 CPU-minutes with wl_wake_max_v = 2.7 mV. Figures on the final circuit: fs 7.0 mV, and on the
  earlier states tt 4.3 mV (pSw 1 um), ff 88 mV (pSw 2 x 6 um, NOR iso). At ff the figure is V_W's residual level
  in a 600 ns hold (76 mV at the wake edge: the bleed is linear below 0.1 V, so V_W settles over microseconds,
  18 mV at ff when settled) passed to every word line by its driver while VDDP is off, plus ~12 mV coupled as
  VDDP comes up; no rise from V_W.

## Wake bench numerics (2026-12-24, after iso took VPOK)

Copies of the wake bench's run folder at ss (ngspice alone): with svlctl's mode registers seeded and tmax 2 ns the
transient stopped 8 ns after the wake edge ('timestep too small' at xsvl.xenr.ckb) at reltol 5e-4 and 17 ns after it
at 1e-4; with tmax 0.5 ns (reltol 1e-4) it ran: wl_wake_max_v 12.5 mV, VPOK 10.2 ns after the wake edge, iso 0.22 nA
in hold (767 CPU-s). At fs (tmax 2 ns) 9.7 mV, at ff 18 mV.
