# ---------------------------------------------------------------------------
# test_strong.py  gains, trips and device voltages of the strong bench
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from sniffhold import devices, strong
from sniffhold.waves import MeasurementError

NETLIST = """\
.subckt leaf a b vdd vss
XM1  a  b  vss vss sg13_lv_nmos w=1u l=0.13u
XM2  a  b  vdd vdd sg13_lv_pmos w=1u l=0.13u
xq1  vdd b  e   vss npn13G2 Nx=1   $ comment
.ends leaf
.subckt top in out vdd vss
xleaf in mid vdd vss leaf
XM3   out mid 0 vss sg13_lv_nmos w=1u l=0.13u ; comment
xhv   out mid 0 vss sg13_hv_nmos w=1u l=0.45u
.ends top
"""


# ---------------------------------------------------------------------------
# Fundamental and gain
# ---------------------------------------------------------------------------
# ngspice gives 20 to 30 points a cycle, so linear interpolation costs up to 0.5%
def tone(amplitude, phase=0.3, cycles=40, points=37):
    time = numpy.arange(cycles * points + 1) / (points * strong.F_RF)
    return time, amplitude * numpy.sin(2 * math.pi * strong.F_RF * time + phase) + 0.7


def test_fundamental_of_a_known_tone():
    time, volts = tone(0.25)
    assert strong.fundamental(time, volts, 2e-9, 7e-9) == pytest.approx(0.25, rel=5e-3)


def test_fundamental_ignores_harmonics():
    time, volts = tone(0.1)
    volts = volts + 0.05 * numpy.sin(4 * math.pi * strong.F_RF * time)
    assert strong.fundamental(time, volts, 1e-9, 6e-9) == pytest.approx(0.1, rel=5e-3)


def test_fundamental_outside_the_run_fails():
    time, volts = tone(0.1)
    with pytest.raises(MeasurementError):
        strong.fundamental(time, volts, 5e-9, 12e-9)
    with pytest.raises(MeasurementError):
        strong.fundamental(time, volts, 1e-9, 1.3e-9)


