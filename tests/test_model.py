# ---------------------------------------------------------------------------
# test_model.py  envelope model, its block measurements and bench
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from helpers import ROOT, run_post
from model import bench, blocks, envelope, fading
from sniffhold.waves import MeasurementError, read_table

CASES = ROOT / "tests" / "cases" / "model"
PERIOD = 25e-9
FIRST_EDGE = 5.1e-9
STEP = 0.1e-9


def parameters(attack=10e-9, release=20e-9, delay=0.0):
    """A loop whose detector passes the c1 amplitude unchanged, trips at 0.1, 0.2 and 0.4 V."""
    amplitude = [0.0, 0.5, 1.0, 4.0]
    return {
        "modes": {str(mode): {"s21_db": 4.0 * mode, "nf_db": 2.0, "c1_gain_db": 0.5, "c1_peak_db": 0.0}
                  for mode in envelope.MODES},
        "detector": {"amplitude_v": amplitude, "output_v": list(amplitude), "attack_s": attack, "release_s": release},
        "comparators": [{"rise_v": rise, "fall_v": rise * 0.9, "delay_s": delay} for rise in (0.1, 0.2, 0.4)],
        "exit": {"rise_v": 0.03, "fall_v": 0.02, "delay_s": delay},
        "controller": {"period_s": PERIOD, "first_edge_s": FIRST_EDGE, "blank_cycles": 8, "hold_cycles": 64},
    }


def level_of(amplitude):
    """Input level in dBm that gives this c1 swing at 0 dB from the EMF to c1."""
    return 20 * math.log10(amplitude / envelope.EMF_0DBM)


def edges(start, count=1):
    """The next count rising clock edges at or after start."""
    first = FIRST_EDGE + math.ceil((start - FIRST_EDGE) / PERIOD - 1e-9) * PERIOD
    return [first + index * PERIOD for index in range(count)]


# ---------------------------------------------------------------------------
# Detector filter
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("attack, release", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_detector_step_gives_its_time_constants(attack, release):
    loop = envelope.Loop(parameters(attack=attack, release=release))
    time = numpy.arange(0, 400e-9, STEP)
    level = numpy.where((time >= 50e-9) & (time < 250e-9), level_of(0.08), -math.inf)
    _, det, _ = envelope.simulate(loop, time, level, reset_release=math.inf)
    assert numpy.interp(50e-9 + attack, time, det) == pytest.approx(0.08 * (1 - math.exp(-1)), rel=0.02)
    assert numpy.interp(250e-9 + release, time, det) == pytest.approx(0.08 * math.exp(-1), rel=0.02)
    assert det[time < 50e-9].max() == 0


def test_detector_curve_sets_the_settled_level():
    record = parameters()
    record["detector"]["output_v"] = [0.0, 0.25, 0.5, 2.0]
    loop = envelope.Loop(record)
    time = numpy.arange(0, 300e-9, STEP)
    _, det, _ = envelope.simulate(loop, time, numpy.full(time.size, level_of(0.8)), reset_release=math.inf)
    assert det[-1] == pytest.approx(0.4, rel=1e-3)


# ---------------------------------------------------------------------------
# Thresholds and latency
# ---------------------------------------------------------------------------
def ramp_trace(rate_db_per_us=10.0, start_dbm=None, stop=1.5e-6):
    time = numpy.arange(0, stop, STEP)
    start_dbm = level_of(0.1) - 3 if start_dbm is None else start_dbm
    level = start_dbm + rate_db_per_us * 1e6 * numpy.clip(time - 400e-9, 0, None)
    return time, level, start_dbm


@pytest.mark.parametrize("delay", [0.0, 40e-9])
def test_ramp_steps_three_edges_after_the_trip(delay):
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12, delay=delay))
    time, level, start = ramp_trace()
    modes, _, flash = envelope.simulate(loop, time, level, reset_release=110e-9)
    crossing = 400e-9 + 3 / 10 * 1e-6 + delay
    when, before, after = envelope.first_step(time, modes, 350e-9)
    assert (before, after) == (4, 3)
    assert when == pytest.approx(edges(crossing, 3)[2], abs=2 * STEP)
    assert time[numpy.argmax(flash[:, 0])] == pytest.approx(crossing, abs=2 * STEP)


