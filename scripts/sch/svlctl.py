#!/usr/bin/env python3
"""Types out cells/svlctl.sch: the SVL mode control (always on from VDD): the ENR/ENP registers (cells/dff.sym), the
write decision, the supplies' steps and pulses, the wake latch (VPOK), NCWB and WRDY. Sizes in um; key=value
arguments try another size (a trial)."""
from schgen import Sch, overrides

P = dict(c1c=1.1, c2c=1.1, wrn=1.0, cmn=1.0, pcwn=1.0, pcwp=1.0, wskp=0.6, ndwp=1.2, hbn=1.0, hbp=0.15, pdmn=0.8,
         readdc=4.5, readdcw=0.15, readdcl=0.13, cmdc=1.2, wrdc1=2.0, wrdc2=3.0, rpw=1.0, rpl=0.3, rpc=5.2, wrdyp=0.6,
         pgn=0.8, pgp=1.0, vpn=0.15, vpl=2.0, vpp=0.6)


LP = 0.3  # L of the pMOS that are off in hold: a 0.3/0.3 2-stack leaks 0.13 nA at ff, 85 C, 1.32 V against 0.48 at 0.13 um


def gl(s, o, npaths, ppaths, why='', vdd='VDD', vss='VSS'):
    """Static gate as Sch.g, its pMOS at L = LP (they are off in hold with VDD across)."""
    for j, path in enumerate(npaths):
        nodes = [o] + [f'{o}_n{j}{i}' for i in range(1, len(path))] + [vss]
        for i, (gt, w) in enumerate(path):
            s.nmos(nodes[i], gt, nodes[i+1], w, why=why, b=vss)
    for j, path in enumerate(ppaths):
        nodes = [o] + [f'{o}_p{j}{i}' for i in range(1, len(path))] + [vdd]
        for i, (gt, w) in enumerate(path):
            s.pmos(nodes[i], gt, nodes[i+1], w, l=LP, why=why, b=vdd)


