"""Reading ngspice wrdata files and finding threshold crossings."""

import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_waves(path, required, min_rows=10):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise WaveError(f"{path}:{number}: {len(values)} columns, the header has {len(names)}")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    data = np.array(rows)
    waves = {name: data[:, i] for i, name in enumerate(names)}
    for name in ["time"] + [r.lower() for r in required]:
        if name not in waves:
            raise WaveError(f"{path}: no column {name}")
        if not np.all(np.isfinite(waves[name])):
            raise WaveError(f"{path}: column {name} is not finite")
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return waves


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"{at:g} s lies outside the waveform")
    return float(np.interp(at, time, value))


def supply_vdd(argument=None):
    if argument is not None:
        return float(argument)
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise WaveError("no supply given: set SIGNOFF_VDD or pass --vdd")
    return float(text)


def default_waves(name):
    # a post script starts in the project's root; the run wrote its waves in its own folder
    return str(Path(os.environ.get("SIGNOFF_DIR", ".")) / name)
