import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import offset

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "offset.py"


def run(*arguments, directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)


# known trip points, midway across the last bracket (2.8125 to 3.28125 mV)

def test_positive_offset():
    volts = offset.offset(offset.read_trials(CASES / "offset_positive.txt"))
    assert volts == pytest.approx(3.046875e-3, abs=1e-6)


def test_negative_offset_keeps_its_sign():
    volts = offset.offset(offset.read_trials(CASES / "offset_negative.txt"))
    assert volts == pytest.approx(-3.046875e-3, abs=1e-6)


def test_trial_order_does_not_matter():
    forward = offset.offset(offset.read_trials(CASES / "offset_positive.txt"))
    backward = offset.offset(offset.read_trials(CASES / "offset_positive_reversed.txt"))
    assert forward == backward


def test_prints_millivolts_from_the_run_folder(tmp_path):
    (tmp_path / offset.TRIALS).write_text((CASES / "offset_positive.txt").read_text())
    done = run(directory=tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "offset_mv = 3.0469"


# inputs that must give no figure

@pytest.mark.parametrize("case", [
    "offset_inconsistent.txt",
    "offset_short_line.txt",
    "offset_nan.txt",
    "offset_midlevel.txt",
    "offset_unbracketed.txt",
    "offset_wide.txt",
    "offset_few.txt",
    "offset_two_supplies.txt",
])
def test_bad_trials_fail(case):
    with pytest.raises(offset.BadTrials):
        offset.offset(offset.read_trials(CASES / case))
    done = run(str(CASES / case))
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(directory=tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


def test_no_run_folder_fails():
    done = run()
    assert done.returncode != 0
    assert done.stdout == ""
