"""The model's block simulations and the figures read back from them."""

import math
import re
import subprocess
from pathlib import Path

from model.equations import ModelError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the design's constants, from the plan
K_DUMMIES = 4  # dummy cells on RWL, spice/replica_col.sp
VREF_RATIO = 0.75  # VREF over VDD, the resistor ladder at the VREF pin

# The macro's wire loads, from spice/wire_loads.txt: 16 cells a bitline, 16 a wordline, 12 cells'
# pitch of RWL, and what spice/phetimedsram.sp puts on the data lines, SAE, STOP and PCH_N.
C_DATA_LINE = 5e-15
C_SAE_WIRE = 5e-15
C_STOP = 40e-15  # STOP into the row gates, rep_cmp's own sizing note
C_PCH_WIRE = 6.5e-15
SENSE_AMPS = 4
PRECHARGES = 16 + 4  # bitline pairs and data line pairs on PCH_N

# sample counts, a fixed number each
CELL_SAMPLES = 200
COMPARATOR_SAMPLES = 32
AMP_SAMPLES = 24
OFFSET_RANGE = 0.04  # V either side; an amplifier outside it fails the run
OFFSET_TRIALS = 6  # bisection steps, 80 mV / 2**6 = 1.25 mV final bracket


def wire_loads(path=ROOT / "spice" / "wire_loads.txt"):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        parts = line.split()
        if len(parts) != 2:
            raise ModelError(f"{path}: unread line '{line}'")
        try:
            values[parts[0]] = float(parts[1]) * 1e-15
        except ValueError:
            raise ModelError(f"{path}: unread value in '{line}'") from None
    for name in ("bitline_fF_per_cell", "wordline_fF_per_cell"):
        if name not in values:
            raise ModelError(f"{path}: no {name}")
    return values


def mismatch_header(header_text):
    # every instance then draws its own mismatch at the header's seed, so N instances are N samples
    swapped, count = re.subn(r"(cornerMOSlv\.lib\s+)(mos_\w+)", r"\1\2_mismatch", header_text)
    if count != 1:
        raise ModelError(f"the header names the lv MOS section {count} times, not once")
    return swapped


def supply(header_text):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header_text, re.M)
    if len(found) != 1:
        raise ModelError("the header does not set vdd once")
    return float(found[0])


# ngspice

