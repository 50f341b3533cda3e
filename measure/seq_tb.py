#!/usr/bin/env python3
"""Failed checks of the sequencer's self-checking testbench and unknown outputs after reset, under Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "rtl/seq.sv"

# a guard against a hung simulator only, since both benches end after a fixed count of cycles
TIMEOUT_S = 120


class BenchError(Exception):
    pass


class Bench:
    def __init__(self, name, source, count, bad, flag, figure):
        self.name = name
        self.source = source
        self.count = count
        self.bad = bad
        self.flag = flag
        self.figure = figure
        self.summary = re.compile(rf"{name} {count}=(\d+) {bad}=(\d+)")


BENCHES = (
    Bench("seq_tb", "tb/seq_tb.sv", "checks", "fails", "FAIL", "fails"),
    Bench("seq_reset", "tb/seq_reset_tb.sv", "samples", "unknown", "UNKNOWN", "reset_unknown"),
)


def parse(bench, log):
    """The count of bad items from a bench's log, which must hold exactly one well-formed summary."""
    found = []
    flagged = 0
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == bench.name:
            match = bench.summary.fullmatch(line.strip())
            if not match:
                raise BenchError(f"{bench.name}: garbled summary line {line.strip()!r}")
            found.append((int(match.group(1)), int(match.group(2))))
        elif words[0] == bench.flag:
            flagged += 1

    if not found:
        raise BenchError(f"{bench.name}: no summary line in the log")
    if len(found) > 1:
        raise BenchError(f"{bench.name}: {len(found)} summary lines in the log")
    count, bad = found[0]
    if count == 0:
        raise BenchError(f"{bench.name}: {bench.count}=0, so nothing was checked")
    if bad > count:
        raise BenchError(f"{bench.name}: {bench.bad}={bad} exceeds {bench.count}={count}")
    if flagged and not bad:
        raise BenchError(f"{bench.name}: {flagged} {bench.flag} lines but {bench.bad}=0")
    if bad and not flagged:
        raise BenchError(f"{bench.name}: {bench.bad}={bad} but no {bench.flag} line")
    return bad


def run_tool(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{' '.join(command)} ran past {TIMEOUT_S} s") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "sorry:" in result.stderr:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, log in {log_path}")
    return result.stdout


def run_bench(bench, design, folder):
    image = folder / f"{bench.name}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), bench.source, str(design)],
             folder / f"{bench.name}_compile.log")
    log = run_tool(["vvp", "-n", str(image)], folder / f"{bench.name}.log")
    for line in log.splitlines():
        if line.startswith(bench.flag):
            print(line, file=sys.stderr)
    return parse(bench, log)


def measure(design, folder):
    return {bench.figure: run_bench(bench, design, folder) for bench in BENCHES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default=DESIGN, help="sequencer source, from the project's root")
    args = parser.parse_args(argv)

    design = ROOT / args.design
    if not design.is_file():
        print(f"seq_tb: no design at {design}", file=sys.stderr)
        return 1
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            figures = measure(design, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="seq_tb_") as folder:
                figures = measure(design, Path(folder))
    except (BenchError, OSError) as error:
        print(f"seq_tb: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
