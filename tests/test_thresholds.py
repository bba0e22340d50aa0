# ---------------------------------------------------------------------------
# test_thresholds.py  trip levels and headers of the thresholds bench
# ---------------------------------------------------------------------------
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
