"""Static read and write margins of a 6T cell from its two half-cell transfer curves (butterfly squares).

Usage: python3 -m meas.butterfly read  [CURVES]
       python3 -m meas.butterfly hold  [CURVES]
       python3 -m meas.butterfly write [CURVES_BL0 CURVES_BLB0]
Default files, in $SIGNOFF_DIR (else the current folder): read_curves.txt; hold_curves.txt; write_bl0.txt and
write_blb0.txt.
Each is an ngspice wrdata file (set wr_vecnames) of one .dc sweep of QIN = QBIN, holding v(qin), v(qb) and v(q)
of bitcell_ol (a column is known by its name without v( ) and without the instance path: v(x1.qb) is qb): curve A is QB against Q = QIN, curve B is Q = v(q) against QB = QBIN.

Method (Seevinck): in the plane (x = Q, y = QB), rotate by 45 degrees, u = (x - y)/sqrt2, v = (x + y)/sqrt2. Both
curves are decreasing, so each is single-valued in u; D(u) = vA(u) - vB(u). A square with sides on the axes fits
between the curves with its diagonal along a line of constant u, so its side is |D|/sqrt2.
  read:  the eye of Q = 0 lies at u < um (D > 0 inside it), the eye of Q = 1 at u > um (D < 0), um being the crossing
         of D nearest u = 0 (the metastable point), else 0. eye_q0 = max(D)/sqrt2 on its side, eye_q1 = max(-D)/sqrt2
         on its side; margin = the smaller. A side with no eye gives zero or less.
  hold:  as read (the same two eyes), from the cell at its hold bias (WL = 0, V_M and V_S from the SVLs in hold);
         printed as eye_q0_mv, eye_q1_mv and snm_mv (the smaller eye).
  write: BL = 0 writes Q from 1 to 0; on the old state's side (u >= 0) the curves leave an open channel (D > 0) when
         the write flips the cell, or an eye of the old state (D < 0) when it does not. margin_bl0 = min(D)/sqrt2 over
         u >= 0: the side of the square in the lobe that remains, negative (minus the old eye) when the write fails.
         BLB = 0 is the mirror (u <= 0, -D). margin = the smaller of the two directions.
Prints figures as 'name = number' in mV. Any file it cannot read or parse, or a curve that is not single-valued,
is an error: exit 1, no margin printed.
"""
import math
import os
import sys

from meas.wave import WaveError, read_wrdata

R2 = math.sqrt(2.0)


class ButterflyError(Exception):
    pass


def read_curves(path):
    """Returns (curve A, curve B) as lists of (x, y) = (Q, QB) points from a wrdata file."""
    try:
        _, data = read_wrdata(path)
    except WaveError as e:
        raise ButterflyError(str(e)) from e
    cols = {}
    for name, vals in data.items():
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        key = key.rsplit(".", 1)[-1]
        if key in cols:
            raise ButterflyError(f"{path}: two columns name {key}")
        cols[key] = vals
    for need in ("qin", "qb", "q"):
        if need not in cols:
            raise ButterflyError(f"{path}: no {need} column")
    s, qb, q = cols["qin"], cols["qb"], cols["q"]
    if len(s) < 3:
        raise ButterflyError(f"{path}: fewer than three points")
    for v in s + qb + q:
        if not math.isfinite(v):
            raise ButterflyError(f"{path}: a value is not finite")
    a = list(zip(s, qb))          # QB = f(QIN): x = Q, y = QB
    b = list(zip(q, s))           # Q = g(QBIN): x = Q, y = QB
    return a, b


def rotate(curve, name):
    """(u, v) points of a curve, sorted by u; the curve must be single-valued in u (strictly monotone)."""
    pts = [((x - y) / R2, (x + y) / R2) for x, y in curve]
    du = [pts[i + 1][0] - pts[i][0] for i in range(len(pts) - 1)]
    if all(d > 0 for d in du):
        return pts
    if all(d < 0 for d in du):
        return pts[::-1]
    raise ButterflyError(f"curve {name} is not single-valued in the rotated frame (not a decreasing curve)")


