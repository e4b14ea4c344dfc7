# ----------------------------------------------------------------------------
# sequencer.py  sequencer pin edges checked against their counts
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from meas import MeasurementError


PERIOD    = 25e-9
# Clock to pin at vddd/2 takes 0.13 to 0.29 ns through the bridges and the kit
# buffers at tt. 1 ns holds that with margin and stays far under one clock, the
# least error a wrong count can make.
TOLERANCE = 1e-9
# A pin edge spends about 0.1 ns between 10% and 90% of vddd. One that stays
# there longer is undriven or fought over. d_cosim passes an unknown output as
# 0, so the Icarus reset test still guards the unknowns.
MID_RAIL_LONGEST = 1e-9


@dataclass(frozen=True)
class Pulse:
    rise: float
    fall: float = math.inf          # inf while still high at the record's end


@dataclass
class Checks:
    count:    int = 0
    failures: list = field(default_factory=list)

    def expect(self, condition, message):
        self.count += 1
        if not condition:
            self.failures.append(message)


def near(value, target, tolerance):
    return value == target or abs(value - target) <= tolerance


def nanoseconds(value):
    return f"{value * 1e9:.2f} ns" if math.isfinite(value) else "never"


# -----------------------------------------------------------------------------
# edges
# -----------------------------------------------------------------------------
def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")


def crossings(time, signal, threshold):
    """Rising and falling crossing times of a threshold, linear between samples."""
    time   = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    check_time(time)
    high  = signal >= threshold
    index = np.flatnonzero(high[:-1] != high[1:])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    rising = high[index + 1]
    return at[rising], at[~rising]


def pulses(time, signal, threshold, name):
    """High pulses of a pin that starts low, in order."""
    if np.asarray(signal, dtype=float)[0] >= threshold:
        raise MeasurementError(f"{name} starts high")
    rises, falls = crossings(time, signal, threshold)
    return [Pulse(float(rise), float(falls[number]) if number < len(falls) else math.inf)
            for number, rise in enumerate(rises)]


