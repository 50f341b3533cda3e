#!/usr/bin/env python3
"""Runs the read testbench at shorter clock periods, at one corner, and prints which periods pass."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402
from measure import patterns  # noqa: E402

CONFIG = "signoff/phetimedsram.toml"
DECK = ROOT / "tb" / "read_period.sp"
NUMBER = r"\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def run(period_ns, corner, temp):
    DECK.write_text(gen_benches.period_deck(period_ns))
    command = ["signoff", "sim", CONFIG, "read_period", "--corner", corner]
    if temp is not None:
        command += ["--at", f"temp={temp:g}"]
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    return result.returncode, time.time() - started, clock_to_q(output), output


def clock_to_q(output):
    # signoff sim prints a range, tcq_ns=LOW..HIGH, or one value, and none when the post script failed
    return [float(value) for found in re.findall(rf"\btcq_ns=({NUMBER})(?:\.\.({NUMBER}))?", output)
            for value in found if value]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("periods", nargs="+", type=float)
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    where = args.corner + (f", {args.temp:g} C" if args.temp is not None else "")
    lines = ["written by scripts/min_period.py",
             f"read testbench at shorter clock periods, {where}, commit {commit}, core extracted"]
    try:
        results = [(period, *run(period, args.corner, args.temp)) for period in args.periods]
    finally:
        # the committed deck is the one at 5 ns
        DECK.write_text(gen_benches.period_deck(gen_benches.SHORT_PERIOD_NS))
    for period, code, seconds, tcq, output in results:
        verdict = "passes" if code == 0 and tcq else "fails"
        worst = f", worst clock to Q {max(tcq):.2f} ns" if tcq else ""
        lines.append(f"{period:g} ns: {verdict} (signoff sim exit {code}, {seconds / 60:.1f} min){worst}")
        if verdict == "fails":
            lines += ["  " + line for line in output.strip().splitlines()[-12:]]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
