import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/vco.spice"
PORTS = "vdd vss en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7".split()

# coarse array, units of w 2 l 8
UNIT_DIODE = 16
FIXED = 38
COARSE = (1, 2, 4, 8, 16)
UNIT_W = 2
UNIT_L = 8

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5), "met3_pin": (70, 16),
}

GRID = 0.005
SD = 0.29
STUB = 0.26
TRACK = 0.3
TRACK_PITCH = 0.6
COLUMN = 0.4
COLUMN_PITCH = 0.8
DEVICE_GAP = 1.0
TAP = 0.41
SUPPLIES = ("vdd", "vss")
MAX_FINGER = 4.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# schematic

def parse_schematic():
    subckts, current = {}, None
    for raw in SCHEMATIC.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            params = dict(word.split("=") for word in words[2:] if "=" in word)
            current = {"ports": [word for word in words[2:] if "=" not in word], "params": params, "lines": []}
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subckts


def evaluate(text, scope):
    return float(eval(text.strip("{}"), {}, {key: float(value) for key, value in scope.items()}))


def flatten(subckts, name, prefix, nets, scope, devices):
    body = subckts[name]
    for words in body["lines"]:
        params = dict(word.split("=") for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        pins = [nets.get(pin, prefix + pin) for pin in pins]
        if model in subckts:
            inner = dict(subckts[model]["params"])
            inner.update({key: evaluate(value, scope) for key, value in params.items()})
            flatten(subckts, model, prefix + words[0] + ".", dict(zip(subckts[model]["ports"], pins)), inner, devices)
            continue
        values = {key: evaluate(value, scope) for key, value in params.items() if key in ("w", "l", "m")}
        kind = model.replace("sky130_fd_pr__", "")
        devices[prefix + words[0]] = {"kind": kind, "pins": pins, "w": values.get("w"),
                                      "l": values.get("l"), "m": int(values.get("m", 1))}


def schematic_devices():
    subckts = parse_schematic()
    devices = {}
    flatten(subckts, "vco", "", {port: port for port in subckts["vco"]["ports"]}, {}, devices)
    return devices


# devices

def mos(canvas, x, y, device, mirror=False, flip=False):
    """Draws a MOSFET in the box above (x, y), gate bar on top unless flipped; returns (terminals, right edge, top)."""
    drain, gate, source, _ = device["pins"]
    length = device["l"]
    fingers = device.get("nf") or max(1, math.ceil(device["w"] / MAX_FINGER)) * device["m"]
    width = snap(device["w"] * device["m"] / fingers)
    assert abs(width * fingers - device["w"] * device["m"]) < 1e-6, device
    side_head = length < 0.6
    head = 0.785 if side_head else 0.0
    diff_length = fingers * length + (fingers + 1) * SD
    shapes, terminals = [], []

    def add(layer, x0, y0, x1, y1):
        shapes.append((layer, x0, y0, x1, y1))

    add("diff", 0, 0, diff_length, width)
    bar = width + 0.2
    gates = [SD + index * (length + SD) for index in range(fingers)]
    for left in gates:
        add("poly", left, -0.13, left + length, bar + 0.37)
    add("poly", -head if side_head else gates[0], bar, gates[-1] + length, bar + 0.37)
    contacts = [-0.6] if side_head else [left + length / 2 for left in gates]
    for cx in contacts:
        cy = bar + 0.185
        add("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        add("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        add("li", cx - 0.085, cy - 0.175, cx + 0.085, cy + 0.175)
        add("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        terminals.append((cx, cy - 0.145, gate))

    # source and drain columns
    rows = max(1, int((width - 0.12 + 0.17) // 0.34))
    first = width / 2 - (rows * 0.34 - 0.17) / 2
    for index in range(fingers + 1):
        cx = index * (length + SD) + SD / 2
        for row in range(rows):
            add("licon", cx - 0.085, first + row * 0.34, cx + 0.085, first + row * 0.34 + 0.17)
        low, high = first - 0.08, first + rows * 0.34 - 0.17 + 0.08
        if high - low < 0.35:
            low, high = width / 2 - 0.175, width / 2 + 0.175
        add("li", cx - 0.085, low, cx + 0.085, high)
        cuts = max(1, int((high - low + 0.19) // 0.36))
        start = (low + high) / 2 - (cuts * 0.36 - 0.19) / 2
        for cut in range(cuts):
            add("mcon", cx - 0.085, start + cut * 0.36, cx + 0.085, start + cut * 0.36 + 0.17)
        terminals.append((cx, start - 0.06, source if index % 2 == 0 else drain))

    implant = "psdm" if device["kind"].startswith("pfet") else "nsdm"
    add(implant, -0.125, -0.125, diff_length + 0.125, width + 0.125)
    if device["kind"].endswith("lvt"):
        add("lvtn", -0.18, -0.18, diff_length + 0.18, width + 0.18)

    offset = x if mirror else x + head

    def place(px, py):
        px = diff_length - px if mirror else px
        py = bar + 0.37 - py if flip else py + 0.13
        return offset + px, y + py

    for layer, x0, y0, x1, y1 in shapes:
        canvas.rect(layer, *place(x0, y0), *place(x1, y1))
    placed = [("met1", *place(cx, cy), net, "down" if flip else "up") for cx, cy, net in terminals]
    return placed, x + diff_length + head, y + 0.13 + bar + 0.37


def resistor(canvas, x, y, device):
    length = device["l"]
    width = device["w"]
    total = 2.08 + length + 2.08
    canvas.rect("poly", x, y, x + total, y + width)
    canvas.rect("polyres", x + 2.08, y, x + 2.08 + length, y + width)
    canvas.rect("rpm", x - 0.2, y - 0.46, x + total + 0.2, y + width + 0.46)
    canvas.rect("psdm", x - 0.3, y - 0.5, x + total + 0.3, y + width + 0.5)
    canvas.rect("npc", x - 0.095, y - 0.095, x + total + 0.095, y + width + 0.095)
    terminals = []
    for start, net in ((x, device["pins"][0]), (x + total - 2.16, device["pins"][1])):
        cy = y + width / 2
        canvas.rect("licon", start + 0.08, cy - 0.095, start + 2.08, cy + 0.095)
        canvas.rect("li", start, y, start + 2.16, y + width)
        for cut in range(6):
            canvas.square("mcon", start + 0.175 + cut * 0.36, cy, 0.17)
        canvas.rect("met1", start + 0.05, cy - 0.145, start + 2.11, cy + 0.145)
        terminals.append(("met1", start + 1.08, cy - 0.145, net, "up"))
    return terminals, x + total, y + width + 0.46


def mim(canvas, x, y, device):
    top, bottom = device["pins"][:2]
    canvas.rect("met3", x, y, x + 5.4, y + 5.4)
    canvas.rect("capm", x + 0.2, y + 0.2, x + 5.2, y + 5.2)
    canvas.rect("met4", x + 0.395, y + 0.395, x + 5.005, y + 5.005)
    for row in range(11):
        for column in range(11):
            canvas.rect("via3", x + 0.6 + column * 0.4, y + 0.6 + row * 0.4, x + 0.8 + column * 0.4, y + 0.8 + row * 0.4)
    return [("met4", x + 2.7, y + 4.6, top, "up"), ("met3", x + 0.2, y + 5.0, bottom, "up")], x + 5.4 + 1.2, y + 5.4 + 1.5


# coarse array

def coarse_layout():
    groups = {"unit": UNIT_DIODE, "fixed": FIXED}
    groups.update({f"coarse{bit}": count for bit, count in enumerate(COARSE)})
    odd = [name for name, count in groups.items() if count % 2]
    assert len(odd) <= 1, "one group at most may hold an odd count"
    total = sum(groups.values())

    # odd sides, wider than tall where a square would leave a whole ring of dummies
    rows = math.isqrt(total)
    rows -= 1 - rows % 2
    columns = math.ceil(total / rows)
    columns += 1 - columns % 2
    centre = (rows // 2, columns // 2)
    grid = [["dummy"] * columns for _ in range(rows)]
    if odd:
        grid[centre[0]][centre[1]] = odd[0]
        groups[odd[0]] -= 1

    # pairs about the centre, spread over the rings
    half = sorted(((row, column) for row in range(rows) for column in range(columns) if (row, column) < centre),
                  key=lambda cell: (max(abs(cell[0] - centre[0]), abs(cell[1] - centre[1])),
                                    math.atan2(cell[0] - centre[0], cell[1] - centre[1])))
    order = sorted(((index + 0.5) / (count // 2), name) for name, count in groups.items() for index in range(count // 2))
    order = [name for _, name in order]
    inner = half[:len(order)]
    spread = sorted(range(len(inner)), key=lambda index: (index * 7) % len(inner))
    for (row, column), slot in zip(inner, spread):
        grid[row][column] = order[slot]
        grid[rows - 1 - row][columns - 1 - column] = order[slot]
    return [["dummy"] * (columns + 2)] + [["dummy"] + line + ["dummy"] for line in grid] + [["dummy"] * (columns + 2)]


# floorplan

def pack(names, limit):
    rows, row, width = [], [], 0.0
    for name, size in names:
        if row and width + size > limit:
            rows.append([(row, [])])
            row, width = [], 0.0
        row.append((name, False))
        width += size + DEVICE_GAP
    return rows + [[(row, [])]] if row else rows


def footprint(device):
    fingers = max(1, math.ceil(device["w"] / MAX_FINGER)) * device["m"]
    return fingers * device["l"] + (fingers + 1) * SD + (0.785 if device["l"] < 0.6 else 0)


# ring block

N_EDGE = 5.3
NBIAS_Y = 0.9
LANE_PITCH = 0.6
COLUMN_GAP = 0.8
ORDER = (0, 3, 1, 2)
OUTPUTS = {"a0": "xout_ph4", "a1": "xout_ph1", "a2": "xout_ph6", "a3": "xout_ph3",
           "b0": "xout_ph0", "b1": "xout_ph5", "b2": "xout_ph2", "b3": "xout_ph7"}


def ring_devices():
    names = {"xmhold_a", "xmhold_b", "xmenable_p", "xmenable_n"}
    for node in OUTPUTS:
        for subckt in (f"xring_{node}", f"xkeep_{node}", OUTPUTS[node]):
            names |= {f"{subckt}.{device}" for device in ("xsource", "xpull", "xpush", "xsink")}
        for subckt in (f"xload_{node}", OUTPUTS[node].replace("xout", "xoload")):
            names |= {f"{subckt}.xlow", f"{subckt}.xhigh"}
    return names


class RingRow:
    """One half of the ring in its own frame: p-tap at y 0, nfets, channel, pfets, n-tap on top."""

    def __init__(self, canvas, devices, half):
        self.canvas = canvas
        self.devices = devices
        self.half = half
        self.strips = []
        self.vias = []
        self.exits = []
        self.bars = set()
        self.spans = {}

    def touch(self, net, low, high):
        start, end = self.spans.get(net, (low, high))
        self.spans[net] = (min(start, low), max(end, high))

    def gate(self, name, pad=None, fingers=1):
        device = self.devices[name]
        return ("g", device["pins"][1], device["l"], snap(device["w"] * device["m"] / fingers), pad)

    def diffusion(self, x, polarity, lvt, items):
        """Lays out one diffusion of contacts and vertical gates from x; returns its placed pieces and right end."""
        placed, cursor = [], x
        for index, item in enumerate(items):
            if item[0] == "g":
                placed.append((item, cursor, cursor + item[2]))
                cursor += item[2]
                continue
            if index in (0, len(items) - 1):
                length = 0.29
            else:
                step = items[index - 1][3] != items[index + 1][3]
                length = (0.55 if step else 0.29) if item[1] else (0.4 if step else 0.3)
            placed.append((item, cursor, cursor + length))
            cursor += length
        for item, low, high in placed:
            if item[0] == "c" and item[1] and item[1] not in SUPPLIES and item[1] not in self.bars:
                self.touch(item[1], (low + high) / 2 - 0.2, (low + high) / 2 + 0.2)
            if item[0] == "g" and item[4] is not None:
                self.touch(item[1], min(low, item[4] - 0.2), max(high, item[4] + 0.2))
        self.strips.append((polarity, lvt, placed))
        return cursor

    def stage(self, x, node, level):
        """Draws the stage of node from x: starved stack and keeper on shared diffusion, node load, output stack and load."""
        ring, keep, load, out = f"xring_{node}", f"xkeep_{node}", f"xload_{node}", OUTPUTS[node]
        oload = out.replace("xout", "xoload")
        d = self.devices
        source, sink = d[f"{ring}.xsource"], d[f"{ring}.xsink"]
        self.bars |= {d[f"{out}.xpull"]["pins"][2], d[f"{out}.xpush"]["pins"][2]}
        self.diffusion(x, "p", True, [
            ("c", "vdd"), self.gate(f"{ring}.xsource"), ("c", None), self.gate(f"{ring}.xpull", x + 1.085),
            ("c", node), self.gate(f"{keep}.xpull", x + 2.285), ("c", None), self.gate(f"{keep}.xsource"), ("c", "vdd")])

        # the nfet stack starts 0.2 um in, so that its drain contact lines up with the pfets' for the given lengths
        self.diffusion(x + 0.2, "n", False, [
            ("c", "vss"), self.gate(f"{ring}.xsink"), ("c", None), self.gate(f"{ring}.xpush", x + 1.085),
            ("c", node), self.gate(f"{keep}.xpush", x + 2.285), ("c", None), self.gate(f"{keep}.xsink"), ("c", "vss")])
        assert abs(source["l"] + d[f"{ring}.xpull"]["l"] - sink["l"] - d[f"{ring}.xpush"]["l"] - 0.2) < 1e-6, node

        x += 3.27 + COLUMN_GAP
        middle = x + 0.29 + d[f"{load}.xhigh"]["l"] / 2
        self.diffusion(x, "p", False, [("c", "vdd"), self.gate(f"{load}.xhigh", middle), ("c", "vdd")])
        end = self.diffusion(x, "n", False, [("c", "vss"), self.gate(f"{load}.xlow", middle), ("c", "vss")])

        # the output source and sink are split into fingers of the pull and push height
        x = end + COLUMN_GAP
        phase = d[f"{out}.xpull"]["pins"][0]
        top, bottom = d[f"{out}.xpull"]["pins"][2], d[f"{out}.xpush"]["pins"][2]
        source_fingers = [self.gate(f"{out}.xsource", fingers=4)] * 4
        sink_fingers = [self.gate(f"{out}.xsink", fingers=2)] * 2
        pitem = [("c", phase), self.gate(f"{out}.xpull", x + 0.745)]
        for finger, gate in enumerate(source_fingers):
            pitem += [("c", top if finger % 2 == 0 else "vdd"), gate]
        pitem.append(("c", top))
        nitem = [("c", phase), self.gate(f"{out}.xpush", x + 0.745)]
        for finger, gate in enumerate(sink_fingers):
            nitem += [("c", bottom if finger % 2 == 0 else "vss"), gate]
        nitem.append(("c", bottom))
        end = self.diffusion(x, "p", True, pitem)
        self.diffusion(x, "n", False, nitem)

        x = end + COLUMN_GAP
        middle = x + 0.29 + d[f"{oload}.xhigh"]["l"] / 2
        self.diffusion(x, "p", False, [("c", "vdd"), self.gate(f"{oload}.xhigh", middle), ("c", "vdd")])
        end = self.diffusion(x, "n", False, [("c", "vss"), self.gate(f"{oload}.xlow", middle), ("c", "vss")])
        self.exits.append((phase, middle + 0.6, level))
        self.touch(phase, middle, middle + 0.8)
        return end + COLUMN_GAP

    def hold(self, x):
        """Draws the enable devices at the left end, en leaving on the lowest track."""
        if self.half == "a":
            self.diffusion(x, "p", False, [("c", "vdd"), self.gate("xmhold_a", x - 0.235), ("c", "a0")])
        else:
            self.diffusion(x, "p", False, [("c", "vdd"), self.gate("xmenable_p", x - 0.235), ("c", "enable_n")])
            self.diffusion(x, "n", False, [("c", "vss"), self.gate("xmenable_n", x - 0.235), ("c", "enable_n")])
            self.diffusion(x + 1.4, "n", False, [("c", "vss"), self.gate("xmhold_b", x + 1.165), ("c", "b0")])
        self.exits.append(("en", x - 0.635, 1.6))
        self.touch("en", x - 0.835, x - 0.435)

    def assign(self):
        ends, self.lanes = [], {}
        for net, (low, high) in sorted(self.spans.items(), key=lambda item: item[1][0]):
            for lane, last in enumerate(ends):
                if last + 0.3 < low:
                    ends[lane] = high
                    break
            else:
                lane = len(ends)
                ends.append(high)
            self.lanes[net] = lane
        return len(ends)

    def lane(self, net):
        return N_EDGE + LANE_PITCH * (self.lanes[net] + 1)

    def frame(self, base, axis, p_edge):
        self.base, self.axis, self.p_edge = base, axis, p_edge
        self.p_bias = p_edge + 4.4
        self.n_tap = self.p_bias + 0.49

    def y(self, value):
        return self.base + (2 * self.axis - value if self.half == "b" else value)

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met2", x, y, 0.32)

    def poly_contact(self, x, y):
        self.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("mcon", x, y, 0.17)

    def draw(self, start, right):
        bar_width = {}
        for polarity, lvt, placed in self.strips:
            for index, (item, low, high) in enumerate(placed):
                if item[0] == "c" and item[1] in self.bars:
                    bar_width[item[1]] = min(bar_width.get(item[1], 9.0), self.contact_width(placed, index))
        bar_span = {}
        for polarity, lvt, placed in self.strips:
            if polarity == "n":
                at, bias, tap = (lambda u: N_EDGE - u), NBIAS_Y, 0.2
            else:
                at, bias, tap = (lambda u, edge=self.p_edge: edge + u), self.p_bias, self.n_tap + 0.2
            assert max(item[3] for item, _, _ in placed if item[0] == "g") <= 4.0
            for index, (item, low, high) in enumerate(placed):
                if item[0] == "g":
                    _, net, _, width, pad = item
                    left, right_end = low - self.reach(placed, index, -1), high + self.reach(placed, index, 1)
                    self.rect("diff", left, at(0), right_end, at(width))
                    self.rect("psdm" if polarity == "p" else "nsdm", left - 0.125, at(-0.125), right_end + 0.125, at(width + 0.125))
                    if lvt:
                        self.rect("lvtn", left - 0.18, at(-0.18), right_end + 0.18, at(width + 0.18))
                    self.rect("poly", low, at(-0.13), high, at(width + 0.13))
                    if net in ("pbias", "nbias"):
                        middle = (low + high) / 2
                        self.rect("poly", low, at(width), high, bias)
                        self.poly_contact(middle, bias)
                    else:
                        lane = self.lane(net)
                        self.rect("poly", low, at(0), high, lane)
                        self.rect("poly", min(low, pad - 0.165), lane - 0.165, max(high, pad + 0.165), lane + 0.165)
                        self.poly_contact(pad, lane)
                    continue
                net = item[1]
                if not net:
                    continue
                middle = (low + high) / 2
                width = self.contact_width(placed, index)
                rows = max(1, int((width - 0.12 + 0.17) // 0.34))
                first = width / 2 - (rows * 0.34 - 0.17) / 2
                for row in range(rows):
                    self.rect("licon", middle - 0.085, at(first + row * 0.34), middle + 0.085, at(first + row * 0.34 + 0.17))
                low_li, high_li = first - 0.08, first + rows * 0.34 - 0.17 + 0.08
                if high_li - low_li < 0.35:
                    low_li, high_li = width / 2 - 0.175, width / 2 + 0.175
                self.rect("li", middle - 0.085, at(low_li), middle + 0.085, at(high_li))
                if net in SUPPLIES:
                    self.rect("li", middle - 0.085, at(high_li), middle + 0.085, tap)
                elif net in bar_width:
                    level = at(bar_width[net] / 2)
                    self.square("mcon", middle, level, 0.17)
                    low_x, high_x, _ = bar_span.get(net, (middle, middle, level))
                    bar_span[net] = (min(low_x, middle), max(high_x, middle), level)
                else:
                    lane = self.lane(net)
                    self.rect("li", middle - 0.085, at(low_li), middle + 0.085, lane + (0.165 if polarity == "n" else -0.165))
                    self.square("mcon", middle, lane, 0.17)
        for low_x, high_x, level in bar_span.values():
            self.rect("met1", low_x - 0.145, level - 0.145, high_x + 0.145, level + 0.145)
        for net, (low, high) in self.spans.items():
            lane = self.lane(net)
            self.rect("met1", low, lane - 0.145, high, lane + 0.145)
        for net, x in self.vias:
            self.via(x, self.lane(net))
        for bias in (NBIAS_Y, self.p_bias):
            self.rect("met1", start, bias - 0.145, right, bias + 0.145)

    def contact_width(self, placed, index):
        widths = [placed[index + side][0][3] for side in (-1, 1) if 0 <= index + side < len(placed)]
        return min(widths)

    def reach(self, placed, index, side):
        _, low, high = placed[index + side]
        beyond = index + 2 * side
        if not 0 <= beyond < len(placed) or placed[beyond][0][3] >= placed[index][0][3]:
            return high - low
        return min(0.27, high - low)


class Builder:
    def __init__(self):
        self.canvas = Canvas("vco")
        self.devices = schematic_devices()
        self.tracks = []
        self.supplies = []
        self.right = 0.0

    def place_row(self, canvas, row, x, y, upper_y):
        """Places a row's clusters, each (lower items, flipped upper items); returns both terminal lists and the tops."""
        lower, upper, top, upper_top = [], [], y, upper_y
        for low_items, high_items in row:
            ends = [x]
            for items, flip in ((low_items, False), (high_items, True)):
                cursor = x
                for item, mirror in items:
                    device = self.devices[item] if isinstance(item, str) else item
                    if device["kind"].startswith("res_"):
                        placed, cursor, high = resistor(canvas, cursor, y + 1.0, device)
                    elif device["kind"].startswith("cap_mim"):
                        placed, cursor, high = mim(canvas, cursor, y, device)
                    else:
                        placed, cursor, high = mos(canvas, cursor, upper_y if flip else y, device, mirror, flip)
                    (upper if flip else lower).extend(placed)
                    if flip:
                        upper_top = max(upper_top, high)
                    else:
                        top = max(top, high)
                    cursor += DEVICE_GAP
                ends.append(cursor)
            x = max(ends)
        return lower, upper, top, upper_top, x - DEVICE_GAP

    def lanes(self, terminals):
        """Left-edge track assignment: {net: lane}, the lane count and each net's span."""
        spans = {}
        for _, x, _, net, _ in terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in self.columns:
                low, high = spans[net]
                spans[net] = (min(low, self.columns[net]), max(high, self.columns[net]))
        ends, assigned = [], {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            end = math.inf if net in self.spine_nets else high + 0.2
            for lane, last in enumerate(ends):
                if last + 1.0 < low - 0.2:
                    ends[lane] = end
                    break
            else:
                lane = len(ends)
                ends.append(end)
            assigned[net] = lane
        return assigned, len(ends), spans

    def stub(self, layer, x, y, track, direction):
        c = self.canvas
        if direction == "down":
            c.rect("met1", x - STUB / 2, track - 0.16, x + STUB / 2, y)
            c.square("via", x, track, 0.15)
        elif layer == "met1":
            c.rect("met1", x - STUB / 2, y, x + STUB / 2, track + 0.16)
            c.square("via", x, track, 0.15)
        elif layer == "met3":
            c.rect("met3", x - 0.2, y, x + 0.2, track + 0.2)
            c.square("via2", x, track, 0.2)
        else:
            c.rect("met4", x - 0.2, y, x + 0.2, track + 0.45)
            c.rect("met3", x - 0.25, track - 0.2, x + 0.25, track + 0.45)
            c.square("via3", x, track + 0.25, 0.2)
            c.square("via2", x, track, 0.2)

    def strip(self, x0, x1, y, polarity, supply):
        implant = "psdm" if polarity == "p" else "nsdm"
        self.canvas.rect("tap", x0, y, x1, y + TAP)
        self.canvas.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
        self.canvas.rect("li", x0 + 0.12, y + 0.12, x1 - 0.12, y + TAP - 0.12)
        for step in range(int((x1 - x0 - 0.8) // 0.51)):
            self.canvas.square("licon", x0 + 0.6 + step * 0.51, y + TAP / 2, 0.17)
        self.supplies.append((supply, x0, y + TAP / 2, x1))

    def row(self, row, y):
        """Draws a row and its channel from y; returns the top of the flipped part, or of the channel."""
        lower, upper, top, _, _ = self.measured[id(row)]
        low_lanes, low_count, low_spans = self.lanes(lower)
        high_lanes, high_count, high_spans = self.lanes(upper)
        base = y + top + 0.6
        upper_base = base + low_count * TRACK_PITCH + (0.6 if high_count else 0)
        upper_y = upper_base + high_count * TRACK_PITCH
        lower, upper, _, upper_top, _ = self.place_row(self.canvas, row, TAP + 1.2, y, upper_y)
        high_lanes = {net: high_count - 1 - lane for net, lane in high_lanes.items()}
        for terminals, assigned, spans, start in ((lower, low_lanes, low_spans, base), (upper, high_lanes, high_spans, upper_base)):
            for net, lane in assigned.items():
                low, high = spans[net]
                self.tracks.append((net, low - 0.2, high + 0.2, start + lane * TRACK_PITCH))
            for layer, x, ty, net, direction in terminals:
                self.stub(layer, x, ty, start + assigned[net] * TRACK_PITCH, direction)
        return (upper_top if upper else upper_y), upper_y, y + top

    def block(self, block, y):
        kind, rows = block
        if kind == "ring":
            return self.ring(y)
        right = max(self.measured[id(row)][4] for row in rows) + 1.2
        cursor = y
        strips = []
        for row in rows:
            if kind == "bare":
                cursor = self.row(row, cursor)[0] + 0.6
                continue
            strips.append((cursor, "n" if kind == "p" else "p"))
            cursor = self.row(row, cursor + TAP + 0.8)[0] + 0.2
        if kind in ("n", "p"):
            strips.append((cursor, strips[0][1]))
            cursor += TAP
            implant = "psdm" if kind == "n" else "nsdm"
            for side in (0.0, right):
                self.canvas.rect("tap", side, y, side + TAP, cursor)
                self.canvas.rect("li", side + 0.12, y + 0.12, side + TAP - 0.12, cursor - 0.12)
                self.canvas.rect(implant, side - 0.125, y - 0.125, side + TAP + 0.125, cursor + 0.125)
            if kind == "p":
                self.canvas.rect("nwell", -0.3, y - 0.3, right + TAP + 0.3, cursor + 0.3)
        for strip_y, polarity in strips:
            self.strip(0.0, right + TAP, strip_y, polarity, "vss" if polarity == "p" else "vdd")
        self.right = max(self.right, right + TAP)
        return cursor

    def ring(self, y):
        """Draws both halves of the ring, b mirrored over a about the shared n-tap; returns the top."""
        rows = [RingRow(self.canvas, self.devices, half) for half in "ab"]
        start = TAP + 1.2
        for row in rows:
            row.hold(start + 0.8)
        x = start + 3.7
        origins = {}
        for position, index in enumerate(ORDER):
            origins[index] = x
            for row in rows:
                end = row.stage(x, f"{row.half}{index}", 2.2 + LANE_PITCH * position)
            x = end
        right = x + 0.4

        # keeper inputs straight across the n-tap, then the twist
        links = []
        for index, x in origins.items():
            links += [(f"a{index}", x + 2.285), (f"b{index}", x + 2.785)]
        links += [("a3", origins[3] + 0.35), ("b3", origins[3] + 3.67)]
        for net, x in links:
            for row in rows:
                row.touch(net, x - 0.2, x + 0.2)
                row.vias.append((net, x))

        count = max(row.assign() for row in rows)
        p_edge = N_EDGE + LANE_PITCH * (count + 1)
        for row in rows:
            row.frame(y, p_edge + 4.4 + 0.49 + TAP / 2, p_edge)
        a_row, b_row = rows
        for row in rows:
            row.draw(start, right)
        for net, x in links:
            self.canvas.rect("met2", x - 0.15, a_row.y(a_row.lane(net)) - 0.16, x + 0.15, b_row.y(b_row.lane(net)) + 0.16)

        # phases and en drop to their own met2 tracks, then run to the spine
        for row in rows:
            for net, x, level in row.exits:
                row.via(x, row.lane(net))
                row.rect("met2", x - 0.15, row.lane(net) + 0.16, x + 0.15, level - 0.15)
                self.tracks.append((net, x - 0.15, right, row.y(level)))
            for net, level in (("nbias", NBIAS_Y), ("pbias", row.p_bias)):
                row.via(right - 0.3, level)
                self.tracks.append((net, right - 0.45, right, row.y(level)))

        top = y + 2 * a_row.axis
        self.canvas.rect("nwell", -0.3, a_row.y(p_edge - 0.4), right + TAP + 0.3, b_row.y(p_edge - 0.4))
        self.strip(0.0, right + TAP, y, "p", "vss")
        self.strip(0.0, right + TAP, y + a_row.n_tap, "n", "vdd")
        self.strip(0.0, right + TAP, top - TAP, "p", "vss")
        self.right = max(self.right, right + TAP)
        return top

    def spine(self):
        columns = {}
        left = self.right + 2.0
        for index, net in enumerate(sorted(self.spine_nets, key=lambda net: (net not in ("vss", "vdd"), net))):
            columns[net] = left + index * COLUMN_PITCH
        reach = {}
        for net, low, high, y in self.tracks:
            column = columns.get(net, self.columns.get(net))
            if column is not None:
                if net in columns:
                    high = column + 0.3
                self.canvas.square("via2", column, y, 0.2)
                reach.setdefault(net, []).append(y)
            self.canvas.rect("met2", low, y - TRACK / 2, high, y + TRACK / 2)

        # taps to their supply
        for net, x0, y, x1 in self.supplies:
            column = columns[net]
            self.canvas.rect("met1", x0 + 0.5, y - 0.145, column - 0.35, y + 0.145)
            for step in range(int((x1 - x0 - 1.2) // 0.36)):
                self.canvas.square("mcon", x0 + 0.7 + step * 0.36, y, 0.17)
            self.canvas.square("via", column - 0.55, y, 0.15)
            self.canvas.rect("met2", column - 0.75, y - 0.15, column + 0.25, y + 0.15)
            self.canvas.square("via2", column, y, 0.2)
            reach.setdefault(net, []).append(y)
        for net, ys in reach.items():
            column = columns.get(net, self.columns.get(net))
            low, high = min(ys) - 0.3, max(ys) + 0.3
            self.canvas.rect("met3", column - COLUMN / 2, low, column + COLUMN / 2, high)
            if net in PORTS:
                self.canvas.rect("met3_pin", column - COLUMN / 2, high - 0.4, column + COLUMN / 2, high)
                layer, texttype = LAYERS["met3_label"]
                self.canvas.cell.add(gdstk.Label(net, (snap(column), snap(high - 0.2)), layer=layer, texttype=texttype))

    def plan(self):
        devices = self.devices
        array_names = {"xmunit", "xmfixed"} | {f"xmcoarse{bit}" for bit in range(len(COARSE))}
        for name in array_names:
            expected = {"xmunit": UNIT_DIODE, "xmfixed": FIXED}.get(name) or COARSE[int(name[-1])]
            assert devices[name]["m"] == expected, f"{name} has m={devices[name]['m']} in the schematic, the layout {expected}"
        drains = {"unit": "unit", "fixed": "fixed", "dummy": "vss"}
        array = [[([({"kind": "nfet_01v8", "pins": [drains.get(group, group), "vss" if group == "dummy" else "unit", "vss", "vss"],
                      "w": UNIT_W, "l": UNIT_L, "m": 1}, False) for group in line], [])] for line in coarse_layout()]

        rest = [name for name in devices if name not in array_names and name not in ring_devices()]
        nfets = [(name, footprint(devices[name])) for name in rest if devices[name]["kind"].startswith("nfet")]
        pfets = [(name, footprint(devices[name])) for name in rest if devices[name]["kind"].startswith("pfet")]
        resistors = [[([(name, False)], [])] for name in rest if devices[name]["kind"].startswith("res_")]
        caps = [[([(name, False) for name in rest if devices[name]["kind"].startswith("cap_mim")], [])]]
        return [("n", array), ("n", pack(nfets, 100.0)), ("ring", []),
                ("p", pack(pfets, 100.0)), ("n", resistors), ("bare", caps)]

    def build(self):
        blocks = self.plan()
        drawn = [name for _, rows in blocks for row in rows for cluster in row for part in cluster
                 for name, _ in part if isinstance(name, str)]
        missing = set(self.devices) - set(drawn) - ring_devices() - {"xmunit", "xmfixed"} - {f"xmcoarse{bit}" for bit in range(len(COARSE))}
        assert not missing and len(drawn) == len(set(drawn)), (missing, len(drawn))

        # measure every row at y 0, since a terminal's x does not depend on y
        scratch = Canvas("scratch")
        where, spots = {}, {}
        self.measured = {}
        for number, (_, rows) in enumerate(blocks):
            for index, row in enumerate(rows):
                self.measured[id(row)] = self.place_row(scratch, row, TAP + 1.2, 0.0, 0.0)
                lower, upper = self.measured[id(row)][:2]
                for part, terminals in enumerate((lower, upper)):
                    for _, x, _, net, _ in terminals:
                        where.setdefault(net, set()).add((number, index, part))
                        spots.setdefault((number, net), []).append(x)
        self.spine_nets = set(PORTS) | {net for net, places in where.items() if len({place[0] for place in places}) > 1}

        # nets that join channels of one block get a column of their own
        self.columns = {}
        for number in range(len(blocks)):
            taken = []
            for net in sorted(net for net, places in where.items() if net not in self.spine_nets and len(places) > 1
                              and next(iter(places))[0] == number):
                x = snap(sum(spots[(number, net)]) / len(spots[(number, net)]))
                while any(abs(x - other) < COLUMN_PITCH for other in taken):
                    x = snap(x + COLUMN_PITCH)
                taken.append(x)
                self.columns[net] = x

        y = 0.0
        for block in blocks:
            y = self.block(block, y) + 2.5
        self.spine()
        return self.canvas.cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/vco.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(Builder().build())
    library.write_gds(out)


if __name__ == "__main__":
    main()
