#!/usr/bin/env python3
"""Types out cells/pgate.sch: the periphery power gate (header VDD -> VDDP, two pMOS in series) and VDDP decoupling."""
from schgen import Sch

if __name__ == "__main__":
    s = Sch([('PGB', 'ipin'), ('VDDP', 'iopin'), ('VDD', 'iopin'), ('VSS', 'iopin')])
    s.text('pgate: periphery header VDD -> VDDP, two pMOS in series (gate PGB, off in hold), and VDDP decoupling.')
    s.text('Width from the hold-leakage line (15 nA at ff/85C/1.32V): two 10 um pMOS in series leak 9.8 nA there (kit models, transient).')
    s.text('The header carries the periphery average (~0.1 mA, ~30 mV); the current peaks (2-5 mA for ~0.2-0.5 ns, e.g. 0.4 pC to')
    s.text('restore 16 bitlines after a write) come from the decoupling. It is thin-oxide nMOS gate capacitance: about 9 fF/um2 (estimate) against')
    s.text('1.5 fF/um2 for cap_cmim, and it is on VDDP, which is off in hold, so its gate leakage costs nothing in hold.')
    s.pmos('mid', 'PGB', 'VDD', 10, ng=4, why='header, upper: 10/0.13 ng=4; the stack of two sets the off leakage (9.8 nA at ff/85C)')
    s.pmos('VDDP', 'PGB', 'mid', 10, ng=4, why='header, lower: 10/0.13 ng=4; on: the pair is ~0.4 kohm at tt, ~0.54 kohm at ss (pgate_tb: 41 / 54 mV at 0.1 mA)')
    for k in range(4):
        # nMOS capacitor: gate on VDDP, drain, source and body on VSS
        s.nmos('VSS', 'VDDP', 'VSS', 100, l=2, ng=20, b='VSS',
               why='VDDP decoupling: nMOS gate 100/2 ng=20 (~1.8 pF, estimated from ~9 fF/um2); L 2 um keeps the channel resistance low')
    s.write('cells/pgate.sch', cols=6)
