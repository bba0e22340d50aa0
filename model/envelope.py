# ---------------------------------------------------------------------------
# envelope.py  dynamic envelope model of the gain loop
# ---------------------------------------------------------------------------
import math

import numpy

from sniffhold.waves import MeasurementError

EMF_0DBM = math.sqrt(8 * 50 * 1e-3)
MODES = (1, 2, 3, 4)
COMPARATORS = 3


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def _number(record, key, where, positive=False):
    if not isinstance(record, dict) or key not in record:
        raise MeasurementError(f"the model parameters hold no {where}.{key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{where}.{key} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise MeasurementError(f"{where}.{key} must be positive ({value!r})")
    return float(value)


def _trip(record, where):
    rise, fall = _number(record, "rise_v", where), _number(record, "fall_v", where)
    if fall > rise:
        raise MeasurementError(f"{where} falls at {fall:.4g} V, above its rising trip at {rise:.4g} V")
    return {"rise_v": rise, "fall_v": fall, "delay_s": _number(record, "delay_s", where)}


class Loop:
    """The gain loop of one corner, built from the block runs' parameters."""

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise MeasurementError("the model parameters are not a table")

        # RF path per mode
        modes = parameters.get("modes")
        if not isinstance(modes, dict):
            raise MeasurementError("the model parameters hold no modes")
        self.modes = {}
        for mode in MODES:
            record = modes.get(str(mode))
            where = f"modes.{mode}"
            self.modes[mode] = {key: _number(record, key, where)
                                for key in ("s21_db", "nf_db", "c1_gain_db", "c1_peak_db")}

        # detector
        detector = parameters.get("detector")
        where = "detector"
        amplitude = numpy.asarray(_list(detector, "amplitude_v", where), dtype=float)
        output = numpy.asarray(_list(detector, "output_v", where), dtype=float)
        if amplitude.size != output.size or amplitude.size < 3:
            raise MeasurementError("the detector curve needs three or more points of equal count")
        if amplitude[0] != 0 or numpy.any(numpy.diff(amplitude) <= 0):
            raise MeasurementError("the detector curve must start at zero amplitude and rise")
        if numpy.any(numpy.diff(output) <= 0):
            raise MeasurementError("the detector output does not rise with the c1 amplitude")
        self.amplitude, self.output = amplitude, output
        self.attack = _number(detector, "attack_s", where, positive=True)
        self.release = _number(detector, "release_s", where, positive=True)

        # comparators, referred to det - rep
        trips = parameters.get("comparators")
        if not isinstance(trips, list) or len(trips) != COMPARATORS:
            raise MeasurementError(f"the model parameters need {COMPARATORS} comparators")
        self.trips = [_trip(record, f"comparators.{index}") for index, record in enumerate(trips)]
        self.exit = _trip(parameters.get("exit"), "exit")
        rises = [trip["rise_v"] for trip in self.trips]
        if rises != sorted(rises) or len(set(rises)) != COMPARATORS:
            raise MeasurementError(f"the comparator trips {rises} do not rise from comparator 1 to 3")

        # controller and clock
        controller = parameters.get("controller")
        self.period = _number(controller, "period_s", "controller", positive=True)
        self.first_edge = _number(controller, "first_edge_s", "controller")
        self.blank_cycles = int(_number(controller, "blank_cycles", "controller", positive=True))
        self.hold_cycles = int(_number(controller, "hold_cycles", "controller", positive=True))

    # -----------------------------------------------------------------------
    # Static transfer
    # -----------------------------------------------------------------------
    def c1_amplitude(self, level_dbm, mode):
        """Half the peak-to-peak swing at c1 for an available input power; None or -inf is no signal.

        The detector follows the peaks, so c1 is taken through its
        large-signal swing near the trips, not its AC gain."""
        if level_dbm is None or level_dbm == -math.inf:
            return 0.0
        return EMF_0DBM * 10 ** ((level_dbm + self.modes[mode]["c1_peak_db"]) / 20)

    def detector_level(self, amplitude):
        """det - rep settled at a c1 amplitude; held at the last point above the curve."""
        return float(numpy.interp(amplitude, self.amplitude, self.output))

    def amplitude_for(self, output):
        if not self.output[0] < output <= self.output[-1]:
            raise MeasurementError(f"det - rep of {output * 1e3:.1f} mV lies outside the detector curve")
        return float(numpy.interp(output, self.output, self.amplitude))

    def input_level(self, amplitude, mode):
        return 20 * math.log10(amplitude / EMF_0DBM) - self.modes[mode]["c1_peak_db"]

    def static_threshold(self, index, mode, exit=False):
        """(input level in dBm, c1 amplitude) of a comparator's rising trip in a mode."""
        trip = self.exit if exit else self.trips[index]
        amplitude = self.amplitude_for(trip["rise_v"])
        return self.input_level(amplitude, mode), amplitude


def _list(record, key, where):
    if not isinstance(record, dict) or not isinstance(record.get(key), list):
        raise MeasurementError(f"the model parameters hold no list {where}.{key}")
    values = record[key]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise MeasurementError(f"{where}.{key} holds a value that is not a finite number")
    return values


# ---------------------------------------------------------------------------
# Controller
# ---------------------------------------------------------------------------
class Controller:
    """Cycle-accurate gain controller: two-flop synchronisers, blanking, attack and hold.

    The flash flops and the counters sit on the gated clock. The PD
    synchroniser runs on the falling edge of the free clock, and its first
    flop is set by PD itself, so a pulse shorter than a cycle is seen."""

    def __init__(self, blank_cycles, hold_cycles):
        self.blank_cycles, self.hold_cycles = blank_cycles, hold_cycles
        self.reset()
        self.pd_meta = self.pd_sync = False

    def reset(self):
        self.reset_meta = self.reset_sync = False
        self.asleep = False
        self.blank = self.blank_cycles
        self.hold = 0
        self.mode = 4
        self.flash_meta = self.flash_sync = (False,) * COMPARATORS

    def demand(self):
        """Demanded mode of the synchronised code; the highest comparator set wins."""
        for index in reversed(range(COMPARATORS)):
            if self.flash_sync[index]:
                return 3 - index
        return 4

    def asynchronous(self, pd, rst_n):
        """PD sets the first PD flop at once and wins over reset; reset clears the rest."""
        if pd:
            self.pd_meta = True
        if not rst_n:
            self.pd_meta = pd
            self.pd_sync = False
            self.reset()

    def falling_edge(self, pd, rst_n):
        if not rst_n:
            self.asynchronous(pd, rst_n)
            return
        gated = self.pd_sync and self.asleep
        self.pd_sync, self.pd_meta = self.pd_meta, pd
        if not gated:
            self.reset_sync, self.reset_meta = self.reset_meta, True

    def rising_edge(self, flash):
        if not self.reset_sync or (self.pd_sync and self.asleep):
            return
        flash = tuple(bool(bit) for bit in flash)
        if self.pd_sync:
            self.asleep = True
            self.blank, self.hold = self.blank_cycles, 0
        else:
            self.asleep = False
            blanking = self.blank != 0
            demand = self.demand()
            climb = not blanking and demand > self.mode
            if blanking:
                mode = self.mode
            elif demand < self.mode:
                mode = demand
            elif climb and self.hold == self.hold_cycles - 1:
                mode = self.mode + 1
            else:
                mode = self.mode
            self.blank = self.blank - 1 if blanking else 0
            self.hold = (self.hold + 1) % self.hold_cycles if climb else 0
            self.mode = mode
        self.flash_sync, self.flash_meta = self.flash_meta, flash


# ---------------------------------------------------------------------------
# Time stepping
# ---------------------------------------------------------------------------
def simulate(loop, time, level_dbm, reset_release, pd=None):
    """Step an input-level trace through the loop; returns (mode, det - rep, flash) per sample.

    time is uniform. level_dbm is the available input power (-inf for no
    signal) and pd the PD pin as booleans."""
    time = numpy.asarray(time, dtype=float)
    level_dbm = numpy.asarray(level_dbm, dtype=float)
    if time.ndim != 1 or time.size < 2 or level_dbm.shape != time.shape:
        raise MeasurementError("the level trace and its time axis differ in length")
    step = time[1] - time[0]
    if step <= 0 or not numpy.allclose(numpy.diff(time), step, rtol=1e-6, atol=0):
        raise MeasurementError("the model needs a uniform, rising time axis")
    pd = numpy.zeros(time.size, dtype=bool) if pd is None else numpy.asarray(pd, dtype=bool)

    attack = 1 - math.exp(-step / loop.attack)
    release = 1 - math.exp(-step / loop.release)
    lags = [max(0, round(trip["delay_s"] / step)) for trip in loop.trips]
    exit_lag = max(0, round(loop.exit["delay_s"] / step))

    controller = Controller(loop.blank_cycles, loop.hold_cycles)
    next_rise = loop.first_edge
    next_fall = loop.first_edge + loop.period / 2
    det = numpy.zeros(time.size)
    modes = numpy.zeros(time.size, dtype=int)
    flash = numpy.zeros((time.size, COMPARATORS), dtype=bool)
    state = [False] * COMPARATORS
    value = 0.0

    for index, now in enumerate(time):
        rst_n = now >= reset_release

        # clock edges since the last sample
        while min(next_rise, next_fall) <= now:
            if next_fall < next_rise:
                controller.falling_edge(bool(pd[index]), rst_n)
                next_fall += loop.period
            else:
                if rst_n:
                    controller.rising_edge(state)
                next_rise += loop.period
        controller.asynchronous(bool(pd[index]), rst_n)
        mode = controller.mode
        modes[index] = mode

        # detector
        if pd[index]:
            value = 0.0
        else:
            target = loop.detector_level(loop.c1_amplitude(level_dbm[index], mode))
            value += (target - value) * (attack if target > value else release)
        det[index] = value

        # comparators with hysteresis on the delayed detector output
        for number in range(COMPARATORS):
            trip, lag = loop.trips[number], lags[number]
            if number == COMPARATORS - 1 and mode == 1 and not pd[index]:
                trip, lag = loop.exit, exit_lag
            seen = det[max(0, index - lag)]
            if pd[index]:
                state[number] = False
            elif seen > trip["rise_v"]:
                state[number] = True
            elif seen < trip["fall_v"]:
                state[number] = False
        flash[index] = state
    return modes, det, flash


def first_step(time, modes, start=0.0):
    """Time of the first change of mode after start, with the mode before and after it."""
    after = numpy.flatnonzero((numpy.asarray(time) >= start)[1:] & (modes[1:] != modes[:-1])) + 1
    if not after.size:
        raise MeasurementError("the mode never changes on the model's trace")
    index = after[0]
    return float(time[index]), int(modes[index - 1]), int(modes[index])


# ---------------------------------------------------------------------------
# Cycle stepping for long records
# ---------------------------------------------------------------------------
class CycleLoop:
    """The loop stepped once a clock cycle, out of reset and past blanking.

    A comparator delay is rounded to whole cycles. While nothing is pending
    (counters clear, synchronisers equal to the comparators, the detector
    settled and the demand equal to the mode), the cycles up to the next
    threshold crossing of the settled detector output are skipped."""

    SETTLED = 0.2e-3     # V between the detector and its settled level
    GUARD = 0.5e-3       # V before a trip at which stepping resumes

    def __init__(self, loop):
        self.loop = loop
        self.controller = Controller(loop.blank_cycles, loop.hold_cycles)
        self.controller.reset_sync = self.controller.reset_meta = True
        self.controller.blank = 0
        self.attack = 1 - math.exp(-loop.period / loop.attack)
        self.release = 1 - math.exp(-loop.period / loop.release)
        self.lags = [max(1, round(trip["delay_s"] / loop.period)) for trip in loop.trips]
        self.exit_lag = max(1, round(loop.exit["delay_s"] / loop.period))
        self.history = [0.0] * (max(self.lags + [self.exit_lag]) + 1)
        self.state = [False] * COMPARATORS

    def thresholds(self, mode):
        trips = list(self.loop.trips)
        lags = list(self.lags)
        if mode == 1:
            trips[-1], lags[-1] = self.loop.exit, self.exit_lag
        return trips, lags

    def quiet(self, target):
        controller = self.controller
        state = tuple(self.state)
        return (controller.blank == 0 and controller.hold == 0 and controller.flash_meta == state
                and controller.flash_sync == state and controller.demand() == controller.mode
                and all(abs(value - target) < self.SETTLED for value in self.history))

    def next_event(self, settled, start, mode):
        """First cycle from start at which the settled output nears a trip of a comparator."""
        trips, _ = self.thresholds(mode)
        ahead = settled[start:]
        near = numpy.zeros(ahead.size, dtype=bool)
        for trip, on in zip(trips, self.state):
            near |= ahead < trip["fall_v"] + self.GUARD if on else ahead > trip["rise_v"] - self.GUARD
        found = numpy.flatnonzero(near)
        return start + int(found[0]) if found.size else settled.size

    def run(self, levels):
        """Modes of a run of cycles, one input level (dBm, -inf for none) a cycle."""
        levels = numpy.asarray(levels, dtype=float)
        loop, controller = self.loop, self.controller
        settled = {}
        for mode in MODES:
            amplitude = EMF_0DBM * 10 ** ((levels + loop.modes[mode]["c1_peak_db"]) / 20)
            settled[mode] = numpy.interp(amplitude, loop.amplitude, loop.output)
        modes = numpy.empty(levels.size, dtype=numpy.int8)
        index = 0
        while index < levels.size:
            controller.rising_edge(self.state)
            mode = controller.mode
            modes[index] = mode

            # detector over the cycle, then the comparators on its delayed output
            target = settled[mode][index]
            value = self.history[-1]
            value += (target - value) * (self.attack if target > value else self.release)
            self.history = self.history[1:] + [value]
            trips, lags = self.thresholds(mode)
            for number, (trip, lag) in enumerate(zip(trips, lags)):
                seen = self.history[-1 - lag]
                if seen > trip["rise_v"]:
                    self.state[number] = True
                elif seen < trip["fall_v"]:
                    self.state[number] = False
            index += 1

            # skip to the next crossing
            if index < levels.size and self.quiet(target):
                event = self.next_event(settled[mode], index, mode)
                resume = max(index, event - len(self.history))
                if resume > index and resume >= len(self.history):
                    modes[index:resume] = mode
                    self.history = [float(level) for level in settled[mode][resume - len(self.history):resume]]
                    index = resume
        return modes
