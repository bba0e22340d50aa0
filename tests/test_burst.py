# ---------------------------------------------------------------------------
# test_burst.py  search and mode of the burst bench
# ---------------------------------------------------------------------------
import numpy
import pytest

from sniffhold import burst
from sniffhold.waves import MeasurementError


def test_largest_passed_stops_at_the_first_failure():
    assert burst.largest_passed([(-16, True), (-14, True), (-12, False), (-10, True)]) == -14
    assert burst.largest_passed([(-10, True), (-12, False), (-14, True), (-16, True)]) == -14
    assert burst.largest_passed([(-16, False), (-14, True)]) is None


def test_end_mode_reads_both_bits():
    time = numpy.linspace(0, 1e-6, 101)
    high, low = numpy.full(101, 1.2), numpy.zeros(101)
    assert burst.end_mode(time, low, low, 1.2) == 1
    assert burst.end_mode(time, high, low, 1.2) == 2
    assert burst.end_mode(time, low, high, 1.2) == 3
    assert burst.end_mode(time, high, high, 1.2) == 4


def test_end_mode_takes_the_last_level():
    time = numpy.linspace(0, 1e-6, 101)
    falling = numpy.where(time < 0.5e-6, 1.2, 0.0)
    assert burst.end_mode(time, falling, falling, 1.2) == 1
    assert burst.end_mode(time, 1.2 - falling, 1.2 - falling, 1.2) == 4


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert burst.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
