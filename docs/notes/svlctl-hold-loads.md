# svlctl: hold current in the macro 2.5 times its own bench's (the bleed gate on NDB)

Seen: the whole macro's hold bench at ff/85 C/1.32 V, settled, inputs low, gave svlctl 38.2 nA (a 0 V source in
its VDD), against 15.6 nA in svlctl_modes, where svlctl drives capacitors only. The plan's line for svlctl, EN
capture and the isolation gates is 10 nA; iso took 6.7 nA more.

Cause: a scratch copy of the whole macro in hold (VDD ramp, one hold edge, 3 us at ff, a 0 V source in each
always-on block's VDD and in each svlctl output; ngspice alone, 58 s) gave svlctl 38.24 nA, of which 23.43 nA left
through NDB: NDB = not(ENR.CM.VPOK) held the W-SVL's bleed gate (0.15u x 20u, 3 um2 of gate) at VDD through hold,
and that gate tunnels into its channel. Every other output carried under 0.15 nA. So 14.8 nA was svlctl itself, as
its own bench said. VDDP sat at 23 mV in hold, so the VPOK sense and RDY's VDDP loads cost nothing.

Fix:
- The bleed is on in read only (NDB = READ = not CM); in hold and at a wake until VPOK, a 0.3u/0.13u clamp in the
  W-SVL (gate NCWB) holds V_W at 0 against pSw's off current. The plan's table has the bleed on in hold (review R1:
  a defined V_W in hold); the clamp defines it with 0.04 um2 of gate in place of 3 um2.
- The NDW and RDY drivers run from VDDP (down in hold), one pMOS each (NDW 1.2 um, RDY 1.2 um) in place of 2-stacks
  from VDD that leaked 1.36 and 0.82 nA; their inputs (ndwb, rdyb) stay on VDD, so they hold NDW and RDY low in hold
  and while VDDP ramps at a wake (with rdyb on VDDP too, RDY floated to 0.25 V in the wake cycle at fs).
- PGB's pull-down 1.0 um x2 in place of 2.0 um x2 (0.87 nA): VDDP takes ~10 ns through the header at a wake, so a
  ~1 ns PGB edge costs nothing.
- The ndwb pull-ups that end the pulses (cmd 1.0, enrb 1.0) and rdyb's pMOS (0.3) are wider, for the driver on the
  lower VDDP: t_rdy at ss 2.23 -> 2.06 ns.

Figures (benches/aon_hold.sp, new: svlctl and iso on their own supply sources with their real loads, pgate, W-SVL,
M-SVL, L-SVL; VDDP at 10 mV; two 0.5 us windows; `signoff sim signoff/sram16x16.toml aon_hold --corner ff`,
schematic): before the fix, in the same bench, svlctl 15.9 nA (16.3 with VDDP left charged); after: svlctl_hold_na
13.20, iso_hold_na 6.54, aon_hold_na 19.75 (windows within 0.66 %). The bench's svlctl figure before the fix is the
14.8 nA of the whole macro without the 23.4 nA of the bleed gate, which this bench's wsvl source takes apart.

Not met: svlctl + iso 19.7 nA against 10 nA. What is left (per-device currents in a copy of aon_hold's run folder,
ff, the hold state): CM's pull-down 1.8 um x4 (0.75), ndwb's two pull-down branches (0.69), NCW's and READ's
pull-ups (0.48 each), rdyb (0.33), PDM (0.30), the CLK delay, one-shot delays and flip-flops (0.2-0.3 each), gate
tunnelling of the on devices; iso's 21 input gates ~0.3 nA each. Longer channels do not help here: an off
sg13_lv_nmos 1 um wide at ff/85 C/1.32 V leaks 1.9 nA at L = 0.13 um, 2.7 at 0.15, 4.3 at 0.18, 9.9 at 0.3 (reverse
short-channel effect of the halo implants). What would reach 10 nA (not done): iso's input gates on VDDP (a pin
then meets only gate oxide of a VDDP device, no junction; forced low by NCW while VDDP ramps), about -6 nA; the
read/write decision and one-shots on VDDP with ENR-gated level outputs, as docs/notes/svlctl-hold-leakage.md says.

Checks after the change (schematic, 2026-12-24): `signoff sim signoff/sram16x16.toml svlctl_modes --corner X`:
t_rdy_ns / t_rdy8_ns = 2.06 / 2.12 (ss), 1.18 / 1.24 (tt), 0.95 / 0.89 (ff), 1.41 / 1.56 (sf), 1.09 / 1.10 (fs);
rdy_in_hold 0.7-1.2 mV at all five (row rdy_quiet met); svlctl's own hold current in that bench at ff 13.0 / 11.6 nA
(was 15.6 / 14.2). `... access --corner ss`: t_access 5.873 ns (was 5.996). `... wake --corner fs`: wake_wl 9.2 mV,
rdy_wake_max 1.9 mV. `... rowdec_tb --corner ss`: rowdec_errors 0. `... wsvl_hold --corner ff` (its NDB now falls at
the hold entry, as svlctl's): i_wsvl_hold_na 14.54 (was 14.43), V_W 0.02 mV in hold (was 18 mV). `... vw_level
--corner ss,fs`: unchanged (its pulses are the bench's). Not run: the whole-macro hold, checkerboard and
write_after_read benches. The first 300 ns of the hold bench's deck at ff (its run folder cut short, ngspice alone)
took 97 s against 84 s with the previous svlctl and wsvl.
