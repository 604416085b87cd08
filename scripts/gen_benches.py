#!/usr/bin/env python3
"""Types out the whole-macro benches: benches/checkerboard.sp, access.sp (+ access.reads), access_weak.sp,
hold.sp, power.sp, retention.sp. Their stimulus is a long regular list of clock cycles, so this script types it; the outputs are
committed beside it. Run: python3 scripts/gen_benches.py

Every pin of the macro is driven by a kit buffer (sg13g2_buf_2) on the bench supply VDDB from a source with 100 ps
edges; each Q is loaded by a kit buffer's input (sg13g2_buf_1, heavier than a flip-flop's D pin) and 20 fF of wire.
The macro's own supply VDD is a separate source, so its current is the macro's alone. All levels come from {vdd};
TRIM from {trim}. Inputs change at the CLK fall before the edge that takes them. Every bench starts from a supply
ramp with the cells seeded (seeds()). The checkerboard's supply is one 50 ns ramp, with ngspice's step capped at
tstep (200 ps); in the other benches it is typed in 1 ns pieces wherever the clock runs, with a longer tmax through
stopped-clock stretches (docs/notes/checkerboard-timestep.md).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicewrap import wrap  # noqa: E402


T = 20.0          # ns, clock period (50 MHz): the specification's clock for active power
T_CKH = 7.0       # ns, CLK high in the checkerboard and the access benches: the datasheet's minimum t_CKH. The plan's
                  # 5 ns does not hold a write at ss: WRDY comes 3.8-4.6 ns after CLK there (V_W lifted to VDD - 30 mV
                  # through pSw), and the first write after a wake (V_W still at 0.27 V) did not start its word line
                  # before a 5 ns high phase ended (docs/notes/timing-table.md)
T_CKL = 5.0       # ns, CLK low: the datasheet's minimum t_CKL (the plan's budget: precharge and the read levels'
                  # restore after a write, the SVL bench's band)
T_CB = T_CKH + T_CKL   # ns, the period of those benches (no row needs 50 MHz there; the power bench keeps it)
WAKE_NS = 20.0            # the wake cycle (the first edge with EN = 1 after a hold) lasts 20 ns in every bench: VPOK
                          # comes about 10 ns after its edge at ss, and a 14 ns wake left the first read at 6.4 ns
EDGE = 0.1        # ns, source edge before the kit buffer
# Inputs change at the CLK fall before the edge that takes them (a setup of half a period): the macro's switching
# at the fall and the inputs' own then make one burst of short time steps instead of two (CPU time, review F10).
ROWS, COLS = 16, 16
HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def cb(r):
    """Checkerboard word of row r: alternate bits, alternate rows."""
    return 0x5555 if r % 2 == 0 else 0xAAAA


def inv(w):
    return (~w) & 0xFFFF


class Bench:
    """A list of clock cycles; each cycle is ('hold'|'wake'|'read'|'write'|'idle', addr, data)."""

    def __init__(self, title, t0, ramp=None, grid=None, period=T, hi0=None):
        self.title, self.t0, self.ramp, self.grid, self.period = title, t0, ramp, grid, period
        self.hi0 = hi0 if hi0 is not None else period / 2    # CLK high of a cycle (the low phase is the rest)
        self.cycles = []
        self.stops = []          # (after cycle index, ns of clock stopped)
        self.dip = None          # (t1, t2, V): the rail steps down to V from t1 to t2 (100 ns slopes)
        self.force = []          # (t1, t2, level, pins): pins (and CLK if named) held at level from t1 to t2
        self.ammeters = False    # a 0 V source between each input pin's buffer and the pin: its current
        self.low = {}            # cycle index -> its CLK low phase in ns, where not the default (period - hi0)
        self.high = {}           # cycle index -> its CLK high phase in ns, where not the default (hi0; a wake case)
        self.when = {}           # (cycle index, pin group 'A', 'D', 'WE' or 'EN') -> the time (ns) at which that
                                 # group takes the cycle's level, where not at the CLK fall (set-up, hold cases)
        self.dval = {}           # cycle index -> the D word in a cycle that is not a write (a write's hold case)

    def add(self, kind, addr=0, data=0):
        self.cycles.append((kind, addr, data))
        return len(self.cycles) - 1

    def edges(self):
        """Time of each cycle's rising clock edge, with any stopped-clock gaps."""
        t, out = self.t0, []
        gaps = dict(self.stops)
        for k in range(len(self.cycles)):
            out.append(t)
            t += self.hi(k) + self.low.get(k, self.period - self.hi0) + gaps.get(k, 0.0)
        return out, t

    def hi(self, k):
        return self.high.get(k, self.hi0)

    def change(self, edges, k, group=None):
        """When the inputs for edge k change: at the CLK fall before it (inside a stopped clock, half a period
        before the edge; after a short low phase, at its fall), unless self.when names another time."""
        if (k, group) in self.when:
            return self.when[(k, group)]
        if k > 0 and k - 1 in self.low:
            return edges[k - 1] + self.hi(k - 1)
        return edges[k] - (self.period - self.hi0)

    def pins(self):
        """Level (0/1) of each input pin in each cycle."""
        lv = {p: [] for p in ["EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{c}" for c in range(COLS)]}
        prev_a, prev_d = 0, 0
        for k, (kind, a, d) in enumerate(self.cycles):
            en = 0 if kind == "hold" else 1
            we = 1 if kind == "write" else 0
            if kind in ("read", "write"):
                prev_a = a
            if kind == "write":
                prev_d = d
            prev_d = self.dval.get(k, prev_d)
            lv["EN"].append(en)
            lv["WE"].append(we)
            for i in range(4):
                lv[f"A{i}"].append((prev_a >> i) & 1)
            for c in range(COLS):
                lv[f"D{c}"].append((prev_d >> c) & 1)
        return lv

    def pwl(self, levels, edges, start, group=None):
        """PWL points in ns for a pin whose level for cycle k holds at edge k: it changes at the CLK fall half a period
        before that edge (inside a stopped clock, half a period before the edge too), or when self.when says."""
        pts = [(0.0, start)]
        cur = start
        for k, v in enumerate(levels):
            if v != cur:
                tc = self.change(edges, k, group)
                assert tc > pts[-1][0] + EDGE, f"a change at {tc} ns comes before the one at {pts[-1][0]} ns"
                pts.append((tc, cur))
                pts.append((tc + EDGE, v))
                cur = v
        return pts

    def forced(self, pin, pts):
        """pts with this pin's forced stretches laid over them (each inside a stopped clock, where the pin is
        steady)."""
        for t1, t2, v, names in self.force:
            if pin not in names:
                continue
            before = [q for q in pts if q[0] < t1]
            after = [q for q in pts if q[0] > t2 + EDGE]
            assert len(before) + len(after) == len(pts), f"{pin}: a forced stretch covers a change"
            cur = before[-1][1]
            pts = before + [(t1, cur), (t1 + EDGE, v), (t2, v), (t2 + EDGE, cur)] + after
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
        for k, t in enumerate(edges):
            pts += [(t, 0), (t + EDGE, 1), (t + self.hi(k), 1), (t + self.hi(k) + EDGE, 0)]
        o.append(self.src("CLK", self.forced("CLK", pts), self.ammeters))
        for p, levels in lv.items():
            group = p if p in ("EN", "WE") else p[0]
            o.append(self.src(p, self.forced(p, self.pwl(levels, edges, levels[0], group)), self.ammeters))
        for i in range(4):
            bit = f"(floor(trim/{2**i})-2*floor(trim/{2**(i+1)}))"
            if self.ramp:
                o.append(f"Vs_T{i} sT{i} 0 PWL(0 0 {self.ramp}n {{vdd*{bit}}})")
            else:
                o.append(f"Vs_T{i} sT{i} 0 {{vdd*{bit}}}")
            if self.ammeters:
                o.append(f"Xb_T{i} bT{i} sT{i} VDDB 0 sg13g2_buf_2\nVi_T{i} bT{i} T{i} 0")
            else:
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
        P = self.period
        gaps = [(edges[k] + 2 * P, edges[k] + g) for k, g in self.stops]   # quiet stretches of a stopped clock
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
    def src(pin, pts, ammeter=False):
        body = " ".join(f"{t:.3f}n {{vdd*{v}}}" if v else f"{t:.3f}n 0" for t, v in pts)
        line = f"Vs_{pin} s{pin} 0 PWL({body})"
        if ammeter:
            # the pin's current (into the macro when positive) through a 0 V source
            return wrap(line) + f"\nXb_{pin} b{pin} s{pin} VDDB 0 sg13g2_buf_2\nVi_{pin} b{pin} {pin} 0"
        return wrap(line) + f"\nXb_{pin} {pin} s{pin} VDDB 0 sg13g2_buf_2"



