# ---------------------------------------------------------------------------
# thresholds.py  input-referred mode thresholds under mismatch
# ---------------------------------------------------------------------------
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from .waves import MeasurementError, SUPPLIES, read_table, run_folder, setting, value_at

FLASH = ("v(flash0)", "v(flash1)", "v(flash2)")
PROBES = ("v(xdut.c1)", "v(xdut.vdet)", "v(xdut.vrep)", "v(level)")


def ramp_schedule(rate_db_per_us, p_start=-33.0, fall_db_per_us=100.0):
    """No signal until t_on, the first level until t_start, then the ramp at this rate; once comparator 3
    is set the level falls at the fall rate, at most to p_floor, until comparator 1 is clear.

    The sign-off ramp runs from -33 dBm, below the static T1 of every
    sample at slow_cold, to at most -14 dBm, past the highest T3 with the
    ramp's lag. t_end bounds a run that climbs to -14 dBm and falls to the
    floor."""
    p_stop, p_floor, t_start = -14.0, -45.0, 45e-9
    t_stop = t_start + (p_stop - p_start) / rate_db_per_us * 1e-6
    return {"p_start": p_start, "p_stop": p_stop, "p_floor": p_floor, "t_on": 25e-9, "t_start": t_start,
            "t_stop": t_stop, "fall": fall_db_per_us,
            "t_end": t_stop + (p_stop - p_floor) / fall_db_per_us * 1e-6 + 15e-9}


def exit_schedule(t3_dbm, fall_db_per_us=100.0):
    """Mode 1 from the start: no signal until t_on, then 3 dB under the run's own T3, held while the
    detector settles, then falling at the rate until comparator 3 leaves mode 1, at most to p_floor."""
    p_hold, p_floor, t_on, t_fall = t3_dbm - 3.0, -45.0, 25e-9, 90e-9
    return {"p_hold": p_hold, "p_floor": p_floor, "t_on": t_on, "t_fall": t_fall, "fall": fall_db_per_us,
            "t_end": t_fall + (p_hold - p_floor) / fall_db_per_us * 1e-6}


# Sign-off ramps at 100 dB/us from -33 dBm and falls at 100 dB/us.
# THRESHOLDS_RATE_DB_US and THRESHOLDS_START_DBM set a slower, longer ramp
# for the comparison with near-static levels in the design notes, run
# outside sign-off, and THRESHOLDS_FALL_DB_US does the same for both falls;
# every run prints the ramps that it used.
RATE_DB_PER_US = float(os.environ.get("THRESHOLDS_RATE_DB_US", "100"))
START_DBM = float(os.environ.get("THRESHOLDS_START_DBM", "-33"))
FALL_DB_PER_US = float(os.environ.get("THRESHOLDS_FALL_DB_US", "100"))
RAMP = ramp_schedule(RATE_DB_PER_US, START_DBM, FALL_DB_PER_US)
F_RF = 5.2e9
EMF_0DBM = math.sqrt(8 * 50 * 1e-3)

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# source, load and the comparators' next stage, alike in both decks
MACRO = """\
vacin  emf    emfac  dc 0 ac 1
rsrc   emfac  rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2  sniffhold_analog
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1
"""

