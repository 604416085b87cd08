"""Writes the hold-SNM test inputs (tests/cases/butterfly_hold_*.txt): wrdata-style files of ideal step half-cells
that swing between the hold levels V_S = 0.2 V and V_M = 0.6 V, as a cell in hold does, with their squares known
by hand. Run from the project root: python3 tests/cases/gen_hold_cases.py

Each file sweeps s = QIN = QBIN from 0 to 1 V and holds v(qin) = s, v(xd.qb) = fA(s), v(xd.q) = gB(s); a step from
0.6 to 0.2 V at tA (curve A) and tB (curve B). With steps the eye of Q = 0 is min(tA - 0.2, 0.6 - tB) and the eye of
Q = 1 is min(0.6 - tA, tB - 0.2):
  hold_ab: tA = 0.38, tB = 0.44: eye_q0 = min(0.18, 0.16) = 0.16 V, eye_q1 = min(0.22, 0.24) = 0.22 V
  hold_ba: tA = 0.44, tB = 0.38: eye_q0 = 0.22 V, eye_q1 = 0.16 V   (the same cell, curves swapped)
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
N = 2001
EDGE = 1e-4
VS, VM = 0.2, 0.6


def step(s, th):
    if s <= th - EDGE / 2:
        return VM
    if s >= th + EDGE / 2:
        return VS
    return VM + (VS - VM) * (s - (th - EDGE / 2)) / EDGE


def write(name, ta, tb):
    pts = sorted({i / (N - 1) for i in range(N)} | {t + d for t in (ta, tb) for d in (-EDGE / 2, 0, EDGE / 2)})
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" v-sweep v(qin) v-sweep v(xc.qb) v-sweep v(xc.q)\n")
        for s in pts:
            f.write(f" {s:.9e} {s:.9e} {s:.9e} {step(s, ta):.9e} {s:.9e} {step(s, tb):.9e}\n")


if __name__ == "__main__":
    write("butterfly_hold_ab.txt", 0.38, 0.44)
    write("butterfly_hold_ba.txt", 0.44, 0.38)
