"""Tests of scripts/codes_table.py (the per-code table of `make codes`): folders of signoff values.csv files typed by
tests/cases/gen_codes_cases.py, whose every cell is known by hand (row base + 10 x corner index + code)."""
import os
import subprocess
import sys

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(case):
    return subprocess.run([sys.executable, "scripts/codes_table.py", os.path.join(CASES, case)], cwd=ROOT,
                          capture_output=True, text=True)


def cells(text, row):
    """{corner: [the five cells]} of one row's section."""
    out, inside = {}, False
    for ln in text.splitlines():
        if ln.startswith("## "):
            inside = ln == f"## {row}"
        elif inside and ln.startswith("| ") and not ln.startswith("| corner"):
            parts = [p.strip() for p in ln.strip("|").split("|")]
            out[parts[0]] = [float(p) for p in parts[1:]]
    return out


def test_known_answer():
    r = run("codes_ok")
    assert r.returncode == 0, r.stderr
    # bands: every corner, base + 10 x index + code (vm base 1, vw base 2)
    assert cells(r.stdout, "vm_write_band")["ff"] == [21.0, 25.0, 29.0, 33.0, 36.0]
    assert cells(r.stdout, "vw_read_band")["tt"] == [2.0, 6.0, 10.0, 14.0, 17.0]
    # a margin keeps the lower supply's figure: at ss code 4 the 1.32 V line is 5 mV lower (listed first)
    rm = cells(r.stdout, "read_margin")
    assert rm["ss"] == [110.0, 109.0, 118.0, 122.0, 125.0]
    assert rm["fs"] == [140.0, 144.0, 148.0, 152.0, 155.0]
    assert set(rm) == {"ss", "fs"}
    assert cells(r.stdout, "write_margin")["ss"][1] == 209.0
    # t_access keeps the larger of two lines (fs, code 12: 3 + 40 + 12, and 0.5 more)
    assert cells(r.stdout, "t_access")["fs"] == [43.0, 47.0, 51.0, 55.5, 58.0]


def test_order_of_lines_does_not_matter():
    a, b = run("codes_ok"), run("codes_swapped")
    assert a.returncode == 0 and b.returncode == 0
    assert a.stdout == b.stdout


def test_missing_or_garbled_input_fails():
    for case in ("codes_nocode", "codes_missing", "codes_garbled", "codes_nofile", "no_such_folder"):
        r = run(case)
        assert r.returncode == 1, case
        assert r.stdout == "", case
        assert r.stderr.startswith("codes_table: "), case
    assert "values.csv is missing" in run("codes_nofile").stderr