if __name__ == "__main__":
    overrides(P, float)
    s = Sch([('CLK','ipin'),('EN','ipin'),('WER','ipin'),('ENR','opin'),('CM','opin'),('PDM','opin'),('WSK','opin'),
             ('PCW','opin'),('NCW','opin'),('NCWB','opin'),('NDW','opin'),('NDB','opin'),('PGB','opin'),('WRDY','opin'),
             ('VDDP','ipin'),('VDD','iopin'),('VSS','iopin')])
    s.text('svlctl: SVL mode control, always on from VDD. ENR = EN at CLK rise, ENP = old ENR. Idle = read levels: pSm on, pSw off, bias on.')
    s.text('WRITE = CLKd.ENR.ENP.WER (CLKd: CLK delayed, rise after ENR has fallen at a hold edge, fall after ctl\'s word line); WER only meets ENR-gated stacks (it floats in hold).')
    s.text('CM = not(ENR.not WRITE); PDM low pulse as CM rises, re-armed as soon as CM falls; PCW = not WRITE; WSK = WRITE; NDW high pulse when WRITE falls and when ENR falls;')
    s.text('VPOK (= NCW): set when VDDP is up (skewed NAND on VDDP), held until ENR falls; NCWB = not VPOK (WL/RWL clamps, W-SVL clamp); NDB = VPOK; PGB = not ENR.')
    s.text('WRDY = CLK and RP high: RP is a replica of pSw (the same pMOS stack, scaled) charging a MIM from 0 in a write, reset otherwise: a delay of the same devices sized at ss with twice the margin.')
    s.text('Hold (ENR = 0; ENP = 0, or 1 if the clock stops after the hold edge; CLK either; WER floats): each device that is off in hold with full VDS')
    s.text('sits in a stack with a second off device; drivers of access-only outputs (WSK, NDW, NDB, WRDY) run from VDDP (down in hold: nothing leaks); their inputs stay on VDD and hold them low.')
    H = 'off in hold: 2-stack'
    a, b = 0.15, 0.3
    s.dff('xenr', 'EN', 'CLK', 'ENR', 'ENR: EN captured at CLK rise (ENR = 0 after the power-up clock)')
    s.dff('xenp', 'ENR', 'CLK', 'enp', 'ENP: ENR of the previous edge (wake cycle: ENR and not ENP)')
    s.g('enrb', [[('ENR', a), ('ENR', a)]], [[('ENR', 0.45)]], why='enrb = not ENR: NCW and the hold-entry one-shot; '+H+', pMOS on in hold')
    # CLK delay: rise ~0.4 ns at ss (past ENR's clock-to-Q at a hold edge), fall later (ctl's word line falls first)
    s.g('c1', [[('CLK', a), ('CLK', a)]], [[('CLK', a), ('CLK', a)]], why='CLKd stage 1: min x2 both sides (CLK either in hold: stacks)')
    s.cap('c1', 'VSS', P['c1c'], P['c1c'], why=f'CLKd delay load: cap_cmim {P["c1c"]:g}x{P["c1c"]:g} um')
    s.g('ckd', [[('c1', a), ('c1', a)]], [[('c1', a), ('c1', a)]], why='CLKd stage 2: min x2 both sides')
    s.cap('ckd', 'VSS', P['c2c'], P['c2c'], why=f'CLKd delay load: cap_cmim {P["c2c"]:g}x{P["c2c"]:g} um: CLKd falls 0.6-0.7 ns after CLK at ss, so a write\'s restore (WSK off, pSm on, the NDW pulse) starts after ctl\'s word line has fallen')
    s.g('ckb', [[('CLK', a), ('CLK', a)]], [[('CLK', a), ('CLK', a)]], why='ckb = not CLK for WRDY: min x2 both sides')
    # write decision
    w = P['wrn']
    # wrb = not WRITE, WRITE = (CLK or CLKd).WER.ENP.(EN or WRITE).ENR: set at the CLK rise only if EN is still high
    # (EN = 0 at a hold edge, where ENR falls late: no step glitches), then held by WRITE itself until CLKd falls
    s.nmos('wrb', 'CLK', 'wr1', w, why=f'wrb pull-down: CLK (or CLKd, in parallel) next to the output: the write step starts at the CLK rise; nMOS {w:g}')
    s.nmos('wrb', 'ckd', 'wr1', w, why='CLKd in parallel with CLK: WRITE lasts until CLKd falls (after the word line)')
    s.nmos('wr1', 'WER', 'wr2', w, why='WER (ctl\'s latch, stable while CLK is high; floats in hold: only in this ENR-gated stack)')
    s.nmos('wr2', 'enp', 'wr3', w, why='ENP: no write step in the wake cycle')
    s.nmos('wr3', 'EN', 'wr4', w, why='EN (the pin, held t_AH after the edge): a write step is set only if EN is high at the edge, so a hold edge, where ENR falls about 1 ns after CLK at ss, raises no WRITE')
    s.nmos('wr3', 'WRITE', 'wr4', w, why='WRITE holds itself once set (EN may change after t_AH)')
    s.nmos('wr4', 'ENR', 'wr5', w, why='ENR doubled ('+H+')')
    s.nmos('wr5', 'ENR', 'VSS', w, why='ENR doubled ('+H+')')
    s.pmos('wrb', 'CLK', 'wrp1', a, why='wrb pull-ups: CLK and CLKd both low, or WER, ENP or ENR low, or EN and WRITE both low (on in hold: ENR)')
    s.pmos('wrp1', 'ckd', 'VDD', a, why='in series with the CLK pMOS: min')
    s.pmos('wrb', 'WER', 'VDD', a, why='WER low: min')
    s.pmos('wrb', 'enp', 'VDD', a, why='ENP low: min')
    s.pmos('wrb', 'ENR', 'VDD', a, why='ENR low (on in hold, no VDS): min')
    s.pmos('wrb', 'EN', 'wrp2', a, why='EN and WRITE both low: min')
    s.pmos('wrp2', 'WRITE', 'VDD', a, why='in series with the EN pMOS: min')
    gl(s, 'WRITE', [[('wrb', 0.45)]], [[('wrb', b), ('wrb', b)]], why='WRITE: nMOS on in hold; pMOS 0.3/0.3 x2 ('+H+', L 0.3: a quarter of the off current)')
    pn = P['pcwn']
    s.g('PCW', [[('WRITE', pn), ('WRITE', pn)]], [[('WRITE', P['pcwp'])]], why=f'PCW = not WRITE into pSw (32u/0.3u, about 90 fF): nMOS {pn:g} x2 ({H}), the write-entry edge; pMOS {P["pcwp"]:g} (on in hold: no leakage cost) turns pSw off fast at the write\'s end, before the NDW pulse pulls V_W down')
    s.g('WSK', [[('wrb', b)]], [[('wrb', P['wskp'])]], vdd='VDDP', why=f'WSK = WRITE into the M-SVL sink and write base leg (about 15 fF): pMOS {P["wskp"]:g} on VDDP (nothing leaks in hold), nMOS on in hold')
    c = P['cmn']
    s.g('CM', [[('wrb', c), ('ENR', c), ('ENR', c)]], [[('ENR', 0.6)], [('wrb', 0.6)]],
        why=f'CM = not(ENR.not WRITE) into pSm (20-50 fF): nMOS {c:g} x3 (the restore at the CLK fall), ENR doubled ('+H+'); pMOS wrb 0.6 (write entry), ENR 0.6 (hold entry: CM must rise fast, or the hold-entry PDM pulse was 0.16 ns at tt and none at sf with 0.3)')
    # PDM: low pulse when CM rises (write entry, hold entry)
    gl(s, 'cmb', [[('CM', b)]], [[('CM', a), ('CM', a)]], why='cmb = not CM: min, pMOS '+H+' at L 0.3')
    s.g('cmd', [[('cmb', a), ('cmb', a)]], [[('cmb', b)]], why='cmd = CM delayed: nMOS min x2 ('+H+') into a MIM load')
    s.cap('cmd', 'VSS', P['cmdc'], P['cmdc'], why=f'cmd load: cap_cmim {P["cmdc"]:g}x{P["cmdc"]:g} um')
    gl(s, 'readd', [[('cmd', a), ('cmd', a)]], [[('cmd', a), ('cmd', a)]], why='readd = not CM delayed (falls after CM rises): min x2 both sides, pMOS at L 0.3 (off in hold)')
    rw_, rl_ = P['readdcw'], P['readdcl']
    # re-arm: the cmd pull-up above recharges readd's MIM only after cmb and cmd have turned, and far too slowly for a
    # write that follows a write (readd at 0.42 V at ss when CM rose again 5 ns later: no PDM pulse); this stack on CM
    # recharges it from the CM fall, and is off before cmd rises at the next CM rise, so the pulse's end is unchanged
    s.pmos('readd', 'CM', 'readd_c1', rw_, l=rl_, why=f'readd re-arm on CM: {rw_:g}/{rl_:g} um x2 brings readd back to VDD within t_CKL at ss after a write; L 0.13 for the least gate load on CM (0.3/0.3 moved V_M at the word line 0.8 mV at ff); {H} (about 0.2 nA at ff, 85 C)')
    s.pmos('readd_c1', 'CM', 'VDD', rw_, l=rl_, why=f'readd re-arm on CM, upper of the stack: {rw_:g}/{rl_:g} um')
    s.cap('readd', 'VSS', P['readdc'], P['readdc'], why=f'readd load: cap_cmim {P["readdc"]:g}x{P["readdc"]:g} um: with cmd sets the PDM width (V_M under its write level at ss, code 15); 3.2 um gave no PDM pulse at all in svlctl_modes (40 fF on PDM) at ss and ff')
    q_ = P['pdmn']
    s.g('PDM', [[('CM', q_), ('readd', q_), ('readd', q_)]], [[('CM', b)], [('readd', a)]],
        why=f'PDM into pSmd (~20 fF): low while CM = 1 and readd = 1; nMOS {q_:g} x3, readd doubled ('+H+')')
    # NDW: high pulse when WRITE falls (the restore after a write) and when ENR falls (hold entry)
    s.g('wrdb', [[('WRITE', a), ('WRITE', a)]], [[('WRITE', a)]], why='wrdb = not WRITE delayed: nMOS min x2 ('+H+') into a MIM load')
    s.cap('wrdb', 'VSS', P['wrdc1'], P['wrdc1'], why=f'wrdb load: cap_cmim {P["wrdc1"]:g}x{P["wrdc1"]:g} um')
    gl(s, 'wrd', [[('wrdb', a)]], [[('wrdb', a), ('wrdb', a)]], why='wrd = WRITE delayed (falls after WRITE falls): min, pMOS '+H+' at L 0.3')
    s.cap('wrd', 'VSS', P['wrdc2'], P['wrdc2'], why=f'wrd load: cap_cmim {P["wrdc2"]:g}x{P["wrdc2"]:g} um: sets the NDW width after a write')
    gl(s, 'enrd', [[('enrb', a), ('enrb', a)]], [[('enrb', a), ('enrb', a)]], why='enrd = ENR delayed (falls after enrb rises): min x2 into a MIM load, pMOS '+H+' at L 0.3')
    s.cap('enrd', 'VSS', 2.5, 2.5, why='enrd load: cap_cmim 2.5x2.5 um: sets the hold-entry NDW width')
    s.g('ndwb', [[('wrb', 0.6), ('wrd', 0.6), ('wrd', 0.6)], [('enrb', P['hbn']), ('enrd', P['hbn']), ('enrd', P['hbn'])]], [],
        why=f'ndwb pull-down: write-end branch wrb.wrd.wrd 0.6 x3; hold branch enrb.enrd.enrd {P["hbn"]:g} ('+H+'), strong against the decaying enrd pMOS')
    for g_, ww in (('wrb', b), ('wrd', 1.0)):
        s.pmos('ndwb', g_, 'ndwb_pm', ww, why='ndwb pull-up group A (wrb or wrd low): on in hold; wrd 1.0 ends the write-end pulse')
    for g_, ww in (('enrb', 1.0), ('enrd', P['hbp'])):
        s.pmos('ndwb_pm', g_, 'VDD', ww, why='ndwb pull-up group B (enrb or enrd low): on in hold; enrd (weak, it decays during the pulse) ends the hold-entry pulse')
    p = P['ndwp']
    s.g('NDW', [[('ndwb', 0.45)]], [[('ndwb', p)]], vdd='VDDP', why=f'NDW into nSwd (about 30 fF): pMOS {p:g} on VDDP, one device (down in hold: nothing leaks; the hold-entry pulse comes while VDDP decays), nMOS 0.45 on in hold')
    # VDDP detector and wake latch: vplb = not(ENR.(VDDP + NCW)); NCW = not vplb is VPOK (as built)
    vn, vp = P['vpn'], P['vpp']
    s.nmos('vplb', 'VDDP', 'vplb_x', vn, l=P['vpl'], why=f'VDDP sense nMOS {vn:g}/{P["vpl"]:g} um, weak (long) against the pMOS: '
           'vplb falls only once the VDDP pMOS is near its threshold, VDDP about VDD - |Vtp| + 0.1 V')
    s.nmos('vplb', 'NCW', 'vplb_x', a, why='latch: NCW (VPOK) holds vplb low through dips of VDDP in access')
    s.nmos('vplb_x', 'ENR', 'vplb_y', a, why='ENR doubled ('+H+'): clears the latch at hold entry')
    s.nmos('vplb_y', 'ENR', 'VSS', a, why='ENR doubled ('+H+')')
    s.pmos('vplb', 'ENR', 'VDD', a, why='vplb high whenever ENR = 0: on in hold, no VDS')
    s.pmos('vplb', 'VDDP', 'vplb_z', vp, why=f'VDDP sense pMOS {vp:g}: strong, so the trip sits high (VDDP low in hold: on, no VDS)')
    s.pmos('vplb_z', 'NCW', 'VDD', vp, why='latch: in series with the sense pMOS, off once VPOK is set')
    gl(s, 'NCW', [[('vplb', b)]], [[('vplb', b), ('vplb', b)]], why='NCW = VPOK into nSw gates and hold switch (~50 fF, changes at hold entry/exit only): 0.3, pMOS '+H+' at L 0.3')
    s.g('NCWB', [[('NCW', a), ('NCW', a)]], [[('NCW', b)]], why='NCWB = not VPOK, on VDD (always on): gates of the 17 WL/RWL clamps (0.15/0.13 each, about 10 pA of gate tunnelling each at ff in hold) and wire; nMOS min x2 ('+H+'), pMOS 0.3 (on in hold)')
    s.g('NDB', [[('vplb', a)]], [[('vplb', b)]], vdd='VDDP', why='NDB = VPOK into the bias gate (0.5u x 20u, ~0.1 pF; on in access only): pMOS 0.3 on VDDP (up only once VPOK is set), nMOS on in hold')
    n_, p_ = P['pgn'], P['pgp']
    s.g('PGB', [[('ENR', n_), ('ENR', n_)]], [[('ENR', p_)]],
        why=f'PGB into the header gate (100-200 fF): nMOS {n_:g} x2 ({H}); pMOS {p_:g} is on in hold')
    # WRDY: replica of pSw (gates NCWB and PCW, the same pMOS, scaled) charges RP from 0; reset while PCW = 1
    r = P['rpw']
    s.pmos('rpa', 'NCWB', 'VDDP', r, l=P['rpl'], why=f'replica of pSw upper (32u/0.3u, gate NCWB): {r:g}/{P["rpl"]:g} um, 1/32 scale; from VDDP (a little under VDD in access: the replica is slower, never early; down in hold: it leaks nothing, 0.5 nA at ff from VDD)')
    s.pmos('RP', 'PCW', 'rpa', r, l=P['rpl'], why=f'replica of pSw (32u/0.3u, gate PCW): {r:g}/{P["rpl"]:g} um; with C_RP it charges RP from 0 as pSw charges C_W: from 0, lower than any V_W(read), so it is never early')
    s.cap('RP', 'VSS', P['rpc'], P['rpc'], why=f'C_RP: cap_cmim {P["rpc"]:g}x{P["rpc"]:g} um, sized at ss so that WRDY rises once V_W is within 15 mV of VDD (twice the 30 mV margin) from code 0')
    s.nmos('RP', 'PCW', 'VSS', a, why='RP reset (gate PCW): RP at 0 outside a write and in hold')
    s.g('rpb', [[('RP', a), ('RP', a)]], [[('RP', a)]], why='rpb = not RP: nMOS min x2 ('+H+')')
    s.g('WRDY', [[('rpb', b)], [('ckb', b)]], [[('rpb', P['wrdyp']), ('ckb', P['wrdyp'])]], vdd='VDDP',
        why=f'WRDY = CLK.RP into ctl (~10 fF): pMOS {P["wrdyp"]:g} x2 on VDDP (down in hold: nothing leaks), nMOS on in hold')
    s.write('cells/svlctl.sch')
