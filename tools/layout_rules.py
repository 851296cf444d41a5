#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py    Latch-up, wide-metal spacing and route checks of a GDS
# ----------------------------------------------------------------------------

import argparse
import gzip
import json
import math
import os
import sys
import tomllib
import zlib
from collections import namedtuple
from pathlib import Path

# The BLAS is held to one thread before numpy loads. Its idle threads spin
# through the sparse solves and double the CPU time of a run.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import klayout.db as kdb  # noqa: E402
import numpy as np  # noqa: E402
import scipy.sparse as sparse  # noqa: E402
from scipy.sparse.csgraph import connected_components  # noqa: E402
from scipy.sparse.linalg import splu  # noqa: E402
from scipy.spatial import cKDTree  # noqa: E402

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

# Route conductors and cuts, with the typical sheet and cut resistance of the
# kit's Magic extraction deck (ihp-sg13g2-extract.tech)
Conductor = namedtuple("Conductor", "name layer sheet")
Cut = namedtuple("Cut", "name layer lower upper resistance reach")

CONDUCTORS = (
    #          name         layer       ohm/sq
    Conductor("Metal1",     (8, 0),     0.110),
    Conductor("Metal2",     (10, 0),    0.088),
    Conductor("Metal3",     (30, 0),    0.088),
    Conductor("Metal4",     (50, 0),    0.088),
    Conductor("Metal5",     (67, 0),    0.088),
    Conductor("TopMetal1",  (126, 0),   0.018),
    Conductor("TopMetal2",  (134, 0),   0.011),
)

# Reach is half the cut pitch of the layout (um). Cuts whose grown boxes
# touch form one junction.
CUTS = (
    #    name       layer      lower        upper        ohm   reach
    Cut("Via1",     (19, 0),   "Metal1",    "Metal2",    9.0,  0.24),
    Cut("Via2",     (29, 0),   "Metal2",    "Metal3",    9.0,  0.24),
    Cut("Via3",     (49, 0),   "Metal3",    "Metal4",    9.0,  0.24),
    Cut("Via4",     (66, 0),   "Metal4",    "Metal5",    9.0,  0.24),
    Cut("TopVia1",  (125, 0),  "Metal5",    "TopMetal1", 2.2,  0.42),
    Cut("TopVia2",  (133, 0),  "TopMetal1", "TopMetal2", 1.1,  0.98),
)

# Current budgets are half the DCCURRENTDENSITY AVERAGE figures of the
# ihp-sg13g2 platform LEF (sg13g2_tech.lef), in mA per um of line width for a
# metal and in mA for one cut.
CURRENT_LIMITS = {
    "Metal1":     0.5,
    "Metal2":     1.0,
    "Metal3":     1.0,
    "Metal4":     1.0,
    "Metal5":     1.0,
    "TopMetal1":  7.5,
    "TopMetal2":  8.0,
    "Via1":       0.2,
    "Via2":       0.2,
    "Via3":       0.2,
    "Via4":       0.2,
    "TopVia1":    0.7,
    "TopVia2":    5.0,
}

ROUTE_LAYERS = {item.name: item.layer for item in CONDUCTORS + CUTS}

# Route mesh (um): the finest step next to every edge, the coarsest along a
# line, and the window that averages the line current density
FINE_STEP = 0.25
COARSE_STEP = 2.0
CURRENT_WINDOW = 1.0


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

    def __init__(self, layout, cell, table=LAYERS):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.table = table
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            layer, datatype = self.table[name]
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
# Route table and ends
# ----------------------------------------------------------------------------

Route = namedtuple("Route", "name start end current budget basis window")
Pair = namedtuple("Pair", "name paths partners ratio budget basis")

PATH_KEYS = {"name", "from", "to", "current_ma", "against", "fraction",
             "max_ohm", "window"}
PAIR_KEYS = {"name", "paths", "partners", "ratio", "against", "fraction",
             "max_ohm"}


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def positive(entry, key, where):
    value = entry[key]
    if not is_number(value) or value <= 0:
        raise LayoutError(f"{where}: {key} must be a positive number, "
                          f"not {value!r}")
    return float(value)


def text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise LayoutError(f"{where}: {key} must be a non-empty string")
    return value


def names(entry, key, where, required=True):
    value = entry.get(key, None if required else [])
    if (not isinstance(value, list)
            or not all(isinstance(item, str) and item for item in value)
            or (required and not value)):
        raise LayoutError(f"{where}: {key} must be a list of path names")
    return value


