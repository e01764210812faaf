import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/vco.spice"
PORTS = "vdd vss en cb0 cb1 cb2 cb3 cb4 tune_p tune_n ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7".split()

# coarse array, units of w 2 l 8
UNIT_DIODE = 16
FIXED = 34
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
    subckts, current, lines = {}, None, []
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

def mos(canvas, x, y, device, mirror=False):
    """Draws a MOSFET with its diffusion's lower left near (x, y); returns (terminals, right edge, top)."""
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

    span = diff_length + head
    for layer, x0, y0, x1, y1 in shapes:
        if mirror:
            x0, x1 = diff_length - x1, diff_length - x0
        canvas.rect(layer, x + head + x0, y + 0.13 + y0, x + head + x1, y + 0.13 + y1)
    placed = []
    for cx, cy, net in terminals:
        cx = diff_length - cx if mirror else cx
        placed.append(("met1", x + head + cx, y + 0.13 + cy, net))
    return placed, x + span, y + 0.13 + bar + 0.37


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
        terminals.append(("met1", start + 1.08, cy - 0.145, net))
    return terminals, x + total, y + width + 0.46


def mim(canvas, x, y, device):
    top, bottom = device["pins"][:2]
    canvas.rect("met3", x, y, x + 5.4, y + 5.4)
    canvas.rect("capm", x + 0.2, y + 0.2, x + 5.2, y + 5.2)
    canvas.rect("met4", x + 0.395, y + 0.395, x + 5.005, y + 5.005)
    for row in range(11):
        for column in range(11):
            canvas.rect("via3", x + 0.6 + column * 0.4, y + 0.6 + row * 0.4, x + 0.8 + column * 0.4, y + 0.8 + row * 0.4)
    return [("met4", x + 2.7, y + 4.6, top), ("met3", x + 0.2, y + 5.0, bottom)], x + 5.4 + 1.2, y + 5.4 + 1.5


# coarse array

