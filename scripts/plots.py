#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of a signoff run or sim."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402
from measure.waves import read_waves  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# the last read of the read testbench, row 15 just after row 0, on bit 0 (a 1)
READ_CYCLE = 9
READ_BIT = 0


def read_waves_plot(waves_path, out, title):
    names = ["v(clk)", "v(xdut.wl15)", "v(xdut.rwl)", "v(xdut.rbl)", "v(vref)", "v(xdut.sae)",
             f"v(xdut.dl{READ_BIT})", f"v(xdut.dlb{READ_BIT})", f"v(q{READ_BIT})"]
    waves = read_waves(waves_path, names)
    start = patterns.rising_edge_ns(READ_CYCLE) - 1.0
    end = start + 0.75 * patterns.PERIOD_NS
    time = waves["time"] * 1e9
    mask = (time >= start) & (time <= end)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    panels = [
        [("v(clk)", "CLK"), ("v(xdut.wl15)", "WL15"), ("v(xdut.rwl)", "RWL"), ("v(xdut.sae)", "SAE")],
        [("v(xdut.rbl)", "RBL"), ("v(vref)", "VREF")],
        [(f"v(xdut.dl{READ_BIT})", f"DL{READ_BIT}"), (f"v(xdut.dlb{READ_BIT})", f"DLB{READ_BIT}"),
         (f"v(q{READ_BIT})", f"Q{READ_BIT}")],
    ]
    for axis, panel in zip(axes, panels):
        for name, label in panel:
            axis.plot(time[mask], waves[name][mask], label=label, linewidth=1.0)
        axis.set_ylabel("V")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="center left", fontsize=7)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def corner_values(values_path, row_name):
    """(corner, temperature) -> every value of one row, from a signoff values.csv."""
    path = Path(values_path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != row_name:
                continue
            corner, _, temp = row["where"].partition(" temp=")
            if corner not in CORNERS or not temp:
                raise SystemExit(f"{path}: {row_name} at '{row['where']}' has no corner and temperature")
            found.setdefault((corner, float(temp)), []).append(float(row["value"]))
    if not found:
        raise SystemExit(f"{path}: no values of {row_name}")
    return found


def corners_plot(values_path, out, title):
    split = corner_values(values_path, "bl_split")
    tcq = corner_values(values_path, "clk_to_q")
    keys = sorted(set(split) & set(tcq), key=lambda key: (CORNERS.index(key[0]), key[1]))
    labels = [f"{corner}\n{temp:g} C" for corner, temp in keys]
    positions = range(len(keys))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.vlines(positions, [min(split[key]) for key in keys], [max(split[key]) for key in keys], linewidth=4)
    upper.axhline(100, color="red", linewidth=0.8)
    upper.axhline(250, color="red", linewidth=0.8)
    upper.set_ylabel("split at SAE (mV)")
    upper.set_title(title, fontsize=9)
    lower.plot(positions, [max(tcq[key]) for key in keys], "o")
    lower.axhline(5.0, color="red", linewidth=0.8)
    lower.axhline(3.0, color="gray", linestyle="--", linewidth=0.8)
    lower.set_ylabel("clock to Q, worst read (ns)")
    lower.set_ylim(0, 5.5)
    lower.set_xticks(list(positions))
    lower.set_xticklabels(labels, fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="plot", required=True)
    waves = commands.add_parser("read", help="a read's waveforms from a read testbench's read.dat")
    waves.add_argument("waves")
    waves.add_argument("out")
    waves.add_argument("--title", default="")
    corners = commands.add_parser("corners", help="split and clock to Q from the read rows' values.csv")
    corners.add_argument("values")
    corners.add_argument("out")
    corners.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.plot == "read":
        read_waves_plot(args.waves, args.out, args.title)
    else:
        corners_plot(args.values, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
