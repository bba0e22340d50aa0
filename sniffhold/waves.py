# ---------------------------------------------------------------------------
# waves.py  ngspice wrdata tables and deck parameters
# ---------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
# Parts of the command benches' deck templates, which str.format fills, so
# the corner's .param names keep doubled braces.

SUPPLIES = """\
vvcc   vcc    0      {{vcc}}
vvdd   vdd    0      {{vdd}}
iibias 0      ibias  50u
ribias ibias  0      10meg
vvref  vrefs  0      0.6
rvref  vrefs  vref   100
"""

FIXED_MODE = """\
* fixed mode through kit buffers
vsel0  sel0   0      {sel0}
vsel1  sel1   0      {sel1}
vsel2  sel2   0      {sel2}
xleg0  leg_en0 sel0  vdd 0  sg13g2_buf_1
xleg1  leg_en1 sel1  vdd 0  sg13g2_buf_1
xleg2  leg_en2 sel2  vdd 0  sg13g2_buf_1
"""


class MeasurementError(Exception):
    """A bench output that is missing, garbled or does not hold what a figure needs."""


# An operating point may print "singular matrix" on its way to gmin stepping,
# as KLU does on most decks, and still converge; a run that gives up prints
# one of these, or leaves its table short.
STOPS = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted")


def stopped(log):
    """True when an ngspice log shows an analysis that gave up."""
    return bool(STOPS.search(log))


def ran_to(time, end, label):
    """Raise unless a fixed-length transient's table reaches its end time."""
    if len(time) == 0 or time[-1] < end * (1 - 1e-6):
        last = f"{time[-1] * 1e9:.3f} ns" if len(time) else "no time point"
        raise MeasurementError(f"the {label} run ended at {last}, not {end * 1e9:.3f} ns")


def read_table(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    header = [name.lower() for name in lines[0]]
    try:
        rows = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasurementError(f"{path} holds values that are not finite")
    columns = {}
    for name in (scale, *names):
        if name.lower() not in header:
            raise MeasurementError(f"{path} has no column {name} (only {', '.join(header)})")
        columns[name] = rows[:, header.index(name.lower())]
    if scale == "time" and numpy.any(numpy.diff(columns["time"]) <= 0):
        raise MeasurementError(f"{path} has a time axis that does not rise")
    return columns


def deck_parameters(path, prefix=""):
    """The numeric .param values of a deck whose names start with prefix."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text()):
        match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", value.lower())
        if name.lower().startswith(prefix) and match:
            found[name.lower()] = float(match[1]) * scale.get(match[2] or "", 1.0)
    return found


def setting(name):
    """A number that signoff passes to a post-processor, such as SIGNOFF_VDD."""
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not set to a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def deck_inputs():
    """The corner's model header and the cell netlist that signoff passes to a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise MeasurementError(f"{name} does not name a file")
    return header, netlist


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        raise MeasurementError("SIGNOFF_DIR does not name the run folder")
    return Path(folder)


def logic_levels(time, volts, threshold):
    """A digital waveform as (times of change, levels): level 1 above threshold."""
    high = volts > threshold
    changes = numpy.flatnonzero(high[1:] != high[:-1]) + 1
    starts = numpy.concatenate(([0], changes))
    return time[starts], high[starts].astype(int)


def value_at(time, volts, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"the run holds no sample at {when:.4g} s")
    return float(numpy.interp(when, time, volts))
