import os
import re
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/core.gds"
PORTS = ["VDD", "VSS", "LOP", "LON", "RF", "OUTA", "OUTB", "IBIAS"]

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

GRID = 0.005
PITCH = 0.8
WIRE = 0.4
POWER_WIRE = 1.2
SPACE = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# netlist

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise SystemExit(f"can't read the size {text}")
    return float(found[1]) * scale.get(found[2], 1)


def read_subcircuits(path, found=None):
    found = {} if found is None else found
    current = None
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subcircuits(path.parent / words[1].strip("\"'"), found)
        elif head == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "devices": []}
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["devices"].append({"name": words[0], "model": nets[-1], "nets": nets[:-1],
                                       "values": {key.lower(): value for key, value in values.items()}})
    return found


def flatten(subcircuits, top):
    devices = {}

    def expand(name, prefix, mapping):
        for device in subcircuits[name]["devices"]:
            nets = [mapping.get(net, f"{prefix}{net}") for net in device["nets"]]
            if device["model"] in subcircuits:
                inner = dict(zip(subcircuits[device["model"]]["ports"], nets))
                expand(device["model"], f"{prefix}{device['name']}.", inner)
            elif device["model"] != "cparasitic":
                devices[f"{prefix}{device['name']}"] = {"model": device["model"], "nets": nets, "values": device["values"]}

    expand(top, "", {port: port for port in subcircuits[top]["ports"]})
    return devices


def size(device, key, default=None):
    text = device["values"].get(key)
    if text is None:
        return default
    value = number(text)
    return value * 1e6 if key in ("w", "l") else value


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(min(left, right)), snap(min(bottom, top)),
                                              snap(max(left, right)), snap(max(bottom, top))))

    def place(self, layer, box):
        self.box(layer, box.left, box.bottom, box.right, box.top)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(name, snap(x), snap(y)))

    def pcell(self, name, **values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return sorted((shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()), key=lambda b: b.left)


def micron(value):
    return f"{snap(value):g}u"


# a unit drawn upside down (flip) faces its terminals down
class Frame:
    def __init__(self, x, y, flip):
        self.x, self.y, self.flip = x, y, flip

    def point(self, x, y):
        return self.x + x, self.y + (-y if self.flip else y)

    def rect(self, left, bottom, right, top):
        x0, y0 = self.point(left, bottom)
        x1, y1 = self.point(right, top)
        return x0, min(y0, y1), x1, max(y0, y1)


class Bar:
    def __init__(self, net, rect, level):
        self.net, self.rect, self.level = net, rect, level


# units, terminals on top

class Mos:
    MARGIN = 0.6

    def __init__(self, drawing, kind, w, l, fingers, nets, dummy=False):
        self.drawing, self.kind, self.nets, self.dummy = drawing, kind, nets, dummy
        self.cell = drawing.pcell(kind, w=micron(w), l=micron(l), ng=str(fingers))
        strips = [box for box in drawing.shapes(self.cell, METAL[1])]
        self.strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in strips})
        self.fingers = drawing.shapes(self.cell, GATPOLY)
        self.active = drawing.shapes(self.cell, ACTIV)[0]
        for box in drawing.shapes(self.cell, ACTIV):
            self.active += box
        # room for a stub on each of the four bars
        self.width = snap(max(self.active.width() + 2 * self.MARGIN, 4 * PITCH + 0.8))
        self.margin = snap((self.width - self.active.width()) / 2)
        self.width = snap(self.active.width() + 2 * self.margin)
        self.height_top = self.active.top + 0.75
        self.depth = 2.7 if kind == "nmos" else 2.95

    def draw(self, frame, left):
        d, f = self.drawing, frame
        inset = left + self.margin
        d.top.insert(db.DCellInstArray(self.cell.cell_index(), frame_trans(f, inset, 0)))
        height = self.active.top
        bars = {}

        def box(layer, x0, y0, x1, y1):
            d.box(layer, *f.rect(x0, y0, x1, y1))

        drain, source, gate, bulk = self.nets
        for index, (x0, x1) in enumerate(self.strips):
            if index % 2:
                box(METAL[1], inset + x0, height, inset + x1, height + 0.75)
            else:
                box(METAL[1], inset + x0, -0.75, inset + x1, 0)
        bars["drain"] = (drain, (left + 0.1, height + 0.45, left + self.width - 0.1, height + 0.75))
        bars["source"] = (source, (left + 0.1, -0.75, left + self.width - 0.1, -0.45))

        # gate fingers joined under the source bar
        first, last = self.fingers[0].left, self.fingers[-1].right
        poly_left, poly_right = inset + first, inset + last
        if poly_right - poly_left < 0.5:
            middle = (poly_left + poly_right) / 2
            poly_left, poly_right = middle - 0.25, middle + 0.25
        for finger in self.fingers:
            box(GATPOLY, inset + finger.left, -1.15, inset + finger.right, finger.bottom)
        box(GATPOLY, poly_left, -1.45, poly_right, -1.15)
        count = max(1, int((poly_right - poly_left - 0.14) // 0.4))
        start = (poly_left + poly_right) / 2 - (count - 1) * 0.2
        for k in range(count):
            x = start + 0.4 * k
            box(CONT, x - 0.08, -1.38, x + 0.08, -1.22)
        bars["gate"] = (gate, (left + 0.1, -1.45, left + self.width - 0.1, -1.15))

        # body tie below the gate, its diffusion drawn once for the whole block
        if self.kind == "nmos":
            bars["bulk"] = (bulk, (left + 0.1, -2.51, left + self.width - 0.1, -1.91))
        else:
            bars["bulk"] = (bulk, (left + 0.1, -2.82, left + self.width - 0.1, -1.88))
        for net, rect in bars.values():
            box(METAL[1], *rect)
        return {level: Bar(net, f.rect(*rect), level) for level, (net, rect) in bars.items()}

    def tap(self, drawing, frame, left, right):
        if self.kind == "nmos":
            cell, bottom = drawing.pcell("ptap1", w=micron(right - left), l="0.78u"), -2.6
        else:
            cell, bottom = drawing.pcell("ntap1", w=micron(right - left), l="1u"), -2.85
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), frame_trans(frame, left, bottom)))

    def well(self, frame, left):
        if self.kind != "pmos":
            return None
        return frame.rect(left + 0.1 - 0.24, -2.85 - 0.24, left + self.width - 0.1 + 0.24, self.active.top + 0.31)


