#!/usr/bin/env python3
"""Wall time of every simulator run that signoff left under a folder, with their sum and the longest."""

import argparse
import sys
from pathlib import Path


def run_times(folder):
    # a run's command file is written as it starts and its log last touched as it ends; a deck
    # leaves run.log, a command testbench command.log
    times = []
    commands = sorted(Path(folder).rglob("run.log.cmd")) + sorted(Path(folder).rglob("command.log.cmd"))
    for command in commands:
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.is_file():
            raise ValueError(f"{command}: no {log.name} beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log}: older than its command file")
        times.append((seconds, str(command.parent)))
    if not times:
        raise ValueError(f"{folder}: no simulator runs")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        times = run_times(args.folder)
    except ValueError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    longest, where = max(times)
    total = sum(seconds for seconds, _ in times)

    # each run sits in a folder of its testbench or check, one a corner or sample
    groups = {}
    for seconds, folder in times:
        group = str(Path(folder).parent.relative_to(args.folder))
        count, summed = groups.get(group, (0, 0.0))
        groups[group] = (count + 1, summed + seconds)
    for group, (count, summed) in sorted(groups.items()):
        print(f"{group}: {count} runs, {summed / 60:.1f} min")

    print(f"runs = {len(times)}")
    print(f"run_minutes_total = {total / 60:.1f}")
    print(f"run_minutes_longest = {longest / 60:.1f} ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
