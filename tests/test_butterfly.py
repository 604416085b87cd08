"""Tests of meas/butterfly.py, the butterfly-square read and write margins (inputs in tests/cases/, written by
gen_butterfly_cases.py from ideal piecewise-linear half-cell curves whose squares are worked out by hand)."""
import os
import subprocess
import sys

import pytest

from meas.butterfly import ButterflyError, read_curves, read_eyes, write_margin
from figlines import figures

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOL = 1e-3      # V: steps are 0.1 mV wide; a factor sqrt 2, 2 or 1000 misses by far


def case(name):
    return os.path.join(CASES, f"butterfly_{name}.txt")


def run(*args):
    return subprocess.run([sys.executable, "-m", "meas.butterfly", *args], cwd=ROOT, capture_output=True, text=True,
                          env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})




def test_ideal_steps():
    # unit-swing inverters switching at 0.5 V: each eye is a 0.5 V square
    assert read_eyes(*read_curves(case("steps"))) == pytest.approx((0.5, 0.5), abs=TOL)


def test_finite_gain():
    # gain -5 from 0.4 to 0.6 V: the square's lower-left corner sits at (0, 0.6) on curve B, its upper-right at
    # (0.4, 1.0) where curve A starts to fall: side 0.4 V (its diagonal would read 0.566)
    assert read_eyes(*read_curves(case("ramps"))) == pytest.approx((0.4, 0.4), abs=TOL)


def test_unequal_eyes_both_orders():
    # eye of Q = 0: 0.5 - (Q's low level); eye of Q = 1: 0.5 - (QB's low level); the read margin is the smaller
    e0, e1 = read_eyes(*read_curves(case("read_a")))
    assert (e0, e1) == pytest.approx((0.3, 0.4), abs=TOL)
    e0, e1 = read_eyes(*read_curves(case("read_b")))
    assert (e0, e1) == pytest.approx((0.4, 0.3), abs=TOL)
    for name in ("read_a", "read_b"):
        r = run("read", case(name))
        assert r.returncode == 0, r.stderr
        assert figures(r.stdout)["margin_mv"] == pytest.approx(300.0, abs=1.0)


def test_axes_not_swapped():
    # A switches at 0.45 V, B at 0.55 V: the eye of Q = 0 is 0.45 V, that of Q = 1 is 0.55 V; swapped axes or
    # swapped curves would give them the other way round
    e0, e1 = read_eyes(*read_curves(case("shifted")))
    assert e0 == pytest.approx(0.45, abs=TOL)
    assert e1 == pytest.approx(0.55, abs=TOL)


def test_write_flips_and_fails():
    # BL = 0 holds Q at 0.15 V whatever QBIN; the channel left to A's step at 0.5 V is 0.35 V wide
    assert write_margin(*read_curves(case("write_ok")), old_q=1) == pytest.approx(0.35, abs=TOL)
    # Q held at 0.7 V, above A's threshold: the old state stays, margin -0.2 V
    assert write_margin(*read_curves(case("write_fail")), old_q=1) == pytest.approx(-0.2, abs=TOL)
    # BLB = 0 holds QB at 0.25 V: mirror, 0.25 V
    assert write_margin(*read_curves(case("write_blb0")), old_q=0) == pytest.approx(0.25, abs=TOL)
    r = run("write", case("write_ok"), case("write_blb0"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["margin_bl0_mv"] == pytest.approx(350.0, abs=1.0)
    assert f["margin_blb0_mv"] == pytest.approx(250.0, abs=1.0)
    assert f["margin_mv"] == pytest.approx(250.0, abs=1.0)
    r = run("write", case("write_fail"), case("write_blb0"))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["margin_mv"] == pytest.approx(-200.0, abs=1.0)


@pytest.mark.parametrize("name", ["missing", "empty", "garbled", "noq"])
def test_bad_input_fails(name):
    with pytest.raises(ButterflyError):
        read_curves(case(name))
    for args in (("read", case(name)), ("write", case(name), case("write_blb0")),
                 ("write", case("write_ok"), case(name))):
        r = run(*args)
        assert r.returncode != 0
        assert "margin" not in r.stdout


def test_default_files_missing_fail(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for mode in ("read", "write"):
        r = subprocess.run([sys.executable, "-m", "meas.butterfly", mode], cwd=ROOT, capture_output=True, text=True,
                           env=env)
        assert r.returncode != 0
        assert "margin" not in r.stdout


def test_bad_mode_fails():
    r = run("noise", case("steps"))
    assert r.returncode != 0
    assert r.stdout == ""
