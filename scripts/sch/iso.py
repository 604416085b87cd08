#!/usr/bin/env python3
"""Types out cells/iso.sch: the hold boundary on VDD (always on) between the macro's pins and the gated periphery:
an isolation gate for every input that enters the VDDP domain (CLK into ctl, A0-A3, D0-D15, WE), forced low in hold
by PGB (XI = X and not PGB), and the Q clamps that hold Q0-Q15 low in hold. Sizes in um; key=value arguments try another size (a trial)."""
from schgen import Sch, overrides

P = dict(wn=0.15, wp=0.15, ckn=0.6, ckp=0.6, ckn2=0.6, ckp2=1.2, wq=0.15, enn=0.6, enp=0.3)
INS = [f'A{i}' for i in range(4)] + [f'D{i}' for i in range(16)] + ['WE']

if __name__ == "__main__":
    overrides(P, float)
    ports = [('CLK', 'ipin')] + [(n, 'ipin') for n in INS] + [('PGB', 'ipin'), ('CLKI', 'opin')]
    ports += [(n + 'I', 'opin') for n in INS] + [(f'Q{i}', 'iopin') for i in range(16)] + [('VDD', 'iopin'), ('VSS', 'iopin')]
    s = Sch(ports)
    s.text('iso: the hold boundary, always on from VDD. Each input X into the VDDP domain passes XI = NOT NAND(X, EN, EN), EN = NOT PGB:')
    s.text('X in access, 0 in hold (PGB = 1), whatever the pin does, so no pin drives a VDDP node or n-well in hold.')
    s.text('Q0-Q15: an nMOS clamp on each (gate PGB) holds Q low in hold, when the column\'s Q latch is unpowered.')
    s.text('Hold leakage (ff/85C/1.32V: a 0.3 um pMOS off alone leaks 1.6 nA, a 2-stack 0.5 nA, an on 1 um nMOS 0.3 nA of gate current):')
    s.text('the NAND holds two off EN nMOS in series (its output is 1), the output inverter a 3-stack of off pMOS (its output is 0);')
    s.text('nothing else has VDS across it. EN is made here once from PGB, svlctl\'s header control (a strong driver).')
    s.g('EN', [[('PGB', P['enn']), ('PGB', P['enn'])]], [[('PGB', P['enp'])]],
        why=f'EN = not PGB for the 21 gates (~42 min gates and wire, ~15 fF): nMOS {P["enn"]:g} x2 (off in hold, 2-stack), pMOS {P["enp"]:g} on in hold')
    # CLK into ctl: wider, it is in the access path (CLK pin to ctl's registers)
    s.g('ckb', [[('CLK', P['ckn']), ('EN', P['ckn']), ('EN', P['ckn'])]], [[('CLK', P['ckp'])], [('EN', 0.15)]],
        why=f'CLK stage 1 NAND(CLK, EN, EN): nMOS {P["ckn"]:g} x3 (EN doubled: off in hold), pMOS {P["ckp"]:g}: falls on CLK rise')
    s.g('CLKI', [[('ckb', P['ckn2'])]], [[('ckb', P['ckp2'])] * 3],
        why=f'CLKI = not ckb into ctl\'s clock inverter (~3 fF and ~15 fF of wire): pMOS {P["ckp2"]:g} x3 (off in hold, 3-stack) '
            'for the rising edge, nMOS {P["ckn2"]:g}')
    for n in INS:
        first = n == 'A0'
        wn, wp = P['wn'], P['wp']
        s.g(n.lower() + 'b', [[(n, wn), ('EN', wn), ('EN', wn)]], [[(n, wn)], [('EN', wn)]],
            why=f'input stage 1 NAND({n}, EN, EN): min devices, EN doubled (off in hold: 2-stack); the pin sees ~0.5 fF' if first else '')
        s.g(n + 'I', [[(n.lower() + 'b', wn)]], [[(n.lower() + 'b', wp)] * 3],
            why=f'{n}I = not {n.lower()}b into a ctl register input (~2 fF and wire): nMOS min, pMOS {wp:g} x3 (off in hold, 3-stack); '
                'edges ~0.5 ns at ss, within the 5 ns set-up' if first else '')
    for i in range(16):
        s.nmos(f'Q{i}', 'PGB', 'VSS', P['wq'],
               why=f'Q clamp {P["wq"]:g}/0.13: on in hold (PGB = 1), beats the column\'s Q keeper (0.15/0.5 pMOS, a few uA) '
                   'while VDDP decays; no VDS in hold (gate current only); off in access (adds ~0.2 fF to Q)' if i == 0 else '')
    s.write('cells/iso.sch')
