import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np
import pytest

import synthetic
from measure import energy_parts, patterns

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"

# current of each part in the first nanosecond of a read, in mA
READ_MA = {"bitlines": 0.10, "replica": 0.15, "rowdec": 0.25, "cells": 0.05, "sense": 0.20, "buffers": 0.30,
           "bias": 0.02}
WRITE_MA = 2.0
WAKE_EXTRA_MA = 0.8

AWAKE_READS = [2, 4, 5, 8, 9]


def read_factor(cycle):
    # awake reads draw unequal amounts, so the figure must be their mean
    return 1.0 + cycle / 10


def part_waves(sign=1.0, drop_from_total=None, stop_cycle=None):
    sequence = patterns.read_sequence()
    time = synthetic.timebase(sequence)
    if stop_cycle is not None:
        time = time[time < patterns.rising_edge_ns(stop_cycle) * 1e-9 - 1e-9]
    columns = {"time": time, "v(clk)": synthetic.clock(time, len(sequence), VDD)}
    currents = {part: np.zeros_like(time) for part in energy_parts.PARTS}
    for cycle, access in enumerate(sequence):
        start = patterns.rising_edge_ns(cycle) * 1e-9
        # off the sample grid, so the pulse spans exactly 50 steps of 20 ps
        on = (time >= start + 1.01e-9) & (time < start + 2.01e-9)
        for part in energy_parts.PARTS:
            if access.op == "write":
                amps = WRITE_MA
            elif access.op == "read":
                amps = READ_MA[part] * read_factor(cycle)
                if cycle == 0 and part == "cells":
                    amps += WAKE_EXTRA_MA
            else:
                continue
            currents[part] = np.where(on, amps * 1e-3, currents[part])
    # a delivering source's current is negative in ngspice
    for part in energy_parts.PARTS:
        columns[energy_parts.current(part)] = -sign * currents[part]
    columns[energy_parts.TOTAL] = -sign * sum(current for part, current in currents.items() if part != drop_from_total)
    return columns


def run(path, capsys):
    code = energy_parts.main(["--waves", str(path), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def written(tmp_path, columns):
    path = tmp_path / "read_parts.dat"
    synthetic.write(path, columns)
    return path


def test_awake_reads_of_the_sequence():
    sequence = patterns.read_sequence()
    reads = [cycle for cycle, access in enumerate(sequence[:-1]) if access.op == "read"]
    assert reads == [0] + AWAKE_READS


def test_known_energy_of_each_part(tmp_path, capsys):
    # 1 mA for 1 ns at 1.2 V is 1.2 pJ, and the awake reads' factors average 1.56
    code, figures, _ = run(written(tmp_path, part_waves()), capsys)
    assert code == 0
    for part, milliamps in READ_MA.items():
        assert figures[f"energy_{part}_pj"] == pytest.approx(1.2 * milliamps * 1.56, rel=0.01)
    assert figures["energy_total_pj"] == pytest.approx(1.2 * 1.07 * 1.56, rel=0.01)


def test_wake_read_stands_apart(tmp_path, capsys):
    code, figures, _ = run(written(tmp_path, part_waves()), capsys)
    assert code == 0
    assert figures["wake_total_pj"] == pytest.approx(1.2 * (1.07 + 0.8), rel=0.01)
    assert figures["energy_cells_pj"] == pytest.approx(1.2 * 0.05 * 1.56, rel=0.01)


def test_one_line_a_part(tmp_path, capsys):
    _, figures, _ = run(written(tmp_path, part_waves()), capsys)
    expected = [f"energy_{part}_pj" for part in energy_parts.PARTS] + ["energy_total_pj", "wake_total_pj"]
    assert sorted(figures) == sorted(expected)


def test_absorbed_current_fails(tmp_path, capsys):
    code, figures, err = run(written(tmp_path, part_waves(sign=-1.0)), capsys)
    assert code == 1
    assert figures == {}
    assert "not a positive energy" in err


def test_parts_short_of_the_total_fail(tmp_path, capsys):
    code, figures, err = run(written(tmp_path, part_waves(drop_from_total="buffers")), capsys)
    assert code == 1
    assert figures == {}
    assert "add up to" in err


def test_run_that_stopped_early_fails(tmp_path, capsys):
    code, figures, err = run(written(tmp_path, part_waves(stop_cycle=8)), capsys)
    assert code == 1
    assert figures == {}
    assert "rising clock edges" in err


def test_missing_column_fails(capsys):
    code, figures, err = run(CASES / "energy_parts_missing.dat", capsys)
    assert code == 1
    assert figures == {}
    assert "no column i(vdd_bias)" in err


def test_garbled_row_fails(capsys):
    code, figures, err = run(CASES / "energy_parts_garbled.dat", capsys)
    assert code == 1
    assert figures == {}
    assert "not a row of numbers" in err


def test_too_few_points_fail(capsys):
    code, figures, err = run(CASES / "energy_parts_short.dat", capsys)
    assert code == 1
    assert figures == {}
    assert "fewer than" in err


def test_missing_file_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path / "read_parts.dat", capsys)
    assert code == 1
    assert figures == {}
    assert "no such file" in err
