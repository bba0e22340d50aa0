# ---------------------------------------------------------------------------
# blocks.py  block runs that give the envelope model its parameters
# ---------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import numpy

from sniffhold.waves import FIXED_MODE, MeasurementError, SUPPLIES, ran_to, read_table, stopped

F_RF = 5.2e9
EMF_0DBM = math.sqrt(8 * 50 * 1e-3)
MODE_PINS = {1: (0, 0, 0), 2: (1, 0, 0), 3: (0, 1, 0), 4: (0, 0, 1)}

# ---------------------------------------------------------------------------
# Schedules
# ---------------------------------------------------------------------------
# Detector: no signal, then a staircase for the static curve, each level read
# over its last few ns, then a drop as at the end of a burst. The attack is
# taken on the stair that passes T1 and the release on the drop. The RF run
# keeps its time step to 12 ps, since ngspice's own step control left the
# staircase 2 to 5 mV off near T1 against a reltol=1e-4 run.
DETECTOR_QUIET = 60e-9
STAIRCASE = (0.03, 0.05, 0.07, 0.09, 0.11, 0.13, 0.16, 0.20, 0.25, 0.32, 0.40)
STAIR_LENGTH = 60e-9
ATTACK_STAIR = 0.11
RELEASE = (0.11, 80e-9)
READ_WINDOW = 8e-9
EDGE = 0.2e-9

# Comparators: det - rep ramps up past tap3 and back in mode 4, then past the
# exit tap and back in mode 1, at two rates; the trips extrapolate to zero rate.
# Each ramp turns below zero, since the exit comparator lags the fast ramp by
# more than its falling trip.
RAMP_RATES = (0.25e6, 1.0e6)          # V/s
RAMP_TOP = 0.36
EXIT_TOP = 0.10
RAMP_BOTTOM = -0.04
RAMP_SETTLE = 150e-9

# Large signal: the swing at c1 near each mode's trip, whose peaks the
# detector follows, read after the input network has settled. The 5 ps step
# keeps the sampled peaks within 0.4% of the true ones.
LARGE_SETTLE = 6e-9
LARGE_READ = 6e-9


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
SMALL_SIGNAL = """\
* model small-signal mode {mode}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"

""" + SUPPLIES + """rpd    pd     0      100

""" + FIXED_MODE + """
* noiseless source and load, so the input noise is the macro's own
vin    emf    0      dc 0 ac 1
rsrc   emf    rfin   50 noisy=0
rload  rfout  0      50 noisy=0

xdut   rfin rfout vcc vdd 0 ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2  sniffhold_analog
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1

* KLU breaks .noise
.option sparse

.control
set num_threads=1
ac lin 1 {f_rf} {f_rf}
let s21_db = db(2 * v(rfout))
let c1_gain_db = db(v(xdut.c1))
print s21_db c1_gain_db
noise v(rfout) vin lin 1 {f_rf} {f_rf}
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
"""

LARGE_SIGNAL = """\
* model large-signal mode {mode}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/sniffhold_analog.spice"

""" + SUPPLIES + """rpd    pd     0      100

""" + FIXED_MODE + """
brf    emf    0      v = {emf} * sin(6.283185307 * {f_rf} * time)
rsrc   emf    rfin   50
rload  rfout  0      50

xdut   rfin rfout vcc vdd 0 ibias vref pd leg_en0 leg_en1 leg_en2 flash0 flash1 flash2  sniffhold_analog
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1

.option reltol=1e-3
.save v(xdut.c1)

.control
set num_threads=1
tran 5p {t_end} 0 5p
rusage all
set wr_singlescale
set wr_vecnames
wrdata {label}.dat v(xdut.c1)
.endc
.end
"""

