#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py    Latch-up and wide-metal spacing checks on a GDS
# ----------------------------------------------------------------------------

import argparse
import gzip
import math
import sys
import zlib
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb

# ----------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":        (1, 0),
    "nSD_block":    (7, 21),
    "pSD":          (14, 0),
    "IND":          (27, 0),
    "NWell":        (31, 0),
    "PWell_block":  (46, 21),
    "DigiSub":      (60, 0),
    "Metal1":       (8, 0),
    "Metal2":       (10, 0),
    "Metal3":       (30, 0),
    "Metal4":       (50, 0),
    "Metal5":       (67, 0),
    "TopMetal2":    (134, 0),
}

# Limits in um. LU.b gives the greatest distance from N+ to a substrate tie,
# the others the least space beside a line wider than width over a parallel
# run longer than run.
Rule = namedtuple("Rule", "name layer limit width run")

RULES = (
    #    name      layer         limit   width    run
    Rule("LU.b",   "Activ",      20.00,   None,  None),
    Rule("M1.e",   "Metal1",      0.22,   0.30,   1.0),
    Rule("M1.f",   "Metal1",      0.60,  10.00,  10.0),
    Rule("M2.e",   "Metal2",      0.24,   0.39,   1.0),
    Rule("M2.f",   "Metal2",      0.60,  10.00,  10.0),
    Rule("M3.e",   "Metal3",      0.24,   0.39,   1.0),
    Rule("M3.f",   "Metal3",      0.60,  10.00,  10.0),
    Rule("M4.e",   "Metal4",      0.24,   0.39,   1.0),
    Rule("M4.f",   "Metal4",      0.60,  10.00,  10.0),
    Rule("M5.e",   "Metal5",      0.24,   0.39,   1.0),
    Rule("M5.f",   "Metal5",      0.60,  10.00,  10.0),
    Rule("TM2.bR", "TopMetal2",   5.00,   5.00,  50.0),
)

# Sides of the polygon that grows the substrate ties
CIRCLE_SIDES = 256


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")

    # KLayout reads any format it recognizes, so the GDSII header is checked
    # first (also inside a gzip file).
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
        if header[:2] == GZIP_MAGIC:
            with gzip.open(path, "rb") as stream:
                header = stream.read(4)
    except (OSError, EOFError, zlib.error) as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    if header != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDSII stream (no HEADER record)")

    # Reader warnings would land on stdout among the results
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    return layout


def top_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"no cell named {name}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutError("the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{len(tops)} top cells ({names}), name one")
    return tops[0]


def has_shapes(cell, layer_indexes):
    flags = kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths
    for index in layer_indexes:
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = flags
        if not shapes.at_end():
            return True
    return False


