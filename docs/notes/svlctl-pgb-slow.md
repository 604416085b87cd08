# svlctl: PGB edge too slow at ss for the wake cycle

Seen (first cut): `signoff sim build/dev/h3.toml svlctl_modes --corner ss`: 6 ns after the wake edge PGB was still
at 0.38 V into a 150 fF bench load; the PGB driver was 0.3 um nMOS x2 / 0.3 um pMOS, sized for hold leakage only.

Fix: PGB pull-down 2.0 um x2 (off in hold: 0.89 nA at ff/85C/1.32V in the breakdown), pull-up 1.0 um (on in hold,
no VDS), and the dff output that drives ENR 1.0 um nMOS x2 / 0.6 um pMOS x2. The bench now loads PGB with the pgate
header itself (xpg; its supply kept apart from svlctl's) and VDDP with 12 kohm (the periphery's ~0.1 mA).
Result: PGB 90 % -> 10 % = 0.48 ns (ss), 0.35 (tt), 0.28 (ff); CLK -> PGB 50 % = 1.73 ns (ss), 1.08 (tt), 0.79 (ff).

Still open: VDDP itself. In svlctl_modes VDDP does not start the wake from 0 V (it is 0.88 V at ss at the first wake
edge: the decoupling charges during the supply ramp and 12 kohm x ~7 pF is ~86 ns), so its t_vddp90_ns (7.7 ns at
ss) is not a wake time from a discharged VDDP. From 0 V, pgate_tb (pgate unchanged in this round, figures from its last run; PGB from a kit buffer with a similar 0.3-0.5 ns
edge) gives t_wake_ns = 15.2 at ss, 11.5 at tt, 8.0 at ff: VDDP reaches 90 % before the next edge of a 20 ns cycle
at ss, but only ~3 ns before it. The limit is the header's ~0.54 kohm (two 10 um pMOS in series at ss) against the
~7 pF of VDDP decoupling, not PGB; a wider header costs off leakage (9.8 nA of the 15 nA line at ff already).