def run_ngspice(folder, name, deck):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {name}, see {folder / name}.log")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def scalar(log, name):
    """One 'name = value' line, exactly once."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ModelError(f"'{name}' is printed {len(found)} times, not once")
    return number(found[0], name)


def indexed(log, name, count):
    """Lines 'name index value' for indices 0 to count - 1, each exactly once."""
    values = {}
    for index, text in re.findall(rf"^{name} (\d+) (\S+)\s*$", log, re.M):
        if int(index) in values:
            raise ModelError(f"'{name} {index}' is printed twice")
        values[int(index)] = number(text, f"{name} {index}")
    missing = [i for i in range(count) if i not in values]
    if missing or len(values) != count:
        raise ModelError(f"'{name}': {len(values)} values, {count} wanted, missing {missing[:5]}")
    return [values[i] for i in range(count)]


def number(text, name):
    if not re.fullmatch(NUMBER, text):
        raise ModelError(f"'{name}' reads '{text}', not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ModelError(f"'{name}' is not finite")
    return value


def includes(header, netlist, stdcells=False):
    lines = [f".include {header}", f".include {netlist}"]
    if stdcells:
        lines.append(f".include {pdk_root() / STDCELLS}")
    return "\n".join(lines)


def pdk_root():
    import os

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    return Path(root)


# 1. the cell read current, CELL_SAMPLES cells with their own mismatch

def cell_deck(header, netlist, vdd, bl_read, bl_replica):
    """Each cell holds 0 on Q with its wordline at VDD, BL at bl_read then bl_replica, BLB at VDD."""
    n = CELL_SAMPLES
    lines = ["model: read current of single cells with their own mismatch", includes(header, netlist),
             f"Vdd vdd 0 {vdd}", f"Vbl bl 0 {bl_read}", f"Vblb blb 0 {vdd}"]
    for i in range(n):
        lines.append(f"Vm{i} bl bl{i} 0")
        lines.append(f"XC{i} bl{i} blb vdd vdd 0 0 bitcell")
    lines += [f".nodeset v(xc{i}.q)=0 v(xc{i}.qb)={vdd}" for i in range(n)]
    lines += [".control", "set num_threads=1", f"dc vbl {bl_read} {bl_replica} {bl_replica - bl_read}"]
    for i in range(n):
        # one value a variable, since echo expands a whole vector
        lines += [f"let c = vm{i}#branch", f"let q = v(xc{i}.q)", "let c0 = c[0]", "let c1 = c[1]",
                  "let q0 = q[0]", "let q1 = q[1]",
                  f'echo "cell_read {i} $&c0"', f'echo "cell_replica {i} $&c1"',
                  f'echo "cell_q {i} $&q0"', f'echo "cell_q_replica {i} $&q1"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_cells(log, vdd):
    for name in ("cell_q", "cell_q_replica"):
        for i, q in enumerate(indexed(log, name, CELL_SAMPLES)):
            if q > vdd / 2:
                raise ModelError(f"cell {i} does not hold 0 (Q at {q:.3f} V), so its current is not a read")
    return indexed(log, "cell_read", CELL_SAMPLES), indexed(log, "cell_replica", CELL_SAMPLES)


# 2. capacitances, nominal, each node stepped through a source and its charge integrated

def caps_deck(header, netlist, vdd, c_bitline_wire):
    vref = VREF_RATIO * vdd
    # RBL and the comparator's input stop short of VREF, where the comparator would sit at its trip
    # point and drift
    rbl_end = vdd - 0.8 * (vdd - vref)
    step = 0.15
    lines = ["model: bitline, RBL, comparator input, SAE and PCH_N capacitance", includes(header, netlist),
             f"Vdd vdd 0 {vdd}", f"Vhigh high 0 {vdd}",
             # the selected bitline with 16 cells off, its precharge off, the column read gate on, the
             # data line with its precharge off and the sense amplifier open
             f"Vbl bl0 0 PWL(0 {vdd} 0.2n {vdd} 0.7n {vdd - step})"]
    for j in range(16):
        lines.append(f"XB{j} bl0 high 0 vdd 0 0 bitcell")
    lines += [f"Cbl bl0 0 {c_bitline_wire}", f"Cblb high 0 {c_bitline_wire}",
              "XPB bl0 high vdd vdd precharge",
              "XMUX bl0 high high high high high high high 0 0 0 vdd vdd 0 0 dl dlb vdd 0 colmux",
              f"Vdlb dlb 0 {vdd}",
              "XDLP dl dlb vdd vdd precharge", "XSA dl dlb vdd 0 qa vdd 0 sense_amp",
              f"Cdl dl 0 {C_DATA_LINE}",
              # RBL with the replica column and the comparator, then the comparator alone
              f"Vrbl rbl 0 PWL(0 {vdd} 0.2n {vdd} 0.7n {rbl_end})", f"Vref vref 0 {vref}",
              "XREP rbl 0 vdd vdd 0 0 replica_col",
              "XCMP rbl vref vdd 0 0 stop1 sae1 vdd 0 rep_cmp",
              f"Vcin cin 0 PWL(0 {vdd} 0.2n {vdd} 0.7n {rbl_end})",
              "XCMP2 cin vref vdd 0 0 stop2 sae2 vdd 0 rep_cmp",
              # SAE of one sense amplifier, its data lines 50 mV apart
              f"Vsae sae 0 PWL(0 0 0.2n 0 0.3n {vdd})", f"Vd1 d1 0 {vdd}", f"Vd2 d2 0 {vdd - 0.05}",
              "XSA2 d1 d2 high sae q2 vdd 0 sense_amp",
              # PCH_N of one precharge, and of one sense amplifier
              f"Vpch pch 0 PWL(0 0 0.2n 0 0.3n {vdd})", "XPP high high pch vdd precharge",
              f"Vpcs pcs 0 PWL(0 0 0.2n 0 0.3n {vdd})", "XSA3 d1 d2 pcs 0 q3 vdd 0 sense_amp",
              ".control", "set num_threads=1", "tran 2p 2.4n 0 10p"]
    # the charge of each step less the leakage, taken as the mean of the currents before and after it
    for source, start, end in (("vbl", vdd, vdd - step), ("vrbl", vdd, rbl_end), ("vcin", vdd, rbl_end),
                               ("vsae", 0, vdd), ("vpch", 0, vdd), ("vpcs", 0, vdd)):
        lines += [f"meas tran q_{source} integ {source}#branch from=0.1n to=2.4n",
                  f"meas tran a_{source} find {source}#branch at=0.1n",
                  f"meas tran b_{source} find {source}#branch at=2n",
                  f"meas tran e_{source} find {source}#branch at=2.4n",
                  f"let c_{source} = (q_{source} - (a_{source} + e_{source}) / 2 * 2.3e-9) / ({start - end})",
                  f"let s_{source} = abs(e_{source} - b_{source}) * 2.5e-9 / abs(q_{source})",
                  f'echo "c_{source} = $&c_{source}"', f'echo "settle_{source} = $&s_{source}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_caps(log):
    caps = {}
    for source, name in (("vbl", "bitline"), ("vrbl", "rbl"), ("vcin", "comparator_input"),
                         ("vsae", "sae_gate"), ("vpch", "precharge_gate"), ("vpcs", "amp_pch_gate")):
        value = scalar(log, f"c_{source}")
        if not 0 < value < 1e-12:
            raise ModelError(f"the {name} capacitance reads {value * 1e15:.2f} fF")
        if scalar(log, f"settle_{source}") > 0.01:
            raise ModelError(f"the {name} step has not settled at its end")
        caps[name] = value
    return caps


# 3. the comparator's delay from RBL crossing VREF to SAE, COMPARATOR_SAMPLES with their mismatch

def comparator_deck(header, netlist, vdd, c_node, i_replica, c_sae, t_stop):
    """Each comparator sees RBL fall as the replica would drive it: a current into the RBL capacitance."""
    n = COMPARATOR_SAMPLES
    t_arm = 0.5e-9
    lines = ["model: comparator, stop latch and SAE driver delay with their mismatch",
             includes(header, netlist), f"Vdd vdd 0 {vdd}",
             f"Vrden rden 0 PWL(0 0 0.1n 0 0.13n {vdd})",
             f"Varm arm 0 PWL(0 0 {t_arm} 0 {t_arm + 50e-12} {vdd})"]
    for i in range(n):
        # VREF from the same ladder as the pin's, 4 x 20 um of rppd
        lines += [f"XR{i}a vdd vref{i} 0 rppd w=0.5e-6 l=20e-6", f"XR{i}b vref{i} vr{i}b 0 rppd w=0.5e-6 l=20e-6",
                  f"XR{i}c vr{i}b vr{i}c 0 rppd w=0.5e-6 l=20e-6", f"XR{i}d vr{i}c 0 0 rppd w=0.5e-6 l=20e-6",
                  f"C{i} rbl{i} 0 {c_node}",
                  f"I{i} rbl{i} 0 PWL(0 0 {t_arm} 0 {t_arm + 50e-12} {i_replica})",
                  f"XCMP{i} rbl{i} vref{i} rden arm arm stop{i} sae{i} vdd 0 rep_cmp",
                  f"Cstop{i} stop{i} 0 {C_STOP}", f"Csae{i} sae{i} 0 {c_sae}"]
    lines += [f".ic " + " ".join(f"v(rbl{i})={vdd}" for i in range(n)),
              ".control", "set num_threads=1", f"tran 2p {t_stop} 0 10p"]
    for i in range(n):
        lines += [f"meas tran tc{i} when v(rbl{i})=v(vref{i}) fall=1",
                  f"meas tran ts{i} when v(sae{i})={vdd / 2} rise=1",
                  f"let d{i} = ts{i} - tc{i}", f'echo "cmp_delay {i} $&d{i}"',
                  f"meas tran early{i} find v(sae{i}) at=$&tc{i}", f'echo "sae_at_crossing {i} $&early{i}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_comparators(log, vdd):
    delays = indexed(log, "cmp_delay", COMPARATOR_SAMPLES)
    for i, (delay, early) in enumerate(zip(delays, indexed(log, "sae_at_crossing", COMPARATOR_SAMPLES))):
        if delay <= 0 or early > vdd / 2:
            raise ModelError(f"comparator {i} raised SAE before RBL crossed VREF")
    return delays


# 4. the sense amplifier's offset, AMP_SAMPLES amplifiers bisected together

def offset_deck(header, netlist, vdd, c_line):
    """Offset as DL - DLB where Q turns high, from the data lines 100 mV below VDD."""
    n = AMP_SAMPLES
    vcm = vdd - 0.1
    lines = ["model: sense amplifier offset with its mismatch", includes(header, netlist),
             f"Vdd vdd 0 {vdd}", f"Vpch pch_n 0 PWL(0 0 0.3n 0 0.33n {vdd})",
             f"Vsae sae 0 PWL(0 0 0.6n 0 0.63n {vdd})"]
    for i in range(n):
        lines += [f"Vdl{i} dls{i} 0 {vcm}", f"Vdlb{i} dlbs{i} 0 {vcm}",
                  f"XRL{i} dls{i} dl{i} 0 rppd w=0.5u l=2u", f"XRB{i} dlbs{i} dlb{i} 0 rppd w=0.5u l=2u",
                  f"Cl{i} dl{i} 0 {c_line}", f"Cb{i} dlb{i} 0 {c_line}",
                  f"XSA{i} dl{i} dlb{i} pch_n sae q{i} vdd 0 sense_amp", f"Cq{i} q{i} 0 10f"]
    lines += [".control", "set num_threads=1", "save " + " ".join(f"v(q{i})" for i in range(n))]
    for i in range(n):
        lines += [f"let lo{i} = {-OFFSET_RANGE}", f"let hi{i} = {OFFSET_RANGE}"]
    for trial in range(OFFSET_TRIALS):
        for i in range(n):
            lines += [f"let d{i} = (lo{i} + hi{i}) / 2", f"let p{i} = {vcm} + d{i} / 2",
                      f"let m{i} = {vcm} - d{i} / 2",
                      f"alter vdl{i} dc = $&p{i}", f"alter vdlb{i} dc = $&m{i}"]
        lines.append("tran 5p 2n 0 20p")
        for i in range(n):
            lines += [f"let e{i} = v(q{i})[length(v(q{i})) - 1]",
                      f'echo "amp_q_{trial} {i} $&e{i}"',
                      # an output left between the rails is at the trip point, so the bracket closes on it
                      f"if e{i} > {0.8 * vdd}", f"  let hi{i} = d{i}", "end",
                      f"if e{i} < {0.2 * vdd}", f"  let lo{i} = d{i}", "end",
                      f"if e{i} >= {0.2 * vdd}", f"if e{i} <= {0.8 * vdd}", f"  let lo{i} = d{i}",
                      f"  let hi{i} = d{i}", "end", "end"]
        lines.append("destroy all")
    for i in range(n):
        lines += [f'echo "amp_low {i} $&lo{i}"', f'echo "amp_high {i} $&hi{i}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_offsets(log, vdd):
    for trial in range(OFFSET_TRIALS):
        indexed(log, f"amp_q_{trial}", AMP_SAMPLES)
    offsets = []
    for i, (low, high) in enumerate(zip(indexed(log, "amp_low", AMP_SAMPLES),
                                        indexed(log, "amp_high", AMP_SAMPLES))):
        if low <= -OFFSET_RANGE + 1e-9 or high >= OFFSET_RANGE - 1e-9:
            raise ModelError(f"amplifier {i} has its offset outside +-{OFFSET_RANGE * 1e3:.0f} mV")
        if not 0 <= high - low < 2 * OFFSET_RANGE / 2 ** OFFSET_TRIALS * 1.01:
            raise ModelError(f"amplifier {i} was not bracketed")
        offsets.append((low + high) / 2)
    return offsets


# 5. the transistor read: the column slice with its replica loop, at the macro's wire loads

def read_deck(header, netlist, vdd, loads):
    """Read 0 from row 5, column 0; every strobe from the kit's buffers as in the column testbenches."""
    t_read = 1e-9
    lines = ["model: one column read on the transistors, the macro's loads",
             includes(header, netlist, stdcells=True),
             f".include {ROOT / 'tb' / 'column_slice.inc'}",
             f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}",
             "XR1 vdd vref 0 rppd w=0.5e-6 l=20e-6", "XR2 vref vr2 0 rppd w=0.5e-6 l=20e-6",
             "XR3 vr2 vr3 0 rppd w=0.5e-6 l=20e-6", "XR4 vr3 0 0 rppd w=0.5e-6 l=20e-6",
             "Vlow low 0 0", f"Vhigh high 0 {vdd}",
             f"Vgo go 0 PWL(0 0 {t_read} 0 {t_read + 0.1e-9} {vdd})"]
    buffers = [("ra3", "low"), ("ra2", "high"), ("ra1", "low"), ("ra0", "high"), ("cs0", "high"),
               ("cs1", "low"), ("cs2", "low"), ("cs3", "low"), ("wd", "low"), ("wp", "low"),
               ("wlen", "go"), ("pre_n", "go"), ("rden", "go")]
    for name, source in buffers:
        cell = "sg13g2_buf_2" if name in ("wp", "rden") else "sg13g2_buf_1"
        lines.append(f"XB_{name} {name} {source} vbench 0 {cell}")
    lines += ["XS vdd vref ra3 ra2 ra1 ra0 wlen rden pre_n cs3 cs2 cs1 cs0 wp wd q column_slice "
              + " ".join(f"{key}={value}" for key, value in loads.items()),
              "XLQ ql q vbench 0 sg13g2_inv_1", "CQ q 0 10f",
              f".ic v(xs.xc5.q)=0 v(xs.xc5.qb)={vdd}",
              ".control", "set num_threads=1",
              "save v(q) v(vref) v(xs.wl5) v(xs.rbl) v(xs.sae) v(xs.bl0) v(xs.blb0) v(xs.dl) v(xs.dlb) "
              "v(xs.xc5.q)",
              "tran 5p 8n 0 10p",
              f"meas tran t_wl when v(xs.wl5)={vdd / 2} rise=1",
              "meas tran t_cross when v(xs.rbl)=v(vref) fall=1",
              f"meas tran t_sae when v(xs.sae)={vdd / 2} rise=1",
              "meas tran bl_at find v(xs.bl0) at=$&t_sae", "meas tran blb_at find v(xs.blb0) at=$&t_sae",
              "meas tran dl_at find v(xs.dl) at=$&t_sae", "meas tran dlb_at find v(xs.dlb) at=$&t_sae",
              "meas tran q_end find v(q) at=7.9n", "meas tran cell_end find v(xs.xc5.q) at=7.9n",
              "let window = t_sae - t_wl", "let sense = t_sae - t_cross", "let split = blb_at - bl_at",
              "let line_split = dlb_at - dl_at",
              'echo "read_window = $&window"', 'echo "read_sense = $&sense"', 'echo "read_split = $&split"',
              'echo "read_line_split = $&line_split"',
              'echo "read_q = $&q_end"', 'echo "read_cell_q = $&cell_end"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_transistors(log, vdd):
    figures = {name: scalar(log, f"read_{name}") for name in ("window", "sense", "split", "line_split", "q",
                                                                 "cell_q")}
    if figures["q"] > vdd / 2 or figures["cell_q"] > vdd / 2:
        raise ModelError("the transistor read did not read the 0 it holds")
    if not 0 < figures["sense"] < figures["window"]:
        raise ModelError("the transistor read's SAE is not after RBL crossed VREF")
    return figures
