#!/usr/bin/env python3
"""Wall time of every simulator run that signoff left under a folder, with their sum and the longest."""

import argparse
import re
import sys
from pathlib import Path


# the last words of a run that reached its end: ngspice's note after a .control section, the
# verdict of a nested signoff run (a planted fault), and a figure of a command testbench
NGSPICE_END = "Simulation executed from .control section"
SIGNOFF_END = "SIGNOFF "
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$")


def finished(command_text, log_text):
    lines = log_text.splitlines()
    if "signoff run" in command_text:
        return any(line.startswith(SIGNOFF_END) for line in lines)
    if "ngspice" in command_text:
        return NGSPICE_END in log_text
    # the project's commands print their figures as they exit, so a killed one leaves none
    return any(FIGURE.match(line) for line in lines)


def run_times(folder):
    """Each run as (seconds, folder, finished). A run killed at its time-out has no end in its log,
    and its seconds run only to the log's last write."""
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
        ended = finished(command.read_text(errors="replace"), log.read_text(errors="replace"))
        times.append((seconds, str(command.parent), ended))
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
    landed = [(seconds, folder) for seconds, folder, ended in times if ended]
    killed = [folder for _, folder, ended in times if not ended]

    # each run sits in a folder of its testbench or check, one a corner or sample
    groups = {}
    for seconds, folder in landed:
        group = str(Path(folder).parent.relative_to(args.folder))
        count, summed = groups.get(group, (0, 0.0))
        groups[group] = (count + 1, summed + seconds)
    for group, (count, summed) in sorted(groups.items()):
        print(f"{group}: {count} runs, {summed / 60:.1f} min")
    for folder in killed:
        print(f"killed: {Path(folder).relative_to(args.folder)} (its log has no end of run, so it was "
              "killed at its time-out or stopped; its time is left out)")

    print(f"runs = {len(landed)}")
    print(f"runs_killed = {len(killed)}")
    if landed:
        longest, where = max(landed)
        print(f"run_minutes_total = {sum(seconds for seconds, _ in landed) / 60:.1f}")
        print(f"run_minutes_longest = {longest / 60:.1f} ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
