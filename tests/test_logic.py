# ---------------------------------------------------------------------------
# test_logic.py  logic bench and reset test wrappers
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sniffhold import logic
from sniffhold.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
HOLD_FAULT = ROOT / "tests" / "faults" / "logic_hold63.patch"


def bench_log(counts, randoms=(0, 0, 0), samples=1000, extra=""):
    lines = [f"CASE {name} failures={count}" for name, count in zip(logic.CASES, counts)]
    lines += [f"CASE random_seed{index} failures={count}" for index, count in enumerate(randoms)]
    total = sum(counts) + sum(randoms)
    lines += [extra, f"DONE failures={total} samples={samples}"]
    return "\n".join(lines) + "\n"


def reset_log(scenario, unknown, samples=500):
    return f"DONE scenario={scenario} unknown={unknown} samples={samples}\n"


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

def test_bench_log_known_answer():
    counts = [0] * len(logic.CASES)
    counts[3] = 5
    failures, cases = logic.parse_bench(bench_log(counts, randoms=(0, 2, 0)))
    assert failures == 7
    assert cases["pd_short_pulse"] == 5
    assert cases["random_seed1"] == 2


@pytest.mark.parametrize("text", [
    "",
    "CASE reset failures=0\n",
    bench_log([0] * len(logic.CASES), samples=0),
    bench_log([0] * (len(logic.CASES) - 1)),
    bench_log([0] * len(logic.CASES), randoms=(0, 0)),
    bench_log([0] * len(logic.CASES), extra="TIMEOUT at 5000.0 ns"),
    bench_log([0] * len(logic.CASES), extra="CASE reset failures=0"),
    bench_log([0] * len(logic.CASES)).replace("DONE failures=0", "DONE failures=3"),
    bench_log([0] * len(logic.CASES)).replace("DONE failures=0", "DONE failures=x"),
], ids=["empty", "no_done", "no_samples", "case_missing", "random_missing", "timeout", "twice",
        "sum_differs", "garbled"])
def test_bench_log_rejected(text):
    with pytest.raises(MeasurementError):
        logic.parse_bench(text)


def test_reset_log_known_answer():
    assert logic.parse_reset(reset_log(2, 13), 2) == 13
    assert logic.parse_reset(reset_log(0, 0), 0) == 0


@pytest.mark.parametrize("text", [
    "",
    reset_log(1, 0),
    reset_log(2, 0, samples=0),
    reset_log(2, 0) + reset_log(2, 0),
    "ERROR no +scenario given\n" + reset_log(2, 0),
    "DONE scenario=2 unknown=? samples=5\n",
], ids=["empty", "other_scenario", "no_samples", "twice", "error", "garbled"])
def test_reset_log_rejected(text):
    with pytest.raises(MeasurementError):
        logic.parse_reset(text, 2)


# ---------------------------------------------------------------------------
# Figures over the two views and the scenarios
# ---------------------------------------------------------------------------

def fake_views(monkeypatch, texts):
    monkeypatch.setattr(logic, "build_gates", lambda folder: Path(folder) / "gates.v")
    monkeypatch.setattr(logic, "simulate", lambda folder, name, top, sources, plusargs=(): texts[name])


@pytest.mark.parametrize("rtl, gates", [(4, 1), (1, 4)])
def test_bench_sums_views(monkeypatch, tmp_path, rtl, gates):
    counts = [0] * len(logic.CASES)
    fake_views(monkeypatch, {
        "logic_rtl": bench_log(counts, randoms=(rtl, 0, 0)),
        "logic_gates": bench_log(counts, randoms=(0, 0, gates)),
    })
    figures = logic.logic_bench(tmp_path)
    assert figures == {"failures_rtl": rtl, "failures_gates": gates, "failures": 5}


def test_reset_sums_scenarios(monkeypatch, tmp_path):
    fake_views(monkeypatch, {f"reset_{scenario}": reset_log(scenario, 10 ** scenario)
                             for scenario in range(logic.RESET_SCENARIOS)})
    assert logic.reset_test(tmp_path)["unknown_outputs"] == 1111