def dut_and_loads():
    a = " ".join(f"A{i}" for i in range(4))
    d = " ".join(f"D{c}" for c in range(COLS))
    q = " ".join(f"Q{c}" for c in range(COLS))
    o = [wrap(f"Xdut CLK EN WE {a} {d} {q} T0 T1 T2 T3 VDD 0 sram16x16")]
    # A kit buffer's input in place of a flip-flop's D pin: 2.26 fF against 1.42 fF (the kit's typical Liberty,
    # sg13g2_buf_1 A and sg13g2_dfrbpq_1 D), so the load is heavier, with 4 devices a bit instead of 32 (about a
    # tenth of the whole-macro benches' device evaluations; CI time, review F10).
    o.append("* Q loads: a kit buffer's input (sg13g2_buf_1, 2.26 fF; a flip-flop's D pin is 1.42 fF) and 20 fF of "
             "wire on each output")
    for c in range(COLS):
        o.append(f"Xld{c} ldq{c} Q{c} VDDB 0 sg13g2_buf_1")
        o.append(f"Cq{c} Q{c} 0 20f")
    return "\n".join(o)


def cell(r, c):
    """Cell (r, c)'s name prefix as the extracted array names its nets (storage nodes <prefix>_q, <prefix>_qb)."""
    return f"xdut.xarr.xc{r}_{c}"


SEED_V = 0.3   # V, the power-up seed on one storage node of each cell (below every corner's Vt)


def seeds(words):
    """.ic lines (with uic) that set each cell's power-up state: 0.3 V at t = 0, when every rail is at 0, on the
    node that is high in words[r], so the cells power up holding words. Without them the 256 identical cells (and
    the replica column's) sit at q = qb through the supply ramp and resolve in one step together, where ngspice
    stops with 'timestep too small' at the cold corners (docs/notes/checkerboard-timestep.md). A cell without
    mismatch has no preferred side, so the seed only picks one; every whole-macro bench uses it as its
    preload (a full-level .ic with the rails at 0 would drain into V_M)."""
    o = ["* power-up seeds: each cell powers up on a defined side (see scripts/gen_benches.py, seeds())"]
    items = []
    for r in range(ROWS):
        for c in range(COLS):
            b = (words[r] >> c) & 1
            items.append(f"v({cell(r, c)}_{'q' if b else 'qb'})={SEED_V}")
    # replica column: the two rcells (q tied low) and the 14 load cells on RBL (word line at VSS), qb high
    for r in range(ROWS):
        items.append(f"v(xdut.xarr.xr{r}_qb)={SEED_V}")
    # svlctl's two mode registers (ENR, ENP: no reset; the first clock edge with EN = 0 defines them) power up as
    # two identical latches too: at ss their slave nodes were still resolving 43 ns into the ramp when the
    # transient stopped (access_weak at ss). Their slave node s is seeded at VDD at t = 0; it shares its charge
    # with the gates it drives and keeps a defined side (a 0.3 V seed decayed to 45 mV and did nothing).
    items += ["v(xdut.xsvl.xenr.s)={vdd}", "v(xdut.xsvl.xenp.s)={vdd}"]
    for i in range(0, len(items), 6):
        o.append(".ic " + " ".join(items[i:i + 6]))
    return "\n".join(o)


def cell_nodes():
    """Every data cell's two storage nodes, for .save."""
    return " ".join(f"v({cell(r, c)}_{n})" for r in range(ROWS) for c in range(COLS) for n in ("q", "qb"))


# Integration tolerances of the whole-macro transients (gear, KLU). Never ngspice's default 1e-3: there the tt
# checkerboard flipped all 16 cells of an unselected row inside one 155 ps step, an integration error and no
# physical path (review F16, docs/notes/reltol-latch-flip.md). 3e-4 where the bench's figures are counts or levels
# (shown equal to 1e-4 at tt and ss in that note). The access benches, whose figure is a time, took 1e-4 with
# trtol 3 until ctl's armd node was mended; at 3e-4 with trtol 8 every read's time at tt is 7 to 13 ps (at most
# 0.9 %) later than theirs, in about half the CPU time (docs/notes/ci-time-revision2.md).
RELTOL_COUNT = "3e-4"
TRTOL_ACCESS = 6        # the access benches' trtol: each setting stops somewhere ('timestep too small', chaotic): at 7
                        # the ss deck in its supply ramp (46.7 ns), at 8 the tt deck at 235.3 ns on the 12 ns clock;
                        # 6 passed both places and ran every corner (docs/notes/ci-time-revision2.md)
TRTOL_TIMING = 8        # the timing bench's (run at ss and ff: `make timing`)
WHY_ACCESS = ("a time is its figure (at tt each read 7 to 13 ps, at most 0.9 %, later than at 1e-4\n"
              "* with trtol 3: docs/notes/ci-time-revision2.md)")


