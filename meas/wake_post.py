# ----------------------------------------------------------------------------
# wake_post.py  wake-up figures from the wake bench's record
# ----------------------------------------------------------------------------

import argparse

from meas.post import environment_number, main_guard, print_figure, run_folder
from meas.wake import TONE, measure_wake_file


def main():
    parser = argparse.ArgumentParser(description="gain_db and t_wake_ns from wake.dat")
    parser.add_argument("--tone", type=float, default=TONE, help="tone frequency in Hz")
    arguments = parser.parse_args()

    result = measure_wake_file(run_folder() / "wake.dat",
                               environment_number("SIGNOFF_VDD"), arguments.tone)
    print_figure("gain_db", result.gain_db)
    print_figure("t_wake_ns", result.t_wake_ns)


if __name__ == "__main__":
    main_guard(main)
