#!/usr/bin/env python3
"""Types out cells/bitcell.sch: the 6T bitcell. cell() also serves scripts/sch/rcell.py (the replica cell)."""
from schgen import Sch, overrides

P = dict(wpd="0.20u", wpg="0.20u", wpu="0.15u", l="0.13u")
PINS = [("BL", "iopin"), ("BLB", "iopin"), ("WL", "ipin"), ("VM", "iopin"), ("VS", "iopin"), ("NW", "iopin"),
        ("VSS", "iopin")]


def cell(rep):
    """The bitcell; rep: the replica bitcell (left pull-down's gate on VM, so Q always reads 0 through it)."""
    W_PD, W_PG, W_PU, L = P["wpd"], P["wpg"], P["wpu"], P["l"]
    s = Sch(PINS, pins_at=(-400, -300), note_at=(60, -20), note_size=0.2)
    q = "Q"
    g2 = "VM" if rep else "QB"
    s.pmos(q, "QB", "VM", W_PU, L, b="NW", name="M1", at=(0, -200),
           why=f"PU left {W_PU}/{L}: minimum; loses to PG at WL = VDD with V_M stepped down (write); body on NW = VDD, reverse-biased in hold (off current 20x lower)")
    s.nmos(q, g2, "VS", W_PD, L, b="VSS", name="M2", at=(0, 0),
           why=f"PD left {W_PD}/{L}: width of least off current (ff/85C: 284 pA at 0.20u, 367 pA at 0.15u, 334 pA at 0.30u; longer L leaks more); gate at V_M beats PG at WL = V_W(read). Source on VS (L-SVL), body on VSS"
           + (": replica, gate on VM, always on, so RBL discharges through PG and PD in series as a data cell's bitline" if rep else ""))
    s.pmos("QB", q, "VM", W_PU, L, b="NW", name="M3", at=(600, -200),
           why=f"PU right {W_PU}/{L}: as PU left")
    s.nmos("QB", q, "VS", W_PD, L, b="VSS", name="M4", at=(600, 0),
           why=f"PD right {W_PD}/{L}: as PD left, source on VS")
    s.nmos("BL", "WL", q, W_PG, L, b="VSS", name="M5", at=(0, 200),
           why=f"PG left {W_PG}/{L}: as PD (least off current), ratio 1 to PD: read stability from the stepped-down WL; -3.5 sigma cell sinks 4 uA at v_nw 0.3 V, ss")
    s.nmos("BLB", "WL", "QB", W_PG, L, b="VSS", name="M6", at=(600, 200),
           why=f"PG right {W_PG}/{L}: as PG left")
    if rep:
        s.text("replica bitcell: the bitcell's devices and sizes; PD left's gate on VM (not QB), so Q sits at VS and "
               "the cell pulls BL through PG and PD in series whenever WL is high, as a data cell storing 0 "
               "(QB held at VM by PU right)", -400, -420)
    else:
        s.text("6T bitcell: stores 1 when Q (BL side) is high. Pull-down sources on VS (the L-SVL: 0 in read and "
               "write, raised in hold), every nMOS body on VSS; pull-up body NW tied to VDD in the array, "
               "reverse-biased when V_M is stepped down", -400, -420)
    return s


if __name__ == "__main__":
    overrides(P)
    cell(False).write("cells/bitcell.sch")
