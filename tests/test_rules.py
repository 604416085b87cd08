"""Tests of meas/rules.py, the own check of LU.b and the wide-metal spacing rules (layouts described in
tests/cases/rules/*.txt, see the README there; each is built as a GDS in a temporary folder at test time).

Each case runs in-process in four orientations (as drawn, mirrored left to right, turned by 90 and by 270
degrees), so a wide line stands left and right of, and below and above, its neighbour; a few run through the
command line. The limits sit between cases 0.01-0.02 um apart (1 um for the LU.b distance pair 19/21 um, and
19.80/20.5 um on the diagonal), so a factor of 2 on a space, width, run or distance, or a swapped comparison,
turns a clean case into a violation or back."""
import glob
import os
import subprocess
import sys

import pytest

db = pytest.importorskip("klayout.db")

from meas.rules import RulesError, measure  # noqa: E402
from figlines import figures

CASES = os.path.join(os.path.dirname(__file__), "cases", "rules")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the kit's layer numbers, typed here from libs.tech/klayout/tech/drc/rule_decks/layers_def.drc (not taken from
# meas.rules, so that a wrong number there is caught)
KIT_LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "nSD_block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell_block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}
# orientation of the case's instance in the top cell, and what it does to a point
ORIENT = {
    "r0": (db.Trans.R0, lambda x, y: (x, y)),
    "m90": (db.Trans.M90, lambda x, y: (-x, y)),
    "r90": (db.Trans.R90, lambda x, y: (-y, x)),
    "r270": (db.Trans.R270, lambda x, y: (y, -x)),
}


def parse(path, n=None):
    """The case as (boxes, expects, absents, places, fails, xfail), with MetalN etc. written for n."""
    boxes, expects, absents, places, fails, xfail = [], {}, [], [], False, None
    with open(path) as f:
        for ln in f:
            s = ln.split("#", 1)[0]
            if n is not None:
                s = s.replace("MetalN", f"Metal{n}").replace("mN_", f"m{n}_").replace("MN.", f"M{n}.")
            w = s.split()
            if not w:
                continue
            if w[0] == "each":
                continue
            if w[0] == "expect":
                expects[w[1]] = (float(w[2]), float(w[3]) if len(w) > 3 else 0.0)
            elif w[0] == "absent":
                absents.append(w[1])
            elif w[0] == "place":
                places.append((w[1], float(w[2]), float(w[3]), float(w[4]) if len(w) > 4 else 0.01))
            elif w[0] == "fails":
                fails = True
            elif w[0] == "xfail":
                xfail = " ".join(w[1:])
            else:
                layers = w[0].split("+")
                for name in layers:
                    assert name in KIT_LAYERS, f"{path}: unknown layer {name}"
                boxes.append((layers, [float(v) for v in w[1:5]]))
    return boxes, expects, absents, places, fails, xfail


def build(boxes, orient, out):
    """A GDS at out: cell 'case' holds the boxes, top cell 'top' one instance of it in the orientation."""
    ly = db.Layout()
    ly.dbu = 0.001
    case = ly.create_cell("case")
    top = ly.create_cell("top")
    for layers, (x1, y1, x2, y2) in boxes:
        box = db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
        for name in layers:
            case.shapes(ly.layer(*KIT_LAYERS[name])).insert(box)
    top.insert(db.CellInstArray(case.cell_index(), db.Trans(ORIENT[orient][0], 0, 0)))
    ly.write(out)
    return out


def variants():
    out = []
    for path in sorted(glob.glob(os.path.join(CASES, "*.txt"))):
        with open(path) as f:
            each = [ln.split()[1:] for ln in f if ln.startswith("each")]
        name = os.path.basename(path)[:-4]
        for n in (each[0] if each else [None]):
            xf = parse(path, n)[5]
            marks = [pytest.mark.xfail(reason=xf, strict=True)] if xf else []
            out.append(pytest.param(path, n, id=name if n is None else f"{name}-M{n}", marks=marks))
    return out


@pytest.mark.parametrize("orient", list(ORIENT))
@pytest.mark.parametrize("path,n", variants())
def test_case(path, n, orient, tmp_path):
    boxes, expects, absents, places, fails, _ = parse(path, n)
    gds = build(boxes, orient, str(tmp_path / "case.gds"))
    if fails:
        with pytest.raises(RulesError):
            measure(gds, "top")
        return
    fig, got = measure(gds, "top")
    for name, (value, tol) in expects.items():
        assert name in fig, f"{name} not printed"
        assert fig[name] == pytest.approx(value, abs=tol), name
    for name in absents:
        assert name not in fig
    turn = ORIENT[orient][1]
    want = sorted((r, *turn(x, y), tol) for r, x, y, tol in places)
    have = sorted((r, x, y) for r, x, y, _ in got)
    assert len(have) == len(want), f"places {have}, expected {want}"
    for (rw, xw, yw, tol), (rh, xh, yh) in zip(want, have):
        assert rh == rw
        assert (xh, yh) == pytest.approx((xw, yw), abs=tol)


def run(*args):
    return subprocess.run([sys.executable, "-m", "meas.rules", *args], cwd=ROOT, capture_output=True, text=True)




def test_command_line(tmp_path):
    gds = build(parse(os.path.join(CASES, "lub_21um.txt"))[0], "r0", str(tmp_path / "a.gds"))
    r = run(gds, "--top", "top")
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["lub_violations"] == 1
    assert fig["lub_max_distance_um"] == pytest.approx(21.0, abs=0.005)
    assert fig["wide_space_violations"] == 0
    assert "violation LU.b at x = 20.500 y = 0.500 um" in r.stderr
    # one top cell: --top may be left out
    r = run(gds)
    assert r.returncode == 0 and figures(r.stdout) == fig


def test_cli_fails(tmp_path):
    good = build(parse(os.path.join(CASES, "clean.txt"))[0], "r0", str(tmp_path / "good.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a GDS file\n" * 20)
    truncated = tmp_path / "truncated.gds"
    with open(good, "rb") as f:
        data = f.read()
    truncated.write_bytes(data[: len(data) // 2])
    empty = build([], "r0", str(tmp_path / "empty.gds"))
    two_tops = tmp_path / "two.gds"
    ly = db.Layout()
    ly.read(good)
    ly.create_cell("other")
    ly.write(str(two_tops))
    for args in ([str(tmp_path / "missing.gds")], [str(garbled)], [str(truncated)], [empty, "--top", "top"],
                 [good, "--top", "nosuchcell"], [str(two_tops)]):
        r = run(*args)
        assert r.returncode != 0, args
        assert r.stdout == "", args
        assert "meas.rules:" in r.stderr
    r = run(good, "--top", "top")
    assert r.returncode == 0 and figures(r.stdout)["wide_space_violations"] == 0
