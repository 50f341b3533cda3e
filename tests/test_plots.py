import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_values_by_corner_and_temperature():
    found = plots.corner_values(CASES / "plots_values.csv", "clk_to_q")
    assert found == {("ss", 85.0): [4.47, 4.476], ("ff", -40.0): [2.411]}


def test_other_rows_are_left_out():
    found = plots.corner_values(CASES / "plots_values.csv", "bl_split")
    assert found == {("ss", 85.0): [114.8], ("ff", -40.0): [152.0]}


def test_missing_file_fails():
    with pytest.raises(SystemExit):
        plots.corner_values(CASES / "no_such_values.csv", "clk_to_q")


def test_row_without_temperature_fails():
    with pytest.raises(SystemExit):
        plots.corner_values(CASES / "plots_values_garbled.csv", "clk_to_q")


def test_absent_row_fails():
    with pytest.raises(SystemExit):
        plots.corner_values(CASES / "plots_values.csv", "sa_offset")
