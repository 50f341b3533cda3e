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
GAP_SAME_WELL = 300
TAP_MINIMUM = 420
GATE_CONTACT_LIFT = 450
CHANNEL_START = 600
LEVEL_START = 150
ISOLATION = 3
SUPPLIES = ("VDD", "VSS")

# the dummy cell, in nm: strip centres from the VDD side to the bitline side, pad size, pad to gate,
# poly end cap, gate flag offset, spaces between cells and around tap rows, spine positions
DUMMY_X = (330, 1250, 1940, 2860)
PAD = 300
PAD_GATE = 70
ENDCAP = 180
FLAG = 220
LANDING = 310
VSSA_VIA = 460
CELL_SPACE = 210
TAP_SPACE = 250
SPINE_X = {"VSSA": -250, "VSS": 3500, "RWL": 4100}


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


def nm(size):
    return round(float(size.rstrip("u")) * 1000)


def pack(spans, isolated, gap, levels=0, clear=None, guarded=False, spread=None):
    """Give each span a track, sharing a track where spans leave Metal2 space between them.
    Signals take the levels over the row first. Isolated nets come next, beyond the row, one track
    each with an empty track between them and gap more before the remaining signals. With clear,
    a signal may also take an isolated net's track or an empty one beside it where its span stays
    that far from every isolated span, and guarded keeps the levels over the row that far from them too.
    With spread, the signals are then moved between the tracks they may take, and onto spread["extra"]
    more, to cut the coupling of long tracks side by side. The supplies come last, so that their stubs
    run outwards and no signal stub crosses them."""
    alone = [net for net in isolated if net in spans]
    placed = {net: levels + 2 * index for index, net in enumerate(alone)}
    after = levels + (2 * len(alone) - 1 + gap if alone else 0)
    keep_out = []
    if alone and clear is not None:
        keep_out = [(min(spans[net][0] for net in alone) - clear, max(spans[net][1] for net in alone) + clear)]
    signals = [(0, [list(keep_out) if guarded else [] for _ in range(levels)], False)] if levels else []
    if keep_out:
        signals.append((levels, [list(keep_out) for _ in range(after - levels)], False))
    signals.append((after, [], True))
    count = after
    for segments in (signals, [(None, [], True)]):
        supplies = segments is not signals
        if supplies:
            segments[0] = (count, [], True)
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            if net in placed or (net in SUPPLIES) != supplies:
                continue
            for start, used, grows in segments:
                fits = [index for index, taken in enumerate(used)
                        if all(low > end + 300 or high < begin - 300 for begin, end in taken)]
                if fits:
                    index = fits[0]
                elif grows:
                    index = len(used)
                    used.append([])
                else:
                    continue
                used[index].append((low, high))
                placed[net] = start + index
                break
        if spread and not supplies:
            # what each track keeps out, the isolated tracks all of it where no signal may share them
            keep = {start + index: [span for span in taken if span in keep_out]
                    for start, used, grows in segments for index, taken in enumerate(used)}
            total = max(start + len(used) for start, used, _ in segments) + spread["extra"]
            for index in range(total):
                if index not in keep:
                    keep[index] = list(spans.values()) if levels <= index < after else []
            fixed = {net: placed[net] for net in alone}
            fixed.update({net: total for net in spans if net in SUPPLIES})
            placed.update(spread_tracks(spans, placed, fixed, keep, spread["cost"]))
            count = max(count, total)
        else:
            count = max([count] + [start + len(used) for start, used, _ in segments])
    return placed, count


# Metal2 coupling in aF per nm of two tracks side by side, one or two pitches apart, from the
# extraction deck's sidewall rule
COUPLING = {1: 0.180, 2: 0.056}


