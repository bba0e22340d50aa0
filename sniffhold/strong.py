# ---------------------------------------------------------------------------
# strong.py  strong input in fixed modes, exit margin, device voltages
# ---------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import devices
from .waves import (FIXED_MODE, MeasurementError, SUPPLIES, deck_inputs, ran_to, read_table, run_folder, setting,
                    stopped)

F_RF = 5.2e9
EMF_0DBM = math.sqrt(8 * 50 * 1e-3)
RAMP_RATE = 100.0               # dB/us, both trip ramps
RAMP_START = {"mode2": -27.0, "mode1": -30.0}
RAMP_END = -12.0
STRONG = ((-14.0, 5e-9, 25e-9), (-8.0, 27e-9, 60e-9))   # level, start, end of each hold
SETTLE = 10e-9                  # of each hold before its gain is taken
STRONG_END = 60e-9
SAMPLES_PER_CYCLE = 64
MODE_PINS = {1: (0, 0, 0), 2: (1, 0, 0)}
ANALOG_TOP = "sniffhold_analog"
TOP_NETS = ["rfin", "rfout", "vcc", "vdd", "0", "ibias", "vref", "pd", "leg_en0", "leg_en1", "leg_en2",
            "flash0", "flash1", "flash2"]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
DECK = """\
* strong {label}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"

""" + SUPPLIES + """rpd    pd     0      100

""" + FIXED_MODE + """
* RF level in dBm as a voltage, through the 50 ohm source
vlevel level  0      pwl({level})
brf    emf    0  v = {emf0} * pow(10, v(level) / 20) * sin(6.283185307 * {f_rf} * time)
vacin  emf    emfac  dc 0 ac 1
rsrc   emfac  rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2  {top}
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1

* The RF runs are costly, so the transient takes ngspice's default reltol.
* warn=1 prints the kit's HBT safe-operating-area warnings.
.option reltol=1e-3 warn=1 maxwarns=1000

.control
set num_threads=1
{analysis}
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""

GAIN_ANALYSIS = """\
ac lin 1 {f_rf} {f_rf}
let gain_ac_db = db(2 * v(rfout))
print gain_ac_db"""

TRIP_ANALYSIS = """\
stop when v(flash2) > {v_stop}
tran 10p {t_end} 0 1n"""

HOLD_ANALYSIS = """\
tran 10p {t_end} 0 1n"""


def ramp_knots(start_dbm, rate=RAMP_RATE, end_dbm=RAMP_END, t_start=20e-9):
    """(time, dBm) knots: start level held to t_start, then linear in dBm at rate up to end_dbm."""
    t_end = t_start + (end_dbm - start_dbm) / rate * 1e-6
    return [(0.0, start_dbm), (t_start, start_dbm), (t_end, end_dbm)]


def hold_knots(holds=STRONG):
    knots = [(0.0, -60.0)]
    for level, start, end in holds:
        knots += [(start - 2e-9, knots[-1][1]), (start, level), (end, level)]
    return knots


def level_at(knots, time):
    times, levels = zip(*knots)
    return numpy.interp(time, times, levels)


def pwl(knots):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in knots)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def fundamental(time, volts, start, stop, frequency=F_RF):
    """Amplitude of the frequency component of volts over whole cycles between start and stop."""
    cycles = math.floor((stop - start) * frequency + 1e-6)
    if cycles < 4:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s holds fewer than four cycles")
    if start < time[0] or start + cycles / frequency > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the run holds no samples from {start:.4g} to {stop:.4g} s")
    grid = start + numpy.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * frequency)
    samples = numpy.interp(grid, time, volts)
    phasor = 2 * numpy.mean(samples * numpy.exp(-2j * math.pi * frequency * grid))
    return float(abs(phasor))


def gain_db(output_amplitude, level_dbm):
    """Transducer gain: output amplitude against half the source EMF at that available power."""
    if output_amplitude <= 0:
        raise MeasurementError("the output holds no fundamental")
    return 20 * math.log10(output_amplitude / (EMF_0DBM * 10 ** (level_dbm / 20) / 2))


def trip_level(time, volts, threshold, knots):
    """Ramp level at the first rising crossing of threshold after the ramp starts."""
    start = knots[1][0]
    high = volts > threshold
    if numpy.any(high[time <= start]):
        raise MeasurementError("the comparator is set before the ramp starts")
    rising = numpy.flatnonzero(~high[:-1] & high[1:] & (time[1:] > start))
    if not rising.size:
        raise MeasurementError("the comparator never trips on the ramp")
    index = rising[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    when = time[index] + share * (time[index + 1] - time[index])
    return float(level_at(knots, when))


def soa_warnings(log):
    return len(re.findall(r"has exceeded \w+_max", log))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def ngspice(folder, label, deck):
    path = folder / f"{label}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode} in {label}; see {folder / label}.log")
    if stopped(log) or (
            re.search(r"simulation interrupted", log, re.I) and not re.search(r"condition met: stop", log)):
        raise MeasurementError(f"the {label} run stopped; see {folder / label}.log")
    return log


def deck(label, mode, knots, analysis, columns, vdd, header, netlist):
    sel = [vdd * bit for bit in MODE_PINS[mode]]
    return DECK.format(label=label, header=header, netlist=netlist, root=Path.cwd(), sel0=sel[0], sel1=sel[1],
                       sel2=sel[2], level=pwl(knots), emf0=EMF_0DBM, f_rf=F_RF, top=ANALOG_TOP,
                       analysis=analysis, table=f"{label}.dat", columns=" ".join(columns))


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        header, netlist = deck_inputs()

        cells = devices.subcircuits(Path(netlist).read_text() + Path("spice/sniffhold_analog.spice").read_text())
        lv = devices.flatten(cells, ANALOG_TOP, "xdut", TOP_NETS, devices.LV_MOS)
        hbt = devices.flatten(cells, ANALOG_TOP, "xdut", TOP_NETS, devices.HBT)
        nodes = devices.probes(lv + hbt)
        figures = {}

        # mode 2 small-signal gain and T3
        knots = ramp_knots(RAMP_START["mode2"])
        log = ngspice(folder, "mode2_gain", deck("mode2_gain", 2, knots, GAIN_ANALYSIS.format(f_rf=F_RF),
                                                 ["v(rfout)"], vdd, header, netlist))
        found = re.search(r"gain_ac_db\s*=\s*(\S+)", log)
        if not found:
            raise MeasurementError("the mode-2 AC run printed no gain")
        figures["gain_m2_db"] = float(found[1])

        for mode, label in ((2, "mode2_trip"), (1, "mode1_trip")):
            knots = ramp_knots(RAMP_START[f"mode{mode}"])
            analysis = TRIP_ANALYSIS.format(v_stop=0.8 * vdd, t_end=f"{knots[-1][0]:.6g}")
            ngspice(folder, label, deck(label, mode, knots, analysis, ["v(flash2)"], vdd, header, netlist))
            table = read_table(folder / f"{label}.dat", ["v(flash2)"])
            figures["t3_dbm" if mode == 2 else "exit_dbm"] = trip_level(table["time"], table["v(flash2)"],
                                                                        vdd / 2, knots)
        figures["exit_margin_db"] = figures["t3_dbm"] - figures["exit_dbm"]

        # mode 1 at -14 and -8 dBm
        knots = hold_knots()
        columns = ["v(rfout)", *(f"v({node})" for node in nodes)]
        log = ngspice(folder, "mode1_strong", deck("mode1_strong", 1, knots,
                                                   HOLD_ANALYSIS.format(t_end=f"{STRONG_END:.6g}"),
                                                   columns, vdd, header, netlist))
        table = read_table(folder / "mode1_strong.dat", columns)
        ran_to(table["time"], STRONG_END, "mode1_strong")
        for level, start, end in STRONG:
            amplitude = fundamental(table["time"], table["v(rfout)"], start + SETTLE, end)
            figures[f"gain_m1_{-int(level)}_db"] = gain_db(amplitude, level)
        figures["gain_drop_db"] = figures["gain_m2_db"] - max(figures["gain_m1_14_db"], figures["gain_m1_8_db"])

        level, start, end = STRONG[-1]
        window = (table["time"] >= start) & (table["time"] <= end)
        figures["lv_max_v"], lv_worst = devices.worst_pair(table, lv, window)
        figures["vce_max_v"], hbt_worst = devices.worst_vce(table, hbt, window)
        figures["soa_warnings"] = soa_warnings(log)
    except MeasurementError as error:
        print(f"strong: {error}", file=sys.stderr)
        return 1

    print(f"worst sg13_lv device {lv_worst}, worst npn13G2 {hbt_worst}, at {level:g} dBm in mode 1")
    print(f"trip ramps at {RAMP_RATE:g} dB/us from {RAMP_START['mode2']:g} (mode 2) and "
          f"{RAMP_START['mode1']:g} dBm (mode 1)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
