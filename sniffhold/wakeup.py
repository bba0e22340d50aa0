# ---------------------------------------------------------------------------
# wakeup.py  stage-current settling after PD release
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy

from .agc import mode_at, mode_trace
from .waves import MeasurementError, deck_parameters, read_table, run_folder, setting, value_at

DECK = Path("benches/wakeup.sp")
TABLE = "wakeup.dat"
# ngspice counts a coil's current from the c1 or c2 end towards VCC, so the
# stage current is its negative
STAGES = {"stage1": "i(l.xdut.xana.xlc1.lcoil)", "stage2": "i(l.xdut.xana.xlc2.lcoil)"}
DET, REP = "v(xdut.xana.vdet)", "v(xdut.xana.vrep)"
TOLERANCE = 0.05
OFF_FRACTION = 0.01
OFF_SPAN = 20e-9
FINAL_SPAN = 20e-9
REFERENCE_SPAN = 90e-9
WINDOW = 600e-9
BLANK_CYCLES = 8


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


def off_before_release(time, signal, down, up, on):
    """Largest fraction of on that signal carries in the last OFF_SPAN of PD.

    The settling time counts from the deck's release, so the stage must be
    off at the release and not merely at some point of PD.
    """
    if on <= 0:
        raise MeasurementError(f"the stage carries no current after the release at {up:.4g} s")
    late = (time >= max(down, up - OFF_SPAN)) & (time < up)
    if late.sum() < 2:
        raise MeasurementError(f"the run holds too few samples in PD before {up:.4g} s")
    return float(signal[late].max() / on)


def final_value(time, signal, stop):
    last = (time > stop - FINAL_SPAN) & (time <= stop)
    if last.sum() < 2:
        raise MeasurementError(f"the run holds too few samples before {stop:.4g} s")
    return float(signal[last].mean())


def blanking_end(release, schedule):
    """The rising clock edge whose flash sample is the first that the controller acts on after a PD release.

    PD passes two flops on falling edges, and the gated clock then gives
    BLANK_CYCLES rising edges of blanking. A flash sample takes two more
    edges to reach the mode, so the sample on the seventh edge is the first
    one that counts.
    """
    period, first = schedule["t_clock"], schedule["t_edge"] + schedule["t_clock"] / 2
    falling = first + period * numpy.ceil((release - first) / period)
    if falling <= release:
        falling += period
    synchronised = falling + period
    return synchronised + period / 2 + (BLANK_CYCLES - 2) * period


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
    for name in ("t_clock", "t_edge"):
        if name not in schedule:
            raise MeasurementError(f"{DECK} sets no {name}")
    time = table["time"]
    times, modes = mode_trace(time, table["v(mode0)"], table["v(mode1)"], vdd)
    difference = table[DET] - table[REP]
    figures, worst, worst_blank, worst_peak = {}, 0.0, -numpy.inf, -numpy.inf
    still_on = []
    for mode, down, up in wakes(schedule):
        stop = min(up + WINDOW, time[-1])
        if stop <= up:
            raise MeasurementError(f"the run stopped at {time[-1]:.4g} s, before the mode-{mode} release at {up:.4g} s")
        stored = mode_at(times, modes, up + WINDOW / 2) == mode == mode_at(times, modes, down - REFERENCE_SPAN)
        for stage, column in STAGES.items():
            current = -table[column]
            before = (time >= down - REFERENCE_SPAN) & (time < down - 10e-9)
            if before.sum() < 2:
                raise MeasurementError(f"no samples before PD at {down:.4g} s")
            reference = float(current[before].mean())
            if reference <= 0:
                raise MeasurementError(f"{column} carries no current into {stage} before PD at {down:.4g} s")

            # stage off in PD
            on = final_value(time, current, stop)
            left = off_before_release(time, current, down, up, on)
            if left >= OFF_FRACTION:
                still_on.append((up, f"{stage} before the mode-{mode} release at {up * 1e9:.1f} ns "
                                     f"still carried {left:.1%} of its on value of {on * 1e3:.3g} mA"))

            settled = settle_time(time, current, up, reference, stop)
            wake = settled if settled is not None and stored else stop - up
            figures[f"settle_{stage}_m{mode}_ns"] = wake * 1e9
            figures[f"ratio_{stage}_m{mode}"] = float(current[numpy.searchsorted(time, stop) - 1] / reference)
            worst = max(worst, wake)
        figures[f"stored_m{mode}"] = int(stored)

        start = blanking_end(up, schedule)
        if start >= stop:
            raise MeasurementError(f"blanking after the wake at {up:.4g} s ends after the run")
        after = (time >= start) & (time <= stop)
        blank = value_at(time, difference, start)
        peak = max(blank, float(difference[after].max())) if after.any() else blank
        figures[f"detrep_blank_m{mode}_mv"] = blank * 1e3
        figures[f"detrep_peak_m{mode}_mv"] = peak * 1e3
        worst_blank, worst_peak = max(worst_blank, blank), max(worst_peak, peak)
    if still_on:
        raise MeasurementError(f"PD did not turn a stage off (below {OFF_FRACTION:.0%} of on): "
                               + ", ".join(message for _, message in sorted(still_on)))
    figures["detrep_blank_mv"] = worst_blank * 1e3
    figures["detrep_peak_mv"] = worst_peak * 1e3
    figures["settle_ns"] = worst * 1e9
    return figures


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        schedule = deck_parameters(DECK, "t_")
        columns = sorted({*STAGES.values(), DET, REP, "v(mode0)", "v(mode1)"})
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
