#!/usr/bin/env python3
"""Standby leakage a bit at the array ground's standby level, and retention through that standby."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402
from measure.checker import AMBIGUOUS_FRACTION, SAMPLE_BEFORE_EDGE, clock_edges  # noqa: E402
from measure.waves import WaveError, default_waves, read_waves, supply_vdd, value_at  # noqa: E402

# the window is void unless VSSA stays within this across it
SETTLED_V = 5e-3
# below this VSSA is taken as held by the footer, not as a standby level
LEVEL_FLOOR_V = 0.05
# above this fraction of VDD the cells could not hold, so the level is not believed
LEVEL_CEILING = 0.8

# Trap rings on a supply's current after its cells switch, until breakpoints damp it, so every sample
# of the sequencer's current in the window must lie this close to its mean.
SEQ_SETTLED = 0.02

# outputs of the sequencer's standard cells, in the order of rtl/seq.sv, all low in standby
SEQ_OUTPUTS = ["pre_n", "wlen", "rden", "wp", "awake", "ra3", "ra2", "ra1", "ra0", "cs3", "cs2", "cs1", "cs0",
               "wd3", "wd2", "wd1", "wd0"]


def preset_cells():
    """Probed cells of the preset words: (q node, qb node, bit)."""
    cells = []
    for word, data in patterns.PRESET_WORDS["standby"].items():
        row, select = divmod(word, patterns.COLUMN_SELECTS)
        for bit in range(patterns.BITS):
            cell = f"xdut.xarr.xc{row}_{patterns.COLUMN_SELECTS * bit + select}"
            cells.append((f"v({cell}.q)", f"v({cell}.qb)", (data >> bit) & 1))
    return cells


def check_cells(waves, at, vdd, vssa, when):
    time = waves["time"]
    for q_node, qb_node, bit in preset_cells():
        split = value_at(time, waves[q_node], at) - value_at(time, waves[qb_node], at)
        if not bit:
            split = -split
        if split < 0.5 * (vdd - vssa):
            raise WaveError(f"{q_node} does not hold its {bit} {when} ({split * 1e3:.0f} mV across the cell)")


def window_figures(waves, vdd):
    time = waves["time"]
    start, end = (t * 1e-9 for t in patterns.STANDBY_WINDOW_NS)
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise WaveError("too few points in the leakage window")
    for name in ("v(clk)", "v(xdut.awake)", "v(xdut.rden)", "v(xdut.wlen)"):
        if np.max(waves[name][mask]) > 0.1 * vdd:
            raise WaveError(f"{name} is not low across the leakage window, so the macro is not standing by")

    vssa = waves["v(xdut.vssa)"]
    level = float(vssa[0])
    if level < LEVEL_FLOOR_V or level > LEVEL_CEILING * vdd:
        raise WaveError(f"VSSA starts at {level * 1e3:.1f} mV, not at a standby level")
    check_cells(waves, 0.0, vdd, level, "at the operating point")
    check_cells(waves, end, vdd, level, "at the end of the leakage window")
    moved = float(np.max(vssa[mask]) - np.min(vssa[mask]))
    drift = abs(value_at(time, vssa, start) - level)
    if moved > SETTLED_V or drift > SETTLED_V:
        raise WaveError(f"VSSA moved {max(moved, drift) * 1e3:.1f} mV, so it is not settled and the figure is void")

    current = -waves["i(vdd)"][mask]
    average = float(np.trapezoid(current, time[mask]) / (time[mask][-1] - time[mask][0]))
    return float(np.mean(vssa[mask])), average * 1e9 / (patterns.WORDS * patterns.BITS)


def seq_figure(waves, vdd):
    """Current of the sequencer's standard cells across the leakage window, in nA."""
    time = waves["time"]
    start, end = (t * 1e-9 for t in patterns.STANDBY_WINDOW_NS)
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise WaveError("too few points in the leakage window")

    # standby state: released from reset, clocked once, then the clock stopped low
    clock, reset = waves["v(seq_clk)"], waves["v(seq_rstn)"]
    before = time < start
    rises = np.count_nonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2) & (reset[1:] > vdd / 2) & before[1:])
    if rises != 1:
        raise WaveError(f"the sequencer's cells saw {rises} rising clock edges out of reset before the window, not one")
    if np.max(clock[mask]) > 0.1 * vdd or np.min(reset[mask]) < 0.9 * vdd:
        raise WaveError("the sequencer's clock is not low, or its reset not released, across the leakage window")
    for name in SEQ_OUTPUTS:
        if np.max(waves[f"v(seq_{name})"][mask]) > 0.1 * vdd:
            raise WaveError(f"the sequencer's {name.upper()} is not low across the leakage window")

    current = -waves["i(vseq)"][mask]
    average = float(np.trapezoid(current, time[mask]) / (time[mask][-1] - time[mask][0]))
    if average <= 0:
        raise WaveError(f"the sequencer's supply delivers {average * 1e9:.3g} nA, not a leakage")
    spread = float(np.max(np.abs(current - average)))
    if spread > SEQ_SETTLED * average:
        raise WaveError(f"the sequencer's current strays {spread * 1e9:.3g} nA from its mean of "
                        f"{average * 1e9:.4g} nA in the window, so it is not settled and the figure is void")
    return average * 1e9