def test_static_threshold_is_referred_through_the_mode_gain():
    record = parameters()
    record["modes"]["1"]["c1_peak_db"] = -12.0
    loop = envelope.Loop(record)
    level, amplitude = loop.static_threshold(0, 4)
    assert amplitude == pytest.approx(0.1)
    assert level == pytest.approx(level_of(0.1))
    exit_level, _ = loop.static_threshold(2, 1, exit=True)
    assert exit_level == pytest.approx(level_of(0.03) + 12.0)


def test_blanking_holds_the_mode_after_reset():
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12))
    time = numpy.arange(0, 600e-9, STEP)
    modes, _, _ = envelope.simulate(loop, time, numpy.full(time.size, level_of(0.5)), reset_release=110e-9)
    # reset synchroniser on two falling edges, then eight blanking cycles
    released = FIRST_EDGE + PERIOD / 2 + 5 * PERIOD
    first_free = edges(released + 1e-12, 9)[8]
    when, before, after = envelope.first_step(time, modes)
    assert (before, after) == (4, 1)
    assert when == pytest.approx(first_free, abs=2 * STEP)


# ---------------------------------------------------------------------------
# Hold interval
# ---------------------------------------------------------------------------
def test_hold_climbs_one_mode_per_64_cycles():
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12))
    time = numpy.arange(0, 6e-6, STEP)
    level = numpy.where(time < 1e-6, level_of(0.5), -math.inf)
    modes, _, flash = envelope.simulate(loop, time, level, reset_release=110e-9)
    assert modes[numpy.searchsorted(time, 0.99e-6)] == 1
    fall = time[numpy.flatnonzero(flash[:, 2])[-1] + 1]
    # two edges to synchronise, then 64 cycles of demand
    climb = edges(fall, 2 + 64)
    assert modes[numpy.searchsorted(time, climb[-1] - 1e-9)] == 1
    assert modes[numpy.searchsorted(time, climb[-1] + 1e-9)] == 2
    changes = time[numpy.flatnonzero(modes[1:] != modes[:-1]) + 1]
    rises = changes[changes > 1e-6]
    assert numpy.diff(rises) == pytest.approx([64 * PERIOD] * 2, abs=2 * STEP)
    assert list(modes[numpy.searchsorted(time, rises + 1e-9)]) == [2, 3, 4]


def test_short_gap_keeps_the_mode():
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12))
    time = numpy.arange(0, 4e-6, STEP)
    gap = (time > 1e-6) & (time < 1e-6 + 60 * PERIOD)
    modes, _, _ = envelope.simulate(loop, time, numpy.where(gap, -math.inf, level_of(0.5)), reset_release=110e-9)
    assert set(modes[time > 0.6e-6]) == {1}


def test_mode_one_takes_the_exit_trip():
    # c1 is 12 dB lower in mode 1, so 0.5 V in mode 4 is 0.126 V in mode 1,
    # above the 0.03 V exit trip and below the 0.4 V of comparator 3
    record = parameters(attack=1e-12, release=1e-12)
    record["modes"]["1"]["c1_peak_db"] = -12.0
    loop = envelope.Loop(record)
    time = numpy.arange(0, 5e-6, STEP)
    modes, _, _ = envelope.simulate(loop, time, numpy.full(time.size, level_of(0.5)), reset_release=110e-9)
    assert set(modes[time > 1e-6]) == {1}


def test_power_down_holds_the_mode_and_blanks_after():
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12))
    time = numpy.arange(0, 3e-6, STEP)
    pd = (time > 1e-6) & (time < 1.5e-6)
    level = numpy.where(time < 1e-6, level_of(0.5), -math.inf)
    modes, _, flash = envelope.simulate(loop, time, level, reset_release=110e-9, pd=pd)
    assert not flash[pd].any()
    assert set(modes[(time > 0.9e-6) & (time < 1.5e-6 + 66 * PERIOD)]) == {1}


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def broken(change):
    record = parameters()
    change(record)
    return record


