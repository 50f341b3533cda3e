import os
import re

import pya

# Run from the project's root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_core.py
# Device sizes and terminals are read from spice/CELL.sp, so a size change there is redrawn
# here. Placement, track order and taps are this script's own.

OUT = "build/gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

# all in nm
CONT_SIZE = 160
VIA_SIZE = 190
VIA_PAD = 290
TRACK_WIDTH = 240
TRACK_PITCH = 500
LINK_PITCH = 500
GAP_SAME_WELL = 500
TAP_MINIMUM = 420
GATE_CONTACT_LIFT = 450
CHANNEL_START = 600
ISOLATION = 3


class LayoutError(Exception):
    pass


def read_schematic(cell):
    text = open(f"spice/{cell}.sp").read().replace("\n+", " ")
    ports, devices, inside = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] not in "Xx" or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise LayoutError(f"{cell}: no layout for {line}")
        params = dict(word.split("=") for word in words[6:])
        devices[words[0]] = {
            "kind": "pmos" if words[5].endswith("pmos") else "nmos",
            "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "w": params["w"], "l": params["l"], "ng": params.get("ng", "1"),
        }
    if ports is None:
        raise LayoutError(f"spice/{cell}.sp has no subcircuit {cell}")
    return ports, devices


def pack(spans, isolated, gap):
    """Give each span a track, sharing a track where spans leave Metal2 space between them.
    Isolated nets come first, one track each, with an empty track between them and gap more
    before the rest."""
    alone = [net for net in isolated if net in spans]
    placed = {net: 2 * index for index, net in enumerate(alone)}
    first = 2 * len(alone) - 1 + gap if alone else 0
    ends = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in placed:
            continue
        for index, end in enumerate(ends):
            if low > end + 300:
                break
        else:
            index = len(ends)
            ends.append(0)
        ends[index] = high
        placed[net] = first + index
    return placed, first + len(ends)


