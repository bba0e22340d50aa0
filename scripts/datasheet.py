# ---------------------------------------------------------------------------
# datasheet.py  doc/datasheet.rst from a sign-off run and the records
# ---------------------------------------------------------------------------
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot")
MODES = (4, 3, 2, 1)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SheetError(Exception):
    """A figure that the datasheet needs is missing from the run or the records."""


# ---------------------------------------------------------------------------
# Figures of the sign-off run
# ---------------------------------------------------------------------------

def printed(folder):
    """Every 'name = number' line that a run's deck, post or command printed."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace")):
                found[name] = float(value)
    return found


class Run:
    def __init__(self, folder):
        self.spec = Path(folder) / "spec"
        if not self.spec.is_dir():
            raise SheetError(f"{self.spec} is missing; run the sign-off first")
        self.cache = {}

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.cache:
            folder = self.spec / bench / corner
            if not folder.is_dir():
                raise SheetError(f"{folder} is missing")
            self.cache[key] = printed(folder)
        return self.cache[key]

    def value(self, bench, corner, name):
        figures = self.figures(bench, corner)
        if name not in figures:
            raise SheetError(f"{bench} at {corner} printed no {name}")
        return figures[name]

    def single(self, bench, name):
        """A figure of a bench that runs once, without corners."""
        folders = [folder for folder in sorted((self.spec / bench).glob("*")) if folder.is_dir()]
        if len(folders) != 1:
            raise SheetError(f"{self.spec / bench} holds {len(folders)} runs, not one")
        figures = printed(folders[0])
        if name not in figures:
            raise SheetError(f"{bench} printed no {name}")
        return figures[name]

    def samples(self):
        folders = sorted((self.spec / "thresholds").glob("slow_cold_sample_*"))
        if not folders:
            raise SheetError("the run holds no thresholds samples")
        rows = [printed(folder) for folder in folders]
        for folder, row in zip(folders, rows):
            for trip in ("t1", "t2", "t3", "exit"):
                for name in (f"{trip}_dbm", f"{trip}_nominal_dbm"):
                    if name not in row:
                        raise SheetError(f"{folder} printed no {name}")
        return rows


# ---------------------------------------------------------------------------
# Records outside the sign-off run
# ---------------------------------------------------------------------------

def linearity(path):
    """{(mode, corner): (P1dB text, IIP3 text)} from the results table of the linearity record."""
    text = Path(path).read_text()
    found = {}
    for mode, corner, p1db, iip3 in re.findall(
            rf"(?m)^([1-4])\s+(typical|slow_cold|fast_hot)\s+{NUMBER}\s+{NUMBER}\s+(above {NUMBER}|{NUMBER})\s+"
            rf"({NUMBER})\s", text):
        found[(int(mode), corner)] = (p1db, iip3)
    if len(found) != 12:
        raise SheetError(f"{path} gives {len(found)} of the 12 mode and corner results")
    source = re.search(r"It was made by ``(.+?)``\s+from the sources at commit (\w+)", text, re.S)
    core = re.search(r"lna_core\s+ran\s+as\s+its\s+(\w+)\s+netlist", text)
    if not source or not core:
        raise SheetError(f"{path} does not say how it was made")
    return found, f"{' '.join(source[1].split())} at commit {source[2]}, {core[1]} core"


def bursts(path):
    """{corner: largest burst in dBm} from the burst record, the highest of each corner's runs."""
    text = Path(path).read_text()
    found = {}
    for corner, body in re.findall(r"(?m)^(typical|slow_cold|fast_hot)\n-+\n(.*?)(?=^\w+\n-+\n|\Z)", text, re.S):
        for value in re.findall(rf"burst_dbm = ({NUMBER})", body):
            found[corner] = max(found.get(corner, -math.inf), float(value))
    if set(found) != set(CORNERS):
        raise SheetError(f"{path} lacks a burst level at {', '.join(sorted(set(CORNERS) - set(found)))}")
    commit = re.search(r"made on commit (\w+)", text)
    return found, commit[1] if commit else "unknown"


def core_size(gds):
    import gdstk

    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "lna_core"]
    if not top:
        raise SheetError(f"{gds} holds no lna_core cell")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    return x1 - x0, y1 - y0


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def fixed(value, places=1):
    return f"{value:.{places}f}"


