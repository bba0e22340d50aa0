# ---------------------------------------------------------------------------
# logic.py  gain controller logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

from .waves import MeasurementError, run_folder

RTL = Path("rtl/gain_controller.sv")
MODEL = Path("logic/gain_model.sv")
BENCH = Path("logic/logic_tb.sv")
RESET_BENCH = Path("logic/reset_tb.sv")
RTL_MAKEFILE = Path("synth/rtl.mk")
GATES = "gain_controller_gates.v"

IVERILOG = "iverilog"
VVP = "vvp"
MAKE = "make"

CASES = (
    "reset",
    "blanking_reset",
    "blanking_pd",
    "pd_short_pulse",
    "attack",
    "climb",
    "mode1_exit",
    "alternating",
    "pd_in_blanking",
    "pd_in_climb",
    "reset_in_pd",
    "bubbles",
)
RANDOM_RUNS = 3
RESET_SCENARIOS = 4


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def kit_models():
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    models = [stdcell / "verilog" / "sg13g2_stdcell.v", stdcell / "verilog" / "sg13g2_udp.v"]
    for path in models:
        if not path.is_file():
            raise MeasurementError(f"kit model {path} is missing")
    return models


def run(command, log):
    """Run a tool, keep its output in log, and return its standard output."""
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"{command[0]} did not run: {error}") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{' '.join(map(str, command))} returned {done.returncode}, see {log}\n"
                               f"{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def build_gates(folder):
    """Synthesise the gate netlist from the RTL into the run folder."""
    if not RTL_MAKEFILE.is_file():
        raise MeasurementError(f"{RTL_MAKEFILE} is missing")
    build = Path(folder) / "rtl"
    target = build / GATES
    run([MAKE, "-s", "-f", RTL_MAKEFILE, f"RTL_BUILD={build}", target], Path(folder) / "synthesis.log")
    if not target.is_file():
        raise MeasurementError(f"{target} was not written")
    return target


def simulate(folder, name, top, sources, plusargs=()):
    """Compile sources with the kit models and run them once, returning what vvp printed."""
    sources = [Path(path) for path in sources]
    for path in sources:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    image = Path(folder) / f"{name}.vvp"
    run([IVERILOG, "-g2012", "-s", top, "-o", image, *sources, *kit_models()],
        Path(folder) / f"{name}.compile.log")
    return run([VVP, "-n", image, *plusargs], Path(folder) / f"{name}.log")


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def parse_bench(text):
    """Failures of one logic bench run, checked against its case list."""
    if re.search(r"^(TIMEOUT|ERROR)", text, re.MULTILINE):
        raise MeasurementError("the logic bench stopped early")
    done = re.findall(r"^DONE failures=(\d+) samples=(\d+)$", text, re.MULTILINE)
    if len(done) != 1:
        raise MeasurementError("the logic bench printed no single DONE line")
    failures, samples = int(done[0][0]), int(done[0][1])
    if samples == 0:
        raise MeasurementError("the logic bench compared no sample")

    cases = {}
    for name, count in re.findall(r"^CASE (\w+) failures=(\d+)$", text, re.MULTILINE):
        if name in cases:
            raise MeasurementError(f"case {name} is reported twice")
        cases[name] = int(count)
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise MeasurementError(f"cases missing from the log: {', '.join(missing)}")
    randoms = [name for name in cases if name.startswith("random_")]
    if len(randoms) != RANDOM_RUNS or len(cases) != len(CASES) + RANDOM_RUNS:
        raise MeasurementError(f"the log holds {len(cases)} cases, expected {len(CASES) + RANDOM_RUNS}")
    if sum(cases.values()) != failures:
        raise MeasurementError(f"case failures add up to {sum(cases.values())}, DONE says {failures}")
    return failures, cases


def parse_reset(text, scenario):
    """Unknown output samples of one reset scenario."""
    if re.search(r"^ERROR", text, re.MULTILINE):
        raise MeasurementError(f"reset scenario {scenario} stopped early")
    done = re.findall(r"^DONE scenario=(\d+) unknown=(\d+) samples=(\d+)$", text, re.MULTILINE)
    if len(done) != 1 or int(done[0][0]) != scenario:
        raise MeasurementError(f"reset scenario {scenario} printed no DONE line of its own")
    if int(done[0][2]) == 0:
        raise MeasurementError(f"reset scenario {scenario} took no sample")
    return int(done[0][1])


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def logic_bench(folder):
    gates = build_gates(folder)
    figures = {}
    for view, design in (("rtl", RTL), ("gates", gates)):
        text = simulate(folder, f"logic_{view}", "logic_tb", [BENCH, MODEL, design])
        figures[f"failures_{view}"], cases = parse_bench(text)
        failing = [name for name, count in cases.items() if count]
        if failing:
            print(f"{view}: failing cases {', '.join(failing)}")
    figures["failures"] = figures["failures_rtl"] + figures["failures_gates"]
    return figures


def reset_test(folder):
    gates = build_gates(folder)
    figures = {}
    for scenario in range(RESET_SCENARIOS):
        text = simulate(folder, f"reset_{scenario}", "reset_tb", [RESET_BENCH, gates], [f"+scenario={scenario}"])
        figures[f"unknown_scenario{scenario}"] = parse_reset(text, scenario)
    figures["unknown_outputs"] = sum(figures.values())
    return figures


BENCHES = {"bench": logic_bench, "reset": reset_test}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m sniffhold.logic {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](run_folder())
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