@pytest.mark.parametrize("record", [
    {},
    "text",
    broken(lambda record: record["modes"].pop("3")),
    broken(lambda record: record["modes"]["2"].update(c1_gain_db=math.nan)),
    broken(lambda record: record["modes"]["1"].pop("c1_peak_db")),
    broken(lambda record: record["modes"]["4"].update(s21_db="22")),
    broken(lambda record: record["detector"].update(attack_s=0.0)),
    broken(lambda record: record["detector"].update(output_v=[0.0, 0.5, 0.4, 4.0])),
    broken(lambda record: record["detector"].update(amplitude_v=[0.1, 0.5, 1.0, 4.0])),
    broken(lambda record: record["detector"].update(output_v=[0.0, 0.5])),
    broken(lambda record: record["comparators"].pop()),
    broken(lambda record: record["comparators"].reverse()),
    broken(lambda record: record["comparators"][1].update(fall_v=0.3)),
    broken(lambda record: record.pop("exit")),
    broken(lambda record: record["controller"].pop("hold_cycles")),
])
def test_missing_or_garbled_parameters_fail(record):
    with pytest.raises(MeasurementError):
        envelope.Loop(record)


def test_trip_outside_the_detector_curve_fails():
    record = parameters()
    record["comparators"][2].update(rise_v=5.0, fall_v=4.5)
    with pytest.raises(MeasurementError):
        envelope.Loop(record).static_threshold(2, 2)


def test_model_without_any_step_fails():
    loop = envelope.Loop(parameters())
    time = numpy.arange(0, 1e-6, STEP)
    modes, _, _ = envelope.simulate(loop, time, numpy.full(time.size, -math.inf), reset_release=110e-9)
    with pytest.raises(MeasurementError):
        envelope.first_step(time, modes)


# ---------------------------------------------------------------------------
# Block measurements
# ---------------------------------------------------------------------------
def detector_wave(tau_up, tau_down, ripple=0.004):
    time = numpy.arange(0, 610e-9, 1 / (blocks.F_RF * 23))
    low, high = 0.05, 0.13
    volts = numpy.full(time.size, low)
    rising = (time >= 200e-9) & (time < 400e-9)
    volts[rising] = high - (high - low) * numpy.exp(-(time[rising] - 200e-9) / tau_up)
    falling = time >= 400e-9
    top = high - (high - low) * math.exp(-200e-9 / tau_up)
    volts[falling] = low + (top - low) * numpy.exp(-(time[falling] - 400e-9) / tau_down)
    return time, volts + ripple * numpy.sin(2 * math.pi * blocks.F_RF * time)


@pytest.mark.parametrize("tau_up, tau_down", [(11e-9, 25e-9), (25e-9, 11e-9)])
def test_time_constant_of_a_known_step(tau_up, tau_down):
    time, volts = detector_wave(tau_up, tau_down)
    assert blocks.time_constant(time, volts, 200e-9, 200e-9) == pytest.approx(tau_up, rel=0.03)
    assert blocks.time_constant(time, volts, 400e-9, 200e-9) == pytest.approx(tau_down, rel=0.03)


def test_time_constant_without_a_step_fails():
    time = numpy.arange(0, 600e-9, 1e-11)
    with pytest.raises(MeasurementError):
        blocks.time_constant(time, numpy.full(time.size, 0.05), 200e-9, 200e-9)
    with pytest.raises(MeasurementError):
        blocks.time_constant(time, numpy.full(time.size, 0.05), 550e-9, 200e-9)


def test_window_mean_removes_the_ripple():
    time = numpy.arange(0, 100e-9, 1 / (blocks.F_RF * 31))
    volts = 0.07 + 0.01 * numpy.sin(2 * math.pi * blocks.F_RF * time + 0.4)
    assert blocks.window_mean(time, volts, 90e-9) == pytest.approx(0.07, abs=2e-4)