def rf_table(run, lin, corner):
    rows = []
    for mode in MODES:
        p1db, iip3 = lin[(mode, corner)]
        rows.append([mode, fixed(run.value("sparam", corner, f"s21_m{mode}_db"), 2),
                     fixed(run.value("noise", corner, f"nf_m{mode}_db"), 2),
                     fixed(run.value("sparam", corner, f"s11_m{mode}_db")),
                     fixed(run.value("sparam", corner, f"s22_m{mode}_db")),
                     fixed(run.value("sparam", corner, f"icc_m{mode}_ma"), 2),
                     fixed(run.value("sparam", corner, f"idd_m{mode}_ma"), 3), p1db, iip3])
    return table(["Mode", "S21 (dB)", "NF (dB)", "S11 (dB)", "S22 (dB)", "ICC (mA)", "IDD (mA)", "P1dB (dBm)",
                  "IIP3 (dBm)"], rows)


def spread(samples, trip):
    deviations = [sample[f"{trip}_dbm"] - sample[f"{trip}_nominal_dbm"] for sample in samples]
    return samples[0][f"{trip}_nominal_dbm"], statistics.stdev(deviations), max(abs(d) for d in deviations)


# ---------------------------------------------------------------------------
# Sheet
# ---------------------------------------------------------------------------

