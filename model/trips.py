# ---------------------------------------------------------------------------
# trips.py  trips bench: the model's comparator block runs alone
# ---------------------------------------------------------------------------
# The comparator trips are parameters of the envelope model, taken from the
# same block runs as in the model bench: det - rep ramps past each tap in mode
# 4 and past the exit tap in mode 1, at two rates. This bench runs only those
# two short runs, so a slip in the ladder or the comparators shows in a
# figure of the model without the model bench's transistor ramp.
import os
import sys
from pathlib import Path

from sniffhold.waves import MeasurementError, run_folder, setting

from . import blocks

NAMES = ("cmp1", "cmp2", "cmp3", "exit")


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
        for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not path or not Path(path).is_file():
                raise MeasurementError(f"{name} does not name a file")
        trips, exit = blocks.comparator_runs(folder, header, netlist, vdd)
    except (MeasurementError, OSError) as error:
        print(f"trips: {error}", file=sys.stderr)
        return 1
    for name, trip in zip(NAMES, [*trips, exit]):
        print(f"{name}_rise_mv = {trip['rise_v'] * 1e3:.2f}")
        print(f"{name}_fall_mv = {trip['fall_v'] * 1e3:.2f}")
        print(f"{name}_delay_ns = {trip['delay_s'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
