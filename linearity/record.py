# ---------------------------------------------------------------------------
# record.py  linearity runs at three corners into doc/linearity.rst
# ---------------------------------------------------------------------------
import argparse
import json
import subprocess
import sys
import textwrap
import time
from pathlib import Path

CONFIG = Path("linearity/linearity.toml")
REPORT = Path("doc/linearity.rst")
OUT = Path("build/linearity")
CORNERS = ("typical", "slow_cold", "fast_hot")
MODES = (4, 3, 2, 1)

# Input levels (dBm) at which the loop enters modes 3, 2 and 1, that is T1, T2
# and T3 from the thresholds bench without mismatch on a 10 dB/us ramp, on the
# extracted core of commits 45335b3 (slow_cold) and 4d1338d (typical and
# fast_hot). Mode 4 is entered with no signal.
#
# The stage-2 base dividers and the Lc1 retune changed the mode-4 gain from
# RFIN to c1 at 5.2 GHz by +0.06, +0.70 and -0.48 dB at typical, slow_cold and
# fast_hot (AC runs of the extracted core before and after). The comparators
# read c1, so each level is moved by the negative of that change until the
# thresholds bench is run again on the slow ramp.
ENTRY_DBM = {
    "typical":   {3: -29.2, 2: -25.6, 1: -21.5},
    "slow_cold": {3: -31.9, 2: -28.3, 1: -24.0},
    "fast_hot":  {3: -26.9, 2: -23.4, 1: -19.5},
}


def run_corner(corner, base):
    folder = OUT / corner
    command = ["signoff", "sim", str(CONFIG), "linearity", "--corner", corner, "-D", f"base={base}",
               "--out", str(folder), "-j", "2"]
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    records = sorted(folder.rglob("linearity.json")) if folder.is_dir() else []
    if len(records) != 1:
        return {"corner": corner, "core": None, "runs": [], "seconds": seconds,
                "error": " ".join(lines[-3:]) or f"signoff exited with {done.returncode}"}
    record = json.loads(records[0].read_text())
    if record.get("corner") != corner:
        raise SystemExit(f"record.py: {records[0]} belongs to corner {record.get('corner')!r}, not {corner}")
    return record | {"seconds": seconds, "error": None}


def rst_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule, *body, rule]


def find_run(record, kind, mode):
    runs = [run for run in record["runs"] if run["kind"] == kind and run["mode"] == mode]
    return runs[0] if runs else None


def figure(run, key, unit_format="{:.1f}"):
    if run is None:
        return "no run"
    if key in run:
        return unit_format.format(run[key])
    if key == "p1db_dbm" and "p1db_above_dbm" in run:
        return f"above {run['p1db_above_dbm']:.1f}"
    return run["status"] if run["status"] != "complete" else "failed"


def p1db_margin(run, entry):
    """(P1dB less the entry level, whether it is only a lower bound), or None."""
    if run and "p1db_dbm" in run:
        return run["p1db_dbm"] - entry, False
    if run and "p1db_above_dbm" in run:
        return run["p1db_above_dbm"] - entry, True
    return None


def goal(records, mode):
    """Whether the mode's P1dB lies above its entry level at every corner, and the least margin as text."""
    runs = [find_run(record, "compression", mode) for record in records]
    if mode == 4:
        shown = all(p1db_margin(run, 0.0) is not None for run in runs)
        return ("met, entered with no signal" if shown else "not shown, a P1dB is missing"), ""
    margins = [p1db_margin(run, ENTRY_DBM[record["corner"]][mode]) for run, record in zip(runs, records)]
    if None in margins:
        return "not shown, a P1dB is missing", ""
    least, bound = min(margins)
    return ("met" if least > 0 else "missed"), ("at least " if bound else "") + f"{least:.1f}"


