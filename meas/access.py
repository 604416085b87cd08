"""Read access time, clock edge to data out, from an ngspice waveform of the macro's pins.

Usage: python3 -m meas.access [--stages] READS [WAVE]
  READS: lines 'EDGE WORD [r=ROW] [words]': the index of the CLK rising edge that starts a read (0 = first), the
         expected 16-bit word in hex, and (for --stages) the row read. WAVE (default access_wave.txt in
         $SIGNOFF_DIR, else the current folder): wrdata with vector names, holding v(clk), v(vdd) and v(q0) ..
         v(q15); with --stages also the DUT's nodes v(xdut.wlen), v(xdut.wl<ROW>), v(xdut.rbl), v(xdut.sae).
Prints t_access_ns = the largest, over the reads and the 16 bits, of the time from CLK crossing VDD/2 (rising)
to the bit's last crossing of VDD/2 before the next rising edge; a bit that never crosses in its read was already
right and counts 0. Every bit must be on the expected side 0.2 ns before the next edge (or the record's end),
else the read is wrong and nothing is printed but the error (exit 1).
--stages: for the slowest read, the time from CLK (VDD/2, rising) to each event of the read path: WLEN rising
through VDD/2, the row's word line rising through half of the highest level it reaches in that read (V_W, not
VDD), RBL falling through VDD/2 (the replica's trip), SAE rising through VDD/2, and the slowest Q; a node missing
or an event that does not happen is an error (exit 1).
"""
import os
import sys

from meas.wave import WaveError, crossings, read_wrdata, value_at

BITS = 16


def read_reads(path):
    out = []
    try:
        with open(path) as f:
            for n, ln in enumerate(f, start=1):
                s = ln.split("#", 1)[0].split()
                if not s:
                    continue
                try:
                    edge, word = int(s[0]), int(s[1], 16)
                    row = int(s[2][2:]) if len(s) > 2 and s[2].startswith("r=") else None
                except (ValueError, IndexError) as e:
                    raise WaveError(f"{path}:{n}: expected 'EDGE WORD [r=ROW]': {ln.strip()}") from e
                if edge < 0 or not 0 <= word <= 0xFFFF or row is not None and not 0 <= row < 16:
                    raise WaveError(f"{path}:{n}: edge, word or row out of range")
                out.append((edge, word, row))
    except OSError as e:
        raise WaveError(f"cannot read {path}: {e}") from e
    if not out:
        raise WaveError(f"{path}: no reads listed")
    return out


def access_times(time, data, reads):
    """Returns the access time (s) of each read; raises WaveError on wrong data or missing signals."""
    for need in ["v(clk)", "v(vdd)"] + [f"v(q{b})" for b in range(BITS)]:
        if need not in data:
            raise WaveError(f"the waveform has no {need}")
    vdd = data["v(vdd)"]
    vh = 0.5 * max(vdd)
    if vh <= 0.1:
        raise WaveError("VDD never rises")
    edges = crossings(time, data["v(clk)"], vh, rising=True)
    out = []
    for edge, word, *_ in reads:
        if edge >= len(edges):
            raise WaveError(f"read at edge {edge}, but the clock has {len(edges)} rising edges")
        t0 = edges[edge]
        t1 = edges[edge + 1] if edge + 1 < len(edges) else time[-1]
        worst = 0.0
        for b in range(BITS):
            q = data[f"v(q{b})"]
            want = (word >> b) & 1
            ts = t1 - 0.2e-9
            v = value_at(time, q, ts)
            if (v > vh) != bool(want):
                raise WaveError(f"read at edge {edge}: Q{b} = {v:.3f} V, expected {want}")
            xs = [t for t in crossings(time, q, vh) if t0 <= t <= ts]
            if xs:
                worst = max(worst, xs[-1] - t0)
        out.append(worst)
    return out


STAGES = ["wlen", "wl", "rbl", "sae"]


def stage_times(time, data, edge, row):
    """Times (s) from CLK's rising edge number `edge` to WLEN, the row's WL 50 %, RBL's trip and SAE, in that
    read's cycle (up to the next rising edge); raises WaveError if a node is missing or an event does not happen."""
    if row is None:
        raise WaveError(f"read at edge {edge}: no row given (r=ROW) for its stage times")
    nodes = {"wlen": "v(xdut.wlen)", "wl": f"v(xdut.wl{row})", "rbl": "v(xdut.rbl)", "sae": "v(xdut.sae)"}
    for n in nodes.values():
        if n not in data:
            raise WaveError(f"the waveform has no {n}")
    vh = 0.5 * max(data["v(vdd)"])
    edges = crossings(time, data["v(clk)"], vh, rising=True)
    if edge >= len(edges):
        raise WaveError(f"read at edge {edge}, but the clock has {len(edges)} rising edges")
    t0 = edges[edge]
    t1 = edges[edge + 1] if edge + 1 < len(edges) else time[-1]
    inside = [i for i, t in enumerate(time) if t0 <= t <= t1]
    wl_top = max(data[nodes["wl"]][i] for i in inside)
    levels = {"wlen": (vh, True), "wl": (0.5 * wl_top, True), "rbl": (vh, False), "sae": (vh, True)}
    out = {}
    for k in STAGES:
        level, up = levels[k]
        xs = [t for t in crossings(time, data[nodes[k]], level, rising=up) if t0 <= t <= t1]
        if not xs:
            raise WaveError(f"read at edge {edge}: {nodes[k]} does not {'rise' if up else 'fall'} through "
                            f"{level:.3f} V in its cycle")
        out[k] = xs[0] - t0
    return out


def main(argv):
    args = argv[1:]
    stages = "--stages" in args
    args = [a for a in args if a != "--stages"]
    if len(args) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    wave = args[1] if len(args) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "access_wave.txt")
    try:
        reads = read_reads(args[0])
        time, data = read_wrdata(wave)
        times = access_times(time, data, reads)
        worst = max(range(len(times)), key=lambda n: times[n])
        st = stage_times(time, data, reads[worst][0], reads[worst][2]) if stages else None
    except WaveError as e:
        print(f"access: {e}", file=sys.stderr)
        return 1
    for n, t in enumerate(times):
        print(f"t_access_read{n}_ns = {t * 1e9:.4f}")
    if st is not None:
        print(f"slowest_read = {worst}")
        for k in STAGES:
            print(f"stage_clk_{k}_ns = {st[k] * 1e9:.4f}")
        print(f"stage_clk_q_ns = {times[worst] * 1e9:.4f}")
    print(f"t_access_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
