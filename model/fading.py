# ---------------------------------------------------------------------------
# fading.py  WLAN bursts through Rayleigh fading, doc/fading.rst
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy

from sniffhold.waves import MeasurementError

from .envelope import MODES, CycleLoop, Loop

F_RF = 5.2e9
LIGHT = 299792458.0
REPORT = Path("doc/fading.rst")
PLOT = Path("doc/plots/fading.png")
LINEARITY = Path("doc/linearity.rst")

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
# name, speed in km/h, length in s, seed
RECORDS = (("walking", 3.0, 10.0, 1), ("vehicle", 100.0, 2.0, 2))
MEAN_DBM = -25.0                 # mean burst power before fading
BURST_US = (100.0, 2000.0)       # log-uniform burst length
GAP_US = (16.0, 300.0)           # uniform gap
PATHS = 32
CHANNEL_STEP = 1e-6
CHUNK = 40000                    # cycles, 1 ms
PLOT_WINDOW = {"walking": (0.0, 0.4), "vehicle": (0.0, 0.02)}


def doppler(speed_kmh):
    return speed_kmh / 3.6 * F_RF / LIGHT


def bursts(rng, length):
    """(start, stop) times of the bursts of one record."""
    found, now = [], float(rng.uniform(*GAP_US)) * 1e-6
    while now < length:
        burst = math.exp(rng.uniform(math.log(BURST_US[0]), math.log(BURST_US[1]))) * 1e-6
        found.append((now, min(now + burst, length)))
        now += burst + float(rng.uniform(*GAP_US)) * 1e-6
    return numpy.array(found)


class Channel:
    """Rayleigh fading of unit mean power as a sum of sinusoids with random angles and phases."""

    def __init__(self, rng, doppler_hz, paths=PATHS):
        self.shift = 2 * math.pi * doppler_hz * numpy.cos(rng.uniform(0, 2 * math.pi, paths))
        self.phase = rng.uniform(0, 2 * math.pi, paths)

    def gain_db(self, time):
        time = numpy.asarray(time, dtype=float)
        field = numpy.exp(1j * (numpy.outer(time, self.shift) + self.phase)).sum(axis=1) / math.sqrt(self.shift.size)
        return 10 * numpy.log10(numpy.maximum(numpy.abs(field) ** 2, 1e-12))


def linearity_core(path=LINEARITY):
    """The netlist of lna_core that the linearity record ran, as the record states it."""
    match = re.search(r"lna_core\s+ran\s+as\s+its\s+(\w+)\s+netlist", Path(path).read_text())
    if not match:
        raise MeasurementError(f"{path} does not say which lna_core netlist it ran")
    return match[1]