DECK = """\
* thresholds {label}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"

""" + SUPPLIES + """rpd    pd     0      100

* mode 4 through kit buffers
xleg0  leg_en0 0    vdd 0  sg13g2_buf_1
xleg1  leg_en1 0    vdd 0  sg13g2_buf_1
xleg2  leg_en2 vdd  vdd 0  sg13g2_buf_1

* no signal, the ramp's first level, then the ramp, linear in dBm, until the
* time held by vpeak, which the control section sets when comparator 3 trips;
* from there the level falls
vpeak  peak   0  dc 1
blevel level  0  v = (time < v(peak)) ? min({p_stop}, {p_start} + ({p_stop}-{p_start}) * max(0, time-{t_start})
+                    / ({t_stop}-{t_start}))
+                    : max({p_floor}, min({p_stop}, {p_start} + ({p_stop}-{p_start}) * max(0, v(peak)-{t_start})
+                    / ({t_stop}-{t_start})) - {fall} * 1e6 * max(0, time - v(peak)))
* the operating point's first Newton steps see the level's steep slope in the
* peak time, so the amplitude takes the level within the ramp's own bounds
brf    emf    0  v = {emf0} * (time > {t_on}) * pow(10, min({p_stop}, max({p_floor}, v(level))) / 20)
+                    * sin(6.283185307 * {f_rf} * time)
""" + MACRO + """
* the RF ramp is costly, so the transient takes ngspice's default reltol; both
* runs of a sample share its numerical error
.option reltol=1e-3

.control
set num_threads=1
ac lin 1 {f_rf} {f_rf}
let s1gain_db = db(v(xdut.c1))
print s1gain_db
* the level rises until the third comparator has tripped, then falls until
* the first is clear, and nothing is measured after that
stop when v(flash2) > {v_stop}
tran 10p {t_end} 0 1n
let peak_s = time[length(time) - 1]
print peak_s
alter vpeak dc = peak_s
delete all
stop when v(flash0) < {v_low}
resume
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
.end
"""


# Comparator 3 takes the exit tap in mode 1, and the loop leaves mode 1 when
# it falls. The macro is held in mode 1 from the start, since the detector
# releases from the T3 level at its discharge slew, far slower than it
# attacks. The deck keeps the main deck's instances in their order, so the
# macro draws the same mismatch in both runs of a sample.
EXIT_DECK = """\
* thresholds exit {label}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"

""" + SUPPLIES + """rpd    pd     0      100

* mode 1 through kit buffers
xleg0  leg_en0 0    vdd 0  sg13g2_buf_1
xleg1  leg_en1 0    vdd 0  sg13g2_buf_1
xleg2  leg_en2 0    vdd 0  sg13g2_buf_1

* no signal, then a level held under T3, then falling, linear in dBm
blevel level  0  v = max({p_floor}, {p_hold} - {fall} * 1e6 * max(0, time - {t_fall}))
brf    emf    0  v = {emf0} * (time > {t_on}) * pow(10, v(level) / 20) * sin(6.283185307 * {f_rf} * time)
""" + MACRO + """
.option reltol=1e-3

.control
set num_threads=1
* nothing is measured after comparator 3 has left mode 1
stop when time > {t_fall} when v(flash2) < {v_low}
tran 10p {t_end} 0 1n
rusage all
set wr_singlescale
set wr_vecnames
wrdata {table} v(flash2) v(level)
.endc
.end
"""


def mismatch_free(header):
    """The same corner's header with every _mismatch section replaced by its plain one."""
    lines = header.split("\n")
    changed = [re.sub(r"(?i)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", line) for line in lines]
    if changed == lines:
        raise MeasurementError("the header loads no _mismatch section, so no mismatch-free run can be derived")
    return "\n".join(changed)


def ramp_level(time, ramp=RAMP):
    share = (numpy.asarray(time) - ramp["t_start"]) / (ramp["t_stop"] - ramp["t_start"])
    return ramp["p_start"] + numpy.clip(share, 0.0, 1.0) * (ramp["p_stop"] - ramp["p_start"])


