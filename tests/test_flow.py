# ---------------------------------------------------------------------------
# test_flow.py  routing and slack figures of the controller flow
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sniffhold import flow
from sniffhold.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Detailed routing
# ---------------------------------------------------------------------------

def test_clean_route_takes_the_last_iteration():
    assert flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_violations_left_by_the_router():
    assert flow.route_violations(case("route_left.log"), case("route_left_drc.rpt")) == 2


def test_log_and_drc_report_must_agree():
    with pytest.raises(FlowError, match="lists 2"):
        flow.route_violations(case("route_clean.log"), case("route_left_drc.rpt"))
    with pytest.raises(FlowError, match="lists 0"):
        flow.route_violations(case("route_left.log"), case("route_clean_drc.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="completed"):
        flow.route_violations(case("route_unfinished.log"), "")


def test_garbled_violation_count_fails():
    with pytest.raises(FlowError, match="unreadable"):
        flow.route_violations(case("route_garbled.log"), "")


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ---------------------------------------------------------------------------
# Slack reports
# ---------------------------------------------------------------------------

def test_corner_figures_of_a_known_report():
    figures = flow.corner_figures(case("slack_slow.rpt"), "slow")
    assert figures == {"check_setup_lines": 0, "antenna_nets": 0, "setup_slack_ns": 1.5722, "hold_slack_ns": 0.3629}
    figures = flow.corner_figures(case("slack_fast.rpt"), "fast")
    assert figures["hold_slack_ns"] == -0.0125
    assert figures["antenna_nets"] == 1


def test_worst_corner_in_either_order():
    slow = flow.corner_figures(case("slack_slow.rpt"), "slow")
    fast = flow.corner_figures(case("slack_fast.rpt"), "fast")
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_of(per_corner)
        assert worst["setup_slack_ns"] == 1.5722
        assert worst["hold_slack_ns"] == -0.0125
        assert worst["antenna_nets"] == 1


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_of({})


def test_section_of_another_corner_fails():
    with pytest.raises(FlowError, match="0 sections"):
        flow.corner_figures(case("slack_slow.rpt"), "fast")


def test_duplicated_section_fails():
    with pytest.raises(FlowError, match="2 sections"):
        flow.corner_figures(case("slack_slow.rpt") * 2, "slow")


@pytest.mark.parametrize("name, message", [
    ("slack_garbled.rpt", "not a number"),
    ("slack_missing.rpt", "lacks hold_slack_ns"),
    ("slack_open.rpt", "not closed"),
    ("slack_unconstrained.rpt", "check_setup finds 2"),
    ("slack_untimed.rpt", "no path was timed"),
])
def test_bad_slack_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.corner_figures(case(name), "slow" if "corner slow" in case(name) else "fast")


def test_stray_line_in_a_section_fails():
    text = case("slack_slow.rpt").replace("antenna_nets      0", "antenna_nets      0\nworst slack max 1.2")
    with pytest.raises(FlowError, match="unreadable"):
        flow.corner_figures(text, "slow")


def test_repeated_figure_fails():
    text = case("slack_slow.rpt").replace("hold_slack_ns     0.3629", "hold_slack_ns     0.3629\nhold_slack_ns     0.1")
    with pytest.raises(FlowError, match="twice"):
        flow.corner_figures(text, "slow")


def test_fractional_count_fails():
    text = case("slack_slow.rpt").replace("antenna_nets      0", "antenna_nets      0.5")
    with pytest.raises(FlowError, match="not a count"):
        flow.corner_figures(text, "slow")


# ---------------------------------------------------------------------------
# Bench command
# ---------------------------------------------------------------------------

def run_bench(environment):
    return subprocess.run([sys.executable, "-m", "sniffhold.flow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = run_bench(environment)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_bench_with_a_broken_flow_fails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    work = tmp_path / "run"
    work.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(work), PDK_ROOT=str(kit), FLOW_HOME=str(tmp_path / "noflow"))
    done = run_bench(environment)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "flow/run.sh stopped" in done.stderr


def test_run_script_needs_the_flow_home(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run(["bash", "flow/run.sh", str(tmp_path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
