#!/usr/bin/env python3
"""Types out the macro testbench decks from the access sequences in measure/patterns.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import energy_parts, patterns  # noqa: E402
from measure.standby import SEQ_OUTPUTS  # noqa: E402

# inputs change on the falling clock edge, so their burst of time points joins the edge's own
SETUP_NS = 10.0
SOURCE_EDGE_NS = 0.1
RESET_END_NS = 5.0
MAX_STEP_PS = 1000

# The read figures stay within 0.5% of a 200 ps, reltol 1e-4 run. At 5e-3 the checkers stepped 240 ps
# across the rise of SAE with the extracted sense amplifier, and its latch settled the wrong way. At
# 2e-3 those steps are 90 to 130 ps at tt and the reads come out right. The standby testbench reads its
# words back too, and at 5e-3 it read a bit wrong at ff, so it runs at 2e-3 as well.
RELTOL = {"checker64": 2e-3, "checker16": 2e-3, "read": 1e-3, "standby": 2e-3, "march": 2e-3}
WAVE_FILE = {"checker64": "checker.dat", "checker16": "checker.dat", "read": "read.dat", "standby": "standby.dat",
             "march": "march.dat"}

TITLE = {
    "checker64": "phetimedsram checker64: checkerboard in all 64 words at 50 MHz",
    "checker16": "phetimedsram checker16: checkerboard and inverse in one word a row, every column select",
    "read": "phetimedsram read: clock to Q, bitline split and read energy",
    "standby": "phetimedsram standby: leakage a bit at the array ground's standby level, and retention",
    "march": "phetimedsram march: March C- over all 64 words at 50 MHz",
}

# nodes each bench writes for its post script
PROBES = {
    "checker64": ["v(clk)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"],
    "checker16": ["v(clk)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"],
    "march": ["v(clk)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"],
    "read": ["v(clk)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "i(vdd)", "v(xdut.vssa)", "v(xdut.awake)",
             "v(xdut.wlen)", "v(xdut.wl0)",
             "v(xdut.wl15)", "v(xdut.rwl)", "v(xdut.rbl)", "v(vref)", "v(xdut.sae)", "v(xdut.stop)",
             "v(xdut.dl3)", "v(xdut.dlb3)", "v(xdut.dl2)", "v(xdut.dlb2)", "v(xdut.dl1)", "v(xdut.dlb1)",
             "v(xdut.dl0)", "v(xdut.dlb0)", "v(xdut.rden)", "v(xdut.wp)"],
    "standby": ["v(clk)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "i(vdd)", "v(xdut.vssa)", "v(xdut.awake)",
                "v(xdut.rden)", "v(xdut.wlen)", "i(vseq)", "v(seq_clk)", "v(seq_rstn)"]
               + [f"v(seq_{name})" for name in SEQ_OUTPUTS],
}

PINS = ["RSTN", "CE", "WE", "A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0"]


def pin_levels(access):
    word = {"CE": 0 if access.op == "idle" else 1, "WE": 1 if access.op == "write" else 0, "RSTN": 1}
    for bit in range(6):
        word[f"A{bit}"] = (access.address >> bit) & 1
    for bit in range(4):
        data = access.data if access.op == "write" else 0
        word[f"D{bit}"] = (data >> bit) & 1
    return word


def pwl(points):
    # eight points a line, so no deck line grows with the length of a sequence
    pairs = [f"{t:.4f}n {'{vdd}' if level else '0'}" for t, level in points]
    return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def stimulus(sequence):
    levels = {pin: 0 for pin in PINS}
    points = {pin: [(0.0, 0)] for pin in PINS}
    points["RSTN"] = [(0.0, 0), (RESET_END_NS, 0), (RESET_END_NS + SOURCE_EDGE_NS, 1)]
    levels["RSTN"] = 1
    for cycle, access in enumerate(sequence):
        start = patterns.rising_edge_ns(cycle) - SETUP_NS
        for pin, level in pin_levels(access).items():
            if pin == "RSTN" or level == levels[pin]:
                continue
            points[pin] += [(start, levels[pin]), (start + SOURCE_EDGE_NS, level)]
            levels[pin] = level
    return points


def stopped_clock(cycles):
    points = [(0.0, 0)]
    for cycle in range(cycles):
        rise = patterns.rising_edge_ns(cycle)
        fall = rise + patterns.PERIOD_NS / 2
        points += [(rise, 0), (rise + SOURCE_EDGE_NS, 1), (fall, 1), (fall + SOURCE_EDGE_NS, 0)]
    return points


def preset_nodes(name, prefix="xdut."):
    """Nodes of the cells of a bench's preset words, each with the bit it holds."""
    nodes = []
    for word, data in patterns.PRESET_WORDS.get(name, {}).items():
        row, select = divmod(word, patterns.COLUMN_SELECTS)
        for bit in range(patterns.BITS):
            cell = f"{prefix}xarr.xc{row}_{patterns.COLUMN_SELECTS * bit + select}"
            nodes.append((f"v({cell}.q)", f"v({cell}.qb)", (data >> bit) & 1))
    return nodes


