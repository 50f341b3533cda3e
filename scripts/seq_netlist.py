#!/usr/bin/env python3
"""Types out the sequencer's gate-level Verilog netlist as a SPICE subcircuit of the kit's cells."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = ("VDD", "VSS")
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# verilog tokens
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>[0-9]+)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE | re.DOTALL)


def tokens(text, source):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            yield "name", value[1:], line
        elif kind not in ("space", "comment", "attribute"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()


class Reader:
    def __init__(self, text, source):
        self.items = list(tokens(text, source))
        self.at = 0
        self.source = source

    def line(self):
        return self.items[min(self.at, len(self.items) - 1)][2] if self.items else 0

    def fail(self, what):
        raise NetlistError(f"{self.source}:{self.line()}: {what}")

    def peek(self):
        return self.items[self.at][:2] if self.at < len(self.items) else (None, None)

    def take(self, kind=None, value=None):
        if self.at >= len(self.items):
            self.fail("the file ends inside a statement")
        found_kind, found, _ = self.items[self.at]
        if (kind and found_kind != kind) or (value and found != value):
            self.fail(f"expected {value or kind}, found {found!r}")
        self.at += 1
        return found

    def skip(self, value):
        if self.peek()[1] == value:
            self.at += 1
            return True
        return False


def read_range(reader):
    if not reader.skip("["):
        return None
    msb = int(reader.take("number"))
    reader.take("symbol", ":")
    lsb = int(reader.take("number"))
    reader.take("symbol", "]")
    return msb, lsb


def read_net(reader):
    """A net reference (name or name[bit]), None for an empty connection."""
    kind, value = reader.peek()
    if value == ")":
        return None
    if kind == "constant" or kind == "number":
        reader.fail(f"constant {value} where a net was expected; a tie cell must drive it")
    if value == "{":
        reader.fail("concatenation where a single net was expected")
    name = reader.take("name")
    if reader.skip("["):
        bit = int(reader.take("number"))
        reader.take("symbol", "]")
        return name, bit
    return name, None


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.ports = {}  # name: (direction, range)
        self.wires = {}  # name: range
        self.instances = []  # (cell, name, {pin: net}, line)
        self.assigns = []  # (net, net, line)


def read_module(reader):
    module = Module(reader.take("name"))
    if reader.skip("("):
        while not reader.skip(")"):
            module.header.append(reader.take("name"))
            if not reader.skip(","):
                reader.take("symbol", ")")
                break
    reader.take("symbol", ";")

    while True:
        kind, word = reader.peek()
        if word == "endmodule":
            reader.take()
            return module
        if kind != "name":
            reader.fail(f"cannot read a statement beginning {word!r}")
        line = reader.line()
        reader.take()
        if word in ("input", "output", "inout", "wire"):
            reader.skip("wire")
            span = read_range(reader)
            while True:
                name = reader.take("name")
                if word == "wire":
                    module.wires[name] = span
                else:
                    module.ports[name] = (word, span)
                if not reader.skip(","):
                    break
            reader.take("symbol", ";")
        elif word == "assign":
            target = read_net(reader)
            reader.take("symbol", "=")
            source = read_net(reader)
            reader.take("symbol", ";")
            module.assigns.append((target, source, line))
        else:
            if reader.peek()[1] == "#":
                reader.fail(f"parameters on an instance of {word}")
            name = reader.take("name")
            reader.take("symbol", "(")
            pins = {}
            while not reader.skip(")"):
                if reader.peek()[1] != ".":
                    reader.fail(f"{name}: connections must name their pins")
                reader.take("symbol", ".")
                pin = reader.take("name")
                if pin in pins:
                    reader.fail(f"{name}: pin {pin} connected twice")
                reader.take("symbol", "(")
                pins[pin] = read_net(reader)
                reader.take("symbol", ")")
                if not reader.skip(","):
                    reader.take("symbol", ")")
                    break
            reader.take("symbol", ";")
            module.instances.append((word, name, pins, line))


def read_netlist(path, top):
    reader = Reader(Path(path).read_text(), path)
    modules = {}
    while reader.peek()[0] is not None:
        reader.take("name", "module")
        module = read_module(reader)
        modules[module.name] = module
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    for cell, name, _, line in modules[top].instances:
        if cell in modules:
            raise NetlistError(f"{path}:{line}: {name} is an instance of {cell} from the same file; "
                               "the netlist must be flat")
    return modules[top]


def rtl_ports(path):
    """Ports of a module's ANSI header in their order: (name, direction, range)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.DOTALL)
    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.DOTALL)
    if not header:
        raise NetlistError(f"{path}: no module header")
    ports = []
    direction, span = None, None
    for entry in header.group(2).split(","):
        match = re.fullmatch(r"\s*(?:(input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?"
                             r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)\s*", entry)
        if not match:
            raise NetlistError(f"{path}: cannot read port {entry.strip()!r}")
        if match.group(1):
            direction = match.group(1)
            span = (int(match.group(2)), int(match.group(3))) if match.group(2) else None
        elif direction is None:
            raise NetlistError(f"{path}: port {match.group(4)} has no direction")
        ports.append((match.group(4), direction, span))
    return header.group(1), ports


