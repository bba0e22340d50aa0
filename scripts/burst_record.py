# ---------------------------------------------------------------------------
# burst_record.py  burst bench at three corners into doc/burst.rst
# ---------------------------------------------------------------------------
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ("typical", "slow_cold", "fast_hot")
REPORT = Path("doc/burst.rst")


def run(config, corner):
    command = ["signoff", "sim", config, "burst", "--corner", corner, "--out", f"build/signoff/burst_{corner}"]
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [line for line in (done.stdout + done.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return corner, " ".join(command), lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="burst/burst.toml")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda corner: run(arguments.config, corner), CORNERS))

    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. burst.rst  largest burst in mode 4, written by scripts/burst_record.py",
        ".. ---------------------------------------------------------------------------",
        "",
        "=====================================",
        "Largest burst before the loop acts",
        "=====================================",
        "",
        "The macro starts in mode 4 after reset and blanking, and an abrupt 5.2 GHz burst then runs for",
        "150 ns while the controller acts. The levels are tried from the lowest up, and the first run that",
        "stops ends the search. The sg13_lv figure is the largest voltage across any two terminals of any",
        "sg13_lv device during the burst, and the npn13G2 figure is the largest collector-emitter voltage.",
        "",
        f"These results come from `make burst` ({' and '.join(sorted({r[1].split()[2] for r in results}))}) "
        f"on commit {commit}{' with uncommitted changes' if state else ''}, with the core from that "
        "configuration (the drawn core, extracted, when the configuration names its layout).",
        "",
    ]
    for corner, command, output in results:
        lines += [corner, "-" * len(corner), "", f"Command: ``{command}``", "", "::", ""]
        lines += [f"    {line}" for line in output] + [""]
    REPORT.write_text("\n".join(lines))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
