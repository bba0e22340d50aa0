# ---------------------------------------------------------------------------
# linearity.py  compression point and two-tone intercept per mode
# ---------------------------------------------------------------------------
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

from .waves import MeasurementError, SUPPLIES, read_table, run_folder

# leg_en0, leg_en1 and leg_en2 of each gain mode
MODES = {1: (0, 0, 0), 2: (1, 0, 0), 3: (0, 1, 0), 4: (0, 0, 1)}
R0 = 50.0
EMF_0DBM = math.sqrt(8 * R0 * 1e-3)

# ---------------------------------------------------------------------------
# Stimuli
# ---------------------------------------------------------------------------
# Every level change falls on a zero crossing of the 5.2 GHz tone, and each
# window holds a whole number of periods of every tone in it.
F_RF = 5.2e9
SMALL_DBM = -45.0
T_STAIR = 20e-9
T_STEP = 10e-9
LEVELS = [float(level) for level in range(-34, 1, 2)]
WINDOW = 5e-9
WINDOW_END = 9e-9
STOP_DB = 3.0

F_TONES = (5.18e9, 5.20e9)
T_SETTLE = 20e-9
T_BEAT = 50e-9
# Mode 1 compresses some 15 dB later than the others, so its tones are 20 dB
# stronger to keep its products well above the floor.
TONE_DBM = {1: -20.0, 2: -40.0, 3: -40.0, 4: -40.0}
FLOOR_MARGIN_DB = 15.0
GAIN_AGREEMENT_DB = 0.5

WORKERS = 2
STOPS = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|^\s*error\b")

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------


def tone_amplitudes(time, volts, frequencies, start, stop, points=4096):
    """Peak amplitudes of the given tones over [start, stop], from an FFT of a spline through the samples."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if len(time) < 8 or len(time) != len(volts) or not numpy.all(numpy.isfinite(volts)):
        raise MeasurementError("the waveform is empty, uneven or not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = time[(time >= start) & (time <= stop)]
    bins = []
    for frequency in frequencies:
        cycles = frequency * (stop - start)
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"the window holds {cycles:.4f} periods of {frequency:.6g} Hz, not a whole number")
        if len(inside) < 2 or numpy.diff(inside).max() > 0.25 / frequency:
            raise MeasurementError(f"the run is sampled too coarsely for {frequency:.6g} Hz")
        bins.append(int(round(cycles)))
    grid = start + (stop - start) * numpy.arange(points) / points
    spectrum = numpy.fft.rfft(CubicSpline(time, volts)(grid)) * 2 / points
    return numpy.abs(spectrum[bins])


def available_dbm(emf_amplitude):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * R0) / 1e-3)


def delivered_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * R0) / 1e-3)


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level at which the gain first lies drop_db below its value at the lowest level, interpolated."""
    levels, gains = numpy.asarray(levels_dbm, float), numpy.asarray(gains_db, float)
    if len(levels) < 2 or len(levels) != len(gains):
        raise MeasurementError("a compression curve needs at least two levels with a gain each")
    if not (numpy.all(numpy.isfinite(levels)) and numpy.all(numpy.isfinite(gains))):
        raise MeasurementError("the compression curve holds values that are not finite")
    if numpy.any(numpy.diff(levels) <= 0):
        raise MeasurementError("the compression levels do not rise")
    target = gains[0] - drop_db
    below = numpy.flatnonzero(gains <= target)
    if not len(below):
        raise MeasurementError(f"the gain never fell {drop_db:g} dB, up to {levels[-1]:.1f} dBm")
    index = below[0]
    share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def intercept(input_dbm, fundamental_dbm, product_dbm):
    """Input third-order intercept from one tone and its neighbouring third-order product."""
    if not all(math.isfinite(value) for value in (input_dbm, fundamental_dbm, product_dbm)):
        raise MeasurementError("a two-tone power is not finite")
    if product_dbm >= fundamental_dbm:
        raise MeasurementError("the third-order product is not below its fundamental")
    return input_dbm + (fundamental_dbm - product_dbm) / 2


