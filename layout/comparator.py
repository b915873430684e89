import math
import re
from pathlib import Path

import pya

SCHEMATIC = Path(globals().get("schematic", "circuits/comparator.spice"))
OUTPUT = Path(globals().get("output", "build/layout/comparator.gds"))

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0)}
PIN_LAYERS = {"m3": 30, "m4": 50}

# rules used by the drawing, in um
GRID = 0.005
VIA = 0.19
WIRE = 0.2
PITCH = 0.42
GAP = 0.21
RING_GAP = 0.3
TAP = 0.36
MAX_FINGER = 2.0

# local row frame: diffusion from y = 0 up to the finger width, sources and drains leave downwards
SD_TAP = (-0.72, -0.36)
SD_FIRST = 1.1
GATE_TAP = (0.70, 1.06)
GATE_FIRST = 1.45
ROW_SEPARATION = 0.5

# input pair rows, A on inp and B on inn, with a dummy at each end
PAIR_ROWS = ("ABBAAB", "BAABBA")
TAIL_UNITS = 2

# trim array, columns of four units; bit 0 shares the last column with bit 1
CAP_ROWS = 4
CAP_RIM = 0.6
MIM_AREA = 1.30


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", text)
    if not match:
        raise ValueError(f"cannot read the size {text}")
    return float(match[1]) * scale.get(match[2], 1e6)


class Device:
    def __init__(self, name, words):
        self.name = name
        self.params = {key: value for key, value in (word.split("=") for word in words if "=" in word)}
        nets = [word for word in words if "=" not in word]
        self.model = nets.pop()
        self.nets = nets
        self.w = microns(self.params["w"])
        self.l = microns(self.params["l"])


def read_schematic(path):
    text = path.read_text()
    match = re.search(r"(?ms)^\.subckt comparator (.*?)$(.*?)^\.ends", text)
    if not match:
        raise SystemExit(f"{path}: no comparator subcircuit")
    devices = {}
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        devices[words[0]] = Device(words[0], words[1:])
    return match[1].split(), devices


class Unit:
    """One PCell transistor: strips alternate source and drain from the left."""

    def __init__(self, model, finger, length, fingers, drain, gate, source, label):
        self.model = model
        self.finger = snap(finger)
        self.length = length
        self.fingers = fingers
        self.strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        self.gate = gate
        self.label = label
        self.kind_name = "pmos" if "pmos" in model else "nmos"


def unit_of(device, parts=1):
    width = device.w / parts
    fingers = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    drain, gate, source, _ = device.nets
    return Unit(device.model, width / fingers, device.l, fingers, drain, gate, source, device.name)


class Ring:
    pass


class Layout:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit's PCell {name} is not available: set KLAYOUT_PATH")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, name, x, y):
        number = PIN_LAYERS[layer]
        half = WIRE / 2
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


class Row:
    """A row of transistors of one type; flipped rows face their diffusion upwards."""

    def __init__(self, name, kind, flipped, items):
        self.name = name
        self.kind = kind
        self.flipped = flipped
        self.items = items
        self.height = max(item.finger for item in items if isinstance(item, Unit))
        self.tracks = {"sd": {}, "gate": {}}
        self.terminals = {"sd": [], "gate": []}
        self.placed = []
        self.rings = []
        x = 0.0
        for item in items:
            if isinstance(item, Ring):
                self.rings.append(x + RING_GAP - GAP)
                x += 2 * RING_GAP + TAP - GAP
                continue
            self.placed.append((x, item))
            x += self.footprint(item) + GAP
        self.start, self.end = -0.6, x - GAP + 0.6
        self.y = 0.0

    @staticmethod
    def footprint(unit):
        return 0.3 + unit.fingers * (unit.length + 0.38)

    def collect(self):
        for x, unit in self.placed:
            pitch = unit.length + 0.38
            for index, net in enumerate(unit.strips):
                self.terminals["sd"].append((net, snap(x + 0.15 + index * pitch), 0.145))
            self.terminals["gate"].append((unit.gate, snap(x + 0.15 + unit.fingers * pitch / 2), unit.finger + 0.36))
        tie = "vss" if self.kind == "nmos" else "vdd"
        self.terminals["sd"].append((tie, self.start + 0.3, sum(SD_TAP) / 2))
        self.terminals["gate"].append((tie, self.start + 0.3, self.height + sum(GATE_TAP) / 2))

    def track_y(self, side, index):
        if side == "sd":
            return -(SD_FIRST + index * PITCH)
        return self.height + GATE_FIRST + index * PITCH

    def extent(self, side):
        count = max(len(set(self.tracks[side].values())) and max(self.tracks[side].values()) + 1, 0)
        if side == "sd":
            return SD_FIRST + max(count - 1, 0) * PITCH + 0.15
        return self.height + GATE_FIRST + max(count - 1, 0) * PITCH + 0.15

    def global_y(self, local):
        return self.y - local if self.flipped else self.y + local

    def bottom_side(self):
        return "gate" if self.flipped else "sd"

    def top_side(self):
        return "sd" if self.flipped else "gate"


