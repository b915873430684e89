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
# the core rows have no tie on the gate side, so their gate tracks start nearer the gates
BARE_GATE_FIRST = 0.9
ROW_SEPARATION = 0.5
# the drivers' tracks keep off the outer tracks of the latch nodes
CORE_SEPARATION = 2.0

# input pair rows, A on inp and B on inn, between dummies and after the tail, whose gate then meets the
# resets' clock column without a long track
PAIR_ROWS = ("ABBA", "BAAB")
TAIL_UNITS = 2

# trim array by column, nearest the core first: bit 4 at the sides and the small bits in the middle
CAP_COLUMNS = [(4, 4, 4, 4), (4, 4, 4, 4), (3, 3, 3, 3), (2, 2, 2, 2), (1, 1, 0, None), (3, 3, 3, 3),
               (4, 4, 4, 4), (4, 4, 4, 4)]
CAP_ROWS = 4
CAP_RIM = 0.6
# plates are wide lines, which need more than the plain Metal5 space beside them
WIDE_GAP = 0.24
MIM_AREA = 1.30


class LayoutError(Exception):
    """Raised rather than SystemExit, which KLayout's -zz ends with status 0."""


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
        raise LayoutError(f"{path}: no comparator subcircuit")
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


class Align:
    """Rows that share an alignment start what follows it at the same x."""

    def __init__(self, key, space=0.0):
        self.key = key
        self.space = space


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
                raise LayoutError(f"the kit's PCell {name} is not available: set KLAYOUT_PATH")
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


class Space:
    def __init__(self, width):
        self.width = width


class Row:
    """A row of transistors of one type; flipped rows face their diffusion upwards."""

    def __init__(self, name, kind, flipped, items, gate_ties=True):
        self.name = name
        self.gate_ties = gate_ties
        self.kind = kind
        self.flipped = flipped
        self.items = items
        self.height = max(item.finger for item in items if isinstance(item, Unit))
        self.tracks = {"sd": {}, "gate": {}}
        self.terminals = {"sd": [], "gate": []}
        self.y = 0.0
        self.place({})

    def place(self, anchors):
        """Places the items from the left; returns the x reached at each alignment."""
        self.placed, self.rings, reached = [], [], {}
        x = 0.0
        for item in self.items:
            if isinstance(item, Align):
                x = reached[item.key] = max(x + item.space, anchors.get(item.key, x + item.space))
                if item.key == "zone":
                    self.zone = x
            elif isinstance(item, Space):
                x += item.width
            elif isinstance(item, Ring):
                self.rings.append(snap(x + RING_GAP - GAP))
                x += 2 * RING_GAP + TAP - GAP
            else:
                self.placed.append((snap(x), item))
                x += self.footprint(item) + GAP
        first = min([x for x, _ in self.placed] + [x - RING_GAP + GAP for x in self.rings])
        self.start, self.end = snap(first - 0.6), snap(x - GAP + 0.6)
        return reached

    def shift(self, distance):
        self.placed = [(snap(x + distance), unit) for x, unit in self.placed]
        self.rings = [snap(x + distance) for x in self.rings]
        self.start, self.end = snap(self.start + distance), snap(self.end + distance)

    @staticmethod
    def footprint(unit):
        return 0.3 + unit.fingers * (unit.length + 0.38)

    @property
    def tie(self):
        return "vss" if self.kind == "nmos" else "vdd"

    def collect(self):
        """Terminals on the row's own supply join its tie strips in Metal1 and need no track."""
        for x, unit in self.placed:
            pitch = unit.length + 0.38
            for index, net in enumerate(unit.strips):
                if net != self.tie:
                    self.terminals["sd"].append((net, snap(x + 0.15 + index * pitch), 0.145))
            if unit.gate != self.tie:
                self.terminals["gate"].append((unit.gate, snap(x + 0.15 + unit.fingers * pitch / 2),
                                               unit.finger + 0.36))
        self.terminals["sd"].append((self.tie, self.start + 0.3, sum(SD_TAP) / 2))
        if self.gate_ties:
            self.terminals["gate"].append((self.tie, self.start + 0.3, self.height + sum(GATE_TAP) / 2))

    def track_y(self, side, index):
        if side == "sd":
            return -(SD_FIRST + index * PITCH)
        return self.height + (GATE_FIRST if self.gate_ties else BARE_GATE_FIRST) + index * PITCH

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
        raise LayoutError("the input pair devices xinp* and xinn* are missing or unequal")
    per_side = sum(row.count("A") for row in PAIR_ROWS)
    length = side_a[0].l
    width = sum(device.w for device in side_a) / per_side
    units = {}
    for letter, group in (("A", side_a), ("B", side_b)):
        drain, gate, source, _ = group[0].nets
        units[letter] = Unit(group[0].model, width / 2, length, 2, drain, gate, source, group[0].name)
    dummy = Unit(side_a[0].model, width / 2, length, 2, "vss", "vss", "vss", "dummy")
    tail = unit_of(devices["xtail"], TAIL_UNITS)
    return [[tail, dummy] + [units[letter] for letter in row] + [dummy] for row in PAIR_ROWS]


