# ----------------------------------------------------------------------------
# noise_post.py  noise figure from the noise bench's spectra
# ----------------------------------------------------------------------------

from meas.noise import nf_at
from meas.post import main_guard, print_figure, run_folder
from meas.sweep import Sweep


# the sweep of bench/noise.sp
SWEEP       = Sweep(2.43e9, 2.47e9, 5)
NOISE_POINT = 2.45e9


def main():
    print_figure("nf_db", nf_at(run_folder() / "noise.dat", SWEEP, NOISE_POINT))


if __name__ == "__main__":
    main_guard(main)