FLASH_BLOCKS = """\
* model {label}
.include "{header}"
.include "{netlist}"

""" + SUPPLIES + """rpd    pd     0      100

* mode through kit buffers; the RF-side sinks are held at 1.0 V
vsel0  sel0   0      pwl({sel0})
vsel1  sel1   0      pwl({sel1})
vsel2  sel2   0      pwl({sel2})
xleg0  leg_en0 sel0  vdd 0  sg13g2_buf_1
xleg1  leg_en1 sel1  vdd 0  sg13g2_buf_1
xleg2  leg_en2 sel2  vdd 0  sg13g2_buf_1
vsink  sink   0      1.0
xbias  ibias pd leg_en0 leg_en1 leg_en2 sink sink sink sink sink
+      idet icmp1 icmp2 icmp3 off1 off2 off4 steer_on steer_off vdd 0  bias_mirror

* c1 at VCC with a 5.2 GHz amplitude given as a voltage
vamp   amp    0      pwl({amplitude})
bc1    c1     0      v = {{vcc}} + v(amp) * sin(6.283185307 * {f_rf} * time)
xdet   c1 idet pd vdet vrep vdd 0  peak_detector
xwdet  vdet   0      cparasitic c=15f
xwrep  vrep   0      cparasitic c=15f

* comparators on det or on rep plus a ramp
vramp  ramp   0      pwl({ramp})
{drive}
xladder vref pd ladder_low tap1 tap2 tap3 steer_on steer_off vdd 0  ref_ladder
xcmp1  cin vrep {tap1} ladder_low icmp1 pd flash0 vdd 0  comparator
xcmp2  cin vrep {tap2} ladder_low icmp2 pd flash1 vdd 0  comparator
xcmp3  cin vrep {tap3} ladder_low icmp3 pd flash2 vdd 0  comparator
xnext0 next0 flash0 vdd 0  sg13g2_buf_1
xnext1 next1 flash1 vdd 0  sg13g2_buf_1
xnext2 next2 flash2 vdd 0  sg13g2_buf_1

{options}
.control
set num_threads=1
tran {step} {t_end} 0 {max_step}
rusage all
set wr_singlescale
set wr_vecnames
wrdata {label}.dat {columns}
.endc
.end
"""

DETECTOR_DRIVE = "vcin   cin    vdet   0"
HELD_DRIVE = "vcin   cin    vdet   0\nvheld  held   0      0.55"
COMPARATOR_DRIVE = "bcin   cin    0      v = v(vrep) + v(ramp)"


def pwl(knots):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in knots)


def steps_to_knots(levels, start=0.0, first=0.0):
    """PWL knots of a staircase: (level, length) pairs after a start level."""
    knots, now, last = [(0.0, first)], start, first
    for level, length in levels:
        knots += [(now, last), (now + EDGE, level)]
        now += length
        last = level
    knots.append((now, last))
    return knots, now


def detector_schedule():
    """Amplitude knots, end time, the attack and release steps as (time, length), and the read windows."""
    levels = [(level, STAIR_LENGTH) for level in STAIRCASE] + [RELEASE]
    knots, end = steps_to_knots(levels, start=DETECTOR_QUIET)
    windows, now = [(0.0, DETECTOR_QUIET)], DETECTOR_QUIET
    for level in STAIRCASE:
        if level == ATTACK_STAIR:
            attack = (now, STAIR_LENGTH)
        now += STAIR_LENGTH
        windows.append((level, now))
    return knots, end, attack, (now, RELEASE[1]), windows


def ramp_schedule(rate):
    """det - rep knots and the time of the switch from mode 4 to mode 1."""
    up = (RAMP_TOP - RAMP_BOTTOM) / rate
    exit_up = (EXIT_TOP - RAMP_BOTTOM) / rate
    t0 = RAMP_SETTLE
    switch = t0 + 2 * up + 20e-9
    t1 = switch + RAMP_SETTLE
    knots = [(0.0, RAMP_BOTTOM), (t0, RAMP_BOTTOM), (t0 + up, RAMP_TOP), (t0 + 2 * up, RAMP_BOTTOM),
             (t1, RAMP_BOTTOM), (t1 + exit_up, EXIT_TOP), (t1 + 2 * exit_up, RAMP_BOTTOM),
             (t1 + 2 * exit_up + 20e-9, RAMP_BOTTOM)]
    return knots, switch


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def ngspice(folder, label, deck):
    """Run one deck in batch mode; signoff's time-out for the bench bounds the whole command."""
    path = Path(folder) / f"{label}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (Path(folder) / f"{label}.log").write_text(log)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode} in {label}; see {folder}/{label}.log")
    if stopped(log):
        raise MeasurementError(f"the {label} run stopped or failed; see {folder}/{label}.log")
    return log


