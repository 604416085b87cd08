#!/usr/bin/env python3
"""Types out cells/lsvl.sch: the L-SVL (the cells' ground V_S): the nSs footer and the hold clamp."""
from schgen import Sch, overrides

P = dict(wf="20u", ngf=10, wr=0.5, lr=170, nr=10, wd="0.2u", ld="0.13u")


if __name__ == "__main__":
    overrides(P)
    s = Sch([("ENR", "ipin"), ("VS", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
            note_at=(60, -20), note_size=0.2)
    s.text("L-SVL: the cells' pull-down sources (VS). Read and write (ENR = 1): the footer nSs ties VS to VSS. "
           "Hold (ENR = 0): footer off; VS rises until the clamp carries the array's leakage: a resistive sink (kit "
           "rhigh poly: V_S = I_leak x R, so V_S rises only where the leakage does) and a diode (a cell "
           "pull-down's size, so its current tracks the cells' leakage over process and temperature) that bounds "
           "V_S where the leakage is largest (ff, 85 C). Wake: ENR rises and the footer returns VS to 0 within "
           "tens of ps.", -600, -520, 0.3)
    wf, ngf = P["wf"], P["ngf"]
    s.nmos("VS", "ENR", "VSS", wf, "0.13u", ngf, b="VSS", name="MSS", at=(0, -300),
           why=f"nSs footer {wf}/0.13u, {ngf} fingers: 34 Ohm at ff, Vgs 1.32 V (op, scratch). A row of 16 cells and the "
               "4 rcells with WL at VDD and every bitline held at VDD (harsher than any read) lifts V_S to 39 mV at ff "
               "(scratch transient): over the 20 mV aim, which needs about twice the width, whose off current would "
               "pull V_S lower in hold at ff, where the hold leakage has no room left (open). Minimum L, as a longer "
               "one leaks more here (reverse short-channel effect); its off current (14 nA at ff, 0.2 V) sinks part of "
               "the array's leakage in hold. Wake: V_S from 0.2 V to under 20 mV 0.8 ns after ENR rises (ff)")
    n, wr, lr = int(P["nr"]), float(P["wr"]), float(P["lr"])
    nodes = ["VS"] + [f"RN{i}" for i in range(1, n)] + ["VSS"]
    for i in range(n):
        # the kit's rhigh symbol: P at (0, -30), M at (0, 30); its parameters ride on the instance's attributes
        s.inst("sg13g2_pr/rhigh.sym", [(0, -30, nodes[i]), (0, 30, nodes[i + 1])],
               f"RH{i + 1} w={wr}e-6 l={lr}e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1",
               at=(600 + 300 * i, -300),
               why=(f"resistive sink: {n} x rhigh {wr}/{lr} um in series, {n * lr:g} um at 1360 Ohm/sq: 5.0 MOhm "
                    "typical, 3.3 MOhm at bcs and 85 C. V_S = I_leak x R: 0.12 V at ff/85 C (54 nA), under 10 mV at "
                    "tt and ss, where the cells' supply V_M is lowest (0.46-0.49 V at 1.08 V), so V_M - V_S stays "
                    "above 0.4 V. A poly resistor, not a long nMOS with its gate at VDD: that one's gate current is "
                    "46 nA per MOhm at ff, 1.32 V (op, scratch), 230 nA for this R. Drawn as a meander beside the array")
               if i == 0 else "rhigh segment, as RH1")
    s.nmos("VS", "VS", "VSS", P["wd"], P["ld"], 1, b="VSS", name="MD", at=(0, 0),
           why=f"diode clamp {P['wd']}/{P['ld']}: the cell pull-down's size and type, so its Vgs at the array's "
               "leakage is n vT ln(leaking width / its width): bounds V_S at ff, 85 C (0.10-0.13 V seen there, below "
               "the plan's 0.15-0.3 V: docs/notes/lsvl-hold-levels-vdd.md), and tracks the cells over process")
    s.write("cells/lsvl.sch")
