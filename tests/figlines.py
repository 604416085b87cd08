"""Test helper: the `name = number` lines that a measurement prints, as a dict (a line that is not one fails)."""


def figures(out):
    res = {}
    for ln in out.splitlines():
        name, _, val = ln.partition(" = ")
        res[name] = float(val)
    return res