def test_gain_of_a_matched_through():
    # 0 dBm available gives 0.316 V amplitude into a matched 50 ohm load
    assert strong.gain_db(strong.EMF_0DBM / 2, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert strong.gain_db(strong.EMF_0DBM / 2 * 10 ** (-14 / 20) * 2, -14.0) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        strong.gain_db(0.0, -8.0)


# ---------------------------------------------------------------------------
# Trip levels
# ---------------------------------------------------------------------------
def test_trip_level_on_a_known_ramp():
    knots = strong.ramp_knots(-30.0, rate=50.0)
    time = numpy.linspace(0, knots[-1][0], 4001)
    when = knots[1][0] + 0.2e-6           # 10 dB into the ramp at 50 dB/us
    volts = numpy.where(time > when, 1.2, 0.0)
    assert strong.trip_level(time, volts, 0.6, knots) == pytest.approx(-20.0, abs=0.05)


def test_trip_level_set_before_the_ramp_fails():
    knots = strong.ramp_knots(-30.0)
    time = numpy.linspace(0, knots[-1][0], 101)
    with pytest.raises(MeasurementError):
        strong.trip_level(time, numpy.full(time.size, 1.2), 0.6, knots)


def test_trip_level_that_never_trips_fails():
    knots = strong.ramp_knots(-30.0)
    time = numpy.linspace(0, knots[-1][0], 101)
    with pytest.raises(MeasurementError):
        strong.trip_level(time, numpy.zeros(time.size), 0.6, knots)


def test_hold_knots_reach_each_level():
    knots = strong.hold_knots()
    for level, start, end in strong.STRONG:
        assert strong.level_at(knots, (start + end) / 2) == pytest.approx(level)


# ---------------------------------------------------------------------------
# Devices and their voltages
# ---------------------------------------------------------------------------
def test_flatten_names_nodes_as_ngspice_does():
    cells = devices.subcircuits(NETLIST)
    lv = devices.flatten(cells, "top", "xdut", ["rfin", "rfout", "vdd", "0"], devices.LV_MOS)
    found = {path: nodes for path, _, nodes in lv}
    assert found == {"xdut.xleaf.xm1": ["rfin", "xdut.mid", "0", "0"],
                     "xdut.xleaf.xm2": ["rfin", "xdut.mid", "vdd", "vdd"],
                     "xdut.xm3": ["rfout", "xdut.mid", "0", "0"]}
    hbt = devices.flatten(cells, "top", "xdut", ["rfin", "rfout", "vdd", "0"], devices.HBT)
    assert hbt == [("xdut.xleaf.xq1", "npn13g2", ["vdd", "xdut.mid", "xdut.xleaf.e", "0"])]


def test_flatten_with_wrong_port_count_fails():
    with pytest.raises(MeasurementError):
        devices.flatten(devices.subcircuits(NETLIST), "top", "xdut", ["a", "b"], devices.LV_MOS)
    with pytest.raises(MeasurementError):
        devices.flatten(devices.subcircuits(NETLIST), "missing", "xdut", [], devices.LV_MOS)


def test_worst_pair_in_both_orders():
    time = numpy.linspace(0, 1, 11)
    window = numpy.ones(time.size, dtype=bool)
    columns = {"v(a)": numpy.full(11, 1.0), "v(b)": numpy.full(11, 0.2), "v(c)": 1.5 * time}
    first = [("one", "sg13_lv_nmos", ["a", "b", "0", "0"]), ("two", "sg13_lv_nmos", ["c", "b", "0", "0"])]
    volts, where = devices.worst_pair(columns, first, window)
    assert where == "two" and volts == pytest.approx(1.5)
    volts, where = devices.worst_pair(columns, first[::-1], window)
    assert where == "two"


def test_worst_pair_takes_the_window_only():
    window = numpy.array([True, True, False])
    columns = {"v(a)": numpy.array([0.1, 0.2, 3.0])}
    volts, _ = devices.worst_pair(columns, [("one", "sg13_lv_nmos", ["a", "0", "0", "0"])], window)
    assert volts == pytest.approx(0.2)


def test_worst_vce_is_collector_less_emitter():
    window = numpy.ones(2, dtype=bool)
    columns = {"v(c)": numpy.array([1.5, 1.4]), "v(e)": numpy.array([0.6, 0.7]), "v(b)": numpy.zeros(2)}
    low = ("low", "npn13g2", ["e", "b", "c", "0"])       # emitter above collector
    high = ("high", "npn13g2", ["c", "b", "e", "0"])
    assert devices.worst_vce(columns, [low, high], window) == (pytest.approx(0.9), "high")
    assert devices.worst_vce(columns, [high, low], window) == (pytest.approx(0.9), "high")


def test_missing_vector_fails():
    with pytest.raises(MeasurementError):
        devices.worst_pair({}, [("one", "sg13_lv_nmos", ["a", "0", "0", "0"])], numpy.ones(1, dtype=bool))


def test_node_with_odd_characters_fails():
    with pytest.raises(MeasurementError):
        devices.probes([("one", "sg13_lv_nmos", ["xdut.a#1", "0", "0", "0"])])


def test_soa_warnings_are_counted():
    log = ("Instance: q.x1.qnpn13g2 Model: x1:npn13g2_nx_vbic Time: 6.0e-09 |Vce|=1.61 has exceeded Vce_max=1.6\n"
           "Instance: q.x2.qnpn13g2 Model: x2:npn13g2_nx_vbic Time: 7.0e-09 |Vbc|=5.2 has exceeded Vbc_max=5.1\n"
           "Note: no warnings here\n")
    assert strong.soa_warnings(log) == 2
    assert strong.soa_warnings("") == 0
