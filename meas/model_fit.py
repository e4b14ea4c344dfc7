# ----------------------------------------------------------------------------
# model_fit.py  model parameters from compression, bias and two-tone records
# ----------------------------------------------------------------------------

import numpy as np

from meas import MeasurementError
from meas.wake import enable_edge, period_sums, window_amplitude


SOURCE_OHM     = 50.0
FIT_DB         = 1.0
SETTLE_DB      = 1.0
FINAL_WINDOW   = 100e-9
FINAL_FLATNESS = 0.005
EDGE_GUARD     = 2e-9


def dbm(amplitude):
    """Power in dBm of a sine of this amplitude across SOURCE_OHM."""
    if amplitude <= 0:
        raise MeasurementError("a tone of zero amplitude has no power")
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * SOURCE_OHM) / 1e-3)


def amplitude_of(power_dbm):
    return np.sqrt(2.0 * SOURCE_OHM * 1e-3 * 10.0 ** (power_dbm / 10.0))


# -----------------------------------------------------------------------------
# single-tone compression
# -----------------------------------------------------------------------------
def level_amplitudes(time, source, output, tone, level_time, levels, window):
    """Tone amplitude of the source and the output over the last `window` of each level."""
    time = np.asarray(time, dtype=float)
    if time[-1] < levels * level_time * (1 - 1e-6):
        raise MeasurementError(f"record ends at {time[-1] * 1e9:.1f} ns, before its last level")
    record = time <= levels * level_time * (1 + 1e-9)
    starts, period, (source_sums, output_sums) = period_sums(
        time[record], [np.asarray(source)[record], np.asarray(output)[record]], tone)
    count = int(np.floor(window / period + 1e-9))
    source_amplitudes, output_amplitudes = [], []
    for level in range(levels):
        end = (level + 1) * level_time
        inside = np.flatnonzero((starts >= end - window - 0.5 * period) & (starts + period <= end + 1e-15))
        if inside.size < count:
            raise MeasurementError(f"level {level + 1} has fewer than {count} whole periods")
        first = int(inside[-count])
        source_amplitudes.append(window_amplitude(source_sums, first, count))
        output_amplitudes.append(window_amplitude(output_sums, first, count))
    return np.array(source_amplitudes), np.array(output_amplitudes)


def compression_curve(source_amplitudes, output_amplitudes):
    """A^2, the compression 1 - g / a1 and a1, from the fundamental at rising levels.

    A is the input's amplitude on a matched input, half the source's. The
    fundamental of y = a1 x - a3 x^3 is a1 A - 3/4 a3 A^3, so the compression
    is 3/4 a3 / a1 A^2: a1 comes from the two lowest levels, taken to A = 0
    along A^2."""
    source = np.asarray(source_amplitudes, dtype=float)
    output = np.asarray(output_amplitudes, dtype=float)
    if source.size < 3 or source.size != output.size:
        raise MeasurementError("a compression fit needs three or more levels of both channels")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise MeasurementError("compression record holds a value that is not finite")
    if np.any(np.diff(source) <= 0):
        raise MeasurementError("source levels do not rise")
    if np.any(output <= 0):
        raise MeasurementError("no output tone at a level")

    squared = (source / 2.0) ** 2
    gain    = output / (source / 2.0)
    a1 = gain[0] - (gain[1] - gain[0]) * squared[0] / (squared[1] - squared[0])
    return squared, 1.0 - gain / a1, float(a1)


