# write_after_read bench: stops at power-up and at the read edge under mismatch; what it shows (review F8)

Bench: benches/write_after_read.sp (pgate, svlctl, ctl, wsvl, msvl, rowdec, column 0, row 15's 16 cells, column
0's other 15 cells, the replica column; the rest of the macro as the loads listed in the deck). Sequence: VDD ramp
with EN = 0, hold edge, wake edge, a read of row 15 (cell (15,0) holds 1), then at the next edge a write of 0 into
it. Row: write_after_read (flips, max 0, 30 samples, sf). Runs: `signoff sim signoff/sram16x16.toml
write_after_read --corner sf --samples 30 -j 2` (schematic view), and copies of its run folders by ngspice alone.

## 1. Stopped in the supply ramp: svlctl's EN register powers up as ENR = 1

- Seen (first cut, only the cells seeded): 6 of the first 8 draws at sf stopped 38 to 43 ns into the 50 ns ramp,
  'timestep too small', node xb_clk.net1 (the first unconverged node in node order, not the cause).
- Cause: the dumped last steps of draws 3 and 4 show svlctl's ENR (dff xenr, no reset) resolving to 1 in the ramp:
  READ rose, CM fell, pSm lifted V_M from 0.03 to 0.75 V within 1 ns, and all the cells' high nodes followed in one
  step. The slave node s of the dff carries its output stage's gates (1 um and 0.6 um devices) while sb carries two
  0.15 um gates, so in a ramp sb rises first and pulls s low: ENR = 1 is the likely power-up state. The nominal
  whole-macro benches (no mismatch) came up with ENR = 0.
- Fix (bench numerics): seed s of xenr and xenp high, as the cells are seeded (scripts/gen_benches.py, seeds()). A
  0.3 V seed became 0.045 V at the first step (shared with the gates behind the models' gate resistance) and decided
  nothing; 2 V shares down to 0.27 V and held ENR = ENP = 0 (draws 1 and 4: ENR 0.5 mV at 45 ns). Supply pieces of
  1 ns (the hold bench's numerics) did not help (draw 4 stopped at 40.1 ns).
- For svlctl (not this bench's to change): the macro probably powers up in read mode (ENR = ENP = 1: V_M at VDD
  through pSm, an NDW pulse, PGB low, VDDP on) until the first clock edge. RDY needs CLK high, so no word line rises,
  and the first edge with EN = 0 sets hold; a power-up bench of svlctl with mismatch has not been run.

## 2. Stopped 1 ns after the wake or the read edge

- Seen: with the ENR seed, reltol 5e-4 and the 200 ps step cap (the whole-macro benches' numerics), 2 of 30 draws
  stopped: draw 15 at 120.9 ns (wake edge at 120), draw 26 at 141.1 ns (read edge at 140). With a 20 ns ramp and the
  first edge at 30 ns, draws 3 and 9 stopped at 71.1 ns (read edge at 70) even with a 100 ps step cap.
- Cause (draw 26's last steps): at the read edge READ rises, CM falls and pSm steps V_M from 0.61 V (its write/wake
  level) to VDD; V_M rose 0.19 V in one 0.12 ns step and every cell's high node with it.
- What did not fix it: Sparse in place of KLU (draws 15 and 26 stopped as before); a 100 ps step cap (ran draws 15
  and 26 but stopped 3 and 9).
- Fix: reltol 1e-4 (ran draws 1, 3, 4, 9, 15 and 26, each of which had stopped under some other setting; then all
  30 draws ran). It costs: 54 to 61 s a draw alone for the 104 ns run, against about 40 s for the 174 ns run at 5e-4.

## 3. Cost

Aim 20 s a draw; not met: 54 to 61 s a draw run alone, 66 s in the 30-draw run (33.3 CPU-minutes, two at a time on
a machine shared with other runs). The time goes into about
1,400 kit MOS devices at every step (ctl alone is 740, of which the 16 data registers are 512) and the step cap over
the run. Kept short by a 20 ns ramp with the first edge at 30 ns and the run ending 4 ns after the write's CLK fall
(104 ns in place of 180 ns). The figures of draws 1 and 4 against the 50 ns ramp, 100 ns start, reltol 5e-4
runs: V_W within 1 mV, t_flip within 0.015 ns, flips the same.

## 4. What it shows (F8)

`signoff sim signoff/sram16x16.toml write_after_read --corner sf --samples 30 -j 2` (2026-12-24, schematic view,
trim code 8): 30 of 30 draws ran; flips = 0 in every draw (row met). Over the 30 draws (min .. max, mean, sigma):

| figure | min | max | mean | sigma |
|--------|-----|-----|------|-------|
| vw_rd_v: V_W at the write's edge (its read level) | 0.750 V | 0.825 V | 0.778 V | 15.5 mV |
| vw_wlen_v: V_W when WLEN rises | 0.831 V | 0.889 V | 0.853 V | 12.9 mV |
| wl_at_flip_v: WL15 when the cell's nodes cross | 0.808 V | 0.864 V | 0.834 V | 13.0 mV |
| vw_at_flip_v: V_W then | 0.862 V | 0.903 V | 0.877 V | 9.7 mV |
| t_flip_ns: WL15 at 50 % of VDD to the crossing | 0.172 ns | 0.257 ns | 0.207 ns | 0.018 ns |
| write_slack_ns: crossing to WL15's fall | 8.53 ns | 8.75 ns | 8.65 ns | 0.055 ns |
| wl_peak_v: WL15's highest level | 1.090 V | 1.096 V | 1.093 V | 1.5 mV |

So F8 is real: WLEN rises while V_W is still about 230 mV under VDD (1.08 V), and the cell flips while its word line
is at 0.81 to 0.86 V, not at VDD. At sf on the schematic the write still succeeds, 0.2 ns after the word line's
half-level, with 8.5 ns to spare; the word line reaches VDD (and 10 to 16 mV over it) before it falls. The static
write-margin bench (word line at VDD) therefore overstates the level the write gets, but not the outcome here.
Not run: other corners, the supply's upper end, and the write after a long read (V_W settled at its read
level, VDD - v_nw: 0.70 to 0.78 V at sf over the codes by docs/notes/wsvl-read-level.md, against 0.778 V on
average here after one read cycle). The bench takes one cell, written from 1 to 0 (BL pulled low), per draw.
