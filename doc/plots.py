# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run folder
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots.py build/signoff/nilda [corner] [source] [curves.json]
# Writes doc/img/wake_CORNER.png and doc/img/sparams_CORNER.png, and with the
# curves of `make model-curves` compression_CORNER.png and band_CORNER.png.

import json
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from meas.wake import (TONE, WINDOW_PERIODS, enable_edge, falling_edge, measure_wake, period_means,
                       period_sums, read_wake_data)
from meas.wrdata import read_wrdata


ROOT   = Path(__file__).resolve().parent.parent
OUT    = ROOT / "doc" / "img"
LIMITS = ROOT / "signoff" / "nilda.limits.toml"


def corner_vdd(corner):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for entry in corners:
        if entry["name"] == corner:
            return entry["vdd"]
    raise SystemExit(f"no corner {corner} in {LIMITS}")


def envelope_gain(time, source, output):
    """Sliding envelope gain in dB, as meas.wake forms it."""
    starts, period, (source_sums, output_sums) = period_sums(time, [source, output], TONE)
    kernel = np.ones(WINDOW_PERIODS) / WINDOW_PERIODS
    source_envelope = np.abs(np.convolve(source_sums, kernel, mode="valid"))
    output_envelope = np.abs(np.convolve(output_sums, kernel, mode="valid"))
    centres = starts[:len(source_envelope)] + WINDOW_PERIODS * period / 2
    # the tone starts with the wake request: no gain before it
    toned = source_envelope > 0.5 * np.max(source_envelope)
    return centres[toned], 20 * np.log10(2 * np.maximum(output_envelope[toned], 1e-300)
                                         / source_envelope[toned])


def new_axis():
    return plt.subplots(figsize=(6, 3.2), dpi=100)


def finish(figure, axis, title, legend, name):
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(loc=legend)
    figure.tight_layout()
    figure.savefig(OUT / name)


def wake_plot(folder, corner, source_name):
    vdd = corner_vdd(corner)
    run = folder / "spec" / "wake" / corner
    time, enable, source, output = read_wake_data(run / "wake.dat")
    _, (pre,) = read_wrdata(run / "pre.dat", 1, least_rows=3)
    start = enable_edge(time, enable, vdd)
    pre_fall = falling_edge(time, pre, vdd, start)
    result = measure_wake(time, enable, source, output, vdd)
    centres, gains = envelope_gain(time, source, output)
    final = result.gain_db

    figure, axis = new_axis()
    axis.plot((centres - start) * 1e9, gains, color="tab:blue")
    axis.axvspan(0, (pre_fall - start) * 1e9, color="tab:orange", alpha=0.12, label="PRE high")
    axis.axhspan(final - 1, final + 1, color="tab:green", alpha=0.15, label="final +- 1 dB")
    axis.axvline(result.t_wake_ns, color="tab:red", linestyle="--",
                 label=f"t_wake {result.t_wake_ns:.0f} ns")
    axis.set_xlim(-50, (time[-1] - start) * 1e9)
    axis.set_ylim(final - 30, final + 5)
    axis.set_xlabel("time from EN's 50% crossing (ns)")
    axis.set_ylabel("transducer gain (dB)")
    # G1's bias, the slowest node, as its mean over each tone period
    gate_time, (gate,) = read_wrdata(run / "g1.dat", 1, least_rows=3)
    starts, period, means = period_means(gate_time, gate, TONE)
    gate_axis = axis.twinx()
    gate_axis.plot((starts + period / 2 - start) * 1e9, means, color="tab:purple",
                   linewidth=1, label="G1 (right)")
    gate_axis.set_ylabel("G1, period mean (V)")
    axis.plot([], [], color="tab:purple", linewidth=1, label="G1 (right)")
    finish(figure, axis, f"Wake-up, -40 dBm tone, {source_name}, {corner}", "lower right",
           f"wake_{corner}.png")


def sparams_plot(folder, corner, source_name):
    network = skrf.Network(str(folder / "spec" / "sp" / corner / "wide.s2p"))
    frequency = network.f / 1e9
    band = (frequency >= 1.0) & (frequency <= 4.0)

    figure, axis = new_axis()
    for (row, column), label in {(1, 0): "S21", (0, 0): "S11", (1, 1): "S22"}.items():
        axis.plot(frequency[band], network.s_db[band, row, column], label=label)
    axis.axvspan(2.40, 2.48, color="grey", alpha=0.2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    finish(figure, axis, f"S-parameters, {source_name}, {corner}", "lower left", f"sparams_{corner}.png")


# curves.json's two readings, each with its source's name and line style
READINGS = (("transistors", "extraction", "-", "o"), ("model", "model", "--", "s"))


def compression_plot(curves):
    corner = curves["corner"]
    figure, axis = new_axis()
    for key, label, line, marker in READINGS:
        reading = curves[key]
        axis.plot(reading["compression_pin_dbm"], reading["compression_gain_db"], line + marker,
                  markersize=3, label=label)
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    finish(figure, axis, f"Compression at 2.45 GHz, {corner}", "lower left", f"compression_{corner}.png")


def band_plot(curves):
    corner = curves["corner"]
    figure, axis = new_axis()
    right = axis.twinx()
    for key, label, line, _ in READINGS:
        reading = curves[key]
        axis.plot(np.array(reading["frequency"]) / 1e9, reading["s21_db"], line, color="tab:blue",
                  label=f"S21, {label}")
        right.plot(np.array(reading["noise_frequency"]) / 1e9, reading["nf_db"], line, color="tab:red",
                   label=f"NF, {label}")
    axis.axvspan(2.40, 2.48, color="grey", alpha=0.2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    right.set_ylabel("NF (dB)")
    right.set_ylim(0, 6)
    lines = axis.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="lower center", fontsize=7)
    axis.set_title(f"Gain and noise figure, {corner}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / f"band_{corner}.png")


def main():
    folder = Path(sys.argv[1])
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    source_name = sys.argv[3] if len(sys.argv) > 3 else "extraction"
    OUT.mkdir(exist_ok=True)
    wake_plot(folder, corner, source_name)
    sparams_plot(folder, corner, source_name)
    if len(sys.argv) > 4:
        curves = json.loads(Path(sys.argv[4]).read_text())
        compression_plot(curves)
        band_plot(curves)


if __name__ == "__main__":
    main()
