# ----------------------------------------------------------------------------
# test_meas_wake.py  wake-up measurement on synthetic records
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.deck import run_ngspice
from meas.wake import gate_settle_ns, measure_wake, measure_wake_file, read_wake_data, release_step


ROOT    = Path(__file__).resolve().parent.parent
TONE    = 2.45e9
VDD     = 1.2
EDGE    = 50e-9
FINAL   = 16.0
SOURCE  = 6.3e-3


def record(deficit_db, length, step=None, enable=None):
    """Time, EN, open-circuit source and output for a gain deficit in dB after EN."""
    step = step or 1 / TONE / 20
    time = np.arange(0, length, step)
    if enable is None:
        enable = np.clip((time - EDGE) / 100e-12 + 0.5, 0, 1) * VDD
    source = SOURCE * np.sin(2 * np.pi * TONE * time)
    gain = FINAL - deficit_db(time - EDGE)
    output = SOURCE / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * TONE * time + 0.9)
    return time, enable, source, output


def rc_deficit(amplitude, tau):
    return lambda t: np.where(t < 0, 40.0, amplitude * np.exp(-np.maximum(t, 0) / tau))


def test_rc_settling_in_db():
    # deficit 8 dB exp(-t / tau) enters the 1 dB band at tau ln 8
    tau = 120e-9
    result = measure_wake(*record(rc_deficit(8.0, tau), EDGE + 1.2e-6), VDD, TONE)
    assert result.gain_db == pytest.approx(FINAL, abs=0.01)
    assert result.t_wake_ns == pytest.approx(tau * math.log(8.0) * 1e9, rel=0.01)


def test_rc_settling_in_amplitude():
    # amplitude rises as 1 - exp(-t / tau): 1 dB low at 1 - 10^(-1/20)
    tau = 150e-9
    def deficit(t):
        fraction = np.where(t < 0, 1e-3, 1 - np.exp(-np.maximum(t, 0) / tau))
        return -20 * np.log10(np.maximum(fraction, 1e-3))
    expected = -tau * math.log(1 - 10 ** (-1 / 20))
    result = measure_wake(*record(deficit, EDGE + 1.5e-6), VDD, TONE)
    assert result.t_wake_ns == pytest.approx(expected * 1e9, rel=0.01)


def test_factor_of_two_in_tau_is_seen():
    short = measure_wake(*record(rc_deficit(8.0, 100e-9), EDGE + 1.2e-6), VDD, TONE)
    long  = measure_wake(*record(rc_deficit(8.0, 200e-9), EDGE + 1.6e-6), VDD, TONE)
    assert long.t_wake_ns == pytest.approx(2 * short.t_wake_ns, rel=0.02)


@pytest.mark.parametrize("length", [2 * 520e-9, 1.3e-6])
def test_record_cut_short_fails(length):
    # 8 dB exp(-t / 520 ns) has a true t_wake of 1.08 us: cut at 2 tau, or at 1.3 us it still moves
    with pytest.raises(MeasurementError, match="tail not flat"):
        measure_wake(*record(rc_deficit(8.0, 520e-9), EDGE + length), VDD, TONE)


def test_dip_after_first_entry_gives_the_reentry():
    # in the band by 100 ns, a 3 dB dip from 300 to 400 ns, back in at 450 ns
    def deficit(t):
        ramp = np.where(t < 0, 40.0, np.maximum(10.0 * (1 - t / 100e-9), 0.0))
        dip = np.where((t > 300e-9) & (t < 500e-9), 3.0 * np.clip((500e-9 - t) / 100e-9, 0, 1), 0.0)
        return ramp + dip
    result = measure_wake(*record(deficit, EDGE + 1.2e-6), VDD, TONE)
    # the dip leaves the band at 1 dB, i.e. at 500 ns - 100 ns / 3
    assert result.t_wake_ns == pytest.approx(500 - 100 / 3, abs=3)
    assert result.gain_db == pytest.approx(FINAL, abs=0.01)


