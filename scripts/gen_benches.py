#!/usr/bin/env python3
"""Types out the whole-macro benches: benches/checkerboard.sp, access.sp (+ access.reads), hold.sp, power.sp,
retention.sp. Their stimulus is a long regular list of clock cycles, so this script types it; the outputs are
committed beside it. Run: python3 scripts/gen_benches.py

Every pin of the macro is driven by a kit buffer (sg13g2_buf_2) on the bench supply VDDB from a source with 100 ps
edges; each Q is loaded by a kit flip-flop's D input (sg13g2_dfrbpq_1) and 20 fF of wire. The macro's own supply
VDD is a separate source, so its current is the macro's alone. All levels come from {vdd}; TRIM from {trim}.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicewrap import wrap  # noqa: E402


T = 20.0          # ns, clock period (50 MHz)
EDGE = 0.1        # ns, source edge before the kit buffer
SETUP = 5.0       # ns, inputs change this long before their clock edge
ROWS, COLS = 16, 16
HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def cb(r):
    """Checkerboard word of row r: alternate bits, alternate rows."""
    return 0x5555 if r % 2 == 0 else 0xAAAA


def inv(w):
    return (~w) & 0xFFFF


class Bench:
    """A list of clock cycles; each cycle is ('hold'|'wake'|'read'|'write'|'idle', addr, data)."""

    def __init__(self, title, t0, ramp=None, grid=None):
        self.title, self.t0, self.ramp, self.grid = title, t0, ramp, grid
        self.cycles = []
        self.stops = []          # (after cycle index, ns of clock stopped)
        self.dip = None          # (t1, t2, V): the rail steps down to V from t1 to t2 (100 ns slopes)

    def add(self, kind, addr=0, data=0):
        self.cycles.append((kind, addr, data))
        return len(self.cycles) - 1

    def edges(self):
        """Time of each cycle's rising clock edge, with any stopped-clock gaps."""
        t, out = self.t0, []
        gaps = dict(self.stops)
        for k in range(len(self.cycles)):
            out.append(t)
            t += T + gaps.get(k, 0.0)
        return out, t

    def pins(self):
        """Level (0/1) of each input pin in each cycle."""
        lv = {p: [] for p in ["EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{c}" for c in range(COLS)]}
        prev_a, prev_d = 0, 0
        for kind, a, d in self.cycles:
            en = 0 if kind == "hold" else 1
            we = 1 if kind == "write" else 0
            if kind in ("read", "write"):
                prev_a = a
            if kind == "write":
                prev_d = d
            lv["EN"].append(en)
            lv["WE"].append(we)
            for i in range(4):
                lv[f"A{i}"].append((prev_a >> i) & 1)
            for c in range(COLS):
                lv[f"D{c}"].append((prev_d >> c) & 1)
        return lv

    def pwl(self, levels, edges, start):
        """PWL points in ns for a pin whose level for cycle k holds at edge k (changes SETUP before it)."""
        pts = [(0.0, start)]
        cur = start
        for k, v in enumerate(levels):
            if v != cur:
                tc = edges[k] - SETUP
                pts.append((tc, cur))
                pts.append((tc + EDGE, v))
                cur = v
        return pts

    def deck_sources(self):
        edges, tend = self.edges()
        lv = self.pins()
        o = []
        o.append("* supplies: VDD feeds the macro alone; VDDB feeds the bench's drivers and loads")
        if self.grid:
            o.append(f"* typed in {self.grid} ns pieces where the clock runs: each corner is a breakpoint, which "
                     "keeps the step short there (docs/notes/checkerboard-timestep.md)")
        sup = self.supply()
        o.append(wrap(f"Vdd VDD 0 {sup}"))
        o.append(wrap(f"Vddb VDDB 0 {sup}"))
        # clock: rises at each edge, falls T/2 later
        pts = [(0.0, 0)]
        for t in edges:
            pts += [(t, 0), (t + EDGE, 1), (t + T / 2, 1), (t + T / 2 + EDGE, 0)]
        o.append(self.src("CLK", pts))
        for p, levels in lv.items():
            o.append(self.src(p, self.pwl(levels, edges, levels[0])))
        for i in range(4):
            bit = f"(floor(trim/{2**i})-2*floor(trim/{2**(i+1)}))"
            if self.ramp:
                o.append(f"Vs_T{i} sT{i} 0 PWL(0 0 {self.ramp}n {{vdd*{bit}}})")
            else:
                o.append(f"Vs_T{i} sT{i} 0 {{vdd*{bit}}}")
            o.append(f"Xb_T{i} T{i} sT{i} VDDB 0 sg13g2_buf_2")
        return "\n".join(o), edges, tend

    def supply(self):
        """The rail: a ramp from 0, or steady; with a dip if given. With a grid, the ramp and every stretch where
        the clock runs are typed in grid-ns pieces (flat at VDD after the ramp): each corner is a breakpoint, after
        which ngspice takes a short step, so the step stays short wherever the macro switches, while tmax may be
        long through a stopped clock."""
        if not self.ramp:
            assert not self.dip and not self.grid
            return "{vdd}"
        if not self.grid:
            assert not self.dip
            return f"PWL(0 0 {self.ramp}n {{vdd}})"
        edges, tend = self.edges()
        gaps = [(edges[k] + 2 * T, edges[k] + T + g - T) for k, g in self.stops]   # quiet stretches of a hold
        n = int(round(self.ramp / self.grid))
        pts = [(self.ramp * k / n, f"{{vdd*{k / n:.4f}}}" if k else "0") for k in range(n)]
        t = self.ramp
        while t <= tend + 1e-9:
            gap = next((g for g in gaps if g[0] < t < g[1]), None)
            if gap:
                if self.dip:
                    t1, t2, v = self.dip
                    assert gap[0] < t1 and t2 + 100.0 < gap[1]
                    pts += [(gap[0], "{vdd}"), (t1, "{vdd}"), (t1 + 100.0, f"{v}"), (t2, f"{v}"),
                            (t2 + 100.0, "{vdd}")]
                t = gap[1]
            pts.append((t, "{vdd}"))
            t += self.grid
        pts = [q for i, q in enumerate(pts) if i == 0 or q[0] > pts[i - 1][0] + 1e-6]   # a gap may start on a piece
        return "PWL(" + " ".join(f"{t:.1f}n {v}" for t, v in pts) + ")"

    @staticmethod
    def src(pin, pts):
        body = " ".join(f"{t:.3f}n {{vdd*{v}}}" if v else f"{t:.3f}n 0" for t, v in pts)
        line = f"Vs_{pin} s{pin} 0 PWL({body})"
        return wrap(line) + f"\nXb_{pin} {pin} s{pin} VDDB 0 sg13g2_buf_2"



