#!/usr/bin/env python3
"""Plots V_M, V_W, word line 0 and bitline pair 0 through hold, wake, write and read from the checkerboard run.

Usage: python3 scripts/plot_svl.py WAVE PNG [T_FROM_NS T_TO_NS]   (needs matplotlib; not part of CI)
WAVE is checkerboard_wave.txt from the checkerboard bench's run folder (wrdata with vector names).
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas.wave import read_wrdata  # noqa: E402


def main(argv):
    wave, png = argv[1], argv[2]
    t0, t1 = (float(argv[3]), float(argv[4])) if len(argv) > 4 else (80.0, 520.0)
    time, d = read_wrdata(wave)
    tn = [t * 1e9 for t in time]
    idx = [i for i, t in enumerate(tn) if t0 <= t <= t1]
    t = [tn[i] for i in idx]
    fig, ax = plt.subplots(3, 1, figsize=(9, 6.5), sharex=True)
    ax[0].plot(t, [d["v(clk)"][i] for i in idx], color="0.6", lw=0.8, label="CLK")
    ax[0].plot(t, [d["v(xdut.vm)"][i] for i in idx], lw=1.4, label="V_M (cell supply)")
    ax[0].plot(t, [d["v(xdut.vw)"][i] for i in idx], lw=1.4, label="V_W (word-line supply)")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="lower right", fontsize=8)
    ax[1].plot(t, [d["v(xdut.wl0)"][i] for i in idx], lw=1.2, label="WL0")
    ax[1].plot(t, [d["v(q0)"][i] for i in idx], lw=1.0, label="Q0 (pin)")
    ax[1].set_ylabel("V")
    ax[1].legend(loc="lower right", fontsize=8)
    ax[2].plot(t, [d["v(xdut.bl0)"][i] for i in idx], lw=1.2, label="BL0")
    ax[2].plot(t, [d["v(xdut.blb0)"][i] for i in idx], lw=1.2, label="BLB0")
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("time (ns)")
    ax[2].legend(loc="lower right", fontsize=8)
    fig.suptitle("sram16x16, checkerboard bench at tt (array extracted, periphery schematic): hold, wake, writes, "
                 "reads", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