# ---------------------------------------------------------------------------
# Tools that do not run
# ---------------------------------------------------------------------------

def test_missing_simulator(monkeypatch, tmp_path, in_root):
    monkeypatch.setattr(logic, "IVERILOG", "nokit-iverilog")
    with pytest.raises(MeasurementError, match="did not run"):
        logic.simulate(tmp_path, "reset_0", "reset_tb", [logic.RESET_BENCH, CASES / "unreset_controller.sv"])


@pytest.mark.parametrize("script", ["exit 1", "echo 'DONE failures=0'"], ids=["fails", "garbled"])
def test_broken_simulator(monkeypatch, tmp_path, in_root, script):
    fake = tmp_path / "vvp"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setattr(logic, "VVP", str(fake))
    with pytest.raises(MeasurementError):
        text = logic.simulate(tmp_path, "logic_rtl", "logic_tb", [logic.BENCH, logic.MODEL, logic.RTL])
        logic.parse_bench(text)


def test_missing_kit(monkeypatch, tmp_path, in_root):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasurementError, match="kit model"):
        logic.simulate(tmp_path, "logic_rtl", "logic_tb", [logic.BENCH, logic.MODEL, logic.RTL])


def test_missing_source(tmp_path, in_root):
    with pytest.raises(MeasurementError, match="missing"):
        logic.simulate(tmp_path, "logic_rtl", "logic_tb", [logic.BENCH, logic.MODEL, CASES / "absent.sv"])


def test_no_run_folder(monkeypatch, in_root):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["bench"]) == 1
    assert logic.main(["nokit"]) == 2


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------

def test_unreset_stub(tmp_path, in_root):
    """A stub whose mode[1] is never known gives one unknown bit per sample."""
    text = logic.simulate(tmp_path, "reset_0", "reset_tb",
                          [logic.RESET_BENCH, CASES / "unreset_controller.sv"], ["+scenario=0"])
    samples = int(text.split("samples=")[1].split()[0])
    assert samples > 1000
    assert logic.parse_reset(text, 0) == samples


def test_short_hold_stub(tmp_path, in_root):
    """A controller with no blanking and no hold fails every rule case, and no bubble case."""
    text = logic.simulate(tmp_path, "logic_rtl", "logic_tb",
                          [logic.BENCH, logic.MODEL, CASES / "short_hold_controller.sv"])
    failures, cases = logic.parse_bench(text)
    for name in ("blanking_reset", "blanking_pd", "pd_short_pulse", "climb", "mode1_exit",
                 "alternating", "pd_in_climb"):
        assert cases[name] > 0, name
    assert cases["attack"] == 0 and cases["bubbles"] == 0
    assert failures > 1000


def run_module(mode, folder, cwd):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "sniffhold.logic", mode], cwd=cwd, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = int(value)
    return done.returncode, figures, done.stdout + done.stderr


def test_controller_passes(tmp_path):
    code, figures, output = run_module("bench", tmp_path, ROOT)
    assert code == 0, output
    assert figures == {"failures_rtl": 0, "failures_gates": 0, "failures": 0}
    code, figures, output = run_module("reset", tmp_path, ROOT)
    assert code == 0, output
    assert figures["unknown_outputs"] == 0


def test_hold_fault_caught(tmp_path):
    """The planted one-cycle-short hold fails on both views."""
    copy = tmp_path / "copy"
    for folder in ("rtl", "synth", "logic"):
        shutil.copytree(ROOT / folder, copy / folder)
    patched = subprocess.run(["patch", "-p1", "-i", str(HOLD_FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    (tmp_path / "run").mkdir()
    code, figures, output = run_module("bench", tmp_path / "run", copy)
    assert code == 0, output
    assert figures["failures_rtl"] > 0 and figures["failures_gates"] > 0
    assert figures["failures"] == figures["failures_rtl"] + figures["failures_gates"]
