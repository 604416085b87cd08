#!/usr/bin/env python3
"""Types out cells/ctl.sch: the access control on VDDP (off in hold; inputs from iso's gates): A, WE, EN and ENR
latches open while CLK is low, ACCESS, the D registers (cells/dff.sym, clocked on writes only), RBL precharge, the
arm latch, and the WLEN, WEN, SAE, QEN and PREB drivers. key=value arguments try another size of P (a trial)."""
from schgen import Sch, overrides

# um. Sizes in the access path (stage times in docs/design.md, read cycle):
#   ckw*: CLKI inverter for WLEN; wl*: the WLEN gate (AOI21) into 17 row gates; tr*: RBL trip inverter;
#   s0*: the SAE/QEN stage (NAND3); sae*, qen*: drivers into the 16 columns and wire (about 110 fF each)
P = dict(ckwn=1.0, ckwp=1.5, wlp=3.0, wln=1.0, trn=0.2, trp=1.5, s0n=1.2, s0p=0.8, saen=1.5, saep=3.0,
         qenn=1.0, qenp=2.0, rblp=0.6)

if __name__ == "__main__":
    overrides(P, float)
    ports = [('CLK','ipin')] + [(f'A{i}','ipin') for i in range(4)] + [(f'D{i}','ipin') for i in range(16)]
    ports += [('WE','ipin'), ('EN','ipin'), ('ENR','ipin')]
    ports += [(f'AR{i}','opin') for i in range(4)] + [(f'DR{i}','opin') for i in range(16)]
    ports += [('WER','opin'),('PREB','opin'),('WLEN','opin'),('WEN','opin'),('SAE','opin'),('QEN','opin'),('RBL','iopin'),
              ('WRDY','ipin'),('VDDP','iopin'),('VDD','iopin'),('VSS','iopin')]
    s = Sch(ports)
    s.text('ctl: access control on VDDP (off in hold). A, WE, EN and ENR pass latches open while CLK is low (closed at the edge):')
    s.text('AR and WER are the latch outputs, so the row is decoded before the edge. ACCESS = ENL.ENRL (EN of this edge, ENR of the')
    s.text('last: svlctl\'s register changes after the edge). Read: WLEN = CLK.ACCESS.not WER.not SAE, one AOI gate after the CLK inverter')
    s.text('(the rest is ready while CLK is low). Write: WLEN = WEN = CLK.ACCESS.WER.WRDY. PREB (precharge off) = CLK.ACCESS or WLEN delayed.')
    s.text('ARM = RBL high.ACCESS.not WER when CLK rose (latch open while CLK low); SAE = QEN = CLK.ARM.(RBL below its trip inverter),')
    s.text('both from the one stage s0. D -> DR: registers clocked by CLK.WER.ACCESS. VDD: only the RBL precharge pMOS\'s n-well (F14).')
    V = 'VDDP'
    G = lambda o, n, p, why='': s.g(o, n, p, why=why, vdd=V)
    inv = lambda o, i, wn, wp, why='': G(o, [[(i, wn)]], [[(i, wp)]], why)

    # --- clocks
    inv('ckw', 'CLK', P['ckwn'], P['ckwp'], f'CLK inverter for WLEN alone: {P["ckwn"]:g}/{P["ckwp"]:g} drives the WLEN gate\'s '
        f'CLK pair ({P["wln"]:g} + {P["wlp"]:g} um, about 6 fF); its own stage, so the latches\' clock load is off this path')
    inv('ck1', 'CLK', 0.6, 1.2, 'CLK inverter for the latches and registers: 0.6/1.2 (ck1 = not CLK, opens the latches)')
    inv('cki', 'ck1', 0.6, 1.2, 'CLK buffer: 0.6/1.2 into 7 latch clocks, the register clock gate and the SAE stage (~12 fF)')

    def latch(d, q, wn, wp, why, tag):
        """q = d while CLK is low; held while CLK is high. Output inverter wn/wp."""
        m, mb = f'{tag}m', f'{tag}mb'
        s.tg(d, m, 'ck1', 'cki', 0.3, 0.3, why=f'{why}: input TG 0.3, open while CLK = 0' if why else '', vdd=V)
        inv(mb, m, 0.3, 0.6, 'latch inverter 0.3/0.6' if why else '')
        s.cinv(m, mb, 'cki', 'ck1', 0.15, 0.15, why='keeper, on while CLK = 1: min' if why else '', vdd=V)
        inv(q, mb, wn, wp, f'latch output {wn:g}/{wp:g}' if why else '')

    # --- address and WE latches (open while CLK low: the row is decoded before the edge)
    for i in range(4):
        latch(f'A{i}', f'AR{i}', 0.6, 1.2, 'address latch (AR to 2 predecoder inputs, about 3 fF, and 3 fF of wire)' if i == 0 else '',
              f'a{i}')
    latch('WE', 'WER', 1.0, 2.0, 'WE latch: WER 1.0/2.0 drives svlctl (wire about 20 fF) and the WLEN/WEN/register gates', 'we')
    inv('werb', 'WER', 0.3, 0.6, 'not WER: 0.3/0.6')
    # --- EN and ENR latches, ACCESS
    G('en1', [[('EN', 0.15), ('EN', 0.15)]], [[('EN', 0.15), ('EN', 0.15)]],
      'EN delay 1 of 2: min x2 stacks (slow on purpose): at a wake iso releases ENI and CLKI on the same '
      'VPOK (NCW) edge, ENI first (a lighter load); the delay lets CLK close the EN latch first, so the wake cycle has '
      'ENL = 0 whatever CLK does (review G2). Costs EN set-up time only')
    s.ncap('en1', 1.0, 0.5, why='EN delay load: nMOS 1.0x0.5 (~4 fF)')
    G('en2', [[('en1', 0.15), ('en1', 0.15)]], [[('en1', 0.15), ('en1', 0.15)]], 'EN delay 2 of 2: min x2 stacks')
    s.ncap('en2', 1.0, 0.5, why='EN delay load: nMOS 1.0x0.5 (~4 fF)')
    latch('en2', 'ENL', 0.3, 0.6, 'EN latch', 'en')
    G('enr1', [[('ENR', 0.15), ('ENR', 0.15)]], [[('ENR', 0.15), ('ENR', 0.15)]],
      'ENR delay 1 of 2: min x2 stacks (slow on purpose): svlctl\'s register changes ENR 0.2-0.5 ns after the CLK pin, about '
      'when this latch closes; the delay keeps the last edge\'s ENR in it (ENR changes only at hold and wake edges)')
    s.ncap('enr1', 0.5, 0.5, why='ENR delay load: nMOS 0.5x0.5 (~2 fF)')
    G('enr2', [[('enr1', 0.15), ('enr1', 0.15)]], [[('enr1', 0.15), ('enr1', 0.15)]], 'ENR delay 2 of 2: min x2 stacks')
    s.ncap('enr2', 0.5, 0.5, why='ENR delay load: nMOS 0.5x0.5 (~2 fF)')
    latch('enr2', 'ENRL', 0.3, 0.6, 'ENR latch (holds the last edge\'s ENR through the high phase)', 'enrl')
    G('accb', [[('ENL', 0.3), ('ENRL', 0.3)]], [[('ENL', 0.3)], [('ENRL', 0.3)]], 'not ACCESS: NAND2 0.3')
    inv('acc', 'accb', 0.45, 0.9, 'ACCESS: 0.45/0.9 into 5 gate inputs')

    # --- read and write preparation (static while CLK is low)
    G('rdb', [[('s0', 0.6), ('acc', 0.6), ('werb', 0.6)]], [[('s0', 0.6)], [('acc', 0.3)], [('werb', 0.3)]],
      'not(ACCESS.not WER.not SAE) (s0 = not SAE): NAND3, s0 at the top and its pMOS 0.6: SAE ends WLEN two stages after s0')
    G('wrb', [[('WRDY', 0.3), ('acc', 0.3), ('WER', 0.3)]], [[('WRDY', 0.3)], [('acc', 0.3)], [('WER', 0.3)]],
      'not(ACCESS.WER.WRDY): NAND3 0.3 (WRDY is low outside a write\'s high phase)')
    # WLEN = not(ckw + rdb.wrb): AOI21, the one gate after the CLK inverter
    s.pmos('wlx', 'ckw', V, P['wlp'], why=f'WLEN AOI21 pull-up: CLK pMOS {P["wlp"]:g} in series with rdb || wrb: WLEN into the 17 '
           'row NAND3 tops (about 27 fF) and 10 fF of wire: CLK to WLEN 50 % 0.26 ns at ss from a sharp CLK (ctl_seq), 0.34 ns '
           'from iso\'s CLKI (read-path slice)', b=V)
    s.pmos('WLEN', 'rdb', 'wlx', P['wlp'], why=f'read pMOS {P["wlp"]:g}', b=V)
    s.pmos('WLEN', 'wrb', 'wlx', P['wlp'] / 2, why=f'write pMOS {P["wlp"] / 2:g} (a write is not in the access time)', b=V)
    s.nmos('WLEN', 'ckw', 'VSS', P['wln'], why=f'CLK nMOS {P["wln"]:g}: WLEN falls at the CLK fall (a write\'s WL ends first)')
    s.nmos('WLEN', 'rdb', 'wlnx', P['wln'], why=f'rdb.wrb nMOS stack {P["wln"]:g}: WLEN falls when SAE fires in a read')
    s.nmos('wlnx', 'wrb', 'VSS', P['wln'], why='lower device of the rdb.wrb stack, same width')
    # WEN = CLK.ACCESS.WER.WRDY
    inv('wr', 'wrb', 0.3, 0.6, 'write granted: 0.3/0.6')
    G('wenb', [[('cki', 0.45), ('wr', 0.45)]], [[('cki', 0.45)], [('wr', 0.45)]], 'not(CLK.wr): NAND2 0.45')
    inv('WEN', 'wenb', 1.0, 2.0, 'WEN driver: 1.0/2.0 into ~110 fF')
    # --- D registers, clocked on write edges only
    G('gckb', [[('cki', 0.3), ('WER', 0.3), ('acc', 0.3)]], [[('cki', 0.3)], [('WER', 0.3)], [('acc', 0.3)]],
      'not(CLK.WER.ACCESS): NAND3 0.3 (WER is latched: stable while CLK is high)')
    inv('gck', 'gckb', 0.6, 1.2, 'gated clock: 0.6/1.2 drives 16 register clocks (~20 fF with wire)')
    for i in range(16):
        s.dff(f'xd{i}', f'D{i}', 'gck', f'DR{i}', 'data register, clocked on writes only' if i == 0 else '', vdd=V)
    # --- PREB = CLK.ACCESS or WLEN delayed: precharge off for an access cycle's high phase, on after the WL has fallen
    G('w1', [[('WLEN', 0.15), ('WLEN', 0.15)]], [[('WLEN', 0.15), ('WLEN', 0.15)]], 'WLEN delay stage 1: min x2 (slow on purpose)')
    s.ncap('w1', 0.5, 0.5, why='WLEN delay load: nMOS 0.5x0.5 (~2 fF)')
    G('wlend', [[('w1', 0.15), ('w1', 0.15)]], [[('w1', 0.15), ('w1', 0.15)]], 'WLEN delay stage 2: min x2')
    s.ncap('wlend', 0.5, 0.5, why='WLEN delay load: nMOS 0.5x0.5 (~2 fF)')
    G('preb0', [[('CLK', 0.6), ('acc', 0.6)], [('wlend', 0.3)]], [[('wlend', 0.6), ('CLK', 0.6)], [('wlend', 0.6), ('acc', 0.6)]],
      'not(CLK.ACCESS + WLEN delayed): AOI21 from CLK itself, so precharge is off two stages after CLK, before the WL rises')
    inv('PREB', 'preb0', 1.0, 2.0, 'PREB driver: 1.0/2.0 into ~110 fF')
    # --- replica bitline: precharge, trip, arm latch
    s.pmos('RBL', 'PREB', V, P['rblp'], why=f'RBL precharge {P["rblp"]:g}/0.13, n-well on VDD (off and reverse-biased in hold, '
           'F14): restores ~25 fF in ~0.3 ns while PREB = 0', b='VDD')
    inv('rblb', 'RBL', P['trn'], P['trp'], f'RBL trip inverter {P["trn"]:g}/{P["trp"]:g}: skewed high (0.58 V at ss, '
        '0.74 V at ff: a DC sweep) so that it trips early on the replica\'s slow fall, and its wide pMOS drives s0 fast; '
        'with the two stages after it it sets when SAE fires against the weak cell\'s split (docs/notes/replica-k.md)')
    G('rdn', [[('acc', 0.15), ('werb', 0.15)]], [[('acc', 0.15)], [('werb', 0.15)]], 'not(ACCESS.not WER): min')
    G('armd', [[('rblb', 0.15)], [('rdn', 0.15)]], [[('rblb', 0.3), ('rdn', 0.3)]], 'RBL high.ACCESS.not WER: NOR2 min')
    s.ncap('armd', 1.0, 0.5, why='armd load: nMOS 1.0x0.5 (~4 fF). Without it armd was ~1 fF of drains only: at the RBL trip '
           'rblb\'s edge lifted it above VDD (its pMOS turning off, its nMOS not yet on) and it then fell in one step '
           '(docs/notes/checkerboard-trip-step.md). The ARM latch is closed then; armd only has to rise in the low phase')
    latch('armd', 'ARM', 0.3, 0.6, 'ARM latch (open while CLK = 0: SAE armed only if RBL was high at the edge, R5)', 'arm')
    # --- SAE and QEN from one stage
    G('enk', [[('ARM', 0.3), ('cki', 0.3)]], [[('ARM', 0.3)], [('cki', 0.3)]], 'not(ARM.CLK): NAND2 0.3 (ready long before RBL trips)')
    inv('ena', 'enk', 0.45, 0.9, 'SAE enable ARM.CLK: 0.45/0.9 into the s0 stage')
    G('s0', [[('rblb', P['s0n']), ('ena', P['s0n'])]], [[('rblb', P['s0p'])], [('ena', P['s0p'])]],
      f'not(RBL low.ARM.CLK): NAND2 {P["s0n"]:g}/{P["s0p"]:g}, rblb at the top (it comes last): drives the SAE and QEN drivers '
      'and the WLEN end (about 12 fF)')
    inv('SAE', 's0', P['saen'], P['saep'], f'SAE driver {P["saen"]:g}/{P["saep"]:g}: 16 SA tails and isolation gates and wire '
        '(about 110 fF)')
    inv('QEN', 's0', P['qenn'], P['qenp'], f'QEN driver {P["qenn"]:g}/{P["qenp"]:g}, from SAE\'s own stage: the Q latch takes the '
        'SA only once S or SB has fallen (column), so QEN need not follow SAE')
    s.write('cells/ctl.sch')
