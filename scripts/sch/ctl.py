#!/usr/bin/env python3
"""Types out cells/ctl.sch: the access control on VDDP: A, WE and D registers (cells/dff.sym; WE typed here, fast),
the data-register clock gate, RBL precharge and arm latch, and the SAE, QEN, WLEN, WEN and PREB drivers."""
from schgen import Sch


if __name__ == "__main__":
    ports = [('CLK','ipin')] + [(f'A{i}','ipin') for i in range(4)] + [(f'D{i}','ipin') for i in range(16)] + [('WE','ipin')]
    ports += [(f'AR{i}','opin') for i in range(4)] + [(f'DR{i}','opin') for i in range(16)]
    ports += [('WER','opin'),('PREB','opin'),('WLEN','opin'),('WEN','opin'),('SAE','opin'),('QEN','opin'),('RBL','iopin'),('RDY','ipin'),
              ('VDDP','iopin'),('VSS','iopin')]
    s = Sch(ports)
    s.text('ctl: access control on VDDP (off in hold). Registers: A -> AR, WE -> WER at CLK rise; D -> DR only on writes (clock gated by')
    s.text('a latch transparent while CLK is low, then CLK.WE). WLEN = RDY.not SAE; WEN = RDY.WER; PREB = RDY or WLEN delayed ~0.25 ns;')
    s.text('ARM = RBL high when RDY rose (latch open while RDY is low); SAE = RDY.not WER.ARM.(RBL below the inverter threshold); QEN = SAE buffered.')
    s.text('RBL is precharged to VDDP by a pMOS while PREB = 0. Sizes: drivers of PREB/WEN/SAE/QEN for ~110 fF (16 columns and wire).')
    V = 'VDDP'
    G = lambda o, n, p, why: s.g(o, n, p, why=why, vdd=V)
    G('ck1', [[('CLK', 0.6)]], [[('CLK', 1.2)]], 'CLK input inverter: 0.6/1.2, one load on the CLK pin; drives cki and the WE register slave pMOS')
    G('cki', [[('ck1', 0.6)]], [[('ck1', 1.2)]], 'CLK buffer: 0.6/1.2 drives 5 register clocks and the clock gate (~10 fF)')
    for i in range(4):
        s.dff(f'xa{i}', f'A{i}', 'cki', f'AR{i}', 'address register', vdd=V)
    # WE register: a fast master-slave flip-flop typed here (ctl is on VDDP, off in hold, so its devices need no stacking):
    # its slave opens on ck1 (one stage after CLK) through the TG pMOS. The read/write decision in svlctl waits for WER, so clock-to-WER is in the read access path (0.4 ns budget, ss)
    s.tg('WE', 'wm', 'ck1', 'cki', 0.3, 0.3, why='WE master TG, open while CLK = 0: 0.3', vdd=V)
    G('wmb', [[('wm', 0.3)]], [[('wm', 0.6)]], 'master inverter: 0.3/0.6')
    s.cinv('wm', 'wmb', 'cki', 'ck1', 0.15, 0.15, why='master keeper, on while CLK = 1: min', vdd=V)
    s.tg('wmb', 'ws', 'cki', 'ck1', 0.6, 0.6, why='slave TG, open while CLK = 1: 0.6 (the clock-to-WER path)', vdd=V)
    G('wsb', [[('ws', 0.15)]], [[('ws', 0.3)]], 'slave feedback inverter: min')
    s.cinv('ws', 'wsb', 'ck1', 'cki', 0.15, 0.15, why='slave keeper, on while CLK = 0: min', vdd=V)
    G('WER', [[('ws', 1.0)]], [[('ws', 2.0)]], 'WER = not ws (ws = not WE held): 1.0/2.0 drives svlctl (wire ~20 fF) and the WEN/SAE gates')
    G('werb', [[('WER', 0.3)]], [[('WER', 0.6)]], 'not WER for the SAE gate: 0.3/0.6')
    # clock gate for the data registers
    s.tg('WE', 'ln', 'ck1', 'cki', 0.15, 0.15, why='clock-gate latch input, open while CLK = 0: min', vdd=V)
    G('lnb', [[('ln', 0.15)]], [[('ln', 0.15)]], 'clock-gate latch inverter: min')
    s.cinv('ln', 'lnb', 'cki', 'ck1', 0.15, 0.15, why='clock-gate latch keeper, on while CLK = 1: min', vdd=V)
    G('gen', [[('lnb', 0.15)]], [[('lnb', 0.3)]], 'latched WE: min')
    G('gckb', [[('cki', 0.3), ('gen', 0.3)]], [[('cki', 0.3)], [('gen', 0.3)]], 'not(CLK.WE latched): 0.3')
    G('gck', [[('gckb', 0.6)]], [[('gckb', 1.2)]], 'gated clock: 0.6/1.2 drives 16 register clocks (~20 fF with wire)')
    for i in range(16):
        s.dff(f'xd{i}', f'D{i}', 'gck', f'DR{i}', 'data register, clocked on writes only', vdd=V)
    # RDY fan-out
    G('rdyb', [[('RDY', 0.3)]], [[('RDY', 0.6)]], 'not RDY: 0.3/0.6, one load on RDY')
    G('rdyi', [[('rdyb', 0.45)]], [[('rdyb', 0.9)]], 'RDY buffer: 0.45/0.9 into 5 gate inputs')
    # replica bitline: precharge, threshold, arm latch
    s.pmos('RBL', 'PREB', V, 0.6, why='RBL precharge: 0.6/0.13 restores ~25 fF in ~0.3 ns while PREB = 0', b=V)
    G('rblb', [[('RBL', 0.3)]], [[('RBL', 0.6)]], 'RBL threshold inverter: 0.3/0.6, trip near VDDP/2')
    s.tg('rblb', 'an', 'rdyb', 'rdyi', 0.15, 0.15, why='ARM latch input, open while RDY = 0: min', vdd=V)
    G('anb', [[('an', 0.15)]], [[('an', 0.3)]], 'ARM = not an: min')
    s.cinv('an', 'anb', 'rdyi', 'rdyb', 0.15, 0.15, why='ARM latch keeper, on while RDY = 1: min', vdd=V)
    # SAE
    G('s1b', [[('rdyi', 0.3), ('werb', 0.3)]], [[('rdyi', 0.3)], [('werb', 0.3)]], 'not(RDY.not WER): 0.3')
    G('s2b', [[('rblb', 0.3), ('anb', 0.3)]], [[('rblb', 0.3)], [('anb', 0.3)]], 'not(ARM.RBL low): 0.3')
    G('sae0', [[('s1b', 0.3)], [('s2b', 0.3)]], [[('s1b', 0.6), ('s2b', 0.6)]], 'SAE = not(s1b or s2b): 0.3/0.6')
    G('saeb', [[('sae0', 0.45)]], [[('sae0', 0.9)]], 'not SAE: 0.45/0.9 into the SAE driver and the WLEN gate')
    G('SAE', [[('saeb', 1.0)]], [[('saeb', 2.0)]], 'SAE driver: 1.0/2.0 into ~110 fF, ~0.1 ns edges at ss')
    G('qb', [[('SAE', 0.3)]], [[('SAE', 0.6)]], 'QEN buffer stage: 0.3/0.6 (QEN after SAE)')
    G('QEN', [[('qb', 1.0)]], [[('qb', 2.0)]], 'QEN driver: 1.0/2.0 into ~110 fF')
    # WLEN, WEN
    G('wl0b', [[('rdyi', 0.45), ('saeb', 0.45)]], [[('rdyi', 0.45)], [('saeb', 0.45)]], 'not(RDY.not SAE): 0.45')
    G('WLEN', [[('wl0b', 0.6)]], [[('wl0b', 1.2)]], 'WLEN driver: 0.6/1.2 into the row gates (~20 fF)')
    G('wenb', [[('rdyi', 0.45), ('WER', 0.45)]], [[('rdyi', 0.45)], [('WER', 0.45)]], 'not(RDY.WER): 0.45')
    G('WEN', [[('wenb', 1.0)]], [[('wenb', 2.0)]], 'WEN driver: 1.0/2.0 into ~110 fF')
    # PREB = RDY or WLEN delayed
    G('w1', [[('WLEN', 0.15), ('WLEN', 0.15)]], [[('WLEN', 0.15), ('WLEN', 0.15)]], 'WLEN delay stage 1: min x2 (slow on purpose)')
    s.ncap('w1', 0.5, 0.5, why='WLEN delay load: nMOS 0.5x0.5 (~2 fF)')
    G('wlend', [[('w1', 0.15), ('w1', 0.15)]], [[('w1', 0.15), ('w1', 0.15)]], 'WLEN delay stage 2: min x2')
    s.ncap('wlend', 0.5, 0.5, why='WLEN delay load: nMOS 0.5x0.5 (~2 fF)')
    G('preb0', [[('rdyi', 0.3)], [('wlend', 0.3)]], [[('rdyi', 0.6), ('wlend', 0.6)]], 'not(RDY or WLEN delayed): 0.3/0.6')
    G('PREB', [[('preb0', 1.0)]], [[('preb0', 2.0)]], 'PREB driver: 1.0/2.0 into ~110 fF')
    s.write('cells/ctl.sch')
