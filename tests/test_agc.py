# ---------------------------------------------------------------------------
# test_agc.py  gain-mode checkpoints of the agc bench
# ---------------------------------------------------------------------------
import numpy
import pytest

from helpers import ROOT, run_post, write_table
from sniffhold import agc
from sniffhold.waves import MeasurementError, deck_parameters

CLOCK = 25e-9
HOLD = 64 * CLOCK
CASES = ROOT / "tests" / "cases" / "agc"
KNOTS = {"t_ramp0": 0.0, "t_ramp1": 100e-9, "t_ramp2": 600e-9, "t_ramp3": 700e-9, "t_strong1": 800e-9,
         "p_ramp0": -40.0, "p_ramp1": -30.0, "p_ramp2": -10.0, "p_ramp3": -4.0}


@pytest.fixture(scope="module")
def schedule():
    return deck_parameters(ROOT / agc.DECK)


def modes_to_pins(time, changes, vdd=1.2):
    """MODE[1:0] pin voltages for a list of (time, mode) changes, mode 4 = MODE 3."""
    code = numpy.zeros(len(time), dtype=int)
    for when, mode in changes:
        code[time >= when] = mode - 1
    return (code & 1) * vdd, (code >> 1 & 1) * vdd


def good_changes(schedule):
    slow0, slow1 = schedule["t_ramp1"], schedule["t_ramp2"]
    span = slow1 - slow0
    climb = schedule["t_quiet"] + 0.3e-6
    return [(0.0, 4), (slow0 + 0.3 * span, 3), (slow0 + 0.5 * span, 2), (slow0 + 0.7 * span, 1),
            (climb + HOLD, 2), (climb + 2 * HOLD, 3), (climb + 3 * HOLD, 4)]


def errors_for(schedule, changes):
    time = numpy.linspace(0, schedule["t_stop"], 200001)
    mode0, mode1 = modes_to_pins(time, changes)
    times, modes = agc.mode_trace(time, mode0, mode1, 1.2)
    results = agc.checkpoints(times, modes, schedule)
    return sum(not passed for _, passed in results), agc.step_levels(times, modes, schedule)


def write_run(path, schedule, changes, stop, points=50001):
    time = numpy.linspace(0, stop, points)
    mode0, mode1 = modes_to_pins(time, changes)
    write_table(path / agc.TABLE, {"time": time, "v(mode0)": mode0, "v(mode1)": mode1})


def test_deck_sets_every_time(schedule):
    assert all(name in schedule for name in agc.NEEDED)
    assert schedule["t_pd1"] - schedule["t_pd0"] > 0
    assert schedule["t_gap1"] - schedule["t_strong1"] < HOLD


def test_good_sequence_has_no_error(schedule):
    errors, levels = errors_for(schedule, good_changes(schedule))
    assert errors == 0
    span = schedule["p_ramp2"] - schedule["p_ramp1"]
    assert levels[3] == pytest.approx(schedule["p_ramp1"] + 0.3 * span, abs=0.01)
    assert levels[2] == pytest.approx(schedule["p_ramp1"] + 0.5 * span, abs=0.01)
    assert levels[1] == pytest.approx(schedule["p_ramp1"] + 0.7 * span, abs=0.01)


def test_step_levels_on_three_ramp_segments():
    """One step on each segment of a ramp of 100, 40 and 60 dB/us."""
    time = numpy.linspace(0, 1e-6, 100001)
    mode0, mode1 = modes_to_pins(time, [(0.0, 4), (50e-9, 3), (350e-9, 2), (650e-9, 1), (900e-9, 2)])
    times, modes = agc.mode_trace(time, mode0, mode1, 1.2)
    levels = agc.step_levels(times, modes, KNOTS)
    assert levels == {3: pytest.approx(-35.0, abs=0.01), 2: pytest.approx(-20.0, abs=0.01), 1: pytest.approx(-7.0, abs=0.01)}


def test_only_ramp_steps_from_the_mode_above_count():
    time = numpy.linspace(0, 1e-6, 100001)
    mode0, mode1 = modes_to_pins(time, [(0.0, 4), (50e-9, 2), (350e-9, 3), (650e-9, 1)])
    times, modes = agc.mode_trace(time, mode0, mode1, 1.2)
    assert agc.step_levels(times, modes, KNOTS) == {}
    mode0, mode1 = modes_to_pins(time, [(0.0, 4), (50e-9, 3), (80e-9, 4), (150e-9, 3), (350e-9, 2)])
    times, modes = agc.mode_trace(time, mode0, mode1, 1.2)
    assert agc.step_levels(times, modes, KNOTS) == {3: pytest.approx(-35.0, abs=0.01), 2: pytest.approx(-20.0, abs=0.01)}
    mode0, mode1 = modes_to_pins(time, [(0.0, 4), (50e-9, 3), (350e-9, 2), (850e-9, 1)])
    times, modes = agc.mode_trace(time, mode0, mode1, 1.2)
    assert 1 not in agc.step_levels(times, modes, KNOTS)


def test_knots_out_of_order_fail():
    swapped = dict(KNOTS, t_ramp1=KNOTS["t_ramp2"], t_ramp2=KNOTS["t_ramp1"])
    with pytest.raises(MeasurementError):
        agc.ramp_level(swapped, 200e-9)


def test_swapped_taps_are_caught(schedule):
    changes = good_changes(schedule)
    changes[1], changes[2] = (changes[1][0], 2), (changes[2][0], 3)
    assert errors_for(schedule, changes)[0] >= 1