def printed(log, name, label):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasurementError(f"the {label} run printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"the {label} run printed {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"the {label} run printed {name} = {found[0]}")
    return value


def small_signal(folder, header, netlist, root, vdd):
    modes = {}
    for mode, pins in MODE_PINS.items():
        label = f"smallsig_m{mode}"
        deck = SMALL_SIGNAL.format(mode=mode, header=header, netlist=netlist, root=root, f_rf=F_RF,
                                   **{f"sel{bit}": vdd * level for bit, level in enumerate(pins)})
        log = ngspice(folder, label, deck)
        modes[str(mode)] = {name: printed(log, name, label) for name in ("s21_db", "c1_gain_db", "nf_db")}
    return modes


def large_signal(folder, header, netlist, root, vdd, mode, level_dbm):
    """Half the peak-to-peak swing at c1 against the source EMF, in dB, at one input level."""
    label = f"largesig_m{mode}"
    emf = EMF_0DBM * 10 ** (level_dbm / 20)
    deck = LARGE_SIGNAL.format(mode=mode, header=header, netlist=netlist, root=root, f_rf=F_RF, emf=emf,
                               label=label, t_end=f"{LARGE_SETTLE + LARGE_READ:.6g}",
                               **{f"sel{bit}": vdd * level for bit, level in enumerate(MODE_PINS[mode])})
    ngspice(folder, label, deck)
    table = read_table(Path(folder) / f"{label}.dat", ["v(xdut.c1)"])
    ran_to(table["time"], LARGE_SETTLE + LARGE_READ, label)
    return 20 * math.log10(half_swing(table["time"], table["v(xdut.c1)"], LARGE_SETTLE) / emf)


def half_swing(time, volts, start):
    """Half the mean peak-to-peak swing over the whole RF periods after start."""
    periods = math.floor((time[-1] - start) * F_RF + 1e-6)
    if periods < 4:
        raise MeasurementError(f"the run holds fewer than four RF periods after {start:.4g} s")
    swings = []
    for index in range(periods):
        inside = (time >= start + index / F_RF) & (time < start + (index + 1) / F_RF)
        if inside.sum() < 16:
            raise MeasurementError("the run holds fewer than 16 samples in an RF period")
        swings.append(volts[inside].max() - volts[inside].min())
    return float(numpy.mean(swings)) / 2


def flash_deck(label, header, netlist, vdd, amplitude, ramp, selects, drive, t_end, rf, taps=("tap1", "tap2", "tap3")):
    sel = {f"sel{bit}": pwl([(time, vdd * pins[bit]) for time, pins in selects]) for bit in range(3)}
    options = ".option reltol=1e-3" if rf else ""
    step, max_step = ("10p", "12p") if rf else ("100p", "2n")
    columns = "v(vdet) v(vrep) v(cin) v(flash0) v(flash1) v(flash2) v(amp) v(ramp)"
    return FLASH_BLOCKS.format(label=label, header=header, netlist=netlist, amplitude=pwl(amplitude),
                               ramp=pwl(ramp), drive=drive, f_rf=F_RF, t_end=f"{t_end:.6g}", step=step,
                               max_step=max_step, options=options, columns=columns,
                               **dict(zip(("tap1", "tap2", "tap3"), taps)), **sel)


def detector_run(folder, header, netlist, vdd):
    knots, end, attack, release, windows = detector_schedule()
    deck = flash_deck("detector", header, netlist, vdd, knots, [(0, 0)], [(0.0, MODE_PINS[4])], DETECTOR_DRIVE,
                      end + 2e-9, rf=True)
    ngspice(folder, "detector", deck)
    table = read_table(Path(folder) / "detector.dat", ["v(vdet)", "v(vrep)"])
    ran_to(table["time"], end + 2e-9, "detector")
    return detector_parameters(table["time"], table["v(vdet)"] - table["v(vrep)"], attack, release, windows)


def comparator_runs(folder, header, netlist, vdd):
    found = []
    for rate in RAMP_RATES:
        label = f"comparator_{rate / 1e6:g}mV_ns"
        knots, switch = ramp_schedule(rate)
        selects = [(0.0, MODE_PINS[4]), (switch, MODE_PINS[4]), (switch + EDGE, MODE_PINS[1])]
        deck = flash_deck(label, header, netlist, vdd, [(0, 0)], knots, selects, COMPARATOR_DRIVE,
                          knots[-1][0], rf=False)
        ngspice(folder, label, deck)
        columns = ["v(vdet)", "v(vrep)", "v(cin)", "v(flash0)", "v(flash1)", "v(flash2)"]
        table = read_table(Path(folder) / f"{label}.dat", columns)
        ran_to(table["time"], knots[-1][0], label)
        drive = table["v(cin)"] - table["v(vrep)"]
        found.append(flash_trips(table["time"], drive, [table[f"v(flash{index})"] for index in range(3)], vdd,
                                 switch))
    return comparator_parameters(RAMP_RATES, found)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def smoothed(time, volts, start, stop, frequency=F_RF, per_period=16):
    """volts on a uniform grid from start to stop, averaged over one RF period."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"the run holds no samples from {start:.4g} to {stop:.4g} s")
    step = 1 / (frequency * per_period)
    grid = numpy.arange(start, stop, step)
    samples = numpy.interp(grid, time, volts)
    kernel = numpy.ones(per_period) / per_period
    return grid[per_period - 1:], numpy.convolve(samples, kernel, mode="valid")


def window_mean(time, volts, end, length=READ_WINDOW):
    return float(smoothed(time, volts, end - length, end)[1].mean())


def time_constant(time, volts, when, length):
    """First-order time constant of a step at when, from its 10 to 90% time over ln 9."""
    before = window_mean(time, volts, when)
    after = window_mean(time, volts, when + length)
    if abs(after - before) < 5e-3:
        raise MeasurementError(f"the step at {when:.4g} s moves the detector by {abs(after - before) * 1e3:.2f} mV")
    grid, smooth = smoothed(time, volts, when, when + length)
    share = (smooth - before) / (after - before)
    crossings = []
    for fraction in (0.1, 0.9):
        above = numpy.flatnonzero(share >= fraction)
        if not above.size or above[0] == 0:
            raise MeasurementError(f"the step at {when:.4g} s never passes {fraction:.0%} of its change")
        index = above[0]
        part = (fraction - share[index - 1]) / (share[index] - share[index - 1])
        crossings.append(grid[index - 1] + part * (grid[index] - grid[index - 1]))
    return (crossings[1] - crossings[0]) / math.log(9)


def detector_parameters(time, difference, attack, release, windows):
    amplitude, output = [], []
    for level, end in windows:
        amplitude.append(level)
        output.append(window_mean(time, difference, end))
    return {"amplitude_v": amplitude, "output_v": output,
            "attack_s": time_constant(time, difference, *attack),
            "release_s": time_constant(time, difference, *release)}


def crossings(time, volts, threshold):
    """Times of the rising and of the falling crossings of threshold, by interpolation."""
    high = volts > threshold
    found = {True: [], False: []}
    for index in numpy.flatnonzero(high[1:] != high[:-1]):
        share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
        found[bool(high[index + 1])].append(float(time[index] + share * (time[index + 1] - time[index])))
    return found[True], found[False]


def flash_trips(time, drive, outputs, vdd, switch, floor=RAMP_BOTTOM + 5e-3):
    """{(comparator, 'mode4' or 'mode1'): (rising trip, falling trip)} in det - rep volts.

    Each comparator must rise once and fall once on the mode-4 ramp, and
    comparator 3 once more on the mode-1 ramp, with the drive above floor."""
    trips = {}
    for index, volts in enumerate(outputs):
        rises, falls = crossings(time, volts, vdd / 2)
        for part, inside in (("mode4", lambda when: when < switch), ("mode1", lambda when: when > switch)):
            up = [when for when in rises if inside(when)]
            down = [when for when in falls if inside(when)]
            if part == "mode1" and index < 2:
                continue
            if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
                raise MeasurementError(f"comparator {index + 1} on the {part} ramp rose {len(up)} and fell "
                                       f"{len(down)} times, not once each in that order")
            trips[(index, part)] = tuple(float(numpy.interp(when, time, drive)) for when in (up[0], down[0]))
            if min(trips[(index, part)]) < floor:
                raise MeasurementError(f"comparator {index + 1} on the {part} ramp switches only at the "
                                       f"ramp's bottom")
    return trips


def comparator_parameters(rates, found):
    """Zero-rate trips and the delay that the rate adds, from two ramps."""
    slow, fast = rates
    if fast <= slow:
        raise MeasurementError("the comparator ramps need two different rates, the faster second")
    records = {}
    for key in found[0]:
        (rise_slow, fall_slow), (rise_fast, fall_fast) = found[0][key], found[1][key]
        rise_delay = (rise_fast - rise_slow) / (fast - slow)
        fall_delay = (fall_slow - fall_fast) / (fast - slow)
        records[key] = {"rise_v": rise_slow - slow * rise_delay, "fall_v": fall_slow + slow * fall_delay,
                        "delay_s": (rise_delay + fall_delay) / 2, "rise_delay_s": rise_delay,
                        "fall_delay_s": fall_delay}
    return [records[(index, "mode4")] for index in range(3)], records[(2, "mode1")]
