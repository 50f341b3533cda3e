#!/usr/bin/env python3
"""Counts the bits a checker testbench read back right, sampling Q just before the next rising edge."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402
from measure.waves import WaveError, crossings, default_waves, read_waves, supply_vdd, value_at  # noqa: E402

SAMPLE_BEFORE_EDGE = 0.25e-9
# a Q within 10% of VDD of the threshold counts as wrong, not as either level
AMBIGUOUS_FRACTION = 0.1


def clock_edges(waves, vdd, expected):
    edges = crossings(waves["time"], waves["v(clk)"], vdd / 2, +1)
    if len(edges) != expected:
        raise WaveError(f"{len(edges)} rising clock edges, the sequence has {expected} cycles")
    return edges


def count_bits(waves, sequence, vdd):
    edges = clock_edges(waves, vdd, len(sequence))
    good = 0
    wrong = []
    for cycle, access in enumerate(sequence):
        if access.op != "read":
            continue
        if cycle + 1 >= len(edges):
            raise WaveError(f"the read in cycle {cycle} has no following edge to sample before")
        at = edges[cycle + 1] - SAMPLE_BEFORE_EDGE
        for bit in range(patterns.BITS):
            level = value_at(waves["time"], waves[f"v(q{bit})"], at)
            expected = (access.data >> bit) & 1
            if abs(level - vdd / 2) > AMBIGUOUS_FRACTION * vdd and (level > vdd / 2) == bool(expected):
                good += 1
            else:
                wrong.append((cycle, access.address, bit, level))
    return good, wrong


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sequence", choices=["checker64", "checker16", "march"])
    parser.add_argument("--waves")
    parser.add_argument("--vdd")
    args = parser.parse_args(argv)
    try:
        waves_file = args.waves or default_waves("march.dat" if args.sequence == "march" else "checker.dat")
        vdd = supply_vdd(args.vdd)
        sequence = patterns.SEQUENCES[args.sequence]()
        waves = read_waves(waves_file, [f"v(q{bit})" for bit in range(patterns.BITS)] + ["v(clk)"])
        good, wrong = count_bits(waves, sequence, vdd)
    except WaveError as error:
        print(f"checker: {error}", file=sys.stderr)
        return 1
    for cycle, address, bit, level in wrong:
        print(f"wrong: cycle {cycle} address {address} bit {bit} Q at {level:.3f} V")
    print(f"bits_ok = {good}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