def report(records, command, commit, total_seconds):
    cores = {record["core"] for record in records if record["core"]}
    core = cores.pop() if len(cores) == 1 else "unknown"
    hashes = {record.get("sources") for record in records if not record["error"]}
    same_sources = ("Every corner ran the same netlists." if len(hashes) == 1
                    else "The corners ran different netlists, since the sources changed during the record.")
    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. linearity.rst  compression and intercept per mode, by linearity/record.py",
        ".. ---------------------------------------------------------------------------",
        "",
        "===================",
        "Sniffhold linearity",
        "===================",
        "",
        *textwrap.wrap(f"This file is generated by linearity/record.py. It was made by ``{command}`` from "
                       f"the sources at {commit}. lna_core ran as its {core} netlist and every other block "
                       f"as a schematic. {same_sources}", 80),
        "",
        "1 Method",
        "========",
        "",
        "The analog top runs on transistors in one fixed gain mode, its leg_en pins set",
        "through kit buffers, from a 50 ohm source into a 50 ohm load. Power is the",
        "source's available power and the power delivered to the load, each taken from",
        "an FFT over a whole number of periods of every tone. The compression run holds",
        "-45 dBm for 20 ns and then steps from -34 to 0 dBm in 2 dB steps of 10 ns, each",
        "read over 5 ns that end 1 ns before the next step. It ends once the output",
        "power, harmonics included, lies 3 dB below what the AC gain gives. P1dB is",
        "interpolated where the gain first lies 1 dB below its value at -45 dBm, and",
        "where the gain never does so up to 0 dBm it is given as above 0 dBm. Expansion",
        "is the largest rise of the gain above its value at -45 dBm over every level",
        "that the run reached (its last level is given in section 3). The",
        "two-tone run applies 5.18 and 5.20 GHz at equal level (-20 dBm a tone in mode 1,",
        "-40 dBm in the other modes) and reads one 50 ns beat period after 20 ns. IIP3 is",
        "the lower of the two sides' Pin + (Pfund - Pim3)/2.",
        "",
        "2 Results",
        "=========",
        "",
        "The small-signal gain, input P1dB and input IP3 of every mode and corner are",
        "given in the following table. The entry level is the input level at which the",
        "gain loop enters the mode, T1, T2 and T3 of the thresholds bench without",
        "mismatch on a 10 dB/us ramp (extracted core, design notes sections 5.2 and",
        "2.15), moved by the change of the gain from RFIN to c1 since those runs.",
        "",
    ]
    rows = []
    for mode in MODES:
        for record in records:
            compression = find_run(record, "compression", mode)
            two_tone = find_run(record, "two_tone", mode)
            entry = ENTRY_DBM.get(record["corner"], {}).get(mode)
            rows.append([mode, record["corner"], figure(compression, "gain_db", "{:.2f}"),
                         figure(compression, "expansion_db", "{:.2f}"), figure(compression, "p1db_dbm"),
                         figure(two_tone, "iip3_dbm"), "no signal" if mode == 4 else f"{entry:.1f}"])
    lines += rst_table(["Mode", "Corner", "Gain (dB)", "Expansion (dB)", "P1dB (dBm)", "IIP3 (dBm)", "Entry (dBm)"],
                       rows)
    lines += ["", "The goal of each mode is a P1dB above its entry level at every corner. The",
              "result is given in the following table.", ""]
    rows = []
    for mode in MODES:
        verdict, least = goal(records, mode)
        rows.append([mode, least, verdict])
    lines += rst_table(["Mode", "Least P1dB margin (dB)", "Goal"], rows)
    lines += ["", "3 Runs", "======", "",
              "Every ngspice run is listed in the following table, with the last compression",
              "level whose window it completed and the reason of any stop or failure.", ""]
    rows, notes = [], []
    for record in records:
        if record["error"]:
            rows.append(["all", record["corner"], "", "failed", "", "", "see note"])
            notes.append(f"{record['corner']}: {record['error']}")
            continue
        for run in record["runs"]:
            last = run.get("last_dbm")
            rows.append([run["mode"], record["corner"], run["kind"].replace("_", "-"), run["status"],
                         "" if last is None else f"{last:g}",
                         "" if run.get("cpu_s") is None else f"{run['cpu_s']:.0f}",
                         "" if not run["reason"] else f"note {len(notes) + 1}"])
            if run["reason"]:
                notes.append(f"mode {run['mode']} at {record['corner']}, {run['kind'].replace('_', '-')}: "
                             f"{run['reason']}")
    lines += rst_table(["Mode", "Corner", "Run", "Status", "Last level (dBm)", "CPU (s)", "Reason"], rows)
    if notes:
        lines += ["", "The reasons are as follows.", ""]
        lines += [f"{index}. {note}" for index, note in enumerate(notes, start=1)]
    per_corner = ", ".join(f"{record['corner']} {record['seconds'] / 60:.1f}" for record in records)
    lines += ["", f"The whole record took {total_seconds / 60:.1f} minutes on two cores ({per_corner} minutes).", ""]
    return "\n".join(lines)


def source_commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True).stdout.strip()
    if not head:
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes in the working tree" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="run the linearity bench at three corners")
    parser.add_argument("--config", default="signoff/sniffhold.toml", help="configuration that the bench is added to")
    parser.add_argument("--command", help="the command line to name in the report")
    arguments = parser.parse_args()
    if not Path(arguments.config).is_file():
        print(f"record.py: {arguments.config} is missing", file=sys.stderr)
        return 1
    commit = source_commit()
    start = time.monotonic()
    records = [run_corner(corner, arguments.config) for corner in CORNERS]
    command = arguments.command or f"python3 linearity/record.py --config {arguments.config}"
    REPORT.write_text(report(records, command, commit, time.monotonic() - start))
    failed = sum(1 for record in records if record["error"]) + sum(
        1 for record in records for run in record["runs"] if run["status"] != "complete")
    print(f"linearity: {failed} runs or corners failed or stopped; see {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
