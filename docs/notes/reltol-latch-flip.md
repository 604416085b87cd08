# Tolerances of the whole-macro transients: a latch flipped at 1e-3; 3e-4 for counts and levels, 1e-4 for times

Runs: copies of signoff's run folders (`signoff sim signoff/sram16x16.toml BENCH --corner C`, stopped once the deck
was written), each run by ngspice alone on one thread with only the option line (or the one setting named) changed;
8 to 12 runs at once on the 8-core machine, so the times are user CPU seconds of a loaded machine. Schematic,
estimated wire loads, trim code 8. All on 2026-12-25 unless a line says otherwise.

## The flip at ngspice's default tolerance (review F16)

Seen in the CPU-time measurement behind review F16 (the landed tree at 2f8e78c; not rerun here): at reltol 1e-3
(gear, KLU) the tt checkerboard returned 496 of 512. Row 11, written right at 675.8 ns, flipped all 16 of its cells
inside one 155 ps step (927.946 to 928.101 ns) during the read of word 9, with WL11 at -6 mV, V_M at 1.20 V and V_S
at 17 mV; V_M then dipped 55 mV and the read of word 9 reversed its bitline pair. At 3e-4 and 1e-4 the same deck
gave 512. No physical path flips an unselected row at full cell supply in 155 ps: it is an integration error of a
large step at a loose tolerance, not a design fault.

Fix: every whole-macro bench at reltol 3e-4 or tighter, never the default, with the reason beside the option
(scripts/gen_benches.py, RELTOL_COUNT and RELTOL_TIME, typed into each deck's header):
- 3e-4 where the figures are counts or levels: checkerboard (bits; its slowest read is an own row, see below),
  access_weak (a bitline split), hold (a current, levels, bits), power (an average power), retention (bits);
- 1e-4 where a time is the figure: access (t_access).

## Shown equal: 3e-4 against 1e-4, same deck

| bench, corner | 1e-4 | 3e-4 | CPU s, 1e-4 / 3e-4 |
|---------------|------|------|--------------------|
| checkerboard tt (kit flip-flop loads) | 512 bits, slowest read 2.8262 ns | 512, 2.8094 ns | 2,191 (wall) / 1,453 |
| checkerboard tt, 3e-4 with trtol 12 | | 512, 2.8216 ns | 1,246 |
| checkerboard ss (kit flip-flop loads) | 512, 6.2261 ns | stopped at 440.4 ns ('timestep too small') | 2,263 (wall) / 539 |
| checkerboard ss, 3e-4 with trtol 12 (buffer loads) | | 512, 6.2041 ns | 1,112 |
| access_weak ss (before the reads were trimmed) | split 100.376 mV | 101.025 mV | 482 / 356 |
| access_weak sf (the same) | 134.976 mV | 135.812 mV | 462 / 348 |
| hold ff | 395.513 pA a bit, 256 retained | 395.513 pA, 256 | 665 / 518 |
| power tt | 110.313 uW | 110.367 uW | 602 / 457 |
| retention tt | 256 | 256 | 86 / 83 |
| retention ss | stopped at 46.4 ns ('timestep too small') | 256 | 43 / 86 |

Counts are the same wherever both ran; levels within 0.8 mV, currents and powers within 0.05 %. The hold bench's
tmax (20 ns in place of 5 ns through its 12 us of hold, at 3e-4): 395.513 pA a bit, settle 0.01182 % against
0.01190 %, 256 retained, 425 against 518 CPU-s.

The committed checkerboard (3e-4, trtol 12, buffer loads, a 20 ns wake cycle) in CI run [J] of the README (the
whole CI on 8 cores): 512 at tt, ss, ff, sf and fs in 1,041 to 1,118 s each; its slowest read 2.8255 ns at tt and
6.2041 ns at ss, against 2.8262 and 6.2261 ns at reltol 1e-4 (trtol 7, flip-flop loads) above: 0.7 and 22 ps
earlier. That row (slowest_read) is printed and held to 6.0 ns; t_access itself is the access bench's, at 1e-4.

## 'Timestep too small' is not a tolerance matter

Both tolerances stopped somewhere: the ss checkerboard at 3e-4 (440.4 ns, 4.3 ns after a read's clock edge, about when the
replica trips and SAE rises at ss; not located further) and the ss retention bench at 1e-4 (46.4 ns, in the supply ramp), each 'trouble with node
xb_clk.net1' (the bench's CLK buffer: only the first node in order once every node fails). In the retention case
(all nodes saved, same stop): the last accepted step was 216 ps, with svlctl's ENR register resolving from near
its metastable point (s 0.55 V, sb 0.39 V, 0.1 V/ns); the next step failed Newton and every step cut from it
(to 6e-21 s) failed too, with itl4 at 30 or 100 alike. A slow latch does not need that: the stop depends on the
exact sequence of steps. The same deck ran with rshunt 1e14, with cshunt 1e-18 F, with maxord 1, without KLU and at
3e-4, and stopped with rshunt 1e12 and with trtol 12. Without KLU is no cure either: a checkerboard at ss (3e-4,
trtol 12, a 1 ns tmax after the wake) stopped at 776.1 ns with Sparse 1.3 and at 412.2 ns with KLU. Trap at 3e-4 and
trtol 12 stopped the checkerboard at sf (612.8 ns). So each deck is run at every corner before it is committed
(every deck of CI run [J] ran through at every corner); ngspice is deterministic, so CI repeats what was run. The
next change to any circuit may move a stop into some corner: the first thing to try is another tolerance or trtol
on that bench alone, shown equal as above.

## CI time

See the README (run [J]) for the whole CI on 8 and 2 cores. What was changed for CPU time (review F10), each with
no change to any circuit:
- inputs change at the CLK fall before their edge (half a period of setup), so the fall's burst of short steps and
  the inputs' make one: the tt checkerboard at 3e-4 took 1,453 CPU-s against 2,106 with inputs 5 ns before the
  edge (the latter from the F16 measurement);
- trtol 12 on the checkerboard (1,246 against 1,453 CPU-s at tt);
- Q loaded by a kit buffer's input in place of a kit flip-flop (heavier: 2.26 against 1.42 fF; 4 devices a bit
  instead of 32): 1,322 against 1,453 CPU-s at tt, the slowest read 3.4 ps later;
- the wake bench from `uic` with its seeds in place of an operating point: 12.434 against 12.429 mV at ss in 61
  CPU-s against 711 s (the latter wall time on a loaded machine); 10.695 against 10.696 mV at tt;
- reltol 3e-4 on the count and level benches (table above);
- the access bench's two toggling reads right after the first read after hold dropped (the back-to-back reads
  toggle every Q too), the hold bench's tmax 20 ns.
Tried and not kept: trap at 3e-4 (1,138 CPU-s at tt, 512, slowest read 2.8354 ns; stopped at sf); a 1 ns tmax after
the wake on the checkerboard, with the supply typed in 1 ns pieces through power-up (stopped at 412.2 ns at ss,
'timestep too small').