def initial_conditions(name, prefix="xdut."):
    # The high node of every cell and the output latch of every sense amplifier are held during the
    # operating point of the standby state that a bench starts in. Nodesets alone were lost to gmin
    # stepping and left every cell at mid-rail. The low nodes stay free, so they settle on VSSA,
    # whose level the operating point finds from leakage alone.
    entries = []
    for (r, c), bit in sorted(patterns.preset_cells(name).items()):
        entries.append(f"v({prefix}xarr.xc{r}_{c}.{'q' if bit else 'qb'})={{vdd}}")
    q = patterns.starting_q(name) if name in patterns.PRESET_WORDS else 0
    for bit in range(patterns.BITS):
        entries.append(f"v({prefix}xsa{bit}.qb)={'0' if (q >> bit) & 1 else '{vdd}'}")
    return [".ic " + " ".join(entries[i:i + 6]) for i in range(0, len(entries), 6)]


def probes(name):
    return PROBES[name] + [node for cell in preset_nodes(name) for node in cell[:2]]


def deck(name):
    sequence = patterns.SEQUENCES[name]()
    stop_ns = patterns.rising_edge_ns(len(sequence) - 1) + 1.0
    if name == "standby":
        stop_ns = patterns.rising_edge_ns(len(sequence) - 1) + patterns.STANDBY_TAIL_NS
    points = stimulus(sequence)
    out = [TITLE[name], "* generated by scripts/gen_benches.py from measure/patterns.py; edit those, not this file", ""]
    out += [".include $ROOT/spice/array.sp", ".include $ROOT/spice/sequencer.sp",
            ".include $ROOT/spice/phetimedsram.sp"]
    if name == "standby":
        out.append(".include $ROOT/spice/seq_cells.sp")
    out.append("")

    out.append("* macro supply, bench supply and reference supply")
    out.append("Vdd vdd 0 {vdd}")
    out.append("Vbench vbench 0 {vdd}")
    out.append("Vrsup vrsup 0 {vdd}")
    out.append("")
    out.append("* VREF at 0.75 VDD from four equal poly resistors")
    out.append("XR1 vrsup vref 0 rppd w=0.5e-6 l=20e-6")
    out.append("XR2 vref vr2 0 rppd w=0.5e-6 l=20e-6")
    out.append("XR3 vr2 vr3 0 rppd w=0.5e-6 l=20e-6")
    out.append("XR4 vr3 0 0 rppd w=0.5e-6 l=20e-6")
    out.append("")
    out.append("* clock and inputs through kit buffers")
    first = patterns.FIRST_EDGE_NS
    half = patterns.PERIOD_NS / 2 - SOURCE_EDGE_NS
    if name == "standby":
        out.append(f"Vclk sclk 0 PWL({pwl(stopped_clock(len(sequence)))})")
    else:
        out.append(f"Vclk sclk 0 PULSE(0 {{vdd}} {first:g}n {SOURCE_EDGE_NS:g}n {SOURCE_EDGE_NS:g}n {half:g}n "
                   f"{patterns.PERIOD_NS:g}n)")
    out.append("XBCLK clk sclk vbench 0 sg13g2_buf_2")
    for pin in PINS:
        node = pin.lower()
        out.append(f"V{node} s{node} 0 PWL({pwl(points[pin])})")
        out.append(f"XB{pin} {node} s{node} vbench 0 sg13g2_buf_1")
    out.append("")
    out.append("XDUT vdd 0 vref clk rstn ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 phetimedsram")
    out.append("")
    out.append("* each Q into a kit gate and 10 fF of wire")
    for bit in range(4):
        out.append(f"XLQ{bit} ql{bit} q{bit} vbench 0 sg13g2_inv_1")
        out.append(f"CQ{bit} q{bit} 0 10f")
    out.append("")
    if name == "standby":
        out += seq_cells_lines(supply=True)
        out.append("")
    out.append("* cell and output latch states of the standby state that every bench starts in")
    out += initial_conditions(name)
    out.append("")
    # The operating point goes straight to gmin stepping, because the plain Newton attempt never
    # converges here and each of its 100 iterations costs about three transient ones: with the .ic
    # lines ngspice clears a matrix row for every held node on each iteration.
    out.append(f".option method=trap klu reltol={RELTOL[name]:g} noopiter")
    out.append(".control")
    out.append("set num_threads=1")
    out.append("save " + " ".join(probes(name)))
    out.append(f"tran 10p {stop_ns:g}n 0 {MAX_STEP_PS}p")
    out.append("rusage all")
    out.append("set wr_singlescale")
    out.append("set wr_vecnames")
    out.append(f"wrdata {WAVE_FILE[name]} " + " ".join(probes(name)))
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# supplies of the block leakage bench, each with the blocks it feeds
LEAK_SUPPLIES = [
    ("cells", "256 cells and the 16 bitline precharges"),
    ("replica", "replica column"),
    ("rowdec", "row decoder and wordline drivers"),
    ("sense", "four sense amplifiers"),
    ("buffers", "kit buffers of the sequencer's outputs"),
    ("colmux", "four column muxes"),
    ("comparator", "comparator and stop latch"),
    ("bias", "array_bias"),
    ("dlpre", "four data line precharges"),
    ("seq", "the sequencer's standard cells"),
]

