#!/usr/bin/env python3
"""Read static noise margin from the two half sweeps of tb/rsnm.sp."""

import math
import os
import sys

MIN_POINTS = 10


class ButterflyError(Exception):
    pass


def read_halves(path):
    """Both halves as lists of (v(q), v(qb)) points, from wrdata of the two sweeps of tb/rsnm.sp.

    Columns: the Q sweep with v(q) and v(qb) (the QB half), then the QB sweep with v(qb) and v(q)
    (the Q half), each vector after its own scale column.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ButterflyError(f"cannot be read ({error.strerror})")

    q_half = []
    qb_half = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 8:
            raise ButterflyError(f"line {number}: {len(fields)} columns, expected 8")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise ButterflyError(f"line {number}: not a finite number")
        for first, second in ((0, 2), (4, 6)):
            if abs(values[first] - values[second]) > 1e-9 * max(1.0, abs(values[first])):
                raise ButterflyError(f"line {number}: scale columns disagree")
        qb_half.append((values[1], values[3]))
        q_half.append((values[7], values[5]))

    if len(q_half) < MIN_POINTS:
        raise ButterflyError(f"{len(q_half)} points are too few for a butterfly")
    return q_half, qb_half


def sign_changes(samples):
    """Positions where a sampled (position, value) sequence changes sign, interpolated."""
    crossings = []
    previous = None
    zeros = []
    for position, value in samples:
        if value == 0.0:
            zeros.append(position)
            continue
        if previous is not None and (previous[1] > 0) != (value > 0):
            if zeros:
                crossings.append(zeros[0])
            else:
                start, start_value = previous
                crossings.append(start + (position - start) * start_value / (start_value - value))
        previous = (position, value)
        zeros = []
    return crossings


def rotate(curve, what):
    """A curve as (u, t) = (x - y, x + y), sorted by a strictly rising u."""
    points = sorted((x - y, x + y) for x, y in curve)
    for (u0, _), (u1, _) in zip(points, points[1:]):
        if u1 <= u0:
            raise ButterflyError(f"{what} is not a falling transfer curve")
    return points


def interpolate(points, u):
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, t0), (u1, t1) = points[low], points[high]
    return t0 + (t1 - t0) * (u - u0) / (u1 - u0)


def lobe_sides(q_half, qb_half):
    """Side of the largest square in each lobe, in order of rising v(q) - v(qb)."""
    first = rotate(q_half, "the Q half")
    second = rotate(qb_half, "the QB half")
    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    grid = sorted({u for u, _ in first + second if start <= u <= stop})
    if len(grid) < 3:
        raise ButterflyError("the two halves hardly overlap")

    # A square between two falling curves has its corners on a line of slope one, and there the
    # gap in t between the curves is twice its side.
    gaps = [(u, interpolate(first, u) - interpolate(second, u)) for u in grid]

    crossings = sign_changes(gaps)
    meetings = f"the halves meet {len(crossings)} time" + ("" if len(crossings) == 1 else "s")
    if len(crossings) < 3:
        raise ButterflyError(f"{meetings}, so the cell has no two stable points")
    if len(crossings) > 3:
        raise ButterflyError(f"{meetings}, expected 3")

    sides = []
    for low, high in zip(crossings, crossings[1:]):
        inside = [abs(gap) for u, gap in gaps if low < u < high]
        if not inside:
            raise ButterflyError("a lobe holds no sample")
        sides.append(max(inside) / 2)
    return sides


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: snm.py [BUTTERFLY_FILE]", file=sys.stderr)
        return 2
    if argv:
        path = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "butterfly.dat")
    else:
        print("snm.py: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        sides = lobe_sides(*read_halves(path))
    except ButterflyError as error:
        print(f"snm.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {min(sides) * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
