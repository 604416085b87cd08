#!/usr/bin/env python3
"""Types out cells/rowdec.sch: a regular structure (2 predecoders, 17 row gates, 17 drivers).
Sizes and their reasons are set here and written beside each device as text."""
from schgen import Sch

pins = [(f"A{i}", "ipin") for i in range(4)] + [("WLEN", "ipin"), ("VW", "iopin")] + \
       [(f"WL{i}", "opin") for i in range(16)] + [("RWL", "opin"), ("VDDP", "iopin"), ("VSS", "iopin")]
s = Sch(pins, pins_at=(-400, -400), note_at=(40, -50), note_size=0.2)


def mos(kind, name, x, y, d, g, src, b, w, l="0.13u", note=None):
    (s.nmos if kind == "nmos" else s.pmos)(d, g, src, w, l, b=b, name=name, at=(x, y), why=note)


s.text("rowdec: two 2->4 predecoders and 16 row NAND3 gates on VDDP, inverter word-line drivers on VW; "
       "RWL = WLEN through the same NAND3 and driver (replica word line, same delay as a row)", -400, -600, 0.3)
s.text("ports: A0 A1 A2 A3 WLEN VW WL0..WL15 RWL VDDP VSS (docs/design.md). "
       "Hold: VW = 0, so no word line can rise while VDDP floats down.", -400, -560, 0.2)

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
        mos("pmos", f"M{outn}{k}IP", x + 500, y, f"{outn}{k}", nn, "VDDP", "VDDP", "0.6u",
            note="predecoded-line inverter 0.6/0.3: drives 4 NAND3 inputs plus wire, about 8 fF, in under 0.1 ns at ss" if first else None)
        mos("nmos", f"M{outn}{k}IN", x + 500, y + 200, f"{outn}{k}", nn, "VSS", "VSS", "0.3u")

# row gates and drivers; row i = 4*hi + lo selects P<lo> and R<hi>
s.text("--- rows: WLB<i> = NAND3(WLEN, R<i/4>, P<i%4>) on VDDP; WL<i> = NOT WLB<i> on VW", 0, 2100)
rows = [(f"WL{i}", f"WLB{i}", f"P{i % 4}", f"R{i // 4}") for i in range(16)] + [("RWL", "RWLB", "VDDP", "VDDP")]
for r, (wl, wlb, p, q) in enumerate(rows):
    x = 1400 * (r % 6)
    y = 2200 + 1000 * (r // 6)
    first = r == 0
    tag = wl
    if wl == "RWL":
        s.text("replica word line: the row's NAND3 with two inputs at VDDP, so RWL tracks a row's WL delay", x, y - 120, 0.2)
    mos("pmos", f"M{tag}PW", x, y, wlb, "WLEN", "VDDP", "VDDP", "0.3u",
        note="NAND3 pMOS 0.3/0.13 each: WLB rises (WL falls) in under 0.1 ns into the driver's 1.5 fF" if first else None)
    mos("pmos", f"M{tag}PR", x + 250, y, wlb, q, "VDDP", "VDDP", "0.3u")
    mos("pmos", f"M{tag}PP", x + 500, y, wlb, p, "VDDP", "VDDP", "0.3u")
    mos("nmos", f"M{tag}NW", x, y + 200, wlb, "WLEN", f"{tag}X1", "VSS", "0.5u",
        note="NAND3 nMOS stack 0.5/0.13, WLEN at the top (it arrives last): WLEN sees about 1.2 fF a row, 17 rows about 20 fF" if first else None)
    mos("nmos", f"M{tag}NR", x, y + 400, f"{tag}X1", q, f"{tag}X2", "VSS", "0.5u")
    mos("nmos", f"M{tag}NP", x, y + 600, f"{tag}X2", p, "VSS", "VSS", "0.5u")
    mos("pmos", f"M{tag}DP", x + 800, y, wl, wlb, "VW", "VW", "0.6u",
        note="WL driver pMOS 0.6/0.13 on VW (well at VW): 10 fF of word line to 90 % of V_W within the 0.8 ns budget at ss" if first else None)
    mos("nmos", f"M{tag}DN", x + 800, y + 200, wl, wlb, "VSS", "VSS", "0.3u",
        note="WL driver nMOS 0.3/0.13: holds unselected word lines at 0 against bitline coupling" if first else None)

s.write("cells/rowdec.sch")