def header(title, what, reltol, more="", why=None):
    why = why or {RELTOL_COUNT: "its figures are counts or levels"}[reltol]
    return "\n".join([
        f"{title}",
        "* Generated by scripts/gen_benches.py (do not edit by hand; run the script).",
        f"* {what}",
        ".include spice/sram16x16.spice",
        ".include spice/wireload.spice",
        "* the array (subcircuit array) is the drawn one: signoff/sram16x16.toml lists it with its layout key, so",
        "* signoff supplies its extraction (capacitance only); inside it the nets are named as Magic names them",
        "* (cell (r, c)'s storage nodes xc<r>_<c>_q and xc<r>_<c>_qb, the replica column's xr<r>_q and xr<r>_qb)",
        f"* gear at reltol {reltol}: {why}; never looser than 3e-4 (at ngspice's default 1e-3 a latch flipped in one",
        "* large step, docs/notes/reltol-latch-flip.md). KLU: less time than Sparse 1.3 (not the same steps; both",
        "* stop now and then with 'timestep too small', the same note)",
        f".option reltol={reltol} method=gear klu{more}",
    ])


def strobe_checks(b, edges, reads, okname):
    """Control lines comparing each read's 16 bits at a strobe 0.5 ns before the next edge (of an unstopped
    clock)."""
    o = ["meas tran vdd_now FIND v(VDD) AT=%.3fn" % (edges[0] - 1), "let vh = vdd_now/2", f"let {okname} = 0"]
    for n, (k, word) in enumerate(reads):
        ts = edges[k] + b.period - 0.5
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
    b = Bench("checkerboard", t0=100.0, ramp=50.0, period=T_CB, hi0=T_CKH)
    b.add("hold")                        # power-up: VDD ramps with EN = 0, one clock: the macro is in hold
    b.stops.append((b.add("wake"), WAKE_NS - T_CB))   # first EN = 1 edge after hold: wake, no access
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
    # the reads for meas/access.py, which prints the slowest of them (CLK to the last Q) as t_access_ns (review
    # F17: the march's last reads, back to back with every Q toggling, are the slowest the macro makes)
    with open(os.path.join(HERE, "checkerboard.reads"), "w") as f:
        f.write("# Generated by scripts/gen_benches.py: the reads of benches/checkerboard.sp.\n")
        f.write("# clock edge index (0 = first rising edge of CLK), expected word (hex)\n")
        for k, w in reads:
            f.write(f"{k} {w:04x}\n")
    deck = [header("checkerboard: whole macro from a supply ramp, wake, checkerboard and its inverse",
                   "Checkerboard written, then at each address the old word read and its inverse written (a march, "
                   "so that rows sharing a word are caught), then all read: 32 reads x 16 bits = 512 compared; "
                   "meas/access.py prints the slowest read (CLK 50 % to the last Q 50 %) from the waveform.",
                   RELTOL_COUNT),
            "* trtol at ngspice's 7: on the extracted array trtol 12 stopped at tt (976.3 ns) and ss (503.6 ns) with",
            "* 'timestep too small' as RBL tripped; trtol 7 ran tt through (512 bits; docs/notes/macro-extracted-array.md)",
            src, dut_and_loads(), seeds([inv(cb(r)) for r in range(ROWS)]),
            save_line("v(xdut.VM) v(xdut.VW) v(xdut.WL0) v(xdut.WL1) v(xdut.BL0) v(xdut.BLB0)"),
            ".control",
            # uic: the transient starts from every node at 0 V (all rails at 0 at t = 0) and the seeds
            f"tran 200p {tend:.1f}n uic",
            strobe_checks(b, edges, reads, "ok"),
            'echo "bits_ok = $&ok"',
            "set wr_vecnames",
            wrap("wrdata checkerboard_wave.txt v(CLK) v(VDD) " + " ".join(f"v(Q{c})" for c in range(COLS))
                 + " v(xdut.VM) v(xdut.VW) v(xdut.WL0) v(xdut.BL0) v(xdut.BLB0)"),
            ".endc", ".end", ""]
    return "\n".join(deck)


POWERUP_HOLD_NS = 100.0   # the power-up clock's hold (EN = 0) before the first wake: the cells are seeded, no figure here
HOLD_REAL_NS = 3.0e6      # the real hold of the access bench (3 ms): read, hold entry, V_M and V_S at their hold
                          # levels, wake, read. V_S rises by the cells' own leakage once the footer is off, from
                          # -0.13 V (the hold edge kicks it down): settled within 8 us at ff and 3 ms at tt; at ss
                          # still -32 mV after 3 ms and 38 mV after 10 ms (docs/notes/access-real-hold.md)
TMAX = "20u"              # the timing bench's step limit (the access benches' is TMAX_ACCESS, below): long steps
                          # only where the clock is stopped (the hold).
                          # ngspice merges breakpoints closer than its minbreak, by default 5e-5 tmax (1 ns here,
                          # over the inputs' 100 ps edges), so the decks set minbreak 20 ps (MINBREAK). Against
                          # tmax 1 us (default minbreak 50 ps): t_access equal within 0.1 ps at tt and 1.4 ps at ss,
                          # 31 % fewer points (docs/notes/macro-extracted-array.md)
MINBREAK = "20p"
TRTOL_RETENTION = 6       # the retention bench's trtol (its own reason in the deck)
TMAX_ACCESS = "10u"       # the access benches' own: at 20u the ss deck stopped ('timestep too small' at the bench's
                          # CLK buffer, 3.00084 ms, the read after the real hold) once svlctl's PDM re-arm was added;
                          # 10u, trtol 5 or 4, or reltol 2e-4 each ran it (t_access 4.078, 4.071, 4.070, 4.069 ns);
                          # 10u costs least (docs/notes/svlctl-pdm-rearm.md)
READ_IDLE_NS = 500.0      # the clock stopped in read mode before a read (F4): V_W settled at its read level
WEAK = (15, 15)           # the weak cell of access_weak: row 15 (the critical row), bit 15 (a 0 in 0x5555)
WEAK_DVT = 3.5 * 3.9e-3 / (0.20 * 0.13) ** 0.5   # V: +3.5 sigma of the access device's Vt (kit: 3.9 mV um/sqrt(WL))
# The weak cell's access device as the extracted array names it: Magic numbers the flat devices (X0, X1, ...), and
# X374 is the one from BL15 through gate WL15 to xc15_15_q (tests/test_access.py checks this on a fresh extraction,
# so a changed layout that moves the number fails the tests rather than shifting some other device).
WEAK_DEVICE = "x374"
# Nodes of the DUT that the access benches record beside the pins (top-level nets of spice/sram16x16.spice):
# WLEN (ctl to rowdec), the word lines of the rows read, RBL, SAE; VM, VS, VW for the levels.
STAGE_NODES = ["xdut.WLEN", "xdut.WL0", "xdut.WL15", "xdut.RBL", "xdut.SAE"]