def render(run, label, lin, lin_source, burst, burst_commit, size, model_rows, model_label):
    per_corner = {corner: rf_table(run, lin, corner) for corner in CORNERS}
    samples = run.samples()
    thresholds = [spread(samples, trip) for trip in ("t1", "t2", "t3", "fall1", "fall2", "exit")]
    width, height = size

    def row3(bench, name, places=1, scale=1.0):
        return [fixed(run.value(bench, corner, name) * scale, places) for corner in CORNERS]

    general = table(["Figure", "Limit", *CORNERS], [
        ["Rollett K, least over 0.5 to 15 GHz and four modes", "above 1", *row3("sparam", "k_min", 0)],
        ["Gain span, mode 4 less mode 1 (dB)", "at least 9", *row3("sparam", "span_db", 1)],
        ["Least step between neighbouring modes (dB)", "at least 2", *row3("sparam", "step_min_db", 2)],
        ["Least Vce of Q1, stage-2 units and cascodes (V)", "at least 0.40", *row3("sparam", "vce_min", 3)],
    ])
    trips = table(["Figure", *CORNERS], [
        ["Flash trips T1, T2, T3 on a 75 dB/us ramp (dBm)",
         *[", ".join(fixed(run.value("flash", corner, f"ramp{index}_dbm")) for index in (1, 2, 3))
           for corner in CORNERS]],
        ["Mode steps to 3, 2, 1 on the agc's 44 dB/us ramp (dBm)",
         *[", ".join(fixed(run.value("agc", corner, f"step{mode}_dbm")) for mode in (3, 2, 1))
           for corner in CORNERS]],
        ["T3 in mode 2 and comparator 3's rising trip on the exit tap in mode 1, on 100 dB/us rising ramps (dBm)",
         *[f"{fixed(run.value('strong', corner, 't3_dbm'))}, {fixed(run.value('strong', corner, 'exit_dbm'))}"
           for corner in CORNERS]],
        ["Flash trip order errors (at most 0)", *row3("flash", "order_errors", 0)],
        ["Rising exit trip below T3 (dB, at least 1)", *row3("strong", "exit_margin_db", 2)],
        ["Gain-mode checkpoints missed in the agc sequence (at most 0)", *row3("agc", "mode_errors", 0)],
    ])
    mismatch = table(["Threshold", "Mismatch-free trip (dBm)", "Sigma (dB)", "Worst deviation (dB)", "Limit (dB)"],
                     [[name, fixed(nominal, 2), fixed(sigma, 3), fixed(worst, 2), "1"]
                      for name, (nominal, sigma, worst) in zip(("T1", "T2", "T3", "Comparator 1 falling in mode 4",
                                                                "Comparator 2 falling in mode 4", "Mode-1 exit"),
                                                               thresholds)])
    strong = table(["Figure", "Limit", *CORNERS], [
        ["Mode 2 small-signal gain (dB)", "", *row3("strong", "gain_m2_db", 1)],
        ["Mode 1 gain at -14 dBm (dB)", "", *row3("strong", "gain_m1_14_db", 1)],
        ["Mode 1 gain at -8 dBm (dB)", "", *row3("strong", "gain_m1_8_db", 1)],
        ["Mode 2 less mode 1, the smaller (dB)", "at least 2", *row3("strong", "gain_drop_db", 1)],
        ["Largest sg13_lv terminal voltage, mode 1 at -8 dBm (V)", "at most 1.32", *row3("strong", "lv_max_v", 4)],
        ["Largest npn13G2 Vce, mode 1 at -8 dBm (V)", "at most 1.6", *row3("strong", "vce_max_v", 3)],
        ["HBT safe-operating-area warnings", "none", *row3("strong", "soa_warnings", 0)],
        ["Largest abrupt burst in mode 4 that runs through (dBm)", "", *[fixed(burst[c], 0) for c in CORNERS]],
    ])
    wake = table(["Figure", "Limit", *CORNERS], [
        ["Wake-up, worst of stored modes 4, 1, 2, 3 (ns)", "at most 300", *row3("wakeup", "settle_ns", 1)],
        ["det - rep at the end of blanking, worst stored mode (mV)", "", *row3("wakeup", "detrep_blank_mv", 2)],
    ])
    power = table(["Figure", "Limit", "Corner", "Value"], [
        ["Active power, mode 4, both supplies (mW)", "at most 16", "typical",
         fixed(run.value("power", "typical", "active_mw"), 2)],
        ["Power-down current, both supplies, clock running (uA)", "below 10", "fast_hot",
         fixed(run.value("pdcurrent", "fast_hot", "ipd_ua"), 2)],
    ])
    logic = table(["Figure", "Limit", "Value"], [
        ["Cycles where the controller differs from its reference model", "0", fixed(run.single("logic", "failures"), 0)],
        ["Unknown output samples after reset, gate netlist", "0", fixed(run.single("reset", "unknown_outputs"), 0)],
        ["Routing violations", "0", fixed(run.single("flow", "route_violations"), 0)],
        ["Worst setup slack, slow and fast corners, 5% derate (ns)", "at least 0",
         fixed(run.single("flow", "setup_slack_ns"), 3)],
        ["Worst hold slack, slow and fast corners, 5% derate (ns)", "at least 0",
         fixed(run.single("flow", "hold_slack_ns"), 3)],
    ])
    model = ""
    if model_rows:
        model = "\n".join([
            "The envelope model of the gain loop (model/) takes its parameters from block runs at each corner",
            "and predicts the input level of the first mode step on the model bench's own 10 dB/us ramp. The",
            f"following table gives it against the transistors on that ramp ({model_label}). The swing at c1",
            "at which comparator 1 trips comes from the model's block runs, and comparator 1's trip from the",
            "trips bench, which makes the model's two comparator block runs alone.",
            "",
            table(["Figure", "Limit", *CORNERS], model_rows),
            "",
            "",
        ])

    return TEMPLATE.format(label=label, lin_source=lin_source, burst_commit=burst_commit,
                           rf_typical=per_corner["typical"], rf_slow_cold=per_corner["slow_cold"],
                           rf_fast_hot=per_corner["fast_hot"], general=general, trips=trips, mismatch=mismatch,
                           count=len(samples), strong=strong, wake=wake, power=power, logic=logic, model=model,
                           width=fixed(width), height=fixed(height), peak_ghz=fixed(peak_frequency(run), 2),
                           lv_fast_hot=fixed(run.value("strong", "fast_hot", "lv_max_v"), 4),
                           exit_rise=fixed(run.value("model", "typical", "exit_rise_mv"), 1),
                           exit_fall=fixed(run.value("model", "typical", "exit_fall_mv"), 1),
                           fall1_below=fixed(thresholds[0][0] - thresholds[3][0], 1),
                           fall2_below=fixed(thresholds[1][0] - thresholds[4][0], 1))


def peak_frequency(run):
    """Frequency of the largest mode-4 S21 at typical, in GHz."""
    sys.path.insert(0, str(ROOT))
    from sniffhold import sparam

    try:
        frequency, s = sparam.read_mode(run.spec / "sparam" / "typical", 4)
    except sparam.ReductionError as error:
        raise SheetError(str(error)) from None
    return frequency[abs(s[:, 1, 0]).argmax()] / 1e9