def test_already_settled_reads_zero():
    result = measure_wake(*record(lambda t: np.zeros_like(t), EDGE + 0.5e-6), VDD, TONE)
    assert result.t_wake_ns == 0.0
    assert result.gain_db == pytest.approx(FINAL, abs=0.01)


def test_falling_enable_fails():
    time, _, source, output = record(rc_deficit(8.0, 100e-9), EDGE + 1e-6)
    falling = np.clip((EDGE - time) / 100e-12 + 0.5, 0, 1) * VDD
    with pytest.raises(MeasurementError, match="no rising edge"):
        measure_wake(time, falling, source, output, VDD, TONE)


def test_enable_that_falls_again_fails():
    time, enable, source, output = record(rc_deficit(8.0, 100e-9), EDGE + 1e-6)
    enable = np.where(time > 600e-9, 0.0, enable)
    with pytest.raises(MeasurementError, match="falls"):
        measure_wake(time, enable, source, output, VDD, TONE)


def test_edge_is_the_rising_one_after_a_fall():
    # EN starts high, falls at 20 ns, rises at EDGE: t = 0 is the rise
    time, enable, source, output = record(rc_deficit(8.0, 100e-9), EDGE + 1.2e-6)
    enable = np.where(time < 20e-9, VDD, enable)
    result = measure_wake(time, enable, source, output, VDD, TONE)
    assert result.t_wake_ns == pytest.approx(100 * math.log(8.0), rel=0.01)


def test_enable_threshold_follows_vdd():
    # an EN that only reaches 0.5 V never crosses half of 1.2 V
    time, enable, source, output = record(rc_deficit(8.0, 100e-9), EDGE + 1.2e-6)
    with pytest.raises(MeasurementError, match="no rising edge"):
        measure_wake(time, enable * 0.5 / VDD, source, output, VDD, TONE)


def test_record_ending_outside_the_band_fails():
    def deficit(t):
        return np.where(t < 0, 40.0, np.where(t > 1.15e-6, 3.0, 0.0))
    with pytest.raises(MeasurementError):
        measure_wake(*record(deficit, EDGE + 1.15e-6 + 3e-9), VDD, TONE)


def write_record(path, time, *signals):
    with open(path, "w") as out:
        for index, moment in enumerate(time):
            out.write(" " + "  ".join(f"{moment:.8e}  {signal[index]:.8e}" for signal in signals) + " \n")


@pytest.fixture(scope="module")
def settled_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("wake") / "wake.dat"
    time, enable, source, output = record(rc_deficit(8.0, 100e-9), EDGE + 1.0e-6, step=1 / TONE / 16)
    write_record(path, time, enable, source, output)
    write_record(path.parent / "pre.dat", time, np.zeros_like(time))
    write_record(path.parent / "g1.dat", time, gate_record(time, 0.55, -0.1, 40e-9))
    return path