def ramp_outputs(trips, rate, vdd=1.2, delay=20e-9):
    """Flash outputs of ideal comparators on the bench's ramp, each lagging by delay."""
    knots, switch = blocks.ramp_schedule(rate)
    time = numpy.arange(0, knots[-1][0], 0.2e-9)
    drive = numpy.interp(time, *zip(*knots))
    seen = numpy.interp(time - delay, time, drive)
    outputs = []
    for index, (rise, fall) in enumerate(trips):
        state, out = False, numpy.zeros(time.size)
        for sample, value in enumerate(seen):
            exit = index == 2 and time[sample] > switch
            up, down = ((0.02, 0.01) if exit else (rise, fall))
            state = value > up or (state and value >= down)
            out[sample] = vdd * state
        outputs.append(out)
    return time, drive, outputs, switch


def test_comparator_trips_extrapolate_to_zero_rate():
    trips = [(0.08, 0.07), (0.15, 0.14), (0.28, 0.27)]
    found = []
    for rate in blocks.RAMP_RATES:
        time, drive, outputs, switch = ramp_outputs(trips, rate)
        found.append(blocks.flash_trips(time, drive, outputs, 1.2, switch))
    comparators, exit = blocks.comparator_parameters(blocks.RAMP_RATES, found)
    for (rise, fall), record in zip(trips, comparators):
        assert record["rise_v"] == pytest.approx(rise, abs=2e-4)
        assert record["fall_v"] == pytest.approx(fall, abs=2e-4)
        assert record["delay_s"] == pytest.approx(20e-9, rel=0.03)
    assert (exit["rise_v"], exit["fall_v"]) == pytest.approx((0.02, 0.01), abs=2e-4)


def test_comparator_rates_in_the_wrong_order_fail():
    with pytest.raises(MeasurementError):
        blocks.comparator_parameters((1e6, 0.25e6), [{}, {}])


def test_comparator_that_never_trips_fails():
    time, drive, outputs, switch = ramp_outputs([(0.08, 0.07), (0.15, 0.14), (0.28, 0.27)], 1e6)
    outputs[1] = numpy.zeros(time.size)
    with pytest.raises(MeasurementError):
        blocks.flash_trips(time, drive, outputs, 1.2, switch)


def test_comparator_that_falls_only_at_the_bottom_fails():
    time, drive, outputs, switch = ramp_outputs([(0.08, 0.07), (0.15, 0.14), (0.28, 0.27)], 1e6, delay=200e-9)
    with pytest.raises(MeasurementError):
        blocks.flash_trips(time, drive, outputs, 1.2, switch)


def test_detector_parameters_of_a_known_curve():
    knots, end, attack, release, windows = blocks.detector_schedule()
    time = numpy.arange(0, end + 2e-9, 1 / (blocks.F_RF * 20))
    amplitude = numpy.interp(time, *zip(*knots))
    curve = 0.8 * amplitude ** 1.5
    # a first-order detector with an 8 ns time constant
    volts, value = numpy.zeros(time.size), 0.0
    step = time[1] - time[0]
    for index, target in enumerate(curve):
        value += (target - value) * (1 - math.exp(-step / 8e-9))
        volts[index] = value
    found = blocks.detector_parameters(time, volts, attack, release, windows)
    assert found["amplitude_v"] == [0.0, *blocks.STAIRCASE]
    assert found["output_v"] == pytest.approx([0.8 * level ** 1.5 for level in found["amplitude_v"]], abs=3e-4)
    assert found["attack_s"] == pytest.approx(8e-9, rel=0.03)
    assert found["release_s"] == pytest.approx(8e-9, rel=0.03)


