# ----------------------------------------------------------------------------
# wake.py  wake-up time and settled gain from a transient record
# ----------------------------------------------------------------------------

from dataclasses import dataclass
import numpy as np

from meas import MeasurementError
from meas.wrdata import read_wrdata


TONE            = 2.45e9
WINDOW_PERIODS  = 10
SAMPLES_PERIOD  = 32
TAIL_WINDOW     = 100e-9
TAIL_FLATNESS   = 0.05
SETTLE_BAND     = 1.0
RELEASE_WINDOW  = 20e-9
GATE_BAND       = 2e-3


@dataclass(frozen=True)
class WakeResult:
    gain_db:   float
    t_wake_ns: float


def read_wake_data(path):
    """Time, v(en), v(vs), v(rfout) from `wrdata wake.dat v(en) v(vs) v(rfout)`.

    wrdata writes a time column before each vector (six columns, no header);
    after linearize the step is uniform."""
    time, (enable, source, output) = read_wrdata(path, 3, least_rows=3)
    check_uniform(time)
    return time, enable, source, output


def check_uniform(time):
    step = np.diff(time)
    if np.any(step <= 0):
        raise MeasurementError("time does not rise strictly")
    mean = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(step - mean)) > 1e-3 * mean:
        raise MeasurementError("time step is not uniform (linearize missing)")


