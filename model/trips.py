# ---------------------------------------------------------------------------
# trips.py  trips bench: the model's comparator block runs alone
# ---------------------------------------------------------------------------
# The comparator trips are parameters of the envelope model, taken from the
# same block runs as in the model bench: det - rep ramps past each tap in mode
# 4 and past the exit tap in mode 1, at two rates. This bench runs only those
# two short runs, so a slip in the ladder or the comparators shows in a
# figure of the model without the model bench's transistor ramp.
import sys

from sniffhold.waves import MeasurementError, deck_inputs, run_folder, setting

from . import blocks

NAMES = ("cmp1", "cmp2", "cmp3", "exit")


def main():
    try:
        folder = run_folder()
        vdd = setting("SIGNOFF_VDD")
        header, netlist = deck_inputs()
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
