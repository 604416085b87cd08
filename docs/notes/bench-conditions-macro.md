# Block benches at the macro's levels (review F13): what each bench took, what the macro sees, the choices

Tree of commit 7e18d84 (extracted array, periphery schematic, code 8). The macro's figures come from two runs of
that tree: `signoff sim signoff/sram16x16.toml svl_levels --corner C -j 1` and `signoff sim
signoff/sram16x16.toml access --corner C -j 1`, C = tt, ss, ff, sf, fs (the access bench's waveform read for V_W,
V_M, V_S, WLEN and WL0/WL15 at each CLK rise). The bench runs: `signoff sim signoff/sram16x16.toml BENCH --corner
tt,ss,ff,sf,fs -j 1` (read_margin and write_margin with `--samples 30 --at vdd=1.08,1.32`), one ngspice at a time.

## What the macro sees (code 8)

| corner | V_W static read level (svl_levels vw_r_trim) | highest V_W at a read's CLK rise (access) | lowest V_W at a read's CLK rise, after a write at t_CKL (svl_levels vw_next; access) | V_M at WL0's 50 % in the write (vm_at_wl) / static write level (vm_w_trim) | V_W gap to VDD at WRDY | V_S while a read's WL is high (access) |
|----|----|----|----|----|----|----|
| ss | 0.7410 V | 0.7494 (read after a write) | 0.7233; 0.7274 | 0.6190 / 0.6028 | 6.9 mV | 3.3 mV |
| tt | 0.9228 | 0.9240 | 0.8900; 0.8971 | 0.7576 / 0.7699 | 17.6 | 11.6 |
| ff | 1.1179 | 1.1192 | 1.0801; 1.0836 | 0.9204 / 0.9495 | 22.8 | 23.9 |
| sf | 0.7606 | 0.7887 (read after a write) | 0.7707; 0.7600 | 0.6215 / 0.6231 | 11.4 | 5.3 |
| fs | 1.0994 | 1.1012 | 1.0541; 1.0566 | 0.9058 / 0.9298 | 21.1 | 20.9 |

At the cold corners the NDW pulse (nSwd 4 um) leaves V_W above its level after a write and the bias brings it down
slowly: a read right after a write sees the highest V_W there (sf +28.1 mV, ss +8.4 mV over the static level). At
the other corners the pulse undershoots and a read after a write sees the lowest V_W (up to 45 mV under).
WLEN 50 % to WL 50 % (of the level the line reaches) at ss: 0.357-0.389 ns in the reads after a write, after 0.5 us
in read and back to back (V_W 0.729-0.749 V at WLEN), 0.580 ns in the first read after the 3 ms hold (V_W 0.645 V
at WLEN: see below). WLEN's 20-80 % rise at ss: 230-254 ps in the macro.

## Choices

A deck cannot tell ss from sf or ff from fs (same supply and temperature), so one offset serves every corner; each
is the macro's largest figure, rounded up, on the harsh side.

- write_margin: V_M = the M-SVL's static write level with the array's leakage (256 cells as kit MOS with m = 256,
  as svl_levels) + 20 mV (ss: V_M at the word line's rise 16.3 mV over the level); the word line on V_W - 25 mV (the
  largest V_W gap at WRDY, ff 22.8 mV). V_S = 0 (a higher V_S eases a write).
- read_margin: V_W = the W-SVL's static read level + 30 mV (sf, +28.1 mV); V_S from the real L-SVL carrying the read
  current of the whole row with bitlines at VDD; V_M = VDD through pSm.
- rowdec_tb: V_W from the real W-SVL (C_W and bias: a word line's charge makes it droop) - 20 mV (ss, the row's
  corner: -17.7 mV after a write); WLEN from ctl's own read stage with CLKI from the isolation gate's output stage,
  ctl's gates and WLEN's wire; each WL and RWL with its stub from spice/wireload.spice as well as its drawn load.
- Block benches: the wire capacitance of spice/wireload.spice on WLEN, WRDY, WER, ENR, CM, PDM, WSK, PCW, NCW, NDW,
  NDB, NCWB, PGB, CLK, AR and VW where a bench drives or receives them (svlctl_modes, ctl_seq, wake), beside the
  gate estimates, which now cover at least the built blocks' gate area at 10 fF/um2 (PCW, NCW, NDB and ENR were
  under it). hold_snm is an operating point: capacitance does not enter it.

## Failures on the way

