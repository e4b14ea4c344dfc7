# ----------------------------------------------------------------------------
# wake_post.py  wake-up figures from the wake bench's record
# ----------------------------------------------------------------------------

import argparse

import numpy as np

from meas import MeasurementError
from meas.post import environment_number, main_guard, print_figure, run_folder
from meas.wake import TONE, gate_settle_ns, measure_wake, read_wake_data, release_step
from meas.wrdata import read_wrdata


def companion_record(name, time):
    """The one signal of a record written beside wake.dat, on wake.dat's time scale."""
    record_time, (signal,) = read_wrdata(run_folder() / name, 1, least_rows=3)
    if not np.array_equal(record_time, time):
        raise MeasurementError(f"{name} and wake.dat have different time scales")
    return signal


def main():
    parser = argparse.ArgumentParser(description="gain_db, t_wake_ns, G1's settle time and the PRE release step")
    parser.add_argument("--tone", type=float, default=TONE, help="tone frequency in Hz")
    arguments = parser.parse_args()

    vdd = environment_number("SIGNOFF_VDD")
    time, enable, source, output = read_wake_data(run_folder() / "wake.dat")
    result = measure_wake(time, enable, source, output, vdd, arguments.tone)
    print_figure("gain_db", result.gain_db)
    print_figure("t_wake_ns", result.t_wake_ns)

    # G1's bias, the slowest node of the wake (its period mean within 2 mV of final)
    gate = companion_record("g1.dat", time)
    print_figure("g1_settle_ns", gate_settle_ns(time, enable, gate, vdd, arguments.tone))

    # A sequencer that never pulses PRE leaves no release to measure: the
    # bench says so with pre_pulsed = 0 rather than a step.
    pre = companion_record("pre.dat", time)
    pulsed = bool(np.any(pre >= vdd / 2))
    print_figure("pre_pulsed", int(pulsed))
    if pulsed:
        print_figure("release_step_db",
                     release_step(time, enable, pre, source, output, vdd, result.gain_db,
                                  arguments.tone))


if __name__ == "__main__":
    main_guard(main)
