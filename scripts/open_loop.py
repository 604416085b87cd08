"""Writes the bitcell with its cross-coupled loop opened, for butterfly curves from one instance.

Usage: python3 scripts/open_loop.py build/bitcell.spice build/bitcell_ol.spice

Reads `.subckt bitcell BL BLB WL VM VS NW VSS` and writes `.subckt bitcell_ol BL BLB WL VM VS NW VSS QIN QBIN` with the
same devices, names and sizes (so a mismatch run draws the same variation for each device), except that the gates
of the inverter driving QB (gate on Q) go to QIN and the gates of the inverter driving Q (gate on QB) go to QBIN.
Sweeping QIN = QBIN together in one .dc then gives both half-cell transfer curves, QB(QIN) and Q(QBIN).
Fails (exit 1) unless it finds exactly two gates on Q and two on QB, each pair one nMOS and one pMOS.
"""
import re
import sys


class OpenLoopError(Exception):
    pass


def join_lines(text):
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def open_loop(text):
    lines = join_lines(text)
    start = [i for i, ln in enumerate(lines) if re.match(r"\s*\.subckt\s+bitcell\s", ln, re.I)]
    if len(start) != 1:
        raise OpenLoopError("expected one '.subckt bitcell' line")
    i0 = start[0]
    ports = lines[i0].split()[2:]
    if [p.upper() for p in ports] != ["BL", "BLB", "WL", "VM", "VS", "NW", "VSS"]:
        raise OpenLoopError(f"unexpected bitcell ports {ports}")
    ends = [i for i in range(i0, len(lines)) if re.match(r"\s*\.ends", lines[i], re.I)]
    if not ends:
        raise OpenLoopError("no .ends after .subckt bitcell")
    body = lines[i0 + 1:ends[0]]
    out = [".subckt bitcell_ol " + " ".join(ports) + " QIN QBIN"]
    gates = {"Q": [], "QB": []}
    for ln in body:
        f = ln.split()
        # a kit MOS instance: XNAME D G S B sg13_lv_{n,p}mos params
        if f and f[0][0] in "Xx" and len(f) > 5 and re.match(r"sg13_lv_[np]mos$", f[5], re.I):
            g = f[2].upper()
            if g in gates:
                gates[g].append(f[5].lower())
                f[2] = "QIN" if g == "Q" else "QBIN"
            out.append(" ".join(f))
        elif f and f[0][0] in "Xx":
            raise OpenLoopError(f"unexpected instance in bitcell: {ln}")
        elif ln.upper().startswith("*.PININFO"):
            out.append(ln + " QIN:I QBIN:I")
        else:
            out.append(ln)
    for g, models in gates.items():
        if sorted(models) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
            raise OpenLoopError(f"expected one nMOS and one pMOS gate on {g}, found {models}")
    out.append(".ends")
    return "* bitcell with its loop opened (scripts/open_loop.py): gates on Q -> QIN, gates on QB -> QBIN\n" + \
        "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        res = open_loop(text)
    except (OSError, OpenLoopError) as e:
        print(f"open_loop: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(res)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