# sequencer outputs in standby after an access to word 0 with data 0
LEAK_INPUTS = {"wlen": 0, "awake": 0, "rden": 0, "wp": 0, "ra3": 0, "ra2": 0, "ra1": 0, "ra0": 0,
               "cs3": 0, "cs2": 0, "cs1": 0, "cs0": 1, "wd3": 0, "wd2": 0, "wd1": 0, "wd0": 0}


def leak_deck():
    rows, columns = patterns.ROWS, patterns.COLUMN_SELECTS * patterns.BITS
    wordlines = " ".join(f"wl{r}" for r in range(rows - 1, -1, -1))
    bitlines = " ".join(f"bl{c} blb{c}" for c in range(columns))
    out = ["phetimedsram leak_blocks: standby current of each block on its own supply",
           "* generated by scripts/gen_benches.py; edit it, not this file", "",
           ".include $ROOT/spice/array.sp", ".include $ROOT/spice/seq_cells.sp", ""]
    out.append("* one supply a block, and a bench supply for the inputs and VREF")
    for supply, about in LEAK_SUPPLIES:
        out.append(f"V{supply} v{supply} 0 {{vdd}}")
    out.append("Vbench vbench 0 {vdd}")
    out.append("XR1 vbench vref 0 rppd w=0.5e-6 l=20e-6")
    out.append("XR2 vref vr2 0 rppd w=0.5e-6 l=20e-6")
    out.append("XR3 vr2 vr3 0 rppd w=0.5e-6 l=20e-6")
    out.append("XR4 vr3 0 0 rppd w=0.5e-6 l=20e-6")
    out.append("")
    out.append("* sequencer outputs in standby through their kit buffers")
    for net, level in LEAK_INPUTS.items():
        cell = "sg13g2_buf_2" if net in ("rden", "wp") else "sg13g2_buf_1"
        out.append(f"XB{net.upper()} {net} {'vbench' if level else '0'} vbuffers 0 {cell}")
    out.append("")
    out.append("* blocks wired as in the macro")
    out.append(f"XDEC ra3 ra2 ra1 ra0 wlen rden wlen stop {wordlines} rwl wleni pch_n vrowdec 0 rowdec")
    out.append(f"XARR {bitlines} {wordlines} vcells vssa 0 array")
    out.append("XBIAS vssa awake vbias 0 array_bias")
    for c in range(columns):
        out.append(f"XPRE{c} bl{c} blb{c} pch_n vcells precharge")
    out.append("XREP rbl rwl pch_n vreplica vssa 0 replica_col")
    out.append("XCMP rbl vref rden rwl wleni stop sae vcomparator 0 rep_cmp")
    for b in range(patterns.BITS):
        cols = " ".join(f"bl{4 * b + s} blb{4 * b + s}" for s in range(4))
        out.append(f"XMUX{b} {cols} cs3 cs2 cs1 cs0 rden wp wd{b} dl{b} dlb{b} vcolmux 0 colmux")
        out.append(f"XDLP{b} dl{b} dlb{b} pch_n vdlpre precharge")
        out.append(f"XSA{b} dl{b} dlb{b} pch_n sae q{b} vsense 0 sense_amp")
    out.append("")
    out += seq_cells_lines(supply=False)
    out.append("")
    out += initial_conditions("leak_blocks", prefix="")
    out.append("")
    out.append(".control")
    out.append("set num_threads=1")
    out.append("save v(vssa) " + " ".join(f"i(v{supply})" for supply, _ in LEAK_SUPPLIES))
    out.append("tran 10p 20n 0 1n")
    # The sequencer's edges crowd the time points into the first nanoseconds, so the points are put on
    # an even 10 ps grid before the last 10 ns are averaged, never the operating point alone.
    out.append("linearize")
    out.append("let first = length(time) - 1 - 10n / (time[1] - time[0])")
    out.append("let total = 0")
    for supply, _ in LEAK_SUPPLIES:
        out.append(f"let leak = -mean(i(v{supply})[first,length(time)-1]) * 1e9")
        out.append(f"echo \"leak_{supply}_na = $&leak\"")
        out.append("let total = total + leak")
    out.append("echo \"leak_total_na = $&total\"")
    out.append("let level = v(vssa)[length(time)-1] * 1e3")
    out.append("echo \"vssa_mv = $&level\"")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