def two_tone_intercept(inputs_dbm, fundamentals_dbm, products_dbm):
    """The lower of the two sides' intercepts: tone 1 with 2f1-f2, tone 2 with 2f2-f1."""
    return min(intercept(inputs_dbm[side], fundamentals_dbm[side], products_dbm[side]) for side in (0, 1))


# ---------------------------------------------------------------------------
# Run evaluation
# ---------------------------------------------------------------------------


def stop_reason(log_text):
    """The first line of an ngspice log that ends a run early, or None."""
    for line in log_text.splitlines():
        if STOPS.search(line):
            return line.strip()[:160]
    return None


def staircase_steps():
    """(level, window start, window end) of the small-signal level and every step."""
    steps = [(SMALL_DBM, T_STAIR - 1e-9 - WINDOW, T_STAIR - 1e-9)]
    for index, level in enumerate(LEVELS):
        end = T_STAIR + index * T_STEP + WINDOW_END
        steps.append((level, end - WINDOW, end))
    return steps


def evaluate_compression(columns):
    """Gain at every level whose window the run completed; returns (levels, gains)."""
    time = columns["time"]
    levels, gains = [], []
    for level, start, stop in staircase_steps():
        if stop > time[-1]:
            break
        emf = tone_amplitudes(time, columns["v(emfac)"], [F_RF], start, stop)[0]
        out = tone_amplitudes(time, columns["v(rfout)"], [F_RF], start, stop)[0]
        if emf <= 0 or out <= 0:
            raise MeasurementError(f"no 5.2 GHz tone at the {level:g} dBm step")
        available = available_dbm(emf)
        if abs(available - level) > 0.05:
            raise MeasurementError(f"the source gave {available:.2f} dBm at the {level:g} dBm step")
        levels.append(level)
        gains.append(delivered_dbm(out) - available)
    return levels, gains


def evaluate_two_tone(columns):
    """Per-tone input, fundamentals and products in dBm, the floor of the method in dBc, and IIP3."""
    time = columns["time"]
    low, high = F_TONES
    tones = [low, high, 2 * low - high, 2 * high - low]
    start, stop = T_SETTLE, T_SETTLE + T_BEAT
    emf = tone_amplitudes(time, columns["v(emfac)"], tones, start, stop)
    out = tone_amplitudes(time, columns["v(rfout)"], tones, start, stop)
    if min(emf[:2]) <= 0 or min(out) <= 0:
        raise MeasurementError("a tone or product is missing from the two-tone run")
    inputs = [available_dbm(value) for value in emf[:2]]
    fundamentals = [delivered_dbm(value) for value in out[:2]]
    products = [delivered_dbm(value) for value in out[2:]]

    # The source is exact, so its own products show the floor of the spline and FFT.
    source_dbc = max(20 * math.log10(max(value, 1e-300) / min(emf[:2])) for value in emf[2:])
    output_dbc = max(products) - min(fundamentals)
    if output_dbc < source_dbc + FLOOR_MARGIN_DB:
        raise MeasurementError(f"the products ({output_dbc:.1f} dBc) do not stand {FLOOR_MARGIN_DB:g} dB above "
                               f"the floor of the method ({source_dbc:.1f} dBc)")
    return {"input_dbm": inputs, "fundamental_dbm": fundamentals, "product_dbm": products,
            "floor_dbc": source_dbc, "iip3_dbm": two_tone_intercept(inputs, fundamentals, products)}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
DECK = """\
* linearity {label}
.include "{header}"
.include "{netlist}"
.include "{top}"

""" + SUPPLIES + """rpd    pd     0      100

* mode {mode} through kit buffers
xleg0  leg_en0 {en0}  vdd 0  sg13g2_buf_1
xleg1  leg_en1 {en1}  vdd 0  sg13g2_buf_1
xleg2  leg_en2 {en2}  vdd 0  sg13g2_buf_1

* 50 ohm source and load
brf    emf    0      v = {source}
vacin  emf    emfac  dc 0 ac 1
rsrc   emfac  rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2  sniffhold_analog
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1
{extra}
.control
set num_threads=1
save v(emfac) v(rfout) {watch_vector}
ac lin 1 {f_rf} {f_rf}
let gain_ac = 4 * mag(v(rfout))^2 / mag(v(emfac))^2
print gain_ac
{stop}
tran 10p {t_end} 0 10p
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} v(emfac) v(rfout)
.endc
.end
"""