class Resistor:
    MARGIN = 0.8

    def __init__(self, drawing, w, l, nets, dummy=False):
        self.drawing, self.nets, self.dummy, self.w, self.l = drawing, nets, dummy, w, l
        self.cell = drawing.pcell("rppd", w=micron(w), l=micron(l), b="0")
        self.width = snap(max(w + 2 * self.MARGIN, 2 * PITCH + 0.8))
        self.margin = snap((self.width - w) / 2)
        self.width = snap(w + 2 * self.margin)
        self.height_top = 0.61
        self.depth = l + 0.61

    def draw(self, frame, left):
        d, f = self.drawing, frame
        near, far = self.nets
        # the body runs downwards from the near head
        d.top.insert(db.DCellInstArray(self.cell.cell_index(), frame_trans(f, left + self.margin, -self.l)))
        bars = {"near": (near, (left + 0.1, 0.13, left + self.width - 0.1, 0.43)),
                "far": (far, (left + 0.1, -self.l - 0.43, left + self.width - 0.1, -self.l - 0.13))}
        for net, rect in bars.values():
            d.box(METAL[1], *f.rect(*rect))
        return {level: Bar(net, f.rect(*rect), level) for level, (net, rect) in bars.items()}

    def well(self, frame, left):
        return None


def frame_trans(frame, x, y):
    px, py = frame.point(x, y)
    return db.DTrans(db.DTrans.M0 if frame.flip else db.DTrans.R0, db.DVector(snap(px), snap(py)))


