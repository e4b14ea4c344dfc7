# ----------------------------------------------------------------------------
# test_meas_cpu_table.py  run minutes from run folders
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.cpu_table import cpu_minutes, run_seconds


ROOT  = Path(__file__).resolve().parent.parent
START = 1.8e9


def make_run(folder, bench, run, seconds, log=True, name="run.log"):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{name}.cmd").write_text("ngspice -b run.sp\n")
    os.utime(path / f"{name}.cmd", (START, START))
    if log:
        (path / name).write_text("Note: done\n")
        os.utime(path / name, (START + seconds, START + seconds))
    return path


def test_minutes_per_bench_and_corner(tmp_path):
    make_run(tmp_path, "wake", "tt", 90.0)
    make_run(tmp_path, "wake", "ss_cold", 300.0)
    make_run(tmp_path, "sp", "tt", 3.0)
    table = cpu_minutes(tmp_path)
    assert table["wake"]["tt"] == (pytest.approx(1.5), 1)
    assert table["wake"]["ss_cold"] == (pytest.approx(5.0), 1)
    assert table["sp"]["tt"] == (pytest.approx(0.05), 1)


def test_mismatch_samples_are_summed(tmp_path):
    make_run(tmp_path, "noise", "tt_sample_1", 6.0)
    make_run(tmp_path, "noise", "tt_sample_2", 18.0)
    minutes, count = cpu_minutes(tmp_path)["noise"]["tt mismatch"]
    assert minutes == pytest.approx(0.4)
    assert count == 2


def test_command_benches_are_counted(tmp_path):
    make_run(tmp_path, "model", "tt", 120.0, name="command.log")
    make_run(tmp_path, "model", "ss_cold", 150.0, name="command.log")
    make_run(tmp_path, "sp", "tt", 3.0)
    table = cpu_minutes(tmp_path)
    assert table["model"]["tt"] == (pytest.approx(2.0), 1)
    assert table["model"]["ss_cold"] == (pytest.approx(2.5), 1)
    assert table["sp"]["tt"] == (pytest.approx(0.05), 1)


def test_a_command_without_its_log_fails(tmp_path):
    make_run(tmp_path, "flow", "tt", 60.0, log=False, name="command.log")
    with pytest.raises(MeasurementError, match="command.log"):
        cpu_minutes(tmp_path)


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "sp", "tt", 3.0, log=False)
    with pytest.raises(MeasurementError, match="run.log"):
        cpu_minutes(tmp_path)


def test_a_log_older_than_its_start_fails(tmp_path):
    path = make_run(tmp_path, "sp", "tt", -5.0)
    with pytest.raises(MeasurementError, match="older"):
        run_seconds(path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        cpu_minutes(tmp_path / "nothing")


def test_script_prints_the_total(tmp_path):
    make_run(tmp_path, "wake", "tt", 120.0)
    make_run(tmp_path, "sp", "tt", 60.0)
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "cpu_table.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "wake     tt 2.00" in result.stdout
    assert "total    3.0 run-minutes" in result.stdout


def test_script_fails_on_an_empty_run(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "cpu_table.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
