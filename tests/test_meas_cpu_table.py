# ----------------------------------------------------------------------------
# test_meas_cpu_table.py  run-minutes from run folders, against a budget
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasurementError
from meas.cpu_table import check_budget, cpu_minutes, cpu_seconds, read_budget, run_seconds


ROOT  = Path(__file__).resolve().parent.parent
START = 1.8e9
TABLE = [sys.executable, str(ROOT / "meas" / "cpu_table.py")]


def make_run(folder, bench, run, seconds, log=True, name="run.log", cpu=None, wall=None):
    """A run folder: its command file, and its log written `wall` (default `seconds`) later,
    holding `cpu_seconds = cpu` where cpu is given (default `seconds` for a deck)."""
    path = folder / "spec" / bench / run
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{name}.cmd").write_text("ngspice -b run.sp\n")
    os.utime(path / f"{name}.cmd", (START, START))
    if cpu is None and name == "run.log":
        cpu = seconds
    if log:
        text = "Note: done\n" if cpu is None else f"Note: done\ncpu_seconds = {cpu}\n"
        (path / name).write_text(text)
        end = START + (seconds if wall is None else wall)
        os.utime(path / name, (end, end))
    return path


def budget_file(folder, text):
    path = folder / "minutes.toml"
    path.write_text(text)
    return path


def test_minutes_per_bench_and_corner(tmp_path):
    make_run(tmp_path, "wake", "tt", 90.0)
    make_run(tmp_path, "wake", "ss_cold", 300.0)
    make_run(tmp_path, "sp", "tt", 3.0)
    table = cpu_minutes(tmp_path)
    assert table["wake"]["tt"] == (pytest.approx(1.5), 1, False)
    assert table["wake"]["ss_cold"] == (pytest.approx(5.0), 1, False)
    assert table["sp"]["tt"] == (pytest.approx(0.05), 1, False)


def test_a_deck_counts_its_cpu_not_its_wall_time(tmp_path):
    # a run that shared its core for twice its CPU time counts its CPU time
    make_run(tmp_path, "wake", "tt", 120.0, wall=240.0)
    assert cpu_minutes(tmp_path)["wake"]["tt"] == (pytest.approx(2.0), 1, False)


def test_mismatch_samples_are_summed(tmp_path):
    make_run(tmp_path, "noise", "tt_sample_1", 6.0)
    make_run(tmp_path, "noise", "tt_sample_2", 18.0)
    minutes, count, wall = cpu_minutes(tmp_path)["noise"]["tt mismatch"]
    assert minutes == pytest.approx(0.4)
    assert count == 2
    assert not wall


def test_command_benches_count_their_cpu_or_their_wall_time(tmp_path):
    # the model bench prints its CPU; the rtl bench prints none and counts by wall time
    make_run(tmp_path, "model", "tt", 120.0, name="command.log", cpu=60.0)
    make_run(tmp_path, "rtl", "tt", 30.0, name="command.log")
    make_run(tmp_path, "sp", "tt", 3.0)
    table = cpu_minutes(tmp_path)
    assert table["model"]["tt"] == (pytest.approx(1.0), 1, False)
    assert table["rtl"]["tt"] == (pytest.approx(0.5), 1, True)
    assert table["sp"]["tt"] == (pytest.approx(0.05), 1, False)


def test_a_deck_without_its_cpu_line_fails(tmp_path):
    path = make_run(tmp_path, "sp", "tt", 3.0)
    (path / "run.log").write_text("Note: done\n")
    with pytest.raises(MeasurementError, match="no cpu_seconds"):
        cpu_minutes(tmp_path)


@pytest.mark.parametrize("value", ["", "abc", "-3", "nan"])
def test_a_garbled_cpu_line_fails(tmp_path, value):
    path = make_run(tmp_path, "sp", "tt", 3.0)
    (path / "run.log").write_text(f"cpu_seconds = {value}\n")
    with pytest.raises(MeasurementError, match="cpu_seconds"):
        cpu_seconds(path)


def test_a_second_cpu_line_fails(tmp_path):
    # a run prints its CPU once; a second line would count a run twice
    path = make_run(tmp_path, "model", "tt", 10.0, name="command.log")
    (path / "command.log").write_text("cpu_seconds = 12\nx = 1\ncpu_seconds = 30.5\n")
    with pytest.raises(MeasurementError, match="2 cpu_seconds lines"):
        cpu_seconds(path, "command.log")


def test_a_command_without_its_log_fails(tmp_path):
    make_run(tmp_path, "flow", "tt", 60.0, log=False, name="command.log")
    with pytest.raises(MeasurementError, match="command.log"):
        cpu_minutes(tmp_path)


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "sp", "tt", 3.0, log=False)
    with pytest.raises(MeasurementError, match="run.log"):
        cpu_minutes(tmp_path)