def bits(span):
    msb, lsb = span
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def kit_cells(spice_path):
    """Pins of each kit subcircuit in their order, and whether its body holds any device."""
    cells = {}
    lines = []
    for raw in Path(spice_path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    name = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = ([pin for pin in fields[2:] if "=" not in pin], False)
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name] = (cells[name][0], True)
    if not cells:
        raise NetlistError(f"{spice_path}: no subcircuits")
    return cells


def kit_outputs(verilog_path):
    """Output pins of each kit cell, from the kit's Verilog models."""
    outputs = {}
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(verilog_path).read_text(), flags=re.DOTALL)
    for match in re.finditer(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, re.DOTALL):
        declared = re.findall(r"\boutput\s+([^;]+);", match.group(2))
        outputs[match.group(1)] = {pin.strip() for group in declared for pin in group.split(",")}
    if not outputs:
        raise NetlistError(f"{verilog_path}: no modules")
    return outputs


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Nodes:
    """SPICE node names, unique without regard to case, as ngspice reads them."""

    def __init__(self):
        self.names = {}
        self.taken = {"0", "gnd"}

    def claim(self, key, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.taken:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        self.names[key] = name
        return name


def flow_run(path):
    parts = Path(path).parts
    if "results" in parts:
        index = len(parts) - 1 - parts[::-1].index("results")
        run = parts[index + 1:-1]
        if len(run) == 3:
            return "/".join(run)
    return None


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def listed(items):
    return [item + "," for item in items[:-1]] + items[-1:]


def wrap(words, first, more="+"):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append(more)
        lines[-1] += " " + word
    return lines


def convert(netlist_path, rtl_path, spice_path, verilog_path, subcircuit="seq_cells"):
    top, ports = rtl_ports(rtl_path)
    module = read_netlist(netlist_path, top)
    cells = kit_cells(spice_path)
    outputs = kit_outputs(verilog_path)

    # ports against the rtl
    expected = {name: (direction, span) for name, direction, span in ports}
    found = {name: entry for name, entry in module.ports.items() if name not in SUPPLIES}
    if found != expected:
        differ = sorted(set(found.items()) ^ set(expected.items()), key=str)
        raise NetlistError(f"{netlist_path}: ports of {top} differ from {rtl_path}: "
                           + ", ".join(f"{name} {entry}" for name, entry in differ))

    nodes = Nodes()
    for supply in SUPPLIES:
        nodes.claim((supply, None), supply)
    pins = []
    for name, _, span in ports:
        for bit in (bits(span) if span else [None]):
            pins.append(nodes.claim((name, bit), name if bit is None else f"{name}{bit}"))
    declared = dict(module.wires)
    declared.update({name: span for name, (_, span) in module.ports.items()})

    def node(net, line):
        name, bit = net
        if name not in declared:
            raise NetlistError(f"{netlist_path}:{line}: net {name} is not declared")
        span = declared[name]
        if span and bit is None:
            raise NetlistError(f"{netlist_path}:{line}: bus {name} where one bit was expected")
        if bit is not None and (span is None or bit not in bits(span)):
            raise NetlistError(f"{netlist_path}:{line}: {name}[{bit}] is outside its declaration")
        if net not in nodes.names:
            nodes.claim(net, spice_name(name if bit is None else f"{name}_{bit}"))
        return nodes.names[net]

    body = []
    kept = Counter()
    left_out = Counter()
    driven = set()
    instance_names = Nodes()
    for cell, name, connections, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"{netlist_path}:{line}: {name}: cell {cell} is not in {spice_path}")
        order, has_devices = cells[cell]
        for pin in connections:
            if pin not in order:
                raise NetlistError(f"{netlist_path}:{line}: {name}: {cell} has no pin {pin}")
        if not has_devices:
            left_out[cell] += 1
            continue
        if cell not in outputs:
            raise NetlistError(f"{netlist_path}:{line}: {name}: {cell} is not in {verilog_path}")
        terminals = []
        for pin in order:
            net = connections.get(pin)
            if pin in SUPPLIES:
                if net is not None and net != (pin, None):
                    raise NetlistError(f"{netlist_path}:{line}: {name}: {pin} is on {net[0]}, not on {pin}")
                terminals.append(pin)
            elif net is not None:
                terminals.append(node(net, line))
                if pin in outputs[cell]:
                    driven.add(net)
            elif pin in outputs[cell]:
                terminals.append(nodes.claim((name, pin), spice_name(f"{name}_{pin}")))
            else:
                raise NetlistError(f"{netlist_path}:{line}: {name}: input {pin} of {cell} is not connected")
        label = instance_names.claim(name, "X" + spice_name(name))
        body += wrap(terminals + [cell], label)
        kept[cell] += 1

    for number, (target, source, line) in enumerate(module.assigns):
        if target is None or source is None:
            raise NetlistError(f"{netlist_path}:{line}: assign without a net")
        body.append(f"Vassign{number} {node(target, line)} {node(source, line)} 0")
        driven.add(target)

    for name, direction, span in ports:
        if direction != "output":
            continue
        for bit in (bits(span) if span else [None]):
            if (name, bit) not in driven:
                label = name if bit is None else f"{name}[{bit}]"
                raise NetlistError(f"{netlist_path}: output {label} is driven by no cell")

    run = flow_run(netlist_path)
    source = f"{shown(netlist_path)} (module {top}" + (f", flow run {run})" if run else ")")
    counts = [f"{count} {cell}" for cell, count in sorted(kept.items(), key=lambda item: (-item[1], item[0]))]
    dropped = [f"{count} {cell}" for cell, count in sorted(left_out.items())] or ["none"]
    out = [f"* {subcircuit}: the sequencer's standard cells on the kit's sg13g2_stdcell netlists",
           f"* generated by scripts/seq_netlist.py from {source}; run it again rather than editing this file"]
    out += wrap(listed(counts), f"* {sum(kept.values())} cells:", "*  ")
    out += wrap(listed(dropped), "* left out for having no devices:", "*  ")
    out.append("")
    out += wrap(pins + list(SUPPLIES), f".subckt {subcircuit}")
    out += body
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "seq.sv"))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    parser.add_argument("--kit-spice", default=str(kit / "spice" / "sg13g2_stdcell.spice"))
    parser.add_argument("--kit-verilog", default=str(kit / "verilog" / "sg13g2_stdcell.v"))
    args = parser.parse_args(argv)
    try:
        text = convert(args.netlist, args.rtl, args.kit_spice, args.kit_verilog)
    except (NetlistError, OSError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
