"""Own check of two IHP SG13G2 layout rules on a GDS: substrate ties within reach of N+ (LU.b) and the space beside
wide metal lines (M1.e/f, M2-M5.e/f, TM2.bR).

Usage: python3 -m meas.rules GDS [--top CELL]
Prints 'name = number' lines (figures below) on stdout and each violation's place on stderr. Exits 1, with nothing
on stdout, when the file is missing or unreadable, the top cell is missing (or, without --top, not unique), or
there is nothing to check: a layout with no Activ, or with no shape on Metal1-Metal5 and TopMetal2, is not a pass.
Violations are figures, not errors: the exit is 0 when the check ran.

Taken from the kit ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc: rule_decks/layers_def.drc for the layers,
ihp-sg13g2.drc for the derived layers, rule_decks/feol/7_2_latchup.drc, beol/5_16_metal1.drc, beol/5_17_metaln.drc
and beol/5_25_topmetal2.drc for the checks, rule_decks/sg13g2_tech_default.json and docs/main_rules.md for the
values). The values are typed in below; the specification states the same ones.
  Layers (layer/datatype): Activ 1/0, Cont 6/0, nSD 7/0, nSD:block 7/21, pSD 14/0, NWell 31/0, PWell:block 46/21,
  Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0, IND 27/0. Drawn layers only:
  fill (x/22) and pin (x/2) shapes are not read.
  PWell = not NWell and not PWell:block (the kit's pwell). N+ Activ outside a well (the kit's nact_fet) = Activ not
  (pSD or nSD:block), inside PWell: an Activ with no implant layer is N+, as in the kit. The gate area under poly
  stays in it, as in the kit. A substrate tie = p+ Activ outside NWell (the kit's ptap: Activ and pSD and PWell)
  that overlaps a Cont; the kit's LU.b takes every ptap, contacted or not.
  Wide: the part of a line that survives an opening (shrink by w/2, grow by w/2) is wider than w, as in the kit;
  a line exactly w wide is not wide. Space: KLayout's separation check between the layer and its wide part in the
  projection metric (facing edges only, perpendicular distance), flagged below the space (a space equal to the
  limit passes). Run: the projected length of one facing edge on the other, at least run + 1 nm (the kit's
  projection_limits(run + 0.001, nil)), so a run equal to the limit passes. TopMetal2 inside IND is not wide (the
  kit's TM2.bR); TM2.bR is a recommended rule in the kit, held here because the specification names it.
  Values: LU.b 20 um. M1.e 0.22 um beside a line wider than 0.30 um over a run above 1 um; Mn.e (Metal2-5)
  0.24 um beside wider than 0.39 um, run above 1 um; M1.f and Mn.f 0.60 um beside wider than 10 um, run above
  10 um; TM2.bR 5 um beside wider than 5 um, run above 50 um.

Where it differs from the kit's deck or simplifies:
  LU.b: the kit flags an N+ area only when no part of it comes within 20 um of a tie (not_interacting with the ties
  grown by 20 um in 0.5 um octagon steps, which reach up to 8 % further along diagonals). Here every part of an
  N+ area must lie within 20 um, Euclidean, of a tie: the ties are grown by a 256-sided polygon inscribed in a
  circle of 20 um (inside the circle by 1.5 nm at most, on the 1 nm grid), and whatever N+ remains outside is a
  violation; this is stricter than the kit's. The kit's DigiSub gap (a 1 nm ring) is not cut from PWell.
  lub_max_distance_um is the farthest any N+ lies from its nearest tie, found by bisection on the grown radius to
  1 nm (upper end printed); it is not printed when there is N+ but no tie (every N+ area then counts).
  Wide spacing: one violation is one connected place (the violating edge pairs, each grown by 1 nm and merged), so
  a gap between two wide lines, reported from both sides, counts once; a place that breaks two rules (M1.e and
  M1.f) counts once in each. The hierarchy is flattened.

Figures:
  lub_nplus_areas, lub_ties         N+ areas (merged) outside NWell, and substrate ties, found
  lub_violations                    places (merged) of N+ farther than 20 um from every tie
  lub_max_distance_um               farthest N+ from its nearest tie (um)
  m1_e_violations .. m5_e_violations, m1_f_violations .. m5_f_violations, tm2_br_violations
  wide_space_violations             the sum of the eleven wide-space counts
"""
import argparse
import math
import sys

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "nSD_block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell_block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

LUB_UM = 20.0
# (figure prefix, layer, width it must exceed, space, run it must exceed), all in um
WIDE_RULES = [("m1_e", "Metal1", 0.30, 0.22, 1.0)]
WIDE_RULES += [(f"m{n}_e", f"Metal{n}", 0.39, 0.24, 1.0) for n in range(2, 6)]
WIDE_RULES += [(f"m{n}_f", f"Metal{n}", 10.0, 0.60, 10.0) for n in range(1, 6)]
WIDE_RULES += [("tm2_br", "TopMetal2", 5.0, 5.0, 50.0)]
CIRCLE_SIDES = 256        # sides of the polygon that stands for the 20 um circle (inscribed)


class RulesError(Exception):
    pass


def _db():
    try:
        import klayout.db as db
    except ImportError as e:
        raise RulesError(f"the klayout Python module is missing: {e}") from e
    return db