def test_a_log_older_than_its_start_fails(tmp_path):
    path = make_run(tmp_path, "sp", "tt", -5.0, cpu=1.0)
    with pytest.raises(MeasurementError, match="older"):
        run_seconds(path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        cpu_minutes(tmp_path / "nothing")


def test_script_prints_the_total(tmp_path):
    make_run(tmp_path, "wake", "tt", 120.0)
    make_run(tmp_path, "sp", "tt", 60.0)
    result = subprocess.run([*TABLE, str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "wake     tt 2.00" in result.stdout
    assert "total    3.0 run-minutes" in result.stdout


def test_script_fails_on_an_empty_run(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([*TABLE, str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# budget
BUDGET = """
total = 100
[nilda]
wake = 40
sp = 10
[reserve]
low_sp = 20
"""


def test_budget_is_read(tmp_path):
    budget = read_budget(budget_file(tmp_path, BUDGET))
    assert budget["total"] == 100
    assert budget["configs"] == {"nilda": {"wake": 40, "sp": 10}}
    assert budget["reserve"] == {"low_sp": 20}


@pytest.mark.parametrize("text, match", [
    ("[nilda]\nwake = 40\n", "total"),
    ("total = 50\n[nilda]\nwake = 40\n[reserve]\nlow = 20\n", "over the total"),
    ("total = 50\n[nilda]\nwake = -4\n", "positive"),
    ("total = 50\n[nilda]\nwake = 'ten'\n", "positive"),
    ("total = 50\n[nilda\nwake = 4\n", "minutes.toml"),
])
def test_a_wrong_budget_fails(tmp_path, text, match):
    with pytest.raises(MeasurementError, match=match):
        read_budget(budget_file(tmp_path, text))


def test_a_missing_budget_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_budget(tmp_path / "none.toml")


@pytest.mark.parametrize("wake, sp, over", [(45 * 60.0, 6 * 60.0, "wake"), (30 * 60.0, 12 * 60.0, "sp")])
def test_the_bench_over_its_budget_is_the_one_flagged(tmp_path, wake, sp, over):
    # one bench over, the other under, in both orders
    run = tmp_path / "nilda"
    make_run(run, "wake", "tt", wake)
    make_run(run, "sp", "tt", sp)
    rows = check_budget("nilda", cpu_minutes(run), read_budget(budget_file(tmp_path, BUDGET)))
    assert rows["wake"] == (pytest.approx(wake / 60), 40)
    assert rows["sp"] == (pytest.approx(sp / 60), 10)
    result = subprocess.run([*TABLE, "--budget", str(tmp_path / "minutes.toml"), str(run)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    flagged = [line.split()[0] for line in result.stdout.splitlines() if line.endswith("OVER BUDGET")]
    assert over in flagged
    assert ({"wake", "sp"} - {over}).isdisjoint(flagged)


def test_a_bench_without_a_budget_fails(tmp_path):
    run = tmp_path / "nilda"
    make_run(run, "wake", "tt", 60.0)
    make_run(run, "sp", "tt", 6.0)
    make_run(run, "noise", "tt", 6.0)
    with pytest.raises(MeasurementError, match="no budget for noise"):
        check_budget("nilda", cpu_minutes(run), read_budget(budget_file(tmp_path, BUDGET)))


def test_a_budgeted_bench_that_did_not_run_fails(tmp_path):
    run = tmp_path / "nilda"
    make_run(run, "wake", "tt", 60.0)
    with pytest.raises(MeasurementError, match="sp, which did not run"):
        check_budget("nilda", cpu_minutes(run), read_budget(budget_file(tmp_path, BUDGET)))


def test_a_configuration_without_a_budget_fails(tmp_path):
    run = tmp_path / "nilda_core"
    make_run(run, "sp", "tt", 6.0)
    result = subprocess.run([*TABLE, "--budget", str(budget_file(tmp_path, BUDGET)), str(run)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no [nilda_core]" in result.stderr


def test_script_sums_every_run_against_the_total(tmp_path):
    text = BUDGET + "[nilda_core]\nsp = 5\n"
    make_run(tmp_path / "nilda", "wake", "tt", 30 * 60.0)
    make_run(tmp_path / "nilda", "sp", "tt", 6 * 60.0)
    make_run(tmp_path / "nilda_core", "sp", "tt", 3 * 60.0)
    result = subprocess.run([*TABLE, "--budget", str(budget_file(tmp_path, text)),
                             str(tmp_path / "nilda"), str(tmp_path / "nilda_core")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "== all 2 runs: 39.0 run-minutes of the 100 budgeted, 20 of it held" in result.stdout
    assert "OVER BUDGET" not in result.stdout