def mid_rail_spans(time, signal, vddd, longest=MID_RAIL_LONGEST):
    """Spans of samples between 10% and 90% of vddd that last longer than `longest`."""
    time   = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (signal > 0.1 * vddd) & (signal < 0.9 * vddd)
    edges  = np.diff(inside.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends   = list(np.flatnonzero(edges == -1))
    if inside[0]:
        starts.insert(0, 0)
    if inside[-1]:
        ends.append(len(inside) - 1)
    return [(float(time[start]), float(time[end]))
            for start, end in zip(starts, ends) if time[end] - time[start] > longest]


# -----------------------------------------------------------------------------
# counts
# -----------------------------------------------------------------------------
def after_clock(clock_rises, at):
    """Time from the last clock rise before `at`."""
    before = clock_rises[clock_rises <= at]
    return at - before[-1] if before.size else math.inf


def within(group, sequence, tolerance):
    return [pulse for pulse in group
            if sequence.rise - tolerance <= pulse.rise <= sequence.fall + tolerance]


def check_sequence(clock_rises, wake, enable, pre, ready, pre_cycles, ready_cycles,
                   period=PERIOD, tolerance=TOLERANCE):
    """Checks of EN, PRE and READY against each wake request and the two counts.

    A request gives one EN pulse, 2 to 3 clocks after it rises. PRE rises with
    EN for pre_cycles clocks, READY ready_cycles clocks after EN, and EN falls
    2 to 3 clocks after the request ends, or with PRE if that is later."""
    if not wake:
        raise MeasurementError("no wake request in the record")
    clock_rises = np.asarray(clock_rises, dtype=float)
    checks = Checks()

    # every pin edge on a clock edge
    for name, group in (("EN", enable), ("PRE", pre), ("READY", ready)):
        for pulse in group:
            for edge, at in (("rises", pulse.rise), ("falls", pulse.fall)):
                if math.isfinite(at):
                    delay = after_clock(clock_rises, at)
                    checks.expect(0.0 <= delay <= tolerance,
                                  f"{name} {edge} at {nanoseconds(at)}, "
                                  f"{nanoseconds(delay)} after a clock edge")

    # PRE and READY only inside EN
    for name, group in (("PRE", pre), ("READY", ready)):
        for pulse in group:
            inside = any(sequence.rise - tolerance <= pulse.rise and
                         pulse.fall <= sequence.fall + tolerance for sequence in enable)
            checks.expect(inside, f"{name} high at {nanoseconds(pulse.rise)} outside EN")

    # one EN pulse a request
    stray = [sequence for sequence in enable if sequence.rise < wake[0].rise]
    checks.expect(not stray, f"{len(stray)} EN pulses before the first wake request")
    bounds = [request.rise for request in wake] + [math.inf]
    for number, request in enumerate(wake, start=1):
        label = f"wake {number} at {nanoseconds(request.rise)}"
        found = [sequence for sequence in enable
                 if bounds[number - 1] <= sequence.rise < bounds[number]]
        checks.expect(len(found) == 1, f"{label}: {len(found)} EN pulses, want 1")
        if len(found) != 1:
            continue
        sequence = found[0]

        # EN rise
        latency = sequence.rise - request.rise
        checks.expect(2 * period - tolerance <= latency <= 3 * period + tolerance,
                      f"{label}: EN rises {nanoseconds(latency)} after it, want 2 to 3 clocks")

        # EN fall
        pre_end = sequence.rise + pre_cycles * period
        if math.isinf(request.fall):
            checks.expect(math.isinf(sequence.fall),
                          f"{label}: EN falls at {nanoseconds(sequence.fall)}, "
                          f"the request still high")
        else:
            earliest = max(request.fall + 2 * period, pre_end)
            latest   = max(request.fall + 3 * period, pre_end)
            checks.expect(earliest - tolerance <= sequence.fall <= latest + tolerance,
                          f"{label}: EN falls at {nanoseconds(sequence.fall)}, want "
                          f"{nanoseconds(earliest)} to {nanoseconds(latest)}")

        # PRE
        found = within(pre, sequence, tolerance)
        if pre_cycles == 0:
            checks.expect(not found, f"{label}: PRE pulses with pre_cycles 0")
        else:
            checks.expect(len(found) == 1, f"{label}: {len(found)} PRE pulses, want 1")
            if len(found) == 1:
                pulse = found[0]
                checks.expect(near(pulse.rise, sequence.rise, tolerance),
                              f"{label}: PRE rises {nanoseconds(pulse.rise - sequence.rise)} "
                              f"after EN")
                checks.expect(near(pulse.fall - pulse.rise, pre_cycles * period, tolerance),
                              f"{label}: PRE {nanoseconds(pulse.fall - pulse.rise)} wide, want "
                              f"{pre_cycles} clocks")

        # READY
        # EN falls on a clock edge: READY rises if EN is still high past the
        # ready_cycles edge.
        ready_at = sequence.rise + ready_cycles * period
        expected = ready_cycles == 0 or sequence.fall > ready_at + period / 2
        found = within(ready, sequence, tolerance)
        if not expected:
            checks.expect(not found, f"{label}: READY rises, EN fell before {ready_cycles} clocks")
            continue
        checks.expect(len(found) == 1, f"{label}: {len(found)} READY pulses, want 1")
        if len(found) == 1:
            pulse = found[0]
            checks.expect(near(pulse.rise, ready_at, tolerance),
                          f"{label}: READY {nanoseconds(pulse.rise - sequence.rise)} after EN, "
                          f"want {ready_cycles} clocks")
            checks.expect(near(pulse.fall, sequence.fall, tolerance),
                          f"{label}: READY falls at {nanoseconds(pulse.fall)}, EN at "
                          f"{nanoseconds(sequence.fall)}")
    return checks


def check_record(time, clock, wake, enable, pre, ready, vddd, pre_cycles, ready_cycles):
    """Checks and unknown spans of one run, from its wrdata vectors."""
    half = vddd / 2
    clock_rises, _ = crossings(time, clock, half)
    if clock_rises.size < 2:
        raise MeasurementError("the clock has no edges")
    checks = check_sequence(clock_rises,
                            pulses(time, wake, half, "wake"),
                            pulses(time, enable, half, "EN"),
                            pulses(time, pre, half, "PRE"),
                            pulses(time, ready, half, "READY"),
                            pre_cycles, ready_cycles)
    unknowns = [f"{name} between 10% and 90% of vddd, {nanoseconds(start)} to {nanoseconds(end)}"
                for name, signal in (("EN", enable), ("PRE", pre), ("READY", ready))
                for start, end in mid_rail_spans(time, signal, vddd)]
    return checks, unknowns


# -----------------------------------------------------------------------------
# READY against the gain
# -----------------------------------------------------------------------------
def ready_margin(enable, ready, t_wake):
    """READY's rise less the time the gain enters its 1 dB band for good, in s.

    The gain run holds one request that never ends. Without one EN pulse or
    a READY pulse there is no margin (None)."""
    if len(enable) != 1 or len(ready) != 1:
        return None
    return ready[0].rise - (enable[0].rise + t_wake)
