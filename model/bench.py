# ---------------------------------------------------------------------------
# bench.py  model bench: block runs, transistor ramp, envelope model
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy

from sniffhold.waves import MeasurementError, SUPPLIES, deck_inputs, read_table, run_folder, setting

from . import blocks
from .envelope import COMPARATORS, EMF_0DBM, Controller, Loop, first_step, simulate

RTL = Path("rtl/gain_controller.sv")
CONTROLLER_VVP = Path("build/rtl/gain_controller_gates.vvp")
PARAMETERS = "model_parameters.json"

# ---------------------------------------------------------------------------
# Transistor ramp
# ---------------------------------------------------------------------------
# Clock and RF as in the agc bench, with reset released early: the ramp's
# 5 ps step costs as much with no RF as with it, so the RF starts while the
# controller is still blanking, holds its first level while the detector
# settles (its start lifts rep for some 40 ns), and ramps so that comparator
# 1 trips several cycles after blanking has ended. The bench checks that
# order on both runs, so that the step is set by the level and not by the
# end of blanking.
CLOCK_PERIOD = 25e-9
CLOCK_FIRST_EDGE = 5.1e-9       # 5 ns delay and half the 100 ps rise, then the input buffer
RESET_RELEASE = 10.1e-9
RF_ON = 40e-9
RAMP_START = 120e-9
RAMP_RATE = 10.0                # dB/us
BELOW_T1 = 2.0                  # dB, start of the ramp under the model's static T1
BEYOND_T1 = 4.0                 # dB, end of the run over it if no step comes first
MODEL_STEP = 0.1e-9

# the comparator that moves the loop out of each mode, and whether it is the exit trip
TRIPS = {4: (0, False), 3: (1, False), 2: (2, False), 1: (2, True)}

RAMP = """\
* model transistor ramp
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"
.include "{root}/spice/sniffhold_cosim.spice"
.include "{controller}"

""" + SUPPLIES + """
vclk   clks   0  pulse(0 {{vdd}} 5n 100p 100p 12.4n 25n)
rclk   clks   clk    100
vrst   rsts   0  pwl(0 0 {reset_at} 0 {reset_done} {{vdd}})
rrst   rsts   rst_n  100
rpd    pd     0      100

* RF from rf_on, its first level held to ramp_start, then linear in dBm
vlevel level  0  pwl(0 {p_start} {ramp_start} {p_start} {t_end} {p_end})
vgate  gate   0  pwl(0 0 {rf_on} 0 {rf_edge} 1)
brf    emf    0  v = v(gate) * {emf0} * pow(10, v(level) / 20) * sin(6.283185307 * {f_rf} * time)
rsrc   emf    rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref clk rst_n pd mode0 mode1  sniffhold_cosim
xnext0 next0 mode0 vdd 0  sg13g2_buf_1
xnext1 next1 mode1 vdd 0  sg13g2_buf_1

* the first step from mode 4 pulls mode0 low and ends the run
bwatch watch  0  v = u(time - {rf_on}) * u({{vdd}} / 2 - v(mode0))

.option reltol=1e-3
.save v(mode0) v(mode1) v(xdut.flash0) v(xdut.xana.vdet) v(xdut.xana.vrep) v(watch)

.control
set num_threads=1
* ngspice cuts trtol to 1 with an XSPICE device, which doubles the RF time points
set xtrtol=7
* The step is capped at 5 ps, as in the block runs, because gear's own step
* choice (about 12 ps) raised the swing at c1 by about 1 dB over the AC gain.
stop when v(watch) > 0.5
tran 5p {t_end} 0 5p
rusage all
* a controller edge can cut the step to 1e-17 s, finer than ten printed digits
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(mode0) v(mode1) v(xdut.flash0) v(xdut.xana.vdet) v(xdut.xana.vrep)
.endc
.end
"""


def ramp_level(when, p_start, rf_on=RF_ON, ramp_start=RAMP_START, rate=RAMP_RATE):
    """Available input power of the ramp at a time in dBm; -inf before the RF starts."""
    when = numpy.asarray(when, dtype=float)
    level = p_start + rate * 1e6 * numpy.clip(when - ramp_start, 0.0, None)
    return numpy.where(when < rf_on, -math.inf, level)


def ramp_end():
    return RAMP_START + (BELOW_T1 + BEYOND_T1) / (RAMP_RATE * 1e6)


def cosim_netlist(folder, root):
    """The controller's d_cosim netlist with the project root in its sim_args."""
    if not (root / CONTROLLER_VVP).is_file():
        raise MeasurementError(f"{CONTROLLER_VVP} is missing; run make rtl")
    text = (root / "spice/gain_controller_cosim.spice").read_text()
    if "$ROOT/" + CONTROLLER_VVP.as_posix() not in text:
        raise MeasurementError("the cosim netlist does not load the controller from $ROOT")
    path = folder / "gain_controller_cosim.spice"
    path.write_text(text.replace("$ROOT", str(root)))
    return path


