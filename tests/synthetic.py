"""Synthetic macro waveforms with known answers, for the measurement tests."""

import numpy as np

from measure import patterns
from measure.standby import SEQ_OUTPUTS

STEP = 20e-12


def edge(time, at, rise, low, high, width=50e-12):
    """A ramp from low to high (rise) or high to low centred on at."""
    fraction = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * (fraction if rise else 1.0 - fraction)


def clock(time, cycles, vdd):
    value = np.zeros_like(time)
    for cycle in range(cycles):
        start = patterns.rising_edge_ns(cycle) * 1e-9
        value = np.maximum(value, np.where((time >= start) & (time < start + 10e-9), vdd, 0.0))
    return value


def q_waves(time, sequence, vdd, tcq=2e-9, flip=None, hold=True):
    """Q of each bit: a read's word appears tcq after its edge. flip=(cycle, bit) reads that bit wrong.
    hold=False lets Q fall back to 0 at the falling edge, as a latch lost to the precharge would."""
    q = {bit: np.zeros_like(time) for bit in range(patterns.BITS)}
    word = 0
    for cycle, access in enumerate(sequence):
        if access.op != "read":
            continue
        start = patterns.rising_edge_ns(cycle) * 1e-9 + tcq
        word = access.data
        if flip and flip[0] == cycle:
            word ^= 1 << flip[1]
        for bit in range(patterns.BITS):
            level = vdd if (word >> bit) & 1 else 0.0
            q[bit] = np.where(time >= start, level, q[bit])
            if not hold:
                q[bit] = np.where(time >= start - tcq + 10e-9, 0.0, q[bit])
    return q


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def timebase(sequence):
    stop = (patterns.rising_edge_ns(len(sequence) - 1) + 1.0) * 1e-9
    return np.arange(0.0, stop, STEP)


def read_waves(sequence, vdd, tcq=2e-9, split=0.15, late_bit=None, swap_bit=None, no_sae=False,
               flip=None, current=1e-3, level=0.5, wake=2e-9):
    """Waveforms of the read testbench. Each read: WLEN at +0.5 ns, RWL at +1.0 ns, RBL crosses VREF at
    +1.4 ns, SAE at +1.8 ns, Q at +tcq (late_bit one 0.3 ns later); DL or DLB falls to split at SAE.
    The macro draws current for the first nanosecond of every read. VSSA starts at level and falls
    linearly to 0 over wake from the first edge."""
    time = timebase(sequence)
    columns = {"time": time, "v(clk)": clock(time, len(sequence), vdd)}
    zero = np.zeros_like(time)
    wlen, rwl, sae, wl0, wl15 = zero.copy(), zero.copy(), zero.copy(), zero.copy(), zero.copy()
    rbl = np.full_like(time, vdd)
    supply = zero.copy()
    dl = {bit: np.full_like(time, vdd) for bit in range(patterns.BITS)}
    dlb = {bit: np.full_like(time, vdd) for bit in range(patterns.BITS)}
    # Q starts at the inverse of the first read, as the bench presets it
    start = ~[a for a in sequence if a.op == "read"][0].data
    q = {bit: zero + (vdd if (start >> bit) & 1 else 0.0) for bit in range(patterns.BITS)}
    word = 0
    for cycle, access in enumerate(sequence):
        t0 = patterns.rising_edge_ns(cycle) * 1e-9
        inside = (time >= t0) & (time < t0 + 10e-9)
        if access.op == "read":
            wlen = np.where(inside & (time >= t0 + 0.5e-9), vdd, wlen)
            rwl = np.where(inside & (time >= t0 + 1.0e-9) & (time < t0 + 1.9e-9), vdd, rwl)
            if not no_sae:
                sae = np.where(inside & (time >= t0 + 1.8e-9), vdd, sae)
            ramp = np.clip((time - t0 - 1.0e-9) / 0.4e-9, 0, None) * 0.25 * vdd
            rbl = np.where(inside & (time >= t0 + 1.0e-9), vdd - ramp, rbl)
            if access.address == patterns.READ_ROW15:
                wl15 = np.where(inside & (time >= t0 + 1.1e-9) & (time < t0 + 1.9e-9), vdd, wl15)
            if access.address == patterns.READ_ROW0:
                wl0 = np.where(inside & (time >= t0 + 1.1e-9) & (time < t0 + 1.9e-9), vdd, wl0)
            droop = np.clip((time - t0 - 1.0e-9) / 0.8e-9, 0, None) * split
            word = access.data
            if flip and flip[0] == cycle:
                word ^= 1 << flip[1]
            for bit in range(patterns.BITS):
                one = bool((word >> bit) & 1)
                if swap_bit == bit:
                    one = not one
                falling = dlb[bit] if one else dl[bit]
                falling[:] = np.where(inside & (time >= t0 + 1.0e-9), vdd - droop, falling)
                at = t0 + tcq + (0.3e-9 if late_bit == bit else 0.0)
                q[bit] = np.where(time >= at, vdd if (word >> bit) & 1 else 0.0, q[bit])
            supply = np.where((time >= t0) & (time < t0 + 1e-9), current, supply)
    columns["i(vdd)"] = -supply
    first = patterns.rising_edge_ns(0) * 1e-9
    columns["v(xdut.vssa)"] = level * np.clip(1.0 - (time - first) / wake, 0.0, 1.0)
    columns.update({"v(xdut.wlen)": wlen, "v(xdut.wl0)": wl0, "v(xdut.wl15)": wl15, "v(xdut.rwl)": rwl,
                    "v(xdut.rbl)": rbl, "v(vref)": np.full_like(time, 0.75 * vdd), "v(xdut.sae)": sae})
    for bit in range(patterns.BITS):
        columns[f"v(q{bit})"] = q[bit]
        columns[f"v(xdut.dl{bit})"] = dl[bit]
        columns[f"v(xdut.dlb{bit})"] = dlb[bit]
    return columns