def dut_and_loads(reset_loads=False):
    a = " ".join(f"A{i}" for i in range(4))
    d = " ".join(f"D{c}" for c in range(COLS))
    q = " ".join(f"Q{c}" for c in range(COLS))
    o = [wrap(f"Xdut CLK EN WE {a} {d} {q} T0 T1 T2 T3 VDD 0 sram16x16")]
    o.append("* Q loads: a kit flip-flop's D input and 20 fF of wire on each output")
    if reset_loads:
        # From a supply ramp the 16 load flip-flops (clock tied low, nothing to set them) would power up as 16
        # identical latches resolving in the same step; held in reset they have a defined state. Only their D
        # input loads Q, and it is the same gate either way.
        o.append("* (load flip-flops held in reset: a defined power-up state; the D input load is unchanged)")
    rst = "0" if reset_loads else "VDDB"
    for c in range(COLS):
        o.append(f"Xld{c} ldq{c} 0 Q{c} {rst} VDDB 0 sg13g2_dfrbpq_1")
        o.append(f"Cq{c} Q{c} 0 20f")
    return "\n".join(o)


SEED_V = 0.3   # V, the power-up seed on one storage node of each cell (below every corner's Vt)


def seeds(words):
    """.ic lines (with uic) that set each cell's power-up state: 0.3 V at t = 0, when every rail is at 0, on the
    node that is high in words[r], so the cells power up holding words. Without them the 256 identical cells (and
    the replica column's) sit at q = qb through the supply ramp and resolve in one step together, where ngspice
    stops with 'timestep too small' at the cold corners (docs/notes/checkerboard-timestep.md). A cell without
    mismatch has no preferred side, so the seed only picks one; the hold and retention benches use it as their
    preload (a full-level .ic with the rails at 0 would drain into V_M)."""
    o = ["* power-up seeds: each cell powers up on a defined side (see scripts/gen_benches.py, seeds())"]
    items = []
    for r in range(ROWS):
        for c in range(COLS):
            b = (words[r] >> c) & 1
            items.append(f"v(xdut.xarr.xc{r}_{c}.{'q' if b else 'qb'})={SEED_V}")
    # replica column: the two rcells (q tied low) and the 14 load cells on RBL (word line at VSS), qb high
    for r in range(ROWS):
        items.append(f"v(xdut.xarr.xr{r}.qb)={SEED_V}")
    for i in range(0, len(items), 6):
        o.append(".ic " + " ".join(items[i:i + 6]))
    return "\n".join(o)