# The run ends once the output power, read near the end of a step, lies
# STOP_DB below what the AC gain gives, so that no mode is driven far past
# compression. The squares of source and output pass through equal 2 ns
# filters. Harmonics count in the output, so the stop comes a step or so after
# the fundamental alone has fallen STOP_DB.
WATCH = """
* compression watch, bench side only
bpo    po     0      v = v(rfout) * v(rfout)
rpo    po     pof    1k
cpo    pof    0      2p
bpi    pi     0      v = v(emfac) * v(emfac)
rpi    pi     pif    1k
cpi    pif    0      2p
bwatch watch  0      v = (time > {t_stair} && time - {t_stair} - {t_step} * floor((time - {t_stair}) / {t_step}) > {t_read})
+                        ? 4 * v(pof) / max(v(pif), 1e-30) : 1e6
"""


def compression_source():
    level = (f"(time < {T_STAIR:g} ? {SMALL_DBM:g} : min({LEVELS[-1]:g}, {LEVELS[0]:g} + "
             f"{LEVELS[1] - LEVELS[0]:g} * floor((time - {T_STAIR:g}) / {T_STEP:g})))")
    return f"{EMF_0DBM:.7f} * pow(10, {level} / 20) * sin(6.283185307 * {F_RF:g} * time)"


def two_tone_source(level_dbm):
    amplitude = EMF_0DBM * 10 ** (level_dbm / 20)
    return " + ".join(f"{amplitude:.7g} * sin(6.283185307 * {frequency:g} * time)" for frequency in F_TONES)


def write_deck(folder, label, kind, mode, header, netlist, top):
    levels = ["vdd" if on else "0" for on in MODES[mode]]
    values = {"label": label, "header": header, "netlist": netlist, "top": top, "mode": mode,
              "en0": levels[0], "en1": levels[1], "en2": levels[2], "f_rf": F_RF, "table": f"{label}.dat"}
    if kind == "compression":
        values |= {"source": compression_source(), "watch_vector": "v(watch)",
                   "extra": WATCH.format(t_stair=T_STAIR, t_step=T_STEP, t_read=WINDOW_END + 0.5e-9),
                   "stop": f"let watch_stop = gain_ac * {10 ** (-STOP_DB / 10):.6f}\nstop when v(watch) < $&watch_stop",
                   "t_end": T_STAIR + len(LEVELS) * T_STEP}
    else:
        values |= {"source": two_tone_source(TONE_DBM[mode]), "watch_vector": "", "extra": "", "stop": "",
                   "t_end": T_SETTLE + T_BEAT}
    (folder / f"{label}.sp").write_text(DECK.format(**values))


