import pytest

import synthetic
from measure import patterns, standby

VDD = 1.32


def run(tmp_path, capsys, drop=None, **options):
    columns = synthetic.standby_waves(VDD, **options)
    if drop:
        del columns[drop]
    path = tmp_path / "standby.dat"
    synthetic.write(path, columns)
    code = standby.main(["--waves", str(path), "--vdd", str(VDD)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


def test_known_leakage_and_level(tmp_path, capsys):
    # 128 nA over 256 bits, with the accesses' current outside the window
    code, figures = run(tmp_path, capsys, tail=128e-9, level=0.4)
    assert code == 0
    assert figures["leak_na_bit"] == pytest.approx(0.5, rel=0.01)
    assert figures["vssa_mv"] == pytest.approx(400.0, abs=0.5)
    assert figures["retention_bits"] == 2 * patterns.BITS


def test_leakage_scales(tmp_path, capsys):
    _, figures = run(tmp_path, capsys, tail=512e-9)
    assert figures["leak_na_bit"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("drift", [15e-3, -15e-3])
def test_moving_ground_is_void(tmp_path, capsys, drift):
    code, figures = run(tmp_path, capsys, drift=drift)
    assert code != 0 and not figures


def test_small_drift_passes(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, drift=2e-3)
    assert code == 0 and "leak_na_bit" in figures


def test_high_level_passes(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, level=0.7)
    assert code == 0 and figures["vssa_mv"] == pytest.approx(700.0, abs=0.5)


def test_ground_near_supply_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, level=1.2)
    assert code != 0 and not figures


def test_ground_held_at_zero_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, level=0.0)
    assert code != 0 and not figures


def test_clock_edge_in_window_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, window_edge=True)
    assert code != 0 and not figures


def test_lost_retained_bit_counts(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, flip=(1, 2))
    assert code == 0
    assert figures["retention_bits"] == 2 * patterns.BITS - 1


def test_wrong_read_after_write_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, flip=(5, 0))
    assert code != 0 and not figures


def test_awake_left_high_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, awake_end=True)
    assert code != 0 and not figures


def test_missing_ground_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, drop="v(xdut.vssa)")
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path, capsys):
    code = standby.main(["--waves", str(tmp_path / "none.dat"), "--vdd", str(VDD)])
    assert code != 0 and "leak_na_bit" not in capsys.readouterr().out
