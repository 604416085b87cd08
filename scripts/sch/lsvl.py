#!/usr/bin/env python3
"""Types out cells/lsvl.sch: the L-SVL (the cells' ground V_S): the nSs footer and the hold clamp."""
from schgen import Sch, overrides

P = dict(wf="20u", ngf=10, wd="0.2u", ld="0.13u")


if __name__ == "__main__":
    overrides(P)
    s = Sch([("ENR", "ipin"), ("VS", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
            note_at=(60, -20), note_size=0.2)
    s.text("L-SVL: the cells' pull-down sources (VS). Read and write (ENR = 1): the footer nSs ties VS to VSS. "
           "Hold (ENR = 0): footer off; VS rises until the clamp carries the array's leakage: a diode of a cell "
           "pull-down's size and type, so its current tracks the cells' leakage over process and temperature and V_S "
           "sits at 0.18-0.26 V at every corner and supply (no resistor: docs/notes/lsvl-diode-only.md). Wake: ENR rises and the footer returns VS to 0 within "
           "tens of ps.", -600, -520, 0.3)
    wf, ngf = P["wf"], P["ngf"]
    s.nmos("VS", "ENR", "VSS", wf, "0.13u", ngf, b="VSS", name="MSS", at=(0, -300),
           why=f"nSs footer {wf}/0.13u, {ngf} fingers: 34 Ohm at ff, Vgs 1.32 V (op, scratch). A row of 16 cells and the "
               "4 rcells with WL at VDD and every bitline held at VDD (harsher than any read) lifts V_S to 39 mV at ff "
               "(scratch transient): over the 20 mV aim, which needs about twice the width, whose off current would "
               "pull V_S lower in hold at ff, where the hold leakage has no room left (open). Minimum L, as a longer "
               "one leaks more here (reverse short-channel effect); its off current (14 nA at ff, 0.2 V) sinks part of "
               "the array's leakage in hold. Wake: V_S from 0.2 V to under 20 mV 0.8 ns after ENR rises (ff)")
    s.nmos("VS", "VS", "VSS", P["wd"], P["ld"], 1, b="VSS", name="MD", at=(0, 0),
           why=f"diode clamp {P['wd']}/{P['ld']}: the cell pull-down's size and type, so its Vgs at the array's "
               "leakage is about n vT ln(leaking width / its width) and tracks the cells over process and temperature: "
               "V_S 0.22 V at ff/85 C, 0.23 V at ss/-20 C, 0.18 V at tt (operating points, lumped array); the "
               "plan's window is 0.15-0.3 V")
    s.write("cells/lsvl.sch")
