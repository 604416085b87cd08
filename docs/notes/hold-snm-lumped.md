# hold_snm: 30 CPU-minutes a corner with the whole array as the SVLs' load

Run: `signoff sim signoff/sram16x16.toml hold_snm --corner ss --samples 30` with the first bench (spice/array.spice:
272 bitcell and rcell instances, msvl, lsvl, and the cell under test on VM and VS): about 1 CPU-minute a sample,
30 a corner, against a CI of about 200 CPU-minutes for everything.

- Cause: each of the some 70 points of the .dc sweep re-solves 1700 PSP devices whose state does not change.
- Fix: the 256 data cells are two groups of kit MOS with m = 128 (one group storing 1, one storing 0, both on one
  bitline pair, as each real bitline has 8 cells of each state), the replica column is 4 + 12 cells' devices with
  m = 4 and m = 12 and its dummy load on RBL as in array.spice; msvl and lsvl are the real subcircuits with their
  own mismatch. In hold every cell is the same six devices at the same node voltages, so m = 128 carries 128 cells'
  current; the kit averages its mismatch over m (sigma / sqrt(m W L)).
- Check, nominal, the same msvl and lsvl (scratch ngspice -b, schematic netlists, first bench against the new one):

| corner        | V_M full array | V_M lumped | V_S full array | V_S lumped |
|---------------|----------------|------------|----------------|------------|
| ss -20 C 1.08 | 0.45830 V      | 0.46037 V  | 43.6 uV        | 41.7 uV    |
| ff 85 C 1.32  | 0.67203 V      | 0.67202 V  | 0.124897 V     | 0.124896 V |

- Second failure found on the way: at ff, with the lumped load and the cell under test on VM and VS themselves, its
  curves jumped (curve A not single-valued, meas.butterfly refused it): near its metastable point the open-loop
  cell draws uA of crowbar current, which pulls V_M down and V_S up through the SVLs (the array leaks 50 nA). The
  full-array bench has the same loading (its ff curves parsed, at 197.6 mV against 215.2 mV at fixed supplies). A holding cell never draws
  it; a static noise margin is taken at fixed supplies. Fix: the cell under test sits on VMT and VST, set to V_M and
  V_S of the operating point (alter) before the sweep; it still shares the bitline pair with the array.
- Not modelled by the lumped load: the sum of 128 lognormal leakages lies some 10-40 % above 128 nominal ones
  (exp(sigma^2 / 2) in units of n vT); V_M and V_S move with its logarithm, under 10 mV (n vT ln 1.4).

Result with this bench (schematic, msvl and lsvl as committed, trim 8):
`signoff sim signoff/sram16x16.toml hold_snm --corner ss --samples 30 -j 1`: snm mean - 3 sigma 106.8 mV (limit 40),
samples 121-182 mV, V_M 0.429-0.515 V; 16 CPU-seconds for the 30 samples (first bench: 99.0 mV, about 30 CPU-minutes).
`... --corner ff --samples 30 -j 1`: 167.4 mV, samples 182-230 mV, V_M - V_S 0.514-0.588 V; 16 CPU-seconds.
Nominal butterfly (scratch): ss 159.1 mV full array, 161.6 mV lumped; ff 197.6 mV full array (the cell under test
on VM and VS, with the jumps above), 215.2 mV lumped at fixed supplies.