def level_at(squared, compression, compression_db):
    """A^2 where the compression first reaches compression_db, along A^2 between levels; None if never."""
    target = 1.0 - 10.0 ** (-compression_db / 20.0)
    above = np.flatnonzero(compression >= target)
    if above.size == 0:
        return None
    index = int(above[0])
    if index < 2:
        raise MeasurementError(f"the gain is {compression_db} dB down at the second level already")
    fraction = (target - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(squared[index - 1] + fraction * (squared[index] - squared[index - 1]))


def compression_fit(source_amplitudes, output_amplitudes, fit_db=FIT_DB):
    """a1 and a3 of y = a1 x - a3 x^3, a3 set where the compression reaches fit_db.

    A pure cubic compresses in proportion to A^2, so the fit gives back a
    cubic's own a1 and a3 from any two levels that bracket fit_db. The
    transistors compress faster than a cubic past 0.2 dB, so a3 is set at
    the 1 dB point: the clamped cubic then follows their compression within
    1 dB up to 12 dB past it, where a fit at 0.2 dB put P1dB 4 dB high."""
    squared, compression, a1 = compression_curve(source_amplitudes, output_amplitudes)
    at_fit = level_at(squared, compression, fit_db)
    if at_fit is None:
        reached = -20.0 * np.log10(1.0 - compression[-1])
        raise MeasurementError(f"the highest level compresses by {reached:.3f} dB, short of {fit_db} dB")
    target = 1.0 - 10.0 ** (-fit_db / 20.0)
    return {"a1": a1, "a3": float(4.0 / 3.0 * a1 * target / at_fit), "fit_dbm": float(dbm(np.sqrt(at_fit)))}


def p1db_dbm(source_amplitudes, output_amplitudes):
    """Input power at 1 dB compression, or None where the levels do not reach it."""
    squared, compression, _ = compression_curve(source_amplitudes, output_amplitudes)
    at_p1db = level_at(squared, compression, 1.0)
    return None if at_p1db is None else float(dbm(np.sqrt(at_p1db)))


def level_gain_db(source_amplitudes, output_amplitudes, level=0):
    """Transducer gain at one level, 20 log10(2 |Vout| / |Vsrc|), in dB."""
    source = np.asarray(source_amplitudes, dtype=float)
    output = np.asarray(output_amplitudes, dtype=float)
    if source.size != output.size or not 0 <= level < source.size:
        raise MeasurementError(f"no level {level + 1} in both channels")
    if not (source[level] > 0 and output[level] > 0):
        raise MeasurementError(f"no tone at level {level + 1}")
    return float(20.0 * np.log10(2.0 * output[level] / source[level]))


def gain_error_db(model_gains_db, transistor_gain_db):
    """Largest |model - transistors| over the model's gain figures, in dB."""
    model = np.asarray(model_gains_db, dtype=float)
    if model.size == 0:
        raise MeasurementError("no model gain to compare")
    if not (np.all(np.isfinite(model)) and np.isfinite(transistor_gain_db)):
        raise MeasurementError("a gain to compare is not finite")
    return float(np.max(np.abs(model - transistor_gain_db)))


def iip3_dbm(a1, a3):
    """IIP3 of the cubic on a matched input: A^2 = 4/3 a1 / a3."""
    if a3 <= 0:
        raise MeasurementError("a cubic term of zero has no intercept")
    return float(dbm(np.sqrt(4.0 / 3.0 * a1 / a3)))


# -----------------------------------------------------------------------------
# wake-up time constant
# -----------------------------------------------------------------------------
def rc_fit(time, current, enable, vdd):
    """Time constant of the RC that reaches the 1 dB point when the supply current does.

    The model's gain follows one RC state, so its gain is within 1 dB of final
    once the state passes 10^(-1/20) = 0.891 of its step: at 2.216 tau. The
    current's time is its last exit from the same share of its step about the
    final value, taken from EN's edge."""
    time    = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 4 or time.size != current.size or np.any(np.diff(time) <= 0):
        raise MeasurementError("bias record is short or its time does not rise")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("bias record holds a value that is not finite")
    t_edge = enable_edge(time, np.asarray(enable, dtype=float), vdd)

    # the enable buffers draw a spike at the edge itself
    before = time < t_edge - EDGE_GUARD
    if not np.any(before):
        raise MeasurementError("bias record starts too close to EN's edge")
    initial = current[before].mean()
    last     = current[time >= time[-1] - FINAL_WINDOW].mean()
    previous = current[(time >= time[-1] - 2 * FINAL_WINDOW) & (time < time[-1] - FINAL_WINDOW)]
    if time[-1] - 2 * FINAL_WINDOW < t_edge or previous.size == 0:
        raise MeasurementError("record after EN is shorter than two final windows")
    if abs(previous.mean() - last) > FINAL_FLATNESS * abs(last):
        raise MeasurementError("supply current is still moving at the end of the record")
    step = last - initial
    if abs(step) < 1e-3 * abs(last):
        raise MeasurementError("supply current does not move after EN")

    band = 1.0 - 10.0 ** (-SETTLE_DB / 20.0)
    progress = (current - initial) / step
    after = time >= t_edge
    excess = np.abs(progress[after] - 1.0) - band
    times = time[after]
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        raise MeasurementError("the current is within the band at EN's edge: no wake-up seen")
    index = outside[-1]
    if index == excess.size - 1:
        raise MeasurementError("supply current is outside the band at the end of the record")
    fraction = excess[index] / (excess[index] - excess[index + 1])
    t_settle = times[index] + fraction * (times[index + 1] - times[index]) - t_edge
    return {"tau": float(t_settle / np.log(1.0 / band)), "t_settle": float(t_settle),
            "initial": float(initial), "final": float(last)}


# -----------------------------------------------------------------------------
# two-tone intercept
# -----------------------------------------------------------------------------
def tone_amplitude(time, signal, frequency):
    """Amplitude of one tone by a DFT over the whole record, which must hold whole periods of it."""
    time   = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span   = time[-1] - time[0] + (time[1] - time[0])
    cycles = span * frequency
    if abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(f"record holds {cycles:.3f} periods of {frequency / 1e9:.4f} GHz, not a whole number")
    step = np.diff(time)
    if np.any(step <= 0) or np.max(np.abs(step - step.mean())) > 1e-3 * step.mean():
        raise MeasurementError("time step is not uniform (linearize missing)")
    return float(2.0 * np.abs(np.mean(signal * np.exp(-2j * np.pi * frequency * time))))


def two_tone_iip3(time, source, output, low, high):
    """Worse of the two IIP3 figures, from the tones at low and high and the products at 2 low - high and 2 high - low.

    Each tone's input power is that of half its source amplitude, on a
    matched input; each intercept is P_in + (P_tone - P_product) / 2 at the output."""
    if not 0 < low < high:
        raise MeasurementError("two-tone frequencies must rise")
    figures = []
    for tone, product in ((low, 2 * low - high), (high, 2 * high - low)):
        fundamental = tone_amplitude(time, output, tone)
        intermod    = tone_amplitude(time, output, product)
        if intermod <= 0 or fundamental <= 0:
            raise MeasurementError("no output at a tone or its product")
        suppression = 20.0 * np.log10(fundamental / intermod)
        figures.append(dbm(tone_amplitude(time, source, tone) / 2.0) + suppression / 2.0)
    return float(min(figures))
