#!/usr/bin/env python3
"""Types out cells/iso.sch: the hold boundary on VDD (always on) between the macro's pins and the gated periphery:
an isolation gate for every input that enters the VDDP domain (CLK into ctl, A0-A3, D0-D15, WE, EN), forced low until
VDDP is up (XI = X and VPOK; VPOK is svlctl's NCW: 0 in hold, set at a wake once VDDP is up), and the Q clamps that
hold Q0-Q15 low while VPOK is 0. Sizes in um; key=value arguments try another size (a trial)."""
from schgen import Sch, overrides

P = dict(sn=3, sp=4, wn=0.15, wp=0.15, ckn=0.6, ckp=0.6, ckn2=0.6, ckp2=1.2, wq=0.15, enn=0.6, enp=0.3)
INS = [f'A{i}' for i in range(4)] + [f'D{i}' for i in range(16)] + ['WE', 'EN']

if __name__ == "__main__":
    overrides(P, float)
    ports = [('CLK', 'ipin')] + [(n, 'ipin') for n in INS] + [('NCW', 'ipin'), ('CLKI', 'opin')]
    ports += [(n + 'I', 'opin') for n in INS] + [(f'Q{i}', 'iopin') for i in range(16)] + [('VDD', 'iopin'), ('VSS', 'iopin')]
    s = Sch(ports)
    s.text('iso: the hold boundary, always on from VDD. Each input X into the VDDP domain passes XI = NOT NAND(X, NCW, NCW, NCW), NCW = VPOK (the pin EN is one such X):')
    s.text('X in access, 0 in hold and at a wake until VDDP is up, whatever the pin does: no pin drives a VDDP node or n-well in hold, and ctl')
    s.text('sees no clock edge while VDDP is partly up (at ss its registers were clocked at VDDP = 0.3 V in the wake cycle and sat metastable).')
    s.text('Q0-Q15: an nMOS clamp on each (gate ISOB = not VPOK) holds Q low while the column\'s Q latch is unpowered or powering up.')
    s.text('Hold leakage (ff/85C/1.32V: a 0.3 um pMOS off alone leaks 1.6 nA, a 2-stack 0.5 nA, an on 1 um nMOS 0.3 nA of gate current):')
    s.text('each input NAND holds three off NCW nMOS in series (its output is 1), its output inverter a 4-stack of off pMOS (output 0);')
    s.text('nothing else has VDS across it. The enable is NCW itself (svlctl\'s VPOK latch, 0.3 um driver); ISOB = not NCW drives the clamps.')
    s.text('Input gates (A, D, WE, EN; not CLK) at 3 + 4 stacks: with EN added, 22 of them, iso takes 5.54 nA (inputs low) and 6.01 nA')
    s.text('(high) at ff/85C/1.32V against 6.67 and 7.87 nA for the 21 gates of 2 + 3 stacks before (operating point, iso alone, NCW = 0;')
    s.text('docs/notes/iso-en-gate.md). The cost is a slower input edge (set-up time), not the access path.')
    s.g('ISOB', [[('NCW', P['enn']), ('NCW', P['enn'])]], [[('NCW', P['enp'])]],
        why=f'ISOB = not NCW for the 16 Q clamps (~16 min gates and wire): nMOS {P["enn"]:g} x2 (off in hold, 2-stack), pMOS {P["enp"]:g} on in hold')
    # CLK into ctl: wider, it is in the access path (CLK pin to ctl's registers)
    s.g('ckb', [[('CLK', P['ckn']), ('NCW', P['ckn']), ('NCW', P['ckn'])]], [[('CLK', P['ckp'])], [('NCW', 0.15)]],
        why=f'CLK stage 1 NAND(CLK, NCW, NCW): nMOS {P["ckn"]:g} x3 (NCW doubled: off in hold), pMOS {P["ckp"]:g}: falls on CLK rise')
    s.g('CLKI', [[('ckb', P['ckn2'])]], [[('ckb', P['ckp2'])] * 3],
        why=f'CLKI = not ckb into ctl\'s clock inverter (~3 fF and ~15 fF of wire): pMOS {P["ckp2"]:g} x3 (off in hold, 3-stack) '
            'for the rising edge, nMOS {P["ckn2"]:g}')
    for n in INS:
        first = n == 'A0'
        wn, wp = P['wn'], P['wp']
        sn, sp = int(P['sn']), int(P['sp'])
        s.g(n.lower() + 'b', [[(n, wn)] + [('NCW', wn)] * sn], [[(n, wn)], [('NCW', wn)]],
            why=f'input stage 1 NAND({n}, NCW x{sn}): min devices, NCW repeated (off in hold: a {sn}-stack); the pin sees ~0.5 fF' if first else '')
        s.g(n + 'I', [[(n.lower() + 'b', wn)]], [[(n.lower() + 'b', wp)] * sp],
            why=f'{n}I = not {n.lower()}b into a ctl latch input (~2 fF and wire): nMOS min, pMOS {wp:g} x{sp} (off in hold, {sp}-stack); '
                'its slow rising edge adds to the set-up time, not to the access path' if first else '')
    for i in range(16):
        s.nmos(f'Q{i}', 'ISOB', 'VSS', P['wq'],
               why=f'Q clamp {P["wq"]:g}/0.13: on in hold (ISOB = 1), beats the column\'s Q keeper (0.15/0.5 pMOS, a few uA) '
                   'while VDDP decays; no VDS in hold (gate current only); off in access (adds ~0.2 fF to Q)' if i == 0 else '')
    s.write('cells/iso.sch')