def preload(words, node_q="q", node_qb="qb"):
    """.ic lines that preload every data cell: words[r] is row r."""
    o = ["* preload: every data cell set by .ic (writing is not what this bench tests)"]
    items = []
    for r in range(ROWS):
        for c in range(COLS):
            b = (words[r] >> c) & 1
            items.append(f"v(xdut.xarr.xc{r}_{c}.{node_q})={{vdd*{b}}}")
            items.append(f"v(xdut.xarr.xc{r}_{c}.{node_qb})={{vdd*{1 - b}}}")
    for i in range(0, len(items), 6):
        o.append(".ic " + " ".join(items[i:i + 6]))
    return "\n".join(o)


def header(title, what):
    return "\n".join([
        f"{title}",
        "* Generated by scripts/gen_benches.py (do not edit by hand; run the script).",
        f"* {what}",
        ".include spice/sram16x16.spice",
        ".include spice/array.spice",
        ".include spice/wireload.spice",
        "* gear at reltol 5e-4 (docs/notes/checkerboard-timestep.md); KLU: the same steps and waveforms as ngspice's",
        "* Sparse 1.3 in less time (8 % over the first 200 ns of a checkerboard at tt; most time is the models' load)",
        ".option reltol=5e-4 method=gear klu",
    ])


def strobe_checks(b, edges, reads, okname):
    """Control lines comparing each read's 16 bits at a strobe 0.5 ns before the next edge."""
    o = ["meas tran vdd_now FIND v(VDD) AT=%.3fn" % (edges[0] - 1), "let vh = vdd_now/2", f"let {okname} = 0"]
    for n, (k, word) in enumerate(reads):
        ts = edges[k] + T - 0.5
        for c in range(COLS):
            name = f"q_{n}_{c}"
            o.append(f"meas tran {name} FIND v(Q{c}) AT={ts:.3f}n")
            e = (word >> c) & 1
            o.append(f"let {okname} = {okname} + ({name} {'gt' if e else 'lt'} vh)")
    return "\n".join(o)


def save_line(extra=""):
    q = " ".join(f"v(Q{c})" for c in range(COLS))
    return wrap(f".save v(CLK) v(VDD) {q} {extra}")