def pair_rows(devices):
    side_a = [device for name, device in devices.items() if name.startswith("xinp")]
    side_b = [device for name, device in devices.items() if name.startswith("xinn")]
    if not side_a or len(side_a) != len(side_b):
        raise SystemExit("the input pair devices xinp* and xinn* are missing or unequal")
    per_side = sum(row.count("A") for row in PAIR_ROWS)
    length = side_a[0].l
    width = sum(device.w for device in side_a) / per_side
    units = {}
    for letter, group in (("A", side_a), ("B", side_b)):
        drain, gate, source, _ = group[0].nets
        units[letter] = Unit(group[0].model, width / 2, length, 2, drain, gate, source, group[0].name)
    dummy = Unit(side_a[0].model, width / 2, length, 2, "vss", "vss", "vss", "dummy")
    tail = unit_of(devices["xtail"], TAIL_UNITS)
    return [[dummy] + [units[letter] for letter in row] + [dummy, tail] for row in PAIR_ROWS]


def floorplan(devices):
    def units(*names):
        return [unit_of(devices[name]) for name in names]

    bits = range(4, -1, -1)
    drive_p = lambda side: [u for k in bits for u in units(f"xdrive{side}{k}pa", f"xdrive{side}{k}pb")]
    drive_n = lambda side: [u for k in bits for u in units(f"xdrive{side}{k}na", f"xdrive{side}{k}nb")]
    pair_low, pair_high = pair_rows(devices)
    ring = Ring()
    return [
        Row("drivers_p_pmos", "pmos", False, units(*(f"xtrimb{k}p" for k in bits)) + drive_p("p")),
        Row("drivers_p_nmos", "nmos", True, units(*(f"xtrimb{k}n" for k in bits)) + drive_n("p")),
        Row("core_p_pmos", "pmos", False, [ring] + units("xlatchpp") + [ring] +
            units("xresetop", "xresetip", "xsetp", "xqbarp1", "xqbarp2", "xreadyp1", "xreadyp2")),
        Row("core_p_nmos", "nmos", True, [ring] + units("xlatchnp") + [ring] + pair_low + [ring] +
            units("xsetn", "xqbarn1", "xqbarn2", "xreadyn1", "xreadyn2")),
        Row("core_n_nmos", "nmos", False, [ring] + units("xlatchnn") + [ring] + pair_high + [ring] +
            units("xclearn", "xqn1", "xqn2", "xreadyn3", "xreadyn4", "xrdyn")),
        Row("core_n_pmos", "pmos", True, [ring] + units("xlatchpn") + [ring] +
            units("xreseton", "xresetin", "xclearp", "xqp1", "xqp2", "xreadyp3", "xreadyp4", "xrdyp")),
        Row("drivers_n_nmos", "nmos", False, units("xtrimenn") + drive_n("n")),
        Row("drivers_n_pmos", "pmos", True, units("xtrimenp") + drive_p("n")),
    ]


