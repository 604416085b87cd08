"""Tests of meas/access.py, the read access-time measurement (inputs in tests/cases/, see gen_access_cases.py)."""
import os
import subprocess
import sys

import pytest

from meas.access import access_times, read_reads
from meas.wave import WaveError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def run(*args):
    return subprocess.run([sys.executable, "-m", "meas.access", *args], cwd=ROOT, capture_output=True, text=True)


def test_known_answer():
    time, data = read_wrdata(case("access_wave_ok.txt"))
    t = access_times(time, data, read_reads(case("access_reads_ok.txt")))
    # 2.5 ns and 3.0 ns from the rising edges: a factor of 2, or timing from the falling edge, misses by far
    assert t[0] == pytest.approx(2.5e-9, abs=2e-12)
    assert t[1] == pytest.approx(3.0e-9, abs=2e-12)


def test_worst_in_both_orders():
    for reads in ("access_reads_ok.txt", "access_reads_reversed.txt"):
        r = run(case(reads), case("access_wave_ok.txt"))
        assert r.returncode == 0, r.stderr
        last = r.stdout.strip().splitlines()[-1]
        assert last.startswith("t_access_ns = ")
        assert float(last.split("=")[1]) == pytest.approx(3.0, abs=0.002)


def test_wrong_data_fails():
    r = run(case("access_reads_wrong.txt"), case("access_wave_ok.txt"))
    assert r.returncode == 1
    assert "t_access_ns" not in r.stdout
    assert "Q0" in r.stderr


@pytest.mark.parametrize("reads,wave", [
    ("access_reads_ok.txt", "no_such_file.txt"),
    ("no_such_file.txt", "access_wave_ok.txt"),
    ("access_reads_empty.txt", "access_wave_ok.txt"),
    ("access_reads_ok.txt", "access_wave_garbled.txt"),
    ("access_reads_ok.txt", "access_wave_noq5.txt"),
])
def test_bad_input_fails(reads, wave):
    r = run(case(reads), case(wave))
    assert r.returncode == 1
    assert "t_access_ns" not in r.stdout


def test_edge_beyond_record_fails():
    time, data = read_wrdata(case("access_wave_ok.txt"))
    with pytest.raises(WaveError):
        access_times(time, data, [(7, 0)])


# --- Stage times of the slowest read (--stages): CLK to WLEN, WL 50 %, RBL trip, SAE, Q

def stage_figures(reads, wave="access_wave_stages.txt"):
    r = run("--stages", case(reads), case(wave))
    assert r.returncode == 0, r.stderr
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in r.stdout.splitlines()}


@pytest.mark.parametrize("reads", ["access_reads_stages.txt", "access_reads_stages_rev.txt"])
def test_stages_known_answer_both_orders(reads):
    # the slower read (edge 2) is picked whichever order the reads are listed in; the other read's stages differ
    # (0.3, 1.2, 2.0, 2.4 ns), so picking the wrong read, timing from the wrong edge or taking WL at VDD/2 in
    # place of half its own top (1.25 ns) fails
    f = stage_figures(reads)
    assert f["stage_clk_wlen_ns"] == pytest.approx(0.4, abs=0.002)
    assert f["stage_clk_wl_ns"] == pytest.approx(1.0, abs=0.002)
    assert f["stage_clk_rbl_ns"] == pytest.approx(2.2, abs=0.002)
    assert f["stage_clk_sae_ns"] == pytest.approx(2.8, abs=0.002)
    assert f["stage_clk_q_ns"] == pytest.approx(3.0, abs=0.002)
    assert f["t_access_ns"] == pytest.approx(3.0, abs=0.002)


def test_stages_of_the_other_read():
    from meas.access import stage_times
    time, data = read_wrdata(case("access_wave_stages.txt"))
    st = stage_times(time, data, 1, 4)
    assert st["wlen"] == pytest.approx(0.3e-9, abs=2e-12)
    assert st["wl"] == pytest.approx(1.2e-9, abs=2e-12)
    assert st["rbl"] == pytest.approx(2.0e-9, abs=2e-12)
    assert st["sae"] == pytest.approx(2.4e-9, abs=2e-12)


@pytest.mark.parametrize("reads,wave", [
    ("access_reads_stages.txt", "access_wave_nosae.txt"),      # a node missing
    ("access_reads_ok.txt", "access_wave_stages.txt"),         # no row given
    ("access_reads_stages.txt", "access_wave_ok.txt"),         # no stage nodes at all
    ("access_reads_stages.txt", "access_wave_garbled.txt"),
])
def test_stages_bad_input_fails(reads, wave):
    r = run("--stages", case(reads), case(wave))
    assert r.returncode == 1
    assert "stage_clk" not in r.stdout and "t_access_ns" not in r.stdout


def test_stages_event_missing_fails():
    from meas.access import stage_times
    time, data = read_wrdata(case("access_wave_stages.txt"))
    with pytest.raises(WaveError):
        stage_times(time, data, 0, 4)          # no read at edge 0: WLEN never rises in that cycle


# --- access_weak's shifted device: the name typed into the deck is the extracted array's access device of cell
# (15, 15) on BL15's side (Magic numbers the flat devices; a changed layout may move the number)

def test_weak_device_is_the_cells_access_device():
    import re
    import shutil
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    from gen_benches import WEAK, WEAK_DEVICE
    if shutil.which("signoff") is None or shutil.which("magic") is None:
        pytest.fail("needs signoff and Magic to extract the array: not found on PATH")
    r = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["signoff", "extract", "signoff/array.toml", "array"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    row, col = WEAK
    with open(os.path.join(ROOT, "build", "extracted", "array.spice")) as f:
        lines = [ln.split() for ln in f if ln.lower().startswith(WEAK_DEVICE + " ")]
    assert len(lines) == 1
    d, g, s_, b = lines[0][1:5]
    assert g == f"WL{row}" and {d, s_} == {f"BL{col}", f"xc{row}_{col}_q"} and b == "VSS"
    assert lines[0][5] == "sg13_lv_nmos"
    with open(os.path.join(ROOT, "benches", "access_weak.sp")) as f:
        deck = f.read()
    assert re.search(rf"alter @n\.xdut\.xarr\.{WEAK_DEVICE}\.nsg13_lv_nmos\[delvto\]", deck)