def coarse_layout():
    groups = {"unit": UNIT_DIODE, "fixed": FIXED}
    groups.update({f"coarse{bit}": count for bit, count in enumerate(COARSE)})
    odd = [name for name, count in groups.items() if count % 2]
    assert len(odd) <= 1, "one group at most may hold an odd count"
    total = sum(groups.values())
    side = math.ceil(math.sqrt(total))
    side += 1 - side % 2
    centre = side // 2
    grid = [["dummy"] * side for _ in range(side)]
    if odd:
        grid[centre][centre] = odd[0]
        groups[odd[0]] -= 1

    # pairs about the centre, spread over the rings
    half = sorted(((row, column) for row in range(side) for column in range(side) if (row, column) < (centre, centre)),
                  key=lambda cell: (max(abs(cell[0] - centre), abs(cell[1] - centre)), math.atan2(cell[0] - centre, cell[1] - centre)))
    order = sorted(((index + 0.5) / (count // 2), name) for name, count in groups.items() for index in range(count // 2))
    order = [name for _, name in order]
    order += ["dummy"] * (len(half) - len(order))
    spread = sorted(range(len(half)), key=lambda index: (index * 7) % len(half))
    for (row, column), slot in zip(half, spread):
        grid[row][column] = order[slot]
        grid[side - 1 - row][side - 1 - column] = order[slot]
    return [["dummy"] * (side + 2)] + [["dummy"] + row + ["dummy"] for row in grid] + [["dummy"] * (side + 2)]


# floorplan

def halves(left, right, suffixes):
    """The a half in order and the b half mirrored, so the two meet at the row's axis."""
    return ([(f"{name}.{suffix}", False) for name in left for suffix in suffixes]
            + [(f"{name}.{suffix}", True) for name in reversed(right) for suffix in reversed(suffixes)])


def pack(names, limit):
    rows, row, width = [], [], 0.0
    for name, size in names:
        if row and width + size > limit:
            rows.append(row)
            row, width = [], 0.0
        row.append((name, False))
        width += size + DEVICE_GAP
    return rows + [row] if row else rows


def footprint(device):
    fingers = max(1, math.ceil(device["w"] / MAX_FINGER)) * device["m"]
    return fingers * device["l"] + (fingers + 1) * SD + (0.785 if device["l"] < 0.6 else 0)


class Builder:
    def __init__(self):
        self.canvas = Canvas("vco")
        self.devices = schematic_devices()
        self.tracks = []
        self.supplies = []
        self.right = 0.0
        self.rows_of = {}

    def row(self, items, x, y):
        """Places one row of (device or unit, mirror); returns terminals and the row's top."""
        terminals, top = [], y
        for item, mirror in items:
            device = self.devices[item] if isinstance(item, str) else item
            if device["kind"].startswith("res_"):
                placed, x, high = resistor(self.canvas, x, y + 1.0, device)
            elif device["kind"].startswith("cap_mim"):
                placed, x, high = mim(self.canvas, x, y, device)
            else:
                placed, x, high = mos(self.canvas, x, y, device, mirror)
            terminals += placed
            top = max(top, high)
            x += DEVICE_GAP
        return terminals, x, top

    def channel(self, terminals, top):
        """Assigns a track to each net of a row above its highest shape; returns the channel's top."""
        spans = {}
        for layer, x, y, net in terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        lanes, assigned = [], {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            end = math.inf if net in self.spine_nets else high + 0.2
            for lane, last in enumerate(lanes):
                if last + 1.0 < low - 0.2:
                    lanes[lane] = end
                    break
            else:
                lane = len(lanes)
                lanes.append(end)
            assigned[net] = lane
        base = top + 0.6
        for net, lane in assigned.items():
            y = base + lane * TRACK_PITCH
            low, high = spans[net]
            self.tracks.append((net, low - 0.2, high + 0.2, y))
        for layer, x, y, net in terminals:
            track = base + assigned[net] * TRACK_PITCH
            self.stub(layer, x, y, track)
        return base + len(lanes) * TRACK_PITCH

    def stub(self, layer, x, y, track):
        c = self.canvas
        if layer == "met1":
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

    def block(self, rows, y, well=None, supply="vss", ring=True):
        """Rows with their channels inside one guard ring; returns the block's top."""
        x0 = 0.0
        inner = x0 + TAP + 1.2
        strips = [y]
        cursor = y + TAP + 0.8 if ring else y
        right = inner
        for items in rows:
            terminals, end, top = self.row(items, inner, cursor)
            cursor = self.channel(terminals, top)
            right = max(right, end)
            if ring:
                strips.append(cursor + 0.2)
                cursor += 0.2 + TAP + 0.8
        self.right = max(self.right, right + 0.6 + TAP)
        if not ring:
            return cursor
        right += 0.6
        top = strips[-1] + TAP
        implant = "psdm" if well is None else "nsdm"

        # guard ring and a tap under every row
        for side in (x0, right):
            self.canvas.rect("tap", side, y, side + TAP, top)
            self.canvas.rect("li", side + 0.12, y + 0.12, side + TAP - 0.12, top - 0.12)
            self.canvas.rect(implant, side - 0.125, y - 0.125, side + TAP + 0.125, top + 0.125)
        for strip in strips:
            self.canvas.rect("tap", x0, strip, right + TAP, strip + TAP)
            self.canvas.rect(implant, x0 - 0.125, strip - 0.125, right + TAP + 0.125, strip + TAP + 0.125)
            self.canvas.rect("li", x0 + 0.12, strip + 0.12, right + TAP - 0.12, strip + TAP - 0.12)
            for step in range(int((right - x0 - 0.8) // 0.51)):
                self.canvas.square("licon", x0 + 0.8 + step * 0.51, strip + TAP / 2, 0.17)
        self.supplies.append((supply, x0, y + TAP / 2, right + TAP))
        if well:
            self.canvas.rect("nwell", x0 - 0.3, y - 0.3, right + TAP + 0.3, top + 0.3)
        return top

    def spine(self):
        columns = {}
        left = self.right + 2.0
        for index, net in enumerate(sorted(self.spine_nets, key=lambda net: (net not in ("vss", "vdd"), net))):
            columns[net] = left + index * COLUMN_PITCH
        reach = {}
        for net, low, high, y in self.tracks:
            if net in columns:
                high = columns[net] + 0.3
                self.canvas.square("via2", columns[net], y, 0.2)
                reach.setdefault(net, []).append(y)
            self.canvas.rect("met2", low, y - TRACK / 2, high, y + TRACK / 2)

        # guard rings to their supply
        for net, x0, y, x1 in self.supplies:
            column = columns[net]
            self.canvas.rect("met1", x0 + 0.5, y - 0.145, column - 0.35, y + 0.145)
            for step in range(int((x1 - x0 - 1.2) // 0.36)):
                self.canvas.square("mcon", x0 + 0.7 + step * 0.36, y, 0.17)
            self.canvas.square("via", column - 0.55, y, 0.15)
            self.canvas.rect("met2", column - 0.75, y - 0.15, column + 0.25, y + 0.15)
            self.canvas.square("via2", column, y, 0.2)
            reach.setdefault(net, []).append(y)
        for net, column in columns.items():
            low, high = min(reach[net]) - 0.3, max(reach[net]) + 0.3
            self.canvas.rect("met3", column - COLUMN / 2, low, column + COLUMN / 2, high)
            if net in PORTS:
                self.canvas.rect("met3_pin", column - COLUMN / 2, high - 0.4, column + COLUMN / 2, high)
                self.canvas.cell.add(gdstk.Label(net, (snap(column), snap(high - 0.2)), layer=70, texttype=5))

    def build(self):
        devices = self.devices
        coarse = coarse_layout()
        unit_drain = {"unit": "unit", "fixed": "fixed", "dummy": "vss"}
        array_rows = []
        for row in coarse:
            items = []
            for group in row:
                drain = unit_drain.get(group, group)
                gate = "vss" if group == "dummy" else "unit"
                items.append(({"kind": "nfet_01v8", "pins": [drain, gate, "vss", "vss"], "w": UNIT_W, "l": UNIT_L, "m": 1}, False))
            array_rows.append(items)
        array_names = {"xmunit", "xmfixed"} | {f"xmcoarse{bit}" for bit in range(len(COARSE))}
        for name in array_names:
            count = devices[name]["m"]
            expected = {"xmunit": UNIT_DIODE, "xmfixed": FIXED}.get(name) or COARSE[int(name[-1])]
            assert count == expected, f"{name} has m={count} in the schematic, the layout {expected}"

        stages = {prefix: ([f"{prefix}_a{index}" for index in range(4)], [f"{prefix}_b{index}" for index in range(4)])
                  for prefix in ("xring", "xkeep", "xload")}
        outputs = ([f"xout_ph{index}" for index in range(4)], [f"xout_ph{index}" for index in range(4, 8)])
        output_loads = ([f"xoload_ph{index}" for index in range(4)], [f"xoload_ph{index}" for index in range(4, 8)])
        n_rows = [halves(*stages["xring"], ["xpush", "xsink"]), halves(*stages["xkeep"], ["xpush", "xsink"]),
                  halves(*outputs, ["xpush", "xsink"]), halves(*stages["xload"], ["xlow"]) + halves(*output_loads, ["xlow"])]
        p_rows = [halves(*stages["xring"], ["xpull", "xsource"]), halves(*stages["xkeep"], ["xpull", "xsource"]),
                  halves(*outputs, ["xpull", "xsource"]), halves(*stages["xload"], ["xhigh"]) + halves(*output_loads, ["xhigh"])]
        placed = {key for row in n_rows + p_rows for key, _ in row} | array_names
        rest = [name for name in devices if name not in placed]
        nfets = [(name, footprint(devices[name])) for name in rest if devices[name]["kind"].startswith("nfet")]
        pfets = [(name, footprint(devices[name])) for name in rest if devices[name]["kind"].startswith("pfet")]
        resistors = [[(name, False)] for name in rest if devices[name]["kind"].startswith("res_")]
        caps = [[(name, False) for name in rest if devices[name]["kind"].startswith("cap_mim")]]
        limit = 100.0
        blocks = [
            (array_rows, None, "vss", True),
            (pack(nfets, limit), None, "vss", True),
            (n_rows, None, "vss", True),
            (p_rows, "nwell", "vdd", True),
            (pack(pfets, limit), "nwell", "vdd", True),
            (resistors, None, "vss", True),
            (caps, None, None, False),
        ]

        # nets that leave their row
        seen = {}
        for rows, *_ in blocks:
            for row in rows:
                for item, _ in row:
                    device = devices[item] if isinstance(item, str) else item
                    for net in device["pins"]:
                        seen.setdefault(net, set()).add(id(row))
        self.spine_nets = {net for net, rows in seen.items() if len(rows) > 1} | set(PORTS)

        y = 0.0
        for rows, well, supply, ring in blocks:
            y = self.block(rows, y, well, supply, ring) + 2.5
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