def enable_edge(time, enable, vdd):
    """Time of EN's last rising 50% crossing, after which EN stays high."""
    threshold = vdd / 2
    high = enable >= threshold
    rising  = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    if rising.size == 0:
        raise MeasurementError("EN has no rising edge through vdd/2")
    index = rising[-1]
    if falling.size and falling[-1] > index:
        raise MeasurementError("EN falls after its last rising edge")
    fraction = (threshold - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_grid(time, tone):
    """Starts of the whole tone periods that end at the record's end, the period, and a grid of
    SAMPLES_PERIOD points a period over them."""
    period = 1.0 / tone
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < WINDOW_PERIODS:
        raise MeasurementError("record is shorter than one envelope window")
    start = time[-1] - periods * period
    grid = start + np.arange(periods * SAMPLES_PERIOD) * (period / SAMPLES_PERIOD)
    return start + np.arange(periods) * period, period, grid


def period_sums(time, signals, tone):
    """Per-period DFT terms at the tone, on a grid of whole periods ending at the record's end.

    Each signal is resampled to SAMPLES_PERIOD points a period by linear
    interpolation; both channels see the same interpolation loss, so it
    cancels in the gain."""
    starts, period, grid = period_grid(time, tone)
    carrier = np.exp(-2j * np.pi * tone * grid)
    sums = []
    for signal in signals:
        resampled = np.interp(grid, time, signal)
        terms = (resampled * carrier).reshape(len(starts), SAMPLES_PERIOD)
        sums.append(2.0 * terms.mean(axis=1))
    return starts, period, sums


def window_amplitude(sums, first, count):
    return np.abs(sums[first:first + count].mean())


def whole_periods(duration, tone):
    return int(np.floor(duration * tone + 1e-9))


def gain_db(source, output):
    if source <= 0:
        raise MeasurementError("no source tone in the window")
    return 20.0 * np.log10(2.0 * max(output, 1e-300) / source)


def measure_wake(time, enable, source, output, vdd, tone=TONE):
    """Settled gain in dB and the wake time in ns, from EN's rising edge."""
    time    = np.asarray(time, dtype=float)
    t_edge  = enable_edge(time, np.asarray(enable, dtype=float), vdd)
    starts, period, (source_sums, output_sums) = period_sums(time, [source, output], tone)
    count = len(starts)

    # final gain from a flat tail
    tail = whole_periods(TAIL_WINDOW, tone)
    if count < 2 * tail or starts[-2 * tail] < t_edge:
        raise MeasurementError("record after EN is shorter than two tail windows")
    last     = gain_db(window_amplitude(source_sums, count - tail, tail),
                       window_amplitude(output_sums, count - tail, tail))
    previous = gain_db(window_amplitude(source_sums, count - 2 * tail, tail),
                       window_amplitude(output_sums, count - 2 * tail, tail))
    if abs(last - previous) > TAIL_FLATNESS:
        raise MeasurementError(
            f"tail not flat: last two {TAIL_WINDOW * 1e9:.0f} ns windows read "
            f"{previous:.3f} and {last:.3f} dB")

    # sliding envelope, one period a step
    kernel = np.ones(WINDOW_PERIODS) / WINDOW_PERIODS
    source_envelope = np.abs(np.convolve(source_sums, kernel, mode="valid"))
    output_envelope = np.abs(np.convolve(output_sums, kernel, mode="valid"))
    centres = starts[:len(source_envelope)] + WINDOW_PERIODS * period / 2
    after = centres >= t_edge
    if not np.any(after):
        raise MeasurementError("no envelope window after EN")
    source_after = source_envelope[after]
    if np.min(source_after) < 0.99 * np.median(source_after) or np.max(source_after) > 1.01 * np.median(source_after):
        raise MeasurementError("source tone is not steady after EN")
    envelope = 20.0 * np.log10(2.0 * np.maximum(output_envelope[after], 1e-300) / source_after)
    centres = centres[after]

    # last exit from the settling band
    excess = np.abs(envelope - last) - SETTLE_BAND
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return WakeResult(gain_db=float(last), t_wake_ns=0.0)
    index = outside[-1]
    if index == len(excess) - 1:
        raise MeasurementError("gain is outside the 1 dB band at the end of the record")
    fraction = excess[index] / (excess[index] - excess[index + 1])
    t_exit = centres[index] + fraction * (centres[index + 1] - centres[index])
    return WakeResult(gain_db=float(last), t_wake_ns=float((t_exit - t_edge) * 1e9))


def period_means(time, signal, tone):
    """Mean of the signal over each whole tone period, on the grid of period_sums."""
    starts, period, grid = period_grid(time, tone)
    means = np.interp(grid, time, signal).reshape(len(starts), SAMPLES_PERIOD).mean(axis=1)
    return starts, period, means


def gate_settle_ns(time, enable, gate, vdd, tone=TONE, band=GATE_BAND):
    """Time from EN's rise until a gate's period mean stays within +-band of its final value, in ns.

    The tone rides on the gate; its mean over each whole period is the bias.
    The final value is the mean of the last TAIL_WINDOW; the window before it
    must agree within the band, or the gate had not settled in the record."""
    if band <= 0:
        raise MeasurementError("settling band must be positive")
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if not np.all(np.isfinite(gate)):
        raise MeasurementError("gate record holds a value that is not finite")
    t_edge = enable_edge(time, np.asarray(enable, dtype=float), vdd)
    starts, period, means = period_means(time, gate, tone)
    tail = whole_periods(TAIL_WINDOW, tone)
    if len(starts) < 2 * tail or starts[-2 * tail] < t_edge:
        raise MeasurementError("record after EN is shorter than two tail windows")
    final = means[-tail:].mean()
    if abs(means[-2 * tail:-tail].mean() - final) > band:
        raise MeasurementError("gate is still moving in the record's last two tail windows")
    outside = np.flatnonzero((np.abs(means - final) > band) & (starts + period > t_edge))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= len(means) - tail:
        raise MeasurementError("gate is outside its band in the record's tail")
    return float((starts[last] + period - t_edge) * 1e9)


def falling_edge(time, signal, vdd, after):
    """Time of the signal's first falling vdd/2 crossing after `after`."""
    high = np.asarray(signal, dtype=float) >= vdd / 2
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    falling = falling[time[falling + 1] > after]
    if falling.size == 0:
        raise MeasurementError("PRE has no falling edge through vdd/2 after EN")
    index = falling[0]
    fraction = (signal[index] - vdd / 2) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def release_step(time, enable, pre, source, output, vdd, settled_db, tone=TONE):
    """Settled gain (from measure_wake) less the gain in the RELEASE_WINDOW before PRE's fall, in dB."""
    time = np.asarray(time, dtype=float)
    t_edge = enable_edge(time, np.asarray(enable, dtype=float), vdd)
    t_fall = falling_edge(time, np.asarray(pre, dtype=float), vdd, t_edge)
    starts, period, (source_sums, output_sums) = period_sums(time, [source, output], tone)
    before = (starts >= t_fall - RELEASE_WINDOW) & (starts + period <= t_fall)
    if not np.any(before) or t_fall - RELEASE_WINDOW < t_edge:
        raise MeasurementError("PRE falls too soon after EN for a release window")
    first, count = int(np.flatnonzero(before)[0]), int(np.count_nonzero(before))
    held = gain_db(window_amplitude(source_sums, first, count),
                   window_amplitude(output_sums, first, count))
    return settled_db - held


def measure_wake_file(path, vdd, tone=TONE):
    time, enable, source, output = read_wake_data(path)
    return measure_wake(time, enable, source, output, vdd, tone)