# The sequencer's standard cells stand by as in the macro: reset, one rising edge with CE low and the
# clock stopped low, all long before the leakage window of either bench. Under trap their supply
# current rang by 0.1 mA from one step to the next after the edge, and still by 60 nA after the
# breakpoint of the macro's reset release. The clock source therefore holds two more points without a
# change, whose breakpoints each start a backward Euler step, and the ringing ends before the window.
SEQ_RESET_END_NS = 1.0
SEQ_EDGE_NS = 2.0
SEQ_FALL_NS = 3.0
SEQ_QUIET_NS = (6.0, 7.0)
SEQ_PORTS = ["CLK", "RSTN", "CE", "WE", "A5", "A4", "A3", "A2", "A1", "A0", "D3", "D2", "D1", "D0"]
SEQ_PORTS += [name.upper() for name in SEQ_OUTPUTS] + ["VDD", "VSS"]


def seq_cells_lines(supply, root=Path(__file__).resolve().parent.parent):
    lines = (Path(root) / "spice" / "seq_cells.sp").read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith(".subckt seq_cells ")), None)
    if start is None:
        raise ValueError("spice/seq_cells.sp: no subcircuit seq_cells")
    header = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    if header != SEQ_PORTS:
        raise ValueError("spice/seq_cells.sp: the ports of seq_cells are not those of rtl/seq.sv in order")
    nodes = {"CLK": "seq_clk", "RSTN": "seq_rstn", "VDD": "vseq", "VSS": "0"}
    nodes.update({name.upper(): f"seq_{name}" for name in SEQ_OUTPUTS})
    if not SEQ_FALL_NS + SOURCE_EDGE_NS < SEQ_QUIET_NS[0] < SEQ_QUIET_NS[-1] < patterns.STANDBY_WINDOW_NS[0]:
        raise ValueError("the sequencer's quiet points must lie between its last edge and the leakage window")
    reset = [(0.0, 0), (SEQ_RESET_END_NS, 0), (SEQ_RESET_END_NS + SOURCE_EDGE_NS, 1)]
    clock = [(0.0, 0), (SEQ_EDGE_NS, 0), (SEQ_EDGE_NS + SOURCE_EDGE_NS, 1), (SEQ_FALL_NS, 1),
             (SEQ_FALL_NS + SOURCE_EDGE_NS, 0)] + [(at, 0) for at in SEQ_QUIET_NS]
    out = ["* the sequencer's standard cells, reset and clocked once with CE low, outputs open"]
    if supply:
        out.append("Vseq vseq 0 {vdd}")
    out.append(f"Vseqrstn seq_rstn 0 PWL({pwl(reset)})")
    out.append(f"Vseqclk seq_clk 0 PWL({pwl(clock)})")
    out.append("Vseqlow seq_low 0 0")
    terminals = [nodes.get(port, "seq_low") for port in SEQ_PORTS]
    out.append("XSEQ " + " ".join(terminals[:16]))
    out.append("+ " + " ".join(terminals[16:]) + " seq_cells")
    return out