def access(weak=False):
    """Read access time from CLK to the slowest Q, at the V_W levels that are worst for it: a read right after a
    write at t_CKL (the CLK low phase at its minimum, 5 ns), a write right after a read (again with a 5 ns low
    phase) and a read of another row right after it, a read after 0.5 us in read mode (V_W settled), two reads
    back to back after it, each toggling every Q (review F17), then a real hold: the last of those reads, a hold
    edge (EN = 0, WE = 0), V_M and V_S settled at their hold levels, a wake cycle, two reads (review F14, F7).
    meas/access.py prints the slowest read and its stage times (CLK to WLEN, WL 50 %, RBL trip, SAE, Q).
    weak=True is the named case access_weak: the same deck with the access device of cell (15, 15), on BL15's
    side, shifted by +3.5 sigma of Vt, printing that column's bitline split when SAE rises in each read of row 15."""
    words = [0] * ROWS
    words[15], words[0], words[1] = 0x5555, 0xAAAA, 0x5555
    for r in range(2, 15):
        words[r] = cb(r)
    name = "access_weak" if weak else "access"
    # the checkerboard's clock (T_CB: CLK high and low at t_CKH and t_CKL), so the back-to-back reads have the
    # least time, and every low phase, after each write too, is t_CKL
    b = Bench(name, t0=100.0, ramp=50.0, grid=1.0, period=T_CB, hi0=T_CKH)
    b.stops.append((b.add("hold"), POWERUP_HOLD_NS))   # power-up with the words seeded
    b.stops.append((b.add("wake"), WAKE_NS - T_CB))
    reads, notes = [], []

    def rd(r, w, note):
        reads.append((b.add("read", r), w, r))
        notes.append(note)
    b.low[b.add("write", 15, 0xAAAA)] = T_CKL          # flips row 15
    rd(15, 0xAAAA, "read right after a write at t_CKL")
    b.low[b.add("write", 15, 0x5555)] = T_CKL          # a write right after a read: restores row 15
    rd(15, 0x5555, "read right after a write at t_CKL, every Q toggles; then the clock stops 0.5 us in read mode")
    b.stops.append((len(b.cycles) - 1, READ_IDLE_NS))
    rd(0, 0xAAAA, "read after 0.5 us in read mode (V_W settled), every Q toggles")
    # review F17: the march's last reads were the slowest. Two back to back after the read above (each toggling
    # every Q): a second pair gave times within 1.6 ps of the first at tt, 5.2 ps at ss, and the weak cell's split
    # within 0.6 mV, so it was dropped for CPU time (docs/notes/ci-time-revision2.md); the checkerboard's last 16
    # reads are back to back too
    rd(15, 0x5555, "back to back in read mode, every Q toggles")
    rd(0, 0xAAAA, "back to back in read mode, every Q toggles")
    k_hold = b.add("hold")                        # hold entry right after a read, WE low
    b.stops.append((k_hold, HOLD_REAL_NS))
    k_wake = b.add("wake")
    b.stops.append((k_wake, WAKE_NS - T_CB))
    rd(15, 0x5555, "first read after a real hold (V_M, V_S settled at their hold levels)")
    rd(0, 0xAAAA, "second read after the hold, every Q toggles")
    src, edges, tend = b.deck_sources()
    if not weak:
        with open(os.path.join(HERE, "access.reads"), "w") as f:
            f.write("# Generated by scripts/gen_benches.py: the reads of benches/access.sp.\n")
            f.write("# clock edge index (0 = first rising edge of CLK), expected word (hex), row read (r=), what "
                    "the read shows\n")
            for (k, w, r), n in zip(reads, notes):
                f.write(f"{k} {w:04x} r={r} {n}\n")
    q = " ".join(f"v(Q{c})" for c in range(COLS))
    r, c = WEAK
    what = ("Cells seeded at power-up; a wake, then the reads listed in benches/access.reads, with a %.0f ms hold "
            "before the last two. meas/access.py reads the waveform and prints t_access_ns (CLK 50 %% to the "
            "slowest Q 50 %%) and the stage times of the slowest read." % (HOLD_REAL_NS / 1e6))
    if weak:
        what = (f"As benches/access.sp, with the access device on BL{c}'s side of cell ({r}, {c}) shifted by "
                f"+3.5 sigma of Vt ({WEAK_DVT * 1e3:.1f} mV: 3.9 mV um / sqrt(0.20 x 0.13 um2)) through its "
                "delvto; prints the split BLB - BL of that column when SAE rises, in each read of row 15 "
                "(the cell holds 0, so BL falls through the weak device).")
    stage = " ".join(f"v({n})" for n in STAGE_NODES)
    t_wake = edges[k_wake]
    deck = [header(f"{name}: read access time, clock edge to data out, critical row 15, both data values", what,
                   RELTOL_COUNT, f" trtol={TRTOL_ACCESS} minbreak={MINBREAK}", None if weak else WHY_ACCESS),
            f"* trtol {TRTOL_ACCESS} (ngspice's 7): the stop at ss that trtol 3 answered before (RBL falling through ctl's",
            "* trip, at 791.5 ns) came from ctl's armd node, since loaded (docs/notes/checkerboard-trip-step.md); at",
            "* trtol 7 the ss deck stopped in the supply ramp (46.7 ns, 'timestep too small'), at 8 the tt deck at",
            "* 235.3 ns; at 6 it ran at every corner (docs/notes/ci-time-revision2.md)",
            src, dut_and_loads(), seeds(words),
            save_line(f"{stage} v(xdut.BL{c}) v(xdut.BLB{c}) v(xdut.VW) v(xdut.VM) v(xdut.VS)"),
            ".control"]
    if weak:
        deck += [f"* {WEAK_DEVICE}: the extracted array's device from BL{c} through gate WL{r} to cell ({r}, {c})'s q",
                 f"alter @n.xdut.xarr.{WEAK_DEVICE}.nsg13_lv_nmos[delvto]={WEAK_DVT:.4f}"]
    deck.append(f"* tmax {TMAX_ACCESS}: where the clock runs the supply's 1 ns pieces (breakpoints) keep the steps short;")
    deck.append("* long steps only where the clock is stopped (the real hold, the 0.5 us in read mode)")
    deck.append(f"tran 200p {tend:.1f}n 0 {TMAX_ACCESS} uic")
    deck += [f"meas tran vdd_now FIND v(VDD) AT={edges[0] - 1:.1f}n", "let vh = vdd_now/2"]
    # the hold levels: at the wake edge, and a tenth of the hold earlier (their drift over that time)
    t_early = t_wake - HOLD_REAL_NS / 10
    deck += [f"meas tran vm_wake FIND v(xdut.VM) AT={t_wake - 1:.1f}n",
             f"meas tran vs_wake FIND v(xdut.VS) AT={t_wake - 1:.1f}n",
             f"meas tran vm_early FIND v(xdut.VM) AT={t_early:.1f}n",
             f"meas tran vs_early FIND v(xdut.VS) AT={t_early:.1f}n",
             "let dvm_mv = (vm_wake - vm_early)*1000", "let dvs_mv = (vs_wake - vs_early)*1000",
             'echo "vm_wake_v = $&vm_wake"', 'echo "vs_wake_v = $&vs_wake"',
             f'echo "* V_M, V_S moved over the last {HOLD_REAL_NS / 1e7:.1f} ms of the hold (mV):"',
             'echo "vm_drift_mv = $&dvm_mv"', 'echo "vs_drift_mv = $&dvs_mv"']
    if weak:
        row15 = [n for n, (k, w, rr) in enumerate(reads) if rr == 15 and w == words[15]]
        assert len(row15) == 3                   # after a write at t_CKL, back to back, after the hold
        for n in row15:                          # the reads of row 15 holding 0x5555 (the weak cell holds 0)
            k, w, _ = reads[n]
            deck += [f"meas tran tsae{n} WHEN v(xdut.SAE)=vh RISE=1 TD={edges[k]:.1f}n",
                     # FIND ... WHEN, not AT=$&tsae: a substituted time keeps 7 digits, 1 ns at the 3 ms of
                     # the read after the real hold, which put that read's split before its clock edge (0 mV)
                     f"meas tran blb{n} FIND v(xdut.BLB{c}) WHEN v(xdut.SAE)=vh RISE=1 TD={edges[k]:.1f}n",
                     f"meas tran bl{n} FIND v(xdut.BL{c}) WHEN v(xdut.SAE)=vh RISE=1 TD={edges[k]:.1f}n",
                     f"let blsp{n} = blb{n} - bl{n}",
                     f"let sp{n} = blsp{n}*1000",
                     f'echo "split_read{n}_mv = $&sp{n}"',
                     f"let split_min = blsp{n}" if n == row15[0] else
                     f"let split_min = split_min + (blsp{n} - split_min)*(blsp{n} lt split_min)"]
        deck += ["let split_mv = split_min*1000", 'echo "split_mv = $&split_mv"']
    deck += ["set wr_vecnames", wrap(f"wrdata access_wave.txt v(CLK) v(VDD) {q} {stage} v(xdut.VM) v(xdut.VS) "
                                      "v(xdut.VW)"), ".endc", ".end", ""]
    return "\n".join(deck)