def checkerboard():
    b = Bench("checkerboard", t0=100.0, ramp=50.0)
    b.add("hold")                        # power-up: VDD ramps with EN = 0, one clock: the macro is in hold
    b.add("wake")                        # first EN = 1 edge after hold: wake, no access
    for r in range(ROWS):
        b.add("write", r, cb(r))
    reads = []
    for r in range(ROWS):                # the inverse written as a march: read the old word, write its inverse
        reads.append((b.add("read", r), cb(r)))
        b.add("write", r, inv(cb(r)))
    for r in range(ROWS):
        reads.append((b.add("read", r), inv(cb(r))))
    src, edges, tend = b.deck_sources()
    assert len(reads) * COLS == 512
    deck = [header("checkerboard: whole macro from a supply ramp, wake, checkerboard and its inverse",
                   "Checkerboard written, then at each address the old word read and its inverse written (a march, "
                   "so that rows sharing a word are caught), then all read: 32 reads x 16 bits = 512 compared."),
            src, dut_and_loads(reset_loads=True), seeds([inv(cb(r)) for r in range(ROWS)]),
            save_line("v(xdut.VM) v(xdut.VW) v(xdut.WL0) v(xdut.WL1) v(xdut.BL0) v(xdut.BLB0) v(xdut.RDY)"),
            ".control",
            # uic: the transient starts from every node at 0 V (all rails at 0 at t = 0) and the seeds
            f"tran 200p {tend:.1f}n uic",
            strobe_checks(b, edges, reads, "ok"),
            'echo "bits_ok = $&ok"',
            "set wr_vecnames",
            f"wrdata checkerboard_wave.txt v(CLK) v(xdut.VM) v(xdut.VW) v(xdut.WL0) v(xdut.BL0) v(xdut.BLB0)"
            " v(Q0) v(VDD)",
            ".endc", ".end", ""]
    return "\n".join(deck)


def access():
    words = [0] * ROWS
    words[15], words[0], words[1] = 0x5555, 0xAAAA, 0x5555
    for r in range(2, 15):
        words[r] = cb(r)
    b = Bench("access", t0=20.0)
    b.add("hold")
    b.add("wake")
    reads = []
    reads.append((b.add("read", 15), 0x5555))     # first read after hold, critical row 15
    reads.append((b.add("read", 0), 0xAAAA))      # every bit toggles
    reads.append((b.add("read", 1), 0x5555))      # every bit toggles back
    b.add("write", 15, 0xAAAA)                    # flips row 15
    reads.append((b.add("read", 15), 0xAAAA))     # read right after a write: every bit toggles
    src, edges, tend = b.deck_sources()
    with open(os.path.join(HERE, "access.reads"), "w") as f:
        f.write("# Generated by scripts/gen_benches.py: the reads of benches/access.sp.\n")
        f.write("# clock edge index (0 = first rising edge of CLK), expected word (hex), what the read shows\n")
        notes = ["first read after hold", "all bits toggle", "all bits toggle back", "read right after a write"]
        for (k, w), n in zip(reads, notes):
            f.write(f"{k} {w:04x} {n}\n")
    q = " ".join(f"v(Q{c})" for c in range(COLS))
    deck = [header("access: read access time, clock edge to data out, critical row 15, both data values",
                   "Cells preloaded; hold, wake, then the reads listed in benches/access.reads. meas/access.py "
                   "reads the waveform and prints t_access_ns (CLK 50 % to the slowest Q 50 %)."),
            src, dut_and_loads(), preload(words), save_line(),
            ".control",
            f"tran 200p {tend:.1f}n uic",
            "set wr_vecnames",
            wrap(f"wrdata access_wave.txt v(CLK) v(VDD) {q}"),
            ".endc", ".end", ""]
    return "\n".join(deck)


def prand_words(seed):
    x, out = seed, []
    for _ in range(ROWS):
        x = (x * 1103515245 + 12345) & 0x7FFFFFFF
        out.append((x >> 8) & 0xFFFF)
    return out


HOLD_NS = 4000.0     # clock stopped in hold this long: V_M settles, then the current is averaged
AVG_NS = 1000.0      # over the last microsecond of it