def test_post_reads_wrdata_layout(settled_file):
    result = subprocess.run([sys.executable, "-m", "meas.wake_post", "--tone", str(TONE)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(settled_file.parent), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["gain_db"]) == pytest.approx(FINAL, abs=0.01)
    assert float(lines["t_wake_ns"]) == pytest.approx(100 * math.log(8.0), rel=0.01)
    assert float(lines["pre_pulsed"]) == 0
    assert "release_step_db" not in lines
    assert float(lines["g1_settle_ns"]) == pytest.approx(40 * math.log(0.1 / 2e-3), abs=0.5)


@pytest.mark.parametrize("missing", ["pre.dat", "g1.dat"])
def test_post_fails_without_a_companion_record(settled_file, tmp_path, missing):
    for name in ("wake.dat", "pre.dat", "g1.dat"):
        if name != missing:
            (tmp_path / name).write_text((settled_file.parent / name).read_text())
    result = subprocess.run([sys.executable, "-m", "meas.wake_post"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0
    assert missing in result.stderr


@pytest.mark.parametrize("shifted", ["pre.dat", "g1.dat"])
def test_post_fails_on_a_companion_record_of_another_time_scale(settled_file, tmp_path, shifted):
    for name in ("wake.dat", "pre.dat", "g1.dat"):
        text = (settled_file.parent / name).read_text()
        if name == shifted:
            time, signal = np.loadtxt(settled_file.parent / name, unpack=True)
            text = "".join(f"{t + 1e-12:.8e} {v:.8e}\n" for t, v in zip(time, signal))
        (tmp_path / name).write_text(text)
    result = subprocess.run([sys.executable, "-m", "meas.wake_post"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0
    assert f"{shifted} and wake.dat have different time scales" in result.stderr


PRE_WIDTH = 200e-9


def pre_record(step_db, length=EDGE + 0.8e-6):
    """A record whose gain is step_db below final while PRE is high, then final."""
    deficit = lambda t: np.where(t < 0, 40.0, np.where(t < PRE_WIDTH, step_db, 0.0))
    time, enable, source, output = record(deficit, length)
    pre = np.where((time > EDGE) & (time < EDGE + PRE_WIDTH), VDD, 0.0)
    return time, enable, pre, source, output


def settled_of(time, enable, pre, source, output):
    return measure_wake(time, enable, source, output, VDD, TONE).gain_db


@pytest.mark.parametrize("step_db", [0.3, -0.4, 0.6])
def test_release_step_keeps_its_size_and_sign(step_db):
    signals = pre_record(step_db)
    step = release_step(*signals, VDD, settled_of(*signals), TONE)
    assert step == pytest.approx(step_db, abs=0.01)


def test_release_step_without_a_falling_pre_fails():
    time, enable, pre, source, output = pre_record(0.3)
    with pytest.raises(MeasurementError, match="PRE has no falling edge"):
        release_step(time, enable, np.zeros_like(pre), source, output, VDD, FINAL, TONE)


def test_release_step_ignores_a_pre_fall_before_en():
    time, enable, pre, source, output = pre_record(0.3)
    early = np.where(time < EDGE / 2, VDD, pre)
    settled = settled_of(time, enable, pre, source, output)
    assert release_step(time, enable, early, source, output, VDD, settled, TONE) == pytest.approx(0.3, abs=0.01)


def gate_record(time, final, offset, tau, ripple=20e-3):
    """A gate bias final + offset exp(-t / tau) after EN, with the tone riding on it."""
    after = np.maximum(time - EDGE, 0)
    bias = np.where(time < EDGE, final + offset, final + offset * np.exp(-after / tau))
    return bias + ripple * np.sin(2 * np.pi * TONE * time + 0.4)


def gate_case(offset, tau, length=EDGE + 0.6e-6):
    time, enable, _, _ = record(rc_deficit(8.0, 50e-9), length)
    return time, enable, gate_record(time, 0.55, offset, tau)


@pytest.mark.parametrize("offset", [0.1, -0.1, 0.03])
def test_gate_settle_of_an_exponential(offset):
    # last exit from +-2 mV at tau ln(|offset| / 2 mV), to within one period
    time, enable, gate = gate_case(offset, 30e-9)
    expected = 30 * math.log(abs(offset) / 2e-3)
    assert gate_settle_ns(time, enable, gate, VDD, TONE) == pytest.approx(expected, abs=0.5)


def test_gate_settle_sees_a_factor_of_two_in_tau():
    fast = gate_settle_ns(*gate_case(0.1, 20e-9), VDD, TONE)
    slow = gate_settle_ns(*gate_case(0.1, 40e-9), VDD, TONE)
    assert slow / fast == pytest.approx(2.0, rel=0.03)


def test_gate_settled_before_en_reads_zero():
    time, enable, gate = gate_case(1e-4, 30e-9)
    assert gate_settle_ns(time, enable, gate, VDD, TONE) == 0.0


def test_gate_still_moving_at_the_end_fails():
    with pytest.raises(MeasurementError, match="still moving"):
        gate_settle_ns(*gate_case(0.2, 150e-9), VDD, TONE)


def test_gate_with_a_nan_fails():
    time, enable, gate = gate_case(0.1, 30e-9)
    gate[500] = np.nan
    with pytest.raises(MeasurementError):
        gate_settle_ns(time, enable, gate, VDD, TONE)


def test_post_needs_vdd(settled_file):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, "-m", "meas.wake_post"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={**environment, "SIGNOFF_DIR": str(settled_file.parent)})
    assert result.returncode != 0


def test_post_fails_without_record(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.wake_post"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0
    assert "wake.dat" in result.stderr


@pytest.mark.parametrize("damage", ["header", "columns", "nan", "time", "cut", "step"])
def test_garbled_record_fails(settled_file, tmp_path, damage):
    lines = settled_file.read_text().splitlines(keepends=True)
    if damage == "header":
        lines.insert(0, "time v(en) time v(vs) time v(rfout)\n")
    elif damage == "columns":
        lines = [" ".join(line.split()[:4]) + "\n" for line in lines]
    elif damage == "nan":
        fields = lines[100].split()
        fields[3] = "nan"
        lines[100] = " ".join(fields) + "\n"
    elif damage == "time":
        fields = lines[100].split()
        fields[4] = "1.00000000e-06"
        lines[100] = " ".join(fields) + "\n"
    elif damage == "cut":
        lines[-1] = lines[-1][:40]
    elif damage == "step":
        del lines[200]
    path = tmp_path / "wake.dat"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError):
        measure_wake_file(path, VDD, TONE)


def test_reader_returns_the_three_vectors(settled_file):
    time, enable, source, output = read_wake_data(settled_file)
    assert len(time) == len(enable) == len(source) == len(output)
    assert enable[0] == 0.0 and enable[-1] == pytest.approx(VDD)
    assert np.max(np.abs(output)) > np.max(np.abs(source))


RC_DECK = """rc wake-up record written by ngspice
.param vdd=1.2
Ven     en     0      pwl 0 0 50n 0 50.1n {vdd}
Vpre    pre    0      pwl 0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0
Vvs     vs     0      sin 0 6.3m 2.45g
Rsense  en     env    100k
Cenv    env    0      1p
Bout    rfout  0      v = v(vs) / 2 * 6.3096 * v(env) / {vdd} * (1 - 0.0339 * v(pre) / {vdd})
.control
set num_threads=1
tran 10p 1.1u 0 10p
linearize
wrdata wake.dat v(en) v(vs) v(rfout)
wrdata pre.dat v(pre)
wrdata g1.dat v(env)
.endc
.end
"""


def test_ngspice_record_through_post(tmp_path):
    # 16 dB once settled, amplitude 1 - exp(-t / 100 ns): 1 dB low at 100 ns ln(1 / (1 - 10^(-1/20)))
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run_ngspice(tmp_path / "rc.sp")
    result = subprocess.run([sys.executable, "-m", "meas.wake_post"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["gain_db"]) == pytest.approx(16.0, abs=0.01)
    expected = -100 * math.log(1 - 10 ** (-1 / 20))
    assert float(lines["t_wake_ns"]) == pytest.approx(expected, rel=0.01)
    # PRE costs 0.3 dB and falls 200 ns after EN, with the RC 2 tau in
    held = np.mean(1 - np.exp(-np.linspace(180e-9, 200e-9, 201) / 100e-9)) * (1 - 0.0339)
    assert float(lines["pre_pulsed"]) == 1
    # the 100 ns RC node from 0 to 1.2 V stays within 2 mV after 100 ns ln(1.2 / 2 mV); the
    # band is 0.17 % of the swing, near the solver's own tolerance, so 1 %
    assert float(lines["g1_settle_ns"]) == pytest.approx(100 * math.log(1.2 / 2e-3), rel=0.01)
    assert float(lines["release_step_db"]) == pytest.approx(-20 * math.log10(held), abs=0.02)
