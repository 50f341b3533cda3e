import os

from scripts.run_times import main, run_times


def make_run(folder, name, start, end, log_name="run.log"):
    run = folder / name
    run.mkdir(parents=True)
    command = run / f"{log_name}.cmd"
    log = run / log_name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_durations_and_longest_in_both_orders(tmp_path, capsys):
    make_run(tmp_path, "a/tt", 1000, 1060)
    make_run(tmp_path, "b/ss", 1000, 1300)
    assert sorted(seconds for seconds, _ in run_times(tmp_path)) == [60, 300]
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
    assert sorted(seconds for seconds, _ in run_times(tmp_path)) == [60, 90]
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
