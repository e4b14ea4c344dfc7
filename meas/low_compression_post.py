# ----------------------------------------------------------------------------
# low_compression_post.py  P1dB of the low-gain mode from its stepped deck
# ----------------------------------------------------------------------------
# bench/low_compression.sp holds five 30 ns levels of a 2.45 GHz tone. Each
# level's source and output amplitudes are read over whole periods of its
# last 4.9 ns; the compression is the gain against the small-signal gain that
# the two lowest levels give along A^2 (meas/model_fit.py).

import numpy as np

from meas import MeasurementError
from meas.model_fit import dbm, compression_curve, level_amplitudes, level_gain_db, p1db_dbm
from meas.post import main_guard, print_figure, run_folder
from meas.wrdata import read_wrdata


TONE         = 2.45e9
LEVEL_TIME   = 30e-9
LEVEL_WINDOW = 4.9e-9
# the deck's levels, dBm available from 50 ohm
LEVELS_DBM   = (-20.0, -14.0, -10.0, -6.0, -2.0)
# a level read more than this far from the deck's is a garbled record
LEVEL_SLACK_DB = 0.2
# the level the compression is printed at: the mode's limit
AT_DBM       = -10.0


def compression_figures(time, source, output, levels_dbm=LEVELS_DBM):
    """Small-signal gain, P1dB and the compression at AT_DBM, in dB and dBm."""
    source_amplitudes, output_amplitudes = level_amplitudes(
        time, source, output, TONE, LEVEL_TIME, len(levels_dbm), LEVEL_WINDOW)
    read_dbm = np.array([dbm(amplitude / 2.0) for amplitude in source_amplitudes])
    off = np.abs(read_dbm - np.asarray(levels_dbm))
    if np.any(off > LEVEL_SLACK_DB):
        level = int(np.argmax(off))
        raise MeasurementError(f"level {level + 1} reads {read_dbm[level]:.2f} dBm, "
                               f"not the deck's {levels_dbm[level]:.1f}")
    p1db = p1db_dbm(source_amplitudes, output_amplitudes)
    if p1db is None:
        raise MeasurementError(f"the levels, up to {levels_dbm[-1]:.1f} dBm, do not reach 1 dB of compression")
    _, compression, _ = compression_curve(source_amplitudes, output_amplitudes)
    at = list(levels_dbm).index(AT_DBM)
    return {"gain_db": level_gain_db(source_amplitudes, output_amplitudes),
            "p1db_dbm": p1db,
            "compression_at_m10_db": float(-20.0 * np.log10(1.0 - compression[at]))}


def main():
    time, (source, output) = read_wrdata(run_folder() / "compression.dat", 2, least_rows=1000)
    figures = compression_figures(time, source, output)
    for name in ("gain_db", "p1db_dbm", "compression_at_m10_db"):
        print_figure(name, figures[name])


if __name__ == "__main__":
    main_guard(main)
