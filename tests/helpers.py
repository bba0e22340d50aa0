# ---------------------------------------------------------------------------
# helpers.py  synthetic bench outputs for the measurement tests
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def digital(time, edges, vdd, start=0):
    """A logic waveform that toggles at the given times, starting at level start."""
    level = numpy.full(len(time), start, dtype=float)
    for edge in edges:
        level[time >= edge] = 1 - level[time >= edge]
    return level * vdd


def run_post(module, folder, cwd, extra=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", PYTHONPATH=str(ROOT))
    environment.update(extra or {})
    done = subprocess.run([sys.executable, "-m", module], cwd=cwd, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stdout + done.stderr
