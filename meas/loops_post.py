# ----------------------------------------------------------------------------
# loops_post.py  replica loop figures from the loops bench's probe runs
# ----------------------------------------------------------------------------
# Both loops with PRE low (pm1_deg, ...) and with PRE high (pm1_pre_deg, ...);
# pm_deg is the least margin of both loops in both states.

from meas.loops import LogSweep, loop_figures, read_probe_run, tian_loop_gain, worst_margin
from meas.post import main_guard, print_figure, run_folder


# the sweep of bench/loops.sp
SWEEP  = LogSweep(50, 1e3, 10e9)
LOOPS  = ("1", "3")
# PRE state: the tag in the deck's file names and in the figures' names
STATES = {"low": "", "high": "_pre"}
NAMES  = ["pm_deg"] + [f"{stem}{loop}{tag}_{unit}"
                       for tag in STATES.values() for loop in LOOPS
                       for stem, unit in (("pm", "deg"), ("gain", "db"), ("ugf", "hz"))]


def loops_figures(folder):
    figures = {}
    for tag in STATES.values():
        for loop in LOOPS:
            voltage_run = read_probe_run(folder / f"loop{loop}{tag}_v.dat", SWEEP)
            current_run = read_probe_run(folder / f"loop{loop}{tag}_i.dat", SWEEP)
            gain = tian_loop_gain(voltage_run, current_run)
            for name, value in loop_figures(voltage_run.frequency, gain).items():
                stem, unit = name.split("_")
                figures[f"{stem}{loop}{tag}_{unit}"] = value
    margins = {f"{loop}{tag}": figures[f"pm{loop}{tag}_deg"]
               for tag in STATES.values() for loop in LOOPS}
    _, figures["pm_deg"] = worst_margin(margins)
    return figures


def main():
    figures = loops_figures(run_folder())
    for name in NAMES:
        print_figure(name, figures[name])


if __name__ == "__main__":
    main_guard(main)
