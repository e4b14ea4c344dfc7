# ----------------------------------------------------------------------------
# test_meas_sequencer.py  sequencer pin checks on synthetic records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.sequencer import (Pulse, check_record, crossings, mid_rail_spans, pulses,
                            ready_margin)
from meas.wrdata import read_wrdata


VDDD   = 1.2
PERIOD = 25e-9
FIRST  = 5.1e-9         # first clock rise at vddd/2, as in the decks
DELAY  = 0.2e-9         # clock to pin
RAMP   = 0.1e-9
STEP   = 0.05e-9

# long, short, dropped after PRE, back to back
SCHEDULE = [(100e-9, 1700e-9), (2303e-9, 60e-9), (2811e-9, 130e-9), (3317e-9, 400e-9),
            (4221e-9, 1200e-9), (5527e-9, 1200e-9)]
LENGTH = 6.9e-6


def clock_index(at):
    """Index of the first clock rise after `at`."""
    return math.ceil((at - FIRST) / PERIOD + 1e-9)


def clock_time(index):
    return FIRST + index * PERIOD


def seconds(edges):
    """Pin edges in s from clock indices."""
    return [(clock_time(rise) + DELAY, clock_time(fall) + DELAY) for rise, fall in edges]


def expected_edges(pre_cycles, ready_cycles, schedule=SCHEDULE):
    """EN, PRE and READY pulses of the sequencer, in clock indices."""
    enable, pre, ready = [], [], []
    for start, width in schedule:
        rise = clock_index(start) + 2
        fall = max(clock_index(start + width) + 2, rise + pre_cycles)
        enable.append((rise, fall))
        if pre_cycles:
            pre.append((rise, rise + pre_cycles))
        if ready_cycles == 0 or fall > rise + ready_cycles:
            ready.append((rise + ready_cycles, fall))
    return enable, pre, ready


def waveform(time, edges):
    """A pin from (rise, fall) times: 100 ps ramps centred on each edge."""
    corners = [(at, level) for rise, fall in sorted(edges)
               for at, level in ((rise - RAMP / 2, 0), (rise + RAMP / 2, 1),
                                 (fall - RAMP / 2, 1), (fall + RAMP / 2, 0))]
    if not corners:
        return np.zeros_like(time)
    at, level = zip(*corners)
    return VDDD * np.interp(time, at, level, left=0.0, right=0.0)


def record(pre_cycles, ready_cycles, enable=None, pre=None, ready=None, schedule=SCHEDULE):
    """Time, clock, wake, EN, PRE and READY; pulses in clock indices unless given in s."""
    time = np.arange(0.0, LENGTH, STEP)
    clock = waveform(time, [(clock_time(k), clock_time(k) + PERIOD / 2)
                            for k in range(int(LENGTH / PERIOD) + 1)])
    wake = waveform(time, [(start, start + width) for start, width in schedule])
    ideal = expected_edges(pre_cycles, ready_cycles, schedule)
    pins = []
    for given, edges in zip((enable, pre, ready), ideal):
        pins.append(waveform(time, seconds(edges) if given is None else given))
    return (time, clock, wake, *pins)


def judge(pre_cycles, ready_cycles, **changes):
    checks, unknowns = check_record(*record(pre_cycles, ready_cycles, **changes), VDDD,
                                    pre_cycles, ready_cycles)
    return checks, unknowns


# -----------------------------------------------------------------------------
# edges
# -----------------------------------------------------------------------------
def test_crossing_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rises, falls = crossings(time, np.array([0.0, 0.4, 1.0, 0.0]), 0.6)
    assert rises == pytest.approx([1.0 + 0.2 / 0.6])
    assert falls == pytest.approx([2.0 + 0.4])


def test_pulse_still_high_at_the_end():
    time = np.arange(10.0)
    found = pulses(time, np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 1.0]), 0.5, "EN")
    assert found == [Pulse(1.5, 3.5), Pulse(5.5, math.inf)]


def test_pin_high_at_the_start_must_fail():
    with pytest.raises(MeasurementError, match="starts high"):
        pulses(np.arange(4.0), np.array([1.0, 1.0, 0.0, 0.0]), 0.5, "PRE")


def test_time_out_of_order_must_fail():
    with pytest.raises(MeasurementError, match="rise strictly"):
        crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_mid_rail_span():
    time = np.arange(0.0, 10e-9, 0.1e-9)
    signal = np.where((time > 3e-9) & (time < 6e-9), 0.6, 0.0)
    assert len(mid_rail_spans(time, signal, VDDD)) == 1
    assert mid_rail_spans(time, np.where(time > 3e-9, VDDD, 0.0), VDDD) == []


