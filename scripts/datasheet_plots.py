# ---------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sniffhold import agc, sparam                                     # noqa: E402
from sniffhold.waves import MeasurementError, deck_parameters, read_table  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
STYLES = {"typical": "-", "slow_cold": "--", "fast_hot": ":"}
VDD = {"typical": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
MODE_COLOURS = {1: "tab:blue", 2: "tab:orange", 3: "tab:green", 4: "tab:red"}


class PlotError(Exception):
    """A file that the plots need is missing or unreadable."""


def footer(figure, label):
    figure.text(0.99, 0.01, f"scripts/datasheet_plots.py, {label}", ha="right", va="bottom",
                fontsize=6, color="0.4")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------------------
# S21 of the four modes
# ---------------------------------------------------------------------------

def plot_s21(spec, out, label):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner in CORNERS:
        folder = spec / "sparam" / corner
        for mode in (4, 3, 2, 1):
            try:
                frequency, s = sparam.read_mode(folder, mode)
            except sparam.ReductionError as error:
                raise PlotError(str(error)) from None
            keep = (frequency >= 3e9) & (frequency <= 7.5e9)
            axes.plot(frequency[keep] / 1e9, 20 * numpy.log10(numpy.abs(s[keep, 1, 0])),
                      STYLES[corner], color=MODE_COLOURS[mode], linewidth=1.2 if corner == "typical" else 0.8,
                      label=f"mode {mode}" if corner == "typical" else None)
    axes.axvspan(5.15, 5.35, color="0.9", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("S21 by mode, typical (solid), slow_cold (dashed), fast_hot (dotted)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=4, loc="lower center")
    footer(figure, label)
    save(figure, out / "s21_modes.png")


# ---------------------------------------------------------------------------
# Noise figure
# ---------------------------------------------------------------------------

def plot_nf(spec, out, label):
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    for corner in CORNERS:
        path = spec / "noise" / corner / "noise_m4.dat"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        try:
            table = read_table(path, ["nf_wide_db"], scale="frequency")
        except MeasurementError as error:
            raise PlotError(str(error)) from None
        axes.plot(table["frequency"] / 1e9, table["nf_wide_db"], STYLES[corner], color="k", label=corner)
    axes.axvspan(5.1, 5.3, color="0.9", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_title("Noise figure in mode 4", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footer(figure, label)
    save(figure, out / "nf_mode4.png")


# ---------------------------------------------------------------------------
# Gain-mode trace of the agc run
# ---------------------------------------------------------------------------

def plot_agc(spec, out, label, deck):
    path = spec / "agc" / "typical" / "agc.dat"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        table = read_table(path, ["v(mode0)", "v(mode1)"])
        schedule = deck_parameters(deck)
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    times, modes = agc.mode_trace(table["time"], table["v(mode0)"], table["v(mode1)"], VDD["typical"])
    end = float(table["time"][-1])
    step_times = numpy.append(times, end)
    step_modes = numpy.append(modes, modes[-1])

    figure, (level_axes, mode_axes) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True,
                                                   gridspec_kw={"height_ratios": (1, 1.3)})
    knots = sorted((schedule[f"t_ramp{index}"], schedule[f"p_ramp{index}"]) for index in range(agc.KNOTS))
    knots.append((schedule["t_strong1"], knots[-1][1]))
    level_axes.plot([t * 1e6 for t, _ in knots], [p for _, p in knots], color="k")
    level_axes.plot([schedule["t_gap1"] * 1e6, schedule["t_quiet"] * 1e6], [schedule["p_return"]] * 2, color="k")
    level_axes.set_ylabel("ramp (dBm)")
    level_axes.grid(alpha=0.3)
    level_axes.set_title("agc bench at typical: RF level while the RF is on, and the mode", fontsize=9)
    for start, stop, name in ((schedule["t_pd0"], schedule["t_pd1"], "PD"),):
        mode_axes.axvspan(start * 1e6, stop * 1e6, color="0.85", zorder=0)
        mode_axes.text((start + stop) / 2 * 1e6, 4.3, name, ha="center", fontsize=7)
    mode_axes.step(step_times * 1e6, step_modes, where="post", color="tab:red")
    mode_axes.set_yticks((1, 2, 3, 4))
    mode_axes.set_ylim(0.6, 4.6)
    mode_axes.set_ylabel("mode")
    mode_axes.set_xlabel("time (us)")
    mode_axes.grid(alpha=0.3)
    footer(figure, label)
    save(figure, out / "agc_modes.png")


# ---------------------------------------------------------------------------
# Threshold spread of the mismatch samples
# ---------------------------------------------------------------------------

TRIPS = ("t1", "t2", "t3", "fall1", "fall2", "exit")
TRIP_LABELS = ("T1", "T2", "T3", "C1 fall", "C2 fall", "exit")


def sample_levels(folder):
    text = (folder / "command.log").read_text(errors="replace")
    levels = {}
    for name in [f"{trip}{kind}_dbm" for trip in TRIPS for kind in ("", "_nominal")]:
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if not match:
            raise PlotError(f"{folder / 'command.log'} prints no {name}")
        levels[name] = float(match[1])
    return levels


def plot_thresholds(spec, out, label):
    folders = sorted((spec / "thresholds").glob("slow_cold_sample_*"))
    if not folders:
        raise PlotError(f"{spec / 'thresholds'} holds no samples")
    samples = [sample_levels(folder) for folder in folders]
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    colours = ("tab:green", "tab:orange", "tab:blue", "tab:olive", "tab:brown", "tab:red")
    for index, (trip, colour) in enumerate(zip(TRIPS, colours), start=1):
        deviation = numpy.array([sample[f"{trip}_dbm"] - sample[f"{trip}_nominal_dbm"] for sample in samples])
        axes.plot(deviation, numpy.full(len(deviation), index) + numpy.linspace(-0.2, 0.2, len(deviation)),
                  "o", color=colour, markersize=3)
    axes.axvline(-1, color="k", linewidth=0.8)
    axes.axvline(1, color="k", linewidth=0.8)
    axes.set_yticks(range(1, len(TRIPS) + 1))
    axes.set_yticklabels(TRIP_LABELS)
    axes.set_xlim(-1.2, 1.2)
    axes.set_xlabel("deviation from the mismatch-free trip (dB)")
    axes.set_title(f"Mode thresholds at slow_cold, {len(samples)} mismatch samples, 100 dB/us ramps and falls",
                   fontsize=9)
    axes.grid(alpha=0.3)
    footer(figure, label)
    save(figure, out / "threshold_spread.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("--run", default="build/signoff/sniffhold", help="the sign-off run folder")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--label", required=True, help="the run named on every plot")
    options = parser.parse_args(arguments)
    spec = Path(options.run) / "spec"
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_s21(spec, out, options.label)
        plot_nf(spec, out, options.label)
        plot_agc(spec, out, options.label, Path("benches/agc.sp"))
        plot_thresholds(spec, out, options.label)
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
