#!/usr/bin/env python3
"""Read energy of each part of the macro, each on its own supply, from the read_parts testbench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402
from measure.checker import clock_edges  # noqa: E402
from measure.read import energy_pj  # noqa: E402
from measure.waves import WaveError, default_waves, read_waves, supply_vdd  # noqa: E402

# parts of the read energy, each with the instances it feeds in phetimedsram_parts
PARTS = {
    "bitlines": "the 16 bitline precharges",
    "replica": "replica column and comparator",
    "rowdec": "row decoder, wordline drivers, PCH_N and RWL",
    "cells": "the cells' own supply",
    "sense": "sense amplifiers, data line precharges, column muxes and Q",
    "buffers": "kit buffers of the sequencer's outputs",
    "bias": "array_bias",
}

# the testbench's own sum of the part currents
TOTAL = "i_vdd"

# the parts must add up to the total within this fraction of it
SUM_TOLERANCE = 1e-3


def current(part):
    return f"i(vdd_{part})"


def measure(waves, sequence, vdd):
    edges = clock_edges(waves, vdd, len(sequence))
    time = waves["time"]
    awake = {part: [] for part in PARTS}
    awake_total = []
    wake_total = None

    for cycle, access in enumerate(sequence[:-1]):
        if access.op != "read":
            continue
        start, end = edges[cycle], edges[cycle + 1]
        energies = {part: energy_pj({"time": time, "i(vdd)": waves[current(part)]}, vdd, start, end)
                    for part in PARTS}
        total = energy_pj({"time": time, "i(vdd)": waves[TOTAL]}, vdd, start, end)
        if total <= 0:
            raise WaveError(f"cycle {cycle}: the read drew {total:.4g} pJ in all, not a positive energy")
        parts = sum(energies.values())
        if abs(parts - total) > SUM_TOLERANCE * total:
            raise WaveError(f"cycle {cycle}: the parts add up to {parts:.4g} pJ, the total is {total:.4g} pJ")

        # the read from standby also pulls VSSA down, so it stands apart from the awake reads
        if cycle == 0:
            wake_total = total
            continue
        for part, energy in energies.items():
            awake[part].append(energy)
        awake_total.append(total)

    if wake_total is None or not awake_total:
        raise WaveError("the sequence needs a read from standby and at least one awake read")
    figures = [(f"energy_{part}_pj", float(np.mean(values))) for part, values in awake.items()]
    figures.append(("energy_total_pj", float(np.mean(awake_total))))
    figures.append(("wake_total_pj", wake_total))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default=default_waves("read_parts.dat"))
    parser.add_argument("--vdd")
    args = parser.parse_args(argv)
    try:
        vdd = supply_vdd(args.vdd)
        waves = read_waves(args.waves, ["v(clk)", TOTAL] + [current(part) for part in PARTS])
        figures = measure(waves, patterns.read_sequence(), vdd)
    except WaveError as error:
        print(f"energy_parts: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