def mirrored_pairs(rows):
    return [(rows[index], rows[len(rows) - 1 - index]) for index in range(len(rows) // 2)]


# tracks of the core that keep intp/intn and outp/outn mirror images of each other
TRACK_ORDER = {
    ("core_p_nmos", "sd"): ["tail", "intp", "intn", "outp"],
    ("core_n_nmos", "sd"): ["tail", "intn", "intp", "outn"],
    ("core_p_nmos", "gate"): ["inp", "inn", "clk", "outn", "outp"],
    ("core_n_nmos", "gate"): ["inn", "inp", "clk", "outp", "outn"],
    ("core_p_pmos", "sd"): ["outp", "intp"],
    ("core_n_pmos", "sd"): ["outn", "intn"],
    ("core_p_pmos", "gate"): ["outn", "clk", "outp"],
    ("core_n_pmos", "gate"): ["outp", "clk", "outn"],
}


class Array:
    """One side's trim capacitors: bit k has 2^k units, top plates under one TopMetal1 plate."""

    def __init__(self, side, devices, x0):
        self.side = side
        self.x0 = x0
        plates = {}
        for name, device in devices.items():
            match = re.fullmatch(rf"xtrim{side}(\d)_\d+", name)
            if match and device.model == "cap_cmim":
                self.top_net = device.nets[0]
                plates.setdefault(int(match[1]), []).append(device)
        counts = {bit: len(units) for bit, units in plates.items()}
        if sorted(counts) != list(range(5)) or any(counts[bit] != 2 ** bit for bit in counts):
            raise SystemExit(f"trim array {side}: expected 2^k units for bits 0 to 4, found {counts}")
        self.device = plates[0][0]
        self.w = self.device.w
        # the smallest square of the kit is a hair under the minimum MIM area, so the drawn unit is one grid step longer
        self.l = max(self.device.l, math.ceil(MIM_AREA / self.w / GRID - 1e-6) * GRID)
        self.pitch_x = snap(self.w + 2 * CAP_RIM + GAP)
        self.pitch_y = snap(self.l + 2 * CAP_RIM + GAP)
        self.nets = {bit: units[0].nets[1] for bit, units in plates.items()}
        # bit by column and row, nearest the core first
        self.slots = {}
        column = 0
        for bit in (4, 3, 2):
            for _ in range(2 ** bit // CAP_ROWS):
                self.slots.update({(column, row): bit for row in range(CAP_ROWS)})
                column += 1
        self.slots.update({(column, 0): 1, (column, 1): 1, (column, 2): 0})
        self.columns = column + 1
        self.width = self.columns * self.pitch_x - GAP
        self.tab_x = x0 + self.width + 1.1 + (2 * PITCH if side == "n" else 0)
        self.bus_x = {}
        for (column, row), bit in self.slots.items():
            centre = x0 + column * self.pitch_x + CAP_RIM + self.w / 2
            left, right = snap(centre - self.w / 2 - CAP_RIM / 2), snap(centre + self.w / 2 + CAP_RIM / 2)
            shared = sum(1 for (c, _), b in self.slots.items() if c == column and b != bit)
            self.bus_x.setdefault(bit, {})[column] = right if shared and bit == 0 else left

    def column_x(self):
        columns = {self.nets[bit]: max(xs.values()) for bit, xs in self.bus_x.items()}
        columns[self.top_net] = self.tab_x
        return columns

    def draw(self, lay, edge, sign):
        """edge is the plate edge nearest the core; sign is -1 for an array below it."""
        cell = lay.pcell("cmim", {"model": "cap_cmim", "w": f"{self.w:g}u", "l": f"{self.l:g}u"})
        join = edge - sign * 0.5
        def corner(column, row):
            near = edge + sign * (CAP_RIM + row * self.pitch_y)
            return snap(self.x0 + column * self.pitch_x + CAP_RIM), snap(near if sign > 0 else near - self.l)

        centre = lambda column, row: (0.0, snap(corner(column, row)[1] + self.l / 2))
        for (column, row), bit in self.slots.items():
            x, y = corner(column, row)
            lay.place(cell, x, y)
            y = centre(column, row)[1]
            bus = self.bus_x[bit][column]
            lay.square("via4", bus, y, VIA / 2)
        for bit, xs in self.bus_x.items():
            for column, bus in xs.items():
                rows = [row for (c, row), b in self.slots.items() if c == column and b == bit]
                far = centre(column, max(rows))[1]
                lay.box("m4", bus - WIRE / 2, far + sign * 0.145, bus + WIRE / 2, join - sign * 0.1)
            lay.box("m4", min(xs.values()) - WIRE / 2, join - 0.1, max(xs.values()) + WIRE / 2, join + 0.1)
        far_edge = edge + sign * self.extent()
        lay.box("tm1", self.x0, edge, self.x0 + self.width, far_edge)
        tab_y = edge + sign * 1.0
        lay.box("tm1", self.x0 + self.width, tab_y - 0.85, self.tab_x + 0.85, tab_y + 0.85)
        lay.square("topvia1", self.tab_x, tab_y, 0.21)
        lay.square("m5", self.tab_x, tab_y, 0.31)
        lay.square("via4", self.tab_x, tab_y, VIA / 2)
        lay.box("m4", self.tab_x - WIRE / 2, tab_y + sign * 0.145, self.tab_x + WIRE / 2, join - sign * 0.1)
        return {net: join for net in self.column_x()}

    def extent(self):
        return CAP_ROWS * self.pitch_y - GAP


def allocate_columns(nets, fixed, ordinals):
    """One Metal4 column per net that leaves its half-channel; columns whose spans overlap keep a pitch apart."""
    columns = dict(fixed)
    spans = {net: (min(ordinals[net]), max(ordinals[net])) for net in ordinals}

    def free(net, x):
        low, high = spans[net]
        for other, position in columns.items():
            other_low, other_high = spans[other]
            if low <= other_high and other_low <= high and abs(position - x) < PITCH - 1e-6:
                return False
        return True

    wanted = sorted((net for net in ordinals if len(set(ordinals[net])) > 1 and net not in columns),
                    key=lambda net: (-(spans[net][1] - spans[net][0]), net))
    for net in wanted:
        xs = sorted(nets[net])
        centre = PITCH / 2 + round((xs[len(xs) // 2] - PITCH / 2) / PITCH) * PITCH
        for step in range(400):
            x = centre + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
            if free(net, x):
                columns[net] = snap(x)
                break
        else:
            raise SystemExit(f"no free Metal4 column for {net}")
    return columns


def assign_tracks(row, side, columns):
    intervals = {}
    for net, x, _ in row.terminals[side]:
        intervals.setdefault(net, []).append(x)
    for net in intervals:
        if net in columns:
            intervals[net].append(columns[net])
        low, high = min(intervals[net]) - 0.15, max(intervals[net]) + 0.15
        # a track with one via still needs the minimum Metal3 area
        grow = max(0.0, 0.75 - (high - low)) / 2
        intervals[net] = (snap(low - grow), snap(high + grow))
    used = {}
    order = [net for net in TRACK_ORDER.get((row.name, side), []) if net in intervals]
    for index, net in enumerate(order):
        row.tracks[side][net] = index
        used.setdefault(index, []).append(intervals[net])
    for net in sorted(set(intervals) - set(order), key=lambda net: intervals[net]):
        low, high = intervals[net]
        index = len(order)
        while any(low < other_high + 0.3 and other_low < high + 0.3 for other_low, other_high in used.get(index, [])):
            index += 1
        row.tracks[side][net] = index
        used.setdefault(index, []).append(intervals[net])
    return intervals


def draw_taps(lay, row):
    """Substrate or well ties along both edges of the row, closed into rings where the row has them."""
    low, high = SD_TAP[0], row.height + GATE_TAP[1]
    strips = [(row.start, SD_TAP[0], row.end, SD_TAP[1]),
              (row.start, row.height + GATE_TAP[0], row.end, row.height + GATE_TAP[1])]
    strips += [(x, low, x + TAP, high) for x in row.rings]
    g = row.global_y
    for x1, y1, x2, y2 in strips:
        lay.box("activ", x1, g(y1), x2, g(y2))
        lay.box("m1", x1 + 0.05, g(y1 + 0.05), x2 - 0.05, g(y2 - 0.05))
        if row.kind == "nmos":
            lay.box("psd", x1 - 0.03, g(y1 - 0.03), x2 + 0.03, g(y2 + 0.03))
        along_x = x2 - x1 > y2 - y1
        length = (x2 - x1) if along_x else (y2 - y1)
        if not along_x:
            # the ring's own contacts stop short of the strips' contacts
            y1, y2 = y1 + TAP + 0.18, y2 - TAP - 0.18
            length = y2 - y1 + 0.3
        count = int((length - 0.3) / 0.36) + 1
        offset = (length - (count - 1) * 0.36) / 2
        for index in range(count):
            if along_x:
                lay.square("cont", snap(x1 + offset + index * 0.36), g((y1 + y2) / 2), 0.08)
            else:
                lay.square("cont", (x1 + x2) / 2, g(snap(y1 - 0.15 + offset + index * 0.36)), 0.08)
    for y in (sum(SD_TAP) / 2, row.height + sum(GATE_TAP) / 2):
        lay.square("via1", row.start + 0.3, g(y), VIA / 2)
    if row.kind == "pmos":
        lay.box("nwell", row.start - 0.24, g(low - 0.24), row.end + 0.24, g(high + 0.24))


def draw_unit(lay, row, x, unit):
    cell = lay.pcell(unit.kind_name, {"model": unit.model, "w": f"{unit.finger * unit.fingers:.3f}u",
                                       "l": f"{unit.length:g}u", "ng": str(unit.fingers)})
    lay.place(cell, x, row.y, mirror=row.flipped)
    g = row.global_y
    pitch = unit.length + 0.38
    for index in range(unit.fingers + 1):
        xs = x + 0.15 + index * pitch
        lay.box("m1", xs - 0.105, g(-0.16), xs + 0.105, g(0.29))
        lay.square("via1", xs, g(0.145), VIA / 2)
    xg = x + 0.15 + unit.fingers * pitch / 2
    f = unit.finger
    first, last = x + 0.34, x + 0.34 + unit.length + (unit.fingers - 1) * pitch
    lay.box("poly", min(first, xg - 0.15), g(f + 0.18), max(last, xg + 0.15), g(f + 0.51))
    lay.box("cont", xg - 0.08, g(f + 0.28), xg + 0.08, g(f + 0.44))
    lay.box("m1", xg - 0.145, g(f + 0.23), xg + 0.145, g(f + 0.55))
    lay.square("via1", xg, g(f + 0.36), VIA / 2)


def draw_wiring(lay, row, columns):
    g = row.global_y
    for side in ("sd", "gate"):
        for net, x, start in row.terminals[side]:
            end = row.track_y(side, row.tracks[side][net])
            lay.box("m2", x - WIRE / 2, g(start + (0.145 if end < start else -0.145)),
                    x + WIRE / 2, g(end - (0.145 if end < start else -0.145)))
            lay.square("via2", x, g(end), VIA / 2)
        for net, (low, high) in row.intervals[side].items():
            y = g(row.track_y(side, row.tracks[side][net]))
            lay.box("m3", low, y - WIRE / 2, high, y + WIRE / 2)
            if net in columns:
                lay.square("via3", columns[net], y, VIA / 2)


def build():
    ports, devices = read_schematic(SCHEMATIC)
    lay = Layout()
    rows = floorplan(devices)
    for low, high in mirrored_pairs(rows):
        low.height = high.height = max(low.height, high.height)
    for row in rows:
        row.collect()

    arrays = {"p": Array("p", devices, 0.0), "n": Array("n", devices, 0.0)}
    top = 2 * len(rows) + 1
    ordinals, xs = {}, {}
    for index, row in enumerate(rows):
        for side in ("sd", "gate"):
            ordinal = 2 * index + (1 if side == row.bottom_side() else 2)
            for net, x, _ in row.terminals[side]:
                ordinals.setdefault(net, []).append(ordinal)
                xs.setdefault(net, []).append(x)
    fixed = {}
    for ordinal, array in ((0, arrays["p"]), (top, arrays["n"])):
        for net, x in array.column_x().items():
            ordinals.setdefault(net, []).append(ordinal)
            fixed[net] = x
    fixed["vss"], fixed["vdd"] = -1.6, -2.1
    columns = allocate_columns(xs, fixed, ordinals)

    for row in rows:
        row.intervals = {side: assign_tracks(row, side, columns) for side in ("sd", "gate")}
    for low, high in mirrored_pairs(rows):
        for low_side, high_side in ((low.bottom_side(), high.top_side()), (low.top_side(), high.bottom_side())):
            count = max(max(row.tracks[side].values(), default=-1) for row, side in ((low, low_side), (high, high_side)))
            low.reserved = getattr(low, "reserved", {})
            high.reserved = getattr(high, "reserved", {})
            low.reserved[low_side] = high.reserved[high_side] = count + 1

    def reach(row, side):
        count = row.reserved[side]
        base = SD_FIRST if side == "sd" else row.height + GATE_FIRST
        return base + max(count - 1, 0) * PITCH + 0.15

    middle = len(rows) // 2
    below, above = rows[middle - 1], rows[middle]
    below.y = -(reach(below, below.top_side()) + ROW_SEPARATION / 2)
    above.y = reach(above, above.bottom_side()) + ROW_SEPARATION / 2
    for index in range(middle - 2, -1, -1):
        rows[index].y = (rows[index + 1].y - reach(rows[index + 1], rows[index + 1].bottom_side())
                         - ROW_SEPARATION - reach(rows[index], rows[index].top_side()))
    for index in range(middle + 1, len(rows)):
        rows[index].y = (rows[index - 1].y + reach(rows[index - 1], rows[index - 1].top_side())
                         + ROW_SEPARATION + reach(rows[index], rows[index].bottom_side()))
    for row in rows:
        row.y = snap(row.y)

    edge = snap(rows[0].y - reach(rows[0], rows[0].bottom_side()) - 1.2)
    reaches = {}
    for net, y in arrays["p"].draw(lay, edge, -1).items():
        reaches.setdefault(net, []).append(y)
    for net, y in arrays["n"].draw(lay, -edge, 1).items():
        reaches.setdefault(net, []).append(y)

    for row in rows:
        draw_taps(lay, row)
        for x, unit in row.placed:
            draw_unit(lay, row, x, unit)
        draw_wiring(lay, row, columns)
        for side in ("sd", "gate"):
            for net, index in row.tracks[side].items():
                reaches.setdefault(net, []).append(row.global_y(row.track_y(side, index)))
    for net, x in columns.items():
        ys = reaches[net]
        lay.box("m4", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)

    for port in ports:
        if port in columns:
            ys = sorted(reaches[port])
            lay.label("m4", port, columns[port], ys[len(ys) // 2])
            continue
        for row in rows:
            for side in ("sd", "gate"):
                if port in row.tracks[side]:
                    low, high = row.intervals[side][port]
                    lay.label("m3", port, (low + high) / 2, row.global_y(row.track_y(side, row.tracks[side][port])))
                    break
            else:
                continue
            break
        else:
            raise SystemExit(f"port {port} is not wired")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    lay.layout.write(str(OUTPUT))
    box = lay.top.dbbox()
    print(f"comparator: {box.width():.2f} x {box.height():.2f} um, {len(devices)} devices, written to {OUTPUT}")


build()
