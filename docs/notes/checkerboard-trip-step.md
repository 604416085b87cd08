# Checkerboard at ss: 'timestep too small' at the replica's trip (ctl's armd node)

## Seen

`signoff sim signoff/sram16x16.toml checkerboard --corner ss -j 1` (benches/checkerboard.sp, 14 ns clock, the drawn
array extracted, reltol 3e-4, gear, KLU, tstep 200 ps) stopped at 389.04 ns, 3.04 ns after the CLK rise at 386.0 ns
(a read of row 1), at a step of 2.5e-22 s, 'trouble with node xb_clk.net1' (the bench's CLK buffer: the first node in
order once every node fails). Variants of the bench (cshunt, gmin, abstol, vntol, a stronger CLK driver, an RC
before the CLK buffer) stopped 2.9-3.2 ns after another CLK rise: where RBL trips at ss (the access bench: RBL trip
2.95 ns, SAE 3.73 ns after CLK).

## Located

A copy of the run folder with `.save all`, saving from 384 ns (`tran 200p 1030n 384n uic`, then `write` of the
aborted run; ngspice alone, one thread, /tmp/num/dbg), stopped at the same 389.038 ns:

- From 387.64 ns on every step sat at the 200 ps cap while WL1 rose to 0.71 V and RBL fell linearly, 0.12 V a step
  (1.05 to 0.41 V): a straight ramp gives the error control nothing to cut the step on.
- In the last accepted step (388.84 to 389.04 ns) RBL passed the trip inverter (0.51 to 0.41 V) and rblb rose 0.07
  to 0.45 V. The nodes that moved faster than in the step before were all ctl's trip group: rblb, s0 and armd
  (the ARM latch's input, NOR2 of rblb and rdn).
- armd rose from 1.057 V (VDDP) to 1.095 V, above VDD (1.080 V), and armd_p01 (its pMOS stack node) to 1.067 V:
  armd had only the drains of its NOR and of the closed ARM latch's input gate (about 1 fF), and as rblb rose its
  pMOS turned off before its 0.15 um nMOS turned on, so for that moment armd floated and rblb's edge lifted it
  through the gate-drain capacitance; from there its nMOS pulls it to ground, a near-empty node switching within
  the next step. The same node was kicked 20 mV above VDDP at the CLK edge (386.86 ns, through the latch's gate).
  s0 was lifted too (1.060 to 1.080 V) but carries about 12 fF of real load.
- SAE, QEN, WLEN had not moved: the failing step is the trip itself, not the sense amplifiers.

armd has no job in the high phase: the ARM latch closed at the edge, so armd's fall at the trip is wasted motion
on a node with no capacitance. The failing steps themselves were not recorded (ngspice keeps only accepted points),
so this is the node the last accepted points point to, not a proof that it alone failed Newton.

## Fix (circuit)

scripts/sch/ctl.py: armd carries an nMOS gate load of 1.0 x 0.5 um (about 4 fF), the same load as the EN delay
stages. It is off the read path: armd is not in the chain RBL - rblb - s0 - SAE (rblb's load is unchanged), and it
only has to rise through the precharge in the low phase (two 0.3 um pMOS in series into 5 fF, well under 0.2 ns
of a 7 ns low phase).

## Shown

Runs of this tree (the drawn array extracted, capacitance only) on 2026-12-25, `signoff sim signoff/sram16x16.toml
BENCH --corner C -j 1 --out /tmp/num/runs/RUN`, two at a time on the shared 8-core machine:

| bench, corner | run | result |
|---------------|-----|--------|
| checkerboard ss, old ctl | (the stop above) | stopped at 389.04 ns |
| checkerboard ss, armd loaded | cb_ss_a | ran through: 512 of 512; slowest read 3.780 ns |
| checkerboard tt, armd loaded | cb_tt_a | 512 of 512; slowest read 1.505 ns |
| access ss, old ctl (acc_ss_a's deck with the armd load deleted, ngspice alone) | acc_ss_base | t_access 4.064 ns, the same read; stages 0.755, 1.359, 2.838, 3.466, 4.064 ns |
| access ss, armd loaded | acc_ss_a | t_access 4.059 ns (the first read after the hold; stages from CLK: WLEN 0.755, WL 50 % 1.359, RBL trip 2.836, SAE 3.460, Q 4.059 ns); right after writes at t_CKL 3.939 and 3.865 ns; back to back 3.589-3.592 ns; trip to SAE 0.60-0.66 ns in every read |

The load costs the read nothing (4.059 against 4.064 ns on the same deck). Not run: ff, sf, fs. A run that passes one stop only shows that this stop is gone: such stops are chaotic (docs/notes/reltol-latch-flip.md),
so the deck is run at each corner before it is trusted.
