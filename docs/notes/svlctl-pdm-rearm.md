# svlctl: the PDM one-shot did not re-arm between back-to-back writes

## Seen

A whole-macro transient (array extracted, periphery schematic with spice/wireload.spice, TRIM 8, the 12 ns clock:
CLK high 7 ns, low 5 ns; a deck outside the repository) writing rows 0, 15 and 1 back to back after a read: V_M at
WLEN's 50 % rise was at its write level in the first write only. In the second and third it was 1.014 and 1.015 V at
ss (write level 0.603 V), 1.063 and 1.065 V at tt (0.770 V), 1.076 V at fs (0.930 V); ff was met. Every bit was
still written and read right: a write that follows a write ran without the write assist, at nearly the full cell
supply. The checkerboard's first 16 writes are such a burst; it counts only bits.

The project's SVL bench did not see it: it made one write after 40 ns in read. With a second write at t_CKL = 5 ns
after the first (benches/svl_levels.sp now, own row vm_write_band_b2b), on the circuit before the fix (`signoff sim
signoff/sram16x16.toml svl_levels --corner tt,ss,ff,sf,fs`, code 8):

| corner | first write (mV) | second write (mV) | readd at the second CLK rise | PDM's least level in the second write |
|--------|------------------|-------------------|------------------------------|---------------------------------------|
| tt | 12.4 | 1.7 | 0.87 V | 0.02 V |
| ss | 16.2 | 424.9 | 0.46 V | 1.07 V (no pulse) |
| ff | 29.0 | 28.7 | | |
| sf | 1.6 | 218.4 | 0.76 V | 0.30 V |
| fs | 23.8 | 20.4 | | |

(readd and PDM from the same deck at tt, ss and sf.) The bench's svlctl drives the array's PDM without the
periphery's wire on CM, PDM and WSK; with spice/wireload.spice added (a trial) tt fails too, 303.2 mV (readd 0.84 V,
PDM 0.60 V), as in the macro. At the crossings (a scratch configuration with those corners, the same deck): 361.9 mV
at ss/1.08 V/85 C, 341.4 at sf/1.08 V/85 C, 354.8 at fs/1.08 V/-20 C, 428.8 at ss MOS with bcs resistors and MIM.

## Cause

PDM = not(CM and readd), where readd is CM inverted and delayed (cmb, cmd, then readd on a 4.5 x 4.5 um MIM). After a
write CM falls at CLKd's fall; readd must then wait for cmb and cmd to turn and recharge its MIM through two
0.15/0.3 um pMOS in series. Within the 5 ns low phase it reached 0.46 V at ss and 0.76 V at sf, so at the next CM
rise PDM did not fall (ss) or fell only to 0.30 V (sf; 0.60 V at tt with the wire loads), pSmd never discharged
V_M, and the write sink alone pulled it down, far too slowly for the word line.

## Fix

