# L-SVL: a diode clamp alone leaves too little cell supply at tt and ss

Run: scratch operating points of the array in hold (as in lsvl-sink-gate-leakage.md), the L-SVL being the nSs
footer (20/0.13 um, off) and one diode-connected 0.2/0.13 um sg13_lv_nmos, nominal devices.

| corner, VDD      | V_M (V) | V_S (V) | V_M - V_S (V) | array + SVLs from VDD |
|------------------|---------|---------|---------------|-----------------------|
| ff 85 C, 1.32    | 0.714   | 0.210   | 0.504         | 39.9 nA               |
| fs 85 C, 1.32    | 0.679   | 0.189   | 0.490         | 12.0 nA               |
| tt 25 C, 1.20    | 0.518   | 0.259   | 0.259         | 2.0 nA                |
| tt 25 C, 1.08    | 0.453   | 0.238   | 0.215         | 1.2 nA                |
| ss -20 C, 1.08   | 0.499   | 0.213   | 0.286         | 8 pA                  |
| sf -20 C, 1.08   | 0.712   | 0.248   | 0.465         | 68 pA                 |

- The diode is the cells' own pull-down device, so its current tracks theirs over process and temperature and V_S
  stays at 0.19-0.26 V everywhere (it does not climb at cold). What fails is V_M: the M-SVL's hold leg (two diodes in
  series from VDD) gives 0.45-0.52 V at tt and ss, where the leakage is pA to nA, so V_M - V_S falls to 0.22-0.29 V
  against the 0.4 V line; at tt/1.08 V the operating point put a checkerboard cell at its metastable point.
- Fix: a resistive sink beside the diode (lsvl-sink-gate-leakage.md): V_S = I_leak x R is under 10 mV where the
  leakage is small (tt, ss) and the diode still bounds it where it is large. Same runs with the rhigh sink:

| corner, VDD      | V_M (V) | V_S (V) | V_M - V_S (V) | array + SVLs from VDD |
|------------------|---------|---------|---------------|-----------------------|
| ff 85 C, 1.32    | 0.672   | 0.125   | 0.547         | 53.6 nA               |
| ff 85 C, 1.08    | 0.483   | 0.112   | 0.371         | 48.1 nA               |
| tt 25 C, 1.20    | 0.579   | 0.004   | 0.574         | 0.88 nA               |
| tt 25 C, 1.08    | 0.486   | 0.004   | 0.482         | 0.79 nA               |
| ss -20 C, 1.08   | 0.459   | 0.00004 | 0.458         | 11 pA                 |
| ss -20 C, 1.32   | 0.624   | 0.00008 | 0.623         | 23 pA                 |

- Open: ff at 1.08 V stays at 0.371 V, short of 0.4 V, and ss at 1.08 V is 0.402-0.489 V across 30 mismatch samples
  (`signoff sim signoff/sram16x16.toml hold_snm --corner ss --samples 30`, sigma 21 mV): the M-SVL's hold level is
  the low side at both. The hold SNM there: mean - 3 sigma 99.0 mV (at least 40), samples 97-172 mV.
- A larger R would raise V_S at ff and lower the first further; V_S at ff (0.11-0.13 V) is below the 0.15-0.3 V window, where it costs leakage (53.6 against 39.9 nA).
