#!/usr/bin/env python3
"""Runs every generator scripts/sch/<cell>.py (all but schgen.py and this), in name order, from the repository root:
each rewrites its cells/<cell>.sch. Then `make netlist` turns them into build/<cell>.spice."""
import glob
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
for p in sorted(glob.glob(os.path.join(HERE, '*.py'))):
    if os.path.basename(p) in ('schgen.py', 'all.py'):
        continue
    print(os.path.relpath(p, ROOT))
    subprocess.run([sys.executable, p], cwd=ROOT, check=True)
