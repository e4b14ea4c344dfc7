# ----------------------------------------------------------------------------
# low_wake_post.py  wake and mode-change figures from bench/low_wake.sp
# ----------------------------------------------------------------------------
# The record wakes with LOWGAIN high, then LOWGAIN falls and rises once. It is
# cut at LOWGAIN's edges into three segments, each ending in the two flat
# 100 ns tail windows that meas.wake judges a final gain by:
#   wake:  EN's rise to the low-gain gain within 1 dB of its final value
#   down:  LOWGAIN's fall to the normal gain within 1 dB of its final value
#   up:    LOWGAIN's rise back to the low-gain gain
# A mode change must leave the DC levels of G1, G3, VG1 and VG3 where they
# were: each gate's mean over whole tone periods in the segment's last 100 ns
# is compared with its mean over the last 100 ns before the edge (level). The
# largest distance of a period mean after the edge from its mean over the
# LEAD before it is printed too (peak): the tone's rectification moves a
# gate's mean for a while wherever its amplitude changes, in any mode.

import numpy as np

from meas import MeasurementError
from meas.post import environment_number, main_guard, print_figure, run_folder
from meas.wake import TONE, check_uniform, measure_wake, period_means
from meas.wrdata import read_wrdata


# the record before a LOWGAIN edge that its segment keeps, and over which a
# gate's level before the change is read
LEAD = 20e-9
# the window a gate's level is read over, as the wake's flat-tail windows
TAIL = 100e-9
GATES = ("g1", "g3", "vg1", "vg3")


def edges(time, signal, threshold):
    """Times of the signal's rising and falling crossings of the threshold."""
    high = np.asarray(signal, dtype=float) >= threshold
    found = {"rising": [], "falling": []}
    for index in np.flatnonzero(high[:-1] != high[1:]):
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        found["rising" if high[index + 1] else "falling"].append(instant)
    return found


def mode_edges(time, lowgain, vddd):
    """LOWGAIN's fall and later rise: high from the start, one fall, one rise."""
    if lowgain[0] < vddd / 2:
        raise MeasurementError("LOWGAIN is not high at the record's start")
    found = edges(time, lowgain, vddd / 2)
    if len(found["falling"]) != 1 or len(found["rising"]) != 1:
        raise MeasurementError(f"LOWGAIN has {len(found['falling'])} falls and "
                               f"{len(found['rising'])} rises, not one of each")
    t_fall, t_rise = found["falling"][0], found["rising"][0]
    if t_rise <= t_fall:
        raise MeasurementError("LOWGAIN rises before it falls")
    return t_fall, t_rise


def gate_steps_mv(time, gate, t_before, t_edge, t_end, tone=TONE):
    """A gate's level step and peak excursion across an edge, in mV.

    level: mean of the last TAIL before t_end less that of the last TAIL
    before the edge (from t_before on); peak: largest distance of a period
    mean after the edge from the mean over LEAD before it."""
    keep = (time >= t_before) & (time <= t_end)
    starts, period, means = period_means(time[keep], gate[keep], tone)
    ends = starts + period
    tail_before = (ends <= t_edge) & (starts >= t_edge - TAIL)
    tail_after = starts >= t_end - TAIL
    lead = (ends <= t_edge) & (starts >= t_edge - LEAD)
    after = starts >= t_edge
    if np.count_nonzero(tail_before) < 100 or np.count_nonzero(tail_after) < 100 \
            or np.count_nonzero(lead) < 10:
        raise MeasurementError("too few whole periods around a LOWGAIN edge")
    level = abs(means[tail_after].mean() - means[tail_before].mean())
    peak = np.max(np.abs(means[after] - means[lead].mean()))
    return float(1e3 * level), float(1e3 * peak)


def low_wake_figures(time, enable, source, output, lowgain, gates, vdd, vddd, tone=TONE):
    time = np.asarray(time, dtype=float)
    t_fall, t_rise = mode_edges(time, np.asarray(lowgain, dtype=float), vddd)
    figures = {}
    segments = {"wake": (time < t_fall, enable, vdd),
                "down": ((time >= t_fall - LEAD) & (time < t_rise), vddd - lowgain, vddd),
                "up":   (time >= t_rise - LEAD, lowgain, vddd)}
    for name, (keep, edge, level) in segments.items():
        result = measure_wake(time[keep], np.asarray(edge)[keep], np.asarray(source)[keep],
                              np.asarray(output)[keep], level, tone)
        figures[f"{name}_gain_db"] = result.gain_db
        figures[f"{name}_ns"] = result.t_wake_ns
    t_start = time[0]
    for gate, record in zip(GATES, gates):
        record = np.asarray(record, dtype=float)
        down = gate_steps_mv(time, record, t_start, t_fall, t_rise, tone)
        up = gate_steps_mv(time, record, t_fall, t_rise, time[-1], tone)
        figures[f"{gate}_level_mv"] = max(down[0], up[0])
        figures[f"{gate}_peak_mv"] = max(down[1], up[1])
    return figures


def same_time(path, time, count):
    record_time, signals = read_wrdata(path, count, least_rows=3)
    if not np.array_equal(record_time, time):
        raise MeasurementError(f"{path.name} and wake.dat have different time scales")
    return signals


def main():
    folder = run_folder()
    vdd = environment_number("SIGNOFF_VDD")
    vddd = environment_number("SIGNOFF_VDDD")
    time, (enable, source, output) = read_wrdata(folder / "wake.dat", 3, least_rows=3)
    check_uniform(time)
    (lowgain,) = same_time(folder / "lowgain.dat", time, 1)
    gates = same_time(folder / "gates.dat", time, 4)
    figures = low_wake_figures(time, enable, source, output, lowgain, gates, vdd, vddd)
    for name in ("wake_gain_db", "wake_ns", "down_gain_db", "down_ns", "up_gain_db", "up_ns"):
        print_figure(name, figures[name])
    for gate in GATES:
        print_figure(f"{gate}_level_mv", figures[f"{gate}_level_mv"])
        print_figure(f"{gate}_peak_mv", figures[f"{gate}_peak_mv"])


if __name__ == "__main__":
    main_guard(main)
