# ---------------------------------------------------------------------------
# test_thresholds.py  trip levels and headers of the thresholds bench
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from helpers import ROOT, run_post
from sniffhold import thresholds
from sniffhold.waves import MeasurementError

HEADER = """\
* slow_cold sample 3
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=3 reltol=1e-4
"""


def test_mismatch_free_header_keeps_the_corner():
    plain = thresholds.mismatch_free(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in plain
    assert ".lib /kit/cornerHBT.lib hbt_wcs\n" in plain
    assert "_mismatch" not in plain and "dio_ss" in plain


def test_header_without_mismatch_fails():
    with pytest.raises(MeasurementError):
        thresholds.mismatch_free(thresholds.mismatch_free(HEADER))


def test_ramp_level_at_known_times():
    ramp = thresholds.RAMP
    middle = (ramp["t_start"] + ramp["t_stop"]) / 2
    assert thresholds.ramp_level(middle) == pytest.approx((ramp["p_start"] + ramp["p_stop"]) / 2)
    assert thresholds.ramp_level(0.0) == pytest.approx(ramp["p_start"])
    assert thresholds.ramp_level(ramp["t_stop"] * 2) == pytest.approx(ramp["p_stop"])


def test_trip_time_is_the_rising_crossing():
    time = numpy.linspace(0, 1.2e-6, 12001)
    rising = numpy.where(time > 500e-9, 1.2, 0.0)
    falling = numpy.where((time > 200e-9) & (time < 500e-9), 0.0, 1.2) * (time > 150e-9)
    assert thresholds.trip_times(time, rising, 1.2) == pytest.approx(500e-9, abs=0.2e-9)
    assert thresholds.trip_times(time, falling, 1.2) == pytest.approx(150e-9, abs=0.2e-9)


def test_comparator_that_never_trips_or_starts_set_fails():
    time = numpy.linspace(0, 1.2e-6, 1201)
    with pytest.raises(MeasurementError):
        thresholds.trip_times(time, numpy.zeros(len(time)), 1.2)
    with pytest.raises(MeasurementError):
        thresholds.trip_times(time, numpy.full(len(time), 1.2), 1.2)


def test_envelope_of_a_known_sine():
    time = numpy.arange(0, 20e-9, 5e-12)
    volts = 1.5 + 0.1 * numpy.sin(2 * numpy.pi * thresholds.F_RF * time)
    assert thresholds.envelope(time, volts, 10e-9) == pytest.approx(0.1, rel=0.01)


def test_bench_without_a_sample_fails(tmp_path):
    code, figures, _ = run_post("sniffhold.thresholds", tmp_path, ROOT, {"SIGNOFF_SEED": ""})
    assert code != 0 and not figures


RUSAGE = """\
Transient timepoints = 41234
Accepted timepoints = 30012
Total analysis time (seconds) = 148.25
"""


def test_run_cost_from_rusage():
    assert thresholds.run_cost(RUSAGE) == (pytest.approx(148.25), 41234)
    assert thresholds.run_cost(RUSAGE.replace("148.25", "1.5e2")) == (pytest.approx(150.0), 41234)


def test_run_cost_missing_fails():
    with pytest.raises(MeasurementError):
        thresholds.run_cost(RUSAGE.splitlines()[0])
    with pytest.raises(MeasurementError):
        thresholds.run_cost(RUSAGE.splitlines()[2])


def test_ramp_schedule_rate():
    fast, slow = thresholds.ramp_schedule(100), thresholds.ramp_schedule(10)
    assert fast["t_stop"] - fast["t_start"] == pytest.approx(190e-9)
    assert slow["t_stop"] - slow["t_start"] == pytest.approx(1900e-9)
    assert thresholds.ramp_level(fast["t_start"] + 10e-9, fast) == pytest.approx(-32.0)


def test_exit_schedule_follows_t3():
    schedule = thresholds.exit_schedule(-21.8, 100)
    assert schedule["p_hold"] == pytest.approx(-24.8)
    assert schedule["t_end"] - schedule["t_fall"] == pytest.approx((45.0 - 24.8) * 10e-9)
    assert thresholds.exit_schedule(-21.8, 10)["t_end"] - schedule["t_fall"] == pytest.approx(2020e-9)


def test_falling_crossing_after_a_time():
    time = numpy.linspace(0, 400e-9, 4001)
    volts = numpy.where((time > 100e-9) & (time < 300e-9), 1.08, 0.0)
    assert thresholds.crossing(time, volts, 0.54, 150e-9, rising=False) == pytest.approx(300e-9, abs=0.2e-9)
    assert thresholds.crossing(time, volts, 0.54, 50e-9) == pytest.approx(100e-9, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        thresholds.crossing(time, volts, 0.54, 50e-9, rising=False)
    with pytest.raises(MeasurementError):
        thresholds.crossing(time, volts, 0.54, 500e-9)


def test_ramp_schedule_bounds_the_fall():
    fast, slow = thresholds.ramp_schedule(100, fall_db_per_us=100), thresholds.ramp_schedule(100, fall_db_per_us=10)
    assert fast["t_end"] - fast["t_stop"] == pytest.approx((45.0 - 14.0) * 10e-9 + 15e-9)
    assert slow["t_end"] - slow["t_stop"] == pytest.approx((45.0 - 14.0) * 100e-9 + 15e-9)
    assert fast["fall"] == 100 and slow["fall"] == 10


def mode4_fall(fall1, fall2):
    """Comparators 1 and 2 set on the rise and clear at fall1 and fall2 on a level falling from -20 dBm at 140 ns."""
    time = numpy.linspace(0, 400e-9, 4001)
    level = numpy.where(time < 140e-9, -34.0 + time * 1e8, -20.0 - (time - 140e-9) * 1e8)
    first = numpy.where((time > 60e-9) & (time < fall1), 1.08, 0.0)
    second = numpy.where((time > 90e-9) & (time < fall2), 1.08, 0.0)
    return time, [first, second], level


def test_falling_trips_in_order_of_the_comparators():
    time, flashes, level = mode4_fall(260e-9, 230e-9)
    assert thresholds.fall_levels(time, flashes, level, 140e-9, 1.08) == pytest.approx([-32.0, -29.0], abs=0.02)
    time, flashes, level = mode4_fall(230e-9, 260e-9)
    assert thresholds.fall_levels(time, flashes, level, 140e-9, 1.08) == pytest.approx([-29.0, -32.0], abs=0.02)


def test_falling_trip_clear_at_the_peak_or_never_clear_fails():
    time, flashes, level = mode4_fall(130e-9, 230e-9)
    with pytest.raises(MeasurementError):
        thresholds.fall_levels(time, flashes, level, 140e-9, 1.08)
    time, flashes, level = mode4_fall(500e-9, 230e-9)
    with pytest.raises(MeasurementError):
        thresholds.fall_levels(time, flashes, level, 140e-9, 1.08)


def test_peak_time_from_the_log():
    assert thresholds.peak_time("x\npeak_s = 1.402800e-07\n") == pytest.approx(140.28e-9)
    with pytest.raises(MeasurementError):
        thresholds.peak_time("peak = 1.4e-07\n")


def exit_wave(set_at, release):
    """Comparator 3 set in the hold at set_at and released at release."""
    time = numpy.linspace(0, 300e-9, 3001)
    return time, numpy.where((time > set_at) & (time < release), 1.08, 0.0)


def test_exit_is_the_release_after_the_fall_starts():
    schedule = thresholds.exit_schedule(-21.8)
    assert thresholds.exit_time(*exit_wave(65e-9, 150e-9), 1.08, schedule) == pytest.approx(150e-9, abs=0.2e-9)
    assert thresholds.exit_time(*exit_wave(65e-9, 210e-9), 1.08, schedule) == pytest.approx(210e-9, abs=0.2e-9)


def test_exit_not_set_at_the_fall_or_never_released_fails():
    schedule = thresholds.exit_schedule(-21.8)
    with pytest.raises(MeasurementError):
        thresholds.exit_time(*exit_wave(65e-9, 80e-9), 1.08, schedule)
    with pytest.raises(MeasurementError):
        thresholds.exit_time(*exit_wave(100e-9, 210e-9), 1.08, schedule)
    with pytest.raises(MeasurementError):
        thresholds.exit_time(*exit_wave(65e-9, 400e-9), 1.08, schedule)


def test_deviation_has_no_sign():
    assert thresholds.deviations([-30.0, -25.5], [-29.5, -26.0]) == pytest.approx([0.5, 0.5])
    assert thresholds.deviations([-29.5, -26.0], [-30.0, -25.5]) == pytest.approx([0.5, 0.5])
    with pytest.raises(MeasurementError):
        thresholds.deviations([-30.0], [-29.5, -26.0])


def test_plain_header_is_the_same_for_every_sample():
    other = HEADER.replace("sample 3", "sample 17").replace("seed=3", "seed=17")
    assert thresholds.plain_header(HEADER) == thresholds.plain_header(other)
    assert "seed=1 " in thresholds.plain_header(HEADER) and "sample" not in thresholds.plain_header(HEADER)
    assert "_mismatch" not in thresholds.plain_header(HEADER)


def shared_setup(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "sniffhold_analog.spice").write_text("* analog top\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    folders = [tmp_path / "runs" / f"slow_cold_sample_{index}" for index in (1, 2)]
    for folder in folders:
        folder.mkdir(parents=True)
    return folders


def test_shared_nominal_runs_once(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    folders = shared_setup(tmp_path)
    calls = []
    def fake(folder, label, header, netlist, root):
        calls.append(folder)
        assert "_mismatch" not in header and Path(netlist).read_text() == "* cells\n"
        return [[-22.0, -19.5, -16.0, -24.0], 15.6, 0.29, 0.21, [120.0, 17000]]
    first = thresholds.shared_nominal(folders[0], HEADER, tmp_path / "cells.spice", tmp_path, simulate=fake)
    second = thresholds.shared_nominal(folders[1], HEADER.replace("seed=3", "seed=4"), tmp_path / "cells.spice",
                                       tmp_path, simulate=fake)
    assert first == ([[-22.0, -19.5, -16.0, -24.0], 15.6, 0.29, 0.21, [120.0, 17000]], True)
    assert second == (first[0], False) and len(calls) == 1


def test_shared_nominal_failure_fails_every_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    folders = shared_setup(tmp_path)
    def broken(folder, label, header, netlist, root):
        raise MeasurementError("timestep too small")
    for folder in folders:
        with pytest.raises(MeasurementError):
            thresholds.shared_nominal(folder, HEADER, tmp_path / "cells.spice", tmp_path, simulate=broken)


def test_shared_nominal_depends_on_the_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    folders = shared_setup(tmp_path)
    calls = []
    def fake(folder, label, header, netlist, root):
        calls.append(Path(netlist).read_text())
        return [[-22.0, -19.5, -16.0, -24.0], 15.6, 0.29, 0.21, [120.0, 17000]]
    thresholds.shared_nominal(folders[0], HEADER, tmp_path / "cells.spice", tmp_path, simulate=fake)
    (tmp_path / "cells.spice").write_text("* other cells\n")
    thresholds.shared_nominal(folders[1], HEADER, tmp_path / "cells.spice", tmp_path, simulate=fake)
    assert calls == ["* cells\n", "* other cells\n"]