def test_skipped_mode_is_caught(schedule):
    changes = [change for change in good_changes(schedule) if change[1] != 2 or change[0] > schedule["t_quiet"]]
    assert errors_for(schedule, changes)[0] >= 1


def test_short_stay_is_caught(schedule):
    changes = good_changes(schedule)
    changes[2] = (changes[3][0] - CLOCK, 2)
    assert errors_for(schedule, changes)[0] >= 1


def test_forgetting_the_mode_in_pd_is_caught(schedule):
    changes = good_changes(schedule) + [(schedule["t_pd1"] + CLOCK, 4), (schedule["t_gap1"], 1)]
    changes.sort()
    assert errors_for(schedule, changes)[0] >= 1


def test_half_hold_interval_is_caught(schedule):
    changes = good_changes(schedule)
    climb = schedule["t_quiet"] + 0.3e-6
    changes[4:] = [(climb + HOLD / 2, 2), (climb + HOLD, 3), (climb + 1.5 * HOLD, 4)]
    assert errors_for(schedule, changes)[0] >= 2


def test_post_prints_errors(tmp_path, schedule):
    time = numpy.linspace(0, schedule["t_stop"], 50001)
    mode0, mode1 = modes_to_pins(time, good_changes(schedule))
    write_table(tmp_path / agc.TABLE, {"time": time, "v(mode0)": mode0, "v(mode1)": mode1})
    code, figures, text = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code == 0, text
    assert figures["mode_errors"] == 0
    assert {"step3_dbm", "step2_dbm", "step1_dbm"} <= set(figures)


def test_short_run_fails(tmp_path, schedule):
    write_run(tmp_path, schedule, good_changes(schedule), schedule["t_stop"] / 2, points=5001)
    code, figures, text = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and "mode_errors" not in figures
    assert set(figures) == {"step3_dbm", "step2_dbm", "step1_dbm"}
    assert "the run stopped at" in text


def test_run_stopped_on_the_ramp_prints_the_steps_it_reached(tmp_path, schedule):
    slow0, span = schedule["t_ramp1"], schedule["t_ramp2"] - schedule["t_ramp1"]
    write_run(tmp_path, schedule, good_changes(schedule), slow0 + 0.6 * span, points=20001)
    code, figures, text = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and "mode_errors" not in figures
    power = schedule["p_ramp2"] - schedule["p_ramp1"]
    assert figures == {"step3_dbm": pytest.approx(schedule["p_ramp1"] + 0.3 * power, abs=0.01),
                       "step2_dbm": pytest.approx(schedule["p_ramp1"] + 0.5 * power, abs=0.01)}
    assert "step1_dbm missing, no step from mode 2 to 1 on the ramp before the run stopped" in text


def test_run_stopped_before_the_ramp_prints_no_step(tmp_path, schedule):
    write_run(tmp_path, schedule, good_changes(schedule), schedule["t_ramp0"] - 50e-9, points=5001)
    code, figures, text = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and not figures
    assert all(f"step{mode}_dbm missing" in text for mode in (3, 2, 1))


def test_missing_or_garbled_table_fails(tmp_path):
    code, figures, _ = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and not figures
    (tmp_path / agc.TABLE).write_text("time v(mode0) v(mode1)\n0 0 nonsense\n1e-9 0 0\n2e-9 0 0\n")
    code, figures, _ = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and not figures
    (tmp_path / agc.TABLE).write_text((CASES / "garbled.dat").read_text())
    code, figures, _ = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and not figures


def test_table_without_a_mode_pin_fails(tmp_path, schedule):
    time = numpy.linspace(0, schedule["t_stop"], 5001)
    mode0, _ = modes_to_pins(time, good_changes(schedule))
    write_table(tmp_path / agc.TABLE, {"time": time, "v(mode0)": mode0})
    code, figures, text = run_post("sniffhold.agc", tmp_path, ROOT)
    assert code != 0 and not figures
    assert "v(mode1)" in text


def test_code_passing_between_modes_is_not_a_mode(schedule):
    """Mode 3 to 2 changes both bits; a 50 ps pass through either other code must not count."""
    for passing in (1, 4):
        changes = good_changes(schedule)
        into_two = changes[2][0]
        changes.insert(2, (into_two - 50e-12, passing))
        climb_three = changes[6][0]
        changes.insert(6, (climb_three - 50e-12, 5 - passing))
        time = numpy.sort(numpy.concatenate([numpy.linspace(0, schedule["t_stop"], 200001),
                                             [into_two - 30e-12, climb_three - 30e-12]]))
        mode0, mode1 = modes_to_pins(time, changes)
        times, modes = agc.mode_trace(time, mode0, mode1, 1.2)
        results = agc.checkpoints(times, modes, schedule)
        assert sum(not passed for _, passed in results) == 0


def test_a_mode_held_for_a_cycle_is_kept(schedule):
    changes = good_changes(schedule)
    changes.insert(4, (changes[3][0] + 10e-9, 2))
    changes.insert(5, (changes[3][0] + 10e-9 + CLOCK, 1))
    assert errors_for(schedule, changes)[0] >= 1


def test_stay_counts_whole_cycles():
    clock = 25e-9
    assert agc.held_cycles(2 * clock - 7e-12, clock) == 2
    assert agc.held_cycles(2 * clock + 7e-12, clock) == 2
    assert agc.held_cycles(clock + 7e-12, clock) == 1
    assert agc.held_cycles(3 * clock - 7e-12, clock) == 3
