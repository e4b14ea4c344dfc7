# ----------------------------------------------------------------------------
# bias_post.py  bias node settle times and the G1 step at PRE's fall
# ----------------------------------------------------------------------------

from meas.post import environment_number, main_guard, print_figure, run_folder
from meas.settle import crossing, final_value, read_columns, settle_time, value_at


NODES = ["vcas", "vg1", "g1", "vg3", "g3"]
BAND  = 2e-3


def bias_figures(path, vdd):
    time, (enable, precharge, *nodes) = read_columns(path, 2 + len(NODES))
    start = crossing(time, enable, vdd / 2, rising=True)
    release = crossing(time, precharge, vdd / 2, rising=False)
    figures = {}
    for name, value in zip(NODES, nodes):
        figures[f"settle_{name}_ns"] = 1e9 * settle_time(time, value, start, BAND)
    g1 = nodes[NODES.index("g1")]
    g3 = nodes[NODES.index("g3")]
    figures["g1_error_at_pre_mv"] = 1e3 * (value_at(time, g1, release) - final_value(time, g1))
    figures["g3_error_at_pre_mv"] = 1e3 * (value_at(time, g3, release) - final_value(time, g3))
    return figures


def main():
    folder = run_folder()
    vdd = environment_number("SIGNOFF_VDD")
    for name, value in bias_figures(folder / "bias.dat", vdd).items():
        print_figure(name, value)


if __name__ == "__main__":
    main_guard(main)
