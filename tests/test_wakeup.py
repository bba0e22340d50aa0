# ---------------------------------------------------------------------------
# test_wakeup.py  stage-current settling of the wakeup bench
# ---------------------------------------------------------------------------
import numpy
import pytest

from helpers import ROOT, run_post, write_table
from sniffhold import wakeup
from sniffhold.waves import MeasurementError, deck_parameters

VDD = 1.2
CASES = ROOT / "tests" / "cases" / "wakeup"


@pytest.fixture(scope="module")
def schedule():
    return deck_parameters(ROOT / wakeup.DECK, "t_")


def synthetic(schedule, settle, forget=(), points=400001, overshoot=None, left=None):
    """Stage currents that recover exponentially after each PD release.

    Stage 1 carries 4 mA, or 1 mA in mode 1 where the steering cascode takes
    the rest, and stage 2 carries 0.8 mA per unit. left[(mode, stage)] is the
    fraction of its on value that a stage keeps in that mode's PD. det - rep
    jumps to overshoot[mode] volts at each release and decays with a time
    constant of 40 ns.
    """
    time = numpy.linspace(0, schedule["t_stop"], points)
    units = {4: 5, 1: 1, 2: 2, 3: 3}
    stage1_on = {4: 4e-3, 1: 1e-3, 2: 4e-3, 3: 4e-3}
    left = left or {}
    mode = numpy.full(len(time), 4)
    stage1 = numpy.full(len(time), stage1_on[4])
    stage2 = numpy.full(len(time), 0.8e-3 * units[4])
    difference = numpy.zeros(len(time))
    for stored, down, up in sorted(wakeup.wakes(schedule), key=lambda wake: wake[1]):
        mode[time >= down - 200e-9] = stored
        stage1[time >= down - 200e-9] = stage1_on[stored]
        stage2[time >= down - 200e-9] = 0.8e-3 * units[stored]
        woken = 4 if stored in forget else stored
        asleep = (time >= down) & (time < up)
        stage1[asleep] = stage1_on[stored] * left.get((stored, "stage1"), 0.0)
        stage2[asleep] = 0.8e-3 * units[stored] * left.get((stored, "stage2"), 0.0)
        after = time >= up
        tau = settle[stored] / 3.0
        recover = 1 - numpy.exp(-(time[after] - up) / tau)
        stage1[after] = stage1_on[woken] * recover
        stage2[after] = 0.8e-3 * units[woken] * recover
        if overshoot:
            difference[after] = overshoot[stored] * numpy.exp(-(time[after] - up) / 40e-9)
        if stored in forget:
            mode[after] = 4
    code = mode - 1
    rep = numpy.full(len(time), 0.1)
    return {"time": time, "v(mode0)": (code & 1) * VDD, "v(mode1)": (code >> 1 & 1) * VDD,
            wakeup.DET: rep + difference, wakeup.REP: rep,
            wakeup.STAGES["stage1"]: -stage1, wakeup.STAGES["stage2"]: -stage2}


def test_settle_time_of_a_known_exponential():
    time = numpy.linspace(0, 1e-6, 100001)
    signal = 1 - numpy.exp(-time / 20e-9)
    assert wakeup.settle_time(time, signal, 0.0, 1.0, 1e-6) == pytest.approx(20e-9 * numpy.log(20), rel=0.01)
    assert wakeup.settle_time(time, signal, 0.0, 2.0, 1e-6) is None


def test_blanking_ends_at_the_seventh_gated_edge():
    clock = {"t_clock": 25e-9, "t_edge": 5e-9}
    # falling edges at 917.5 ns (first flop) and 942.5 ns (PD synchronised),
    # then rising edges from 955 ns, the seventh at 1105 ns
    assert wakeup.blanking_end(900e-9, clock) == pytest.approx(1105e-9, abs=1e-12)
    assert wakeup.blanking_end(917.5e-9, clock) == pytest.approx(1130e-9, abs=1e-12)


def test_worst_wake_is_reported_in_either_order(schedule):
    for slow in (1, 4):
        settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
        settle[slow] = 240e-9
        figures = wakeup.measure(synthetic(schedule, settle), schedule, VDD)
        assert figures["settle_ns"] == pytest.approx(240, rel=0.02)
        assert figures[f"settle_stage1_m{slow}_ns"] == pytest.approx(240, rel=0.02)
        assert figures[f"settle_stage1_m{5 - slow}_ns"] == pytest.approx(60, rel=0.02)


