"""Sense amplifier input offset from the bisection trials of tb/sa_offset.sp."""

import os
import sys
from pathlib import Path

TRIALS = "sa_trials.txt"

# a trial reads 1 above this share of the supply and 0 below the other
HIGH_SHARE = 0.8
LOW_SHARE = 0.2

# the bracket left by the search must be narrower than this
RESOLUTION = 2e-3


class BadTrials(Exception):
    pass


def read_trials(path):
    """[(input difference, Q, supply)] in volts, one a line."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BadTrials(f"cannot read {path}: {error.strerror}") from None
    trials = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(abs(value) < 1e3 for value in values):
            raise BadTrials(f"{path}, line {number}: expected three numbers, found {line.strip()!r}")
        trials.append(tuple(values))
    if len(trials) < 4:
        raise BadTrials(f"{path} holds {len(trials)} trials, fewer than a bisection needs")
    supplies = {supply for _, _, supply in trials}
    if len(supplies) != 1 or min(supplies) <= 0:
        raise BadTrials(f"{path} names more than one supply, or none")
    return trials


def decision(output, supply):
    if output >= HIGH_SHARE * supply:
        return 1
    if output <= LOW_SHARE * supply:
        return 0
    raise BadTrials(f"Q at {output:g} V of {supply:g} V is neither a 0 nor a 1")


def offset(trials):
    """The input difference at which Q flips, in volts, midway across the final bracket."""
    ones = [difference for difference, output, supply in trials if decision(output, supply) == 1]
    zeros = [difference for difference, output, supply in trials if decision(output, supply) == 0]
    if not ones or not zeros:
        raise BadTrials("the trials never bracket the trip point")
    if max(zeros) >= min(ones):
        raise BadTrials(f"inconsistent trials: 0 at {max(zeros) * 1e3:g} mV and 1 at {min(ones) * 1e3:g} mV")
    if min(ones) - max(zeros) > RESOLUTION:
        raise BadTrials(f"the bracket is still {(min(ones) - max(zeros)) * 1e3:g} mV wide")
    return (max(zeros) + min(ones)) / 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: offset.py [TRIAL_FILE]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"], TRIALS)
    else:
        print("offset.py: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        volts = offset(read_trials(path))
    except BadTrials as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {volts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
