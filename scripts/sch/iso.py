#!/usr/bin/env python3
"""Types out cells/iso.sch: the hold boundary on VDD (always on) between the macro's pins and the gated periphery:
an isolation gate for every input that enters the VDDP domain (CLK into ctl, A0-A3, D0-D15, WE), forced low in hold
by PGB, and the Q clamps that hold Q0-Q15 low in hold. Sizes in um; key=value arguments try another size (a trial)."""
from schgen import Sch, overrides

P = dict(wn=0.15, wp=0.3, ckn=0.3, ckp=0.9, ckn2=0.6, ckp2=1.2, wq=0.3)
INS = [f'A{i}' for i in range(4)] + [f'D{i}' for i in range(16)] + ['WE']

if __name__ == "__main__":
    overrides(P, float)
    ports = [('CLK', 'ipin')] + [(n, 'ipin') for n in INS] + [('PGB', 'ipin'), ('CLKI', 'opin')]
    ports += [(n + 'I', 'opin') for n in INS] + [(f'Q{i}', 'iopin') for i in range(16)] + [('VDD', 'iopin'), ('VSS', 'iopin')]
    s = Sch(ports)
    s.text('iso: the hold boundary, always on from VDD. Each input X into the VDDP domain passes XI = NOR(NOR(X, PGB), PGB): X while')
    s.text('PGB = 0 (access), 0 while PGB = 1 (hold, VDDP off), whatever the pin does, so no pin drives a VDDP node or n-well in hold.')
    s.text('Q0-Q15: an nMOS clamp on each (gate PGB) holds Q low in hold, when the column\'s Q latch is unpowered.')
    s.text('Hold: every NOR output is 0 with its PGB nMOS on; each pull-up stack holds two off PGB pMOS in series (a 2-stack with full')
    s.text('VDS, ~0.1-0.2 nA at ff/85C/1.32V), the pull-downs and clamps have no VDS across them. PGB: svlctl\'s header control.')
    H = 'PGB doubled in the pull-up: off in hold, 2-stack'
    # CLK into ctl: both stages wider, it is in the access path (CLK pin to ctl's registers)
    s.g('ckb', [[('CLK', P['ckn'])], [('PGB', P['ckn'])]], [[('CLK', P['ckp']), ('PGB', P['ckp']), ('PGB', P['ckp'])]],
        why=f'CLK stage 1 NOR(CLK, PGB): pMOS {P["ckp"]:g} x3 ({H}), nMOS {P["ckn"]:g}: falls on CLK rise')
    s.g('CLKI', [[('ckb', P['ckn2'])], [('PGB', P['ckn2'])]], [[('ckb', P['ckp2']), ('PGB', P['ckp2']), ('PGB', P['ckp2'])]],
        why=f'CLKI = NOR(ckb, PGB) into ctl\'s clock inverter (~3 fF and ~15 fF of wire): pMOS {P["ckp2"]:g} x3 ({H}) '
            'for the rising edge, ~0.1 ns at ss')
    for n in INS:
        first = n == 'A0'
        wn, wp = P['wn'], P['wp']
        s.g(n.lower() + 'b', [[(n, wn)], [('PGB', wn)]], [[(n, wp), ('PGB', wp), ('PGB', wp)]],
            why=f'input stage 1 NOR({n}, PGB): min nMOS, pMOS {wp:g} x3 ({H}); the pin sees ~0.7 fF' if first else '')
        s.g(n + 'I', [[(n.lower() + 'b', wn)], [('PGB', wn)]], [[(n.lower() + 'b', wp), ('PGB', wp), ('PGB', wp)]],
            why=f'{n}I = NOR({n.lower()}b, PGB) into a ctl register input (~2 fF and wire): min; set-up 5 ns leaves room' if first else '')
    for i in range(16):
        s.nmos(f'Q{i}', 'PGB', 'VSS', P['wq'],
               why=f'Q clamp {P["wq"]:g}/0.13: on in hold (PGB = 1), beats the column\'s Q keeper (0.15/0.5, a few uA) '
                   'while VDDP decays; no VDS in hold; off in access (adds ~0.3 fF to Q)' if i == 0 else '')
    s.write('cells/iso.sch')