def model_table(run):
    rows = [
        ["First step, transistors (dBm)", "", *[fixed(run.value("model", c, "first_step_dbm_tran"), 2)
                                               for c in CORNERS]],
        ["First step, model (dBm)", "", *[fixed(run.value("model", c, "first_step_dbm_model"), 2) for c in CORNERS]],
        ["Difference (dB)", "at most 1", *[fixed(run.value("model", c, "first_step_err_db"), 2) for c in CORNERS]],
        ["Static T1, T2, T3 and the exit tap's rising trip of the model (dBm)", "",
         *[", ".join(fixed(run.value("model", c, f"{name}_static_dbm"), 1) for name in ("t1", "t2", "t3", "exit"))
           for c in CORNERS]],
        ["Swing at c1 at T1 (mV)", "at least 90 at typical", *[fixed(run.value("model", c, "c1_t1_mv"), 1)
                                                               for c in CORNERS]],
        ["det - rep at T1 (mV)", "", *[fixed(run.value("model", c, "vdet_t1_mv"), 1) for c in CORNERS]],
        ["Comparator 1's rising trip, det - rep, trips bench (mV)", "72 to 88",
         *[fixed(run.value("trips", c, "cmp1_rise_mv"), 1) for c in CORNERS]],
    ]
    return rows