def prand_words(seed):
    x, out = seed, []
    for _ in range(ROWS):
        x = (x * 1103515245 + 12345) & 0x7FFFFFFF
        out.append((x >> 8) & 0xFFFF)
    return out


INPUTS = ["CLK", "EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{c}" for c in range(COLS)]
PHASE_NS = 8000.0    # the first hold phase (inputs low): V_M and V_S settle (about 6 % apart over 1 us windows after
                     # 4 us at ff: the levels drift through the array's leakage alone), then two windows
PHASE2_NS = 4000.0   # the second phase (inputs high), from the settled state
WIN_NS = 1000.0      # the two consecutive windows at the end of each phase (F7: within 3 %)
RET_NS = 4000.0      # the retention bench's hold


def hold(kind):
    """The whole macro from a supply ramp with a pseudo-random pattern seeded, one EN = 0 edge, and the clock
    stopped. kind:
      'hold'        the power-up hold, a wake and a read (row 3), then the hold edge (EN = 0 with WE low, right
                    after that read: review G2's first case) and two phases, every input low, then every input
                    high (CLK and EN too; TRIM stays at its code); in each the current of VDD and of every input
                    pin over two consecutive windows; the largest WL0..WL15 and RWL in the hold edge's cycle and
                    through the hold after it (review F14); then a wake edge and 16 reads (256 bits). Run at ff,
                    where the specification sets hold leakage.
      'retention'   the rail steps down to 0.8 V through the hold and back; each cell's nodes are compared at
                    the end, with the rail back at VDD (stretch row)."""
    words = prand_words(7)
    b = Bench(kind, t0=100.0, ramp=50.0, grid=1.0)
    if kind == "hold":
        b.stops.append((b.add("hold"), POWERUP_HOLD_NS))   # power-up with the pattern seeded
        b.add("wake")
        b.add("read", 3)                                    # a read edge right before the hold edge
    h = b.add("hold")                    # the hold edge (EN = 0, WE = 0), then the clock stops
    t_h = b.edges()[0][h]
    t_q = t_h + T                        # the clock is low from here (the hold edge's high phase is over)
    if kind == "hold":
        b.stops.append((h, PHASE_NS + PHASE2_NS))
        b.ammeters = True
        # phase 2: every input pin high, from t_q + PHASE_NS until 100 ns before the wake edge
        # CLK first and last, so that EN never rises or falls while CLK rises (that edge stays a hold edge)
        b.force.append((t_q + PHASE_NS, t_q + PHASE_NS + PHASE2_NS - 100.0, 1, ["CLK"]))
        b.force.append((t_q + PHASE_NS + 10.0, t_q + PHASE_NS + PHASE2_NS - 110.0, 1, INPUTS[1:]))
        b.add("wake")
        reads = [(b.add("read", r), words[r]) for r in range(ROWS)]   # the bits retained: after the hold
    else:
        b.stops.append((h, RET_NS))
        b.add("hold")                    # the run ends 10 ns before this edge (EN stays 0)
        # the rail falls to 0.8 V during the hold and comes back 300 ns before the end
        b.dip = (t_h + 200.0, t_q + RET_NS - 400.0, 0.8)
    src, edges, tend = b.deck_sources()
    if kind != "hold":
        tend = edges[-1] - 10.0          # the last edge is only the end of the record
    what = {"hold": ("power-up hold, a wake, a read; then a hold edge with WE low, every input low for %.0f ns, then every input high (CLK and EN too; TRIM at its code) for "
                     "%.0f ns; in each the macro's current (VDD and the input pins' currents into the macro) over "
                     "two consecutive %.0f ns windows at its end; then a wake edge and 16 reads."
                     % (PHASE_NS, PHASE2_NS, WIN_NS)),
            "retention": ("VDD steps down to 0.8 V through a %.0f ns hold and back; each cell's q and qb compared "
                          "at the end (no read-back: the hold bench reads back at ff)." % RET_NS)}[kind]
    lines = [header(f"{kind}: the whole macro from a supply ramp, then held", what, RELTOL_COUNT,
                    f" trtol={TRTOL_RETENTION}" if kind == "retention" else "")]
    if kind == "retention":
        lines.append(f"* trtol {TRTOL_RETENTION} (ngspice's 7): at 7 the sf deck stopped in the supply ramp (37.3 ns, "
                     "'timestep too small' at the\n* bench's CLK buffer) once svlctl's PDM re-arm was added; trtol 5, "
                     "6, 8 and reltol 2e-4 each ran it, and 6 and 8 ran\n* every corner (docs/notes/svlctl-pdm-rearm.md)")
    lines += [src, dut_and_loads(), seeds(words),
              save_line("v(xdut.VM) v(xdut.VS) v(xdut.VW) v(xdut.VDDP) i(Vdd)"
                        + (" " + " ".join(f"v(xdut.WL{r})" for r in range(ROWS)) + " v(xdut.RWL)"
                           if kind == "hold" else "")
                        + (" " + cell_nodes() if kind == "retention" else "")
                        + (" " + " ".join(f"i(Vi_{pn})" for pn in INPUTS + [f"T{i}" for i in range(4)])
                           if kind == "hold" else "")),
              # tmax 20 ns: with the clock stopped for microseconds the step grows (ngspice caps it at tstep
              # unless tmax is given); the supply's 1 ns pieces hold it short through power-up and wherever the
              # clock runs (docs/notes/checkerboard-timestep.md). The hold bench's 12 us of hold gave the same
              # current at 20 ns as at 5 (docs/notes/reltol-latch-flip.md); the retention bench at tt the same
              # 256 bits with every cell node within 0.05 mV of 5 ns, in 56 CPU-s against 86
              # (docs/notes/ci-time-revision2.md)
              ".control", f"tran 200p {tend:.1f}n 0 20n uic"]
    pins = INPUTS + [f"T{i}" for i in range(4)]
    phases = [("lo", t_q + PHASE_NS - 20.0)]
    if kind == "hold":
        phases.append(("hi", t_q + PHASE_NS + PHASE2_NS - 130.0))
    if kind == "hold":
        lines.append("let settle = 0")
        lines.append("let leak = 0")
        for ph, te in phases:
            w = [(te - 2 * WIN_NS, te - WIN_NS), (te - WIN_NS, te)]
            for n, (t1, t2) in enumerate(w):
                lines.append(f"meas tran i_{ph}{n} AVG i(Vdd) FROM={t1:.1f}n TO={t2:.1f}n")
                lines.append(f"let ia_{ph}{n} = -i_{ph}{n}")
                if kind == "hold":
                    # a pin's current counts where it flows into the macro (a low pin's outflow is already in VDD's)
                    for pn in pins:
                        lines.append(f"meas tran ip_{ph}{n}_{pn} AVG i(Vi_{pn}) FROM={t1:.1f}n TO={t2:.1f}n")
                        lines.append(f"let ia_{ph}{n} = ia_{ph}{n} + ip_{ph}{n}_{pn}*(ip_{ph}{n}_{pn} gt 0)")
            lines += [f"let d_{ph} = 100*abs(ia_{ph}1 - ia_{ph}0)/ia_{ph}1",
                      f"let settle = settle + (d_{ph} - settle)*(d_{ph} gt settle)",
                      f"let leak = leak + (ia_{ph}1 - leak)*(ia_{ph}1 gt leak)",
                      f"let lk_{ph} = ia_{ph}1/256*1e12",
                      f'echo "leak_{ph}_pa_per_bit = $&lk_{ph}"',
                      f"meas tran vm_{ph} FIND v(xdut.VM) AT={te:.1f}n",
                      f"meas tran vs_{ph} FIND v(xdut.VS) AT={te:.1f}n",
                      f"meas tran vw_{ph} FIND v(xdut.VW) AT={te:.1f}n",
                      f"meas tran vddp_{ph} FIND v(xdut.VDDP) AT={te:.1f}n",
                      f"let hr_{ph} = vm_{ph} - vs_{ph}"]
            if kind == "hold":
                for c in range(COLS):
                    lines.append(f"meas tran qx_{ph}_{c} MAX v(Q{c}) FROM={te - 2 * WIN_NS:.1f}n TO={te:.1f}n")
        lines += ["let leak_pa = leak/256*1e12",
                  'echo "leak_pa_per_bit = $&leak_pa"',
                  'echo "settle_pct = $&settle"',
                  'echo "vm_hold_v = $&vm_lo"',
                  'echo "vs_hold_v = $&vs_lo"',
                  'echo "vw_hold_v = $&vw_lo"',
                  'echo "vddp_hold_v = $&vddp_lo"']
        if kind == "hold":
            lines += ["let hr = hr_lo + (hr_hi - hr_lo)*(hr_hi lt hr_lo)",
                      'echo "vm_minus_vs_v = $&hr"',
                      "let qmax = 0"]
            for ph, _ in phases:
                for c in range(COLS):
                    lines.append(f"let qmax = qmax + (qx_{ph}_{c} - qmax)*(qx_{ph}_{c} gt qmax)")
            lines += ['echo "q_hold_max_v = $&qmax"']
            for ph, _ in phases:
                lines.append(f"let pin_{ph} = (ia_{ph}1 + i_{ph}1)*1e9")
                lines.append(f'echo "pins_{ph}_na = $&pin_{ph}"')
            # word lines (review F14, G2): the largest of WL0..WL15 and RWL in the hold edge's cycle (the edge to
            # the end of its high phase and low phase), and from there to the end of the second phase (in hold)
            t_in, t_out = t_h + T, t_q + PHASE_NS + PHASE2_NS - 130.0
            for tag, (t1, t2) in [("edge", (t_h, t_in)), ("in", (t_in, t_out))]:
                lines.append(f"let wmx_{tag} = -1")
                for nm in [f"WL{r}" for r in range(ROWS)] + ["RWL"]:
                    lines.append(f"meas tran m_{tag}_{nm} MAX v(xdut.{nm}) FROM={t1:.1f}n TO={t2:.1f}n")
                    lines.append(f"let wmx_{tag} = wmx_{tag} + (m_{tag}_{nm} - wmx_{tag})*(m_{tag}_{nm} gt wmx_{tag})")
            # V_M and V_S after the hold edge: how long they take to reach their hold levels
            for us in (0.5, 1, 2, 4, 8):
                tag = f"{us:g}".replace(".", "p")
                lines += [f"meas tran vm_{tag}us FIND v(xdut.VM) AT={t_h + us * 1000:.1f}n",
                          f"meas tran vs_{tag}us FIND v(xdut.VS) AT={t_h + us * 1000:.1f}n",
                          f'echo "vm_hold_{tag}us_v = $&vm_{tag}us"', f'echo "vs_hold_{tag}us_v = $&vs_{tag}us"']
            lines += ['echo "wl_hold_edge_max_v = $&wmx_edge"', 'echo "rwl_hold_edge_max_v = $&m_edge_RWL"',
                      'echo "wl_hold_max_v = $&wmx_in"', 'echo "rwl_hold_max_v = $&m_in_RWL"']
            lines += [strobe_checks(b, edges, reads, "kept"), 'echo "bits_retained = $&kept"']
    else:
        te = t_q + RET_NS - 20.0
        lines += [f"meas tran vdd_end FIND v(VDD) AT={te:.1f}n", f"meas tran vm_end FIND v(xdut.VM) AT={te:.1f}n",
                  'echo "vm_end_v = $&vm_end"', "let kept = 0"]
        for r in range(ROWS):
            for c in range(COLS):
                bit = (words[r] >> c) & 1
                n = cell(r, c)
                lines.append(f"meas tran q_{r}_{c} FIND v({n}_q) AT={te:.1f}n")
                lines.append(f"meas tran qb_{r}_{c} FIND v({n}_qb) AT={te:.1f}n")
                lines.append(f"let d_{r}_{c} = q_{r}_{c} - qb_{r}_{c}")
                # kept: the stored side is the high one by at least 0.1 V
                lines.append(f"let kept = kept + (d_{r}_{c} {'gt 0.1' if bit else 'lt -0.1'})")
        lines += ['echo "bits_retained = $&kept"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def power():
    words = prand_words(11)
    b = Bench("power", t0=100.0, ramp=50.0, grid=1.0)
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
                   "average supply power over the 16 cycles; printed only when every read is right.", RELTOL_COUNT),
            src, dut_and_loads(), seeds(words), save_line("i(Vdd)"),
            ".control", f"tran 200p {tend:.1f}n 0 5n uic",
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


