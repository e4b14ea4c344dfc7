# ----------------------------------------------------------------------------
# bench.py  model fit at one corner, then the model against the transistors
# ----------------------------------------------------------------------------

import os
import resource
from pathlib import Path

import numpy as np

from meas import MeasurementError
from meas.deck import run_ngspice, swap_dut
from meas.model_fit import (compression_fit, gain_error_db, iip3_dbm, level_amplitudes,
                            level_gain_db, p1db_dbm, rc_fit, two_tone_iip3)
from meas.noise import nf_at
from meas.noise_post import NOISE_POINT, SWEEP as NOISE_SWEEP
from meas.post import environment_number, main_guard, print_figure
from meas.sp_post import BAND, GAIN_POINT
from meas.sparams import band_figures
from meas.touchstone import read_network
from meas.wake import measure_wake_file
from meas.wrdata import read_wrdata
from model.runs import ROOT, compile_model, prepare
from model.sequencer_bench import ready_after_gain


BENCH = ROOT / "bench"
TONE  = 2.45e9

# compression.sp
LEVELS       = 8
LEVEL_TIME   = 10e-9
LEVEL_WINDOW = 4.9e-9

# twotone.sp
LOW_TONE  = 2.44e9
HIGH_TONE = 2.46e9

# model in place of the board and macro, per deck
MODEL_LINES = {
    "sp.sp":          "Nnilda  in    out   vdd   vdd   0   nilda_model",
    "noise.sp":       "Nnilda  in    out   vdd   vdd   0   nilda_model",
    "compression.sp": "Nnilda  in    out   vdd   vdd   0   nilda_model",
    "twotone.sp":     "Nnilda  in    out   vdd   vdd   0   nilda_model",
}


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def top_cell(folder):
    """netlist/nilda.sp without its schematic core, which the extracted netlist replaces."""
    lines = []
    for line in (ROOT / "netlist/nilda.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "nilda_core.sp":
                continue
            line = f".include {ROOT / 'netlist' / words[1]}"
        lines.append(line)
    path = folder / "nilda_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def resolve_includes(text, replacements):
    """Bench-relative includes made absolute, some lines replaced whole."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"] and line.strip() in replacements:
            lines.extend(replacements[line.strip()])
            continue
        if words[:1] == [".include"] and not words[1].startswith(("/", "$")) and (BENCH / words[1]).exists():
            line = f".include {BENCH / words[1]}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def edit(text, changes):
    """Text with each old string, found exactly once, replaced."""
    for old, new in changes.items():
        if text.count(old) != 1:
            raise MeasurementError(f"the deck holds {text.count(old)} copies of {old!r}, not one")
        text = text.replace(old, new)
    return text


def write_deck(deck, folder, header, netlist=None, model=None, changes=None, name=None):
    """A bench deck with the corner's header, around the extracted macro or the model."""
    text = edit((BENCH / deck).read_text(), changes or {})
    replacements = {}
    if model is not None:
        text = swap_dut(text, ".include nilda_model.inc\n" + MODEL_LINES[deck]) if deck in MODEL_LINES else text
        if "pre_osdi" not in text:
            text = text.replace(".control\n", ".control\npre_osdi nilda.osdi\n", 1)
    else:
        replacements[".include ../netlist/nilda.sp"] = [
            f".include {netlist}", f".include {top_cell(folder)}"]
    lines = resolve_includes(text, replacements)
    lines[1:1] = [f".include {header}"]
    path = folder / (name or deck)
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, folder, header, timeout, netlist=None, model=None, changes=None, name=None):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    path = write_deck(deck, folder, header, netlist, model, changes, name)
    run_ngspice(path, timeout=timeout, environment=environment)


# -----------------------------------------------------------------------------
# transistors
# -----------------------------------------------------------------------------
def compression_levels(folder):
    """Source and output tone amplitudes of each level of compression.dat."""
    time, (source, output) = read_wrdata(folder / "compression.dat", 2, least_rows=1000)
    return level_amplitudes(time, source, output, TONE, LEVEL_TIME, LEVELS, LEVEL_WINDOW)


def transistor_figures(folder, header, netlist, vdd):
    simulate("sp.sp", folder, header, 600, netlist=netlist)
    simulate("noise.sp", folder, header, 600, netlist=netlist)
    simulate("compression.sp", folder, header, 1200, netlist=netlist)
    simulate("baseband.sp", folder, header, 600, netlist=netlist)

    band = read_network(folder / "band.s2p", BAND)
    figures = {"s21_db": band_figures(band.s, BAND.index_of(GAIN_POINT))["s21_db"],
               "nf_db": nf_at(folder / "noise.dat", NOISE_SWEEP, NOISE_POINT)}

    source_amplitudes, output_amplitudes = compression_levels(folder)
    figures["level_gain_db"] = level_gain_db(source_amplitudes, output_amplitudes)
    figures["compression"] = compression_fit(source_amplitudes, output_amplitudes)
    figures["p1db_dbm"] = p1db_dbm(source_amplitudes, output_amplitudes)

    time, (supply, enable) = read_wrdata(folder / "baseband.dat", 2, least_rows=100)
    figures["rc"] = rc_fit(time, -supply, enable, vdd)
    return figures


