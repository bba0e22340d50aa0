# ---------------------------------------------------------------------------
# test_wakeup.py  stage-current settling of the wakeup bench
# ---------------------------------------------------------------------------
import numpy
import pytest

from helpers import ROOT, run_post, write_table
from sniffhold import wakeup
from sniffhold.waves import deck_parameters

VDD = 1.2


@pytest.fixture(scope="module")
def schedule():
    return deck_parameters(ROOT / wakeup.DECK, "t_")


def synthetic(schedule, settle, forget=(), points=400001):
    """Coil drops of 26 mV and 20 mV per unit that recover exponentially after each PD release."""
    time = numpy.linspace(0, schedule["t_stop"], points)
    units = {4: 5, 1: 1, 2: 2, 3: 3}
    mode = numpy.full(len(time), 4)
    stage1 = numpy.full(len(time), 0.026)
    stage2 = numpy.full(len(time), 0.004 * units[4])
    for stored, down, up in sorted(wakeup.wakes(schedule), key=lambda wake: wake[1]):
        mode[time >= down - 200e-9] = stored
        stage2[time >= down - 200e-9] = 0.004 * units[stored]
        woken = units[4] if stored in forget else units[stored]
        asleep = (time >= down) & (time < up)
        stage1[asleep], stage2[asleep] = 0.0, 0.0
        after = time >= up
        tau = settle[stored] / 3.0
        recover = 1 - numpy.exp(-(time[after] - up) / tau)
        stage1[after] = 0.026 * recover
        stage2[after] = 0.004 * woken * recover
        if stored in forget:
            mode[after] = 4
    code = mode - 1
    return {"time": time, "v(mode0)": (code & 1) * VDD, "v(mode1)": (code >> 1 & 1) * VDD,
            "v(vcc)": numpy.full(len(time), 1.5), "v(xdut.xana.c1)": 1.5 - stage1, "v(xdut.xana.c2)": 1.5 - stage2}


def test_settle_time_of_a_known_exponential():
    time = numpy.linspace(0, 1e-6, 100001)
    signal = 1 - numpy.exp(-time / 20e-9)
    assert wakeup.settle_time(time, signal, 0.0, 1.0, 1e-6) == pytest.approx(20e-9 * numpy.log(20), rel=0.01)
    assert wakeup.settle_time(time, signal, 0.0, 2.0, 1e-6) is None


def test_worst_wake_is_reported_in_either_order(schedule):
    for slow in (1, 4):
        settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
        settle[slow] = 240e-9
        figures = wakeup.measure(synthetic(schedule, settle), schedule, VDD)
        assert figures["settle_ns"] == pytest.approx(240, rel=0.02)
        assert figures[f"settle_stage1_m{slow}_ns"] == pytest.approx(240, rel=0.02)
        assert figures[f"settle_stage1_m{5 - slow}_ns"] == pytest.approx(60, rel=0.02)


def test_forgotten_mode_fails(schedule):
    settle = {mode: 60e-9 for mode in (1, 2, 3, 4)}
    figures = wakeup.measure(synthetic(schedule, settle, forget=(2,)), schedule, VDD)
    assert figures["stored_m2"] == 0
    assert figures["settle_ns"] > 300


def test_post_prints_figures(tmp_path, schedule):
    settle = {mode: 90e-9 for mode in (1, 2, 3, 4)}
    write_table(tmp_path / wakeup.TABLE, synthetic(schedule, settle, points=100001))
    code, figures, text = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code == 0, text
    assert figures["settle_ns"] == pytest.approx(90, rel=0.05)


def test_missing_column_or_file_fails(tmp_path, schedule):
    code, figures, _ = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code != 0 and not figures
    table = synthetic(schedule, {mode: 90e-9 for mode in (1, 2, 3, 4)}, points=20001)
    del table["v(xdut.xana.c2)"]
    write_table(tmp_path / wakeup.TABLE, table)
    code, figures, _ = run_post("sniffhold.wakeup", tmp_path, ROOT)
    assert code != 0 and not figures
