# ---------------------------------------------------------------------------
# test_crossings.py  verdicts of the crossing-corner runs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

MET = ["sparam slow_hot: s21_m4_db=21.2",
       "row gain_max, met on the schematic: 21.2 dB (at least 16) at slow_hot",
       "row output_match, met on the schematic: -17.0 dB (at most -10) at slow_hot"]
MISSED = ["sparam fast_cold: s21_m4_db=15.2",
          "row gain_max, missed on the schematic: 15.2 dB (at least 16) at fast_cold",
          "row output_match, met on the schematic: -17.0 dB (at most -10) at fast_cold"]
NOT_MEASURED = ["sparam slow_bcs: the post of bench sparam exited with 1: see post.log",
                "row gain_max, not measured: 1 of 1 runs gave no value"]


def test_every_row_met():
    assert crossings.verdict(MET, 0) == "met"


def test_one_row_missed_in_either_place():
    assert crossings.verdict(MISSED, 1) == "missed"
    assert crossings.verdict(list(reversed(MISSED)), 1) == "missed"


def test_run_without_figure_fails():
    assert crossings.verdict(NOT_MEASURED, 1) == "failed"
    assert crossings.verdict(MET + NOT_MEASURED, 1) == "failed"


def test_figure_named_errors_is_not_an_error():
    flash = ["flash fast_cold: trip1_s=9.15e-08, order_errors=0, ramp1_dbm=-28.6",
             "row flash_order, met on the schematic: 0 (at most 0) at fast_cold"]
    assert crossings.verdict(flash, 0) == "met"
    stopped = ["power slow_hot: ngspice: Error: Transient op failed, timestep too small",
               "row active_power, met on the schematic: 14.0 mW (at most 16) at slow_hot"]
    assert crossings.verdict(stopped, 0) == "failed"


def test_nothing_printed_fails():
    assert crossings.verdict([], 0) == "failed"
    assert crossings.verdict(["garbled output"], 0) == "failed"


def test_crash_fails():
    assert crossings.verdict(MET, 2) == "failed"


def test_report_lists_every_corner():
    corners = crossings.crossing_corners(ROOT / "crossings/crossings.toml")
    names = [corner["name"] for corner in corners]
    assert names == ["slow_hot", "fast_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]
    results = [{"bench": "sparam", "corner": name, "command": f"signoff sim x sparam --corner {name}",
                "lines": MISSED if name == "fast_cold" else MET,
                "verdict": "missed" if name == "fast_cold" else "met", "seconds": 60.0} for name in names]
    text = crossings.report(results, corners, "abc1234")
    assert "sparam  met       missed     met" in text
    assert text.count("--corner") == len(names)


def test_operating_point_option_is_given_and_reported():
    startup = crossings.startup_lines(ROOT / "crossings/crossings.toml")
    assert startup == ["option noopiter"]
    corners = crossings.crossing_corners(ROOT / "crossings/crossings.toml")
    results = [{"bench": "power", "corner": corner["name"], "command": "signoff sim x power", "lines": MET,
                "verdict": "met", "seconds": 60.0} for corner in corners]
    assert "``option noopiter``" in crossings.report(results, corners, "abc1234", startup)
    assert "noopiter" not in crossings.report(results, corners, "abc1234")
