import os

import pytest

from scripts.run_times import main, run_times


NGSPICE_DONE = "tcq_ns = 4.47\nNote: Simulation executed from .control section \n"
NGSPICE_KILLED = "Initial Transient Solution\nvdd#branch -9.1e-09\n"


def make_run(folder, name, start, end, log_name="run.log", command_text="ngspice -b run.sp\n",
             log_text=NGSPICE_DONE):
    run = folder / name
    run.mkdir(parents=True)
    command = run / f"{log_name}.cmd"
    log = run / log_name
    command.write_text(command_text)
    log.write_text(log_text)
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_durations_and_longest_in_both_orders(tmp_path, capsys):
    make_run(tmp_path, "a/tt", 1000, 1060)
    make_run(tmp_path, "b/ss", 1000, 1300)
    assert sorted(seconds for seconds, _, _ in run_times(tmp_path)) == [60, 300]
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "runs = 2" in out
    assert "run_minutes_total = 6.0" in out
    assert "run_minutes_longest = 5.0" in out and "b/ss" in out
    assert "a: 1 runs, 1.0 min" in out and "b: 1 runs, 5.0 min" in out

    other = tmp_path / "other"
    make_run(other, "a/tt", 1000, 1300)
    make_run(other, "b/ss", 1000, 1060)
    assert main([str(other)]) == 0
    assert "a/tt" in capsys.readouterr().out


def test_command_testbench_counts(tmp_path, capsys):
    make_run(tmp_path, "deck/tt", 1000, 1060)
    make_run(tmp_path, "model/tt", 1000, 1090, log_name="command.log")
    assert sorted(seconds for seconds, _, _ in run_times(tmp_path)) == [60, 90]
    (tmp_path / "model/tt/command.log").unlink()
    assert main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "a/tt", 1000, 1060)
    (tmp_path / "a/tt/run.log").unlink()
    assert main([str(tmp_path)]) == 1


def test_empty_or_missing_folder_fails(tmp_path):
    assert main([str(tmp_path)]) == 1
    assert main([str(tmp_path / "none")]) == 1


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "a/tt", 1060, 1000)
    assert main([str(tmp_path)]) == 1


# the killed run's log stops early, so by its log alone it would look like the shorter run
@pytest.mark.parametrize("killed, landed, minutes", [
    ("checker64/tt", "read/ss", 5.0),
    ("read/ss", "checker64/tt", 10.0),
])
def test_killed_deck_is_listed_and_left_out(tmp_path, capsys, killed, landed, minutes):
    make_run(tmp_path, killed, 1000, 1018, log_text=NGSPICE_KILLED)
    make_run(tmp_path, landed, 1000, 1000 + minutes * 60)
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"killed: {killed}" in out and f"killed: {landed}" not in out
    assert "runs = 1" in out and "runs_killed = 1" in out
    assert f"run_minutes_total = {minutes:.1f}" in out
    assert f"run_minutes_longest = {minutes:.1f}" in out and landed in out
    assert f"{killed.split('/')[0]}: 1 runs" not in out


def test_killed_command_leaves_no_figure(tmp_path, capsys):
    command = "cd /root && bash -e -o pipefail -c 'python3 model/run.py'\n"
    make_run(tmp_path, "model/tt", 1000, 1120, log_name="command.log", command_text=command,
             log_text="pfail_bit = 7.9341e-37\nsplit_err_pct = 7.96656\n")
    make_run(tmp_path, "model/ss", 1000, 1003, log_name="command.log", command_text=command,
             log_text="")
    make_run(tmp_path, "model/ff", 1000, 1004, log_name="command.log", command_text=command,
             log_text="model: cells: ngspice stopped\nsplit_err_pct = nan\n")
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "killed: model/ss" in out and "killed: model/ff" in out and "killed: model/tt" not in out
    assert "run_minutes_total = 2.0" in out


def test_fault_run_needs_its_verdict(tmp_path, capsys):
    fault = "cd /var/tmp/x/main && signoff run signoff/phetimedsram.toml --only =spec\n"
    make_run(tmp_path, "faults/done", 1000, 1120, command_text=fault,
             log_text="note: only the rows precharge_order were run\nSIGNOFF FAIL phetimedsram\n")
    make_run(tmp_path, "faults/stopped", 1000, 1060, command_text=fault,
             log_text="note: only the rows model_split were run\n")
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "killed: faults/stopped" in out and "killed: faults/done" not in out
    assert "run_minutes_total = 2.0" in out


def test_every_run_killed(tmp_path, capsys):
    make_run(tmp_path, "checker16/tt", 1000, 1010, log_text=NGSPICE_KILLED)
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "runs = 0" in out and "runs_killed = 1" in out
    assert "run_minutes_total" not in out