class Block:
    def __init__(self, layout, name, devices):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.items = []        # (row, kind, box, pcell, device, shift, mirror), PMOS as if unflipped
        self.terminals = []    # (channel, net, x, row, y or gate box)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def place(self, columns, mirrored):
        # the two devices of a column have their first gates in line
        x = 0
        for column in columns:
            parts = []
            for row, name in zip("pn", column):
                if name is None:
                    continue
                if name == "tap":
                    parts.append((row, "tap", pya.Box(0, 0, 300, TAP_MINIMUM), None, None, 150, False))
                    continue
                device = self.devices[name]
                finger = round(float(device["w"].rstrip("u")) * 1000) / int(device["ng"])
                if finger < 300 and finger % 10:
                    raise LayoutError(f"{self.cell.name}: the PCell draws no contacts for {name}'s fingers")
                if device["kind"][0] != row:
                    raise LayoutError(f"{self.cell.name}: {name} is in the wrong row")
                pcell = self.layout.create_cell(device["kind"], "SG13_dev", {
                    "w": device["w"], "l": device["l"], "ng": device["ng"]})
                if pcell is None:
                    raise LayoutError(f"the kit's {device['kind']} PCell is missing")
                mirror = name in mirrored
                activ = pcell.bbox_per_layer(self.layout.layer(*ACTIV))
                gates = [s.box.center().x for s in pcell.shapes(self.layout.layer(*GATPOLY)).each()]
                if mirror:
                    activ = pya.Box(-activ.right, activ.bottom, -activ.left, activ.top)
                    gates = [-gate for gate in gates]
                parts.append((row, device["kind"], activ, pcell, device, min(gates) - activ.left, mirror))
            anchor = x + max(part[5] for part in parts)
            right = x
            for row, kind, activ, pcell, device, offset, mirror in parts:
                left = anchor - offset
                self.items.append((row, kind, activ.moved(left - activ.left, 0), pcell, device,
                                   left - activ.left, mirror))
                right = max(right, left + activ.width())
            x = right + GAP_SAME_WELL
        self.width = x - GAP_SAME_WELL

        # taps as tall as the devices of their row
        for row in "pn":
            height = max([box.top for r, kind, box, *_ in self.items if r == row and kind != "tap"],
                         default=TAP_MINIMUM)
            for index, item in enumerate(self.items):
                if item[0] == row and item[1] == "tap":
                    box = item[2]
                    self.items[index] = item[:2] + (pya.Box(box.left, 0, box.right, max(height, TAP_MINIMUM)),) + item[3:]

    def body(self, row):
        nets = {item[4]["b"] for item in self.items if item[0] == row and item[4]}
        if len(nets) > 1:
            raise LayoutError(f"{self.cell.name}: bodies on {' '.join(sorted(nets))} in one row")
        return nets.pop() if nets else None

    def route(self, ports, isolated=(), spines=None, gap=ISOLATION):
        metal1 = self.layout.layer(*METAL1)
        gatpoly = self.layout.layer(*GATPOLY)
        n_height = max([box.top for row, _, box, *_ in self.items if row == "n"], default=0)
        p_height = max([box.top for row, _, box, *_ in self.items if row == "p"], default=0)
        n_contact = n_height + GATE_CONTACT_LIFT

        # terminals, the PMOS row's in its own unflipped frame
        gates = []
        for row, kind, box, pcell, device, shift, mirror in self.items:
            side = "below" if row == "n" else "above"
            if kind == "tap":
                self.terminals.append((side, self.body(row), box.left + 150, row, 20))
                continue
            def move(x):
                return shift - x if mirror else shift + x
            strips = sorted({(s.box.left + s.box.right) // 2: s.box.bottom
                             for s in pcell.shapes(metal1).each()}.items())
            for index, (x, bottom) in enumerate(strips):
                net = device["s"] if index % 2 == 0 else device["d"]
                self.terminals.append((side, net, move(x), row, bottom))
            for gate in {(g.box.left, g.box.right, g.box.top) for g in pcell.shapes(gatpoly).each()}:
                left, right = sorted((move(gate[0]), move(gate[1])))
                x = (left + right) // 2
                self.terminals.append(("middle", device["g"], x, row, (left, right, gate[2])))
                gates.append((x, row, device["g"]))

        # A gate stub from one row must stay clear of any other net's stub from the other.
        for x, row, net in gates:
            for other_x, other_row, other_net in gates:
                if row == "n" and other_row == "p" and net != other_net and abs(x - other_x) < 470:
                    raise LayoutError(f"{self.cell.name}: gates of {net} and {other_net} face each other at {x} nm")

        # Metal3 links, one slot each near the middle of their net
        channels = {}
        for channel, net, x, *_ in self.terminals:
            channels.setdefault(net, {}).setdefault(channel, []).append(x)
        links = {}
        for net, found in sorted(channels.items(), key=lambda item: item[0] not in isolated):
            if len(found) < 2:
                continue
            # A gate net's link goes where its drains are, so that only its gate track runs far.
            xs = sorted(x for side, points in found.items() for x in points if side != "middle")
            if not xs or net in isolated:
                xs = sorted(x for side in found.values() for x in side)
            wanted = xs[len(xs) // 2] // 10 * 10
            def crowded(slot):
                return any(abs(slot - other) < (3 if net in isolated or name in isolated else 1) * LINK_PITCH
                           for name, other in links.items())
            links[net] = min(range(0, self.width + LINK_PITCH, 10), key=lambda s: (crowded(s), abs(s - wanted)))
            for side in found.values():
                side.append(links[net])

        # a spine net's first track runs on to its spines, beyond every link
        for net, xs in (spines or {}).items():
            if net not in channels:
                raise LayoutError(f"{self.cell.name}: {net} reaches no device")
            first = next(c for c in ("below", "middle", "above") if c in channels[net])
            channels[net][first].extend(xs)

        tracks = {}
        for channel in ("below", "middle", "above"):
            spans = {}
            for net, found in channels.items():
                if channel in found:
                    low, high = min(found[channel]), max(found[channel])
                    middle = (low + high) // 20 * 10
                    spans[net] = (min(low - 145, middle - 500), max(high + 145, middle + 500))
            alone = [net for net in isolated if net in spans]
            if alone:
                union = (min(spans[net][0] for net in alone), max(spans[net][1] for net in alone))
                spans.update({net: union for net in alone})
            # stubs from the PMOS row meet the isolated tracks in the opposite order
            index, count = pack(spans, isolated[::-1] if channel == "above" else isolated, gap)
            tracks[channel] = (spans, index, count)

        middle_count = tracks["middle"][2]
        p_contact = n_contact + 2 * CHANNEL_START + max(middle_count - 1, 0) * TRACK_PITCH
        p_top = p_contact + GATE_CONTACT_LIFT + p_height
        def track_y(channel, net):
            index = tracks[channel][1][net]
            if channel == "below":
                return -CHANNEL_START - index * TRACK_PITCH
            if channel == "middle":
                return n_contact + CHANNEL_START + index * TRACK_PITCH
            return p_top + CHANNEL_START + index * TRACK_PITCH

        # devices and taps, the PMOS row mirrored so that its gates face the NMOS row
        flip = {"n": lambda y: y, "p": lambda y: p_top - y}
        for row, kind, box, pcell, device, shift, mirror in self.items:
            if kind == "tap":
                x = box.left + 150
                bottom, top = sorted((flip[row](box.bottom), flip[row](box.top)))
                self.box(ACTIV, box.left, bottom, box.right, top)
                if row == "n":
                    self.box(PSD, box.left - 100, bottom - 100, box.right + 100, top + 100)
                for y in range(bottom + 150, top - 149, 340):
                    self.square(CONT, x, y, CONT_SIZE)
                self.box(METAL1, x - 80, bottom + 20, x + 80, top - 20)
            else:
                turn = {("n", False): pya.Trans.R0, ("n", True): pya.Trans.M90,
                        ("p", False): pya.Trans.M0, ("p", True): pya.Trans.R180}[(row, mirror)]
                self.cell.insert(pya.CellInstArray(pcell.cell_index(),
                                                   pya.Trans(turn, shift, 0 if row == "n" else p_top)))

        # sources, drains and taps
        for channel, net, x, row, y in self.terminals:
            if channel == "middle":
                continue
            start = flip[row](y + 60)
            track = track_y(channel, net)
            self.box(METAL1, x - 80, start, x + 80, track)
            self.square(METAL1, x, track, VIA_PAD)
            self.square(VIA1, x, track, VIA_SIZE)

        # Gates, with a poly contact beyond the row. Facing gates of one net a few nm apart (fingers
        # of unequal length) share the first one's via, and their Metal1 overlaps.
        vias = []
        # gates, with a poly contact beyond the row
        for channel, net, x, row, gate in self.terminals:
            if channel != "middle":
                continue
            left, right, end = gate
            contact = n_contact if row == "n" else p_contact
            pad = max(300, right - left)
            track = track_y(channel, net)
            self.box(GATPOLY, left, flip[row](end - 10), right, contact)
            self.box(GATPOLY, x - pad // 2, contact - 150, x + pad - pad // 2, contact + 150)
            self.square(CONT, x, contact, CONT_SIZE)
            self.box(METAL1, x - VIA_PAD // 2, contact - 145 if row == "n" else contact + 145,
                     x + VIA_PAD // 2, track + 145 if row == "n" else track - 145)
            near = [abs(x - other) for key, other in vias if key == (net, track)]
            if any(0 < gap < 470 for gap in near) and min(near) >= VIA_PAD:
                raise LayoutError(f"{self.cell.name}: gates of {net} are {min(near)} nm apart")
            if not any(gap < VIA_PAD for gap in near):
                self.square(VIA1, x, track, VIA_SIZE)
                vias.append(((net, track), x))

        for net, slot in links.items():
            ys = [track_y(channel, net) for channel in channels[net]]
            self.box(METAL3, slot - 120, min(ys) - 145, slot + 120, max(ys) + 145)
            for y in ys:
                self.square(VIA2, slot, y, VIA_SIZE)

        for channel, (spans, _, _) in tracks.items():
            for net, (low, high) in spans.items():
                y = track_y(channel, net)
                self.box(METAL2, low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)

        self.spine_y = {net: track_y(next(c for c in ("below", "middle", "above") if c in channels[net]), net)
                        for net in spines or {}}

        # ports, on a Metal2 track
        for net in ports:
            found = [channel for channel in ("below", "above", "middle") if net in tracks[channel][0]]
            if not found:
                raise LayoutError(f"{self.cell.name}: port {net} reaches no device")
            low, _ = tracks[found[0]][0][net]
            y = track_y(found[0], net)
            self.box(METAL2_PIN, low, y - TRACK_WIDTH // 2, low + 290, y + TRACK_WIDTH // 2)
            self.cell.shapes(self.layout.layer(*METAL2_TEXT)).insert(pya.Text(net, pya.Trans(low + 145, y)))

        # one well over the PMOS row, and one pSD for each run of PMOS between taps
        p_boxes = [box for row, _, box, *_ in self.items if row == "p"]
        if p_boxes:
            left, right = min(b.left for b in p_boxes), max(b.right for b in p_boxes)
            self.box(NWELL, left - 400, p_top - p_height - 400, right + 400, p_top + 400)
        runs = []
        for row, kind, box, *_ in sorted(self.items, key=lambda item: item[2].left):
            if row != "p":
                continue
            if kind == "pmos" and runs and runs[-1][0] == "pmos":
                runs[-1][1] += box
            else:
                runs.append([kind, pya.Box(box)])
        for kind, box in runs:
            if kind == "pmos":
                self.box(PSD, box.left - 180, flip["p"](box.top) - 300, box.right + 180, flip["p"](box.bottom) + 300)


def draw(layout, cell, columns, isolated=(), mirrored=()):
    ports, devices = read_schematic(cell)
    placed = [name for column in columns for name in column if name not in (None, "tap")]
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise LayoutError(f"{cell}: placed {' '.join(placed)}, not placed {' '.join(sorted(missing))}")
    block = Block(layout, cell, devices)
    block.place(columns, mirrored)
    block.route(ports, isolated)
    return block.cell


def draw_replica(layout, cells, cell_columns, periphery_columns):
    ports, devices = read_schematic("replica_col")

    # The dummy cell is drawn once from cell 0, and every cell must be its copy.
    template, wordlines = {}, []
    for index in range(cells):
        names = [name for name in devices if name.endswith(f"_{index}")]
        wordline = devices[f"XA1_{index}"]["g"]
        wordlines.append(wordline)
        rename = {f"Q{index}": "Q", wordline: "WL"}
        for name in names:
            device = dict(devices.pop(name))
            for pin in "dgs":
                device[pin] = rename.get(device[pin], device[pin])
            base = name.rsplit("_", 1)[0]
            if template.setdefault(base, device) != device:
                raise LayoutError(f"replica_col: {name} differs from cell 0")
    dummy = Block(layout, "replica_dummy", template)
    dummy.place(cell_columns, ())
    periphery = Block(layout, "replica_periphery", devices)
    periphery.place(periphery_columns, ())

    # Metal3 spines beside the column carry its nets from cell to cell, RBL nearest and apart from
    # the rest. The periphery is moved left so that its links stay clear of them.
    start = dummy.width + 3 * LINK_PITCH
    spine = {"RBL": start}
    for index, net in enumerate(["RWL", "VSS", "VDD", "VSSA", "PCH_N"]):
        spine[net] = start + 4 * LINK_PITCH + 2 * LINK_PITCH * index
    offset = dummy.width - periphery.width
    dummy.route((), isolated=("RBL",), gap=1,
                spines={"RBL": [spine["RBL"]], "VDD": [spine["VDD"]], "VSSA": [spine["VSSA"]],
                        "VSS": [spine["VSS"]], "WL": [spine["RWL"], spine["VSS"]]})
    periphery.route((), spines={net: [spine[net] - offset] for net in ("RBL", "VDD", "VSS", "PCH_N")})

    top = Block(layout, "replica_col", {})
    dummy_box = dummy.cell.bbox()
    periphery_box = periphery.cell.bbox()
    vias = {net: [] for net in spine}
    top.cell.insert(pya.CellInstArray(periphery.cell.cell_index(), pya.Trans(offset, 0)))
    for net in ("RBL", "VDD", "VSS", "PCH_N"):
        vias[net].append(periphery.spine_y[net])
    pitch = dummy_box.height() + CHANNEL_START
    base = periphery_box.top + CHANNEL_START - dummy_box.bottom
    for index, wordline in enumerate(wordlines):
        y = base + index * pitch
        top.cell.insert(pya.CellInstArray(dummy.cell.cell_index(), pya.Trans(0, y)))
        for net in ("RBL", "VDD", "VSSA", "VSS"):
            vias[net].append(y + dummy.spine_y[net])
        vias[wordline if wordline in spine else "missing"].append(y + dummy.spine_y["WL"])
    for net, ys in vias.items():
        x = spine[net]
        for y in ys:
            top.square(VIA2, x, y, VIA_SIZE)
        top.box(METAL3, x - 120, min(ys) - 145, x + 120, max(max(ys) + 145, min(ys) + 1000))
        top.box(METAL3_PIN, x - 120, min(ys) - 145, x + 120, min(ys) + 145)
        top.cell.shapes(layout.layer(*METAL3_TEXT)).insert(pya.Text(net, pya.Trans(x, min(ys))))
    if set(ports) != set(spine):
        raise LayoutError(f"replica_col: ports {' '.join(ports)} are not the spines")
    return top.cell


def write(layout, cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(f"{OUT}/{cell.name}.gds", options)


def main():
    cells = {}

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cells["precharge"] = draw(layout, "precharge", [
        ("tap", None), ("XP1", None), ("XP3", None), ("XP2", None), ("tap", None)])

    # The latch pairs are in common centroid, each side split in halves A and B, and every
    # device that loads S has its twin on SB at the same distance from the centre.
    cells["sense_amp"] = draw(layout, "sense_amp", [
        ("tap", "tap"), ("XPX1", "XNX1"), ("XPP1", None), ("XPI1", "XNTA"),
        ("XP1A", "XN1A"), ("XP2A", "XN2A"), ("XPP3", None), ("XP2B", "XN2B"), ("XP1B", "XN1B"),
        ("XPI2", "XNTB"), ("XPP2", None), ("XPX2", "XNX2"), ("XPP4", None),
        ("tap", "tap"), ("XPX4", None), ("XPX5", None), ("XPG3", "XNG3"), ("XPG1", "XNG1"),
        ("XPG2", "XNG2"), ("XPE1", "XNE1"), ("XPE2", "XNE2"), ("XPX3", "XNX3"),
        ("XPW2", "XNW3"), ("XPW3", "XNW2"), ("XPW1", None), (None, "XNW1"),
        ("XPK1", "XNK1"), ("XPK2", "XNK2"), (None, "XNK3"), ("XPQ", "XNQ"), ("tap", "tap")],
        isolated=("S", "SB"),
        mirrored=("XP2B", "XN2B", "XP1B", "XN1B", "XPI2", "XNTB", "XPP2", "XPX2", "XNX2"))

    # comparator and stop latch, each CMOS pair in one column
    cells["rep_cmp"] = draw(layout, "rep_cmp", [
        ("tap", "tap"), ("XPU5", None), (None, "XN1"), ("XP1", None), ("XP2", None), (None, "XN2"),
        ("XPU1", "XT1"), ("XPU2", None), ("XPU3", "XT2"), ("XPU4", None), ("XPC", "XNC"),
        ("XPS1", "XNS1"), ("XPS2", "XNS2"), (None, "XNK1"), ("XPS3", "XNS3"), ("XPS4", "XNS4"),
        (None, "XNK2"), ("XPF", "XNF"), ("tap", "tap"), ("XPD1", "XND1"), ("XPD2", "XND2"),
        ("XPT", "XNT"), ("XPA", "XNA"), ("XPM1", "XNM1"), ("XPM2", "XNM2"), ("XPM3", "XNM3"),
        ("tap", "tap")])

    # Dummy cells stacked as a column, with the bitline precharge and the column's loads below.
    # The access device sits at the spine side to keep RBL short, and RBL's devices in the
    # periphery are the ones nearest the spines.
    cells["replica_col"] = draw_replica(layout, 16, [
        ("tap", "tap"), ("XP1", "XN1"), ("XP2", "XN2"), (None, "XA2"), (None, "XA1")], [
        ("tap", "tap"), ("XSRW", None), ("XSRP", "XSRN"), ("XSXP", "XSXN"), ("XSPE", None), ("XSPP", None),
        ("XSPT", None), ("tap", "tap"), ("XSP2", "XSN2"), ("XSP1", "XSN1"), ("XSI", "XST"), ("XDE", None),
        ("XDC", None), ("XRG3", None), ("XRG2", None), ("XRG1", None), ("XRG", "XWB"), ("XPE", "XWA"),
        ("XPC", None), ("tap", "tap")])

    for cell in cells.values():
        write(layout, cell)


main()
