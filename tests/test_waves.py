import numpy as np
import pytest

from measure.waves import WaveError, crossings, read_waves, value_at


def test_rising_and_falling_crossings_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, value, 0.5, +1) == pytest.approx([0.5])
    assert crossings(time, value, 0.5, -1) == pytest.approx([2.5])


def test_crossing_interpolates():
    time = np.array([0.0, 4.0])
    value = np.array([0.0, 2.0])
    assert crossings(time, value, 0.5, +1) == pytest.approx([1.0])


def test_value_outside_fails():
    with pytest.raises(WaveError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_time_must_increase(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v(a)\n" + "".join(f"{t} 0\n" for t in [0, 1, 1, 2, 3, 4, 5, 6, 7, 8, 9]))
    with pytest.raises(WaveError):
        read_waves(path, ["v(a)"])


def test_short_file_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v(a)\n0 0\n1 0\n")
    with pytest.raises(WaveError):
        read_waves(path, ["v(a)"])
