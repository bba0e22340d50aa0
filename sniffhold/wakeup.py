# ---------------------------------------------------------------------------
# wakeup.py  stage-current settling after PD release
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy

from .agc import mode_at, mode_trace
from .waves import MeasurementError, deck_parameters, read_table, run_folder, setting

DECK = Path("benches/wakeup.sp")
TABLE = "wakeup.dat"
STAGES = {"stage1": ("v(vcc)", "v(xdut.xana.c1)"), "stage2": ("v(vcc)", "v(xdut.xana.c2)")}
TOLERANCE = 0.05
REFERENCE_SPAN = 90e-9
WINDOW = 600e-9


def settle_time(time, signal, release, reference, stop, tolerance=TOLERANCE):
    """Time from release until signal stays within tolerance of reference, or None if it never does before stop."""
    if reference == 0:
        raise MeasurementError("a stage current is zero before PD, so nothing can settle to it")
    inside = (time >= release) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError(f"the run holds too few samples after {release:.4g} s")
    error = numpy.abs(signal[inside] / reference - 1) > tolerance
    if error[-1]:
        return None
    outside = numpy.flatnonzero(error)
    if not len(outside):
        return 0.0
    return float(time[inside][outside[-1] + 1] - release)


def wakes(schedule):
    """[(stored mode, PD rise, PD fall)] that the deck's parameters describe."""
    found = []
    for mode in (1, 2, 3, 4):
        down, up = schedule.get(f"t_down_m{mode}"), schedule.get(f"t_up_m{mode}")
        if down is None or up is None:
            raise MeasurementError(f"{DECK} sets no t_down_m{mode} and t_up_m{mode}")
        found.append((mode, down, up))
    return found


def measure(table, schedule, vdd):
    times, modes = mode_trace(table["time"], table["v(mode0)"], table["v(mode1)"], vdd)
    figures, worst = {}, 0.0
    for mode, down, up in wakes(schedule):
        stop = min(up + WINDOW, table["time"][-1])
        stored = mode_at(times, modes, up + WINDOW / 2) == mode == mode_at(times, modes, down - REFERENCE_SPAN)
        for stage, (high, low) in STAGES.items():
            drop = table[high] - table[low]
            before = (table["time"] >= down - REFERENCE_SPAN) & (table["time"] < down - 10e-9)
            if before.sum() < 2:
                raise MeasurementError(f"no samples before PD at {down:.4g} s")
            reference = float(drop[before].mean())
            settled = settle_time(table["time"], drop, up, reference, stop)
            time = settled if settled is not None and stored else stop - up
            figures[f"settle_{stage}_m{mode}_ns"] = time * 1e9
            figures[f"ratio_{stage}_m{mode}"] = float(drop[numpy.searchsorted(table["time"], stop) - 1] / reference)
            worst = max(worst, time)
        figures[f"stored_m{mode}"] = int(stored)
    figures["settle_ns"] = worst * 1e9
    return figures


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        schedule = deck_parameters(DECK, "t_")
        columns = sorted({name for pair in STAGES.values() for name in pair} | {"v(mode0)", "v(mode1)"})
        table = read_table(folder / TABLE, columns)
        figures = measure(table, schedule, vdd)
    except MeasurementError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
