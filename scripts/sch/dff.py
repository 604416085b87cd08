#!/usr/bin/env python3
"""Types out cells/dff.sch: the static master-slave flip-flop (rising edge, transmission gates), every inverter a
two-device stack a side for hold leakage. Its symbol cells/dff.sym is hand-written (pins: schgen.DFF_PINS)."""
from schgen import Sch

if __name__ == "__main__":
    s = Sch([('D', 'ipin'), ('CK', 'ipin'), ('Q', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')])
    s.text('dff: static master-slave flip-flop, rising edge, transmission gates. Master transparent while CK = 0, slave while CK = 1.')
    s.text('Every inverter is a stack of two devices a side: hold leakage (in svlctl this cell is always on) is 0.16-0.21 nA a node for minimum')
    s.text('devices at ff/85C/1.32V against 0.53-0.70 nA for one; the clock inverters and the output are wider: in svlctl ENR must fall at a hold edge before the t_rdy delay ends.')
    W = 0.15
    why2 = '0.15/0.13 x2 stack: leakage, min size'
    s.inv('ckb', 'CK', 0.3, 0.3, 2, 2, why='clock inverter: 0.3 x2 stacks: clock-to-Q (ENR must settle before the t_rdy delay ends)')
    s.inv('cki', 'ckb', 0.3, 0.3, 2, 2, why='clock inverter: 0.3 x2 stacks, as ckb')
    s.tg('D', 'm', 'ckb', 'cki', W, W, why='master input TG, on while CK=0: 0.15 min, tiny node')
    s.inv('mb', 'm', W, W, 2, 2, why='master inverter: ' + why2)
    s.cinv('m', 'mb', 'cki', 'ckb', W, W, why='master keeper, on while CK=1: min, stacked by its clock device')
    s.tg('mb', 's', 'cki', 'ckb', W, W, why='slave TG, on while CK=1: min')
    s.inv('sb', 's', W, W, 2, 2, why='slave inverter: ' + why2)
    s.cinv('s', 'sb', 'ckb', 'cki', W, W, why='slave keeper, on while CK=0: min')
    s.inv('Q', 's', 1.0, 0.6, 2, 2, why='output: 1.0 n / 0.6 p, x2 stacks (the pMOS is off in hold in the ENR register: kept narrower): drives ENR (~40 fF of gates and wire in svlctl); ENR must fall at a hold edge before svlctl\'s t_rdy delay ends (else RDY glitches); off side ~1.1-1.3 nA at ff/85C')
    s.write('cells/dff.sch')
