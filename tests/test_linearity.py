# ---------------------------------------------------------------------------
# test_linearity.py  compression point and intercept on known signals
# ---------------------------------------------------------------------------
import math
import sys

import numpy
import pytest

from helpers import ROOT, run_post, write_table
from sniffhold import linearity
from sniffhold.waves import MeasurementError

CASES = ROOT / "tests" / "cases" / "linearity"

# A cubic stage v = a1 e + a3 e^3 of 20 dB transducer gain. Its single-tone
# fundamental is a1 E + 3/4 a3 E^3, and with two tones of E each the
# fundamental is a1 E + 9/4 a3 E^3 and each third-order product 3/4 |a3| E^3.
A1 = 5.0
A3 = -200.0


def cubic(emf):
    return A1 * emf + A3 * emf ** 3


def known_p1db():
    emf = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(A1 / A3))
    return linearity.available_dbm(emf)


def known_iip3(tone_dbm):
    emf = linearity.EMF_0DBM * 10 ** (tone_dbm / 20)
    fundamental = abs(A1 * emf + 9 / 4 * A3 * emf ** 3)
    product = 3 / 4 * abs(A3) * emf ** 3
    return tone_dbm + 10 * math.log10(fundamental / product)


def uneven_time(stop, seed=7):
    """Time points 3 to 9 ps apart, as an adaptive transient gives them."""
    steps = numpy.random.default_rng(seed).uniform(3e-12, 9e-12, int(stop / 3e-12) + 10)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop], stop)


def staircase_emf(time):
    level = numpy.where(time < linearity.T_STAIR, linearity.SMALL_DBM,
                        numpy.minimum(linearity.LEVELS[-1], linearity.LEVELS[0] + (linearity.LEVELS[1] - linearity.LEVELS[0])
                                      * numpy.floor((time - linearity.T_STAIR) / linearity.T_STEP)))
    return linearity.EMF_0DBM * 10 ** (level / 20) * numpy.sin(2 * numpy.pi * linearity.F_RF * time)


def staircase_columns(stop=None):
    time = uneven_time(stop or linearity.T_STAIR + len(linearity.LEVELS) * linearity.T_STEP)
    emf = staircase_emf(time)
    return {"time": time, "v(emfac)": emf, "v(rfout)": cubic(emf)}


def two_tone_columns(tone_dbm, stage=cubic):
    time = uneven_time(linearity.T_SETTLE + linearity.T_BEAT)
    amplitude = linearity.EMF_0DBM * 10 ** (tone_dbm / 20)
    emf = sum(amplitude * numpy.sin(2 * numpy.pi * frequency * time) for frequency in linearity.F_TONES)
    return {"time": time, "v(emfac)": emf, "v(rfout)": stage(emf)}


# ---------------------------------------------------------------------------
# Spectra and formulas
# ---------------------------------------------------------------------------


def test_tone_amplitude_of_a_known_sum():
    time = uneven_time(60e-9)
    volts = 0.3 * numpy.sin(2 * numpy.pi * 5.2e9 * time) + 0.002 * numpy.cos(2 * numpy.pi * 5.16e9 * time)
    found = linearity.tone_amplitudes(time, volts, [5.2e9, 5.16e9, 5.22e9], 10e-9, 60e-9)
    assert found[0] == pytest.approx(0.3, rel=1e-4)
    assert found[1] == pytest.approx(0.002, rel=1e-3)
    assert found[2] < 1e-7


def test_window_that_is_not_whole_periods_or_outside_fails():
    time = uneven_time(60e-9)
    volts = numpy.sin(2 * numpy.pi * 5.2e9 * time)
    with pytest.raises(MeasurementError):
        linearity.tone_amplitudes(time, volts, [5.2e9], 10e-9, 14.9e-9)
    with pytest.raises(MeasurementError):
        linearity.tone_amplitudes(time, volts, [5.2e9], 58e-9, 63e-9)
    with pytest.raises(MeasurementError):
        linearity.tone_amplitudes(time[::20], volts[::20], [5.2e9], 10e-9, 15e-9)