1. read_margin with the reading row as 19 bitcells and rcells (devices with state): 2 of 60 samples at ss stopped
   with 'timestep too small' at V_M in the uic supply ramp at the default tolerance, 5 of 60 at gear and reltol
   1e-4, 10 of 60 with the ramp typed in 2 ns pieces as well; tmax 1 ns ran the failing samples at three times the
   time. Cause: the 19 cells take their states in the ramp as V_M passes their trip points, each flip a fast event on
   V_M. Fix: the row as stateless read-current paths (each cell's access device and low-side pull-down in series,
   pull-down gate at V_M, each device with its own mismatch): 60 of 60 at ss, 300 of 300 over the corners, at the
   deck's old tolerance and step.
2. rowdec_tb with V_W 50 mV under the W-SVL's level (fs's -45.3 mV, rounded up, at every corner): at ss V_W
   0.692 V and WLEN to WL 50 % 0.586 ns (RWL; WL0 0.493), over the row's 0.5 ns; no read at ss sees that V_W except
   the first after a wake. The row is at ss, so the offset is ss's (-20 mV); the bench's delay at ff and fs is then
   kinder by up to 25 mV of V_W, where no row reads it.
3. rowdec_tb with the real W-SVL: a word line every 4 ns (2 ns high) takes V_W 20 mV down over the 16 cycles at ss
   (the bias restores it over tens of ns); cycles 5-15 were 0.04-0.06 ns slower than cycle 0 for that alone. The
   macro's reads come at most every 14 ns in the access bench with V_W within 2 mV of its level; only cycle 0 is
   timed now (t_wl50_c15_ns prints cycle 15 for information).

4. svlctl_modes with the wire added on top of the earlier gate estimates (PDM 40 + 12.6 fF, CM 52.6, WSK 112.6,
   ...): PDM never fell to VDD/2 at any of the five corners (pdm_w_s, pdm_w9_s found nothing), so svlctl's PDM pulse
   has little room against its load (the same loss seen in docs/notes/svl-band-power-extracted.md with readd's MIM
   at 3.2 um). The built load is less: pSmd's 1.56 um2 of gate (about 16 fF) and 12.6 fF of wire, 28 fF; each net
   now takes the larger of the earlier estimate and the built gates at 10 fF/um2 plus its wire (PDM stays 40 fF):
   wrdy_quiet 4.4-6.8 mV over the five corners.
5. wake with the wire loads: the ss run stopped in the supply ramp (90.2 ns, 'timestep too small' at
   xsvl.xenr.ckb). cshunt 1e-17 F ran it (wl_wake_max_v 1.92 mV; tmax 0.25 ns also did, 1.97 mV, 45 % more time);
   tt with and without cshunt: wl_wake_max_v 1.961 and 1.873 mV, rwl_wake_max_v 1.416 and 1.414 mV.

## Finding: svl_levels' static write level at ff and fs

write_margin's M-SVL, the same leaf with the same lumped write leakage as svl_levels' static copy, settled for 1 us
(`signoff sim signoff/sram16x16.toml write_margin --corner ss,ff,fs --samples 0 -j 1`, vm_svl_write): ss 0.6022 V,
ff 0.9126, fs 0.9065, against svl_levels' vm_w_trim 0.6028, 0.9495 and 0.9298 (read 20 ns after its code steps to
8). At ss they agree within 0.6 mV; at ff and fs svl_levels' reference sits 37 and 23 mV higher. If the 1 us level
is the settled one, V_M at WL0's rise at ff (0.9204 V) is 7.8 mV above its settled level, not 29.2 mV under it, and
vm_band_mv at ff and fs measures against a level that has not settled. Not traced further here; the write bench is
above the macro's V_M at the word line's rise either way (ff 0.9326 against 0.9204 V).

## Finding: the first read after a wake

In the access bench at ss (20 ns wake cycle) V_W is 0 until about 12 ns after the wake edge and 0.592 V at the next
CLK rise (0.645 V at WLEN's 50 %, settled read level 0.741 V): WLEN to WL 50 % takes 0.580 ns there, over the 0.5 ns
line of the row decoder's budget, and t_access of that read was the slowest in the integration run (4.064 ns, docs/notes/revision2-integration.md). V_W
comes up from 0 through the followers alone in the wake (R6's case); the datasheet's minimum wake cycle must cover
V_W reaching its read level, or the wake must lift V_W through pSw. Not a bench's to fix (signoff/pending,
timing-table).