def spread_tracks(spans, placed, fixed, keep, cost):
    """Moves and swaps of signal tracks that lower the coupling of overlapping spans one or two
    tracks apart, plus cost(net, track) for the length of a net's stubs."""
    moving = sorted(net for net in placed if net not in fixed)
    track = dict(placed)
    track.update(fixed)

    def overlap(one, other):
        return max(0, min(spans[one][1], spans[other][1]) - max(spans[one][0], spans[other][0]))

    def net_cost(net, index):
        total = cost(net, index)
        for other, where in track.items():
            if other != net and abs(where - index) in COUPLING:
                total += COUPLING[abs(where - index)] * overlap(net, other)
        return total

    def free(net, index, without=()):
        low, high = spans[net]
        taken = keep[index] + [spans[other] for other, where in track.items()
                               if where == index and other != net and other not in without]
        return all(low > end + 300 or high < begin - 300 for begin, end in taken)

    for _ in range(50):
        better = False
        for net in moving:
            here = net_cost(net, track[net])
            for index in sorted(keep):
                if index == track[net] or not free(net, index):
                    continue
                old = track[net]
                track[net] = index
                there = net_cost(net, index)
                if there < here - 1:
                    here, better = there, True
                else:
                    track[net] = old
        for one in moving:
            for other in moving:
                if one >= other or track[one] == track[other]:
                    continue
                a, b = track[one], track[other]
                before = net_cost(one, a) + net_cost(other, b)
                if not (free(one, b, (other,)) and free(other, a, (one,))):
                    continue
                track[one], track[other] = b, a
                if net_cost(one, b) + net_cost(other, a) < before - 1:
                    better = True
                else:
                    track[one], track[other] = a, b
        if not better:
            break
    return {net: track[net] for net in moving}