def test_power_of_one_milliwatt():
    assert linearity.available_dbm(linearity.EMF_0DBM) == pytest.approx(0.0, abs=1e-9)
    assert linearity.delivered_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_intercept_formula_and_sign():
    assert linearity.intercept(-40.0, -20.0, -80.0) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        linearity.intercept(-40.0, -80.0, -20.0)
    with pytest.raises(MeasurementError):
        linearity.intercept(-40.0, float("nan"), -80.0)


def test_worse_side_is_taken_in_either_order():
    assert linearity.two_tone_intercept([-40, -40], [-20, -20], [-70, -60]) == pytest.approx(-20.0)
    assert linearity.two_tone_intercept([-40, -40], [-20, -20], [-60, -70]) == pytest.approx(-20.0)


def test_compression_point_interpolates_the_first_crossing():
    levels = [-45, -30, -28, -26, -24]
    gains = [20.0, 19.9, 19.5, 18.5, 19.6]
    assert linearity.compression_point(levels, gains) == pytest.approx(-27.0)
    assert linearity.compression_point(levels, [20.0, 20.2, 19.6, 18.0, 17.0]) == pytest.approx(-27.25)


def test_compression_point_on_bad_curves_fails():
    with pytest.raises(MeasurementError):
        linearity.compression_point([-45, -30, -28], [20.0, 19.8, 19.5])
    with pytest.raises(MeasurementError):
        linearity.compression_point([-45, -28, -30], [20.0, 18.0, 17.0])
    with pytest.raises(MeasurementError):
        linearity.compression_point([-45, -30, -28], [20.0, float("nan"), 17.0])
    with pytest.raises(MeasurementError):
        linearity.compression_point([-45], [20.0])


# ---------------------------------------------------------------------------
# Whole runs from synthetic tables
# ---------------------------------------------------------------------------


def test_staircase_through_a_cubic_gives_its_p1db():
    levels, gains = linearity.evaluate_compression(staircase_columns())
    assert levels[0] == linearity.SMALL_DBM and levels[1:] == linearity.LEVELS
    assert gains[0] == pytest.approx(20 * math.log10(2 * A1), abs=0.01)
    assert linearity.compression_point(levels, gains) == pytest.approx(known_p1db(), abs=0.1)


