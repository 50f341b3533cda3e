#!/usr/bin/env python3
"""Read static noise margin from the butterfly sweep of tb/rsnm.sp."""

import math
import os
import sys

MIN_POINTS = 10


class ButterflyError(Exception):
    pass


def read_grid(path):
    """Grid axes and the two source currents from wrdata of v(q) v(qb) i(vq) i(vqb)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ButterflyError(f"cannot be read ({error.strerror})")

    rows = []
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
        scales = values[0::2]
        if max(scales) - min(scales) > 1e-9 * max(1.0, abs(scales[0])):
            raise ButterflyError(f"line {number}: scale columns disagree")
        rows.append((values[1], values[3], values[5], values[7]))

    q_axis = sorted({row[0] for row in rows})
    qb_axis = sorted({row[1] for row in rows})
    if len(q_axis) < MIN_POINTS or len(qb_axis) < MIN_POINTS:
        raise ButterflyError(f"{len(rows)} points are too few for a butterfly")
    if len(rows) != len(q_axis) * len(qb_axis):
        raise ButterflyError(f"{len(rows)} points do not fill a {len(q_axis)} by {len(qb_axis)} grid")

    i_q = {}
    i_qb = {}
    for q, qb, current_q, current_qb in rows:
        if (q, qb) in i_q:
            raise ButterflyError(f"point ({q:g}, {qb:g}) appears twice")
        i_q[q, qb] = current_q
        i_qb[q, qb] = current_qb
    return q_axis, qb_axis, i_q, i_qb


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


def zero_crossing(axis, currents, what):
    crossings = sign_changes(zip(axis, currents))
    if len(crossings) != 1:
        raise ButterflyError(f"{what}: {len(crossings)} zero crossings, expected 1")
    return crossings[0]


def transfer_curves(q_axis, qb_axis, i_q, i_qb):
    """Both halves as lists of (v(q), v(qb)) points."""
    # each source carries only its own half's current, so that half rests where it carries none
    q_half = [(zero_crossing(q_axis, [i_q[q, qb] for q in q_axis], f"Q half at QB = {qb:g} V"), qb)
              for qb in qb_axis]
    qb_half = [(q, zero_crossing(qb_axis, [i_qb[q, qb] for qb in qb_axis], f"QB half at Q = {q:g} V"))
               for q in q_axis]
    return q_half, qb_half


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
        sides = lobe_sides(*transfer_curves(*read_grid(path)))
    except ButterflyError as error:
        print(f"snm.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {min(sides) * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