def floorplan(devices, bits):
    """Rows from the bottom; bits lists the trim bits in the order of their plates' columns."""
    def units(*names):
        return [unit_of(devices[name]) for name in names]

    def drivers(side, kind):
        """Each bit's group, with its inverter on the p side, behind an alignment to its plate's column."""
        items = []
        for k in bits:
            names = ([f"xtrimb{k}{kind[0]}"] if side == "p" else []) + [f"xdrive{side}{k}{kind[0]}{x}" for x in "ab"]
            items += [Align(f"bit{k}")] + units(*names)
        return items
    pair_low, pair_high = pair_rows(devices)
    # the logic keeps its columns clear of the latch nodes' tracks, and the gap beside the latch takes the
    # columns that cross the middle
    ring, core, zone = Ring(), Align("core", 1.0), Align("zone")
    gap = Space((len(CROSSING) - 1) * 2 * PITCH + 2 * ZONE_MARGIN)
    rows = [
        Row("drivers_p_pmos", "pmos", False, drivers("p", "pmos")),
        Row("drivers_p_nmos", "nmos", True, drivers("p", "nmos")),
        Row("core_p_pmos", "pmos", False, units("xqbarp1", "xqbarp2", "xreadyp1", "xreadyp2") + [core] +
            units("xsetp") + [ring] + units("xlatchpp") + [ring, zone, gap, ring] + units("xresetop", "xresetip"),
            gate_ties=False),
        Row("core_p_nmos", "nmos", True, units("xqbarn1", "xqbarn2", "xreadyn1", "xreadyn2") + [core] +
            units("xsetn") + [ring] + units("xlatchnp") + [ring, zone, gap, ring] + pair_low + [ring],
            gate_ties=False),
        Row("core_n_nmos", "nmos", False, units("xqn1", "xqn2", "xreadyn3", "xreadyn4", "xrdyn") + [core] +
            units("xclearn") + [ring] + units("xlatchnn") + [ring, zone, gap, ring] + pair_high + [ring],
            gate_ties=False),
        Row("core_n_pmos", "pmos", True, units("xqp1", "xqp2", "xreadyp3", "xreadyp4", "xrdyp") + [core] +
            units("xclearp") + [ring] + units("xlatchpn") + [ring, zone, gap, ring] + units("xreseton", "xresetin"),
            gate_ties=False),
        Row("drivers_n_nmos", "nmos", False, drivers("n", "nmos") + units("xtrimenn")),
        Row("drivers_n_pmos", "pmos", True, drivers("n", "pmos") + units("xtrimenp")),
    ]
    anchors = {}
    for row in rows:
        for key, x in row.place({}).items():
            anchors[key] = max(anchors.get(key, x), x)
    for row in rows:
        row.place(anchors)
    return rows


