#!/usr/bin/env python3
"""Types out the access-time test inputs in this folder (run from anywhere; the outputs are committed).

access_wave_ok.txt: 60 ns at 0.1 ns steps, VDD 1.2 V; CLK rises through 0.6 V at 10, 30 and 50 ns and falls at
20, 40 ns. Q4..Q7 rise through 0.6 V at 32.5 ns and fall at 51.0 ns; Q0 rises at 53.0 ns; every other Q stays 0.
So a read at edge 1 of word 00f0 takes 2.5 ns, and a read at edge 2 of word 0001 takes 3.0 ns (its slowest bit).
Each edge is a 0.2 ns linear ramp centred on the stated time.
access_wave_garbled.txt: the first 60 lines, with a field of line 51 made '1.2x' (not a number).
access_wave_noq5.txt: the first 200 lines without the pair of columns of v(q5).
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


if __name__ == "__main__":
    main()