def crossing(time, volts, threshold, after, rising=True):
    """Time of the first crossing of threshold in one direction after a time, by interpolation."""
    high = volts > threshold
    start = numpy.flatnonzero(time >= after)
    if not len(start):
        raise MeasurementError(f"the run ends before {after:.4g} s")
    if high[start[0]] == rising:
        raise MeasurementError(f"a comparator is already {'set' if rising else 'clear'} at {after:.4g} s")
    edges = numpy.flatnonzero((high[:-1] != rising) & (high[1:] == rising) & (time[1:] > after))
    if not len(edges):
        raise MeasurementError(f"a comparator never {'trips' if rising else 'releases'} after {after:.4g} s")
    index = edges[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def trip_times(time, volts, vdd):
    """Time of the first rising crossing of vdd/2 after the ramp starts."""
    return crossing(time, volts, vdd / 2, RAMP["t_start"])


def fall_levels(time, flashes, level, peak, vdd):
    """Levels at which comparators 1 and 2 fall once the level falls from its peak, in that order."""
    return [float(numpy.interp(crossing(time, volts, vdd / 2, peak, rising=False), time, level))
            for volts in flashes]


def peak_time(text):
    """The time at which the mode-4 run's level turned to fall, as its control section printed it."""
    found = re.search(r"(?m)^peak_s\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError("the mode-4 run printed no time at which its level turned to fall")
    return float(found[1])


def exit_time(time, flash2, vdd, schedule):
    """Time at which comparator 3 leaves mode 1, its first falling crossing of vdd/2 once the level falls.
    It must be set when the fall starts, or the held level lies under the exit."""
    if value_at(time, flash2, schedule["t_fall"]) < vdd / 2:
        raise MeasurementError("comparator 3 is not set in mode 1 when the level starts to fall")
    return crossing(time, flash2, vdd / 2, schedule["t_fall"], rising=False)


def deviations(sampled, nominal):
    """Each trip's distance from its mismatch-free level, whichever side it lies."""
    if len(sampled) != len(nominal):
        raise MeasurementError("the sampled and mismatch-free runs hold different trips")
    return [abs(level - reference) for level, reference in zip(sampled, nominal)]


def envelope(time, volts, when, periods=4):
    """Half the peak-to-peak swing over a few RF periods just before a time."""
    window = (time > when - periods / F_RF) & (time <= when)
    if window.sum() < 8:
        raise MeasurementError("too few samples to measure an RF amplitude")
    return float((volts[window].max() - volts[window].min()) / 2)


def run_cost(text):
    """CPU seconds and accepted time points of a run, from its rusage lines."""
    seconds = re.search(r"(?m)^Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    points = re.search(r"(?mi)^(?:tranpoints|Transient timepoints)\s*=\s*(\d+)", text)
    if not seconds or not points:
        raise MeasurementError("the run printed no analysis time or time-point count")
    return float(seconds[1]), int(points[1])


def ngspice(folder, label, deck):
    (folder / f"{label}.sp").write_text(deck)
    with open(folder / f"{label}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = (folder / f"{label}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", text):
        raise MeasurementError(f"ngspice failed in the {label} run; see {folder / (label + '.log')}")
    return text


def simulate(folder, label, header, netlist, root):
    """Both runs of one sample; returns (T1, T2, T3, the falling trips of comparators 1 and 2 in mode 4
    and the mode-1 exit in dBm, stage-1 gain in dB, c1 amplitude and detector change at T1, CPU seconds
    and time points of both runs)."""
    table = f"{label}.dat"
    (folder / f"{label}.header.spice").write_text(header)
    vdd = setting("SIGNOFF_VDD")
    values = dict(RAMP, label=label, header=folder / f"{label}.header.spice", netlist=netlist, root=root,
                  emf0=EMF_0DBM, f_rf=F_RF, table=table, columns=" ".join(FLASH + PROBES), v_stop=0.9 * vdd,
                  v_low=0.1 * vdd)
    text = ngspice(folder, label, DECK.format(**values))
    gain = re.search(r"(?m)^s1gain_db\s*=\s*(\S+)", text)
    if not gain:
        raise MeasurementError(f"the {label} run printed no stage-1 gain")
    columns = read_table(folder / table, list(FLASH + PROBES))
    trips = [trip_times(columns["time"], columns[name], vdd) for name in FLASH]
    first = trips[0]
    swing = envelope(columns["time"], columns["v(xdut.c1)"], first)
    detector = columns["v(xdut.vdet)"] - columns["v(xdut.vrep)"]
    quiet = (columns["time"] > 15e-9) & (columns["time"] < RAMP["t_on"] - 5e-9)
    change = float(numpy.interp(first, columns["time"], detector) - detector[quiet].mean())
    levels = [float(ramp_level(when)) for when in trips]
    levels += fall_levels(columns["time"], [columns[name] for name in FLASH[:2]], columns["v(level)"],
                          peak_time(text), vdd)

    schedule = exit_schedule(levels[2], FALL_DB_PER_US)
    exit_label = f"{label}_exit"
    values = dict(schedule, label=exit_label, header=folder / f"{label}.header.spice", netlist=netlist,
                  root=root, emf0=EMF_0DBM, f_rf=F_RF, table=f"{exit_label}.dat", v_low=0.1 * vdd)
    exit_text = ngspice(folder, exit_label, EXIT_DECK.format(**values))
    tail = read_table(folder / f"{exit_label}.dat", ["v(flash2)", "v(level)"])
    when = exit_time(tail["time"], tail["v(flash2)"], vdd, schedule)
    levels.append(float(numpy.interp(when, tail["time"], tail["v(level)"])))

    costs = [run_cost(text), run_cost(exit_text)]
    return levels, float(gain[1]), swing, change, [sum(cost[0] for cost in costs), sum(cost[1] for cost in costs)]


def plain_header(header):
    """The mismatch-free header, the same for every sample of a corner: no seed, no sample label."""
    lines = mismatch_free(header).split("\n")
    lines = [line for line in lines if not line.startswith("*")]
    return "\n".join(re.sub(r"(?i)\bseed=\d+", "seed=1", line) for line in lines)


def shared_nominal(folder, header, netlist, root, simulate=simulate):
    """The mismatch-free run, made once for all samples of one sign-off run and corner.

    Every sample of a corner runs the same deck without mismatch, so the first
    sample to get here runs it in a folder beside the sample folders, keyed by
    the deck's inputs, and the others read its result. A failed run is
    recorded, so that every sample fails with it. Returns (result, ran here)."""
    plain = plain_header(header)
    cells = Path(netlist).read_text()
    parts = [DECK, EXIT_DECK, json.dumps(RAMP), str(FALL_DB_PER_US), plain, cells,
             (root / "spice" / "sniffhold_analog.spice").read_text(),
             os.environ.get("SIGNOFF_VDD", "")]
    key = hashlib.sha256("\n".join(parts).encode()).hexdigest()[:16]
    home = folder.parent / f"nominal-{key}"
    home.mkdir(exist_ok=True)
    with open(home / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = home / "result.json"
        if record.exists():
            result = json.loads(record.read_text())
            if "error" in result:
                raise MeasurementError(f"the shared mismatch-free run failed: {result['error']}")
            return result["run"], False
        (home / "cells.spice").write_text(cells)
        try:
            run = simulate(home, "nominal", plain, home / "cells.spice", root)
        except (MeasurementError, OSError) as error:
            record.write_text(json.dumps({"error": str(error)}))
            raise
        record.write_text(json.dumps({"run": run}))
        return run, True


def main():
    try:
        folder = run_folder()
        root = Path.cwd()
        if not os.environ.get("SIGNOFF_SEED"):
            raise MeasurementError("the thresholds bench runs only on a mismatch sample (samples = N)")
        header = Path(os.environ.get("SIGNOFF_HEADER", "")).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        sampled = simulate(folder, "sampled", header, netlist, root)
        nominal, ran_here = shared_nominal(folder, header, netlist, root)
        spread = deviations(sampled[0], nominal[0])
    except (MeasurementError, OSError, KeyError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    names = (("t1", "dev1"), ("t2", "dev2"), ("t3", "dev3"), ("fall1", "dev_fall1"), ("fall2", "dev_fall2"),
             ("exit", "dev_exit"))
    for (name, deviation), level, reference, distance in zip(names, sampled[0], nominal[0], spread):
        print(f"{name}_dbm = {level:.4f}")
        print(f"{name}_nominal_dbm = {reference:.4f}")
        print(f"{deviation}_db = {distance:.4f}")
    print(f"s1gain_db = {sampled[1]:.4f}")
    print(f"s1gain_dev_db = {sampled[1] - nominal[1]:.4f}")
    print(f"c1_t1_mv = {sampled[2] * 1e3:.3f}")
    print(f"vdet_t1_mv = {sampled[3] * 1e3:.3f}")
    for label, run in (("sampled", sampled), ("nominal", nominal)):
        print(f"{label}_cpu_s = {run[4][0]:.1f}")
        print(f"{label}_points = {run[4][1]}")
    print(f"nominal_ran_here = {int(ran_here)}")
    print(f"ramp_db_per_us = {RATE_DB_PER_US:g}")
    print(f"ramp_start_dbm = {START_DBM:g}")
    print(f"fall_db_per_us = {FALL_DB_PER_US:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