def standby_waves(vdd, level=0.4, tail=128e-9, drift=0.0, window_edge=False, awake_end=False, flip=None,
                  seq_tail=560e-9):
    """Waveforms of the standby testbench. The macro stands by at level until the first edge, with
    tail drawn from VDD, and VSSA moves by drift across the run's first 20 ns; each access draws 1 mA
    for a nanosecond and holds VSSA at 0. The preset words' cells hold their data throughout.
    window_edge adds a clock pulse inside the leakage window; awake_end leaves AWAKE high.
    The sequencer's standard cells leave reset at 1 ns and take one clock pulse from 2 to 3 ns, which
    draws 0.1 mA for 0.2 ns; then they draw seq_tail with every output low."""
    sequence = patterns.standby_sequence()
    first = patterns.rising_edge_ns(0) * 1e-9
    last = patterns.rising_edge_ns(len(sequence) - 1) * 1e-9
    time = np.arange(0.0, last + patterns.STANDBY_TAIL_NS * 1e-9, STEP)
    clk = clock(time, len(sequence), vdd)
    if window_edge:
        clk = np.where((time > 12e-9) & (time < 13e-9), vdd, clk)
    awake = np.where((time > first + 0.4e-9) & (time < last + 0.4e-9), vdd, 0.0)
    if awake_end:
        awake = np.where(time > first + 0.4e-9, vdd, 0.0)
    vssa = np.where(time < first, level + drift * time / first, 0.0)
    current = np.full_like(time, tail)
    for cycle, access in enumerate(sequence):
        t0 = patterns.rising_edge_ns(cycle) * 1e-9
        if access.op != "idle":
            current = np.where((time >= t0) & (time < t0 + 1e-9), 1e-3, current)
    columns = {"time": time, "v(clk)": clk, "i(vdd)": -current, "v(xdut.vssa)": vssa, "v(xdut.awake)": awake,
               "v(xdut.rden)": np.zeros_like(time), "v(xdut.wlen)": np.zeros_like(time)}
    q = q_waves(time, sequence, vdd, flip=flip)
    for bit in range(patterns.BITS):
        columns[f"v(q{bit})"] = q[bit]
    columns["i(vseq)"] = -np.where((time >= 2e-9) & (time < 2.2e-9), 1e-4, seq_tail)
    columns["v(seq_rstn)"] = edge(time, 1e-9, True, 0.0, vdd)
    columns["v(seq_clk)"] = np.where((time >= 2e-9) & (time < 3e-9), vdd, 0.0)
    for name in SEQ_OUTPUTS:
        columns[f"v(seq_{name})"] = np.zeros_like(time)
    for word, data in patterns.PRESET_WORDS["standby"].items():
        row, select = divmod(word, patterns.COLUMN_SELECTS)
        for bit in range(patterns.BITS):
            cell = f"xdut.xarr.xc{row}_{patterns.COLUMN_SELECTS * bit + select}"
            columns[f"v({cell}.q)"] = np.full_like(time, vdd) if (data >> bit) & 1 else vssa
            columns[f"v({cell}.qb)"] = vssa if (data >> bit) & 1 else np.full_like(time, vdd)
    return columns