def test_half_swing_counts_the_harmonic():
    time = numpy.arange(0, 20e-9, 1 / (blocks.F_RF * 97))
    fundamental = 0.1 * numpy.sin(2 * math.pi * blocks.F_RF * time)
    assert blocks.half_swing(time, 1.5 + fundamental, 5e-9) == pytest.approx(0.1, rel=2e-3)
    # sin x + 0.2 sin 2x peaks at 1.0687 near x = 1.2465
    second = 0.02 * numpy.sin(4 * math.pi * blocks.F_RF * time)
    assert blocks.half_swing(time, 1.5 + fundamental + second, 5e-9) == pytest.approx(0.10687, abs=1e-3)
    with pytest.raises(MeasurementError):
        blocks.half_swing(time, fundamental, 19.5e-9)
    with pytest.raises(MeasurementError):
        blocks.half_swing(time[::8], fundamental[::8], 5e-9)


def test_printed_value_must_be_there_once():
    assert blocks.printed("s21_db = 1.5e+01\n", "s21_db", "run") == 15.0
    for log in ("", "s21_db = nan\n", "s21_db = 1\ns21_db = 2\n", "s21_db = abc\n"):
        with pytest.raises(MeasurementError):
            blocks.printed(log, "s21_db", "run")


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "garbled.dat", ["v(vdet)", "v(vrep)"])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def test_controller_rules_follow_the_rtl():
    rules = bench.controller_rules(ROOT / "rtl" / "gain_controller.sv")
    assert (rules["blank_cycles"], rules["hold_cycles"]) == (8, 64)
    with pytest.raises(MeasurementError):
        bench.controller_rules(CASES / "no_rules.sv")
    with pytest.raises(MeasurementError):
        bench.controller_rules(CASES / "missing.sv")


def test_ramp_level_of_the_transistor_run():
    assert bench.ramp_level(bench.RF_ON - 1e-9, -30.0) == -math.inf
    assert bench.ramp_level(bench.RAMP_START, -30.0) == pytest.approx(-30.0)
    assert bench.ramp_level(bench.RAMP_START + 0.2e-6, -30.0) == pytest.approx(-28.0)


def mode_pins(step_at, vdd=1.2, stop=1.0e-6, mode1_low=False):
    time = numpy.arange(0, stop, 0.1e-9)
    mode0 = numpy.where(time < step_at, vdd, 0.0)
    mode1 = numpy.where((time >= step_at) & mode1_low, 0.0, vdd)
    return time, mode0, mode1


def test_step_from_table_on_a_known_step():
    when = bench.RAMP_START + 0.3e-6
    time, mode0, mode1 = mode_pins(when)
    found, level = bench.step_from_table(time, mode0, mode1, 1.2, -31.0)
    assert found == pytest.approx(when, abs=0.1e-9)
    assert level == pytest.approx(-28.0, abs=0.01)


def test_step_to_the_wrong_mode_or_no_step_fails():
    with pytest.raises(MeasurementError):
        bench.step_from_table(*mode_pins(bench.RAMP_START + 0.3e-6, mode1_low=True), 1.2, -31.0)
    with pytest.raises(MeasurementError):
        bench.step_from_table(*mode_pins(2e-6), 1.2, -31.0)
    with pytest.raises(MeasurementError):
        bench.step_from_table(*mode_pins(bench.RF_ON - 20e-9), 1.2, -31.0)


def test_model_step_matches_the_latency():
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12))
    t1 = level_of(0.1)
    (when, level), rise = bench.model_step(loop, t1 - 3)
    crossing = bench.RAMP_START + 3 / (bench.RAMP_RATE * 1e6)
    assert rise == pytest.approx(crossing, abs=2 * STEP)
    assert when == pytest.approx(edges(crossing, 3)[2], abs=2 * STEP)
    assert level == pytest.approx(t1 + (when - crossing) * bench.RAMP_RATE * 1e6, abs=0.01)


def test_blanking_ends_on_the_eighth_edge_after_reset():
    rules = bench.controller_rules(ROOT / "rtl" / "gain_controller.sv")
    # reset at 10.1 ns: falling edges at 17.6 and 42.6 ns synchronise it, and
    # the rising edges from 55.1 ns count the eight cycles
    assert bench.blanking_end(rules, 10.1e-9) == pytest.approx(55.1e-9 + 7 * PERIOD, abs=1e-12)
    assert bench.blanking_end(rules, 110.1e-9) == pytest.approx(155.1e-9 + 7 * PERIOD, abs=1e-12)


