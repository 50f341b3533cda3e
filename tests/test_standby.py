import numpy as np
import pytest

import synthetic
from measure import standby

VDD = 1.32


def make(tmp_path, tail_na=128.0, rden_end=0.0, spike=True):
    time = np.arange(0.0, 60e-9, 20e-12)
    current = np.full_like(time, tail_na * 1e-9)
    if spike:
        # a read's current well before the window must not count
        current = np.where((time > 20e-9) & (time < 25e-9), 1e-3, current)
    rden = np.where(time > 58e-9, rden_end, 0.0)
    columns = {"time": time, "i(vdd)": -current, "v(xdut.rden)": rden, "v(xdut.wlen)": np.zeros_like(time)}
    path = tmp_path / "standby.dat"
    synthetic.write(path, columns)
    return path


def run(path, capsys):
    code = standby.main(["--waves", str(path), "--vdd", str(VDD)])
    return code, capsys.readouterr().out


def test_known_leakage(tmp_path, capsys):
    # 128 nA over 256 bits
    code, out = run(make(tmp_path, tail_na=128.0), capsys)
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(0.5, rel=0.01)


def test_only_the_end_counts(tmp_path, capsys):
    code, out = run(make(tmp_path, tail_na=512.0, spike=True), capsys)
    assert float(out.split("=")[1]) == pytest.approx(2.0, rel=0.01)


def test_comparator_on_fails(tmp_path, capsys):
    code, out = run(make(tmp_path, rden_end=VDD), capsys)
    assert code != 0 and "leak_na_bit" not in out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path / "none.dat", capsys)
    assert code != 0 and "leak_na_bit" not in out