# Trap can stop a long run with "timestep too small" (the march did at VREF, as the comparator fired
# in a read, at tt, ss and ff), so the march has a gear copy that its make target falls back to. It
# keeps the march's tolerance and step, at which gear costs about 1.4 times trap.
def gear_deck(name):
    text = deck(name)
    trap = f".option method=trap klu reltol={RELTOL[name]:g} noopiter"
    if trap not in text:
        raise ValueError(f"{name}: the deck's option line has changed")
    text = text.replace(trap, f".option method=gear klu reltol={RELTOL[name]:g} noopiter")
    return text.replace(TITLE[name], TITLE[name] + ", gear", 1)


# the read testbench at 5 ns, the shortest period it read right at ss and 85 C with the sequencer in
# d_cosim (scripts/min_period.py); the macro itself is specified at 20 ns
SHORT_PERIOD_NS = 5.0


def period_deck(period_ns):
    # inputs still change on the falling edge, half a period ahead of the rising one
    saved = patterns.PERIOD_NS, globals()["SETUP_NS"]
    patterns.PERIOD_NS = period_ns
    globals()["SETUP_NS"] = period_ns / 2
    try:
        return deck("read").replace(TITLE["read"], f"{TITLE['read']}, at a {period_ns:g} ns clock period", 1)
    finally:
        patterns.PERIOD_NS, globals()["SETUP_NS"] = saved


def parts_deck():
    # the read testbench's own stimulus with each part of the macro on a supply of its own
    text = deck("read")
    sources = "\n".join(f"Vdd_{part} vdd_{part} 0 {{vdd}}" for part in energy_parts.PARTS)
    supplies = " ".join(f"vdd_{part}" for part in energy_parts.PARTS)
    currents = " ".join(energy_parts.current(part) for part in energy_parts.PARTS)
    read_probes = " ".join(probes("read"))
    changes = [
        (TITLE["read"] + "\n", "phetimedsram read_parts: read energy of each part of the macro on its own supply\n"),
        ("/spice/phetimedsram.sp\n", "/spice/phetimedsram_parts.sp\n"),
        ("* macro supply, bench supply and reference supply\nVdd vdd 0 {vdd}\n",
         f"* macro supplies, one a part, bench supply and reference supply\n{sources}\n"),
        ("XDUT vdd 0 vref", f"XDUT {supplies} 0 vref"),
        (" phetimedsram\n", " phetimedsram_parts\n"),
        (f"save {read_probes}\n", f"save v(clk) {currents}\n"),
        (f"wrdata {WAVE_FILE['read']} {read_probes}\n",
         f"let {energy_parts.TOTAL} = {currents.replace(' ', ' + ')}\n"
         f"wrdata read_parts.dat v(clk) {energy_parts.TOTAL} {currents}\n"),
    ]
    for old, new in changes:
        if text.count(old) != 1:
            raise ValueError(f"read_parts: the read deck no longer holds {old.strip()[:60]!r} once")
        text = text.replace(old, new)
    return text


def main(root):
    for name in patterns.SEQUENCES:
        (Path(root) / "tb" / f"{name}.sp").write_text(deck(name))
    (Path(root) / "tb" / "march_gear.sp").write_text(gear_deck("march"))
    (Path(root) / "tb" / "read_period.sp").write_text(period_deck(SHORT_PERIOD_NS))
    (Path(root) / "tb" / "read_parts.sp").write_text(parts_deck())
    (Path(root) / "tb" / "leak_blocks.sp").write_text(leak_deck())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent)