def read_box(value, where):
    if (not isinstance(value, list) or len(value) != 4
            or not all(is_number(item) for item in value)):
        raise LayoutError(f"{where}: a box is [x1, y1, x2, y2] in um, "
                          f"not {value!r}")
    x1, y1, x2, y2 = map(float, value)
    if x1 >= x2 or y1 >= y2:
        raise LayoutError(f"{where}: box {value} has no area")
    return x1, y1, x2, y2


def read_budget(entry, resistors, where):
    """Return the budget in ohm and how it was set, or None, None."""
    relative = "against" in entry or "fraction" in entry
    if relative and "max_ohm" in entry:
        raise LayoutError(f"{where}: give against and fraction, or max_ohm, "
                          f"not both")
    if "max_ohm" in entry:
        return positive(entry, "max_ohm", where), "max_ohm"
    if not relative:
        return None, None
    if "against" not in entry or "fraction" not in entry:
        raise LayoutError(f"{where}: against and fraction go together")
    against = text(entry, "against", where)
    if against not in resistors:
        raise LayoutError(f"{where}: no resistor {against} in [resistor]")
    fraction = positive(entry, "fraction", where)
    return fraction * resistors[against], f"{fraction * 100:g}% of {against}"


def read_entries(data, key, allowed, where):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict)
                                                for entry in entries):
        raise LayoutError(f"{where}: {key} must be written as [[{key}]] tables")
    seen = set()
    for number, entry in enumerate(entries, 1):
        label = f"{where}: {key} {entry.get('name', number)}"
        unknown = sorted(set(entry) - allowed)
        if unknown:
            raise LayoutError(f"{label}: unknown key {', '.join(unknown)}")
        name = text(entry, "name", label)
        if name in seen:
            raise LayoutError(f"{label}: a second {key} of that name")
        seen.add(name)
    return entries