def p1db_levels(path=LINEARITY, corner="typical"):
    """{mode: input P1dB in dBm} of one corner from the linearity record; 'above X' reads as X."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for mode, value in re.findall(rf"(?m)^([1-4])\s+{corner}\s+\S+\s+\S+\s+((?:above\s+)?-?\d+\.\d+)\s", path.read_text()):
        found[int(mode)] = float(value.split()[-1])
    if sorted(found) != list(MODES):
        raise MeasurementError(f"{path} gives no P1dB at {corner} for modes {sorted(set(MODES) - set(found))}")
    return found


def run_record(loop, p1db, name, speed_kmh, length, seed):
    rng = numpy.random.default_rng(seed)
    edges = bursts(rng, length)
    channel = Channel(rng, doppler(speed_kmh))
    stepper = CycleLoop(loop)
    period = loop.period
    cycles = int(length / period)
    limits = numpy.array([math.inf, *(p1db[mode] for mode in MODES)])
    on_time = numpy.zeros(5)
    above = 0
    changes = 0
    last = 4
    window = PLOT_WINDOW[name]
    trace = {"time": [], "level": [], "mode": []}

    for first in range(0, cycles, CHUNK):
        count = min(CHUNK, cycles - first)
        time = (first + numpy.arange(count) + 0.5) * period
        grid = numpy.arange(time[0] - CHANNEL_STEP, time[-1] + 2 * CHANNEL_STEP, CHANNEL_STEP)
        fade = numpy.interp(time, grid, channel.gain_db(grid))
        inside = numpy.searchsorted(edges[:, 0], time, side="right") - 1
        on = (inside >= 0) & (time < edges[numpy.maximum(inside, 0), 1])
        levels = numpy.where(on, MEAN_DBM + fade, -math.inf)
        modes = stepper.run(levels)

        on_time += numpy.bincount(modes[on], minlength=5) * period
        above += int(numpy.count_nonzero(levels[on] > limits[modes[on]]))
        changes += int(numpy.count_nonzero(numpy.diff(modes))) + int(modes[0] != last)
        last = int(modes[-1])

        shown = (time >= window[0]) & (time < window[1])
        if shown.any():
            keep = numpy.flatnonzero(shown)[::max(1, int(2e-6 / period))]
            trace["time"] += list(time[keep])
            trace["level"] += list(levels[keep])
            trace["mode"] += list(modes[keep])

    burst_time = on_time.sum()
    return {"speed_kmh": speed_kmh, "doppler_hz": doppler(speed_kmh), "length_s": cycles * period, "seed": seed,
            "bursts": len(edges), "burst_share": burst_time / (cycles * period),
            "mode_share": {mode: on_time[mode] / burst_time for mode in MODES},
            "changes_per_s": changes / (cycles * period), "above_p1db_share": above * period / burst_time,
            "trace": trace}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def plot(results, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(8, 6), constrained_layout=True)
    for axis, (name, result) in zip(axes, results.items()):
        trace = result["trace"]
        time = numpy.array(trace["time"]) * 1e3
        level = numpy.array(trace["level"])
        axis.plot(time, numpy.where(numpy.isfinite(level), level, numpy.nan), lw=0.6, color="tab:blue")
        axis.set_ylabel("input level (dBm)")
        axis.set_xlabel("time (ms)")
        axis.set_title(f"{name}, {result['speed_kmh']:g} km/h, Doppler {result['doppler_hz']:.1f} Hz")
        twin = axis.twinx()
        twin.step(time, trace["mode"], where="post", lw=0.8, color="tab:red")
        twin.set_ylim(0.5, 4.5)
        twin.set_yticks(list(MODES))
        twin.set_ylabel("gain mode")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def report(results, loop, p1db, parameters_path, source, command):
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. fading.rst  gain loop in fading, written by model/fading.py",
        ".. ---------------------------------------------------------------------------",
        "",
        "======================",
        "Sniffhold gain fading",
        "======================",
        "",
        f"This file is generated by model/fading.py. It was made by ``{command}``.",
        "",
        "1 Method",
        "========",
        "",
        "The envelope model of the gain loop runs long records of WLAN bursts at 5.2 GHz",
        "through a seeded Rayleigh channel, one step a clock cycle. Each burst has a",
        f"constant envelope at {MEAN_DBM:g} dBm of available power before fading, so the OFDM",
        "crest factor is not modelled. Burst lengths are",
        f"log-uniform from {BURST_US[0]:g} to {BURST_US[1]:g} us and gaps uniform from {GAP_US[0]:g} to "
        f"{GAP_US[1]:g} us. The channel is a sum of",
        f"{PATHS} sinusoids at the Doppler shift with random angles and phases, sampled every",
        f"{CHANNEL_STEP * 1e6:g} us. A comparator delay is rounded to whole cycles. Time above P1dB counts",
        "burst cycles whose input level lies above the input P1dB of the mode then applied.",
        "",
        f"The model parameters come from {source} ({parameters_path}).",
        "The input P1dB of each mode at the typical corner is taken from the Sniffhold",
        f"linearity record, section 2, whose runs used the {linearity_core()} core, and a P1dB above",
        "0 dBm is counted as 0 dBm.",
        "",
        "2 Results",
        "=========",
        "",
        "The share of burst time in each mode, the mode changes per second and the",
        "share of burst time above P1dB are given in the following table.",
        "",
    ]
    header = ["Record", "Speed (km/h)", "Doppler (Hz)", "Length (s)", "Bursts", "Mode 4", "Mode 3", "Mode 2",
              "Mode 1", "Changes (1/s)", "Above P1dB"]
    rows = []
    for name, result in results.items():
        share = result["mode_share"]
        rows.append([name, f"{result['speed_kmh']:g}", f"{result['doppler_hz']:.1f}", f"{result['length_s']:g}",
                     str(result["bursts"]), *(f"{100 * share[mode]:.1f}%" for mode in (4, 3, 2, 1)),
                     f"{result['changes_per_s']:.0f}", f"{100 * result['above_p1db_share']:.2f}%"])
    lines += table(header, rows)
    lines += ["", "A stretch of each record is shown below, the input level in blue and the mode in red.", "",
              f".. image:: plots/{PLOT.name}", "", "3 Parameters", "============", "",
              "The model ran with the per-mode parameters given in the following table. Gains to c1",
              "are taken against the source EMF, and the swing is half the peak-to-peak swing at c1",
              "near the trip that moves the loop out of the mode.", ""]
    header = ["Mode", "S21 (dB)", "NF (dB)", "AC gain to c1 (dB)", "Swing at c1 (dB)", "P1dB (dBm)"]
    rows = [[str(mode), f"{loop.modes[mode]['s21_db']:.2f}", f"{loop.modes[mode]['nf_db']:.2f}",
             f"{loop.modes[mode]['c1_gain_db']:.2f}", f"{loop.modes[mode]['c1_peak_db']:.2f}", f"{p1db[mode]:g}"]
            for mode in (4, 3, 2, 1)]
    lines += table(header, rows)
    lines += ["", "The detector and comparator figures, referred to det - rep, are given in the following table.", ""]
    header = ["Figure", "Value"]
    rows = [["attack time constant", f"{loop.attack * 1e9:.2f} ns"],
            ["release time constant", f"{loop.release * 1e9:.2f} ns"]]
    for index, trip in enumerate([*loop.trips, loop.exit]):
        name = f"comparator {index + 1}" if index < 3 else "mode-1 exit"
        rows.append([f"{name} rise, fall, delay",
                     f"{trip['rise_v'] * 1e3:.1f} mV, {trip['fall_v'] * 1e3:.1f} mV, {trip['delay_s'] * 1e9:.1f} ns"])
    lines += table(header, rows)
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model bench run")
    parser.add_argument("--source", required=True, help="the model bench run that wrote the parameters")
    parser.add_argument("--command", default="make fading")
    arguments = parser.parse_args()
    try:
        path = Path(arguments.parameters)
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run the model bench at typical first")
        try:
            parameters = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path} is not JSON: {error}") from None
        if parameters.get("corner") != "typical":
            raise MeasurementError(f"{path} holds the {parameters.get('corner')!r} corner, not typical")
        loop = Loop(parameters)
        p1db = p1db_levels()
        results = {name: run_record(loop, p1db, name, speed, length, seed) for name, speed, length, seed in RECORDS}
    except MeasurementError as error:
        print(f"fading: {error}", file=sys.stderr)
        return 1
    plot(results)
    report(results, loop, p1db, arguments.parameters, arguments.source, arguments.command)
    for name, result in results.items():
        share = ", ".join(f"mode {mode} {100 * result['mode_share'][mode]:.1f}%" for mode in (4, 3, 2, 1))
        print(f"{name}: {share}, {result['changes_per_s']:.0f} changes/s, "
              f"{100 * result['above_p1db_share']:.2f}% above P1dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