def test_two_tones_through_a_cubic_give_its_iip3():
    found = linearity.evaluate_two_tone(two_tone_columns(-40.0))
    assert found["input_dbm"] == pytest.approx([-40.0, -40.0], abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(known_iip3(-40.0), abs=0.05)
    assert known_iip3(-40.0) - known_p1db() == pytest.approx(9.6, abs=0.2)


def test_linear_stage_has_no_product_above_the_floor():
    with pytest.raises(MeasurementError):
        linearity.evaluate_two_tone(two_tone_columns(-40.0, stage=lambda emf: A1 * emf))


def test_complete_run_outcome(tmp_path):
    write_table(tmp_path / "run.dat", staircase_columns())
    result = linearity.outcome("compression", 4, tmp_path / "run.dat", "gain_ac = 1.0e+02\n", 0)
    assert result["status"] == "complete" and result["reason"] is None
    assert result["p1db_dbm"] == pytest.approx(known_p1db(), abs=0.1)
    assert result["gain_ac_db"] == pytest.approx(20.0)


def test_expanding_stage_bounds_p1db_from_below(tmp_path):
    columns = staircase_columns()
    columns["v(rfout)"] = A1 * columns["v(emfac)"] + 2.0 * columns["v(emfac)"] ** 3
    write_table(tmp_path / "run.dat", columns)
    result = linearity.outcome("compression", 1, tmp_path / "run.dat", "gain_ac = 1.0e+02\n", 0)
    emf = linearity.EMF_0DBM
    rise = 20 * math.log10((A1 + 3 / 4 * 2.0 * emf ** 2) / A1)
    assert result["status"] == "complete" and "p1db_dbm" not in result
    assert result["p1db_above_dbm"] == linearity.LEVELS[-1]
    assert result["expansion_db"] == pytest.approx(rise, abs=0.02)


def test_stopped_run_keeps_its_last_level(tmp_path):
    stop = linearity.T_STAIR + 4.95 * linearity.T_STEP
    write_table(tmp_path / "run.dat", staircase_columns(stop))
    log = "gain_ac = 1.0e+02\ndoAnalyses: TRAN:  Timestep too small; time = 6.95e-08, timestep = 1.25e-22\n"
    result = linearity.outcome("compression", 1, tmp_path / "run.dat", log, 1)
    assert result["status"] == "stopped"
    assert "Timestep too small" in result["reason"] and "never fell" in result["reason"]
    assert result["last_dbm"] == linearity.LEVELS[4]
    assert "p1db_dbm" not in result


def test_missing_or_garbled_table_fails(tmp_path):
    result = linearity.outcome("compression", 2, tmp_path / "absent.dat", "", 0)
    assert result["status"] == "failed" and "was not written" in result["reason"]
    result = linearity.outcome("two_tone", 2, CASES / "garbled.dat", "", 0)
    assert result["status"] == "failed" and "not numbers" in result["reason"]


def test_short_two_tone_run_fails(tmp_path):
    columns = two_tone_columns(-40.0)
    keep = columns["time"] < linearity.T_SETTLE + 0.5 * linearity.T_BEAT
    write_table(tmp_path / "run.dat", {name: values[keep] for name, values in columns.items()})
    result = linearity.outcome("two_tone", 3, tmp_path / "run.dat", "", 0)
    assert result["status"] == "failed" and "before its window closed" in result["reason"]


def test_core_kind_from_the_netlist_label():
    assert linearity.core_kind("* lna_core, extracted by Magic\n.subckt lna_core b1 e1\n") == "extracted"
    assert linearity.core_kind("* lna_core\n.subckt lna_core b1 e1\n") == "schematic"
    with pytest.raises(MeasurementError):
        linearity.core_kind("* hbt_bias\n.subckt hbt_bias a b\n")


def test_bench_without_its_inputs_fails(tmp_path):
    code, figures, text = run_post("sniffhold.linearity", tmp_path, ROOT, {"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert code != 0 and not figures and "names no file" in text


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------


def corner_record(corner, p1db):
    runs = [{"mode": mode, "kind": "compression", "status": "complete", "reason": None, "gain_db": 20.0,
             "p1db_dbm": p1db[mode], "last_dbm": -12.0, "cpu_s": 300.0} for mode in p1db]
    return {"corner": corner, "core": "schematic", "runs": runs, "seconds": 60.0, "error": None}


def test_goal_takes_the_least_margin_in_either_order():
    sys.path.insert(0, str(ROOT / "linearity"))
    import record

    low = corner_record("typical", {1: -10.0, 2: -22.0, 3: -23.0, 4: -21.0})
    high = corner_record("fast_hot", {1: -18.0, 2: -22.0, 3: -23.0, 4: -21.0})
    for records in ([low, high], [high, low]):
        verdict, least = record.goal(records, 1)
        assert verdict == "met" and float(least) == pytest.approx(-18.0 - record.ENTRY_DBM["fast_hot"][1])
    high["runs"][0]["p1db_dbm"] = record.ENTRY_DBM["fast_hot"][1] - 0.5
    assert record.goal([low, high], 1)[0] == "missed"
    del low["runs"][0]["p1db_dbm"]
    low["runs"][0]["p1db_above_dbm"] = 0.0
    assert record.goal([low, high], 1) == ("missed", "-0.5")
    high["runs"][0]["p1db_dbm"] = 10.0
    assert record.goal([low, high], 1) == ("met", f"at least {-record.ENTRY_DBM['typical'][1]:.1f}")
    del low["runs"][2]["p1db_dbm"]
    assert record.goal([low, high], 3)[0].startswith("not shown")
    assert record.goal([low, high], 4)[0].startswith("met")