def transistor_step(folder, header, netlist, root, vdd, p_start):
    """(time, level) of the whole macro's first mode step on the ramp, comparator 1's first rise and the CPU time."""
    t_end = ramp_end()
    deck = RAMP.format(header=header, netlist=netlist, root=root, controller=cosim_netlist(folder, root),
                       p_start=f"{p_start:.4f}", p_end=f"{p_start + BELOW_T1 + BEYOND_T1:.4f}",
                       ramp_start=f"{RAMP_START:.6g}", rf_on=f"{RF_ON:.6g}", rf_edge=f"{RF_ON + 2e-9:.6g}",
                       reset_at=f"{RESET_RELEASE - 0.1e-9:.6g}", reset_done=f"{RESET_RELEASE + 0.1e-9:.6g}",
                       t_end=f"{t_end:.6g}", emf0=EMF_0DBM, f_rf=blocks.F_RF)
    log = blocks.ngspice(folder, "ramp", deck)
    table = read_table(folder / "ramp.dat", ["v(mode0)", "v(mode1)", "v(xdut.flash0)"])
    step = step_from_table(table["time"], table["v(mode0)"], table["v(mode1)"], vdd, p_start)
    return step, first_rise(table["time"], table["v(xdut.flash0)"], vdd / 2, RF_ON), run_cost(log)