def model_parameters(measured):
    """Gain and noise from the small-signal benches, a3 from compression, tau and currents from the bias run.

    The transient's small-signal gain differs slightly from S21, so a3 is
    scaled with it: the model then compresses at the transistors' level."""
    compression = measured["compression"]
    if measured["rc"]["initial"] < 0:
        raise MeasurementError(f"power-down current reads {measured['rc']['initial']:.3g} A, below zero")
    a1 = 10.0 ** (measured["s21_db"] / 20.0)
    return {
        "gain_db": measured["s21_db"],
        "a3":      compression["a3"] * a1 / compression["a1"],
        "nf_db":   measured["nf_db"],
        "tau":     measured["rc"]["tau"],
        "idd_on":  measured["rc"]["final"],
        "idd_pd":  measured["rc"]["initial"],
    }


# -----------------------------------------------------------------------------
# model
# -----------------------------------------------------------------------------
def write_model_card(folder, parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    (folder / "nilda_model.inc").write_text(
        "* fitted by model/bench.py at this corner\n"
        f".model nilda_model nilda {values}\n")


def model_figures(folder, header, vdd):
    simulate("sp.sp", folder, header, 300, model=True)
    simulate("noise.sp", folder, header, 300, model=True)
    simulate("model_wake.sp", folder, header, 600, model=True)
    simulate("twotone.sp", folder, header, 600, model=True)
    simulate("compression.sp", folder, header, 600, model=True)

    band = read_network(folder / "band.s2p", BAND)
    wake = measure_wake_file(folder / "wake.dat", vdd)
    time, (source, output) = read_wrdata(folder / "twotone.dat", 2, least_rows=1000)
    whole = time < time[-1] - 0.5 * (time[1] - time[0])
    return {
        "s21_db":      band_figures(band.s, BAND.index_of(GAIN_POINT))["s21_db"],
        "nf_db":       nf_at(folder / "noise.dat", NOISE_SWEEP, NOISE_POINT),
        "wake_gain_db": wake.gain_db,
        "t_wake_ns":   wake.t_wake_ns,
        "iip3_dbm":    two_tone_iip3(time[whole], source[whole], output[whole], LOW_TONE, HIGH_TONE),
        "level_gain_db": level_gain_db(*compression_levels(folder)),
    }


# -----------------------------------------------------------------------------
# bench
# -----------------------------------------------------------------------------
def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else ROOT / "build/model"
    header  = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd  = environment_number("SIGNOFF_VDD")
    vddd = environment_number("SIGNOFF_VDDD")

    measured = transistor_figures(prepare(folder / "transistors"), header, netlist, vdd)
    parameters = model_parameters(measured)
    model_folder = prepare(folder / "model")
    compile_model(model_folder)
    write_model_card(model_folder, parameters)
    model = model_figures(model_folder, header, vdd)
    ready = ready_after_gain(folder / "sequencer", model_folder / "nilda.osdi",
                             model_folder / "nilda_model.inc", header, vddd)

    # model against the transistors
    # The reference is the compression transient's lowest level, -40 dBm:
    # no parameter of the model's gain is taken from it.
    gain_err = gain_error_db([model["s21_db"], model["wake_gain_db"], model["level_gain_db"]],
                             measured["level_gain_db"])
    print_figure("gain_err_db", gain_err)
    print_figure("iip3_dbm", model["iip3_dbm"])

    # READY against the model's gain, sequencer in d_cosim
    for message in ready["failures"]:
        print(f"FAIL ready: {message}")
    print_figure("ready_checks", ready["checks"])
    print_figure("ready_failures", len(ready["failures"]))
    if "t_wake_ns" in ready:
        print_figure("ready_t_wake_ns", ready["t_wake_ns"])
    if "margin_ns" in ready:
        print_figure("ready_margin_ns", ready["margin_ns"])

    # parameters
    print_figure("gain_db", parameters["gain_db"])
    print_figure("a3_per_v2", parameters["a3"])
    print_figure("nf_db", parameters["nf_db"])
    print_figure("tau_ns", parameters["tau"] * 1e9)
    print_figure("idd_on_ma", parameters["idd_on"] * 1e3)
    print_figure("idd_pd_na", parameters["idd_pd"] * 1e9)

    # readings behind them
    print_figure("tran_gain_db", 20.0 * np.log10(measured["compression"]["a1"]))
    print_figure("tran_level_gain_db", measured["level_gain_db"])
    if measured["p1db_dbm"] is not None:
        print_figure("p1db_dbm", measured["p1db_dbm"])
    print_figure("iip3_cubic_dbm", iip3_dbm(10 ** (parameters["gain_db"] / 20), parameters["a3"]))
    print_figure("bias_settle_ns", measured["rc"]["t_settle"] * 1e9)
    print_figure("model_s21_db", model["s21_db"])
    print_figure("model_wake_gain_db", model["wake_gain_db"])
    print_figure("model_t_wake_ns", model["t_wake_ns"])
    print_figure("model_level_gain_db", model["level_gain_db"])
    print_figure("model_nf_db", model["nf_db"])

    # CPU seconds of the fit and of every simulation it ran, for CI's
    # run-minute table (meas/cpu_table.py)
    print_figure("cpu_seconds", cpu_seconds())


def cpu_seconds():
    """User and system seconds of this process and of the children it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


if __name__ == "__main__":
    main_guard(main)
