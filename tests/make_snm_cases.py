#!/usr/bin/env python3
"""Writes the rsnm test cases in tests/cases from piecewise-linear halves on a 50 mV grid."""

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
GRID = [round(-0.1 + 0.05 * step, 4) for step in range(29)]


def falling(start, stop, high):
    """A half that holds high up to start and falls linearly to 0 V at stop."""
    def half(x):
        if x <= start:
            return high
        if x >= stop:
            return 0.0
        return high * (stop - x) / (stop - start)
    return half


def rows(qb_of_q, q_of_qb):
    # columns as ngspice's wrdata writes them: scale and v(q), scale and v(qb) of the Q sweep, then
    # scale and v(qb), scale and v(q) of the QB sweep
    return [(x, x, x, qb_of_q(x), x, x, x, q_of_qb(x)) for x in GRID]


def write(name, table):
    lines = ["".join(f"{value: .10e} " for value in row) for row in table]
    (CASES / name).write_text("\n".join(lines) + "\n")


def main():
    pwl = rows(falling(0.5, 0.6, 1.2), falling(0.55, 0.65, 1.2))
    write("snm_pwl.dat", pwl)
    write("snm_pwl_swapped.dat", rows(falling(0.55, 0.65, 1.2), falling(0.5, 0.6, 1.2)))
    write("snm_monostable.dat", rows(falling(0.5, 0.6, 1.2), falling(0.55, 0.65, 0.3)))
    write("snm_short.dat", pwl[:6])

    incomplete = [list(row) for row in pwl]
    incomplete[20] = incomplete[20][:7]
    write("snm_incomplete.dat", incomplete)

    garbled = "".join(f"{value: .10e} " for value in pwl[10]).replace("e", "x", 1)
    text = (CASES / "snm_pwl.dat").read_text().splitlines()
    text[10] = garbled
    (CASES / "snm_garbled.dat").write_text("\n".join(text) + "\n")

    skewed = [list(row) for row in pwl]
    skewed[5][2] += 0.01
    write("snm_scales.dat", skewed)


if __name__ == "__main__":
    main()