A second pull-up on readd, two 0.15/0.13 um pMOS in series gated by CM itself (cells/svlctl.sch from
scripts/sch/svlctl.py, readdcw/readdcl): it starts recharging readd at the CM fall, without waiting for cmb and cmd,
and it turns off at the next CM rise before cmd rises, so it does not fight the pull-down that ends the pulse. Same
bench after the fix: the second write 12.2 mV tt, 16.8 ss, 29.7 ff, 1.9 sf, 24.6 fs; readd at the second CLK rise
1.06 V at ss, 1.20 V at tt, 1.08 V at sf (PDM down to -0.04 V in both writes); the first write 12.0, 15.9, 29.2,
2.0, 24.1 mV (CI run [O] of the README gave the same figures). Crossings: 8.7, 21.2, 1.4 and 20.1 mV (the last at
reltol 2e-4: at 3e-4 that run stopped with 'timestep too small' in the supply ramp, 48.3 ns, at the
bench's CLK buffer).

The whole macro: the checkerboard bench (a scratch copy that also saves WLEN and WE; V_M read at WLEN's 50 % rise in
each of its 32 writes: 16 back to back, then 16 each after a read; 2026-12-26) against the same write levels: before
the fix, at tt and ss, the burst's first write -8.5 / +19.8 mV, its other 15 +288 / +410 mV, the writes after a read
within 10.4 / 18.8 mV; after it the largest difference in the 32 writes is 10.7 mV tt, 21.9 ss, 25.2 ff, 11.0 sf,
21.1 fs, with 512 bits right at each corner.

## Tries on the way (same bench, code 8)

1. The readd pull-up widened to 1.0/0.3 um x2 (the stack that was too slow): the second write re-armed (15.0 tt,
   15.4 ss), but the extra gate on cmd lengthened every PDM pulse, and ff's first write went from 29.0 to 31.5 mV
   (second 32.0): vm_write_band missed at ff. Left out.
2. The same stack at 0.45/0.13 um x2 (a stronger pull-up at the same gate area): ff 29.95 first, 30.2 second: the
   stronger pull-up fights the pull-down longer as cmd rises. Left out.
3. A stack on CM at 0.6/0.3 and at 0.3/0.3 um x2: ff 30.6 / 31.9 and 30.0 / 31.4 mV (the gate load on CM). Left out.
4. The stack on CM at 0.15/0.13 um x2 (kept): a quarter of 0.3/0.3's gate area; ff 29.2 / 29.7 mV.

The figure at ff is thin: the same old circuit at reltol 2e-4 gives 28.4 mV against 29.0 at 3e-4, and review B3
holds that the operating-point level it is taken against sits above the transient-settled one at ff.

## Found on the way

- With the periphery's wire loads (spice/wireload.spice) added to svl_levels, the first write's band on the old
  circuit is 31.2 mV at ss and 30.3 at ff (9.3 at tt): the bench without them is kinder than the macro for the PDM
  pulse (review B2). Not adopted here (in the whole-macro runs above the first write's V_M was within 24 mV of its
  level at ss); listed in signoff/pending, bench-conditions.
- V_W's band at the ss/1.08 V/85 C crossing: 67.6 mV before the fix, 66.1 after, against 50 (signoff/pending,
  crossing-vw-band).

## Numerics of the access and retention benches

With the re-arm the ss access bench stopped with 'timestep too small' at 3.00084 ms (the bench's CLK buffer, in the
read after the real hold; tmax 20 us, trtol 6, reltol 3e-4), as did `make codes`' ss run at code 8. Copies of that
deck ran through with tmax 10 us (t_access 4.0783 ns), trtol 5 (4.0706), trtol 4 (4.0696) or reltol 2e-4 (4.0686),
against 4.077 ns in CI run [N] before the change; tmax 10 us took the least time and the access benches now take it
(scripts/gen_benches.py, TMAX_ACCESS; the timing bench keeps 20 us). At tt, ff, sf and fs t_access is the same to
0.1 ps at 10 and 20 us (1.5222, 0.9543, 2.3181, 1.2634 ns), and access_weak's split the same to 1 uV (139.488 mV ss,
161.163 sf).

In CI run [O] (the README's) the stretch row retention_0v8 had no figure at sf: the retention deck stopped in the
supply ramp (37.3 ns, 'timestep too small' at the bench's CLK buffer). Copies of the sf deck ran through at trtol 5,
6 and 8 and at reltol 2e-4 (256 bits each); trtol 6 and 8 then ran tt, ss, ff and fs too (256 bits). The retention
bench takes trtol 6 (scripts/gen_benches.py, TRTOL_RETENTION).

## Cost

hold_leakage at ff 355.1 -> 355.9 pA a bit (CI runs [N] and [O]). svlctl's hold current at ff, 85 C, 1.32 V
(svlctl_modes): 12.86 -> 13.07 nA with CLK low, 12.45 -> 12.66 nA with CLK high. The PDM pulse in svlctl_modes
(40 fF) 0.631 -> 0.637 ns tt, 1.246 -> 1.278 ss, 0.435 -> 0.450 ff, 0.581 -> 0.623 sf, 0.700 -> 0.715 fs: not
shorter anywhere (review B2). wrdy_quiet unchanged (6.84 mV at ff).