def read_back(waves, sequence, vdd):
    """Bits of the reads after the standby that came back right; any other wrong read is an error."""
    edges = clock_edges(waves, vdd, len(sequence))
    time = waves["time"]
    retained = 0
    reads = 0
    for cycle, access in enumerate(sequence[:-1]):
        if access.op != "read":
            continue
        at = edges[cycle + 1] - SAMPLE_BEFORE_EDGE
        for bit in range(patterns.BITS):
            level = value_at(time, waves[f"v(q{bit})"], at)
            right = abs(level - vdd / 2) > AMBIGUOUS_FRACTION * vdd and (level > vdd / 2) == bool((access.data >> bit) & 1)
            if reads < patterns.RETENTION_READS:
                retained += right
            elif not right:
                raise WaveError(f"cycle {cycle}: bit {bit} of address {access.address} read wrong after a write")
        reads += 1
    if reads <= patterns.RETENTION_READS:
        raise WaveError("the sequence has no read after its writes")

    # the last edge, with CE low, must have put the macro back in standby before the clock stopped
    if value_at(time, waves["v(xdut.awake)"], time[-1]) > 0.1 * vdd:
        raise WaveError("AWAKE is still high after the last edge with CE low")
    return retained


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default=default_waves("standby.dat"))
    parser.add_argument("--vdd")
    args = parser.parse_args(argv)
    names = ["v(clk)", "i(vdd)", "v(xdut.vssa)", "v(xdut.awake)", "v(xdut.rden)", "v(xdut.wlen)"]
    names += [f"v(q{bit})" for bit in range(patterns.BITS)]
    names += [node for cell in preset_cells() for node in cell[:2]]
    names += ["i(vseq)", "v(seq_clk)", "v(seq_rstn)"] + [f"v(seq_{name})" for name in SEQ_OUTPUTS]
    try:
        vdd = supply_vdd(args.vdd)
        waves = read_waves(args.waves, names)
        level, leakage = window_figures(waves, vdd)
        sequencer = seq_figure(waves, vdd)
        retained = read_back(waves, patterns.standby_sequence(), vdd)
    except WaveError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    print(f"vssa_mv = {level * 1e3:.4g}")
    print(f"leak_na_bit = {leakage:.4g}")
    print(f"leak_seq_na = {sequencer:.4g}")
    print(f"leak_whole_na_bit = {leakage + sequencer / (patterns.WORDS * patterns.BITS):.4g}")
    print(f"retention_bits = {retained}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