def read_routes(path):
    """Return the paths and pairs of a route table."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutError(f"{path}: unparsed route table ({error})") from None

    unknown = sorted(set(data) - {"resistor", "path", "pair"})
    if unknown:
        raise LayoutError(f"{path}: unknown key {', '.join(unknown)}")

    # Resistors
    resistors = data.get("resistor", {})
    if not isinstance(resistors, dict):
        raise LayoutError(f"{path}: [resistor] must be a table of ohm values")
    for name in resistors:
        positive(resistors, name, f"{path}: resistor {name}")
    resistors = {name: float(value) for name, value in resistors.items()}

    # Paths
    routes = []
    for entry in read_entries(data, "path", PATH_KEYS, path):
        where = f"{path}: path {entry['name']}"
        for key in ("from", "to", "current_ma"):
            if key not in entry:
                raise LayoutError(f"{where}: no {key}")
        window = None
        if "window" in entry:
            window = read_box(entry["window"], f"{where}: window")
        budget, basis = read_budget(entry, resistors, where)
        routes.append(Route(entry["name"], text(entry, "from", where),
                            text(entry, "to", where),
                            positive(entry, "current_ma", where),
                            budget, basis, window))
    if not routes:
        raise LayoutError(f"{path}: no [[path]] to estimate")

    # Pairs
    known = {route.name for route in routes}
    pairs, paired = [], set()
    for entry in read_entries(data, "pair", PAIR_KEYS, path):
        where = f"{path}: pair {entry['name']}"
        members = names(entry, "paths", where)
        partners = names(entry, "partners", where, required=False)
        for name in members + partners:
            if name not in known:
                raise LayoutError(f"{where}: no path named {name}")
        ratio = positive(entry, "ratio", where) if "ratio" in entry else 1.0
        budget, basis = read_budget(entry, resistors, where)
        if budget is None:
            raise LayoutError(f"{where}: no budget (against and fraction, "
                              f"or max_ohm)")
        pairs.append(Pair(entry["name"], members, partners, ratio, budget,
                          basis))
        paired.update(members + partners)

    for route in routes:
        if route.budget is None and route.name not in paired:
            raise LayoutError(f"{path}: path {route.name} has no budget and "
                              f"is in no pair")
    return routes, pairs


def ends_path(gds):
    gds = Path(gds)
    for suffix in (".gds.gz", ".gds"):
        if gds.name.endswith(suffix):
            return gds.with_name(gds.name[:-len(suffix)] + ".ends.json")
    return gds.with_name(gds.name + ".ends.json")


def read_ends(path, cell_name):
    """Return the ends of a layout as name to (metal, boxes in um)."""
    if not path.is_file():
        raise LayoutError(f"{path}: no ends file beside the GDS")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LayoutError(f"{path}: unreadable ends file ({error})") from None

    if not isinstance(data, dict) or set(data) != {"cell", "ends"}:
        raise LayoutError(f"{path}: an ends file holds exactly cell and ends")
    if data["cell"] != cell_name:
        raise LayoutError(f"{path}: the ends are of cell {data['cell']}, "
                          f"not {cell_name}")
    if not isinstance(data["ends"], dict):
        raise LayoutError(f"{path}: ends must map names to metal and boxes")

    metals = {conductor.name for conductor in CONDUCTORS}
    ends = {}
    for name, end in data["ends"].items():
        where = f"{path}: end {name}"
        if not isinstance(end, dict) or set(end) != {"metal", "boxes"}:
            raise LayoutError(f"{where}: an end holds exactly metal and boxes")
        if end["metal"] not in metals:
            raise LayoutError(f"{where}: {end['metal']!r} is not a route metal")
        if not isinstance(end["boxes"], list) or not end["boxes"]:
            raise LayoutError(f"{where}: no boxes")
        ends[name] = (end["metal"],
                      [read_box(box, where) for box in end["boxes"]])
    return ends


# ----------------------------------------------------------------------------
# Route mesh
# ----------------------------------------------------------------------------

CONDUCTOR = {conductor.name: conductor for conductor in CONDUCTORS}


def graded(coordinates, fine, coarse):
    """Mesh lines between the given edges, doubling away from every edge."""
    lines = [coordinates[0]]
    for start, stop in zip(coordinates, coordinates[1:]):
        length = stop - start
        steps, used, step = [], 0, fine
        while step < coarse and used + 2 * step < length:
            steps.append(step)
            used += 2 * step
            step *= 2
        middle = length - used
        count = max(1, math.ceil(middle / min(step, coarse)))
        inner = [start + sum(steps[:k + 1]) for k in range(len(steps))]
        inner += [start + used / 2 + middle * k / count for k in range(1, count)]
        inner += [stop - sum(steps[:k + 1]) for k in reversed(range(len(steps)))]
        lines += [round(value) for value in inner] + [stop]
    return np.unique(np.array(lines, dtype=np.int64))


class Sheet:
    """One merged polygon of a metal on a rectilinear cell grid."""

    def __init__(self, layer, polygon, marks, fine, coarse, dbu):
        self.layer = layer
        self.dbu = dbu
        self.box = polygon.bbox()
        parts = polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)

        # Grid lines: the polygon, then cuts and ends that fall on it
        xs, ys = set(), set()
        for part in parts:
            for point in part.each_point():
                xs.add(point.x)
                ys.add(point.y)
        box = self.box
        for left, bottom, right, top in marks:
            for x in (left, right):
                if box.left < x < box.right:
                    xs.add(x)
            for y in (bottom, top):
                if box.bottom < y < box.top:
                    ys.add(y)
        self.xs = graded(sorted(xs), fine, coarse)
        self.ys = graded(sorted(ys), fine, coarse)

        # Cells inside the polygon
        self.mask = np.zeros((len(self.xs) - 1, len(self.ys) - 1), dtype=bool)
        for part in parts:
            if part.is_box():
                part = part.bbox()
                i0, i1 = np.searchsorted(self.xs, [part.left, part.right])
                j0, j1 = np.searchsorted(self.ys, [part.bottom, part.top])
                self.mask[i0:i1, j0:j1] = True
            else:
                self.mark_inside(part)

        self.dx = np.diff(self.xs) * dbu
        self.dy = np.diff(self.ys) * dbu
        self.area = self.dx[:, None] * self.dy[None, :]
        self.index = np.full(self.mask.shape, -1, dtype=np.int64)
        self.count = int(self.mask.sum())

    def mark_inside(self, part):
        # Slanted sides: the cells whose centres lie inside
        bound = part.bbox()
        i0, i1 = np.searchsorted(self.xs, [bound.left, bound.right])
        j0, j1 = np.searchsorted(self.ys, [bound.bottom, bound.top])
        for i in range(i0, i1):
            for j in range(j0, j1):
                centre = kdb.Point((self.xs[i] + self.xs[i + 1]) // 2,
                                   (self.ys[j] + self.ys[j + 1]) // 2)
                if part.inside(centre):
                    self.mask[i, j] = True

    def number(self, first):
        self.first = first
        self.index[self.mask] = first + np.arange(self.count)
        return first + self.count

    def edges(self):
        """Node pairs and conductances of the faces between cells."""
        sheet = CONDUCTOR[self.layer].sheet
        across = self.mask[:-1, :] & self.mask[1:, :]
        g_across = self.dy[None, :] / (sheet * (self.dx[:-1, None] + self.dx[1:, None]) / 2)
        along = self.mask[:, :-1] & self.mask[:, 1:]
        g_along = self.dx[:, None] / (sheet * (self.dy[None, :-1] + self.dy[None, 1:]) / 2)
        self.faces_x = np.nonzero(across)
        self.faces_y = np.nonzero(along)
        i, j = self.faces_x
        k, m = self.faces_y
        return (np.concatenate([self.index[i, j], self.index[k, m]]),
                np.concatenate([self.index[i + 1, j], self.index[k, m + 1]]),
                np.concatenate([g_across[across], g_along[along]]))

    def cells_in(self, box):
        """Nodes and overlap rectangles (dbu) of the cells that meet a box."""
        left, bottom, right, top = box
        i0 = max(np.searchsorted(self.xs, left, side="right") - 1, 0)
        i1 = min(np.searchsorted(self.xs, right, side="left"), len(self.dx))
        j0 = max(np.searchsorted(self.ys, bottom, side="right") - 1, 0)
        j1 = min(np.searchsorted(self.ys, top, side="left"), len(self.dy))
        if i1 <= i0 or j1 <= j0:
            return np.zeros((0, 5), dtype=np.int64)
        i, j = np.meshgrid(np.arange(i0, i1), np.arange(j0, j1), indexing="ij")
        i, j = i.ravel(), j.ravel()
        keep = self.mask[i, j]
        i, j = i[keep], j[keep]
        return np.stack([self.index[i, j],
                         np.maximum(self.xs[i], left),
                         np.maximum(self.ys[j], bottom),
                         np.minimum(self.xs[i + 1], right),
                         np.minimum(self.ys[j + 1], top)], axis=1)

    def current_density(self, potential):
        """Largest line current density (mA/um) averaged over the window."""
        width, height = self.mask.shape
        flow_x = np.zeros((width + 1, height))
        flow_y = np.zeros((width, height + 1))
        i, j = self.faces_x
        sheet = CONDUCTOR[self.layer].sheet
        g = self.dy[j] / (sheet * (self.dx[i] + self.dx[i + 1]) / 2)
        flow_x[i + 1, j] = g * (potential[self.index[i, j]] - potential[self.index[i + 1, j]])
        k, m = self.faces_y
        g = self.dx[k] / (sheet * (self.dy[m] + self.dy[m + 1]) / 2)
        flow_y[k, m + 1] = g * (potential[self.index[k, m]] - potential[self.index[k, m + 1]])
        density_x = (flow_x[:-1, :] + flow_x[1:, :]) / 2 / self.dy[None, :]
        density_y = (flow_y[:, :-1] + flow_y[:, 1:]) / 2 / self.dx[:, None]
        density = np.hypot(density_x, density_y)

        # Window mean inside the metal, from running sums over the grid
        area = np.where(self.mask, self.area, 0.0)
        weighted = np.zeros((width + 1, height + 1))
        covered = np.zeros((width + 1, height + 1))
        weighted[1:, 1:] = (density * area).cumsum(0).cumsum(1)
        covered[1:, 1:] = area.cumsum(0).cumsum(1)
        centre_x = (self.xs[:-1] + self.xs[1:]) / 2
        centre_y = (self.ys[:-1] + self.ys[1:]) / 2
        half = CURRENT_WINDOW / 2 / self.dbu
        i0 = np.searchsorted(centre_x, centre_x - half, side="left")[:, None]
        i1 = np.searchsorted(centre_x, centre_x + half, side="right")[:, None]
        j0 = np.searchsorted(centre_y, centre_y - half, side="left")[None, :]
        j1 = np.searchsorted(centre_y, centre_y + half, side="right")[None, :]
        total = weighted[i1, j1] - weighted[i0, j1] - weighted[i1, j0] + weighted[i0, j0]
        cover = covered[i1, j1] - covered[i0, j1] - covered[i1, j0] + covered[i0, j0]
        mean = np.where(self.mask, total / np.where(cover > 0, cover, 1.0), 0.0)
        worst = np.unravel_index(np.argmax(mean), mean.shape)
        return mean[worst], (centre_x[worst[0]], centre_y[worst[1]])


def overlapping_boxes(first, second):
    """Which boxes of first (rows) overlap which of second (columns)."""
    return ((first[:, None, 0] < second[None, :, 2])
            & (first[:, None, 2] > second[None, :, 0])
            & (first[:, None, 1] < second[None, :, 3])
            & (first[:, None, 3] > second[None, :, 1]))


def box_array(boxes):
    return np.array([[box.left, box.bottom, box.right, box.top]
                     for box in boxes], dtype=np.int64).reshape(-1, 4)


Estimate = namedtuple("Estimate", "resistance nodes lines junctions")
Junction = namedtuple("Junction", "via cuts current box")


class Network:
    """Sheets and cuts of one connected conductor, ready to solve."""

    def __init__(self, metals, joints, marks, dbu):
        self.dbu = dbu
        fine, coarse = round(FINE_STEP / dbu), round(COARSE_STEP / dbu)
        cuts = {cut.name: box_array(polygon.bbox() for polygon
                                    in joints[cut.name].each())
                for cut in CUTS}

        # Sheets, meshed on their own edges and on the cuts and ends they hold
        self.sheets, self.layers = [], {}
        for conductor in CONDUCTORS:
            polygons = list(metals[conductor.name].each())
            if not polygons:
                continue
            bounds = box_array(polygon.bbox() for polygon in polygons)
            held = [cuts[cut.name] for cut in CUTS
                    if conductor.name in (cut.lower, cut.upper)]
            held.append(box_array(marks.get(conductor.name, [])))
            held = np.concatenate(held)
            hits = overlapping_boxes(bounds, held)
            first = len(self.sheets)
            for polygon, hit in zip(polygons, hits):
                self.sheets.append(Sheet(conductor.name, polygon, held[hit],
                                         fine, coarse, dbu))
            self.layers[conductor.name] = (first, bounds)
        nodes = 0
        for sheet in self.sheets:
            nodes = sheet.number(nodes)
        self.nodes = nodes

        # Faces within a sheet
        starts, stops, conductances = [], [], []
        for sheet in self.sheets:
            start, stop, conductance = sheet.edges()
            starts.append(start)
            stops.append(stop)
            conductances.append(conductance)

        # Cuts, each spread over the cell pairs it covers
        self.cut_via, boxes, links = [], [], []
        for cut in CUTS:
            for box in cuts[cut.name]:
                below = self.cells(cut.lower, box)
                above = self.cells(cut.upper, box)
                width = (np.minimum(below[:, None, 3], above[None, :, 3])
                         - np.maximum(below[:, None, 1], above[None, :, 1]))
                height = (np.minimum(below[:, None, 4], above[None, :, 4])
                          - np.maximum(below[:, None, 2], above[None, :, 2]))
                area = np.clip(width, 0, None) * np.clip(height, 0, None)
                total = area.sum()
                if total == 0:
                    continue
                low, high = np.nonzero(area)
                conductance = area[low, high] / total / cut.resistance
                links.append((below[low, 0], above[high, 0], conductance,
                              np.full(len(low), len(boxes))))
                self.cut_via.append(cut)
                boxes.append(box)
        self.cut_boxes = np.array(boxes, dtype=np.int64).reshape(-1, 4)
        if links:
            self.link_low, self.link_high, self.link_g, self.link_cut = (
                np.concatenate(column) for column in zip(*links))
        else:
            self.link_low = self.link_high = self.link_cut = np.zeros(0, dtype=np.int64)
            self.link_g = np.zeros(0)
        starts.append(self.link_low)
        stops.append(self.link_high)
        conductances.append(self.link_g)

        # Node admittance matrix and its connected parts
        start, stop = np.concatenate(starts), np.concatenate(stops)
        conductance = np.concatenate(conductances)
        rows = np.concatenate([start, stop, start, stop])
        columns = np.concatenate([stop, start, start, stop])
        values = np.concatenate([-conductance, -conductance,
                                 conductance, conductance])
        self.matrix = sparse.csr_matrix((values, (rows, columns)),
                                        shape=(nodes, nodes))
        _, self.part = connected_components(self.matrix, directed=False)
        self.factors = {}
        self.group_junctions()

    def cells(self, layer, box):
        if layer not in self.layers:
            return np.zeros((0, 5), dtype=np.int64)
        first, bounds = self.layers[layer]
        hits = np.nonzero(overlapping_boxes(box[None, :], bounds)[0])[0]
        found = [self.sheets[first + hit].cells_in(box) for hit in hits]
        return np.concatenate(found) if found else np.zeros((0, 5), dtype=np.int64)

    def group_junctions(self):
        """Number the junctions: cuts of one layer whose grown boxes touch."""
        self.junction_of_cut = np.zeros(len(self.cut_boxes), dtype=np.int64)
        self.junctions = []
        for cut in CUTS:
            members = np.array([k for k, via in enumerate(self.cut_via)
                                if via is cut], dtype=np.int64)
            if not len(members):
                continue
            boxes = self.cut_boxes[members]
            centres = (boxes[:, :2] + boxes[:, 2:]) / 2
            sizes = boxes[:, 2:] - boxes[:, :2]
            reach = 2 * cut.reach / self.dbu
            pairs = cKDTree(centres).query_pairs(sizes.max() + reach, p=np.inf,
                                                 output_type="ndarray")
            if len(pairs):
                a, b = pairs[:, 0], pairs[:, 1]
                gap = (np.abs(centres[a] - centres[b])
                       - (sizes[a] + sizes[b]) / 2)
                pairs = pairs[(gap <= reach).all(axis=1)]
            graph = sparse.coo_matrix((np.ones(len(pairs)),
                                       (pairs[:, 0], pairs[:, 1])),
                                      shape=(len(members), len(members)))
            count, labels = connected_components(graph, directed=False)
            for label in range(count):
                inside = members[labels == label]
                self.junction_of_cut[inside] = len(self.junctions)
                group = self.cut_boxes[inside]
                box = kdb.Box(int(group[:, 0].min()), int(group[:, 1].min()),
                              int(group[:, 2].max()), int(group[:, 3].max()))
                self.junctions.append((cut, len(inside), box))

    def weights(self, layer, boxes, part):
        """Node weights of a unit current spread over boxes, or None."""
        weight = np.zeros(self.nodes)
        for box in boxes:
            cells = self.cells(layer, box)
            cells = cells[self.part[cells[:, 0]] == part]
            area = ((cells[:, 3] - cells[:, 1]).astype(float)
                    * (cells[:, 4] - cells[:, 2]))
            if area.sum() <= 0:
                return None
            np.add.at(weight, cells[:, 0], area / area.sum() / len(boxes))
        return weight

    def part_of(self, layer, box):
        cells = self.cells(layer, box)
        if not len(cells):
            return None
        area = (cells[:, 3] - cells[:, 1]) * (cells[:, 4] - cells[:, 2])
        return self.part[cells[np.argmax(area), 0]]

    def solve(self, part, injected):
        if part not in self.factors:
            kept = np.nonzero(self.part == part)[0]
            # One node of the part is held at 0 V, so the rest is regular
            reduced = self.matrix[kept[:-1]][:, kept[:-1]].tocsc()
            self.factors[part] = (kept, splu(reduced, permc_spec="MMD_ATA")
                                  if len(kept) > 1 else None)
        kept, factor = self.factors[part]
        potential = np.zeros(self.nodes)
        if factor is not None:
            potential[kept[:-1]] = factor.solve(injected[kept[:-1]])
        return potential

    def estimate(self, start, end, current):
        """Resistance and current densities from start to end (layer, boxes)."""
        part = self.part_of(start[0], start[1][0])
        source = None if part is None else self.weights(*start, part)
        sink = None if part is None else self.weights(*end, part)
        if source is None or sink is None:
            return None
        potential = self.solve(part, current * (source - sink))
        resistance = (source - sink) @ potential / current

        # Lines
        lines = {}
        for sheet in self.sheets:
            density, where = sheet.current_density(potential)
            if density > lines.get(sheet.layer, (-1.0,))[0]:
                lines[sheet.layer] = (density, where)

        # Junctions
        flow = self.link_g * (potential[self.link_low] - potential[self.link_high])
        through = np.bincount(self.link_cut, np.abs(flow),
                              minlength=len(self.cut_boxes))
        carried = np.bincount(self.junction_of_cut, through,
                              minlength=len(self.junctions))
        junctions = [Junction(cut, count, carried[k], box)
                     for k, (cut, count, box) in enumerate(self.junctions)]
        return Estimate(resistance, int((self.part == part).sum()), lines,
                        junctions)


# ----------------------------------------------------------------------------
# Route estimates
# ----------------------------------------------------------------------------

def flood(metals, cuts, layer, box):
    """Metal and cuts connected to the metal under box."""
    taken = {name: kdb.Region() for name in metals}
    taken[layer] = metals[layer].overlapping(kdb.Region(box))
    changed = {layer}
    while changed:
        grown = set()
        for cut in CUTS:
            for here, there in ((cut.lower, cut.upper), (cut.upper, cut.lower)):
                if here not in changed:
                    continue
                joints = cuts[cut.name].overlapping(taken[here])
                found = metals[there].overlapping(joints)
                if found.is_empty():
                    continue
                joined = metals[there].overlapping(taken[there] + found)
                if joined.count() > taken[there].count():
                    taken[there] = joined
                    grown.add(there)
        changed = grown
    joints = {cut.name: cuts[cut.name].overlapping(taken[cut.lower])
                                      .overlapping(taken[cut.upper])
              for cut in CUTS}
    return taken, joints


class RouteEstimator:
    """Resistance and current densities of routes on one flattened cell."""

    def __init__(self, layout, cell, ends, ends_name):
        self.layers = FlatLayers(layout, cell, ROUTE_LAYERS)
        self.dbu = layout.dbu
        self.ends_name = ends_name
        self.ends = {name: (metal, [self.to_box(box) for box in boxes])
                     for name, (metal, boxes) in ends.items()}
        self.marks = {}
        for metal, boxes in self.ends.values():
            self.marks.setdefault(metal, []).extend(boxes)
        self.clipped = {}
        self.networks = {}

    def to_box(self, box):
        return kdb.Box(*(round(value / self.dbu) for value in box))

    def where(self, box):
        return self.layers.where(box)

    def regions(self, window):
        if window not in self.clipped:
            names = list(ROUTE_LAYERS)
            if window is None:
                regions = {name: self.layers[name] for name in names}
            else:
                frame = kdb.Region(self.to_box(window))
                regions = {name: self.layers[name] & frame for name in names}
            self.clipped[window] = regions
        return self.clipped[window]

    def end(self, route, name):
        if name not in self.ends:
            raise LayoutError(f"path {route.name}: no end {name} in "
                              f"{self.ends_name}")
        metal, boxes = self.ends[name]
        for box in boxes:
            if self.layers[metal].overlapping(kdb.Region(box)).is_empty():
                raise LayoutError(f"path {route.name}: end {name} has a box "
                                  f"on no {metal} at {self.where(box)}")
            if route.window is not None and not box.inside(self.to_box(route.window)):
                raise LayoutError(f"path {route.name}: end {name} has a box "
                                  f"outside the window at {self.where(box)}")
        return metal, boxes

    def estimate(self, route):
        start, end = self.end(route, route.start), self.end(route, route.end)
        regions = self.regions(route.window)
        metals = {conductor.name: regions[conductor.name]
                  for conductor in CONDUCTORS}
        cuts = {cut.name: regions[cut.name] for cut in CUTS}
        taken, joints = flood(metals, cuts, start[0], start[1][0])

        apart = (f"path {route.name}: {route.start} and {route.end} are not "
                 f"connected by metal and cuts")
        for metal, boxes in (start, end):
            for box in boxes:
                if taken[metal].overlapping(kdb.Region(box)).is_empty():
                    raise LayoutError(f"{apart} (box at {self.where(box)})")

        key = (route.window, frozenset((name, polygon.to_s())
                                       for name, region in taken.items()
                                       for polygon in region.each()))
        if key not in self.networks:
            self.networks[key] = Network(taken, joints, self.marks, self.dbu)
        start = (start[0], box_array(start[1]))
        end = (end[0], box_array(end[1]))
        estimate = self.networks[key].estimate(start, end, route.current)
        if estimate is None:
            raise LayoutError(apart)
        return estimate


def check_routes(estimator, routes, pairs):
    """Return the violation messages, the information lines and the worst ratio."""
    violations, notes, ratios, resistance = [], [], [], {}
    for route in routes:
        estimate = estimator.estimate(route)
        resistance[route.name] = estimate.resistance

        # Resistance
        if route.budget is None:
            budget = "no budget of its own"
        else:
            ratio = estimate.resistance / route.budget
            ratios.append(ratio)
            budget = f"{route.budget:.4f} ohm ({route.basis})"
            if ratio > 1:
                violations.append(
                    f"R.path {route.name}: {estimate.resistance:.4f} ohm, "
                    f"over the budget of {budget}")
            budget = "budget " + budget

        # Lines
        worst_line = (0.0, None, None)
        for layer, (density, (x, y)) in estimate.lines.items():
            limit = CURRENT_LIMITS[layer]
            ratio = density / limit
            ratios.append(ratio)
            if ratio > worst_line[0]:
                worst_line = (ratio, layer, density)
            if ratio > 1:
                violations.append(
                    f"EM.line {route.name}: {density:.3f} mA/um on {layer} "
                    f"near ({x * estimator.dbu:.3f}, {y * estimator.dbu:.3f}) um, "
                    f"over the budget of {limit:g} mA/um")

        # Junctions
        worst_junction = (0.0, None)
        for junction in estimate.junctions:
            limit = junction.cuts * CURRENT_LIMITS[junction.via.name]
            ratio = junction.current / limit
            ratios.append(ratio)
            if ratio > worst_junction[0]:
                worst_junction = (ratio, junction)
            if ratio > 1:
                violations.append(
                    f"EM.cut {route.name}: {junction.current:.3f} mA through "
                    f"{junction.cuts} {junction.via.name} cut"
                    f"{'s' if junction.cuts > 1 else ''} at "
                    f"{estimator.where(junction.box)}, over the budget of "
                    f"{limit:.3f} mA")

        note = (f"route {route.name}: {estimate.resistance:.4f} ohm, {budget}, "
                f"{route.current:g} mA")
        if worst_line[1]:
            note += (f", line {worst_line[2]:.3f} mA/um on {worst_line[1]} "
                     f"({worst_line[0]:.0%} of budget)")
        if worst_junction[1]:
            junction = worst_junction[1]
            note += (f", {junction.current:.3f} mA in {junction.cuts} "
                     f"{junction.via.name} cut{'s' if junction.cuts > 1 else ''} "
                     f"({worst_junction[0]:.0%} of budget)")
        notes.append(note + f", {estimate.nodes} nodes")

    # Pairs
    for pair in pairs:
        total = sum(resistance[name] for name in pair.paths)
        partners = sum(resistance[name] for name in pair.partners)
        difference = abs(total - pair.ratio * partners)
        ratio = difference / pair.budget
        ratios.append(ratio)
        figure = (f"|{total:.4f} - {pair.ratio:g} x {partners:.4f}| = "
                  f"{difference:.4f} ohm")
        budget = f"{pair.budget:.4f} ohm ({pair.basis})"
        notes.append(f"pair {pair.name}: {figure}, budget {budget}")
        if ratio > 1:
            violations.append(f"R.pair {pair.name}: {figure}, over the "
                              f"budget of {budget}")

    return violations, notes, max(ratios)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def open_cell(path, cell_name=None):
    layout = read_layout(path)
    cell = top_cell(layout, cell_name)

    if not has_shapes(cell, layout.layer_indexes()):
        raise LayoutError(f"cell {cell.name} holds no shapes")
    used = [layout.find_layer(*LAYERS[name]) for name in LAYERS]
    if not has_shapes(cell, [index for index in used if index is not None]):
        raise LayoutError(f"cell {cell.name} holds no shapes on the layers "
                          f"of the rules")
    return layout, cell


def check_rules(layout, cell):
    """Return a dict of rule name to violation messages."""
    layers = FlatLayers(layout, cell)
    results = {}
    for rule in RULES:
        if rule.name == "LU.b":
            results[rule.name] = check_lu_b(layers, rule)
        else:
            results[rule.name] = check_wide_space(layers, rule)
    return results


def measure(path, cell_name=None):
    """Return a dict of rule name to violation messages."""
    return check_rules(*open_cell(path, cell_name))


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


ROUTES_HELP = """\
With --routes, the resistance of every path in the table is estimated on the
drawn metal (Metal1 to TopMetal2 and their cuts) from a finite-difference
solve of the sheets, and checked against its budget, with the pairs of the
table and the electromigration limits of every cut junction and line. The
ends of the paths are read from the JSON file beside the GDS (NAME.gds gives
NAME.ends.json). A path may give window = [x1, y1, x2, y2] in um, which clips
every layer before the flood, to keep a large net small. Three more figures
follow the others on stdout: route_paths, route_violations and
route_worst_ratio. Violations, and one information line for each path and
pair (starting with route or pair), are written to stderr.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of "
                    "IHP SG13G2 on the flattened top cell\nof a GDS file.",
        epilog=ROUTES_HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("cell", nargs="?",
                        help="top cell (default: the single top cell)")
    parser.add_argument("--netlist",
                        help="extracted netlist that must hold the same cell")
    parser.add_argument("--routes", metavar="TABLE",
                        help="TOML table of route paths and budgets")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            check_netlist(arguments.netlist, arguments.cell)
        if arguments.routes:
            routes, pairs = read_routes(arguments.routes)
        layout, cell = open_cell(arguments.gds, arguments.cell)
        results = check_rules(layout, cell)
        if arguments.routes:
            ends_name = ends_path(arguments.gds)
            ends = read_ends(ends_name, cell.name)
            estimator = RouteEstimator(layout, cell, ends, ends_name)
            route_messages, notes, worst = check_routes(estimator, routes, pairs)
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

    if arguments.routes:
        for line in notes + route_messages:
            print(line, file=sys.stderr)
        print(f"route_paths = {len(routes)}")
        print(f"route_violations = {len(route_messages)}")
        print(f"route_worst_ratio = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
