#!/usr/bin/env python3
"""Types out cells/rcell.sch: the replica bitcell, the bitcell's devices (scripts/sch/bitcell.py) with PD left's gate on VM."""
from schgen import overrides
from bitcell import P, cell

if __name__ == "__main__":
    overrides(P)
    cell(True).write("cells/rcell.sch")