class Block:
    GAP = 0.3

    def __init__(self, units):
        self.units = units
        self.width = sum(unit.width for unit in units) + self.GAP * (len(units) - 1)
        self.height_top = max(unit.height_top for unit in units)
        self.depth = max(unit.depth for unit in units)

    def draw(self, drawing, frame, left):
        placed, wells = [], []
        for unit in self.units:
            placed.append((unit, left, unit.draw(frame, left)))
            if (well := unit.well(frame, left)) is not None:
                wells.append(well)
            left += unit.width + self.GAP
        if isinstance(self.units[0], Mos):
            self.units[0].tap(drawing, frame, placed[0][1] + 0.1, placed[-1][1] + placed[-1][0].width - 0.1)
        if wells:
            drawing.box(NWELL, min(w[0] for w in wells), min(w[1] for w in wells),
                        max(w[2] for w in wells), max(w[3] for w in wells))

        owner = {}

        def find(bar):
            while owner.get(bar, bar) is not bar:
                bar = owner[bar]
            return bar

        def join(one, other):
            owner[find(other)] = find(one)

        # dummy bars strapped at the block's outer edge
        for index, (unit, start, bars) in enumerate(placed):
            if unit.dummy:
                edge = start + 0.1 if index == 0 else start + unit.width - 0.4
                low = min(bar.rect[1] for bar in bars.values())
                high = max(bar.rect[3] for bar in bars.values())
                x = frame.point(edge, 0)[0]
                drawing.box(METAL[1], x, low, x + 0.3, high)
                first, *rest = bars.values()
                for bar in rest:
                    join(first, bar)

        # equal bars of neighbours bridged
        for index in range(len(placed) - 1):
            bars, other = placed[index][2], placed[index + 1][2]
            for level, bar in bars.items():
                if level in other and other[level].net == bar.net:
                    drawing.box(METAL[1], bar.rect[2] - 0.01, bar.rect[1], other[level].rect[0] + 0.01, bar.rect[3])
                    join(bar, other[level])

        groups = {}
        for _, _, bars in placed:
            for bar in bars.values():
                groups.setdefault(find(bar), []).append(bar)
        return list(groups.values())


class Capacitor:
    def __init__(self, drawing, w, l, nets, top_at=0.75, bottom_at=0.25):
        self.drawing, self.nets, self.w, self.l = drawing, nets, w, l
        self.top_at, self.bottom_at = top_at, bottom_at
        self.cell = drawing.pcell("cmim", w=micron(w), l=micron(l))

    # the tabs leave the lower edge of the cell, and trans turns them towards their wires
    def draw(self, trans):
        d = self.drawing
        d.top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        bottom_x, top_x = snap(self.w * self.bottom_at), snap(self.w * self.top_at)
        shapes = [(METAL[5], bottom_x - 0.6, -3.2, bottom_x + 0.6, -0.3),
                  (METAL[4], bottom_x - 0.45, -3.2, bottom_x + 0.45, -2.3),
                  (TOPMETAL1, top_x - 1.0, -6.4, top_x + 1.0, 1.0),
                  (TOPVIA1, top_x - 0.21, -5.6, top_x + 0.21, -5.18),
                  (METAL[5], top_x - 0.6, -6.2, top_x + 0.6, -4.6),
                  (VIA[4], top_x - 0.095, -6.0, top_x + 0.095, -5.81),
                  (METAL[4], top_x - 0.45, -6.2, top_x + 0.45, -5.6)]
        for dx in (-0.21, 0.21):
            for dy in (-2.96, -2.54):
                shapes.append((VIA[4], bottom_x + dx - 0.095, dy - 0.095, bottom_x + dx + 0.095, dy + 0.095))
        for layer, *rect in shapes:
            d.place(layer, db.DBox(*rect).transformed(trans))
        top_net, bottom_net = self.nets
        return [(top_net, trans * db.DPoint(top_x, -5.9)), (bottom_net, trans * db.DPoint(bottom_x, -2.75))]


def turned(code, x, y):
    return db.DTrans(code, db.DVector(snap(x), snap(y)))


# placement