# The timing bench's cases (ns), largest first: each family's figure is the least value at which it and every larger
# value passed. A set-up of 0 or less means the pin may change at or after the edge.
T_AS = [1.0, 0.6, 0.4, 0.3, 0.2, 0.1]    # address set-up before the read's edge
T_AH = [1.0, 0.6, 0.4, 0.3, 0.2, 0.1]    # address hold after the edge (the next address arrives then)
T_DS = [0.6, 0.3, 0.1, 0.0, -0.2]        # data set-up before the write's edge
T_DH = [2.0, 1.2, 0.6, 0.3, 0.0]         # data hold after the write's edge (0.6 ns failed at ss: D's registers
                                         # take D after CLK's way through iso and ctl)
T_WS = [0.6, 0.3, 0.1, 0.0]              # WE set-up (rising before the write's edge)
T_WH = [0.6, 0.3, 0.1, 0.0]              # WE hold (falling after the write's edge)
T_WAKE = [20.0, 16.0, 13.0, 11.0]       # the wake cycle's length, from the wake edge to the first access's edge
HOLD_WAKE_NS = 1.0e6                     # the hold before each wake case (1 ms): VDDP discharged, V_M and V_S at
                                         # their hold levels as far as they get at the corner
WL_OFF_V = 0.1                           # a word line that rises above this in a hold case has been changed
T_READ_LIMIT = 6.0                       # the specification's t_access: the first read after a wake must be right
                                         # by then


