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
