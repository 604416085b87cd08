#!/usr/bin/env python3
"""Types out cells/svlctl.sch: the SVL mode control (always on from VDD): the ENR/ENP registers (cells/dff.sym), the mode
levels, the NDW/PDM one-shots and RDY. Sizes in um; key=value arguments try another size (a trial)."""
from schgen import Sch, overrides

P = dict(cm=1.8, ndwa=0.8, ndwp=1.2, cmdc=1.2, readdc=3.5, enrdc=2.5, c1c=3.0, c2c=3.0, pgn=1.0, pgp=1.0,
         cmdbl=1, nwep=1.5, nwen=0.45, cmpu=1.2, rdn=2, hbn=1.0, hbp=0.15, rdbn=1.0, rdyp=1.2, pdmn=0.8, vpn=0.15, vpl=2.0, vpp=0.6)


if __name__ == "__main__":
    overrides(P, float)
    s = Sch([('CLK','ipin'),('EN','ipin'),('WER','ipin'),('ENR','opin'),('CM','opin'),('PDM','opin'),('PCW','opin'),
             ('NCW','opin'),('NDW','opin'),('NDB','opin'),('PGB','opin'),('RDY','opin'),('VDDP','ipin'),('VDD','iopin'),('VSS','iopin')])
    s.text('svlctl: SVL mode control, always on from VDD. ENR = EN at CLK rise, ENP = old ENR; READ = ENR.ENP.not(WER.ENR); CM = not READ;')
    s.text('VPOK (= NCW): set when VDDP is up (skewed NAND on VDDP), held until ENR falls; the W-SVL waits for it at a wake (no word line rises while VDDP is low).')
    s.text('PDM low pulse as CM rises; PCW = not(ENR.CM.VPOK); NDB = READ; NCW = VPOK; PGB = not ENR; RDY = ENR.ENP.CLK.CLK delayed (t_rdy), and not NDW;')
    s.text('NDW = (READ and CM delayed) or (not ENR and ENR delayed): one complex gate fed by nwe (in parallel with CM) and a driver.')
    s.text('Hold (ENR = 0; ENP = 0, or 1 if the clock stops after the hold edge; CLK either; WER floats): each device that is off in hold')
    s.text('with full VDS sits in a stack with a second off device (ENR doubled where ENR alone cuts the path); the devices that are on in')
    s.text('hold, and those that only switch in access, are sized for speed (their cost in hold is gate tunnelling, ~0.1-0.2 nA/um).')
    s.text('Access-only outputs (NDW, RDY) drivers run from VDDP: down in hold, so their wide pull-ups leak nothing; their inputs (ndwb, rdyb) stay on VDD and hold them low in hold and while VDDP ramps.')
    H = 'off in hold: 2-stack'
    s.dff('xenr', 'EN', 'CLK', 'ENR', 'ENR: EN captured at CLK rise (ENR = 0 after the power-up clock)')
    s.dff('xenp', 'ENR', 'CLK', 'enp', 'ENP: ENR of the previous edge (wake cycle: ENR and not ENP)')
    a, b = 0.15, 0.3
    s.g('enrb', [[('ENR', a), ('ENR', a)]], [[('ENR', 0.45)]], why='enrb = not ENR, sharp edge for NCW and the hold-entry one-shot; '+H+', pMOS on in hold')
    # read/write decision: WER floats in hold and only meets series ENR-gated nMOS; its pMOS is on the read-entry edge
    s.g('nwe', [[('WER', P['nwen']), ('ENR', P['nwen']), ('ENR', P['nwen'])]], [[('WER', P['nwep'])], [('ENR', a)]],
        why=f'nwe = not(WER.ENR): WER pMOS {P["nwep"]:g} gives the read-entry edge (~40 ps at ss); nMOS {P["nwen"]:g} x3 the write-entry edge, ENR doubled ('+H+')')
    c = P['cm']
    if P['cmdbl']:
        s.g('CM', [[('nwe', c), ('enp', c), ('ENR', c), ('ENR', c)]], [[('ENR', 0.6)], [('enp', 0.6)], [('nwe', 0.6)]],
            why=f'CM = not READ into pSm (20-50 fF): nMOS {c:g} x4 on the read-entry edge; off in hold: ENR doubled, ENP')
    else:
        s.g('CM', [[('nwe', c), ('enp', c), ('ENR', c)]], [[('ENR', 0.6)], [('enp', 0.6)], [('nwe', P['cmpu'])]],
            why=f'CM = not READ into pSm (20-50 fF): nMOS {c:g} x3 falls ~0.15 ns after nwe at ss on read entry; off in hold: ENR and ENP (ENR alone if the clock stops after the hold edge)')
    s.g('read', [[('CM', b)]], [[('CM', b), ('CM', b)]], why='READ for the one-shot delays: 0.3, pMOS '+H)
    # read-entry delay (NDW width) and PDM delay; delay loads are cap_cmim (linear, no gate leakage in hold)
    s.g('cmd', [[('read', a), ('read', a)]], [[('read', b)]], why='cmd = CM delayed (falls after READ rises): nMOS min x2 ('+H+') into a MIM load')
    s.cap('cmd', 'VSS', P['cmdc'], P['cmdc'], why=f'cmd load: cap_cmim {P["cmdc"]:g}x{P["cmdc"]:g} um: sets the read-entry NDW width')
    s.g('readd', [[('cmd', a)]*int(P['rdn'])], [[('cmd', a), ('cmd', a)]], why='readd = READ delayed (falls after CM rises): min, pMOS '+H)
    s.cap('readd', 'VSS', P['readdc'], P['readdc'], why=f'readd load: cap_cmim {P["readdc"]:g}x{P["readdc"]:g} um: with cmd sets the PDM width')
    q_ = P['pdmn']
    s.g('PDM', [[('CM', q_), ('readd', q_), ('readd', q_)]], [[('CM', b)], [('readd', a)]],
        why=f'PDM into pSmd (~20 fF): low while CM = 1 and readd = 1; nMOS {q_:g} x3, readd doubled ('+H+'); readd pMOS min: readd decays during the pulse, CM rises slowly at hold entry')
    # hold-entry delay
    s.g('enrd', [[('enrb', a), ('enrb', a)]], [[('enrb', a), ('enrb', a)]], why='enrd = ENR delayed (falls after enrb rises): min x2 into a MIM load, pMOS '+H)
    s.cap('enrd', 'VSS', P['enrdc'], P['enrdc'], why=f'enrd load: cap_cmim {P["enrdc"]:g}x{P["enrdc"]:g} um: sets the hold-entry NDW width')
    # ndwb = not[(nwe.cmd.enp.ENR) + (enrb.enrd)]: nMOS branches to VSS, pMOS group A in series with group B
    w = P['ndwa']
    s.g('ndwb', [[('nwe', w), ('cmd', w), ('enp', w), ('ENR', w), ('ENR', w)], [('enrb', P['hbn']), ('enrd', P['hbn']), ('enrd', P['hbn'])]], [],
        why=f'ndwb pull-down: read branch nwe.cmd.ENP.ENR.ENR {w:g} x5 (~0.1 ns into ~5 fF at ss); hold branch enrb.enrd.enrd {P["hbn"]:g} ('+H+'), strong against the decaying enrd pMOS')
    for g_, ww in (('nwe', b), ('cmd', 1.0), ('enp', b), ('ENR', b)):
        s.pmos('ndwb', g_, 'ndwb_pm', ww, why='ndwb pull-up group A (any of nwe, cmd, ENP, ENR low): on in hold; cmd 1.0 ends the read-entry pulse')
    for g_, ww in (('enrb', 1.0), ('enrd', P['hbp'])):
        s.pmos('ndwb_pm', g_, 'VDD', ww, why='ndwb pull-up group B (enrb or enrd low): on in hold; enrd (weak, it decays during the pulse) ends the hold-entry pulse')
    p = P['ndwp']
    s.g('NDW', [[('ndwb', 0.45)]], [[('ndwb', p)]], vdd='VDDP', why=f'NDW into nSwd (10-50 fF): pMOS {p:g} on VDDP, one device (VDDP is down in hold, so it leaks nothing; the hold-entry pulse comes while VDDP decays, ~70 ns), nMOS 0.45 on in hold')
    # levels
    s.g('PCW', [[('CM', 0.45), ('ENR', 0.45), ('NCW', 0.45)]], [[('ENR', b)], [('CM', b)], [('NCW', b)]], why='PCW = not(ENR.CM.VPOK) into pSw gate (10-50 fF): nMOS 0.45 x3, ENR and VPOK both off in hold ('+H+')')
    s.g('NDB', [[('CM', a)]], [[('CM', a), ('CM', a)]], why='NDB = READ (not CM) into the bleed gate (0.15u x 20u, 3 um2): bleed on in read only; in hold and at a wake the W-SVL clamp (gate NCWB) holds V_W at 0 (the bleed gate held at VDD in hold tunnelled 23 nA at ff/85C/1.32V); min, pMOS '+H)
    # VDDP detector and wake latch: vplb = not(ENR.(VDDP + NCW)); NCW = not vplb is VPOK. At a wake the W-SVL stays
    # off (pSw off, followers off, the W-SVL clamp on: V_W = 0) until VDDP is up, so the row gates on VDDP hold every word-line
    # driver's input high before V_W rises; once set, VPOK holds through VDDP's dips in access and clears with ENR.
    vn, vp = P['vpn'], P['vpp']
    s.nmos('vplb', 'VDDP', 'vplb_x', vn, l=P['vpl'], why=f'VDDP sense nMOS {vn:g}/{P["vpl"]:g} um, weak (long) against the pMOS: '
           'vplb falls only once the VDDP pMOS is near its threshold, VDDP about VDD - |Vtp| + 0.1 V')
    s.nmos('vplb', 'NCW', 'vplb_x', a, why='latch: NCW (VPOK) holds vplb low through dips of VDDP in access')
    s.nmos('vplb_x', 'ENR', 'vplb_y', a, why='ENR doubled ('+H+'): clears the latch at hold entry')
    s.nmos('vplb_y', 'ENR', 'VSS', a, why='ENR doubled ('+H+')')
    s.pmos('vplb', 'ENR', 'VDD', a, why='vplb high whenever ENR = 0: on in hold, no VDS')
    s.pmos('vplb', 'VDDP', 'vplb_z', vp, why=f'VDDP sense pMOS {vp:g}: strong, so the trip sits high (VDDP low in hold: on, no VDS)')
    s.pmos('vplb_z', 'NCW', 'VDD', vp, why='latch: in series with the sense pMOS, off once VPOK is set')
    s.g('NCW', [[('vplb', b)]], [[('vplb', b), ('vplb', b)]], why='NCW = VPOK into nSw gate and hold switch (~50 fF, changes at hold entry/exit only): 0.3, pMOS '+H)
    n_, p_ = P['pgn'], P['pgp']
    s.g('PGB', [[('ENR', n_), ('ENR', n_)]], [[('ENR', p_)]],
        why=f'PGB into the header gate (100-200 fF): nMOS {n_:g} x2 ({H}; 2.0 x2 leaked 0.87 nA at ff/85C: VDDP through the header takes ~10 ns at the wake, so a ~1 ns PGB edge costs nothing); pMOS {p_:g} is on in hold')
    # RDY = ENR.ENP.CLK.CLK delayed
    s.g('c1', [[('CLK', a), ('CLK', a)]], [[('CLK', a), ('CLK', a)]], why='t_rdy delay stage 1: min x2 both sides (either side is off in hold, CLK level is free)')
    s.cap('c1', 'VSS', P['c1c'], P['c1c'], why=f't_rdy delay load: cap_cmim {P["c1c"]:g}x{P["c1c"]:g} um')
    s.g('c2', [[('c1', a), ('c1', a)]], [[('c1', a), ('c1', a)]], why='t_rdy delay stage 2: min x2 both sides')
    s.cap('c2', 'VSS', P['c2c'], P['c2c'], why=f't_rdy delay load: cap_cmim {P["c2c"]:g}x{P["c2c"]:g} um')
    r_ = P['rdbn']
    s.g('rdyb', [[('ndwb', r_), ('c2', r_), ('CLK', r_), ('enp', r_), ('ENR', r_), ('ENR', r_)]], [[('ndwb', b)], [('c2', b)], [('CLK', b)], [('enp', b)], [('ENR', b)]],
        why=f'rdyb = not(ENR.ENP.CLK.CLKd.not NDW): RDY also waits for the NDW pulse to end (ndwb); nMOS {r_:g} x6, ENR doubled ('+H+'), pMOS 0.3 on in hold; on VDD, so that rdyb holds RDY low while VDDP ramps at a wake')
    s.g('RDY', [[('rdyb', b)]], [[('rdyb', P['rdyp'])]], vdd='VDDP', why=f'RDY into ctl (~10 fF): pMOS {P["rdyp"]:g}, one device on VDDP (down in hold: RDY is 0, nothing leaks)')
    s.write('cells/svlctl.sch')