def test_detector_difference_at_end_of_blanking(schedule):
    settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
    for high in (4, 3):
        overshoot = {mode: 0.1 for mode in (1, 2, 3, 4)}
        overshoot[high] = 1.0
        figures = wakeup.measure(synthetic(schedule, settle, overshoot=overshoot), schedule, VDD)
        for mode, _, up in wakeup.wakes(schedule):
            delay = wakeup.blanking_end(up, schedule) - up
            expected = overshoot[mode] * numpy.exp(-delay / 40e-9) * 1e3
            assert figures[f"detrep_blank_m{mode}_mv"] == pytest.approx(expected, rel=0.01)
        delay = wakeup.blanking_end(schedule[f"t_up_m{high}"], schedule) - schedule[f"t_up_m{high}"]
        assert figures["detrep_blank_mv"] == pytest.approx(1e3 * numpy.exp(-delay / 40e-9), rel=0.01)
        assert figures["detrep_peak_mv"] == pytest.approx(figures["detrep_blank_mv"], rel=0.01)


def test_forgotten_mode_fails(schedule):
    settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
    figures = wakeup.measure(synthetic(schedule, settle, forget=(2,)), schedule, VDD)
    assert figures["stored_m2"] == 0
    assert figures["settle_ns"] > 300


def test_coil_current_of_the_wrong_sign_fails(schedule):
    table = synthetic(schedule, {mode: 60e-9 for mode in (1, 2, 3, 4)}, points=100001)
    table[wakeup.STAGES["stage2"]] = -table[wakeup.STAGES["stage2"]]
    with pytest.raises(MeasurementError):
        wakeup.measure(table, schedule, VDD)


def test_pd_that_did_nothing_fails(tmp_path, schedule):
    settle = {mode: 90e-9 for mode in (1, 2, 3, 4)}
    left = {(mode, stage): 1.0 for mode in (1, 2, 3, 4) for stage in wakeup.STAGES}
    write_table(tmp_path / wakeup.TABLE, synthetic(schedule, settle, points=100001, left=left))
    code, figures, text = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code != 0 and not figures
    assert "stage1 before the mode-4 release at 900.0 ns still carried 100.0%" in text
    assert "stage2 before the mode-3 release at 7450.0 ns" in text


@pytest.mark.parametrize("mode, stage", [(1, "stage1"), (4, "stage2"), (2, "stage1")])
def test_current_left_in_pd_is_judged_by_its_own_on_value(schedule, mode, stage):
    """1.5% of mode 1's stage-1 current is 0.4% of mode 4's, so only its own on value catches it."""
    settle = {each: 60e-9 for each in (1, 2, 3, 4)}
    table = synthetic(schedule, settle, points=200001, left={(mode, stage): 0.015})
    with pytest.raises(MeasurementError) as caught:
        wakeup.measure(table, schedule, VDD)
    message = str(caught.value)
    assert f"{stage} before the mode-{mode} release" in message and "1.5%" in message
    other = "stage2" if stage == "stage1" else "stage1"
    assert other not in message and message.count("release") == 1


def test_stage_nearly_off_in_pd_passes(schedule):
    settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
    left = {(mode, stage): 0.007 for mode in (1, 2, 3, 4) for stage in wakeup.STAGES}
    clean = wakeup.measure(synthetic(schedule, settle, points=200001), schedule, VDD)
    figures = wakeup.measure(synthetic(schedule, settle, points=200001, left=left), schedule, VDD)
    assert figures["settle_ns"] == pytest.approx(clean["settle_ns"]) == pytest.approx(60, rel=0.02)


def test_stage_back_on_before_release_fails(schedule):
    settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
    table = synthetic(schedule, settle, points=200001)
    time, up = table["time"], schedule["t_up_m2"]
    early = (time >= up - 100e-9) & (time < up)
    table[wakeup.STAGES["stage2"]][early] = -0.8e-3 * 2
    with pytest.raises(MeasurementError, match="stage2 before the mode-2 release"):
        wakeup.measure(table, schedule, VDD)


def test_run_that_stops_before_a_release_fails(schedule):
    table = synthetic(schedule, {mode: 60e-9 for mode in (1, 2, 3, 4)}, points=200001)
    kept = table["time"] < schedule["t_up_m3"] - 50e-9
    table = {name: column[kept] for name, column in table.items()}
    with pytest.raises(MeasurementError, match="before the mode-3 release"):
        wakeup.measure(table, schedule, VDD)


def test_post_prints_figures(tmp_path, schedule):
    settle = {mode: 90e-9 for mode in (1, 2, 3, 4)}
    write_table(tmp_path / wakeup.TABLE, synthetic(schedule, settle, points=100001))
    code, figures, text = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code == 0, text
    assert figures["settle_ns"] == pytest.approx(90, rel=0.05)
    assert figures["detrep_blank_mv"] == pytest.approx(0, abs=1e-6)


def test_missing_column_or_file_fails(tmp_path, schedule):
    code, figures, _ = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code != 0 and not figures
    table = synthetic(schedule, {mode: 90e-9 for mode in (1, 2, 3, 4)}, points=20001)
    del table[wakeup.REP]
    write_table(tmp_path / wakeup.TABLE, table)
    code, figures, _ = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code != 0 and not figures


def test_garbled_table_fails(tmp_path):
    (tmp_path / wakeup.TABLE).write_text((CASES / "garbled.dat").read_text())
    code, figures, _ = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code != 0 and not figures
