#!/usr/bin/env python3
"""Types out cells/msvl.sch: the M-SVL (cell supply V_M): pSm, pSmd, the hold path (two diodes), the write base leg,
four binary trim legs and the write sink."""
from schgen import Sch, overrides

P = dict(wpsm="8u", ngpsm=8, wu="1.5u", lf="0.3u", wwb="0.8u", wb="3u", ngb=3, wpd="12u", ngpd=12,
         wsk="0.9u", lsk="3u", wsw="0.3u")


if __name__ == "__main__":
    overrides(P)
    s = Sch([("CM", "ipin"), ("PDM", "ipin"), ("WSK", "ipin"), ("T0", "ipin"), ("T1", "ipin"), ("T2", "ipin"),
             ("T3", "ipin"), ("ENR", "ipin"), ("VM", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
            note_at=(60, -20), note_size=0.2)
    s.text("M-SVL: cell supply V_M. Read and idle (CM = 0): pSm holds V_M at VDD. Write (CM = 1, WSK = 1, the CLK-high "
           "phase): the PDM pulse lets pSmd drop V_M under its level, then V_M = VDD - Vgs of the nSm followers (write "
           "base leg + trim legs) at the write sink's current, 7.5-12.2 uA: the sink, not the array, is their load, so "
           "the code moves the level. Hold (CM = 1, ENR = 0, WSK = 0): only the two-diode stack at the array's leakage. "
           "Trim legs 1, 2, 4, 8 units on when ENR and T(n) (static in access; in read their source sits at VDD).",
           -600, -560, 0.3)
    s.pmos("VM", "CM", "VDD", P["wpsm"], "0.13u", P["ngpsm"], b="VDD", name="MPSM", at=(0, -300),
           why=f"pSm {P['wpsm']}/0.13u, {P['ngpsm']} fingers: lifts C_M (272 cells + wire, about 0.6 pF) from its lowest "
           "write step (code 0, ss, 0.45 V) to within 20 mV of VDD inside the CLK low phase's 1 ns")
    s.pmos("VSS", "PDM", "VM", P["wpd"], "0.13u", P["ngpd"], b="VDD", name="MPSMD", at=(0, -100),
           why=f"pSmd {P['wpd']}/0.13u: pulls C_M down during the PDM pulse, under the write level (the followers then "
           "pull it up fast); a pMOS to VSS stops near |Vtp| by itself, so the unselected cells never see less")
    s.nmos("VDD", "VDD", "NB", P["wb"], "0.13u", P["ngb"], b="VSS", name="MB1", at=(0, 150),
           why=f"hold path, upper diode {P['wb']}/0.13u, {P['ngb']} fingers: two diodes in series set V_M(hold) = VDD - "
           "2 Vgs at the array's leakage, the only path in hold (the write legs are off, gates at 0). Wide (15 times a "
           "cell's pull-down) so each Vgs sits low in subthreshold: V_M - V_S >= 0.41 V over the corners "
           "(docs/notes/lsvl-diode-only.md)")
    s.nmos("NB", "NB", "VM", P["wb"], "0.13u", P["ngb"], b="VSS", name="MB2", at=(0, 300),
           why=f"hold path, lower diode {P['wb']}/0.13u, {P['ngb']} fingers: as MB1")
    s.nmos("VDD", "WSK", "VM", P["wwb"], P["lf"], 1, b="VSS", name="MWB", at=(0, 450),
           why=f"write base leg {P['wwb']}/{P['lf']}: follower, gate WSK (on in the write's high phase only); about half "
           "a unit, so code 0 alone sits 80-120 mV under code 1 and the codes span more than the five corners' "
           "spread at code 8 (ss 180 mV against 107, op of the leaf); V_M(write) at code 0 0.442 V at ss, over the 0.4 V "
           "hold line (0.5 um with the 0.9/3 sink: 0.391 V)")
    s.nmos("VM", "WSK", "SKA", P["wsw"], "0.13u", 1, b="VSS", name="MSKA", at=(300, 450),
           why=f"sink switch {P['wsw']}/0.13u, two in series (gate WSK): in hold the long sink alone (low Vt) leaks "
           "about 1 nA at ff from V_M; with the two short off devices above it the stack leaks 0.11 nA (op, ff, 85 C, "
           "V_M 0.86 V); in write they pass the sink current with tens of mV")
    s.nmos("SKA", "WSK", "SK", P["wsw"], "0.13u", 1, b="VSS", name="MSKB", at=(300, 650))
    s.nmos("SK", "WSK", "VSS", P["wsk"], P["lsk"], 1, b="VSS", name="MSK", at=(300, 850),
           why=f"write sink {P['wsk']}/{P['lsk']}: nMOS, 14.0 uA (ss) .. 21.6 (tt) .. 27.2 (ff) at V_M(write), code 8 (op of the leaf; "
           "the earlier 1.0/10 um: 7.5 .. 10.4 .. 12.2) (its gate at WSK = VDDP): the followers' defined load, some 100 times the array's leakage in write; "
           "on only while WSK. W/L 0.3 with 2.7 um2 of gate (the 1.0/10 um sink had 10 um2 on WSK: WSK rose over 3 ns "
           "at ss, so the level moved during the write, and its gate charge cost about 0.2 pJ a write); twice the current "
           "halves the followers' settling time near the level (C_M n vT / I): the band at ff on the extracted array")
    s.trim_legs(900, "VDD", "VM", P["wu"], P["lf"], "ENR",
                lambda n, k: f"nSm trim leg {n}: {k} unit(s) of {P['wu']}/{P['lf']} as {k} finger(s), in weak inversion "
                             f"at the sink current (steps shrink with the code); gate high when ENR and T{n}; in read "
                             f"its source sits at VDD and it carries nothing; L 0.3 um: 80 mV less Vgs than 0.13 um; 1.5 um fingers: "
                             f"in hold each um of leg leaks about 12 pA at ff (gate at 0, drain at VDD), 3 um fingers cost 0.47 nA",
                "NAND(ENR, T) and inverter: minimum size, static but for hold entry and exit")
    s.write("cells/msvl.sch")