def run_cost(text):
    seconds = re.search(r"(?m)^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    points = re.search(r"(?m)^Accepted timepoints\s*=\s*(\d+)", text)
    return (float(seconds[1]) if seconds else None), (int(points[1]) if points else None)


def outcome(kind, mode, table, log_text, returncode):
    """The figures of one run, or its status and reason. A run that stops keeps its last level."""
    seconds, points = run_cost(log_text)
    result = {"mode": mode, "kind": kind, "status": "complete", "reason": None, "cpu_s": seconds, "points": points}
    try:
        columns = read_table(table, ["v(emfac)", "v(rfout)"])
        result["end_s"] = float(columns["time"][-1])
        if kind == "compression":
            levels, gains = evaluate_compression(columns)
            result |= {"levels_dbm": levels, "gains_db": gains, "last_dbm": levels[-1] if levels else None}
            if len(levels) < 2:
                raise MeasurementError("the run ended before its first step")
            result["gain_db"] = gains[0]
            gain_ac = re.search(r"(?m)^gain_ac\s*=\s*(\S+)", log_text)
            if not gain_ac or not float(gain_ac[1]) > 0:
                raise MeasurementError("the run printed no AC gain")
            result["gain_ac_db"] = 10 * math.log10(float(gain_ac[1]))
            if abs(result["gain_ac_db"] - gains[0]) > GAIN_AGREEMENT_DB:
                raise MeasurementError(f"the small-signal gain of {gains[0]:.2f} dB disagrees with the AC gain "
                                       f"of {result['gain_ac_db']:.2f} dB")
            result["expansion_db"] = max(gains) - gains[0]

            # A gain that stays within 1 dB up to the last step bounds P1dB from below.
            if min(gains) > gains[0] - 1.0 and levels[-1] == LEVELS[-1]:
                result["p1db_above_dbm"] = levels[-1]
            else:
                result["p1db_dbm"] = compression_point(levels, gains)
        else:
            if result["end_s"] < T_SETTLE + T_BEAT - 1e-12:
                raise MeasurementError(f"the run ended at {result['end_s'] * 1e9:.1f} ns, before its window closed")
            result |= evaluate_two_tone(columns)
    except MeasurementError as error:
        result["status"], result["reason"] = "failed", str(error)
    reason = stop_reason(log_text) or (f"ngspice exited with {returncode}" if returncode else None)
    if reason:
        result["status"] = "stopped"
        result["reason"] = reason + (f"; {result['reason']}" if result["reason"] else "")
    return result


def run_one(folder, label, kind, mode, header, netlist, top):
    write_deck(folder, label, kind, mode, header, netlist, top)
    with open(folder / f"{label}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = (folder / f"{label}.log").read_text(errors="replace")
    return outcome(kind, mode, folder / f"{label}.dat", text, done.returncode)


def core_kind(netlist_text):
    """Whether the netlist that signoff wrote holds the extracted core or its schematic."""
    label = re.search(r"(?m)^\* (lna_core\b.*)$", netlist_text)
    if not label or not re.search(r"(?m)^\.subckt lna_core\b", netlist_text):
        raise MeasurementError("the netlist holds no lna_core")
    return "extracted" if "extracted" in label[1] else "schematic"


def main():
    try:
        folder = run_folder()
        header = Path(os.environ.get("SIGNOFF_HEADER", ""))
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
        if not header.is_file() or not netlist.is_file():
            raise MeasurementError("SIGNOFF_HEADER or SIGNOFF_NETLIST names no file")
        core = core_kind(netlist.read_text())
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    # The tree may change while the runs last, so every run reads one copy of the top.
    top = folder / "sniffhold_analog.spice"
    top.write_text((Path.cwd() / "spice" / "sniffhold_analog.spice").read_text())
    sources = hashlib.sha256((netlist.read_text() + top.read_text()).encode()).hexdigest()[:12]
    jobs = [(f"{kind}_m{mode}", kind, mode) for kind in ("compression", "two_tone") for mode in MODES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(folder, *job, header, netlist, top), jobs))
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "core": core, "sources": sources,
              "runs": results}
    (folder / "linearity.json").write_text(json.dumps(record, indent=1))

    for result in results:
        mode = result["mode"]
        if "gain_db" in result:
            print(f"gain_m{mode}_db = {result['gain_db']:.3f}")
        if "p1db_dbm" in result:
            print(f"p1db_m{mode}_dbm = {result['p1db_dbm']:.2f}")
        if "expansion_db" in result:
            print(f"expansion_m{mode}_db = {result['expansion_db']:.2f}")
        if "iip3_dbm" in result:
            print(f"iip3_m{mode}_dbm = {result['iip3_dbm']:.2f}")
    failed = [result for result in results if result["status"] != "complete"]
    for result in failed:
        print(f"linearity: {result['kind']} in mode {result['mode']} {result['status']}: {result['reason']}",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
