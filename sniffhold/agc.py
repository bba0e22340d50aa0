# ---------------------------------------------------------------------------
# agc.py  gain-mode checkpoints of the agc bench
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy

from .waves import MeasurementError, deck_parameters, logic_levels, read_table, run_folder, setting

DECK = Path("benches/agc.sp")
TABLE = "agc.dat"
KNOTS = 4
NEEDED = ("t_clock", "t_strong1", "t_pd0", "t_pd1", "t_gap1", "t_quiet", "t_stop",
          *(f"{kind}_ramp{index}" for index in range(KNOTS) for kind in "tp"))
HOLD_CYCLES = 64
MIN_STAY_CYCLES = 2
QUIET_SETTLE = 0.4e-6
GLITCH = 2e-9
# MODE changes on clock edges, but its two transitions leave through
# different output delays, so a stay of N cycles measures N cycles give or
# take a few ps. A stay is counted in whole cycles with this share of a
# cycle for that skew.
EDGE_SKEW = 0.1
STEPS = (3, 2, 1)


def mode_trace(time, mode0, mode1, vdd, shortest=GLITCH):
    """(times of change, modes) of MODE[1:0]; MODE = 3 is mode 4.

    The two bits leave different flip-flops, so a change of both can pass
    through a third code for a moment. States shorter than shortest are
    dropped, since a real mode lasts a clock cycle or more.
    """
    both = numpy.where(mode0 > vdd / 2, 1, 0) + numpy.where(mode1 > vdd / 2, 2, 0)
    changes = numpy.flatnonzero(both[1:] != both[:-1]) + 1
    starts = numpy.concatenate(([0], changes))
    times, modes = list(time[starts]), list(both[starts] + 1)
    ends = times[1:] + [time[-1]]
    kept_times, kept_modes = [], []
    for begin, end, mode in zip(times, ends, modes):
        if end - begin < shortest and kept_modes:
            continue
        if kept_modes and kept_modes[-1] == mode:
            continue
        kept_times.append(begin)
        kept_modes.append(mode)
    return numpy.array(kept_times), numpy.array(kept_modes)


def mode_at(times, modes, when):
    index = numpy.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise MeasurementError(f"no mode is known at {when:.4g} s")
    return int(modes[index])


def held_cycles(length, clock):
    """Whole clock cycles of a stay whose ends lie on clock edges."""
    return math.floor(length / clock + EDGE_SKEW)


def stays(times, modes, start, stop):
    """The modes met between start and stop, with how long each stayed (the last one until stop)."""
    found = []
    for index, (begin, mode) in enumerate(zip(times, modes)):
        end = times[index + 1] if index + 1 < len(times) else math.inf
        if end <= start or begin >= stop:
            continue
        found.append((int(mode), min(end, stop) - max(begin, start), max(begin, start)))
    return found


def ramp_level(schedule, when):
    """Available input power of the rising ramp at a time, in dBm, between its knots."""
    times = [schedule[f"t_ramp{index}"] for index in range(KNOTS)]
    levels = [schedule[f"p_ramp{index}"] for index in range(KNOTS)]
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasurementError(f"{DECK} sets ramp knots whose times do not rise")
    return float(numpy.interp(when, times, levels))


def step_levels(times, modes, schedule):
    """{mode: ramp level in dBm} of the first step into each of modes 3, 2 and 1 from the mode above it."""
    levels = {}
    for index in range(1, len(times)):
        begin, before, mode = times[index], int(modes[index - 1]), int(modes[index])
        if not schedule["t_ramp0"] <= begin <= schedule["t_strong1"]:
            continue
        if before - mode == 1 and mode in STEPS and mode not in levels:
            levels[mode] = ramp_level(schedule, begin)
    return levels


def checkpoints(times, modes, schedule):
    """[(name, passed)] of the gain-mode sequence."""
    clock = schedule["t_clock"]
    results = [("reset gives mode 4", mode_at(times, modes, schedule["t_ramp0"] - 2 * clock) == 4)]

    ramp = stays(times, modes, schedule["t_ramp0"], schedule["t_strong1"])
    order = [mode for mode, _, _ in ramp]
    results.append(("ramp passes 4, 3, 2, 1 in order", order == [4, 3, 2, 1]))
    results.append(("ramp holds modes 3 and 2 two cycles each",
                    all(held_cycles(length, clock) >= MIN_STAY_CYCLES for mode, length, _ in ramp[1:-1])
                    and len(ramp) == 4))

    for name, when in (("mode 1 after the strong input", schedule["t_strong1"] - clock),
                       ("mode 1 in the gap before PD", schedule["t_pd0"] - clock),
                       ("mode 1 held in PD", (schedule["t_pd0"] + schedule["t_pd1"]) / 2),
                       ("mode 1 on waking in the gap", schedule["t_pd1"] + 12 * clock),
                       ("mode 1 at the end of the gap", schedule["t_gap1"] - clock),
                       ("mode 1 before the quiet interval", schedule["t_quiet"] - clock)):
        results.append((name, mode_at(times, modes, when) == 1))

    hold = HOLD_CYCLES * clock
    quiet = stays(times, modes, schedule["t_quiet"], schedule["t_stop"])
    results.append(("quiet climbs 1, 2, 3, 4 in order", [mode for mode, _, _ in quiet] == [1, 2, 3, 4]))
    for mode, periods in ((2, 1.5), (3, 2.5), (4, 3.25)):
        when = schedule["t_quiet"] + QUIET_SETTLE + periods * hold
        if when < schedule["t_stop"]:
            results.append((f"mode {mode} after {periods:g} hold intervals of quiet", mode_at(times, modes, when) == mode))
        else:
            results.append((f"mode {mode} after {periods:g} hold intervals of quiet (the run ends first)", False))
    rises = [begin for _, _, begin in quiet[1:]]
    for first, second in zip(rises, rises[1:]):
        results.append((f"climb step of {(second - first) / clock:.1f} cycles is one hold interval", abs(second - first - hold) <= 2 * clock))
    for missing in range(len(rises) - 1, 2):
        results.append(("climb step missing", False))
    return results


def print_steps(levels, stopped=None):
    for mode in STEPS:
        if mode in levels:
            print(f"step{mode}_dbm = {levels[mode]:.3f}")
            continue
        where = "on the ramp" if stopped is None else f"on the ramp before the run stopped at {stopped:.4g} s"
        print(f"step{mode}_dbm missing, no step from mode {mode + 1} to {mode} {where}")


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        schedule = deck_parameters(DECK)
        if absent := [name for name in NEEDED if name not in schedule]:
            raise MeasurementError(f"{DECK} sets no {', '.join(absent)}")
        table = read_table(folder / TABLE, ["v(mode0)", "v(mode1)"])
        end = float(table["time"][-1])
        stopped = end < schedule["t_stop"] * 0.999
        times, modes = mode_trace(table["time"], table["v(mode0)"], table["v(mode1)"], vdd)

        # The steps are printed ahead of the stop check, so that a run that
        # stops still shows how far up the ramp the loop got.
        print_steps(step_levels(times, modes, schedule), end if end < schedule["t_strong1"] else None)
        if stopped:
            raise MeasurementError(f"the run stopped at {end:.4g} s, before {schedule['t_stop']:.4g} s")
        results = checkpoints(times, modes, schedule)
    except MeasurementError as error:
        sys.stdout.flush()
        print(f"agc: {error}", file=sys.stderr)
        return 1
    for name, passed in results:
        print(f"checkpoint {'met ' if passed else 'MISSED'}  {name}")
    print(f"mode_checks = {len(results)}")
    print(f"mode_errors = {sum(not passed for _, passed in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