def mos(drawing, device, parts=1, dummy=False):
    kind = "nmos" if "nmos" in device["model"] else "pmos"
    drain, gate, source, bulk = device["nets"]
    w, l, fingers = size(device, "w"), size(device, "l"), int(size(device, "ng", 1))
    if parts > 1:
        if fingers % parts and fingers > 1:
            raise SystemExit(f"{fingers} fingers do not split into {parts} equal parts")
        w, fingers = w / parts, max(1, fingers // parts)
    if dummy:
        w, fingers = w / fingers, 1
    nets = (bulk, bulk, bulk, bulk) if dummy else (drain, source, gate, bulk)
    return Mos(drawing, kind, w, l, fingers, nets, dummy)


def resistor(drawing, device, dummy=None):
    first, second = device["nets"][:2]
    near, far = (second, first) if first in ("VDD", "VSS") else (first, second)
    if dummy:
        near = far = dummy
    return Resistor(drawing, size(device, "w"), size(device, "l"), (near, far), dummy is not None)


def common_centroid(drawing, make, a, b):
    return Block([make(drawing, a, 2, True), make(drawing, a, 2), make(drawing, b, 2),
                  make(drawing, b, 2), make(drawing, a, 2), make(drawing, a, 2, True)])


# a dummy resistor is shorted to the supply that its row already carries
def resistor_pair(drawing, a, b, supply):
    return Block([resistor(drawing, a, supply), resistor(drawing, a), resistor(drawing, b), resistor(drawing, b, supply)])


def single(drawing, device):
    if device["model"] == "rppd":
        return Block([resistor(drawing, device)])
    return Block([mos(drawing, device)])


def extent(block, origin, flip):
    if flip:
        return origin - block.height_top, origin + block.depth
    return origin - block.depth, origin + block.height_top


def origin_above(block, base, flip):
    return base + (block.height_top if flip else block.depth)


# routing

class Channel:
    def __init__(self, nets, spacing=PITCH - WIRE):
        self.nets, self.spacing = nets, spacing
        self.landings = {}

    def place(self, base):
        self.tracks, y = {}, base
        for net in self.nets:
            width = POWER_WIRE if net in ("VDD", "VSS") else WIRE
            self.tracks[net] = (snap(y + width / 2), width)
            y += width + self.spacing
        self.bottom, self.top = base, y - self.spacing

    def land(self, net, x):
        self.landings.setdefault(net, []).append(snap(x))


class Columns:
    def __init__(self):
        self.used = {2: {}, 4: {}}

    def free(self, layer, x, low, high):
        return all(high + SPACE < a or low - SPACE > b for a, b in self.used[layer].get(round(x, 3), []))

    def take(self, layer, x, low, high):
        self.used[layer].setdefault(round(x, 3), []).append((low, high))


def via_stack(drawing, x, y, low, high):
    for layer in range(low, high):
        drawing.box(VIA[layer], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for layer in range(low, high + 1):
        drawing.box(METAL[layer], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def riser(drawing, columns, net, x, channels):
    ys = [channel.tracks[net][0] for channel in channels]
    low, high = min(ys), max(ys)
    if not columns.free(4, x, low, high):
        raise SystemExit(f"the riser of {net} at x = {x:.2f} meets another")
    columns.take(4, x, low, high)
    drawing.box(METAL[4], x - WIRE / 2, low - 0.2, x + WIRE / 2, high + 0.2)
    for channel, y in zip(channels, ys):
        drawing.box(VIA[3], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        channel.land(net, x)


def main():
    devices = flatten(read_subcircuits(ROOT / "circuits/core.spice"), "core")
    drawing = Drawing()
    placed = set()

    def take(name):
        if name not in devices:
            raise SystemExit(f"the schematic has no {name}")
        placed.add(name)
        return devices[name]

    def cap(name, **tabs):
        device = take(name)
        return [Capacitor(drawing, size(device, "w"), size(device, "l"), device["nets"][:2], **tabs)
                for _ in range(int(size(device, "m", 1)))]

    # centre column, A side on the left
    tail = single(drawing, take("XCOMB.XMT"))
    degeneration = resistor_pair(drawing, take("XCOMB.XRD2"), take("XCOMB.XRD1"), "VSS")
    pair = common_centroid(drawing, mos, take("XCOMB.XM1"), take("XCOMB.XM2"))
    loads = resistor_pair(drawing, take("XCOMB.XRL2"), take("XCOMB.XRL1"), "VDD")
    source_a, source_b = single(drawing, take("XCOMB.XMP2")), single(drawing, take("XCOMB.XMP1"))
    quiescent = common_centroid(drawing, mos, take("XDETA.XM6"), take("XDETB.XM6"))
    sense = common_centroid(drawing, mos, take("XDETA.XM5"), take("XDETB.XM5"))
    gate_a, gate_b = single(drawing, take("XCOMB.XRN")), single(drawing, take("XCOMB.XRP"))
    leak_a, leak_b = single(drawing, take("XDETA.XR1")), single(drawing, take("XDETB.XR1"))

    # channels, bottom up
    bias_low = Channel(["XCOMB.VG", "IBIAS", "VSS"])
    node = Channel(["XCOMB.N"])
    gates = Channel(["XCOMB.SP", "XCOMB.GN", "VSS", "XCOMB.GP", "XCOMB.SN"], spacing=0.8)
    drains = Channel(["S1", "S2"], spacing=1.6)
    supply = Channel(["XCOMB.PB", "VDD", "VBP"])
    outputs = Channel(["OUTA", "OUTB"], spacing=0.8)
    detector_gates = Channel(["XDETA.G", "VSS", "XDETB.G"], spacing=0.8)
    bias = Channel(["VBN", "VX", "XCOMB.SR", "XCOMB.VG", "IBIAS", "VBP", "XCOMB.PB", "VDD", "VSS"])

    beside_loads = loads.width / 2 + 2.0 + source_a.width / 2
    beside_sense = sense.width / 2 + 2.0 + leak_a.width / 2
    beside_degeneration = degeneration.width / 2 + 1.5 + gate_a.width / 2
    stack = [bias_low, [(tail, 0)], node, [(degeneration, 0)], gates, [(pair, 0)], drains,
             [(loads, 0), (source_a, -beside_loads), (source_b, beside_loads)], supply, [(quiescent, 0)],
             outputs, [(sense, 0)], detector_gates, [(leak_a, -beside_sense), (leak_b, beside_sense)], bias]
    flips = {id(loads): True, id(source_a): True, id(source_b): True, id(sense): True, id(leak_a): True, id(leak_b): True}

    # the gate resistors hang from the gate channel past the tail, so the tail row gets what they lack
    def stack_up(extra):
        y, rows = 0.0, []
        for item in stack:
            if isinstance(item, Channel):
                item.place(y + 1.5)
                y = item.top
                continue
            base = y + 1.5 + (extra if item[0][0] is tail else 0.0)
            top = base
            for block, x in item:
                flip = flips.get(id(block), False)
                origin = origin_above(block, base, flip)
                rows.append((block, x, origin, flip))
                top = max(top, extent(block, origin, flip)[1])
            y = top
        return rows

    rows = stack_up(0.0)
    hang = gate_a.height_top + gate_a.depth + 1.0
    rows = stack_up(max(0.0, bias_low.top + 1.0 + hang - gates.bottom))

    groups, half = [], 0.0
    for block, x, origin, flip in rows:
        groups += block.draw(drawing, Frame(0, origin, flip), x - block.width / 2)
        half = max(half, abs(x) + block.width / 2)
    gate_origin = gates.bottom - 1.0 - gate_a.height_top
    for block, sign in ((gate_a, -1), (gate_b, 1)):
        groups += block.draw(drawing, Frame(0, gate_origin, False), sign * beside_degeneration - block.width / 2)

    # capacitors beside the devices they feed, B side mirrored
    edge = snap(half + 1.0 + 6.4 + 1.0)
    pads = []
    coupling_a, coupling_b = cap("XCOMB.XCN", top_at=0.85, bottom_at=0.2)[0], cap("XCOMB.XCP", top_at=0.85, bottom_at=0.2)[0]
    bottom_a = gates.tracks["XCOMB.GN"][0] - 0.85 * coupling_a.w
    bottom_b = gates.tracks["XCOMB.GP"][0] - 0.85 * coupling_b.w
    pads += [(gates, pad) for pad in coupling_a.draw(turned(db.DTrans.R90, -edge, bottom_a))]
    pads += [(gates, pad) for pad in coupling_b.draw(turned(db.DTrans.M45, edge, bottom_b))]
    coupling_top = max(bottom_a, bottom_b) + coupling_a.w + 0.6

    detector_a, detector_b = cap("XDETA.XC1", top_at=0.88, bottom_at=0.12)[0], cap("XDETB.XC1", top_at=0.88, bottom_at=0.12)[0]
    for device, track, mirror in ((detector_a, "S1", False), (detector_b, "S2", True)):
        bottom = max(drains.tracks[track][0] - 0.12 * device.w, coupling_top + 2.1)
        trans = turned(db.DTrans.M45, edge, bottom) if mirror else turned(db.DTrans.R90, -edge, bottom)
        (gate_pad, gate_at), (drain_pad, drain_at) = device.draw(trans)
        pads += [(detector_gates, (gate_pad, gate_at)), (drains, (drain_pad, drain_at))]

    # rf plates under the tail, joined on Metal5 across the axis
    plates = cap("XCOMB.XCR", top_at=0.9, bottom_at=0.3)
    plate_top = min(bias_low.bottom - 7.9, min(bottom_a, bottom_b) - 0.6 - 2.1 - 0.6)
    left_plate = plates[0].draw(turned(db.DTrans.M0, -1.5 - plates[0].w, plate_top))
    pads += [(node, left_plate[0]), (node, plates[1].draw(turned(db.DTrans.R180, 1.5 + plates[1].w, plate_top))[0])]
    drawing.box(METAL[5], -2.2, plate_top - plates[0].w / 2 - 1.0, 2.2, plate_top - plates[0].w / 2 + 1.0)
    ports = {"RF": left_plate[1][1], "LON": None, "LOP": None}

    # bias row above its channel, decoupling plates at its ends
    base = bias.top + 1.5
    bias_blocks = [single(drawing, take(name)) for name in devices
                   if name not in placed and devices[name]["model"] != "cap_cmim"]
    bias_caps = [cap(name)[0] for name in ("XCBN", "XCOMB.XCPB")]
    width = sum(block.width for block in bias_blocks) + 2.0 * (len(bias_blocks) - 1)
    x = -width / 2
    for block in bias_blocks:
        groups += block.draw(drawing, Frame(0, origin_above(block, base, True), True), x)
        x += block.width + 2.0
    for device, sign in zip(bias_caps, (-1, 1)):
        left = sign * (width / 2 + 3.0) - (device.w if sign < 0 else 0)
        pads += [(bias, pad) for pad in device.draw(turned(db.DTrans.R0, left, base + 7.0))]

    missing = [name for name in devices if name not in placed]
    if missing:
        raise SystemExit(f"not placed: {missing}")

    channels = [bias_low, node, gates, drains, supply, outputs, detector_gates, bias]
    columns = Columns()

    # capacitor pads straight to their tracks
    for channel, (net, point) in pads:
        x, y = snap(point.x), snap(point.y)
        if net in ("LOP", "LON", "RF"):
            ports[net] = point
            continue
        track_y = channel.tracks[net][0]
        if not columns.free(4, x, min(y, track_y), max(y, track_y)):
            raise SystemExit(f"two capacitor stubs meet at x = {x:.2f}")
        columns.take(4, x, min(y, track_y), max(y, track_y))
        drawing.box(METAL[4], x - WIRE / 2, min(y, track_y) - 0.2, x + WIRE / 2, max(y, track_y) + 0.2)
        drawing.box(VIA[3], x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
        channel.land(net, x)

    # bias and supplies down the axis
    for net, x, reach in (("VDD", -2.0, [supply]), ("XCOMB.PB", -1.2, [supply]), ("VSS", -0.4, [detector_gates, gates, bias_low]),
                          ("XCOMB.VG", 0.4, [bias_low]), ("IBIAS", 1.2, [bias_low]), ("VBP", 2.0, [supply])):
        riser(drawing, columns, net, x, [bias] + reach)

    # stubs from the bars to the nearest track of their net
    count = {}
    for group in groups:
        count[group[0].net] = count.get(group[0].net, 0) + 1
    for channel in channels:
        for net in channel.landings:
            count[net] = count.get(net, 0) + 1
    wanted = [group for group in groups if count[group[0].net] > 1 or group[0].net in PORTS]

    def columns_of(group):
        found = []
        for channel in channels:
            if group[0].net not in channel.tracks:
                continue
            track_y = channel.tracks[group[0].net][0]
            for bar in group:
                bar_y = snap((bar.rect[1] + bar.rect[3]) / 2)
                middle_x = (bar.rect[0] + bar.rect[2]) / 2
                first = int(-(-(bar.rect[0] + 0.3) // PITCH))
                last = int((bar.rect[2] - 0.3) // PITCH)
                for k in range(first, last + 1):
                    found.append((abs(bar_y - track_y), abs(k * PITCH - middle_x), snap(k * PITCH), bar_y, channel))
        if not found:
            raise SystemExit(f"no track carries {group[0].net}")
        return sorted(found, key=lambda item: item[:4])

    for group in sorted(wanted, key=lambda group: len(columns_of(group))):
        net = group[0].net
        for _, _, x, bar_y, channel in columns_of(group):
            track_y = channel.tracks[net][0]
            low_y, high_y = min(bar_y, track_y), max(bar_y, track_y)
            if columns.free(2, x, low_y, high_y):
                columns.take(2, x, low_y, high_y)
                drawing.box(VIA[1], x - 0.095, bar_y - 0.095, x + 0.095, bar_y + 0.095)
                drawing.box(METAL[2], x - WIRE / 2, low_y - 0.2, x + WIRE / 2, high_y + 0.2)
                drawing.box(VIA[2], x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
                channel.land(net, x)
                break
        else:
            raise SystemExit(f"no free column for a stub of {net} near x = {group[0].rect[0]:.2f}")

    # guard ring, tied to the bias channel's ground
    box = drawing.top.dbbox()
    ring = db.DBox(box.left - 3.0, box.bottom - 3.0, box.right + 3.0, box.top + 3.0)
    for x0, y0, x1, y1 in ((ring.left, ring.bottom, ring.right, ring.bottom + 0.78),
                           (ring.left, ring.top - 0.78, ring.right, ring.top),
                           (ring.left, ring.bottom + 0.78, ring.left + 0.78, ring.top - 0.78),
                           (ring.right - 0.78, ring.bottom + 0.78, ring.right, ring.top - 0.78)):
        tap = drawing.pcell("ptap1", w=micron(x1 - x0), l=micron(y1 - y0))
        drawing.top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(snap(x0), snap(y0)))))
    inner = ring.enlarged(-0.69, -0.69)
    for x0, y0, x1, y1 in ((ring.left, ring.bottom, ring.right, inner.bottom), (ring.left, inner.top, ring.right, ring.top),
                           (ring.left, ring.bottom, inner.left, ring.top), (inner.right, ring.bottom, ring.right, ring.top)):
        drawing.box(METAL[1], max(x0, ring.left + 0.09), max(y0, ring.bottom + 0.09), min(x1, ring.right - 0.09), min(y1, ring.top - 0.09))
    for x in (ring.left + 0.39, ring.right - 0.39):
        via_stack(drawing, snap(x), bias.tracks["VSS"][0], 1, 3)
        bias.land("VSS", x)

    # tracks, each pair of mirrored nets drawn to the same length
    for channel in channels:
        for a, b in (("S1", "S2"), ("XCOMB.GN", "XCOMB.GP"), ("XCOMB.SN", "XCOMB.SP"), ("XDETA.G", "XDETB.G"), ("OUTA", "OUTB")):
            if a in channel.landings and b in channel.landings:
                ends = channel.landings[a] + [-x for x in channel.landings[b]]
                channel.landings[a] = [min(ends), max(ends)]
                channel.landings[b] = [-min(ends), -max(ends)]
        for net, xs in channel.landings.items():
            y, width = channel.tracks[net]
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            drawing.box(METAL[3], x0, y - width / 2, x1, y + width / 2)
            if net in PORTS and channel in (bias, outputs):
                drawing.box((30, 2), x0, y - width / 2, x1, y + width / 2)
                drawing.text((30, 25), net, x0 + 0.2, y)
                ports[net] = True

    # input ports on the bottom plate pads
    for net in ("LOP", "LON", "RF"):
        point = ports.get(net)
        if point is None:
            raise SystemExit(f"the port {net} has no pad")
        drawing.box((50, 2), point.x - 0.45, point.y - 0.3, point.x + 0.45, point.y + 0.3)
        drawing.text((50, 25), net, point.x, point.y)
    for port in PORTS:
        if not ports.get(port):
            raise SystemExit(f"the port {port} has no wire")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices, {len(wanted)} stubs")


if __name__ == "__main__":
    main()