class FlatLayers:
    """Merged, flattened regions of one cell by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                region = kdb.Region()
            else:
                region = kdb.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self.regions[name] = region
        return self.regions[name]

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def where(self, box):
        box = box.to_dtype(self.dbu)
        return (f"({box.left:.3f}, {box.bottom:.3f}) to "
                f"({box.right:.3f}, {box.top:.3f}) um")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def circle(radius):
    # Conservative: truncated vertices keep the polygon inside the circle
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(kdb.Point(int(radius * math.cos(angle)),
                                int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def substrate_regions(layers):
    # Well and implant derivations of the kit deck
    extent = kdb.Region(layers.cell.bbox())
    digisub = layers["DigiSub"]
    digisub_gap = digisub - digisub.sized(-layers.to_dbu(0.001))
    pwell = extent - layers["PWell_block"] - layers["NWell"] - digisub_gap

    activ = layers["Activ"]
    nactiv = activ - (layers["pSD"] + layers["nSD_block"])
    pactiv = activ & layers["pSD"]

    # A tie counts without a contact on it, as in the kit deck
    return nactiv & pwell, pactiv & pwell


def check_lu_b(layers, rule):
    nplus, ties = substrate_regions(layers)
    if nplus.is_empty():
        return []

    # The whole N+ area must be covered, not just touched. The kit deck
    # flags only N+ that misses the grown ties entirely, so it can pass an
    # area with a far end that this check reports.
    reach = ties.minkowski_sum(circle(layers.to_dbu(rule.limit)))
    uncovered = nplus - reach

    messages = []
    for area in nplus.interacting(uncovered).each():
        far = (kdb.Region(area) & uncovered).bbox()
        messages.append(
            f"{rule.name} {rule.layer} {LAYERS[rule.layer][0]}/"
            f"{LAYERS[rule.layer][1]}: N+ area farther than {rule.limit:g} um "
            f"from a substrate tie at {layers.where(far)}")
    return messages


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def overlap(part, other):
    """Length of other projected onto part and clipped to it."""
    length = part.length()
    if length == 0:
        return 0.0
    ux = (part.p2.x - part.p1.x) / length
    uy = (part.p2.y - part.p1.y) / length
    ends = [(point.x - part.p1.x) * ux + (point.y - part.p1.y) * uy
            for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def beside_wide(pair, wide_edges, run):
    for side, facing in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (kdb.Edges(side) & wide_edges).each():
            if overlap(part, facing) >= run:
                return True
    return False


def check_wide_space(layers, rule):
    metal = layers[rule.layer]
    if metal.is_empty():
        return []

    # Opening by half the width keeps the parts of lines wider than width
    half = layers.to_dbu(rule.width / 2)
    wide_source = metal - layers["IND"] if rule.name == "TM2.bR" else metal
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # The kit deck measures the layer against its own wide part, where the
    # coincident edges shield each other and two wide lines facing each
    # other go unreported. The space is measured within the whole layer
    # instead, and a gap counts when one side runs along a wide part for
    # more than run (one grid step above it).
    run = layers.to_dbu(rule.run + 0.001)
    pairs = metal.space_check(layers.to_dbu(rule.limit),
                              metrics=kdb.Region.Euclidian,
                              min_projection=run)
    wide_edges = wide.edges()
    kept = kdb.EdgePairs()
    for pair in pairs.each():
        if beside_wide(pair, wide_edges, run):
            kept.insert(pair)

    # One marker per gap
    markers = kept.polygons(1)
    markers.merge()

    messages = []
    for marker in markers.each():
        messages.append(
            f"{rule.name} {rule.layer} {LAYERS[rule.layer][0]}/"
            f"{LAYERS[rule.layer][1]}: space under {rule.limit:g} um beside "
            f"a line wider than {rule.width:g} um at "
            f"{layers.where(marker.bbox())}")
    return messages


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure(path, cell_name=None):
    """Return a dict of rule name to violation messages."""
    layout = read_layout(path)
    cell = top_cell(layout, cell_name)

    if not has_shapes(cell, layout.layer_indexes()):
        raise LayoutError(f"cell {cell.name} holds no shapes")
    used = [layout.find_layer(*LAYERS[name]) for name in LAYERS]
    if not has_shapes(cell, [index for index in used if index is not None]):
        raise LayoutError(f"cell {cell.name} holds no shapes on the layers "
                          f"of the rules")

    layers = FlatLayers(layout, cell)
    results = {}
    for rule in RULES:
        if rule.name == "LU.b":
            results[rule.name] = check_lu_b(layers, rule)
        else:
            results[rule.name] = check_wide_space(layers, rule)
    return results


def check_netlist(path, cell):
    """Refuse a netlist that was not extracted from this cell."""
    if not cell:
        raise LayoutError("--netlist needs the cell name")
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror or error}") from error
    subcircuits = {line.split()[1].lower() for line in text.splitlines()
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell.lower() not in subcircuits:
        raise LayoutError(f"{path} holds no subcircuit {cell}, so it is not this layout's netlist")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of "
                    "IHP SG13G2 on the flattened top cell of a GDS file.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("cell", nargs="?",
                        help="top cell (default: the single top cell)")
    parser.add_argument("--netlist",
                        help="extracted netlist that must hold the same cell")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.cell)
        results = measure(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for messages in results.values():
        for message in messages:
            print(message, file=sys.stderr)

    lu_b = len(results["LU.b"])
    wide_space = sum(len(messages) for name, messages in results.items()
                     if name != "LU.b")
    print(f"lu_b_violations = {lu_b}")
    print(f"metal_wide_space_violations = {wide_space}")
    print(f"violations = {lu_b + wide_space}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