def interp(pts, u):
    lo, hi = 0, len(pts) - 1
    if u < pts[lo][0] or u > pts[hi][0]:
        raise ButterflyError("interpolation outside a curve")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if pts[mid][0] <= u:
            lo = mid
        else:
            hi = mid
    (u0, v0), (u1, v1) = pts[lo], pts[hi]
    return v0 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def separation(a, b):
    """[(u, D)] with D = vA - vB, on the union of both curves' u points in their common range."""
    ra, rb = rotate(a, "A (QB against QIN)"), rotate(b, "B (Q against QBIN)")
    lo, hi = max(ra[0][0], rb[0][0]), min(ra[-1][0], rb[-1][0])
    if hi - lo <= 0:
        raise ButterflyError("the two curves share no range in the rotated frame")
    us = sorted({u for u, _ in ra + rb if lo <= u <= hi} | {lo, hi})
    return [(u, interp(ra, u) - interp(rb, u)) for u in us]


def split_point(d):
    """u of the sign change of D nearest u = 0 (the metastable point), else 0."""
    best = None
    for (u0, d0), (u1, d1) in zip(d, d[1:]):
        if (d0 > 0) != (d1 > 0) and d1 != d0:
            uc = u0 + (u1 - u0) * d0 / (d0 - d1)
            if best is None or abs(uc) < abs(best):
                best = uc
    return 0.0 if best is None else best


def read_eyes(a, b):
    """(eye of Q = 0, eye of Q = 1) in volts: side of the largest square in each eye."""
    d = separation(a, b)
    um = split_point(d)
    left = [dv for u, dv in d if u <= um]
    right = [-dv for u, dv in d if u >= um]
    if not left or not right:
        raise ButterflyError("the curves do not span both eyes")
    return max(left) / R2, max(right) / R2


def write_margin(a, b, old_q):
    """Side of the square in the lobe that remains on the old state's side, in volts (negative: no flip).
    old_q = 1: BL = 0 writes Q from 1 to 0 (side u >= 0); old_q = 0: BLB = 0 writes Q from 0 to 1 (u <= 0)."""
    d = separation(a, b)
    if old_q == 1:
        side = [dv for u, dv in d if u >= 0]
    else:
        side = [-dv for u, dv in d if u <= 0]
    if not side:
        raise ButterflyError("the curves do not reach the old state's side")
    return min(side) / R2


def main(argv):
    run = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) < 2 or argv[1] not in ("read", "hold", "write"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] in ("read", "hold"):
            if len(argv) not in (2, 3):
                raise ButterflyError(f"{argv[1]} takes one curve file")
            path = argv[2] if len(argv) == 3 else os.path.join(run, f"{argv[1]}_curves.txt")
            e0, e1 = read_eyes(*read_curves(path))
            out = [("eye_q0_mv", e0), ("eye_q1_mv", e1), ("margin_mv" if argv[1] == "read" else "snm_mv", min(e0, e1))]
        else:
            if len(argv) not in (2, 4):
                raise ButterflyError("write takes two curve files (BL = 0, BLB = 0)")
            p0 = argv[2] if len(argv) == 4 else os.path.join(run, "write_bl0.txt")
            p1 = argv[3] if len(argv) == 4 else os.path.join(run, "write_blb0.txt")
            m0 = write_margin(*read_curves(p0), old_q=1)
            m1 = write_margin(*read_curves(p1), old_q=0)
            out = [("margin_bl0_mv", m0), ("margin_blb0_mv", m1), ("margin_mv", min(m0, m1))]
    except ButterflyError as e:
        print(f"butterfly: {e}", file=sys.stderr)
        return 1
    for name, v in out:
        print(f"{name} = {1000.0 * v:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