def folded(name, width, fingers, limit):
    """Fingers for a device, at least the schematic's, each no wider than limit and a whole
    number of 10 nm. Fingers in parallel merge back into the schematic's device in LVS."""
    if not limit:
        return fingers
    for count in range(fingers, width // 150 + 1):
        if width % count == 0 and (width // count) % 10 == 0 and width // count <= limit:
            return count
    raise LayoutError(f"no finger count draws {name} within {limit} nm")


class Block:
    def __init__(self, layout, name, devices, fold=None, levels=("below", "above"), guarded=(), mirrored_spans=False,
                 narrow=False, spread=None, turned=()):
        self.fold = fold or {}
        self.levels = levels + guarded
        self.guarded = guarded
        self.mirrored_spans = mirrored_spans
        self.narrow = narrow
        self.spread = spread
        self.turned = turned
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

    def contact(self, x, y):
        # Metal1 runs 50 nm past the contact at both ends (M1.c1)
        self.square(CONT, x, y, CONT_SIZE)
        self.box(METAL1, x - 80, y - 130, x + 80, y + 130)

    def place(self, columns, mirrored):
        # The two devices of a column have their first gates in line, unless a third entry moves the
        # NMOS gate right by that many nm, clear of a PMOS gate of another net.
        x = 0
        for column in columns:
            shift = column[2] if len(column) > 2 else 0
            parts = []
            for row, name in zip("pn", column[:2]):
                if name is None:
                    continue
                if name == "tap":
                    parts.append((row, "tap", pya.Box(0, 0, 300, TAP_MINIMUM), None, None, 150, False))
                    continue
                device = self.devices[name]
                fingers = folded(name, nm(device["w"]), int(device["ng"]), self.fold.get(row))
                if nm(device["w"]) // fingers < 300 and nm(device["w"]) // fingers % 10:
                    raise LayoutError(f"{self.cell.name}: the PCell draws no contacts for {name}'s fingers")
                if device["kind"][0] != row:
                    raise LayoutError(f"{self.cell.name}: {name} is in the wrong row")
                pcell = self.layout.create_cell(device["kind"], "SG13_dev", {
                    "w": device["w"], "l": device["l"], "ng": str(fingers)})
                if pcell is None:
                    raise LayoutError(f"the kit's {device['kind']} PCell is missing")
                mirror = name in mirrored
                activ = pcell.bbox_per_layer(self.layout.layer(*ACTIV))
                gates = [s.box.center().x for s in pcell.shapes(self.layout.layer(*GATPOLY)).each()]
                if mirror:
                    activ = pya.Box(-activ.right, activ.bottom, -activ.left, activ.top)
                    gates = [-gate for gate in gates]
                parts.append((row, device["kind"], activ, pcell, device,
                              min(gates) - activ.left - (shift if row == "n" else 0), mirror))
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

    def stub_cost(self, channel, levels, links):
        """The capacitance in aF that a net's stubs and link gain on a track, against the track nearest
        its row, at about 0.085 aF a nm of Metal1 stub and 0.066 of Metal3. A gate track is charged for
        its NMOS stubs and credited for its PMOS ones."""
        step = TRACK_PITCH * 0.085
        ends = {}
        for side, net, x, row, *_ in self.terminals:
            if side == channel:
                ends.setdefault(net, []).append(row)
        if channel != "middle":
            return lambda net, index: (len(ends[net]) + (net in links)) * step * max(0, index - levels + 1)
        def cost(net, index):
            slope = (ends[net].count("n") - ends[net].count("p")) * step
            reach = {side for side, other, *_ in self.terminals if other == net}
            if net in links and "below" in reach and "above" not in reach:
                slope += TRACK_PITCH * 0.066
            if net in links and "above" in reach and "below" not in reach:
                slope -= TRACK_PITCH * 0.066
            return slope * index
        return cost

    def route(self, ports, isolated=(), spines=None, gap=ISOLATION, clear=None):
        metal1 = self.layout.layer(*METAL1)
        gatpoly = self.layout.layer(*GATPOLY)
        n_height = max([box.top for row, _, box, *_ in self.items if row == "n"], default=0)
        p_height = max([box.top for row, _, box, *_ in self.items if row == "p"], default=0)
        n_contact = n_height + GATE_CONTACT_LIFT

        # Tracks over each row come first, as high as the row's gate contacts allow, so that a source
        # or drain reaches its track through its own strip. Further tracks lie beyond the row.
        levels = {channel: max(0, (height + 125 - 145 - LEVEL_START) // TRACK_PITCH + 1) if channel in self.levels else 0
                  for channel, height in (("below", n_height), ("above", p_height))}
        levels["middle"] = 0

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

        # a spine net's track nearest the top runs on to its spines, beyond every link
        for net, xs in (spines or {}).items():
            if net not in channels:
                raise LayoutError(f"{self.cell.name}: {net} reaches no device")
            first = next(c for c in ("above", "middle", "below") if c in channels[net])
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
            if alone and self.mirrored_spans:
                # each keeps its own span, widened about its middle to the longest, for equal lengths
                length = max(spans[net][1] - spans[net][0] for net in alone)
                for net in alone:
                    low, high = spans[net]
                    low -= (length - (high - low)) // 2
                    spans[net] = (low, low + length)
            elif alone:
                union = (min(spans[net][0] for net in alone), max(spans[net][1] for net in alone))
                spans.update({net: union for net in alone})
            spread = None
            if self.spread is not None:
                spread = {"extra": self.spread.get(channel, 0),
                          "cost": self.stub_cost(channel, levels[channel], links)}
            # Stubs from the PMOS row meet the isolated tracks in the opposite order. A turned channel
            # swaps the order, which trims the coupling of the isolated nets.
            order = isolated[::-1] if (channel == "above") != (channel in self.turned) else isolated
            index, count = pack(spans, order, gap, levels[channel], clear, channel in self.guarded, spread)
            tracks[channel] = (spans, index, count)

        middle_count = tracks["middle"][2]
        p_contact = n_contact + 2 * CHANNEL_START + max(middle_count - 1, 0) * TRACK_PITCH
        p_top = p_contact + GATE_CONTACT_LIFT + p_height
        def track_y(channel, net):
            index = tracks[channel][1][net]
            if channel == "middle":
                return n_contact + CHANNEL_START + index * TRACK_PITCH
            outer = index - levels[channel]
            if channel == "below":
                return LEVEL_START + index * TRACK_PITCH if outer < 0 else -CHANNEL_START - outer * TRACK_PITCH
            return p_top - LEVEL_START - index * TRACK_PITCH if outer < 0 else p_top + CHANNEL_START + outer * TRACK_PITCH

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
            self.square(METAL1, x, track, LANDING)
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
            if self.narrow:
                # Metal1 only as wide as the contact, with the via's pad at the track
                self.box(METAL1, x - 80, contact - 130 if row == "n" else contact + 130, x + 80, track)
                self.square(METAL1, x, track, VIA_PAD)
            else:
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
            self.box(METAL3, slot - TRACK_WIDTH // 2, min(ys) - 145, slot + TRACK_WIDTH // 2, max(ys) + 145)
            for y in ys:
                self.square(VIA2, slot, y, VIA_SIZE)

        for channel, (spans, _, _) in tracks.items():
            for net, (low, high) in spans.items():
                y = track_y(channel, net)
                self.box(METAL2, low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)

        self.spine_y = {net: track_y(next(c for c in ("above", "middle", "below") if c in channels[net]), net)
                        for net in spines or {}}
        self.tracks = {net: (tracks[channel][0][net][0], track_y(channel, net))
                       for channel in ("below", "middle", "above") for net in tracks[channel][0]}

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


def draw(layout, cell, columns, isolated=(), mirrored=(), gap=ISOLATION, fold=None, levels=("below", "above"),
         clear=None, guarded=(), mirrored_spans=False, narrow=False, spread=None, turned=()):
    ports, devices = read_schematic(cell)
    placed = [name for column in columns for name in column[:2] if name not in (None, "tap")]
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise LayoutError(f"{cell}: placed {' '.join(placed)}, not placed {' '.join(sorted(missing))}")
    block = Block(layout, cell, devices, fold, levels, guarded, mirrored_spans, narrow, spread, turned)
    block.place(columns, mirrored)
    block.route(ports, isolated, gap=gap, clear=clear)
    return block.cell


def dummy_sizes(template):
    """Width and length of the pull-down, pull-up and access devices, each pair alike."""
    sizes = {}
    for left, right in (("XN1", "XN2"), ("XP1", "XP2"), ("XA1", "XA2")):
        pair = [(nm(template[name]["w"]), nm(template[name]["l"])) for name in (left, right)]
        if pair[0] != pair[1] or template[left]["ng"] != "1":
            raise LayoutError(f"replica_col: {left} and {right} must be alike and of one finger")
        if pair[0][0] > PAD:
            raise LayoutError(f"replica_col: {left} is wider than the dummy cell's {PAD} nm diffusion")
        sizes[left[:2]] = pair[0]
    return sizes


def draw_dummy(layout, template):
    """One dummy cell in plain shapes on an array cell's footprint: four vertical diffusion strips,
    access and pull-down in line on each side and the long pull-ups in the middle, the bitline on
    Metal2 at the right and its VDD partner at the left."""
    sizes = dummy_sizes(template)
    (wn, ln), (wp, lp), (wa, la) = sizes["XN"], sizes["XP"], sizes["XA"]
    block = Block(layout, "replica_dummy", {})
    x_b, x_p2, x_p1, x_a = DUMMY_X

    # y along a strip: VSSA pad, pull-down, storage pad, access, bitline pad
    pull_down = PAD + PAD_GATE
    middle = pull_down + ln + PAD_GATE
    access = middle + PAD + PAD_GATE
    top_pad = access + la + PAD_GATE
    pull_up = PAD + PAD_GATE
    up_pad = pull_up + lp + PAD_GATE
    block.height = top_pad + PAD

    for x in (x_b, x_a):
        for y in (0, middle, top_pad):
            block.box(ACTIV, x - PAD // 2, y, x + PAD // 2, y + PAD)
            block.contact(x, y + PAD // 2)
        block.box(ACTIV, x - wn // 2, PAD, x + wn - wn // 2, middle)
        block.box(ACTIV, x - wa // 2, middle + PAD, x + wa - wa // 2, top_pad)
        block.box(GATPOLY, x - ENDCAP - wa // 2, access, x + ENDCAP + wa - wa // 2, access + la)
    for x in (x_p2, x_p1):
        for y in (0, up_pad):
            block.box(ACTIV, x - PAD // 2, y, x + PAD // 2, y + PAD)
            block.contact(x, y + PAD // 2)
        block.box(ACTIV, x - wp // 2, PAD, x + wp - wp // 2, up_pad)
        block.box(GATPOLY, x - ENDCAP - wp // 2, pull_up, x + ENDCAP + wp - wp // 2, pull_up + lp)

    # Each pull-down gate runs on as an arm to its side's pull-up, as in a cross-coupled cell.
    block.box(GATPOLY, x_b - ENDCAP - wn // 2, pull_down, x_p2, pull_down + ln)
    block.box(GATPOLY, x_p1, pull_down, x_a + ENDCAP + wn - wn // 2, pull_down + ln)

    # gate contacts on flags beside the channels: Q on XP2, VDD on XP1, the wordline on both accesses
    wordline_y = access + la - 240
    flags = {"Q": (x_p2 - wp // 2 - FLAG, pull_up + lp // 2 - 200),
             "VDD": (x_p1 + wp - wp // 2 + FLAG, pull_up + 3 * lp // 4),
             "WL_B": (x_b + wa - wa // 2 + FLAG, wordline_y),
             "WL_A": (x_a - wa // 2 - FLAG, wordline_y)}
    owners = {"Q": x_p2, "VDD": x_p1, "WL_B": x_b, "WL_A": x_a}
    for name, (x, y) in flags.items():
        block.box(GATPOLY, min(x, owners[name]) - PAD // 2, y - PAD // 2, max(x, owners[name]) + PAD // 2,
                  y + PAD // 2)
        block.contact(x, y)

    # Metal1: storage nodes, VSSA pads, supplies and the wordline
    store = middle + PAD // 2
    half = 80
    block.box(METAL1, x_b - half, store - half, x_p2 + half, store + half)
    block.box(METAL1, x_p2 - half, PAD // 2 - half, x_p2 + half, store + half)
    block.box(METAL1, x_p1 - half, store - half, x_a + half, store + half)
    qx, qy = flags["Q"]
    block.box(METAL1, x_p1 - half, PAD // 2 - half, x_p1 + half, qy + half)
    block.box(METAL1, qx - half - 50, qy - half, x_p1 + half, qy + half)
    for x, via in ((x_b, x_b + VSSA_VIA), (x_a, x_a - VSSA_VIA)):
        block.box(METAL1, min(x, via) - half, PAD // 2 - half, max(x, via) + half, PAD // 2 + half)
        block.square(METAL1, via, PAD // 2, VIA_PAD)
        block.square(VIA1, via, PAD // 2, VIA_SIZE)
        block.box(METAL2, via - 150, PAD // 2 - 245, via + 150, PAD // 2 + 245)
        block.square(VIA2, via, PAD // 2, VIA_SIZE)
    vx, vy = flags["VDD"]
    block.square(METAL1, vx, vy, LANDING)
    block.square(VIA1, vx, vy, VIA_SIZE)
    block.box(METAL2, x_b - 100, vy - 100, vx + 145, vy + 100)
    block.square(METAL2, vx, vy, VIA_PAD)
    up = up_pad + PAD // 2
    bit = top_pad + PAD // 2
    block.box(METAL1, x_b - half, up - half, x_p1 + half, bit + half)
    block.square(METAL1, x_b, bit, LANDING)
    block.square(VIA1, x_b, bit, VIA_SIZE)
    block.square(METAL1, x_a, bit, LANDING)
    block.square(VIA1, x_a, bit, VIA_SIZE)
    block.box(METAL1, flags["WL_B"][0] - half, wordline_y - half, SPINE_X["RWL"] + 145, wordline_y + half)

    block.wordline_y = wordline_y
    block.vssa_y = PAD // 2
    return block


def draw_tap_row(layout):
    """Substrate tie under the bitline side and a well tie in the pull-ups' well, between groups of
    dummy cells, so that no device is more than four cells from a tie."""
    block = Block(layout, "replica_tap", {})
    x_b, x_p2, x_p1, x_a = DUMMY_X
    well = (x_p2 + x_p1) // 2
    for x in (x_a, well):
        block.box(ACTIV, x - PAD // 2, 0, x + PAD // 2, TAP_MINIMUM)
        block.contact(x, TAP_MINIMUM // 2)
    block.box(PSD, x_a - 220, -30, x_a + 320, TAP_MINIMUM + 30)
    y = TAP_MINIMUM // 2
    block.box(METAL1, x_a - 80, y - 80, SPINE_X["VSS"] + 145, y + 80)
    block.square(METAL1, SPINE_X["VSS"], y, VIA_PAD)
    block.square(VIA1, SPINE_X["VSS"], y, VIA_SIZE)
    block.box(METAL1, x_b - 145, y - 80, well + 80, y + 80)
    block.square(METAL1, x_b, y, LANDING)
    block.square(VIA1, x_b, y, VIA_SIZE)
    block.height = TAP_MINIMUM
    return block


def draw_replica(layout, cells, periphery_columns):
    ports, devices = read_schematic("replica_col")

    # The dummy cell is drawn once from cell 0, and every cell must be its copy.
    template, wordlines = {}, []
    for index in range(cells):
        names = [name for name in devices if name.endswith(f"_{index}")]
        wordline = devices[f"XA1_{index}"]["g"]
        wordlines.append(wordline)
        rename = {f"Q{index}": "Q", f"QB{index}": "QB", wordline: "WL"}
        for name in names:
            device = dict(devices.pop(name))
            for pin in "dgs":
                device[pin] = rename.get(device[pin], device[pin])
            base = name.rsplit("_", 1)[0]
            if template.setdefault(base, device) != device:
                raise LayoutError(f"replica_col: {name} differs from cell 0")
    if set(template) != {"XN1", "XN2", "XP1", "XP2", "XA1", "XA2"}:
        raise LayoutError(f"replica_col: the dummy cell holds {' '.join(sorted(template))}, not a 6T cell")
    dummy = draw_dummy(layout, template)
    tap = draw_tap_row(layout)

    # The periphery sits below and left of the column, and its spine nets run right to Metal3
    # drops under the column's lines, clear of its own links.
    periphery = Block(layout, "replica_periphery", devices)
    periphery.place(periphery_columns, ())
    drops = {"VDD": DUMMY_X[0], "RBL": DUMMY_X[3], "VSS": SPINE_X["VSS"]}
    offset = SPINE_X["VSSA"] - 3 * LINK_PITCH - periphery.width
    # RSN is kept off PCH_N's neighbouring tracks, because their coupling lifts RBL above VDD through
    # the read gate and isolation device by over 20 mV when the precharge ends
    periphery.route((), isolated=("RSN",), gap=1, spines={net: [x - offset] for net, x in drops.items()})
    top = Block(layout, "replica_col", {})
    top.cell.insert(pya.CellInstArray(periphery.cell.cell_index(), pya.Trans(offset, 0)))

    # tap rows below the first cell, after every eighth cell and above the last
    y = periphery.cell.bbox().top + 2 * CHANNEL_START
    bottom = y
    wordline_vias, vssa = [], []
    for index, wordline in enumerate(wordlines):
        if index % 8 == 0:
            top.cell.insert(pya.CellInstArray(tap.cell.cell_index(), pya.Trans(0, y + TAP_SPACE)))
            y += 2 * TAP_SPACE + tap.height
        elif index:
            y += CELL_SPACE
        top.cell.insert(pya.CellInstArray(dummy.cell.cell_index(), pya.Trans(0, y)))
        if wordline not in ("RWL", "VSS"):
            raise LayoutError(f"replica_col: cell {index} has its wordline on {wordline}")
        wordline_vias.append((SPINE_X[wordline], y + dummy.wordline_y, wordline))
        vssa.append(y + dummy.vssa_y)
        y += dummy.height
    top.cell.insert(pya.CellInstArray(tap.cell.cell_index(), pya.Trans(0, y + TAP_SPACE)))
    y += 2 * TAP_SPACE + tap.height

    # well and implant over the pull-up strips of the whole column
    x_b, x_p2, x_p1, x_a = DUMMY_X
    top.box(NWELL, x_p2 - PAD // 2 - 310, bottom - 400, x_p1 + PAD // 2 + 310, y + 400)
    for index, vssa_y in enumerate(vssa):
        cell_y = vssa_y - dummy.vssa_y
        top.box(PSD, x_p2 - 375, cell_y - 180, x_p1 + 375, cell_y + dummy.height + 110)

    # Metal2 bitline and supply lines through the column, and the spines beside it
    for x, net in ((x_a, "RBL"), (x_b, "VDD")):
        top.box(METAL2, x - 100, bottom - 400, x + 100, y)
    for x, y_word, net in wordline_vias:
        top.square(VIA1, x, y_word, VIA_SIZE)
        top.square(METAL1, x, y_word, VIA_PAD)
    rwl = [y_word for _, y_word, net in wordline_vias if net == "RWL"]
    top.box(METAL2, SPINE_X["RWL"] - 100, min(rwl) - 145, SPINE_X["RWL"] + 100, max(rwl) + 145)
    top.box(METAL2, SPINE_X["VSS"] - 100, bottom - 400, SPINE_X["VSS"] + 100, y)
    top.box(METAL2, SPINE_X["VSSA"] - 100, bottom - 400, SPINE_X["VSSA"] + 100, max(vssa) + 145)
    for vssa_y in vssa:
        top.box(METAL3, SPINE_X["VSSA"] - 145, vssa_y - 120, x_a - VSSA_VIA + 150, vssa_y + 120)
        top.square(VIA2, SPINE_X["VSSA"], vssa_y, VIA_SIZE)

    # Metal3 drops from the column's lines to the periphery's tracks
    drop_top = bottom - 250
    for net, x in drops.items():
        track = periphery.spine_y[net]
        top.square(VIA2, x, track, VIA_SIZE)
        top.square(VIA2, x, drop_top, VIA_SIZE)
        top.box(METAL3, x - 120, track - 145, x + 120, drop_top + 145)
        top.box(METAL3_PIN, x - 120, track - 145, x + 120, track + 145)
        top.cell.shapes(layout.layer(*METAL3_TEXT)).insert(pya.Text(net, pya.Trans(x, track)))
    # PCH_N reaches only the periphery, so its pin is on its own track there
    low, y_pin = periphery.tracks["PCH_N"]
    top.box(METAL2_PIN, offset + low, y_pin - TRACK_WIDTH // 2, offset + low + 290, y_pin + TRACK_WIDTH // 2)
    top.cell.shapes(layout.layer(*METAL2_TEXT)).insert(pya.Text("PCH_N", pya.Trans(offset + low + 145, y_pin)))
    for net, y_pin in (("RWL", min(rwl)), ("VSSA", bottom - 255)):
        x = SPINE_X[net]
        top.box(METAL2_PIN, x - 100, y_pin - 145, x + 100, y_pin + 145)
        top.cell.shapes(layout.layer(*METAL2_TEXT)).insert(pya.Text(net, pya.Trans(x, y_pin)))
    if set(ports) != set(drops) | {"RWL", "VSSA", "PCH_N"}:
        raise LayoutError(f"replica_col: ports {' '.join(ports)} are not the column's lines")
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
    # device that loads S has its twin on SB at the same distance from the centre. Each latch node
    # keeps its own tracks, as long as its twin's, and logic tracks clear of them may share their rows.
    # Spread tracks and the isolated order turned in two channels leave S and SB loaded alike.
    cells["sense_amp"] = draw(layout, "sense_amp", [
        ("tap", "tap"), ("XPX4", None), ("XPX1", "XNX1"), ("XPP1", None), ("XPI1", "XNTA"),
        ("XP1A", "XN1A"), ("XP2A", "XN2A"), ("XPP3", None), ("XP2B", "XN2B"), ("XP1B", "XN1B"),
        ("XPI2", "XNTB"), ("XPP2", None), ("XPX2", "XNX2"), ("XPX5", None), ("XPP4", None),
        ("tap", "tap"), ("XPE1", "XNE1"), ("XPG3", "XNG3"), ("XPG1", "XNG1"), ("XPG2", "XNG2"),
        ("XPE2", "XNE2"), ("XPX3", "XNX3"), ("XPW2", "XNW3"), ("XPW3", "XNW2"), ("XPW1", None),
        (None, "XNW1"), ("XPK1", "XNK1"), ("XPK2", "XNK2"), (None, "XNK3"), ("XPQ", "XNQ"), ("tap", "tap")],
        isolated=("S", "SB"), gap=1, clear=1000, fold={"p": 1500}, levels=("above",), guarded=("below",),
        mirrored_spans=True, narrow=True, spread={"middle": 2, "below": 1, "above": 1}, turned=("middle", "above"),
        mirrored=("XP2B", "XN2B", "XP1B", "XN1B", "XPI2", "XNTB", "XPP2", "XPX2", "XNX2", "XPX5"))

    # The mirror nodes D1 and OUT carry only the tail current, so their devices sit side by side,
    # the input pair beside its loads with the gates moved apart. The arming gates sit inside the
    # stop latch and the STOPB loads follow it, since ARM, ARMN and STOPB switch in every read.
    cells["rep_cmp"] = draw(layout, "rep_cmp", [
        ("tap", "tap"), ("XPU5", None), ("XPU1", "XT1"), ("XP1", "XN1", 500), ("XP2", "XN2", 500),
        ("XPU2", None), ("XPU4", "XT2"), ("XPU3", None), ("XPC", "XNC"),
        ("XPS1", "XNS1"), ("XPS2", "XNS2"), (None, "XNK1"), ("XPM3", "XNM3"), ("XPM2", "XNM2"),
        ("XPM1", "XNM1"), (None, "XNK2"), ("XPS4", "XNS4"), ("XPS3", "XNS3"), ("tap", "tap"),
        ("XPF", "XNF"), ("XPA", "XNA"), ("XPD1", "XND1"), ("XPD2", "XND2"), ("XPT", "XNT"), ("tap", "tap")],
        narrow=True, spread={"below": 1, "above": 1})

    # Dummy cells stacked as a column, with the bitline precharge and the column's loads below.
    # RBL's devices in the periphery are the ones nearest the column.
    cells["replica_col"] = draw_replica(layout, 16, [
        ("tap", "tap"), ("XSRW", None), ("XSRP", "XSRN"), ("XSXP", "XSXN"), ("XSPE", None), ("XSPP", None),
        ("XSPT", None), ("tap", "tap"), ("XSP2", "XSN2"), ("XSP1", "XSN1"), ("XSI", "XST"), ("XDE", None),
        ("XDC", None), ("XRG3", None), ("XRG2", None), ("XRG1", None), ("XRG", "XWB"), ("XPE", "XWA"),
        ("XPC", None), ("tap", "tap")])

    for cell in cells.values():
        write(layout, cell)


main()