# -----------------------------------------------------------------------------
# counts
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("counts", [(8, 40), (4, 10), (15, 63), (0, 12), (9, 0), (2, 1)])
def test_sequencer_by_its_counts_passes(counts):
    checks, unknowns = judge(*counts)
    assert checks.failures == [] and unknowns == []
    assert checks.count > 40


def test_short_wake_stretched_to_the_pre_pulse():
    # 60 ns request at 8 clocks: EN falls with PRE, 200 ns after it rose
    enable, _, _ = expected_edges(8, 40)
    assert enable[1][1] - enable[1][0] == 8
    checks, _ = judge(8, 40)
    assert checks.failures == []


def test_pre_one_clock_long_must_fail():
    enable, pre, _ = expected_edges(8, 40)
    late = [(rise, fall + 1) for rise, fall in pre]
    stretched = [(rise, max(fall, late_pre[1])) for (rise, fall), late_pre in zip(enable, late)]
    checks, _ = judge(8, 40, enable=seconds(stretched), pre=seconds(late))
    assert any("PRE 225.00 ns wide" in failure for failure in checks.failures)


def test_ready_one_clock_early_must_fail():
    _, _, ready = expected_edges(8, 40)
    checks, _ = judge(8, 40, ready=seconds([(rise - 1, fall) for rise, fall in ready]))
    assert any("READY 975.00 ns after EN" in failure for failure in checks.failures)


def test_en_a_clock_late_must_fail():
    enable, pre, ready = expected_edges(8, 40)
    shift = lambda edges: [(rise + 1, fall + 1) for rise, fall in edges]
    checks, _ = judge(8, 40, enable=seconds(shift(enable)), pre=seconds(shift(pre)),
                      ready=seconds(shift(ready)))
    assert any("want 2 to 3 clocks" in failure for failure in checks.failures)


def test_pin_off_the_clock_edge_must_fail():
    enable, _, _ = expected_edges(8, 40)
    moved = seconds(enable)
    moved[0] = (moved[0][0] + 5e-9, moved[0][1])
    checks, _ = judge(8, 40, enable=moved)
    assert any("after a clock edge" in failure for failure in checks.failures)


def test_pre_and_ready_swapped_must_fail():
    _, pre, ready = expected_edges(8, 40)
    checks, _ = judge(8, 40, pre=seconds(ready), ready=seconds(pre))
    assert len(checks.failures) > 5


def test_missing_en_must_fail():
    checks, _ = judge(8, 40, enable=[], pre=[], ready=[])
    assert sum("0 EN pulses, want 1" in failure for failure in checks.failures) == len(SCHEDULE)


def test_ready_on_a_dropped_wake_must_fail():
    # the 400 ns request ends before 40 clocks
    enable, _, ready = expected_edges(8, 40)
    extra = ready + [(enable[3][0] + 10, enable[3][1])]
    checks, _ = judge(8, 40, ready=seconds(extra))
    assert any("READY rises, EN fell before 40 clocks" in failure for failure in checks.failures)


def test_pin_held_mid_rail_is_unknown():
    time, clock, wake, enable, pre, ready = record(8, 40)
    ready = np.where((time > 50e-9) & (time < 90e-9), VDDD / 2, ready)
    checks, unknowns = check_record(time, clock, wake, enable, pre, ready, VDDD, 8, 40)
    assert len(unknowns) == 1 and "READY" in unknowns[0]


def test_record_without_a_wake_must_fail():
    with pytest.raises(MeasurementError, match="no wake request"):
        judge(8, 40, schedule=[])


def test_garbled_record_must_fail(tmp_path):
    path = tmp_path / "logic.dat"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 1.2 1e-9 0 1e-9 0 1e-9 0\n")
    with pytest.raises(MeasurementError, match="expected 10"):
        read_wrdata(path, 5)


def test_missing_record_must_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "logic.dat", 5)


# -----------------------------------------------------------------------------
# READY against the gain
# -----------------------------------------------------------------------------
def test_ready_margin_known_answer():
    margin = ready_margin([Pulse(155e-9)], [Pulse(1155e-9)], 88.6e-9)
    assert margin == pytest.approx(911.4e-9)


def test_ready_before_the_gain_settles_is_negative():
    assert ready_margin([Pulse(155e-9)], [Pulse(200e-9)], 88.6e-9) < 0


def test_ready_margin_without_ready_or_en_is_none():
    assert ready_margin([Pulse(155e-9)], [], 88.6e-9) is None
    assert ready_margin([], [Pulse(1155e-9)], 88.6e-9) is None
