"""Writes the per-code table's test inputs (tests/cases/codes_*/): folders laid out as `make codes` leaves build/codes
(one signoff output folder per bench, each with spec/values.csv), with figures typed in here so that each table cell
is known by hand. Run from the project root: python3 tests/cases/gen_codes_cases.py

  codes_ok:       every row at its corners and codes 0, 4, 8, 12, 15. The value of a cell is
                  row_base + 10 * corner_index + code; read_margin and write_margin have two supplies, the second
                  (1.32 V) 5 mV lower at ss code 4 only, and listed before the first there (the table keeps the lower),
                  t_access two lines at fs code 12, the larger second (the table keeps the larger).
  codes_swapped:  codes_ok with every file's lines in reverse order (the table must not change).
  codes_nocode:   codes_ok with one line's trim setting dropped (must fail).
  codes_missing:  codes_ok without t_access at fs, code 15 (must fail).
  codes_garbled:  codes_ok with one line's corner replaced by 'xx' (must fail).
  codes_nofile:   a run folder without spec/values.csv (must fail).
"""
import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))
CODES = [0, 4, 8, 12, 15]
ALL = ["tt", "ss", "ff", "sf", "fs"]
BASE = {"vm_write_band": 1.0, "vw_read_band": 2.0, "read_margin": 100.0, "write_margin": 200.0, "t_access": 3.0}
UNIT = {"vm_write_band": "mV", "vw_read_band": "mV", "read_margin": "mV", "write_margin": "mV", "t_access": "ns"}


def cell(row, corner, code):
    return BASE[row] + 10 * ALL.index(corner) + code


def lines_svl():
    out = []
    for row in ("vm_write_band", "vw_read_band"):
        for corner in ALL:
            for code in CODES:
                out.append((row, f"{corner} trim={code}.0", cell(row, corner, code)))
    return out


def lines_margins():
    out = []
    for corner in ("ss", "fs"):
        for code in CODES:
            for row in ("read_margin", "write_margin"):
                v = cell(row, corner, code)
                if corner == "ss" and code == 4:
                    out.append((row, f"{corner} trim={code}.0, vdd=1.32, 3sigma of 30 samples", v - 5))
                    out.append((row, f"{corner} trim={code}.0, vdd=1.08, 3sigma of 30 samples", v))
                else:
                    out.append((row, f"{corner} trim={code}.0, vdd=1.08, 3sigma of 30 samples", v))
                    out.append((row, f"{corner} trim={code}.0, vdd=1.32, 3sigma of 30 samples", v + 7))
            v = cell("t_access", corner, code)
            out.append(("t_access", f"{corner} trim={code}.0", v))
            if corner == "fs" and code == 12:
                out.append(("t_access", f"{corner} trim={code}.0", v + 0.5))
    return out


def write(case, files):
    root = os.path.join(HERE, case)
    shutil.rmtree(root, ignore_errors=True)
    for name, lines in files.items():
        d = os.path.join(root, name, "spec")
        os.makedirs(d)
        if lines is None:
            # a run folder with no values.csv (git keeps no empty folder, so it holds another file of a run)
            with open(os.path.join(d, "table.md"), "w") as f:
                f.write("a run folder without values.csv (test input)\n")
            continue
        with open(os.path.join(d, "values.csv"), "w") as f:
            f.write("row,where,value,unit,netlist\n")
            for row, where, v in lines:
                w = f'"{where}"' if "," in where else where
                f.write(f"{row},{w},{v},{UNIT[row]},schematic\n")


if __name__ == "__main__":
    svl, mar = lines_svl(), lines_margins()
    write("codes_ok", {"svl": svl, "margins": mar})
    write("codes_swapped", {"svl": svl[::-1], "margins": mar[::-1]})
    nocode = list(mar)
    r, w, v = nocode[3]
    nocode[3] = (r, w.split(" ")[0] + ", vdd=1.08", v)
    write("codes_nocode", {"svl": svl, "margins": nocode})
    write("codes_missing", {"svl": svl, "margins": [ln for ln in mar if ln[:2] != ("t_access", "fs trim=15.0")]})
    garbled = list(svl)
    r, w, v = garbled[7]
    garbled[7] = (r, "xx" + w[2:], v)
    write("codes_garbled", {"svl": garbled, "margins": mar})
    write("codes_nofile", {"svl": svl, "margins": None})
