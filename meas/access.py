"""Read access time, clock edge to data out, from an ngspice waveform of the macro's pins.

Usage: python3 -m meas.access READS [WAVE]
  READS: lines 'EDGE WORD [words]': the index of the CLK rising edge that starts a read (0 = first) and the
         expected 16-bit word in hex. WAVE (default access_wave.txt in $SIGNOFF_DIR, else the current folder):
         wrdata with vector names, holding v(clk), v(vdd) and v(q0) .. v(q15).
Prints t_access_ns = the largest, over the reads and the 16 bits, of the time from CLK crossing VDD/2 (rising)
to the bit's last crossing of VDD/2 before the next rising edge; a bit that never crosses in its read was already
right and counts 0. Every bit must be on the expected side 0.2 ns before the next edge (or the record's end),
else the read is wrong and nothing is printed but the error (exit 1).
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
                except (ValueError, IndexError) as e:
                    raise WaveError(f"{path}:{n}: expected 'EDGE WORD': {ln.strip()}") from e
                if edge < 0 or not 0 <= word <= 0xFFFF:
                    raise WaveError(f"{path}:{n}: edge or word out of range")
                out.append((edge, word))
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
    for edge, word in reads:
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


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    wave = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "access_wave.txt")
    try:
        reads = read_reads(argv[1])
        time, data = read_wrdata(wave)
        times = access_times(time, data, reads)
    except WaveError as e:
        print(f"access: {e}", file=sys.stderr)
        return 1
    for n, t in enumerate(times):
        print(f"t_access_read{n}_ns = {t * 1e9:.4f}")
    print(f"t_access_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
