#!/usr/bin/env python3
"""Types out cells/rowdec.sch: a regular structure (2 predecoders, 17 row gates, 17 drivers, 17 hold clamps).
Sizes and their reasons are set here and written beside each device as text. key=value arguments try another
size of P (a trial); the committed cell is the one written with none."""
from schgen import Sch, overrides

# um. wdp: WL driver pMOS on VW; wdn: its nMOS; ngn/ngp: row NAND3 nMOS (each of the stack) / pMOS; wc: hold clamp
P = dict(wdp=1.6, wdn=0.4, ngn=0.9, ngp=0.3, wc=0.15, wpi=1.0, wni=0.5)

if __name__ == "__main__":
    overrides(P, float)
    pins = [(f"A{i}", "ipin") for i in range(4)] + [("WLEN", "ipin"), ("NCWB", "ipin"), ("VW", "iopin")] + \
           [(f"WL{i}", "opin") for i in range(16)] + [("RWL", "opin"), ("VDDP", "iopin"), ("VSS", "iopin")]
    s = Sch(pins, pins_at=(-400, -400), note_at=(40, -50), note_size=0.2)

    def mos(kind, name, x, y, d, g, src, b, w, l="0.13u", note=None):
        (s.nmos if kind == "nmos" else s.pmos)(d, g, src, w, l, b=b, name=name, at=(x, y), why=note)

    u = lambda w: f"{w:g}u"
    s.text("rowdec: two 2->4 predecoders and 16 row NAND3 gates on VDDP, inverter word-line drivers on VW; "
           "RWL = WLEN through the same NAND3 and driver (replica word line, same delay as a row)", -400, -640, 0.3)
    s.text("ports: A0 A1 A2 A3 WLEN NCWB VW WL0..WL15 RWL VDDP VSS (docs/design.md). The address (ctl's latches, open while "
           "CLK is low) is decoded before the edge: only WLEN is in the access path (NAND3 top input, then the driver).",
           -400, -600, 0.2)
    s.text("Hold: VW = 0 and VDDP off; every WL and RWL has an always-on clamp to VSS (gate NCWB, on VDD: high in hold and at a "
           "wake until VDDP is up), so no line floats up under the access devices (review F14).", -400, -560, 0.2)

    # input inverters A -> AB
    s.text("--- address complements", 0, -80)
    for i in range(4):
        x = 400 * i
        mos("pmos", f"MAP{i}", x, 0, f"A{i}B", f"A{i}", "VDDP", "VDDP", "0.3u",
            note="address inverter 0.3/0.2: drives two NAND2 inputs (about 2 fF); A sees it plus two NAND2 gates, about 3 fF" if i == 0 else None)
        mos("nmos", f"MAN{i}", x, 200, f"A{i}B", f"A{i}", "VSS", "VSS", "0.2u")

    # predecoders: P<k> from (A1,A0), R<k> from (A3,A2); k = 2*hi + lo
    s.text("--- predecoders: NAND2 + inverter; P0..P3 from A1 A0, R0..R3 from A3 A2", 0, 420)
    y0 = 500
    for grp, (lo, hi, outn) in enumerate([("A0", "A1", "P"), ("A2", "A3", "R")]):
        for k in range(4):
            x = 1000 * k
            y = y0 + 800 * grp
            a = lo if k & 1 else lo + "B"
            b = hi if k & 2 else hi + "B"
            nn = f"{outn}{k}B"
            first = grp == 0 and k == 0
            mos("pmos", f"M{outn}{k}PA", x, y, nn, a, "VDDP", "VDDP", "0.3u",
                note="NAND2 pMOS 0.3/0.13 each: the output only drives the inverter beside it" if first else None)
            mos("pmos", f"M{outn}{k}PB", x + 250, y, nn, b, "VDDP", "VDDP", "0.3u")
            mos("nmos", f"M{outn}{k}NA", x, y + 200, nn, a, f"{outn}{k}X", "VSS", "0.4u",
                note="NAND2 nMOS stack 0.4/0.13: matches the pMOS pull-up" if first else None)
            mos("nmos", f"M{outn}{k}NB", x, y + 400, f"{outn}{k}X", b, "VSS", "VSS", "0.4u")
            mos("pmos", f"M{outn}{k}IP", x + 500, y, f"{outn}{k}", nn, "VDDP", "VDDP", u(P['wpi']),
                note=f"predecoded-line inverter {P['wpi']:g}/{P['wni']:g}: drives 4 NAND3 inputs ({P['ngn']:g} + {P['ngp']:g} um "
                     "each) plus wire, about 10 fF; decoded while CLK is low, so not in the access path" if first else None)
            mos("nmos", f"M{outn}{k}IN", x + 500, y + 200, f"{outn}{k}", nn, "VSS", "VSS", u(P['wni']))

    # row gates and drivers; row i = 4*hi + lo selects P<lo> and R<hi>
    s.text("--- rows: WLB<i> = NAND3(WLEN, R<i/4>, P<i%4>) on VDDP; WL<i> = NOT WLB<i> on VW; clamp WL<i> to VSS while NCWB",
           0, 2100)
    rows = [(f"WL{i}", f"WLB{i}", f"P{i % 4}", f"R{i // 4}") for i in range(16)] + [("RWL", "RWLB", "VDDP", "VDDP")]
    for r, (wl, wlb, p, q) in enumerate(rows):
        x = 1400 * (r % 6)
        y = 2200 + 1000 * (r // 6)
        first = r == 0
        tag = wl
        if wl == "RWL":
            s.text("replica word line: the row's NAND3 with two inputs at VDDP, so RWL tracks a row's WL delay", x, y - 120, 0.2)
        mos("pmos", f"M{tag}PW", x, y, wlb, "WLEN", "VDDP", "VDDP", u(P['ngp']),
            note=f"NAND3 pMOS {P['ngp']:g}/0.13 each: WLB rises (WL falls) in under 0.15 ns at ss; kept small, it loads WLEN"
            if first else None)
        mos("pmos", f"M{tag}PR", x + 250, y, wlb, q, "VDDP", "VDDP", u(P['ngp']))
        mos("pmos", f"M{tag}PP", x + 500, y, wlb, p, "VDDP", "VDDP", u(P['ngp']))
        mos("nmos", f"M{tag}NW", x, y + 200, wlb, "WLEN", f"{tag}X1", "VSS", u(P['ngn']),
            note=f"NAND3 nMOS stack {P['ngn']:g}/0.13, WLEN at the top (it arrives last, the lower two are on while CLK is low): "
                 f"pulls the driver's {P['wdp'] + P['wdn']:g} um of gate (about 3 fF) down in about 0.1 ns at ss; WLEN sees "
                 f"about 1.6 fF a row, 17 rows about 27 fF" if first else None)
        mos("nmos", f"M{tag}NR", x, y + 400, f"{tag}X1", q, f"{tag}X2", "VSS", u(P['ngn']))
        mos("nmos", f"M{tag}NP", x, y + 600, f"{tag}X2", p, "VSS", "VSS", u(P['ngn']))
        mos("pmos", f"M{tag}DP", x + 800, y, wl, wlb, "VW", "VW", u(P['wdp']),
            note=f"WL driver pMOS {P['wdp']:g}/0.13 on VW (well at VW; plan: at least 1.2 um): a word line of 32 access gates and "
                 "3.0 fF of drawn wire (about 16 fF): WLEN 50 % to WL 50 % 0.34 ns with the NAND3, 90 % 0.56 ns, at V_W = 0.72 V, ss (rowdec_tb)" if first else None)
        mos("nmos", f"M{tag}DN", x + 800, y + 200, wl, wlb, "VSS", "VSS", u(P['wdn']),
            note=f"WL driver nMOS {P['wdn']:g}/0.13: takes the line to 0 in about 0.1 ns after SAE (WLB from VDDP) and holds "
                 "unselected lines at 0 against bitline coupling" if first else None)
        mos("nmos", f"M{tag}CL", x + 1100, y + 200, wl, "NCWB", "VSS", "VSS", u(P['wc']),
            note=f"hold clamp {P['wc']:g}/0.13, gate NCWB (always on, from svlctl): holds the line at VSS in hold and at a wake "
                 "while the driver is unpowered; minimum width: its gate tunnels at VDD in hold (17 of them), and it carries "
                 "no current there (line at 0)" if first else None)

    s.write("cells/rowdec.sch")
