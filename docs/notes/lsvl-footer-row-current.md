# L-SVL: the footer lets V_S rise to 39 mV under a full row at ff

Run: scratch transient (ngspice -b, schematic netlists, nominal devices), ff/85 C/1.32 V: the array (K = 4) with
ENR = 1, CM = 0, V_S starting at 0.2 V with 105 fF of wire on it; ENR rises at 1 ns; at 3 ns WL0 and RWL rise to
VDD with every bitline held at VDD by a source, so 16 cells and 4 rcells sink their full current until the end.

- Wake: V_S falls from 0.2 V to 20 mV 0.8 ns after ENR rises, well inside the one-clock wake cycle.
- Full row: V_S peaks at 39 mV and sits at 34 mV, against the aim of 20 mV. Cause: the footer (20/0.13 um, 34 Ohm)
  carries about 1 mA here. The case is harsher than a read (V_W is some 0.35 V below VDD in read, about 0.65 of the
  current, and the bitlines discharge), but a write holds WL at VDD.
- Not fixed: twice the width meets the aim, but the footer's off current in hold (14 nA at ff and 0.2 V for 20 um)
  sinks charge from VS, which lowers V_S and raises the cells' leakage at ff, where the whole macro's hold figure
  is 398.6 of 400 pA a bit with this footer. Open, with the read's own V_S to be measured on the access bench.