def hold(ret_vdd=None):
    words = prand_words(7)
    name = "retention" if ret_vdd else "hold"
    b = Bench(name, t0=100.0, ramp=50.0, grid=1.0)
    h = b.add("hold")                    # power-up with the pattern seeded, then the clock stops with EN = 0
    b.stops.append((h, HOLD_NS))
    b.add("wake")
    reads = [(b.add("read", r), words[r]) for r in range(ROWS)]
    t_h = b.edges()[0][h]
    if ret_vdd:
        # the rail falls to ret_vdd during the hold and comes back before the wake edge
        b.dip = (t_h + 200.0, t_h + T + HOLD_NS - 300.0, ret_vdd)
    src, edges, tend = b.deck_sources()
    t_meas_end = t_h + T + HOLD_NS - 10.0
    lines = [header(f"{name}: the whole macro from a supply ramp, held, woken and read back (256 bits)",
                    ("A pseudo-random pattern set by the power-up seeds (every cell checked at every corner in "
                     "docs/notes/checkerboard-timestep.md); one EN = 0 edge after the ramp; the "
                     f"clock stops for {HOLD_NS:.0f} ns; " + ("the macro's current is averaged over the last "
                                                             f"{AVG_NS:.0f} ns of it; " if not ret_vdd else
                                                             f"VDD steps down to {ret_vdd} V through the hold and "
                                                             "back; ")
                     + "then a wake edge and 16 reads."))]
    lines += [src, dut_and_loads(reset_loads=True), seeds(words),
              save_line("v(xdut.VM) v(xdut.VW) i(Vdd)"),
              # tmax 5 ns: with the clock stopped for microseconds the step grows (ngspice caps it at tstep
              # unless tmax is given); the supply's 1 ns pieces hold it short through power-up and wherever the
              # clock runs (the 0.5 ns pieces and 2 ns tmax first used gave the same bits at ss in 25 % more time)
              ".control", f"tran 200p {tend:.1f}n 0 5n uic"]
    if not ret_vdd:
        lines += [f"meas tran i_hold AVG i(Vdd) FROM={t_meas_end - AVG_NS:.1f}n TO={t_meas_end:.1f}n",
                  f"meas tran vm_hold FIND v(xdut.VM) AT={t_meas_end:.1f}n",
                  f"meas tran vw_hold FIND v(xdut.VW) AT={t_meas_end:.1f}n",
                  "let leak_pa = -i_hold/256*1e12",
                  'echo "leak_pa_per_bit = $&leak_pa"',
                  'echo "vm_hold_v = $&vm_hold"',
                  'echo "vw_hold_v = $&vw_hold"']
    lines += [strobe_checks(b, edges, reads, "kept"), 'echo "bits_retained = $&kept"', ".endc", ".end", ""]
    return "\n".join(lines)


def power():
    words = prand_words(11)
    b = Bench("power", t0=20.0)
    b.add("hold")
    b.add("wake")
    b.add("read", 0)                     # first access: settles V_M, V_W into the access modes
    b.add("write", 0, words[0])
    n = 8
    seq = [(5, 0x3C5A), (10, 0xF00F), (3, 0x1234), (12, 0xEDCB), (7, 0x0FF0), (14, 0xA5A5), (1, 0x5A5A),
           (9, 0xC3C3)]
    reads, first = [], None
    for a, d in seq[:n]:
        k = b.add("write", a, d)
        first = k if first is None else first
        reads.append((b.add("read", a), d))
    src, edges, tend = b.deck_sources()
    t1, t2 = edges[first], edges[first] + 2 * n * T
    deck = [header("power: active power at 50 MHz, alternating write and read of changing data and addresses",
                   f"{n} write/read pairs at {1000 / T:.0f} MHz after a hold, a wake and a warm-up pair; the macro's "
                   "average supply power over the 16 cycles; printed only when every read is right."),
            src, dut_and_loads(), preload(words), save_line("i(Vdd)"),
            ".control", f"tran 200p {tend:.1f}n uic",
            f"meas tran i_act AVG i(Vdd) FROM={t1:.1f}n TO={t2:.1f}n",
            f"meas tran v_act AVG v(VDD) FROM={t1:.1f}n TO={t2:.1f}n",
            strobe_checks(b, edges, reads, "ok"),
            f"if ok = {n * COLS}",
            "  let p_uw = -i_act*v_act*1e6",
            '  echo "p_active_uw = $&p_uw"',
            "else",
            '  echo "power: a read was wrong ($&ok of %d bits right); no figure printed"' % (n * COLS),
            "end",
            ".endc", ".end", ""]
    return "\n".join(deck)


def main():
    outs = {"checkerboard.sp": checkerboard(), "access.sp": access(), "hold.sp": hold(),
            "power.sp": power(), "retention.sp": hold(ret_vdd=0.8)}
    for fn, text in outs.items():
        with open(os.path.join(HERE, fn), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main()
