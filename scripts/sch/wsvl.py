#!/usr/bin/env python3
"""Types out cells/wsvl.sch: the W-SVL (word-line driver supply V_W): pSw, the hold switch, the nSw base leg and four
binary trim legs (followers), nSwd, the bias sink, the hold clamp and C_W."""
from schgen import Sch, overrides

P = dict(wpsw="32u", ngpsw=8, lsw="0.3u", wh="6u", ngh=2, wb="1u", wu="12u", ngu=4, lf="1u", wd="4u", ngd=4, wbl="0.5u",
         lbl="20u", cw="26u", wgd=("0.6u", "1.2u", "2.2u", "4.5u"))
MIM_F_UM2 = 1.5  # cap_cmim, fF/um2 (kit figure)

if __name__ == "__main__":
    overrides(P)
    s = Sch([("PCW", "ipin"), ("NCW", "ipin"), ("NDW", "ipin"), ("NDB", "ipin"), ("T0", "ipin"), ("T1", "ipin"),
             ("T2", "ipin"), ("T3", "ipin"), ("VW", "iopin"), ("VDD", "iopin"), ("VSS", "iopin")],
            note_at=(60, -20), note_size=0.2)
    s.text("W-SVL: word-line driver supply V_W. Idle and read (PCW = 1, NCW = 1, NDB = 1): V_W = VDD - Vgs of the nSw "
           "followers (base + trim legs) at the bias current, 3.5-4.2 uA over the corners. Write (PCW = 0, the CLK-high "
           "phase): pSw holds V_W at VDD (the bias stays on). At the CLK fall after a write the NDW pulse lets nSwd pull "
           "V_W under its read level and the followers pull it back up into the band. pSw is a stack of two (PCW and "
           "NCWB). Hold (NCW = 0, NDB = 0): pSw, hold switch, followers and bias off, V_W held at 0 by the clamp (gate "
           "NCWB). Trim legs 1, 2, 4, 8 units on when NCW and T(n).", -600, -560, 0.3)
    s.pmos("PS", "NCWB", "VDD", P["wpsw"], P["lsw"], P["ngpsw"], b="VDD", name="MPSWA", at=(-300, -300),
           why=f"pSw upper {P['wpsw']}/{P['lsw']}, gate NCWB (on whenever NCW = 1): with MPSW a stack of two, both off in "
           "hold. L = 0.3 um: a pMOS's off current at ff falls 7.8 times from 0.13 to 0.3 um (4.26 to 0.55 nA/um, "
           "1.32 V, 85 C) while its on conductance near VDD falls 1.9 times (ss), so the wide stack restores V_W "
           "fast and leaks less than the earlier 6u/0.13u stack")
    s.pmos("VW", "PCW", "PS", P["wpsw"], P["lsw"], P["ngpsw"], b="VDD", name="MPSW", at=(0, -300),
           why=f"pSw {P['wpsw']}/{P['lsw']}: lifts V_W from its read level to VDD at a write's CLK rise (svlctl's WRDY waits "
           "for it) and holds it there against the bias; C_W gives each word-line edge its charge")
    s.pmos("HA", "NCWB", "VDD", P["wh"], P["lsw"], P["ngh"], b="VDD", name="MPHA", at=(-300, -100),
           why=f"hold switch upper {P['wh']}/{P['lsw']}, gate NCWB: a stack of two, off in hold, so the low-Vt followers "
           "cannot leak VDD into nSwd and the clamp (L = 0.3 um for its off current, as pSw); "
           "wide, since after the NDW pulse the followers' whole pull-up current (hundreds of uA) passes it")
    s.pmos("H", "NCWB", "HA", P["wh"], P["lsw"], P["ngh"], b="VDD", name="MPH", at=(0, -100),
           why=f"hold switch lower {P['wh']}/{P['lsw']}: as MPHA; its drop at the bias leaves the followers saturated")
    s.pmos("NCWB", "NCW", "VDD", "0.15u", "0.13u", 1, b="VDD", name="MPN", at=(0, 100),
           why="inverter NCW -> NCWB for the hold switch: minimum, switches only at hold entry and exit")
    s.nmos("NCWB", "NCW", "VSS", "0.15u", "0.13u", 1, b="VSS", name="MNN", at=(0, 250))
    s.nmos("H", "NCW", "VW", P["wb"], P["lf"], 1, b="VSS", name="MNB", at=(0, 450),
           why=f"nSw base leg {P['wb']}/{P['lf']}: follower; small (a twelfth of a unit), so code 0 alone sits 125-165 mV "
           "under code 1 and the codes span more than the five corners' spread at code 8. L = 1 um has the least Vgs "
           "here (reverse short-channel effect)")
    s.nmos("VW", "NDW", "VSS", P["wd"], "0.13u", P["ngd"], b="VSS", name="MNSWD", at=(0, 650),
           why=f"nSwd {P['wd']}/0.13u, {P['ngd']} fingers: during the NDW pulse (after a write) pulls C_W from VDD to under V_W(read) at every "
           "code and corner against the followers; the followers then pull V_W up into its band within the CLK low phase. "
           "4 fingers, not 7: the 7u device took V_W 0.38 V under its read level at tt (0.26 at ss) and fought pSw while "
           "PCW rose (0.45 mA), 1.1 pC a write from VDD at tt; 4u leaves V_W 31 mV under its level at ss (NDWFIG)")
    s.nmos("VW", "NDB", "VSS", P["wbl"], P["lbl"], 1, b="VSS", name="MNBL", at=(0, 850),
           why=f"bias {P['wbl']}/{P['lbl']}: long device, 3.5 uA (ss) .. 4.3 uA (ff) at V_W(read): the followers' defined "
           "load; on in access (NDB = VPOK), off in hold; larger would lower V_W (slower read) for a faster band")
    s.nmos("VW", "NCWB", "VSS", "0.3u", "0.13u", 1, b="VSS", name="MNCL", at=(300, 850),
           why="hold clamp 0.3u/0.13u, gate NCWB (high in hold and at a wake until VPOK): holds V_W at 0 against pSw's off "
           "current with 0.04 um2 of gate")
    cw_pf = MIM_F_UM2 * float(P["cw"][:-1]) ** 2 / 1000
    s.cap("VW", "VSS", P["cw"], P["cw"], name="CW", at=(0, 1050),
          why=f"C_W, MIM {P['cw']} x {P['cw']} (about {cw_pf:.1f} pF): a word-line edge costs under 15 mV before the "
          "followers respond")
    # trim legs: k units of ngu fingers each (fingers of wu/ngu: a single wide finger is outside the model's range)
    wm, lm = '0.15u', '0.13u'
    wu, ngu = float(P["wu"][:-1]), int(P["ngu"])
    for n in range(4):
        x, k = 1200 + 900 * n, 2 ** n
        wp = P['wgd'][n]
        s.nmos("H", f'G{n}', "VW", f"{round(k * wu, 3)}u", P["lf"], k * ngu, b="VSS", name=f'ML{n}', at=(x, -300),
               why=f"nSw trim leg {n}: {k} unit(s) of {P['wu']}/{P['lf']} ({k * ngu} fingers of {wu / ngu:g} um), in "
                   f"weak inversion at the bias; gate high when NCW and T{n}; in write its source sits at VDD")
        nb, xn, a = f'NB{n}', f'X{n}', f'T{n}'
        s.pmos(nb, a, "VDD", wm, lm, b="VDD", name=f'MPA{n}', at=(x, 0),
               why="NAND(NCW, T) and inverter, static but for hold entry and exit" + (
                   "" if n >= 2 else ""))
        s.pmos(nb, "NCW", "VDD", wm, lm, b="VDD", name=f'MPB{n}', at=(x + 300, 0))
        s.nmos(nb, a, xn, wm, lm, b="VSS", name=f'MNA{n}', at=(x, 200))
        s.nmos(xn, "NCW", "VSS", wm, lm, b="VSS", name=f'MNB{n}', at=(x, 350))
        s.pmos(f'G{n}', nb, f'GP{n}', wp, P["lsw"], b="VDD", name=f'MPI{n}', at=(x + 300, 200),
               why=f"leg gate driver pMOS {wp}/{P['lsw']} x2 (2-stack, off in hold; L 0.3 for its off current): holds the "
                   "leg's gate at VDD against its gate-source capacitance when the NDW pulse swings V_W (a weak driver "
                   "let the gate dip 0.14 V at ss and the followers recover slowly)")
        s.pmos(f'GP{n}', nb, "VDD", wp, P["lsw"], b="VDD", name=f'MPJ{n}', at=(x + 600, 200))
        s.nmos(f'G{n}', nb, "VSS", wm, lm, b="VSS", name=f'MNI{n}', at=(x + 300, 350))
    s.write("cells/wsvl.sch")
