# ----------------------------------------------------------------------------
# low_sp_post.py  low-gain S-parameter figures from bench/low_sp.sp
# ----------------------------------------------------------------------------
# The deck writes the low-gain band and stability sweeps and the normal mode's
# band at the same corner; the step is the normal mode's S21 less the
# low-gain mode's, both at 2.45 GHz.

from meas.post import main_guard, print_figure, run_folder
from meas.sp_post import BAND, GAIN_POINT
from meas.sparams import band_figures, stability_point
from meas.sweep import Sweep
from meas.touchstone import read_network


# the stability sweep of bench/low_sp.sp
WIDE = Sweep(0.1e9, 10e9, 991)


def low_sp_figures(folder):
    point = BAND.index_of(GAIN_POINT)
    low = band_figures(read_network(folder / "band.s2p", BAND).s, point)
    normal = band_figures(read_network(folder / "band_normal.s2p", BAND).s, point)
    wide = read_network(folder / "wide.s2p", WIDE)
    figures = {"s21_db": low["s21_db"], "s11_db": low["s11_db"], "s22_db": low["s22_db"],
               "normal_s21_db": normal["s21_db"],
               "step_db": normal["s21_db"] - low["s21_db"]}
    figures.update(stability_point(wide.s, wide.f))
    return figures


def main():
    figures = low_sp_figures(run_folder())
    for name in ("s21_db", "s11_db", "s22_db", "normal_s21_db", "step_db", "mu_min", "mu_min_ghz"):
        print_figure(name, figures[name])


if __name__ == "__main__":
    main_guard(main)