def first_rise(time, volts, threshold, start):
    """Time at which volts first rises through threshold after start, interpolated."""
    time, volts = numpy.asarray(time, dtype=float), numpy.asarray(volts, dtype=float)
    up = numpy.flatnonzero((time[1:] > start) & (volts[1:] >= threshold) & (volts[:-1] < threshold))
    if not up.size:
        raise MeasurementError(f"comparator 1 never trips after {start * 1e9:.1f} ns")
    index = up[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def blanking_end(rules, reset_release=RESET_RELEASE):
    """The rising clock edge at which the controller's blanking count runs out after reset."""
    controller = Controller(rules["blank_cycles"], rules["hold_cycles"])
    period, rise = rules["period_s"], rules["first_edge_s"]
    fall = rise + period / 2
    for _ in range(4 * (rules["blank_cycles"] + 4)):
        if fall < rise:
            controller.falling_edge(False, fall >= reset_release)
            fall += period
            continue
        if rise >= reset_release:
            controller.rising_edge((False,) * COMPARATORS)
            if controller.reset_sync and controller.blank == 0:
                return rise
        rise += period
    raise MeasurementError("the controller never leaves blanking")


def after_blanking(label, rise, end):
    """Comparator 1 must trip after blanking has ended, so that the level sets the step."""
    if not rise > end:
        raise MeasurementError(f"comparator 1 trips at {rise * 1e9:.1f} ns in the {label} run, before blanking "
                               f"ends at {end * 1e9:.1f} ns, so the first step would follow blanking")
    return rise


def step_from_table(time, mode0, mode1, vdd, p_start):
    """Ramp level where MODE leaves 3 (mode 4) for 2 (mode 3), after the RF has started."""
    quiet = time < RF_ON
    if not numpy.any(quiet) or not numpy.all((mode0[quiet & (time > RF_ON - 10e-9)] > vdd / 2) &
                                             (mode1[quiet & (time > RF_ON - 10e-9)] > vdd / 2)):
        raise MeasurementError("the macro is not in mode 4 when the RF starts")
    low = numpy.flatnonzero((time[1:] > RF_ON) & (mode0[1:] < vdd / 2) & (mode0[:-1] >= vdd / 2))
    if not low.size:
        raise MeasurementError(f"the macro never leaves mode 4 on the ramp, which ends at {time[-1]:.4g} s")
    index = low[0]
    share = (vdd / 2 - mode0[index]) / (mode0[index + 1] - mode0[index])
    when = time[index] + share * (time[index + 1] - time[index])
    if not mode1[index + 1] > vdd / 2:
        raise MeasurementError("the first step leaves mode 4 for a mode other than 3")
    return when, float(ramp_level(when, p_start))


def run_cost(log):
    seconds = re.search(r"(?m)^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    return float(seconds[1]) if seconds else math.nan


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def controller_rules(path=RTL):
    """Blanking and hold lengths as the controller's RTL sets them."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text()
    blank = re.search(r"BLANK_CYCLES\s*=\s*\d+'d(\d+)", text)
    hold = re.search(r"HOLD_LAST\s*=\s*\d+'d(\d+)", text)
    if not blank or not hold:
        raise MeasurementError(f"{path} sets no BLANK_CYCLES or HOLD_LAST")
    return {"period_s": CLOCK_PERIOD, "first_edge_s": CLOCK_FIRST_EDGE, "blank_cycles": int(blank[1]),
            "hold_cycles": int(hold[1]) + 1}


def model_step(loop, p_start):
    """(time, level) of the model's first step on the transistor ramp, and comparator 1's first rise."""
    time = numpy.arange(0.0, ramp_end(), MODEL_STEP)
    modes, _, flash = simulate(loop, time, ramp_level(time, p_start), RESET_RELEASE)
    when, before, after = first_step(time, modes, RF_ON)
    if (before, after) != (4, 3):
        raise MeasurementError(f"the model's first step goes from mode {before} to {after}")
    return (when, float(ramp_level(when, p_start))), first_rise(time, flash[:, 0].astype(float), 0.5, RF_ON)


def main():
    try:
        folder = run_folder()
        root = Path.cwd()
        vdd = setting("SIGNOFF_VDD")
        header, netlist = deck_inputs()

        # block runs
        parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                      "modes": blocks.small_signal(folder, header, netlist, root, vdd),
                      "detector": blocks.detector_run(folder, header, netlist, vdd),
                      "controller": controller_rules(root / RTL)}
        parameters["comparators"], parameters["exit"] = blocks.comparator_runs(folder, header, netlist, vdd)

        # c1's swing near each mode's trip, at the level that the AC gain gives
        for record in parameters["modes"].values():
            record["c1_peak_db"] = record["c1_gain_db"]
        provisional = Loop(parameters)
        for mode, (index, exit) in TRIPS.items():
            level, _ = provisional.static_threshold(index, mode, exit)
            parameters["modes"][str(mode)]["c1_peak_db"] = blocks.large_signal(folder, header, netlist, root, vdd,
                                                                               mode, level)
        (folder / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
        loop = Loop(parameters)

        # static thresholds, each in the mode that the loop holds below it
        statics = {}
        for mode, (index, exit) in TRIPS.items():
            statics["exit" if exit else f"t{index + 1}"] = loop.static_threshold(index, mode, exit)
        t1_dbm, c1_t1 = statics["t1"]

        # both ramps
        p_start = round(t1_dbm - BELOW_T1, 1)
        end = blanking_end(parameters["controller"])
        (model_when, model_dbm), model_rise = model_step(loop, p_start)
        after_blanking("model", model_rise, end)
        (tran_when, tran_dbm), tran_rise, seconds = transistor_step(folder, header, netlist, root, vdd, p_start)
        after_blanking("transistor", tran_rise, end)
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for mode in (4, 3, 2, 1):
        record = loop.modes[mode]
        print(f"s21_m{mode}_db = {record['s21_db']:.3f}")
        print(f"nf_m{mode}_db = {record['nf_db']:.3f}")
        print(f"c1_gain_m{mode}_db = {record['c1_gain_db']:.3f}")
        print(f"c1_peak_m{mode}_db = {record['c1_peak_db']:.3f}")
    print(f"attack_ns = {loop.attack * 1e9:.2f}")
    print(f"release_ns = {loop.release * 1e9:.2f}")
    for index, trip in enumerate([*loop.trips, loop.exit]):
        name = f"cmp{index + 1}" if index < 3 else "exit"
        print(f"{name}_rise_mv = {trip['rise_v'] * 1e3:.2f}")
        print(f"{name}_fall_mv = {trip['fall_v'] * 1e3:.2f}")
        print(f"{name}_delay_ns = {trip['delay_s'] * 1e9:.2f}")
    for name, (level, amplitude) in statics.items():
        print(f"{name}_static_dbm = {level:.3f}")
    print(f"c1_t1_mv = {c1_t1 * 1e3:.2f}")
    print(f"vdet_t1_mv = {(loop.trips[0]['rise_v'] - loop.output[0]) * 1e3:.2f}")
    print(f"ramp_start_dbm = {p_start:.1f}")
    print(f"ramp_db_per_us = {RAMP_RATE:g}")
    print(f"blanking_end_ns = {end * 1e9:.2f}")
    print(f"cmp1_first_rise_ns_tran = {tran_rise * 1e9:.2f}")
    print(f"cmp1_first_rise_ns_model = {model_rise * 1e9:.2f}")
    print(f"first_step_ns_tran = {tran_when * 1e9:.2f}")
    print(f"first_step_ns_model = {model_when * 1e9:.2f}")
    print(f"first_step_dbm_tran = {tran_dbm:.3f}")
    print(f"first_step_dbm_model = {model_dbm:.3f}")
    print(f"first_step_err_db = {abs(model_dbm - tran_dbm):.3f}")
    print(f"ramp_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
