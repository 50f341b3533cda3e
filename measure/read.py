#!/usr/bin/env python3
"""Clock to Q, bitline split, read energy and stage delays of the read testbench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns  # noqa: E402
from measure.checker import AMBIGUOUS_FRACTION, SAMPLE_BEFORE_EDGE, clock_edges  # noqa: E402
from measure.waves import WaveError, crossings, default_waves, read_waves, supply_vdd, value_at  # noqa: E402

CELLS = patterns.WORDS * patterns.BITS

# The first read starts from standby. Below this VSSA is taken as held by the footer, not as a standby
# level. The wake-up is judged where the selected wordline crosses this fraction of VDD, near the cell's
# threshold.
LEVEL_FLOOR_V = 0.05
# above this fraction of VDD the cells could not hold, so the level is not believed
LEVEL_CEILING = 0.8
WAKE_WORDLINE_FRACTION = 0.35


def first_after(times, start, end):
    inside = [t for t in times if start <= t < end]
    if not inside:
        return None
    return inside[0]


def energy_pj(waves, vdd, start, end):
    time = waves["time"]
    mask = (time >= start) & (time <= end)
    if np.count_nonzero(mask) < 2:
        raise WaveError(f"too few points to integrate from {start:g} s to {end:g} s")
    # ngspice counts a delivering source's current as negative
    current = -waves["i(vdd)"][mask]
    return float(np.trapezoid(current, time[mask]) * vdd * 1e12)


def q_level(waves, bit, at, vdd):
    level = value_at(waves["time"], waves[f"v(q{bit})"], at)
    if abs(level - vdd / 2) <= AMBIGUOUS_FRACTION * vdd:
        return None
    return int(level > vdd / 2)


def measure(waves, sequence, vdd):
    edges = clock_edges(waves, vdd, len(sequence))
    time = waves["time"]
    half = vdd / 2
    figures = []
    errors = []

    level = float(waves["v(xdut.vssa)"][0])
    if level < LEVEL_FLOOR_V or level > LEVEL_CEILING * vdd:
        errors.append(f"VSSA starts at {level * 1e3:.1f} mV, not at a standby level")
    elif sequence[0].op != "read" or sequence[0].address != patterns.READ_ROW15:
        errors.append("the first access is not a read of row 15")
    else:
        figures.append(("vssa_standby_mv", level * 1e3))
        wordline = first_after(crossings(time, waves["v(xdut.wl15)"], WAKE_WORDLINE_FRACTION * vdd, +1),
                               edges[0], edges[1])
        if wordline is None:
            errors.append("cycle 0: WL15 never rose in the read from standby")
        else:
            figures.append(("wake_vssa_mv", value_at(time, waves["v(xdut.vssa)"], wordline) * 1e3))

    # the preset words held through the standby that opens the bench, read before any write to them
    preset = patterns.PRESET_WORDS["read"]
    written = set()
    retained_words = set()
    retained_bits = 0

    previous_q = None
    for cycle, access in enumerate(sequence[:-1]):
        start, end = edges[cycle], edges[cycle + 1]
        sample = end - SAMPLE_BEFORE_EDGE
        q_now = [q_level(waves, bit, sample, vdd) for bit in range(patterns.BITS)]

        if access.op == "write":
            written.add(access.address)
            # Q must hold through a write
            moved = any(len([t for t in crossings(time, waves[f"v(q{bit})"], half, d) if start <= t < end])
                        for bit in range(patterns.BITS) for d in (1, -1))
            figures.append(("q_write_ok", 0 if moved else 1))

        if access.op == "read":
            expected = [(access.data >> bit) & 1 for bit in range(patterns.BITS)]
            if q_now != expected:
                errors.append(f"cycle {cycle}: read {q_now} from address {access.address}, expected {expected}")
            if access.address in preset and access.address not in written:
                retained_words.add(access.address)
                retained_bits += sum(1 for got, want in zip(q_now, expected) if got == want)

            sae = first_after(crossings(time, waves["v(xdut.sae)"], half, +1), start, end)
            if sae is None:
                errors.append(f"cycle {cycle}: SAE never rose")
                previous_q = q_now
                continue

            for bit in range(patterns.BITS):
                split = value_at(time, waves[f"v(xdut.dl{bit})"], sae) - value_at(time, waves[f"v(xdut.dlb{bit})"], sae)
                if (split > 0) != bool(expected[bit]):
                    errors.append(f"cycle {cycle}: bit {bit} split {split * 1e3:.1f} mV has the wrong sign")
                figures.append(("split_mv", abs(split) * 1e3))

            # clock to Q: the last bit to cross, of the bits that change
            last = None
            for bit in range(patterns.BITS):
                if previous_q is not None and previous_q[bit] == expected[bit]:
                    continue
                direction = 1 if expected[bit] else -1
                t = first_after(crossings(time, waves[f"v(q{bit})"], half, direction), start, end)
                if t is None:
                    if previous_q is not None:
                        errors.append(f"cycle {cycle}: Q{bit} never crossed")
                    continue
                last = t if last is None else max(last, t)
            if last is not None:
                figures.append(("tcq_ns", (last - start) * 1e9))

            # The read from standby also pulls VSSA down through the cells' gate capacitance, which
            # costs about 1 pJ from VDD. It is printed apart from the read energy of an awake macro.
            energy = ("wake_read_pj" if cycle == 0 else "read_pj", energy_pj(waves, vdd, start, end))
            figures.append(energy)

            # stage delays of the clock to Q path
            wlen = first_after(crossings(time, waves["v(xdut.wlen)"], half, +1), start, end)
            rwl = first_after(crossings(time, waves["v(xdut.rwl)"], half, +1), start, end)
            rbl = first_after(crossings(time, waves["v(xdut.rbl)"] - waves["v(vref)"], 0.0, -1), start, end)
            if None in (wlen, rwl, rbl):
                errors.append(f"cycle {cycle}: WLEN, RWL or the RBL crossing is missing")
            else:
                figures.append(("stage_clk_wlen_ns", (wlen - start) * 1e9))
                figures.append(("stage_wlen_rwl_ns", (rwl - wlen) * 1e9))
                figures.append(("stage_rwl_rbl_ns", (rbl - rwl) * 1e9))
                figures.append(("stage_rbl_sae_ns", (sae - rbl) * 1e9))
                if last is not None:
                    figures.append(("stage_sae_q_ns", (last - sae) * 1e9))

            if access.address == patterns.READ_ROW15 and sequence[cycle - 1].address == patterns.READ_ROW0:
                mask = (time >= start) & (time < start + patterns.PERIOD_NS * 0.5e-9)
                figures.append(("wl0_peak_mv", float(np.max(waves["v(xdut.wl0)"][mask])) * 1e3))
                wl15 = first_after(crossings(time, waves["v(xdut.wl15)"], half, +1), start, end)
                if wl15 is None or rwl is None:
                    errors.append(f"cycle {cycle}: WL15 or RWL never rose")
                else:
                    figures.append(("t_wl15_ns", (wl15 - start) * 1e9))
                    figures.append(("t_rwl_ns", (rwl - start) * 1e9))

        if access.op == "read":
            previous_q = q_now
    missing = sorted(set(preset) - retained_words)
    if missing:
        errors.append(f"preset words {missing} are not read before they are written")
    else:
        figures.append(("retention_bits", retained_bits))
    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default=default_waves("read.dat"))
    parser.add_argument("--vdd")
    args = parser.parse_args(argv)
    names = ["v(clk)", "i(vdd)", "v(xdut.vssa)", "v(xdut.wlen)", "v(xdut.wl0)", "v(xdut.wl15)", "v(xdut.rwl)", "v(xdut.rbl)",
             "v(vref)", "v(xdut.sae)"]
    names += [f"v(q{bit})" for bit in range(patterns.BITS)]
    names += [f"v(xdut.dl{bit})" for bit in range(patterns.BITS)] + [f"v(xdut.dlb{bit})" for bit in range(patterns.BITS)]
    try:
        vdd = supply_vdd(args.vdd)
        waves = read_waves(args.waves, names)
        figures, errors = measure(waves, patterns.read_sequence(), vdd)
    except WaveError as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    if errors:
        for error in errors:
            print(f"read: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
