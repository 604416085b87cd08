#!/usr/bin/env python3
"""Types out the access-time test inputs in this folder (run from anywhere; the outputs are committed).

access_wave_ok.txt: 60 ns at 0.1 ns steps, VDD 1.2 V; CLK rises through 0.6 V at 10, 30 and 50 ns and falls at
20, 40 ns. Q4..Q7 rise through 0.6 V at 32.5 ns and fall at 51.0 ns; Q0 rises at 53.0 ns; every other Q stays 0.
So a read at edge 1 of word 00f0 takes 2.5 ns, and a read at edge 2 of word 0001 takes 3.0 ns (its slowest bit).
Each edge is a 0.2 ns linear ramp centred on the stated time.
access_wave_garbled.txt: the first 60 lines, with a field of line 51 made '1.2x' (not a number).
access_wave_noq5.txt: the first 200 lines without the pair of columns of v(q5).
access_wave_stages.txt: access_wave_ok.txt with the read path's nodes of the DUT. In the read at edge 1 (CLK at
30 ns, row 4): WLEN rises through 0.6 V at 30.3 ns, WL4 ramps 0 to 0.8 V from 30.7 to 31.7 ns (half its top at
31.2 ns, VDD/2 at 31.45 ns), RBL falls through 0.6 V at 32.0 ns, SAE rises at 32.4 ns. In the read at edge 2 (CLK
at 50 ns, row 0, the slower one): WLEN 50.4, WL0 50.5 to 51.5 ns (half its top at 51.0), RBL 52.2, SAE 52.8 ns.
So the slowest read's stage times are 0.4, 1.0, 2.2, 2.8 and 3.0 ns. Each node falls back at the CLK fall (RBL
rises). access_wave_nosae.txt: the same without v(xdut.sae).
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2


def ramp(t, t_mid, up):
    """0..VDD ramp of 0.2 ns centred on t_mid (rising if up)."""
    x = min(max((t - (t_mid - 0.1)) / 0.2, 0.0), 1.0)
    return VDD * (x if up else 1.0 - x)


def clk(t):
    for r, f in [(10, 20), (30, 40), (50, 70)]:
        if r - 0.1 <= t <= f + 0.1:
            return min(ramp(t, r, True), ramp(t, f, False)) if t > r else ramp(t, r, True)
    return 0.0


def q(bit, t):
    if bit in (4, 5, 6, 7):
        return min(ramp(t, 32.5, True), ramp(t, 51.0, False))
    if bit == 0:
        return ramp(t, 53.0, True)
    return 0.0


def main():
    names = ["v(clk)", "v(vdd)"] + [f"v(q{b})" for b in range(16)]
    with open(os.path.join(HERE, "access_wave_ok.txt"), "w") as f:
        f.write(" ".join(f"time {n}" for n in names) + "\n")
        for i in range(601):
            t = i * 0.1
            vals = [clk(t), VDD] + [q(b, t) for b in range(16)]
            f.write(" ".join(f"{t * 1e-9:.4e} {v:.5g}" for v in vals) + "\n")

    with open(os.path.join(HERE, "access_wave_ok.txt")) as f:
        src = f.read().splitlines()
    bad = src[50].split()
    bad[3] = "1.2x"
    with open(os.path.join(HERE, "access_wave_garbled.txt"), "w") as f:
        f.write("\n".join(src[:50] + [" ".join(bad)] + src[51:60]) + "\n")
    hdr = src[0].split()
    i = hdr.index("v(q5)")
    with open(os.path.join(HERE, "access_wave_noq5.txt"), "w") as f:
        f.write("\n".join(" ".join(r.split()[:i - 1] + r.split()[i + 1:]) for r in src[:200]) + "\n")


def slow_ramp(t, t0, t1, top):
    """0..top linear from t0 to t1, then flat."""
    return top * min(max((t - t0) / (t1 - t0), 0.0), 1.0)


def stage_nodes(t):
    """WLEN, WL0, WL4, RBL, SAE at time t (ns)."""
    def pulse(rise, fall):
        return min(ramp(t, rise, True), ramp(t, fall, False)) if t > rise else ramp(t, rise, True)
    wlen = max(pulse(30.3, 40.0), pulse(50.4, 60.0))
    wl4 = slow_ramp(t, 30.7, 31.7, 0.8) if t < 40 else max(0.0, 0.8 - slow_ramp(t, 40.0, 40.5, 0.8))
    wl0 = slow_ramp(t, 50.5, 51.5, 0.8)
    rbl = VDD - max(pulse(32.0, 40.0), pulse(52.2, 60.0))
    sae = max(pulse(32.4, 40.0), pulse(52.8, 60.0))
    return [wlen, wl0, wl4, rbl, sae]


def stages():
    names = (["v(clk)", "v(vdd)"] + [f"v(q{b})" for b in range(16)]
             + ["v(xdut.wlen)", "v(xdut.wl0)", "v(xdut.wl4)", "v(xdut.rbl)", "v(xdut.sae)"])
    rows = []
    for i in range(601):
        t = i * 0.1
        rows.append([clk(t), VDD] + [q(b, t) for b in range(16)] + stage_nodes(t))
    for fn, drop in [("access_wave_stages.txt", None), ("access_wave_nosae.txt", "v(xdut.sae)")]:
        keep = [j for j, n in enumerate(names) if n != drop]
        with open(os.path.join(HERE, fn), "w") as f:
            f.write(" ".join(f"time {names[j]}" for j in keep) + "\n")
            for i, vals in enumerate(rows):
                t = i * 0.1
                f.write(" ".join(f"{t * 1e-9:.4e} {vals[j]:.5g}" for j in keep) + "\n")
    with open(os.path.join(HERE, "access_reads_stages.txt"), "w") as f:
        f.write("# edge word row\n1 00f0 r=4 Q4..Q7 rise 2.5 ns after edge 1\n2 0001 r=0 Q0 rises 3.0 ns after edge 2\n")
    with open(os.path.join(HERE, "access_reads_stages_rev.txt"), "w") as f:
        f.write("2 0001 r=0\n1 00f0 r=4\n")


if __name__ == "__main__":
    main()
    stages()
