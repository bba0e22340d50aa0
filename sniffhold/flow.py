# ---------------------------------------------------------------------------
# flow.py  ORFS flow of the gain controller and its figures
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "gain_controller" / "base"
KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
COUNT_KEYS = ("check_setup_lines", "antenna_nets")
SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")
SLACK_LIMIT_NS = 1e3            # OpenSTA reports an unconstrained design as 1e30


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or garbled."""


# ---------------------------------------------------------------------------
# Detailed routing
# ---------------------------------------------------------------------------

def route_violations(log_text, drc_text):
    """Violations left by detailed routing, from its log and its DRC report, which must agree."""
    done = log_text.find("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise FlowError("the routing log does not say that detailed routing completed")

    counts = []
    for line in log_text[:done].splitlines():
        if "Number of violations" not in line:
            continue
        match = re.fullmatch(r"\s*\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
        if not match:
            raise FlowError(f"unreadable violation count in the routing log: {line.strip()!r}")
        counts.append(int(match[1]))
    if not counts:
        raise FlowError("the routing log gives no violation count")

    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed != counts[-1]:
        raise FlowError(f"the routing log ends with {counts[-1]} violations but its DRC report lists {listed}")
    return counts[-1]


# ---------------------------------------------------------------------------
# Slack reports
# ---------------------------------------------------------------------------

def corner_figures(text, corner):
    """The figures of one corner's section in a report written by flow/slack.tcl."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"section corner {corner}"]
    if len(starts) != 1:
        raise FlowError(f"the slack report holds {len(starts)} sections for corner {corner}")
    ends = [index for index, line in enumerate(lines) if index > starts[0] and line.strip() == "section end"]
    if not ends:
        raise FlowError(f"the {corner} section of the slack report is not closed")
    end = ends[0]

    figures = {}
    for line in lines[starts[0] + 1:end]:
        if line.startswith("check_setup "):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in COUNT_KEYS + SLACK_KEYS:
            raise FlowError(f"unreadable line in the {corner} section: {line!r}")
        if words[0] in figures:
            raise FlowError(f"{words[0]} is given twice at {corner}")
        figures[words[0]] = read_number(words[0], words[1], corner)

    missing = [key for key in COUNT_KEYS + SLACK_KEYS if key not in figures]
    if missing:
        raise FlowError(f"the {corner} section lacks {', '.join(missing)}")
    if figures["check_setup_lines"]:
        raise FlowError(f"check_setup finds {figures['check_setup_lines']} problem lines at {corner}")
    return figures


def read_number(key, word, corner):
    if key in COUNT_KEYS:
        if not re.fullmatch(r"\d+", word):
            raise FlowError(f"{key} at {corner} is not a count: {word!r}")
        return int(word)
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{key} at {corner} is not a number: {word!r}") from None
    if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
        raise FlowError(f"{key} at {corner} is {word}, so no path was timed")
    return value


def worst_of(per_corner):
    """The least slacks and the most antenna violations over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    worst = {key: min(figures[key] for figures in per_corner.values()) for key in SLACK_KEYS}
    worst["antenna_nets"] = max(figures["antenna_nets"] for figures in per_corner.values())
    return worst


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    return path.read_text(errors="replace")


def environment_folder(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} does not name a folder")
    return Path(value)


def run_flow(work):
    done = subprocess.run(["bash", str(FLOW_DIR / "run.sh"), str(work)], cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh stopped with exit code {done.returncode}")


def time_corner(work, corner, liberty):
    report = work / f"slack_{corner}.rpt"
    environment = dict(os.environ, FLOW_RESULTS=str(work / "results" / STAGE),
                       FLOW_SDC=str(FLOW_DIR / "gain_controller.sdc"),
                       FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty))
    with open(report, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "slack.tcl")],
                              cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner stopped with exit code {done.returncode}, see {report}")
    return corner_figures(read_report(report), corner)


def measure(work):
    kit = environment_folder("PDK_ROOT") / KIT_LIBERTY
    run_flow(work)

    violations = route_violations(read_report(work / "logs" / STAGE / "5_2_route.log"),
                                  read_report(work / "reports" / STAGE / "5_route_drc.rpt"))
    per_corner = {corner: time_corner(work, corner, kit / liberty) for corner, liberty in CORNERS.items()}
    worst = worst_of(per_corner)
    return {
        "route_violations": violations + worst["antenna_nets"],
        "setup_slack_ns": worst["setup_slack_ns"],
        "hold_slack_ns": worst["hold_slack_ns"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the ORFS flow of the gain controller and print its figures.")
    parser.add_argument("--out", help="work folder of the flow (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.out:
            work = Path(arguments.out).resolve()
            work.mkdir(parents=True, exist_ok=True)
        else:
            work = environment_folder("SIGNOFF_DIR").resolve()
        figures = measure(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
