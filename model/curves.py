# ----------------------------------------------------------------------------
# curves.py  long records at one corner, model against transistors
# ----------------------------------------------------------------------------
# The command bench of design/nilda_curves.toml (`make model-curves`): the
# fit of model/bench.py, then the band, a fine compression sweep and stepped
# two-tone levels on the extracted macro and on the model. Writes curves.json
# in its run folder for doc/plots.py.

import json
import os
from pathlib import Path

import numpy as np

from meas.model_fit import (amplitude_of, dbm, level_amplitudes, p1db_dbm, tone_amplitude,
                            two_tone_iip3)
from meas.noise import noise_figure_db, read_spectra
from meas.post import environment_number, main_guard, print_figure
from meas.sp_post import WIDE
from meas.sweep import Sweep
from meas.touchstone import read_network
from meas.wrdata import read_wrdata
from model import bench


BAND_START, BAND_STOP = 2.3e9, 2.6e9
NOISE_BAND = Sweep(BAND_START, BAND_STOP, 31)

COMPRESSION_DBM = list(range(-40, -5, 2))
TWO_TONE_DBM    = [-35, -30, -25, -20]
TWO_TONE_SETTLE = 10e-9
TWO_TONE_WINDOW = 100e-9


# -----------------------------------------------------------------------------
# generated stimuli
# -----------------------------------------------------------------------------
def stepped_pwl(levels_dbm, hold, ramp=0.2e-9):
    """pwl(time, ...) of open-circuit amplitudes, each level held for `hold`."""
    points = []
    for index, level in enumerate(levels_dbm):
        amplitude = 2.0 * amplitude_of(level)
        start = index * hold + (ramp if index else 0.0)
        points += [(start, amplitude), ((index + 1) * hold, amplitude)]
    return "pwl(time, " + ", ".join(f"{time:.6g}, {value:.6g}" for time, value in points) + ")"


def compression_changes():
    deck = (bench.BENCH / "compression.sp").read_text()
    first = deck.index("Bsrc")
    last  = deck.index("\n", deck.index("* sin(2 * pi * 2.45g * time)"))
    source = (f"Bsrc    vs    0     V = {stepped_pwl(COMPRESSION_DBM, bench.LEVEL_TIME)}"
              " * sin(2 * pi * 2.45g * time)")
    stop = len(COMPRESSION_DBM) * bench.LEVEL_TIME
    return {deck[first:last]: source, "tran 5p 80n 0 5p": f"tran 5p {stop:.6g} 0 5p"}


def two_tone_changes():
    hold = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    envelope = stepped_pwl(TWO_TONE_DBM, hold)
    stop = len(TWO_TONE_DBM) * hold
    return {
        "Vlow    vs    mid   dc 0  sin(0 20m 2.44g)":
            f"Blow    vs    mid   V = {envelope} * sin(2 * pi * 2.44g * time)",
        "Vhigh   mid   0     dc 0  sin(0 20m 2.46g)":
            f"Bhigh   mid   0     V = {envelope} * sin(2 * pi * 2.46g * time)",
        "tran 2p 150n 50n 2p": f"tran 5p {stop:.6g} 0 5p",
    }


# -----------------------------------------------------------------------------
# readings
# -----------------------------------------------------------------------------
def band_gain(folder):
    network = read_network(folder / "wide.s2p", WIDE)
    inside = (network.f >= BAND_START - 1) & (network.f <= BAND_STOP + 1)
    return network.f[inside], 20 * np.log10(np.abs(network.s[inside, 1, 0]))


def band_noise(folder):
    frequency, inoise = read_spectra(folder / "noise_band.dat", NOISE_BAND)
    return frequency, np.array([noise_figure_db(value) for value in inoise])


def compression_sweep(folder):
    time, (source, output) = read_wrdata(folder / "compression.dat", 2, least_rows=1000)
    sources, outputs = level_amplitudes(time, source, output, bench.TONE, bench.LEVEL_TIME,
                                        len(COMPRESSION_DBM), bench.LEVEL_WINDOW)
    gain = 20 * np.log10(2 * outputs / sources)
    return [float(dbm(value / 2)) for value in sources], gain, p1db_dbm(sources, outputs)


def two_tone_curve(folder):
    """Per level: input power per tone, the worse IM3 in dBc and the IIP3 it gives."""
    time, (source, output) = read_wrdata(folder / "twotone.dat", 2, least_rows=1000)
    step = time[1] - time[0]
    hold = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    rows = []
    for index in range(len(TWO_TONE_DBM)):
        end = (index + 1) * hold
        window = (time >= end - TWO_TONE_WINDOW - step / 2) & (time < end - step / 2)
        iip3 = two_tone_iip3(time[window], source[window], output[window],
                             bench.LOW_TONE, bench.HIGH_TONE)
        power = float(dbm(tone_amplitude(time[window], source[window], bench.LOW_TONE) / 2))
        rows.append({"pin_dbm": power, "im3_dbc": 2 * (power - iip3), "iip3_dbm": iip3})
    return rows


def readings(folder):
    frequency, gain = band_gain(folder)
    noise_frequency, noise = band_noise(folder)
    levels, compression, p1db = compression_sweep(folder)
    return {"frequency": frequency.tolist(), "s21_db": gain.tolist(),
            "noise_frequency": noise_frequency.tolist(), "nf_db": noise.tolist(),
            "compression_pin_dbm": levels, "compression_gain_db": compression.tolist(),
            "p1db_dbm": p1db, "two_tone": two_tone_curve(folder)}


def long_runs(folder, header, netlist=None, model=None):
    noise_sweep = {"noise v(out) vsrc lin 5 2.43g 2.47g": "noise v(out) vsrc lin 31 2.3g 2.6g",
                   "wrdata noise.dat": "wrdata noise_band.dat"}
    if model is None:
        bench.simulate("sp.sp", folder, header, 600, netlist=netlist)
    bench.simulate("noise.sp", folder, header, 600, netlist, model, noise_sweep, "noise_band.sp")
    bench.simulate("compression.sp", folder, header, 3600, netlist, model, compression_changes(),
                   "compression_curve.sp")
    bench.simulate("twotone.sp", folder, header, 3600, netlist, model, two_tone_changes(), "twotone_steps.sp")


# -----------------------------------------------------------------------------
# bench
# -----------------------------------------------------------------------------
def main():
    folder  = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header  = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = environment_number("SIGNOFF_VDD")

    # the model bench's fit at this corner
    transistors = bench.prepare(folder / "transistors")
    measured = bench.transistor_figures(transistors, header, netlist, vdd)
    parameters = bench.model_parameters(measured)
    model = bench.prepare(folder / "model")
    bench.compile_model(model)
    bench.write_model_card(model, parameters)
    bench.simulate("sp.sp", model, header, 300, model=True)

    long_runs(transistors, header, netlist=netlist)
    long_runs(model, header, model=True)
    curves = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
              "transistors": readings(transistors), "model": readings(model)}
    (folder / "curves.json").write_text(json.dumps(curves, indent=1))

    for source in ("transistors", "model"):
        reading = curves[source]
        if reading["p1db_dbm"] is not None:
            print_figure(f"{source}_p1db_dbm", reading["p1db_dbm"])
        for row in reading["two_tone"]:
            level = f"m{abs(round(row['pin_dbm']))}"
            print_figure(f"{source}_iip3_{level}_dbm", row["iip3_dbm"])
        at = int(np.argmin(np.abs(np.array(reading["noise_frequency"]) - bench.TONE)))
        print_figure(f"{source}_nf_2g45_db", reading["nf_db"][at])


if __name__ == "__main__":
    main_guard(main)
