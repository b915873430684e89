"""The project's check of latch-up ties and wide-line spacing on a GDS.
python3 layout/rules.py LAYOUT.gds [NETLIST]"""
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing", "Metal1.drawing",
          "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]

TIE_REACH = 20.0
# rule, layer, width it must exceed, parallel run it must exceed, space
WIDE_LINES = [("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22), ("M1.f", "Metal1.drawing", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_LINES += [(f"M{number}.e", f"Metal{number}.drawing", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}.drawing", 10.0, 10.0, 0.6)]
WIDE_LINES += [("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0)]


class SetupError(RuntimeError):
    pass


def layer_numbers(table):
    """(layer, datatype) for each name in LAYERS, from the kit's layer properties."""
    try:
        root = ElementTree.parse(table).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SetupError(f"cannot read the kit's layer table {table}: {error}") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYERS and source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise SetupError(f"the kit's layer table {table} lacks {', '.join(missing)}")
    return found


def read_layout(path, numbers):
    """Flat regions of the layers by name, from the one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SetupError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SetupError(f"{path} has {len(tops)} top cells")
    regions = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index)).merged()
    if regions["Activ.drawing"].is_empty() and regions["Metal1.drawing"].is_empty():
        raise SetupError(f"{path} has no Activ and no Metal1")
    return regions, layout.dbu


def disc(radius, dbu, points=256):
    """A polygon with its corners on a circle, so that it never reaches past the radius."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * index / points) / dbu),
                                round(radius * math.sin(2 * math.pi * index / points) / dbu))
                       for index in range(points)])


def unreached_n_plus(regions, dbu):
    """Parts of N+ diffusion outside any well that lie more than TIE_REACH from a contacted substrate tie."""
    well = regions["NWell.drawing"]
    activ = regions["Activ.drawing"]
    n_plus = activ - regions["pSD.drawing"] - regions["nSD.block"] - well
    ties = ((activ & regions["pSD.drawing"]) - well).interacting(regions["Cont.drawing"])
    reach = ties.minkowski_sum(disc(TIE_REACH, dbu)).merged() if not ties.is_empty() else db.Region()
    return (n_plus - reach).merged()


def narrow_spaces(regions, dbu, rule):
    """Edge pairs where a line wider than the rule's width runs beside metal closer than its space."""
    _, layer, width, run, space = rule
    metal = regions[layer]
    half = round(width / 2 / dbu)
    wide = (metal.sized(-half).sized(half) & metal).merged()
    rest = metal - wide
    # The wide parts are checked against each other and against the rest of the metal, not against the metal
    # itself: a two-layer check between a layer and a part of it sees the coincident edges as shields.
    options = dict(whole_edges=False, metrics=db.Metrics.Projection, ignore_angle=None,
                   min_projection=round(run / dbu) + 1, max_projection=None)
    found = wide.space_check(round(space / dbu), **options)
    found += wide.separation_check(rest, round(space / dbu), **options,
                                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    return found


def subcircuit_name(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SetupError(f"cannot read {netlist}: {error}") from None
    match = re.search(r"(?mi)^\.subckt\s+(\S+)", text)
    if not match:
        raise SetupError(f"{netlist} has no subcircuit")
    return match[1]


def check(path, table, netlist=None):
    """(N+ areas out of reach, {rule: narrow spaces}); a netlist's subcircuit must be the layout's top cell."""
    if netlist is not None:
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise SetupError(f"cannot read {path}: {error}") from None
        name, tops = subcircuit_name(netlist), [cell.name for cell in layout.top_cells()]
        if tops != [name]:
            raise SetupError(f"{path} has top cells {tops}, not the subcircuit {name} of {netlist}")
    regions, dbu = read_layout(path, layer_numbers(table))
    unreached = unreached_n_plus(regions, dbu)
    spaces = {rule[0]: narrow_spaces(regions, dbu, rule).count() for rule in WIDE_LINES}
    return unreached.count(), spaces


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 layout/rules.py LAYOUT.gds [NETLIST]", file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set, so the kit's layer table cannot be found", file=sys.stderr)
        return 2
    try:
        unreached, spaces = check(Path(argv[0]), Path(os.environ["PDK_ROOT"]) / LAYER_TABLE,
                                  argv[1] if len(argv) > 1 else None)
    except SetupError as error:
        print(error, file=sys.stderr)
        return 2
    print("wide line spaces by rule: " + ", ".join(f"{name} {count}" for name, count in spaces.items()))
    print(f"lu_b = {unreached}")
    print(f"wide_space = {sum(spaces.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
