#!/usr/bin/env python3
"""Types out cells/msvl.sch: the M-SVL (cell supply V_M), pSm, pSmd, the nSm base leg and four binary trim legs."""
from schgen import Sch, overrides

P = dict(wpsm="8u", ngpsm=8, wu="0.3u", wb="3u", ngb=3, wpd="2u", ngpd=2)


if __name__ == "__main__":
    overrides(P)
    s = Sch([("CM", "ipin"), ("PDM", "ipin"), ("T0", "ipin"), ("T1", "ipin"), ("T2", "ipin"), ("T3", "ipin"),
             ("ENR", "ipin"), ("VM", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
            note_at=(60, -20), note_size=0.2)
    s.text("M-SVL: cell supply V_M. Read (CM = 0): pSm lifts V_M to VDD. Write and hold (CM = 1): V_M = VDD - Vgs of the "
           "nSm followers at the array's own load; PDM (low pulse) lets pSmd drop V_M on entry. Trim legs 1, 2, 4, 8 units "
           "on when ENR and T(n); in hold (ENR = 0) only the base leg.", -600, -520, 0.3)
    s.pmos("VM", "CM", "VDD", P["wpsm"], "0.13u", P["ngpsm"], b="VDD", name="MPSM", at=(0, -300),
           why=f"pSm {P['wpsm']}/0.13u, {P['ngpsm']} fingers: lifts C_M (272 cells + wire, about 0.6 pF) from its lowest step "
           "(code 0, ss) to within 50 mV of VDD in 0.8 ns: 0.29 ns at ss from 0.84 V")
    s.pmos("VSS", "PDM", "VM", P["wpd"], "0.13u", P["ngpd"], b="VDD", name="MPSMD", at=(0, -100),
           why=f"pSmd {P['wpd']}/0.13u: pulls C_M down during the PDM pulse; a pMOS to VSS stops near |Vtp| by itself")
    s.nmos("VDD", "VDD", "NB", P["wb"], "0.13u", P["ngb"], b="VSS", name="MB1", at=(0, 150),
           why=f"nSm base leg, upper diode {P['wb']}/0.13u, {P['ngb']} fingers: two diodes in series set V_M(hold) = VDD - "
           "2 Vgs at the array's leakage. Wide (15 times a cell's pull-down) so each Vgs sits low in subthreshold: V_M "
           "0.64-0.74 V at 1.08 V and 0.81-0.91 V at 1.32 V over the five corners, which keeps V_M - V_S >= 0.41 V above "
           "the L-SVL's diode level (V_S 0.18-0.26 V); 0.2 um diodes gave V_M 0.45-0.52 V at tt and ss (operating "
           "points, lumped array, docs/notes/lsvl-diode-only.md)")
    s.nmos("NB", "NB", "VM", P["wb"], "0.13u", P["ngb"], b="VSS", name="MB2", at=(0, 300),
           why=f"nSm base leg, lower diode {P['wb']}/0.13u, {P['ngb']} fingers: as MB1")
    s.trim_legs(900, "VDD", "VM", P["wu"], "0.13u", "ENR",
                lambda n, k: f"nSm trim leg {n}: {k} unit(s) of {P['wu']}/0.13u as {k} finger(s); gate high (follower "
                             f"from VDD) when ENR and T{n}; in read its source sits at VDD and it carries nothing",
                "NAND(ENR, T) and inverter: minimum size, static but for hold entry and exit")
    s.write("cells/msvl.sch")
