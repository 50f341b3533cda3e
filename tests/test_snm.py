import subprocess
import sys
from pathlib import Path

import pytest

from measure import snm

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "snm.py"


def run(path, capsys):
    code = snm.main([str(path)])
    return code, capsys.readouterr().out


# Piecewise-linear halves on a 50 mV grid at 1.2 V, written by tests/make_snm_cases.py. The QB half
# falls from 0.5 V to 0.6 V of Q and the Q half from 0.55 V to 0.65 V of QB, which leaves squares of
# 6.55/13 V and 7.2/13 V.
def test_known_square(capsys):
    code, out = run(CASES / "snm_pwl.dat", capsys)
    assert code == 0
    assert out == "rsnm_mv = 503.85\n"


def test_smaller_lobe_in_either_order(capsys):
    first = snm.lobe_sides(*snm.read_halves(CASES / "snm_pwl.dat"))
    second = snm.lobe_sides(*snm.read_halves(CASES / "snm_pwl_swapped.dat"))
    assert first == pytest.approx([6.55 / 13, 7.2 / 13], abs=1e-6)
    assert second == pytest.approx([7.2 / 13, 6.55 / 13], abs=1e-6)
    code, out = run(CASES / "snm_pwl_swapped.dat", capsys)
    assert code == 0
    assert out == "rsnm_mv = 503.85\n"


def test_reads_the_run_folder(tmp_path):
    (tmp_path / "butterfly.dat").write_text((CASES / "snm_pwl.dat").read_text())
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert result.stdout == "rsnm_mv = 503.85\n"


@pytest.mark.parametrize("name", ["snm_monostable.dat", "snm_short.dat", "snm_incomplete.dat",
                                  "snm_garbled.dat", "snm_scales.dat", "no_such_file.dat"])
def test_bad_input_gives_no_figure(name, capsys):
    code, out = run(CASES / name, capsys)
    assert code != 0
    assert out == ""


def test_single_stable_point_is_named(capsys):
    code = snm.main([str(CASES / "snm_monostable.dat")])
    captured = capsys.readouterr()
    assert code != 0
    assert "no two stable points" in captured.err


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