def timing():
    """The datasheet's timing at one corner (run at ss and ff: `make timing`). Cells seeded with the checkerboard
    (rows 0 and 15 differ in every bit); the checkerboard's clock (T_CB) unless a case says otherwise.
      t_AS: reads alternating row 0 and row 15, each address arriving t_AS before its edge (every A pin changes:
            rising into row 15, falling into row 0); passes when all 16 bits are right at the strobe.
      t_AH: the same reads, each next address arriving t_AH after the edge; passes when the read is right and the
            next row's word line stays under WL_OFF_V through the high phase.
      t_DS, t_DH, t_WS, t_WH: writes of row 7 alternating 0x5555 and 0xAAAA, each read back in the next cycle; D (or
            WE) arrives t_DS (t_WS) before the write's edge, or the next D (WE falling) comes t_DH (t_WH) after it;
            passes when the read-back is the word meant.
      wake_r: a read, a hold edge, HOLD_WAKE_NS of hold, a wake cycle of the case's length, then reads of row 15
            and row 0; passes when both are right, the first already at T_READ_LIMIT after its edge.
      wake_w: the same with a write of row 7 as the first access after the wake, then its read-back and a read of
            row 0; passes when both reads are right (the write happened inside its high phase).
    Prints each case's pass (1) or fail (0) and each family's least passing value; a family whose largest case
    fails prints no value but its cases."""
    words = [cb(r) for r in range(ROWS)]
    R0, R1, RW = 0, 15, 7
    b = Bench("timing", t0=100.0, ramp=50.0, grid=1.0, period=T_CB, hi0=T_CKH)
    b.add("hold")                                        # power-up, the cells seeded
    b.stops.append((b.add("wake"), WAKE_NS - T_CB))
    checks = []                                          # (family, value, kind, k, word, extra)
    k = b.add("read", R0, 0)                             # the first read: the address at its usual time
    checks.append(("pre", 0, "read", k, words[R0], None))
    edges = lambda: b.edges()[0]                         # noqa: E731 (edge times follow the cycles added so far)
    # address set-up: reads alternating rows 15 and 0, each address t_AS before its edge (both directions a value)
    for v in T_AS:
        for r in (R1, R0):
            k = b.add("read", r, 0)
            b.when[(k, "A")] = ("edge", k, -v)
            checks.append(("as", v, "read", k, words[r], None))
    # address hold: each next address t_AH after the edge
    for v in T_AH:
        for r in (R1, R0):
            k = b.add("read", r, 0)
            b.when[(k + 1, "A")] = ("edge", k, v)
            checks.append(("ah", v, "read", k, words[r], R0 if r == R1 else R1))
    b.add("read", R1, 0)                                 # the last hold case's next address
    # data set-up and hold, WE set-up and hold: writes of row RW, each read back. Each case first writes the
    # inverse word with the usual timing, so a case whose write does not happen reads back the wrong word whatever
    # the cases before it did; the WE set-up case has a read between the two writes (WE low before its rise).
    wd = [0x5555, 0xAAAA]
    n = 0
    for fam, vals in (("ds", T_DS), ("dh", T_DH), ("ws", T_WS), ("wh", T_WH)):
        for v in vals:
            w = wd[n % 2]
            n += 1
            b.add("write", RW, inv(w))
            if fam == "ws":
                b.add("read", R0, 0)
            kw = b.add("write", RW, w)
            if fam == "ds":
                b.when[(kw, "D")] = ("edge", kw, -v)
            if fam == "ws":
                b.when[(kw, "WE")] = ("edge", kw, -v)
            kr = b.add("read", RW, 0)
            if fam == "dh":
                b.dval[kr] = inv(w)
                b.when[(kr, "D")] = ("edge", kw, v)
            if fam == "wh":
                b.when[(kr, "WE")] = ("edge", kw, v)
            checks.append((fam, v, "read", kr, w, None))
    # the wake cycle's length: a read, the hold edge (WE low), a hold, a wake of the case's length, then a read
    # (wake_r) or a write (wake_w) as the first access
    for fam in ("wake_r", "wake_w"):
        for v in T_WAKE:
            if fam == "wake_w":
                b.add("write", RW, inv(wd[n % 2]))
            k = b.add("read", R0, 0)
            kh = b.add("hold")
            b.stops.append((kh, HOLD_WAKE_NS))
            kwk = b.add("wake")
            hi = min(T_CKH, v / 2)
            b.high[kwk] = hi
            b.low[kwk] = v - hi
            if fam == "wake_r":
                k1 = b.add("read", R1, 0)
                k2 = b.add("read", R0, 0)
                checks.append((fam, v, "wake", k1, words[R1], k2))
            else:
                w = wd[n % 2]
                n += 1
                b.add("write", RW, w)               # RW held inv(w): written before the read that leads to the hold
                k1 = b.add("read", RW, 0)
                k2 = b.add("read", R0, 0)
                checks.append((fam, v, "read", k1, w, k2))
    b.add("read", R1, 0)                                 # the last strobe's next edge
    # the 'edge'-relative times become absolute now that every cycle is known
    ed = edges()
    b.when = {key: ed[t[1]] + t[2] for key, t in b.when.items()}
    src, ed2, tend = b.deck_sources()
    assert ed2 == ed
    what = ("Cells seeded with the checkerboard; address set-up and hold (reads of rows 0 and 15), data and WE set-up "
            "and hold (writes of row 7, each read back), the wake cycle's length before a read and before a write "
            "(each after a %.0f ms hold); each case "
            "prints pass 1 or fail 0 and each family its least passing value (scripts/gen_benches.py, timing())."
            % (HOLD_WAKE_NS / 1e6))
    deck = [header("timing: set-up and hold of A, D and WE, and the wake cycle's length", what, RELTOL_COUNT,
                   f" trtol={TRTOL_TIMING} minbreak={MINBREAK}"),
            "* numerics as the access benches (reltol 3e-4, trtol 8, the supply in 1 ns pieces where the clock runs,",
            f"* tmax {TMAX} only through the holds)",
            src, dut_and_loads(), seeds(words),
            save_line(" ".join(f"v(xdut.WL{r})" for r in (R0, R1, RW)) + " v(xdut.VW) v(xdut.VDDP)"),
            ".control", f"tran 200p {tend:.1f}n 0 {TMAX} uic",
            f"meas tran vdd_now FIND v(VDD) AT={ed[0] - 1:.1f}n", "let vh = vdd_now/2",
            "let t_last = time[length(time) - 1]",
            f"let reached = t_last gt {(tend - 1.0) * 1e-9:.6e}",
            "if reached = 0", '  echo "timing: the transient stopped at $&t_last s: every case fails"', "end"]
    fams = {}
    for i, (fam, v, kind, kk, word, extra) in enumerate(checks):
        strobes = [ed[kk + 1] - 0.5]
        if kind == "wake":
            strobes.append(ed[kk] + T_READ_LIMIT)
        # each check adds 1 to n<i> when it passes: a meas that fails (a time the transient never reached) leaves
        # the count short, so the case fails, and every case fails unless the transient reached its end
        deck.append(f"let n{i} = 0")
        need = 0
        for si, ts in enumerate(strobes):
            for c in range(COLS):
                nm = f"q{i}_{si}_{c}"
                deck.append(f"meas tran {nm} FIND v(Q{c}) AT={ts:.3f}n")
                deck.append(f"let n{i} = n{i} + ({nm} {'gt' if (word >> c) & 1 else 'lt'} vh)")
                need += 1
        if fam in ("wake_r", "wake_w"):                   # the next read after the wake
            ts = ed[extra + 1] - 0.5
            w2 = words[R0]
            for c in range(COLS):
                nm = f"q{i}_2_{c}"
                deck.append(f"meas tran {nm} FIND v(Q{c}) AT={ts:.3f}n")
                deck.append(f"let n{i} = n{i} + ({nm} {'gt' if (w2 >> c) & 1 else 'lt'} vh)")
                need += 1
        if fam == "ah":                                   # the next row's word line through the high phase
            deck += [f"meas tran wl{i} MAX v(xdut.WL{extra}) FROM={ed[kk]:.3f}n TO={ed[kk] + b.hi(kk) + 0.5:.3f}n",
                     f"let n{i} = n{i} + (wl{i} lt {WL_OFF_V})",
                     f'echo "wl_next_max_{fam}_{str(v).replace(".", "p").replace("-", "m")}_{i} = $&wl{i}"']
            need += 1
        deck.append(f"let ok{i} = (n{i} eq {need}) * reached")
        tag = f"{fam}_{str(v).replace('.', 'p').replace('-', 'm')}_{i}"
        deck.append(f'echo "ok_{tag} = $&ok{i}"')
        fams.setdefault(fam, []).append((v, i))
    for fam, cases in fams.items():
        if fam == "pre":
            deck += ["if ok0 = 0", '  echo "timing: the first read (ordinary timing) is wrong"', "end"]
            continue
        # cases come largest first, each value once or twice (both directions); the family's figure is the least
        # value reached with every case so far passing
        deck.append(f"let all_{fam} = 1")
        deck.append(f"let min_{fam} = 1e9")
        for v, i in cases:
            deck.append(f"let all_{fam} = all_{fam} * ok{i}")
            deck.append(f"let min_{fam} = min_{fam} + all_{fam} * ({v} - min_{fam})")
        name = {"as": "t_as_ns", "ah": "t_ah_ns", "ds": "t_ds_ns", "dh": "t_dh_ns", "ws": "t_ws_ns", "wh": "t_wh_ns",
                "wake_r": "t_wake_read_ns", "wake_w": "t_wake_write_ns"}[fam]
        deck += [f"if min_{fam} lt 1e8", f'  echo "{name} = $&min_{fam}"', "else",
                 f'  echo "timing: {name}: the largest case failed, no figure"', "end"]
    deck += ["set wr_vecnames",
             wrap("wrdata timing_wave.txt v(CLK) v(VDD) " + " ".join(f"v(Q{c})" for c in range(COLS))
                  + " v(xdut.WL0) v(xdut.WL15) v(xdut.WL7) v(xdut.VW) v(xdut.VDDP)"), ".endc", ".end", ""]
    return "\n".join(deck)


def main():
    outs = {"checkerboard.sp": checkerboard(), "access.sp": access(), "access_weak.sp": access(weak=True), "hold.sp": hold("hold"),
            "power.sp": power(), "retention.sp": hold("retention"), "timing.sp": timing()}
    for fn, text in outs.items():
        with open(os.path.join(HERE, fn), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main()