def test_a_trip_before_blanking_ends_fails():
    assert bench.after_blanking("model", 300e-9, 230.1e-9) == 300e-9
    with pytest.raises(MeasurementError):
        bench.after_blanking("transistor", 200e-9, 230.1e-9)


def test_first_rise_finds_the_edge_and_fails_without_one():
    time = numpy.linspace(0, 100e-9, 1001)
    volts = numpy.where(time >= 60e-9, 1.2, 0.0)
    assert bench.first_rise(time, volts, 0.6, 10e-9) == pytest.approx(60e-9, abs=0.1e-9)
    with pytest.raises(MeasurementError):
        bench.first_rise(time, volts, 0.6, 70e-9)


def test_bench_without_its_run_folder_fails(tmp_path):
    code, figures, _ = run_post("model.bench", tmp_path / "absent", ROOT)
    assert code != 0 and "first_step_err_db" not in figures


def test_bench_without_a_header_fails(tmp_path):
    code, figures, _ = run_post("model.bench", tmp_path, ROOT, {"SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                                                                "SIGNOFF_NETLIST": ""})
    assert code != 0 and not figures


# ---------------------------------------------------------------------------
# Cycle stepping
# ---------------------------------------------------------------------------
def burst_level(time):
    """A burst that rises 40 dB/us past all three trips, holds, and ends after 4 us."""
    time = numpy.asarray(time)
    rising = level_of(0.05) + 40 * 1e6 * numpy.clip(time - 1e-6, 0, None)
    level = numpy.minimum(rising, level_of(0.6))
    return numpy.where((time >= 1e-6) & (time < 4e-6), level, -math.inf)


def test_cycle_stepping_follows_the_fine_model():
    loop = envelope.Loop(parameters(attack=10e-9, release=10e-9, delay=20e-9))
    time = numpy.arange(0, 12e-6, STEP)
    modes, _, _ = envelope.simulate(loop, time, burst_level(time), reset_release=110e-9)
    fine = time[numpy.flatnonzero(modes[1:] != modes[:-1]) + 1]

    edge_times = FIRST_EDGE + numpy.arange(int(12e-6 / PERIOD)) * PERIOD
    stepped = envelope.CycleLoop(loop).run(burst_level(edge_times + PERIOD / 2))
    coarse = edge_times[numpy.flatnonzero(stepped[1:] != stepped[:-1]) + 1]
    assert list(stepped[numpy.searchsorted(edge_times, [0.9e-6, 3.9e-6, 11.9e-6])]) == [4, 1, 4]
    assert len(coarse) == len(fine) == 6
    assert coarse == pytest.approx(fine, abs=1.01 * PERIOD)


def test_cycle_stepping_skips_no_trip():
    # a slow fade that crosses comparator 1 in both directions while nothing else happens
    loop = envelope.Loop(parameters(attack=10e-9, release=10e-9))
    cycles = 400000
    time = numpy.arange(cycles) * PERIOD
    level = level_of(0.1) + 3 * numpy.sin(2 * math.pi * time / 5e-3)
    modes = envelope.CycleLoop(loop).run(level)
    expected, state = numpy.full(cycles, 4), False
    for index, value in enumerate(level):
        state = value > level_of(0.1) or (state and value >= level_of(0.09))
        expected[index] = 3 if state else 4
    assert numpy.count_nonzero(numpy.diff(modes)) == numpy.count_nonzero(numpy.diff(expected)) == 4
    assert numpy.mean(modes != expected) < 0.002


def test_short_power_down_pulse_restarts_blanking_and_hold():
    loop = envelope.Loop(parameters(attack=1e-12, release=1e-12))
    time = numpy.arange(0, 6e-6, STEP)
    level = numpy.where(time < 1e-6, level_of(0.5), -math.inf)
    clean, _, _ = envelope.simulate(loop, time, level, reset_release=110e-9)
    # 2 ns between a falling and the next rising edge, 40 cycles into the hold
    start = FIRST_EDGE + PERIOD / 2 + math.ceil((1.0e-6 + 40 * PERIOD) / PERIOD) * PERIOD + 3e-9
    pulse = (time >= start) & (time < start + 2e-9)
    pulsed, _, _ = envelope.simulate(loop, time, level, reset_release=110e-9, pd=pulse)
    first_clean = envelope.first_step(time, clean, 1e-6)[0]
    first_pulsed = envelope.first_step(time, pulsed, 1e-6)[0]
    assert set(pulsed[(time > 0.9e-6) & (time < first_clean + 1e-9)]) == {1}
    assert first_pulsed - first_clean == pytest.approx(48 * PERIOD, abs=3 * PERIOD)


# ---------------------------------------------------------------------------
# Fading records
# ---------------------------------------------------------------------------
def test_doppler_of_walking_and_vehicle_speeds():
    assert fading.doppler(3.0) == pytest.approx(14.45, abs=0.01)
    assert fading.doppler(100.0) == pytest.approx(481.8, abs=0.1)


def test_channel_is_rayleigh_of_unit_power():
    channel = fading.Channel(numpy.random.default_rng(5), 100.0, paths=64)
    power = 10 ** (channel.gain_db(numpy.arange(0, 20.0, 1e-3)) / 10)
    assert power.mean() == pytest.approx(1.0, abs=0.1)
    # a Rayleigh envelope lies 10 dB or more below its mean for 1 - exp(-0.1) of the time
    assert numpy.mean(power < 0.1) == pytest.approx(1 - math.exp(-0.1), abs=0.03)


def test_bursts_keep_their_lengths_and_gaps():
    edges = fading.bursts(numpy.random.default_rng(3), 0.2)
    lengths, gaps = edges[:-1, 1] - edges[:-1, 0], edges[1:, 0] - edges[:-1, 1]
    assert lengths.min() >= fading.BURST_US[0] * 1e-6 and lengths.max() <= fading.BURST_US[1] * 1e-6
    assert gaps.min() >= fading.GAP_US[0] * 1e-6 and gaps.max() <= fading.GAP_US[1] * 1e-6
    assert numpy.array_equal(edges, fading.bursts(numpy.random.default_rng(3), 0.2))


def test_p1db_levels_from_the_linearity_record(tmp_path):
    levels = fading.p1db_levels(CASES / "linearity.rst")
    assert levels == {4: -21.6, 3: -21.9, 2: -22.3, 1: 0.0}
    with pytest.raises(MeasurementError):
        fading.p1db_levels(CASES / "linearity.rst", corner="fast_hot")
    with pytest.raises(MeasurementError):
        fading.p1db_levels(tmp_path / "none.rst")


def test_record_counts_modes_and_time_above_p1db():
    # 12 dB to c1 puts the -25 dBm mean burst near comparator 2
    record = parameters(attack=1e-12, release=1e-12)
    for mode in envelope.MODES:
        record["modes"][str(mode)]["c1_peak_db"] = 12.0
    loop = envelope.Loop(record)
    p1db = {4: level_of(0.15) - 12, 3: 0.0, 2: 0.0, 1: 0.0}
    result = fading.run_record(loop, p1db, "vehicle", 100.0, 0.01, 7)
    assert sum(result["mode_share"].values()) == pytest.approx(1.0)
    assert 0 < result["burst_share"] < 1
    assert result["changes_per_s"] > 0
    assert 0 <= result["above_p1db_share"] < result["mode_share"][4]


# ---------------------------------------------------------------------------
# Trips bench
# ---------------------------------------------------------------------------
def test_trips_bench_without_its_run_folder_fails(tmp_path):
    code, figures, _ = run_post("model.trips", tmp_path / "absent", ROOT)
    assert code != 0 and not figures


def test_trips_bench_without_a_header_fails(tmp_path):
    code, figures, _ = run_post("model.trips", tmp_path, ROOT, {"SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                                                                "SIGNOFF_NETLIST": ""})
    assert code != 0 and not figures