TEMPLATE = """\
.. ---------------------------------------------------------------------------
.. datasheet.rst  generated by scripts/datasheet.py, do not edit
.. ---------------------------------------------------------------------------

====================================================
Sniffhold 5.2 GHz step-gain LNA on IHP SG13G2
====================================================

This datasheet is generated by scripts/datasheet.py (``make datasheet``). Its
figures come from the {label} unless a table names another run. In that run
lna_core is the drawn core, extracted for capacitance only, and every other
block is its schematic.

1 Design
========

Sniffhold is a hard-macro low-noise amplifier for the 5.2 GHz receiver of a
WLAN radio. It sets and holds its own gain. A two-stage npn13G2 cascode
amplifier carries the signal from RFIN to RFOUT. The first stage is an
inductively degenerated cascode with a base-emitter capacitor, which gives
noise and input match together at the input array's current density of least
NFmin (Design of Variable Gain Low Noise Amplifier with Memory Effects
Feedback for 5.2 GHz Band, section II-2). The second stage is eight equal
degenerated units, of which 1, 2, 3 or 5 are on, so the gain steps follow the
unit count. Each unit takes c1 through a capacitive divider, so stage 2
compresses above the level at which the loop enters each mode. In mode 1 a
steering cascode beside the stage-1 cascode takes two thirds of the stage-1
signal current, so the interstage node c1 carries 9.5 dB less.

A peak detector with a no-signal replica reads c1. Three comparators with
hysteresis hold det - rep against taps of a resistor ladder on VREF and give
the flash code. The gain controller on sg13g2_stdcell lowers the gain at the
next clock edge and raises it by one mode only after 64 cycles of demand for
more gain. In mode 1 comparator 3 takes a lower tap, so the loop leaves mode 1
below T3. PD powers the analog blocks down while the controller keeps the
mode, so the macro wakes in the mode that it stored.

::

              Lb                 lna_core                        Lout
     RFIN ──coil──┬─> stage 1 (Q1 array, Cex, cascode) ─c1─> stage 2 (units, cascode) ─match─> RFOUT
                  │        │Le coil      │ steering  │Lc1 coil   ^ ^ ^ leg currents   │Lc2 coil
                  │                      │           │           │ │ │
                  │                peak_detector     │     bias_mirror <── IBIAS
                  │                      │ det, rep  │           ^ leg_en[2:0], PD
       VREF ──ref_ladder── taps ──> comparator x3    └── hbt_bias (steering, leg holds)
                                         │ flash[2:0]            │
                  CLK, RST_N, PD ──> gain_controller ────────────┴──> MODE[1:0]

The gain modes are listed in the following table.

====  ==============  ================  ===================
Mode  MODE[1:0]       Stage-2 units on  Entered
====  ==============  ================  ===================
4     3               5                 below T1, and after reset
3     2               3                 above T1
2     1               2                 above T2
1     0               1, and steering   above T3
====  ==============  ================  ===================

2 Pins
======

The macro has the following pins.

=========  =========  =========================================================
Pin        Direction  Function
=========  =========  =========================================================
RFIN       input      50 ohm RF input, DC-blocked inside
RFOUT      output     50 ohm RF output, DC-blocked inside
VCC        supply     npn13G2 stages and their bias references
VDD        supply     detector, comparators, bias switches and logic
VSS        ground     both domains
IBIAS      input      50 uA sourced into the pin
VREF       input      0.60 V threshold reference
CLK        input      40 MHz control clock
RST_N      input      asynchronous reset, active low
PD         input      asynchronous power-down of the analog blocks, active high
MODE[1:0]  output     gain mode, 3 for maximum gain
=========  =========  =========================================================

3 Operating conditions
======================

Every figure is given at the three sign-off corners of the following table.
The passives and the HBT take their kit corners with the process.

=========  =======  =======  =====  =================  ============
Corner     VDD (V)  VCC (V)  Temp   MOS, passives      HBT
=========  =======  =======  =====  =================  ============
typical    1.20     1.50     27 C   tt, typical        typical
slow_cold  1.08     1.35     -40 C  ss, wcs            wcs
fast_hot   1.32     1.65     85 C   ff, bcs            bcs
=========  =======  =======  =====  =================  ============

The source and load are 50 ohm, IBIAS is 50 uA, VREF is 0.60 V and CLK runs at
40 MHz. The RF band is 5.15 to 5.35 GHz, and the match and noise figures are
the worst from 5.1 to 5.3 GHz.

4 RF performance
================

The following tables give each mode at each corner. S21 is taken at 5.2 GHz,
and NF, S11 and S22 are the worst from 5.1 to 5.3 GHz (sparam and noise
benches). ICC and IDD are the supply currents with no signal, IDD including
the 50 uA of IBIAS. P1dB and IIP3 are referred to the input and come from the
linearity record (doc/linearity.rst, {lin_source}), in which a
P1dB that the run did not reach up to 0 dBm is given as above 0 dBm. The
RF transients of the gain-control benches read the swing at c1 about 1 dB
high with ngspice's own time step, so their ramp levels in section 5 lie
about 1 dB lower than the same circuit gives with a 5 ps step (design notes
section 7.17).

At typical:

{rf_typical}

At slow_cold:

{rf_slow_cold}

At fast_hot:

{rf_fast_hot}

The stability, gain span and headroom of the four modes are given in the
following table.

{general}

S21 of the four modes and the noise figure in mode 4 are plotted below. In
mode 4 at typical S21 peaks at {peak_ghz} GHz, above the band.

.. image:: plots/s21_modes.png

.. image:: plots/nf_mode4.png

5 Gain control
==============

Each threshold is a trip of the flash on a rising input, referred to the
available input power. The levels depend on the ramp, because the detector's
attack and the comparators' delay add a lag, so each figure names its ramp.
The agc sequence starts after reset with no signal, ramps from -45 to
-8 dBm, takes a gap, a PD cycle and a quiet interval, and checks the mode at
15 checkpoints. The figures are given in the following table.

{trips}

The loop leaves mode 1 only when comparator 3 falls below the exit tap less
its hysteresis (det - rep of {exit_rise} mV rising and {exit_fall} mV falling at
typical in the model's block runs), so a falling input keeps mode 1 several
dB below these rising trips. The exit, the level at which the loop leaves
mode 1, is given with the thresholds' spread below.

The mode trace of the agc run at typical is plotted below.

.. image:: plots/agc_modes.png

The thresholds are untrimmed. Their spread over {count} mismatch samples at
slow_cold, on a 100 dB/us ramp from -33 dBm, is given in the following table
against the mismatch-free run of the same ramp (thresholds bench). Once
comparator 3 is set, the same run falls at 100 dB/us in mode 4, and the
levels at which comparators 2 and 1 fall are those at which the loop asks
for modes 3 and 4 again. Without mismatch they lie {fall2_below} and {fall1_below} dB
under T2 and T1 of the same run, since the level falls through each
comparator's hysteresis and the comparators lag det - rep by 26 to 29 ns on
both edges at slow_cold (design notes 7.21). The
mode-1 exit is the level at which comparator 3 falls in mode 1, from a run of
each sample held in mode 1 3 dB under its own T3 and then falling at
100 dB/us. The detector's release lags that fall, so the exit lies lower
than on a slow fall. On a 10 dB/us fall the mismatch-free exit at slow_cold
is -29.8 dBm, and three samples deviate within 0.1 dB of their deviations
on the 100 dB/us fall (design notes 7.18).

{mismatch}

.. image:: plots/threshold_spread.png

{model}6 Strong input
==============

In mode 1 the gain falls further at strong input, and the device voltages at
the -8 dBm end of the specified range are given in the following table
(strong bench, mode 1 held at -14 and -8 dBm). Before the loop acts, mode 4
carries an abrupt burst at full gain. The largest abrupt 5.2 GHz burst that
the macro runs through for 150 ns with the loop acting comes from the burst
record (doc/burst.rst, runs on commit {burst_commit}), which also lists the
device voltages at every level. In mode 4 the detector's limiter holds the
sg13_lv devices on its coupled node within 1.32 V up to -13 dBm at typical
and -15 dBm at slow_cold. The stage-1 cascode's Vce reaches 1.6 V at
-15 dBm at typical and exceeds it at -16 dBm at slow_cold, and at fast_hot
the decoder's nodes undershoot ground at each mode step. The input range
within every device rating before the loop acts is therefore -15 dBm at
typical and lies below -16 dBm at slow_cold and fast_hot.

{strong}

7 Wake-up and power
===================

Wake-up is the time from PD release until both stage currents lie within 5%
of their final values in the stored mode. The figures are given in the
following tables.

{wake}

{power}

8 Controller
============

The controller is checked by a self-checking bench against a reference model
of its rules on the RTL and on the gate netlist, by a reset test of the gate
netlist and by the kit's stock OpenROAD flow. The figures are given in the
following table.

{logic}

9 Layout
========

The core (lna_core) is drawn and measures {width} x {height} um. The other
blocks are schematics.

.. image:: plots/lna_core_layout.png

10 Open items
=============

Every row of the specification that is not met, with its figure and reason,
is listed in signoff/pending, which CI prints. At the time of the run the
following items were open:

- the largest sg13_lv terminal voltage in mode 1 at -8 dBm at fast_hot,
  {lv_fast_hot} V against 1.32 V, where VDD equals the limit and RF ripple on
  control lines held at a rail exceeds it (out of reach after three attempts)
- the stage-1 cascode's npn13G2 Vce in mode 4 before the loop acts, over
  1.6 V at slow_cold from the wakeup bench's -15 dBm burst and from -16 dBm
  in the burst record
- sg13_lv voltages over 1.32 V at PD release (the comparators' hysteresis
  switches) and at fast_hot mode steps (the bias mirror's decoder)
- the run time of the whole sign-off on the slowest host of its kind
- layouts of the peak detector, the comparators and the ladder, which run
  as schematics
- the budgets of the detector and comparator offsets, the detector's lag and
  the mirror's compliance, which no row judges
- the mode-1 exit on a slow fall, 3.7 dB under the model's static T3 at
  slow_cold against the 1 to 3 dB planned, and mode 3's stay of two clock
  cycles on the agc ramp at slow_cold, the least that the function row
  accepts
"""


def main(arguments=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.rst from a sign-off run")
    parser.add_argument("--run", default="build/signoff/sniffhold")
    parser.add_argument("--label", required=True, help="the sign-off run, as the datasheet names it")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--no-model", action="store_true", help="leave out the model table")
    parser.add_argument("--model-run", help="a run folder whose spec/model holds the model bench, if not --run")
    parser.add_argument("--model-label", default="", help="that run, as the datasheet names it")
    options = parser.parse_args(arguments)
    try:
        run = Run(options.run)
        lin, lin_source = linearity(ROOT / "doc" / "linearity.rst")
        burst, burst_commit = bursts(ROOT / "doc" / "burst.rst")
        size = core_size(ROOT / "build" / "gds" / "lna_core.gds")
        model_rows = None if options.no_model else model_table(Run(options.model_run) if options.model_run else run)
        model_label = options.model_label or options.label
        text = render(run, options.label, lin, lin_source, burst, burst_commit, size, model_rows, model_label)
    except (SheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
