# ---------------------------------------------------------------------------
# burst_record.py  burst bench at three corners into doc/burst.rst
# ---------------------------------------------------------------------------
import argparse
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ("typical", "slow_cold", "fast_hot")
REPORT = Path("doc/burst.rst")


def folder_of(corner, tag=""):
    return f"build/signoff/burst_{corner}{tag}"


def run(config, corner):
    command = ["signoff", "sim", config, "burst", "--corner", corner, "--out", folder_of(corner)]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done.returncode


def collected(folder, corner):
    """The command and the lines that one burst run printed, from its run folder."""
    base = Path(folder) / "spec" / "burst" / corner
    log, cmd = base / "command.log", base / "command.log.cmd"
    if not log.is_file():
        raise SystemExit(f"burst_record: {log} is missing")
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    command = cmd.read_text().strip() if cmd.is_file() else "unknown"
    return command, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="burst/burst.toml")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--collect", nargs="*", metavar="CORNER=FOLDER",
                        help="write the record from finished runs instead of running")
    parser.add_argument("--note", default="", help="a sentence on how the collected runs were made")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()

    if arguments.collect is None:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            list(pool.map(lambda corner: run(arguments.config, corner), CORNERS))
        runs = [(corner, folder_of(corner)) for corner in CORNERS]
        origin = f"`make burst` on commit {commit}"
    else:
        runs = [tuple(item.split("=", 1)) for item in arguments.collect]
        origin = f"runs of the burst bench collected by `{' '.join(map(shlex.quote, sys.argv))}`"

    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. burst.rst  largest burst in mode 4, written by scripts/burst_record.py",
        ".. ---------------------------------------------------------------------------",
        "",
        "=====================================",
        "Largest burst before the loop acts",
        "=====================================",
        "",
        "The macro starts in mode 4 after reset and blanking, and an abrupt 5.2 GHz burst (0.2 ns edge)",
        "then runs for 150 ns while the controller acts. The levels are tried from the lowest up, and the",
        "first run that stops ends the search. The sg13_lv figure is the largest voltage across any two",
        "terminals of any sg13_lv device during the burst, and the npn13G2 figure is the largest",
        "collector-emitter voltage. The core is the drawn core, extracted, as signoff/sniffhold.toml names it.",
        "",
        f"These results come from {origin}. Each run names its own command and corner below.",
        "",
    ]
    if arguments.note:
        lines += [arguments.note, ""]
    for corner, folder in runs:
        command, output = collected(folder, corner)
        lines += [corner, "-" * len(corner), "", f"Command (in {folder}): ``{command}``", "", "::", ""]
        lines += [f"    {line}" for line in output] + [""]
    REPORT.write_text("\n".join(lines))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