def load(path, top=None):
    """(layout, top cell) from a GDS; RulesError when the file, or a unique top cell, is not there."""
    db = _db()
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:      # klayout raises RuntimeError on a missing or unparsable file
        raise RulesError(f"cannot read {path}: {e}") from e
    if top is not None:
        if not layout.has_cell(top):
            raise RulesError(f"{path}: no cell {top}")
        cell = layout.cell(top)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops[:5]) + (", ..." if len(tops) > 5 else "") or "none"
            raise RulesError(f"{path}: {len(tops)} top cells ({names}); name one with --top")
        cell = tops[0]
    return layout, cell


def regions(layout, cell):
    """Flat, merged Region of each layer in LAYERS under the cell (empty where the layer is absent)."""
    db = _db()
    out = {}
    for name, (layer, dtype) in LAYERS.items():
        li = layout.find_layer(layer, dtype)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def _circle(db, r_dbu):
    pts = []
    for k in range(CIRCLE_SIDES):
        a = 2.0 * math.pi * k / CIRCLE_SIDES
        p = db.Point(int(round(r_dbu * math.cos(a))), int(round(r_dbu * math.sin(a))))
        if not pts or p != pts[-1]:
            pts.append(p)
    return db.Polygon(pts)


def _grown(db, ties, r_dbu):
    return ties.minkowski_sum(_circle(db, r_dbu)).merged() if r_dbu >= 4 else ties.sized(r_dbu)


def _center(box, dbu):
    return (box.left + box.right) * 0.5 * dbu, (box.bottom + box.top) * 0.5 * dbu


def check_lub(reg, dbu):
    """(figures, places) of LU.b; places are (rule, x_um, y_um, note)."""
    db = _db()
    no_pwell = reg["NWell"] + reg["PWell_block"]
    nplus = (reg["Activ"] - (reg["pSD"] + reg["nSD_block"])) - no_pwell
    ptap = (reg["Activ"] & reg["pSD"]) - no_pwell
    ties = ptap.merged().interacting(reg["Cont"] & ptap)
    fig = {"lub_nplus_areas": nplus.count(), "lub_ties": ties.count()}
    places = []
    if nplus.is_empty():
        fig["lub_violations"] = 0
        fig["lub_max_distance_um"] = 0.0
        return fig, places
    if ties.is_empty():
        out = nplus
    else:
        out = (nplus - _grown(db, ties, int(round(LUB_UM / dbu)))).merged()
    for p in out.each():
        x, y = _center(p.bbox(), dbu)
        b = p.bbox()
        places.append(("LU.b", x, y, f"N+ beyond {LUB_UM:g} um of every substrate tie, area "
                       f"{p.area() * dbu * dbu:.3f} um2, box {b.width() * dbu:.3f} x {b.height() * dbu:.3f} um"
                       + ("" if not ties.is_empty() else " (no substrate tie in the layout)")))
    fig["lub_violations"] = len(places)
    if not ties.is_empty():
        # bisection on the radius: covered(r) holds for r at or above the farthest distance
        bb = nplus.bbox() + ties.bbox()
        lo, hi = 0, int(math.ceil(math.hypot(bb.width(), bb.height()))) + 2
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if (nplus - _grown(db, ties, mid)).is_empty():
                hi = mid
            else:
                lo = mid
        fig["lub_max_distance_um"] = round(hi * dbu, 6)
    return fig, places


def check_wide(reg, dbu):
    """(figures, places) of the wide-line spacing rules."""
    db = _db()
    fig, places, total = {}, [], 0
    for name, layer, width, space, run in WIDE_RULES:
        metal = reg[layer]
        base = metal - reg["IND"] if layer == "TopMetal2" else metal
        h = int(round(width / 2.0 / dbu))
        wide = base.sized(-h).sized(h) & base
        # shielded = False: with shielding, the wide part's own edges (on the line's edges) hide the gap between
        # two wide lines, so that pair would never be seen
        pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Region.Projection, None,
                                       int(round(run / dbu)) + 1, None, False)
        spots = pairs.polygons(1).merged()
        rule = name.replace("_", ".").upper().replace(".BR", ".bR")
        for p in spots.each():
            # the closest facing pair inside this place
            best = None
            for ep in pairs.each():
                if p.bbox().overlaps(ep.bbox()) or p.bbox().touches(ep.bbox()):
                    d = ep.distance() * dbu
                    if best is None or d < best[0]:
                        best = (d, ep)
            x, y = _center(p.bbox(), dbu)
            note = f"{layer} space {best[0]:.3f} um < {space:g} um beside a line wider than {width:g} um"
            places.append((rule, x, y, note))
        fig[f"{name}_violations"] = spots.count()
        total += spots.count()
    fig["wide_space_violations"] = total
    return fig, places


def measure(path, top=None):
    """(figures, places) of both checks on a GDS; RulesError when it cannot run."""
    layout, cell = load(path, top)
    reg = regions(layout, cell)
    if reg["Activ"].is_empty():
        raise RulesError(f"{path}: cell {cell.name} has no Activ (1/0): nothing for LU.b to check")
    if all(reg[m].is_empty() for m in METALS):
        raise RulesError(f"{path}: cell {cell.name} has no shape on Metal1-Metal5 or TopMetal2: nothing to check")
    dbu = layout.dbu
    f1, p1 = check_lub(reg, dbu)
    f2, p2 = check_wide(reg, dbu)
    return {**f1, **f2}, p1 + p2


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.rules", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--top", default=None)
    a = ap.parse_args(argv)
    try:
        fig, places = measure(a.gds, a.top)
    except RulesError as e:
        print(f"meas.rules: {e}", file=sys.stderr)
        return 1
    for rule, x, y, note in places:
        print(f"violation {rule} at x = {x:.3f} y = {y:.3f} um: {note}", file=sys.stderr)
    for k, v in fig.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
