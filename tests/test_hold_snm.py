"""Tests of meas/butterfly.py in hold mode (the hold static noise margin, snm_mv): ideal step half-cells between the
hold levels V_S = 0.2 V and V_M = 0.6 V (tests/cases/gen_hold_cases.py gives the squares worked out by hand)."""
import os
import subprocess
import sys

import pytest

from meas.butterfly import read_curves, read_eyes
from figlines import figures

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, f"butterfly_{name}.txt")


def run(*args, env_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = env_dir
    return subprocess.run([sys.executable, "-m", "meas.butterfly", *args], cwd=ROOT, capture_output=True, text=True,
                          env=env)



def test_hold_eyes_known_answer_both_orders():
    # unequal eyes, both orders: the smaller (0.16 V) is the SNM, whichever eye it is
    assert read_eyes(*read_curves(case("hold_ab"))) == pytest.approx((0.16, 0.22), abs=1e-3)
    assert read_eyes(*read_curves(case("hold_ba"))) == pytest.approx((0.22, 0.16), abs=1e-3)
    for name, e0, e1 in (("hold_ab", 160.0, 220.0), ("hold_ba", 220.0, 160.0)):
        r = run("hold", case(name))
        assert r.returncode == 0, r.stderr
        f = figures(r.stdout)
        assert f["snm_mv"] == pytest.approx(160.0, abs=1.0)
        assert f["eye_q0_mv"] == pytest.approx(e0, abs=1.0)
        assert f["eye_q1_mv"] == pytest.approx(e1, abs=1.0)
        assert "margin_mv" not in f


def test_hold_default_file_in_signoff_dir(tmp_path):
    # the bench writes hold_curves.txt in $SIGNOFF_DIR
    (tmp_path / "hold_curves.txt").write_text(open(case("hold_ab")).read())
    r = run("hold", env_dir=str(tmp_path))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["snm_mv"] == pytest.approx(160.0, abs=1.0)


@pytest.mark.parametrize("name", ["garbled", "empty", "noq"])
def test_hold_bad_input_fails(name):
    r = run("hold", case(name))
    assert r.returncode == 1
    assert "snm_mv" not in r.stdout


def test_hold_missing_file_fails(tmp_path):
    r = run("hold", env_dir=str(tmp_path))
    assert r.returncode == 1
    assert "snm_mv" not in r.stdout
