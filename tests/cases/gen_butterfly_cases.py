"""Writes the butterfly test inputs (tests/cases/butterfly_*.txt): wrdata-style files of ideal piecewise-linear
half-cell curves whose squares are known by hand. Run from the project root: python3 tests/cases/gen_butterfly_cases.py

Each file sweeps s = QIN = QBIN from 0 to 1 V and holds v(qin) = s, v(xd.qb) = fA(s), v(xd.q) = gB(s).
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
N = 2001
EDGE = 1e-4     # width of a 'vertical' step: the squares below are exact to about this


def step(s, th, hi, lo):
    """1 V-swing inverter step at th, from hi to lo, over EDGE."""
    if s <= th - EDGE / 2:
        return hi
    if s >= th + EDGE / 2:
        return lo
    return hi + (lo - hi) * (s - (th - EDGE / 2)) / EDGE


def ramp(s, a, b, hi, lo):
    if s <= a:
        return hi
    if s >= b:
        return lo
    return hi + (lo - hi) * (s - a) / (b - a)


def grid():
    pts = sorted({i / (N - 1) for i in range(N)} |
                 {x + d for x in (0.4, 0.45, 0.5, 0.55, 0.6) for d in (-EDGE / 2, 0, EDGE / 2)})
    return [p for p in pts if 0 <= p <= 1]


def write(name, fa, gb):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" v-sweep v(qin) v-sweep v(xd.qb) v-sweep v(xd.q)\n")
        for s in grid():
            f.write(f" {s:.9e} {s:.9e} {s:.9e} {fa(s):.9e} {s:.9e} {gb(s):.9e}\n")


# symmetric steps at 0.5: both eyes 500 mV
write("butterfly_steps.txt", lambda s: step(s, 0.5, 1, 0), lambda s: step(s, 0.5, 1, 0))
# finite gain (-5 between 0.4 and 0.6), both curves alike: each eye 400 mV (worked out in the test)
write("butterfly_ramps.txt", lambda s: ramp(s, 0.4, 0.6, 1, 0), lambda s: ramp(s, 0.4, 0.6, 1, 0))
# read bias, unequal eyes: QB's low level 0.1 (eye of Q = 1: 0.5 - 0.1 = 400 mV),
# Q's low level 0.2 (eye of Q = 0: 0.5 - 0.2 = 300 mV)
write("butterfly_read_a.txt", lambda s: step(s, 0.5, 1, 0.1), lambda s: step(s, 0.5, 1, 0.2))
# the same, the other way round: eye of Q = 1 300 mV, eye of Q = 0 400 mV
write("butterfly_read_b.txt", lambda s: step(s, 0.5, 1, 0.2), lambda s: step(s, 0.5, 1, 0.1))
# thresholds apart: A steps at 0.45, B at 0.55, low levels 0: eye of Q = 0 spans x 0..0.45, y 0.55..1: 450 mV;
# eye of Q = 1 spans x 0.45..1, y 0..0.55: 550 mV... bounded by the other curve's step: x from 0.45 to 1 and
# y from 0 to 0.55: min(0.55, 0.55) = 550 mV
write("butterfly_shifted.txt", lambda s: step(s, 0.45, 1, 0), lambda s: step(s, 0.55, 1, 0))
# write, BL = 0: Q held at 0.15 whatever QBIN (curve B vertical at x = 0.15), A a step at 0.5:
# the channel on the old state's side is 0.5 - 0.15 = 350 mV wide
write("butterfly_write_ok.txt", lambda s: step(s, 0.5, 1, 0), lambda s: 0.15)
# write fails: Q held at 0.7 (> A's threshold 0.5): the old state survives, margin -(0.7 - 0.5) = -200 mV
write("butterfly_write_fail.txt", lambda s: step(s, 0.5, 1, 0), lambda s: 0.7)
# write, BLB = 0 (mirror of write_ok): QB held at 0.25 whatever QIN, B a step at 0.5: 250 mV
write("butterfly_write_blb0.txt", lambda s: 0.25, lambda s: step(s, 0.5, 1, 0))

with open(os.path.join(HERE, "butterfly_garbled.txt"), "w") as f:
    f.write(" v-sweep v(qin) v-sweep v(xd.qb) v-sweep v(xd.q)\n 0 0 0 1 0 1\n 0.5 0.5 0.5 x 0.5 0.5\n 1 1 1 0 1 0\n")
with open(os.path.join(HERE, "butterfly_empty.txt"), "w") as f:
    pass
with open(os.path.join(HERE, "butterfly_noq.txt"), "w") as f:
    f.write(" v-sweep v(qin) v-sweep v(xd.qb)\n 0 0 0 1\n 0.5 0.5 0.5 0.5\n 1 1 1 0\n")
