#!/usr/bin/env python3
"""Types out cells/wsvl.sch: the W-SVL (word-line driver supply V_W), pSw, the hold switch, the nSw base leg, nSwd,
the bleed, C_W and four binary trim legs."""
from schgen import Sch, overrides

P = dict(wpsw="6u", ngpsw=2, wh="1u", ngh=1, wb="3u", wu="3u", lf="1u", wd="4u", ngd=4, lbl="20u", cw="26u")
MIM_F_UM2 = 1.5  # cap_cmim, fF/um2 (kit figure)

if __name__ == "__main__":
    overrides(P)
    s = Sch([("PCW", "ipin"), ("NCW", "ipin"), ("NDW", "ipin"), ("NDB", "ipin"), ("T0", "ipin"), ("T1", "ipin"),
             ("T2", "ipin"), ("T3", "ipin"), ("VW", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
            note_at=(60, -20), note_size=0.2)
    s.text("W-SVL: word-line driver supply V_W. Write and wake (PCW = 0): pSw holds V_W at VDD. Read (NCW = 1, PCW = 1): "
           "V_W = VDD - Vgs of the nSw followers at the bleed current; NDW (high pulse) lets nSwd drop V_W on entry. "
           "pSw is a stack of two (PCW and NCWB). Hold (NCW = 0): pSw, hold switch and followers off, V_W held at 0 by the clamp (gate NCWB). Trim legs 1, 2, 4, 8 units on when "
           "NCW and T(n).", -600, -560, 0.3)
    s.pmos("PS", "NCWB", "VDD", P["wpsw"], "0.13u", P["ngpsw"], b="VDD", name="MPSWA", at=(-300, -300),
           why=f"pSw upper {P['wpsw']}/0.13u, gate NCWB (on whenever NCW = 1): with MPSW a stack of two, both off in hold, "
           "so pSw can be wide (the wake's V_W edge once VDDP is up; a write right after a read) for the hold leakage "
           "of a narrow single device")
    s.pmos("VW", "PCW", "PS", P["wpsw"], "0.13u", P["ngpsw"], b="VDD", name="MPSW", at=(0, -300),
           why=f"pSw {P['wpsw']}/0.13u: holds V_W at VDD in write and wake; the stack of two is about one "
           f"{float(P['wpsw'][:-1]) / 2:g} um device; C_W gives each word-line edge its charge")
    s.pmos("H", "NCWB", "VDD", P["wh"], "0.13u", P["ngh"], b="VDD", name="MPH", at=(0, -100),
           why=f"hold switch {P['wh']}/0.13u, short channel (higher Vt, less leakage): a pMOS passes VDD whole, so the "
           "followers alone set v_nw; off in hold, so the low-Vt followers cannot leak VDD into the bleed and nSwd")
    s.pmos("NCWB", "NCW", "VDD", "0.15u", "0.13u", 1, b="VDD", name="MPN", at=(0, 100),
           why="inverter NCW -> NCWB for the hold switch: minimum, switches only at hold entry and exit")
    s.nmos("NCWB", "NCW", "VSS", "0.15u", "0.13u", 1, b="VSS", name="MNN", at=(0, 250))
    s.nmos("H", "NCW", "VW", P["wb"], P["lf"], 1, b="VSS", name="MNB", at=(0, 450),
           why=f"nSw base leg {P['wb']}/{P['lf']}: follower; L = 1 um has the lowest Vgs at 1 uA here (reverse short-channel "
           "effect; longer L loses to W/L): v_nw = 0.42 V (ss) with this leg alone")
    s.nmos("VW", "NDW", "VSS", P["wd"], "0.13u", P["ngd"], b="VSS", name="MNSWD", at=(0, 650),
           why=f"nSwd {P['wd']}/0.13u: strong finger, discharges C_W from VDD toward V_W(read) during the NDW pulse")
    s.nmos("VW", "NDB", "VSS", "0.15u", P["lbl"], 1, b="VSS", name="MNBL", at=(0, 850),
           why=f"bleed 0.15u/{P['lbl']}: saturated long device, 0.93 uA (ss) .. 1.27 uA (ff) at V_W = 0.9 V: the follower's "
           "defined load in read; off in write, hold and wake (NDB = READ)")
    s.nmos("VW", "NCWB", "VSS", "0.3u", "0.13u", 1, b="VSS", name="MNCL", at=(300, 850),
           why="hold clamp 0.3u/0.13u, gate NCWB (high in hold and at a wake until VPOK): holds V_W at 0 against pSw's off "
           "current; the bleed is off in hold (its 0.15u x 20u gate at VDD tunnelled 23 nA at ff/85C/1.32V, this one's gate "
           "is 0.04 um2)")
    cw_pf = MIM_F_UM2 * float(P["cw"][:-1]) ** 2 / 1000
    s.cap("VW", "VSS", P["cw"], P["cw"], name="CW", at=(0, 1050),
          why=f"C_W, MIM {P['cw']} x {P['cw']} (about {cw_pf:.1f} pF): a word-line edge (10 fF of word line and its driver) "
          "costs under 15 mV before the followers respond")
    s.trim_legs(1200, "H", "VW", P["wu"], P["lf"], "NCW",
                lambda n, k: f"nSw trim leg {n}: {k} unit(s) of {P['wu']}/{P['lf']} as {k} finger(s); gate high when NCW "
                             f"and T{n}; in write its source sits at VDD and it carries nothing",
                "NAND(NCW, T) and inverter: minimum, static but for hold entry and exit")
    s.write("cells/wsvl.sch")
