# ---------------------------------------------------------------------------
# test_waves.py  stop detection and run length of ngspice runs
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from sniffhold.waves import MeasurementError, deck_inputs, ran_to, stopped

CASES = Path(__file__).parent / "cases" / "waves"


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def test_recovered_operating_point_is_not_a_stop():
    log = (CASES / "op_recovered.log").read_text()
    assert "singular matrix" in log
    assert not stopped(log)


@pytest.mark.parametrize("name", ["tran_stopped.log", "tran_error.log"])
def test_stops_are_found(name):
    assert stopped((CASES / name).read_text())


def test_error_inside_a_word_is_not_a_stop():
    assert not stopped("Note: 0 errors in the deck\nterror = 1\n")


# ---------------------------------------------------------------------------
# Run length
# ---------------------------------------------------------------------------
def test_run_that_reaches_its_end_passes():
    ran_to(numpy.linspace(0, 100e-9, 51), 100e-9, "hold")


def test_run_that_ends_early_fails():
    with pytest.raises(MeasurementError, match="50.000 ns"):
        ran_to(numpy.linspace(0, 50e-9, 26), 100e-9, "hold")


def test_empty_table_fails():
    with pytest.raises(MeasurementError, match="no time point"):
        ran_to(numpy.array([]), 100e-9, "hold")


def test_deck_inputs_need_both_files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(MeasurementError):
        deck_inputs()
    netlist.write_text("* cells\n")
    assert deck_inputs() == (str(header), str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    with pytest.raises(MeasurementError):
        deck_inputs()
