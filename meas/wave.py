"""Reads ngspice `wrdata` files written with `set wr_vecnames`, and finds threshold crossings.

A wrdata file holds, for each saved vector, a column of its scale (time) and a column of its values. The reader
insists that every scale column is the same time and that every field is a number: anything else is an error.
"""


class WaveError(Exception):
    """A waveform file that is missing, empty or can't be read."""


def read_wrdata(path):
    """Returns (time list, {vector name: value list}) from a wrdata file with vector names on its first line."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise WaveError(f"cannot read {path}: {e}") from e
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data lines")
    names = lines[0]
    if len(names) % 2 or len(names) < 2:
        raise WaveError(f"{path}: the header is not pairs of scale and vector names: {names}")
    vecs = [names[i].lower() for i in range(1, len(names), 2)]
    time, data = [], {v: [] for v in vecs}
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}:{n}: {len(row)} fields, expected {len(names)}")
        try:
            x = [float(v) for v in row]
        except ValueError as e:
            raise WaveError(f"{path}:{n}: not a number: {e}") from e
        t = x[0]
        for i in range(2, len(x), 2):
            if abs(x[i] - t) > 1e-15 + 1e-9 * abs(t):
                raise WaveError(f"{path}:{n}: the time columns disagree")
        if time and t < time[-1]:
            raise WaveError(f"{path}:{n}: time goes backwards")
        time.append(t)
        for j, v in enumerate(vecs):
            data[v].append(x[2 * j + 1])
    return time, data


def crossings(time, values, level, rising=None):
    """Times at which values cross level (linear interpolation). rising: True up only, False down only, None both."""
    out = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b and rising in (True, None) or a >= 0 > b and rising in (False, None):
            if b == a:
                out.append(time[i])
            else:
                out.append(time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a))
    return out


def value_at(time, values, t):
    """Linear interpolation of values at time t (which must lie inside the record)."""
    if not time or t < time[0] or t > time[-1]:
        raise WaveError(f"time {t} lies outside the record")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - time[lo]) / (time[hi] - time[lo])
