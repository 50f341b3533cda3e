#!/usr/bin/env python3
"""Standby leakage a bit, from the end of a transient that follows a read."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402
from measure.waves import WaveError, default_waves, read_waves, supply_vdd  # noqa: E402

WINDOW = 2e-9


def leakage_na_bit(waves, vdd):
    time = waves["time"]
    mask = time >= time[-1] - WINDOW
    if np.count_nonzero(mask) < 2:
        raise WaveError("too few points in the last 2 ns")
    for name in ("v(xdut.rden)", "v(xdut.wlen)"):
        if np.max(waves[name][mask]) > 0.1 * vdd:
            raise WaveError(f"{name} is not low at the end, so the macro is not standing by")
    current = -waves["i(vdd)"][mask]
    average = float(np.trapezoid(current, time[mask]) / (time[mask][-1] - time[mask][0]))
    return average * 1e9 / (patterns.WORDS * patterns.BITS)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default=default_waves("standby.dat"))
    parser.add_argument("--vdd")
    args = parser.parse_args(argv)
    try:
        vdd = supply_vdd(args.vdd)
        waves = read_waves(args.waves, ["i(vdd)", "v(xdut.rden)", "v(xdut.wlen)"])
        value = leakage_na_bit(waves, vdd)
    except WaveError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    print(f"leak_na_bit = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