def mirrored_pairs(rows):
    return [(rows[index], rows[len(rows) - 1 - index]) for index in range(len(rows) // 2)]


# tracks of the core halves, nearest the row first; nets in one group share a track at different x, and the other
# half takes the mirror images in the same order
TRACK_ORDER = {
    ("core_p_nmos", "sd"): [("set", "intp"), ("outp",), ("intn",), ("tail",)],
    ("core_p_nmos", "gate"): [("outn", "clk"), ("outp", "inp"), ("inn",)],
    ("core_p_pmos", "sd"): [("set", "outp", "intp")],
    ("core_p_pmos", "gate"): [("clk", "outn"), ("outp",)],
}


# Metal4 columns keep two pitches from these nets' columns, and the logic's columns three pitches from each other
CRITICAL = {"intp", "intn", "outp", "outn"}
LOGIC = {"set", "clear", "q", "qbar", "ready1", "readyb", "rdy"}
SPACED = CRITICAL | (LOGIC - {"rdy"}) | {"trimenb", "vref", "trim0", "trim1", "trim2", "trim3", "trim4"}
MIRRORED = {"intp": "intn", "outp": "outn", "inp": "inn", "set": "clear", "qbar": "q"}
PARTNER = {**MIRRORED, **{n: p for p, n in MIRRORED.items()}}
TRACK_ORDER.update({(name.replace("_p_", "_n_"), side): [tuple(PARTNER.get(net, net) for net in group)
                                                          for group in groups]
                    for (name, side), groups in list(TRACK_ORDER.items())})
FIRST = {"tail", "clk", "set", "clear"}
# supplies take the outer tracks, so that the short local tracks sit nearest the rows
LONG = {"vdd", "vss", "vref", "trimenb"}
# The columns across the middle stand in a gap of the core rows, where only tracks pass, in an order that the
# mirror maps onto its reverse, so that each sees the image of its partner's surroundings.
CROSSING = ["inp", "intp", "outp", "outn", "intn", "inn"]
# the gap keeps its columns this far from the rings on either side, and other columns keep off the gap
ZONE_MARGIN = 0.75
ZONE_CLEARANCE = 3.0

# each latch node gets a column on its own side and one across the middle, so that the two sides are mirror images
SPLITS = {
    "intp": [("core_p_pmos.sd", "core_p_nmos.sd"), ("core_p_nmos.sd", "core_n_nmos.sd")],
    "intn": [("core_n_nmos.sd", "core_n_pmos.sd"), ("core_p_nmos.sd", "core_n_nmos.sd")],
    "outp": [("core_p_pmos.sd", "core_p_nmos.sd"), ("core_p_nmos.sd", "core_n_pmos.gate")],
    "outn": [("core_n_nmos.sd", "core_n_pmos.sd"), ("core_p_pmos.gate", "core_n_nmos.sd")],
    "inp": [("array_p", "core_p_nmos.gate"), ("core_p_nmos.gate", "core_n_nmos.gate")],
    "inn": [("core_n_nmos.gate", "array_n"), ("core_p_nmos.gate", "core_n_nmos.gate")],
}


class Array:
    """One side's trim capacitors under one TopMetal1 plate, bit k in 2^k units with a plate each."""

    def __init__(self, side, devices, x0):
        self.x0 = x0
        plates = {}
        for name, device in devices.items():
            match = re.fullmatch(rf"xtrim{side}(\d)_\d+", name)
            if match and device.model == "cap_cmim":
                self.top_net = device.nets[0]
                plates.setdefault(int(match[1]), []).append(device)
        counts = {bit: len(units) for bit, units in plates.items()}
        wanted = {bit: sum(1 for column in CAP_COLUMNS for slot in column if slot == bit) for bit in counts}
        if counts != wanted:
            raise LayoutError(f"trim array {side}: {counts} units by bit, the floorplan has {wanted}")
        self.nets = {bit: units[0].nets[1] for bit, units in plates.items()}
        self.w = plates[0][0].w
        # the smallest square of the kit is a hair under the minimum MIM area, so the drawn unit is one grid step longer
        self.l = max(plates[0][0].l, math.ceil(MIM_AREA / self.w / GRID - 1e-6) * GRID)
        self.pitch_x = snap(self.w + 2 * CAP_RIM + WIDE_GAP)
        self.pitch_y = snap(self.l + 2 * CAP_RIM + WIDE_GAP)
        self.width = len(CAP_COLUMNS) * self.pitch_x - WIDE_GAP
        self.tab_x = snap(x0 + self.width + 1.1)
        self.bus_x = {}
        for column, slots in enumerate(CAP_COLUMNS):
            centre = x0 + column * self.pitch_x + CAP_RIM + self.w / 2
            for bit in set(slots) - {None}:
                rim = 1 if bit == min(set(slots) - {None}) and len(set(slots) - {None}) > 1 else -1
                self.bus_x.setdefault(bit, {})[column] = snap(centre + rim * (self.w + CAP_RIM) / 2)
        middle = x0 + self.width / 2
        self.column_x = {self.nets[bit]: min(xs.values(), key=lambda x: (abs(x - middle), x))
                         for bit, xs in self.bus_x.items()}
        self.column_x[self.top_net] = self.tab_x

    def draw(self, lay, edge, sign):
        """edge is the plate edge nearest the core; sign is -1 for an array below it. Returns where each net's
        column starts."""
        cell = lay.pcell("cmim", {"model": "cap_cmim", "w": f"{self.w:g}u", "l": f"{self.l:g}u"})
        start = edge - sign * 0.5
        joins = [bit for bit in sorted(self.bus_x, reverse=True) if len(self.bus_x[bit]) > 1]

        def lower(row):
            near = edge + sign * (CAP_RIM + row * self.pitch_y)
            return snap(near if sign > 0 else near - self.l)

        for column, slots in enumerate(CAP_COLUMNS):
            for row, bit in enumerate(slots):
                if bit is None:
                    continue
                lay.place(cell, snap(self.x0 + column * self.pitch_x + CAP_RIM), lower(row))
                lay.square("via4", self.bus_x[bit][column], snap(lower(row) + self.l / 2), VIA / 2)
        for bit, xs in self.bus_x.items():
            level = start - sign * PITCH * joins.index(bit) if bit in joins else start
            for column, bus in xs.items():
                far = max(row for row, slot in enumerate(CAP_COLUMNS[column]) if slot == bit)
                lay.box("m4", bus - WIRE / 2, snap(lower(far) + self.l / 2) + sign * 0.145, bus + WIRE / 2,
                        level - sign * 0.145)
                if bit in joins:
                    lay.square("via3", bus, level, VIA / 2)
            if bit in joins:
                lay.box("m3", min(xs.values()) - 0.15, level - WIRE / 2, max(xs.values()) + 0.15, level + WIRE / 2)
        lay.box("tm1", self.x0, edge, self.x0 + self.width, edge + sign * self.extent())
        tab_y = edge + sign * 1.0
        lay.box("tm1", self.x0 + self.width, tab_y - 0.85, self.tab_x + 0.85, tab_y + 0.85)
        lay.square("topvia1", self.tab_x, tab_y, 0.21)
        lay.square("m5", self.tab_x, tab_y, 0.31)
        lay.square("via4", self.tab_x, tab_y, VIA / 2)
        lay.box("m4", self.tab_x - WIRE / 2, tab_y + sign * 0.145, self.tab_x + WIRE / 2, start)
        return {net: start for net in self.column_x}

    def extent(self):
        return CAP_ROWS * self.pitch_y - WIDE_GAP


class Column:
    def __init__(self, net, low, high, x=None):
        self.net, self.low, self.high, self.x = net, low, high, x

    def serves(self, ordinal):
        return self.low <= ordinal <= self.high


def allocate_columns(columns, wanted, partners, mirror, keep_out, core):
    """Metal4 columns: those whose spans overlap keep a pitch apart, or more beside the spaced nets; a net's mirror
    image takes the same place where their spans allow; none but the crossing columns
    stand near the gap in the core rows."""

    def free(column, x):
        if keep_out[0] < x < keep_out[1] and column.low <= core[1] and core[0] <= column.high:
            return False
        for other in columns:
            apart = PITCH
            if column.net in SPACED or other.net in SPACED:
                apart = 2 * PITCH
            if column.net in LOGIC and other.net in LOGIC:
                apart = 3 * PITCH
            if column.low <= other.high and other.low <= column.high and abs(other.x - x) < apart - 1e-6:
                return False
        return True

    for column in wanted:
        partner = next((other for other in columns if other.net == partners.get(column.net)
                        and (other.low, other.high) == mirror(column.low, column.high)), None)
        if partner is not None and free(column, partner.x):
            column.x = partner.x
        else:
            near = sorted(column.near)
            centre = PITCH / 2 + round((near[len(near) // 2] - PITCH / 2) / PITCH) * PITCH
            for step in range(400):
                x = snap(centre + (step + 1) // 2 * PITCH * (1 if step % 2 else -1))
                if free(column, x):
                    column.x = x
                    break
            else:
                raise LayoutError(f"no free Metal4 column for {column.net}")
        columns.append(column)
    return columns


def track_spans(row, side, columns):
    """x extent of each net's track: its stubs and the columns it meets here."""
    intervals = {}
    for net, x, _ in row.terminals[side]:
        intervals.setdefault(net, []).append(x)
    for column in columns:
        if column.net in intervals and column.serves(row.ordinal[side]):
            intervals[column.net].append(column.x)
    for net in intervals:
        low, high = min(intervals[net]) - 0.15, max(intervals[net]) + 0.15
        # a track with one via still needs the minimum Metal3 area
        grow = max(0.0, 0.75 - (high - low)) / 2
        intervals[net] = (snap(low - grow), snap(high + grow))
    return intervals


def assign_tracks(row, side):
    """Ordered nets take their tracks; the others fill any track where they fit, from the row outwards."""
    intervals = row.intervals[side]
    used = {}
    groups = [[net for net in group if net in intervals] for group in TRACK_ORDER.get((row.name, side), [])]
    order = [net for group in groups for net in group]
    for index, group in enumerate(group for group in groups if group):
        for net in group:
            low, high = intervals[net]
            if any(low < other_high + 0.3 and other_low < high + 0.3 for other_low, other_high in used.get(index, [])):
                raise LayoutError(f"{net} overlaps another net of its group on track {index} of {row.name} {side}")
            row.tracks[side][net] = index
            used.setdefault(index, []).append(intervals[net])
    for net in sorted(set(intervals) - set(order), key=lambda net: (net in LONG, intervals[net])):
        low, high = intervals[net]
        index = 0
        while any(low < other_high + 0.3 and other_low < high + 0.3 for other_low, other_high in used.get(index, [])):
            index += 1
        row.tracks[side][net] = index
        used.setdefault(index, []).append(intervals[net])


def draw_taps(lay, row):
    """Substrate or well ties along both edges of the row, closed into rings where the row has them."""
    low, high = SD_TAP[0], row.height + (GATE_TAP[1] if row.gate_ties else 0.0)
    strips = [(row.start, SD_TAP[0], row.end, SD_TAP[1])]
    if row.gate_ties:
        strips.append((row.start, row.height + GATE_TAP[0], row.end, row.height + GATE_TAP[1]))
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
    lay.square("via1", row.start + 0.3, g(sum(SD_TAP) / 2), VIA / 2)
    if row.gate_ties:
        lay.square("via1", row.start + 0.3, g(row.height + sum(GATE_TAP) / 2), VIA / 2)
    if row.kind == "pmos":
        top = high if row.gate_ties else row.height + 0.55
        lay.box("nwell", row.start - 0.24, g(low - 0.24), row.end + 0.24, g(top + 0.24))


def draw_unit(lay, row, x, unit):
    cell = lay.pcell(unit.kind_name, {"model": unit.model, "w": f"{unit.finger * unit.fingers:.3f}u",
                                       "l": f"{unit.length:g}u", "ng": str(unit.fingers)})
    lay.place(cell, x, row.y, mirror=row.flipped)
    g = row.global_y
    pitch = unit.length + 0.38
    for index, net in enumerate(unit.strips):
        xs = x + 0.15 + index * pitch
        if net == row.tie:
            lay.box("m1", xs - 0.105, g(SD_TAP[1] - 0.1), xs + 0.105, g(0.29))
            continue
        lay.box("m1", xs - 0.105, g(-0.16), xs + 0.105, g(0.29))
        lay.square("via1", xs, g(0.145), VIA / 2)
    xg = x + 0.15 + unit.fingers * pitch / 2
    f = unit.finger
    first, last = x + 0.34, x + 0.34 + unit.length + (unit.fingers - 1) * pitch
    lay.box("poly", min(first, xg - 0.15), g(f + 0.18), max(last, xg + 0.15), g(f + 0.51))
    lay.box("cont", xg - 0.08, g(f + 0.28), xg + 0.08, g(f + 0.44))
    if unit.gate != row.tie:
        lay.box("m1", xg - 0.145, g(f + 0.23), xg + 0.145, g(f + 0.55))
        lay.square("via1", xg, g(f + 0.36), VIA / 2)
    elif row.gate_ties:
        lay.box("m1", xg - 0.145, g(f + 0.23), xg + 0.145, g(row.height + GATE_TAP[0] + 0.1))
    else:
        # a dummy's gate joins its middle strip, which is on the same supply
        if unit.fingers % 2 or unit.strips[unit.fingers // 2] != row.tie:
            raise LayoutError(f"{unit.label}: a gate on the supply needs a tie on the gate side")
        lay.box("m1", xg - 0.105, g(0.0), xg + 0.105, g(f + 0.3))
        lay.box("m1", xg - 0.145, g(f + 0.23), xg + 0.145, g(f + 0.55))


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
            for column in columns:
                if column.net == net and column.serves(row.ordinal[side]):
                    lay.square("via3", column.x, y, VIA / 2)
                    column.reach.append(y)


def build():
    ports, devices = read_schematic(SCHEMATIC)
    lay = Layout()
    local = Array("p", devices, 0.0)
    bits = sorted(local.nets, key=lambda bit: local.column_x[local.nets[bit]])
    rows = floorplan(devices, bits)
    dummies = [(x, unit) for row in rows if row.name == "core_p_nmos" for x, unit in row.placed if unit.label == "dummy"]
    centre = (dummies[0][0] + dummies[-1][0] + Row.footprint(dummies[-1][1])) / 2
    arrays = {side: Array(side, devices, snap(centre - local.width / 2)) for side in ("p", "n")}
    # each bit's drivers stand over the column of its plate
    for side in ("p", "n"):
        group = [row for row in rows if row.name.startswith(f"drivers_{side}")]
        widths = {}
        for row in group:
            key = None
            for item in row.items:
                if isinstance(item, Align):
                    key = item.key
                elif isinstance(item, Unit) and key:
                    widths[(row.name, key)] = widths.get((row.name, key), -GAP) + Row.footprint(item) + GAP
        anchors = {}
        for bit, net in arrays[side].nets.items():
            wide = max(widths.get((row.name, f"bit{bit}"), 0) for row in group)
            anchors[f"bit{bit}"] = snap(arrays[side].column_x[net] - wide / 2)
        for _ in range(2):
            for row in group:
                for key, x in row.place(anchors).items():
                    anchors[key] = max(anchors[key], x)
    for low, high in mirrored_pairs(rows):
        low.height = high.height = max(low.height, high.height)
    for row in rows:
        row.collect()

    zone = rows[len(rows) // 2].zone + ZONE_MARGIN
    crossing = {net: snap(zone + index * 2 * PITCH) for index, net in enumerate(CROSSING)}
    keep_out = (min(crossing.values()) - ZONE_CLEARANCE, max(crossing.values()) + ZONE_CLEARANCE)
    top = 2 * len(rows) + 1
    place = {"array_p": 0, "array_n": top}
    ordinals, xs = {}, {}
    for index, row in enumerate(rows):
        row.ordinal = {side: 2 * index + (1 if side == row.bottom_side() else 2) for side in ("sd", "gate")}
        for side in ("sd", "gate"):
            place[f"{row.name}.{side}"] = row.ordinal[side]
            for net, x, _ in row.terminals[side]:
                ordinals.setdefault(net, set()).add(row.ordinal[side])
                xs.setdefault(net, {}).setdefault(row.ordinal[side], []).append(x)
    for ordinal, array in ((0, arrays["p"]), (top, arrays["n"])):
        for net in array.column_x:
            ordinals.setdefault(net, set()).add(ordinal)

    def span(net, low=None, high=None):
        column = Column(net, place[low] if low else min(ordinals[net]), place[high] if high else max(ordinals[net]))
        column.near = [x for ordinal, found in xs.get(net, {}).items() if column.serves(ordinal) for x in found]
        return column

    columns = []
    for ordinal, array in ((0, arrays["p"]), (top, arrays["n"])):
        for net, x in array.column_x.items():
            plan = SPLITS.get(net, [(None, None)])[0]
            columns.append(span(net, *plan))
            columns[-1].x = x
    bus = ["vss", "vdd"]
    for net in crossing:
        column = span(net, *SPLITS[net][1])
        column.x = crossing[net]
        columns.append(column)
    left = min(row.start for row in rows) - 1.0
    for index, net in enumerate(bus):
        column = span(net)
        column.x = snap(min([left] + [other.x for other in columns]) - (PITCH if index else 0))
        columns.append(column)
    wanted = [span(net, low, high) for net, plans in SPLITS.items() for low, high in plans
              if not any(column.net == net and (column.low, column.high) == (place[low], place[high])
                         for column in columns)]
    planned = {column.net for column in columns} | set(SPLITS)
    rest = [span(net) for net in ordinals if net not in planned and len(ordinals[net]) > 1]
    wanted += sorted(rest, key=lambda column: (column.net not in FIRST, column.low - column.high, column.net))
    core = (place["core_p_pmos.sd"], place["core_n_pmos.sd"])
    columns = allocate_columns(columns, wanted, PARTNER, lambda low, high: (top - high, top - low), keep_out, core)
    for column in columns:
        column.reach = []

    for row in rows:
        row.intervals = {side: track_spans(row, side, columns) for side in ("sd", "gate")}
    halves = [pair for low, high in mirrored_pairs(rows)
              for pair in (((low, low.bottom_side()), (high, high.top_side())),
                           ((low, low.top_side()), (high, high.bottom_side())))]
    for (low, low_side), (high, high_side) in halves:
        # ordered tracks span the same x as their images, whatever their columns
        for net in [net for group in TRACK_ORDER.get((low.name, low_side), []) for net in group]:
            image = PARTNER.get(net, net)
            if net in low.intervals[low_side] and image in high.intervals[high_side]:
                (a1, b1), (a2, b2) = low.intervals[low_side][net], high.intervals[high_side][image]
                low.intervals[low_side][net] = high.intervals[high_side][image] = (min(a1, a2), max(b1, b2))
    for row in rows:
        for side in ("sd", "gate"):
            assign_tracks(row, side)
    for low, high in mirrored_pairs(rows):
        for low_side, high_side in ((low.bottom_side(), high.top_side()), (low.top_side(), high.bottom_side())):
            count = max(max(row.tracks[side].values(), default=-1) for row, side in ((low, low_side), (high, high_side)))
            low.reserved = getattr(low, "reserved", {})
            high.reserved = getattr(high, "reserved", {})
            low.reserved[low_side] = high.reserved[high_side] = count + 1

    def reach(row, side):
        count = row.reserved[side]
        base = -row.track_y(side, 0) if side == "sd" else row.track_y(side, 0)
        return base + max(count - 1, 0) * PITCH + 0.15

    def separation(one, other):
        return CORE_SEPARATION if one.name.startswith("drivers") != other.name.startswith("drivers") else ROW_SEPARATION

    middle = len(rows) // 2
    below, above = rows[middle - 1], rows[middle]
    below.y = -(reach(below, below.top_side()) + ROW_SEPARATION / 2)
    above.y = reach(above, above.bottom_side()) + ROW_SEPARATION / 2
    for index in range(middle - 2, -1, -1):
        rows[index].y = (rows[index + 1].y - reach(rows[index + 1], rows[index + 1].bottom_side())
                         - separation(rows[index], rows[index + 1]) - reach(rows[index], rows[index].top_side()))
    for index in range(middle + 1, len(rows)):
        rows[index].y = (rows[index - 1].y + reach(rows[index - 1], rows[index - 1].top_side())
                         + separation(rows[index - 1], rows[index]) + reach(rows[index], rows[index].bottom_side()))
    for row in rows:
        row.y = snap(row.y)

    edge = snap(rows[0].y - reach(rows[0], rows[0].bottom_side()) - 1.6)
    for ordinal, array, start in ((0, arrays["p"], edge), (top, arrays["n"], -edge)):
        for net, y in array.draw(lay, start, 1 if ordinal else -1).items():
            next(column for column in columns if column.net == net and column.serves(ordinal)).reach.append(y)

    for row in rows:
        draw_taps(lay, row)
        for x, unit in row.placed:
            draw_unit(lay, row, x, unit)
        draw_wiring(lay, row, columns)
    for column in columns:
        if len(column.reach) < 2:
            raise LayoutError(f"the column of {column.net} at {column.x} reaches only {column.reach}")
        lay.box("m4", column.x - WIRE / 2, min(column.reach) - 0.145, column.x + WIRE / 2, max(column.reach) + 0.145)

    for port in ports:
        column = next((column for column in columns if column.net == port), None)
        if column is not None:
            ys = sorted(column.reach)
            lay.label("m4", port, column.x, ys[len(ys) // 2])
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
            raise LayoutError(f"port {port} is not wired")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    lay.layout.write(str(OUTPUT))
    box = lay.top.dbbox()
    print(f"comparator: {box.width():.2f} x {box.height():.2f} um, {len(devices)} devices, written to {OUTPUT}")


build()
