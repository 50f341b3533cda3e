#!/usr/bin/env python3
"""Runs March C- over all 64 words at one corner and records its result in doc/march/CORNER.txt."""

import argparse
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import checker, patterns  # noqa: E402

CONFIG = "signoff/phetimedsram.toml"
LIMITS = ROOT / "signoff" / "phetimedsram.limits.toml"
STOPPED = "timestep too small"


def corner_vdd(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise SystemExit(f"march: no corner {corner} in {LIMITS.name}")
    return corners[corner]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def simulate(bench, corner):
    started = time.time()
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"phetimedsram.sim.{bench}" / "spec" / bench / corner
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    return {"bench": bench, "code": result.returncode, "seconds": time.time() - started, "folder": folder,
            "stopped": STOPPED in text, "signoff": result.stdout + result.stderr}


def check(run, vdd):
    waves = run["folder"] / "march.dat"
    completed = subprocess.run([sys.executable, str(ROOT / "measure" / "checker.py"), "march",
                                "--waves", str(waves), "--vdd", str(vdd)],
                               cwd=ROOT, capture_output=True, text=True)
    return completed.returncode, completed.stdout + completed.stderr


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--gear", action="store_true", help="run the gear copy alone, where trap is known to stop")
    args = parser.parse_args(argv)
    corner = corner_vdd(args.corner)
    commit = git("rev-parse", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")

    # trap first, gear only when trap stops
    runs = [] if args.gear else [simulate("march", args.corner)]
    if not runs or runs[0]["stopped"] or runs[0]["code"] != 0:
        runs.append(simulate("march_gear", args.corner))
    code, result = check(runs[-1], corner["vdd"])

    reads = sum(1 for access in patterns.march_c_minus() if access.op == "read")
    lines = [
        "written by scripts/march.py",
        f"March C- over all 64 words, {reads} reads of {patterns.BITS} bits, at {patterns.PERIOD_NS:g} ns a cycle",
        f"corner: {args.corner} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)",
        f"commit: {commit}" + (" with uncommitted changes" if changed else ""),
        f"netlist: core extracted (signoff sim {CONFIG}, drawn cells from their layout)",
        f"finished: {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC",
    ]
    for run in runs:
        state = "stopped (timestep too small)" if run["stopped"] else f"exit {run['code']}"
        lines.append(f"run: signoff sim {CONFIG} {run['bench']} --corner {args.corner}, "
                     f"{run['seconds'] / 60:.0f} min wall, {state}")
    lines.append(f"checker exit {code}, sampling Q {checker.SAMPLE_BEFORE_EDGE * 1e9:g} ns before the next rising edge:")
    lines += ["  " + line for line in result.strip().splitlines()]
    record = ROOT / "doc" / "march" / f"{args.corner}.txt"
    record.parent.mkdir(exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
