# ----------------------------------------------------------------------------
# lna_core.py    Layout of the UWB LNA core
# ----------------------------------------------------------------------------

import json
import math
import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# name      w (um)  l (um)  fingers
MOS = {
    "m1":   (12.0,   0.20,   4),
    "m1d":  (11.0,   0.20,   4),
    "m2":   (10.0,   0.20,   4),
    "m2d":  (10.0,   0.20,   2),
    "m4":   (264.0,  0.13,   48),
    "m5":   (35.0,   0.13,   7),
    "m5d":  (4.0,    0.13,   1),
    "msw":  (4.0,    0.13,   2),
    "mpd":  (1.0,    0.13,   1),
}

# name      w (um)  l (um)
RES = {
    "rg1":  (0.5,    77.0),
    "r1":   (2.0,    5.57),
    "rg2":  (1.0,    20.0),
    "r2":   (10.0,   1.5),
    "rg4":  (1.0,    40.0),
    "r1d":  (2.0,    1.24),
    "r1s":  (20.0,   1.05),
    "r4r":  (18.7,   0.5),
    "rx":   (1.0,    12.5),
    "rd":   (40.0,   0.5),
    "rf":   (10.0,   0.5),
    "rs1":  (48.0,   0.5),
}

# MIM.g caps one plate at 5625 um2, so larger capacitors are drawn as equal
# units in parallel, which LVS adds up by area.
# name      side (um)  units
CAP = {
    "cg1":  (48.0,     1),
    "c1":   (60.0,     1),
    "cc1":  (38.9,     1),
    "cout": (58.0,     1),
    "cc2":  (26.0,     1),
    "cg2":  (82.0,     2),
    "cb5":  (26.0,     1),
    "cf":   (52.0,     1),
    "cd1":  (100.0,    2),
    "cd2":  (100.0,    2),
}

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
TEXT = [None, (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]
EXTBLOCK = (111, 0)

# cut below metal k: layer, size, space, enclosure below, enclosure above
CUT = [None, None,
       ((19, 0), 0.19, 0.29, 0.05, 0.05),
       ((29, 0), 0.19, 0.29, 0.05, 0.05),
       ((49, 0), 0.19, 0.29, 0.05, 0.05),
       ((66, 0), 0.19, 0.29, 0.05, 0.05),
       ((125, 0), 0.42, 0.42, 0.10, 0.42),
       ((133, 0), 0.90, 1.06, 0.50, 0.50)]

GAP = 0.4           # between wires of one layer
RS1_SLOT = 14.0     # beside Cg1, for the vss_in strip and one gate stopper
SLOT_GAP = 0.8      # between units of an array
MIM_GAP = 2.0       # between capacitor plates, for TM1.b
TAP = 0.6           # substrate tie strip

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")

# Named ends of the routes that the rule script estimates, by metal level
ENDS = {}


def nm(value):
    return int(round(value * 1000))


def grid(value, step=0.01):
    return round(round(value / step) * step, 3)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def end(name, metal, x1, y1, x2, y2):
    """Record a box as part of a named route end."""
    box = [round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3)]
    entry = ENDS.setdefault(name, {"metal": metal, "boxes": []})
    if entry["metal"] != metal:
        raise ValueError(f"end {name} spans Metal{entry['metal']} and Metal{metal}")
    entry["boxes"].append(box)


def label(metal, name, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(db.Text(name, nm(x), nm(y)))


def place(cell, x, y, turn=0):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, False, nm(x), nm(y))))


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def shapes(cell, layer):
    """A PCell's polygons on one layer, left to right."""
    return sorted((box for box in (db.Region(cell.begin_shapes_rec(layout.layer(*layer)))).each()), key=lambda p: p.bbox().left)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def cuts(k, x1, y1, x2, y2):
    """Fill a box with the cuts between metal k-1 and metal k."""
    layer, size, space, below, above = CUT[k]
    edge = max(below, above)
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * edge + space) // pitch))
    ny = max(1, int((y2 - y1 - 2 * edge + space) // pitch))
    x0 = grid((x1 + x2 - nx * pitch + space) / 2, 0.005)
    y0 = grid((y1 + y2 - ny * pitch + space) / 2, 0.005)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(low, high, x1, y1, x2, y2):
    """Metal from low to high over one box, with every cut between."""
    for k in range(low, high + 1):
        rect(METAL[k], x1, y1, x2, y2)
        if k > low:
            cuts(k, x1, y1, x2, y2)


def tap_strip(x1, y1, x2, y2):
    """A substrate tie (vss) over a box, one PCell."""
    width, height = grid(x2 - x1), grid(y2 - y1)
    place(pcell("ptap1", w=f"{width}u", l=f"{height}u"), x1, y1)
    if height < width:
        rect(METAL[1], x1, y1 + 0.05, x2, y2 - 0.05)
    else:
        rect(METAL[1], x1 + 0.05, y1, x2 - 0.05, y2)


# ----------------------------------------------------------------------------
# Transistor arrays
# ----------------------------------------------------------------------------

def mos(name):
    """The PCell of one unit and its geometry: width, height, strip centres, fingers."""
    w, l, ng = MOS[name]
    cell = pcell("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    active = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    strips = [box.bbox().center().x / 1000 for box in shapes(cell, METAL[1])]
    fingers = [(box.bbox().left / 1000, box.bbox().right / 1000) for box in shapes(cell, GATPOLY)]
    return cell, active.width() / 1000, active.height() / 1000, strips, fingers


def via_pad(x, y1, y2):
    """Pad and cut from a Metal1 stub up to a Metal2 line."""
    stack(1, 2, x - 0.145, y1, x + 0.145, y2)


# Units whose drains run down to lines below the row, with the gate contacts
# over the drain strips, so no drain stub crosses the gate lines above.
DRAIN_DOWN = {"m2", "m2d"}


def draw_unit(name, nets, x, lines, tap_top):
    """One transistor at x, row bottom at 0 of lines' frame. nets: g, d, s (None for a dummy)."""
    cell, width, height, strips, fingers = mos(name)
    base = lines["y"]
    place(cell, x, base)
    gate_top = base + height + 0.18
    pads = [x + strips[k] for k in range(1 if name in DRAIN_DOWN else 0, len(strips), 2)]
    rect(GATPOLY, min(x + fingers[0][0], pads[0] - 0.15), gate_top, max(x + fingers[-1][1], pads[-1] + 0.15), gate_top + 0.32)
    for cx in pads:
        rect(CONT, cx - 0.08, gate_top + 0.08, cx + 0.08, gate_top + 0.24)
        rect(METAL[1], cx - 0.145, gate_top + 0.015, cx + 0.145, gate_top + 0.305)
    if nets is None:
        for k, sx in enumerate(strips):
            rect(METAL[1], x + sx - 0.08, tap_top - 0.1, x + sx + 0.08, base + 0.1)
        for cx in pads:
            rect(METAL[1], cx - 0.08, base + height - 0.1, cx + 0.08, gate_top + 0.1)
        return
    for k, sx in enumerate(strips):
        net = nets["s"] if k % 2 == 0 else nets["d"]
        terminal = f"{nets['tag']}.{'source' if k % 2 == 0 else 'drain'}"
        cx = x + sx
        if net == "vss":
            # 0.8 um below the device keeps M5D's 0.3 mA inside 0.5 mA/um of Metal1
            rect(METAL[1], cx - 0.08, base - 0.5, cx + 0.08, base + 0.1)
            rect(METAL[1], cx - 0.4, tap_top - 0.1, cx + 0.4, base - 0.3)
            end(terminal, 1, cx - 0.4, tap_top - 0.1, cx + 0.4, base - 0.3)
            continue
        y1, y2 = lines[net]
        if y2 < base:
            rect(METAL[1], cx - 0.08, y1, cx + 0.08, base + 0.1)
        else:
            rect(METAL[1], cx - 0.08, base + height - 0.1, cx + 0.08, y2)
        via_pad(cx, y1, y2)
        end(terminal, 1, cx - 0.145, y1, cx + 0.145, y2)
    y1, y2 = lines[nets["g"]]
    for cx in pads:
        rect(METAL[1], cx - 0.08, gate_top + 0.2, cx + 0.08, y2)
        via_pad(cx, y1, y2)


def reach(rows, straps):
    """The left and right extents of an array beyond its first column, and its span."""
    span = max((max(mos(name)[1] for name, _ in units) + SLOT_GAP) * len(units) for units, _, _ in rows)
    out = {side: 2.2 + sum(width + GAP + 0.2 for where, width in straps.values() if where == side) for side in ("left", "right")}
    return out["left"], span, out["right"]


def array(x0, y0, rows, straps):
    """Rows of units between substrate tie strips, with Metal2 lines and Metal3 straps.

    rows: [(units, lines below, lines above)], units as (device, nets or None),
    lines as (net, width) or (net, width, space to the next line). straps: {net: (side, width)}. Returns the strap boxes
    and the outline.
    """
    pitches = [max(mos(name)[1] for name, _ in units) + SLOT_GAP for units, _, _ in rows]
    span = max(pitch * len(units) for pitch, (units, _, _) in zip(pitches, rows))
    left, right = x0, x0 + span
    y = y0
    taps, placed = [], []
    for units, below, above in rows:
        taps.append(y)
        y += TAP + GAP + 0.1
        frame = {}
        for net, width, *space in reversed(below):
            frame[net] = (y, y + width)
            y += width + (space[0] if space else GAP)
        frame["y"] = y = y + 0.5
        height = max(mos(name)[2] for name, _ in units)
        y += height + 0.18 + 0.32 + GAP + 0.1
        for net, width, *space in above:
            frame[net] = (y, y + width)
            y += width + (space[0] if space else GAP)
        y += 0.1
        placed.append((units, frame, below + above))
    taps.append(y)
    top_edge = y + TAP

    # substrate tie ring
    for ty in taps:
        tap_strip(left - 1.6, ty, right + 1.6, ty + TAP)
    for tx in (left - 1.6, right + 1.0):
        for lower, upper in zip(taps, taps[1:]):
            tap_strip(tx, lower + TAP + 0.45, tx + TAP, upper - 0.45)
            rect(METAL[1], tx + 0.05, lower, tx + TAP - 0.05, upper + TAP)

    # strap positions
    boxes, at = {}, {"left": left - 2.2, "right": right + 2.2}
    for net, (side, width) in straps.items():
        if side == "left":
            x2 = at["left"]
            x1 = x2 - width
            at["left"] = x1 - GAP - 0.2
        else:
            x1 = at["right"]
            x2 = x1 + width
            at["right"] = x2 + GAP + 0.2
        boxes[net] = (grid(x1), y0, grid(x2), top_edge)
        rect(METAL[3], *boxes[net])

    for (units, frame, lines), tap_top, pitch in zip(placed, taps, pitches):
        start = left + (span - pitch * len(units)) / 2
        for col, (name, nets) in enumerate(units):
            width = mos(name)[1]
            x = grid(start + col * pitch + (pitch - width) / 2)
            draw_unit(name, nets, x, frame, tap_top + TAP - 0.05)
        for net, width, *_ in lines:
            y1, y2 = frame[net]
            x1, x2 = left - 0.5, right + 0.5
            if net in boxes:
                sx1, _, sx2, _ = boxes[net]
                x1, x2 = min(x1, sx1), max(x2, sx2)
                if net in MATCHED:
                    middle = (y1 + y2) / 2
                    cuts(3, sx1, middle - 0.145, sx2, middle + 0.145)
                else:
                    cuts(3, sx1, y1, sx2, y2)
            rect(METAL[2], x1, y1, x2, y2)
    frames = [frame for _, frame, _ in placed]
    for frame in frames:
        frame["left"], frame["right"] = left, right
    return boxes, (at["left"], y0, at["right"], top_edge), frames


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

def resistor(name, x, y, turned=False):
    """rppd body from (x, y); l runs up, or right when turned. Returns the low and high end contacts."""
    width, length = RES[name]
    cell = pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")
    if turned:
        place(cell, x + length, y, 1)
        return (x - 0.43, y, x - 0.13, y + width), (x + length + 0.13, y, x + length + 0.43, y + width)
    place(cell, x, y)
    return (x, y - 0.43, x + width, y - 0.13), (x, y + length + 0.13, x + width, y + length + 0.43)


def capacitor(name, x, y):
    """One MIM unit with its plate's lower left at (x, y). Returns the MIM box."""
    edge = side(name)
    place(pcell("cmim", w=f"{edge:g}u", l=f"{edge:g}u"), x, y)
    return x, y, x + edge, y + edge


def library_cell(name):
    """A standard cell read from the kit's GDS."""
    if layout.cell(name) is None:
        cells = db.Layout()
        cells.read(KIT + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        source = cells.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(source)
    return layout.cell(name)


def side(name):
    """The edge of one unit: the plate's area split over the units."""
    return grid(CAP[name][0] / math.sqrt(CAP[name][1]))


def plate_stack(x, y, size=3.0):
    """Metal3 to TopMetal1 landing centred at (x, y)."""
    stack(3, 6, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def unit(device, gate, drain, source, tag):
    return device, {"g": gate, "d": drain, "s": source, "tag": tag}


M1, M1R, M1D, M1X = unit("m1", "g1", "d1", "rf_in", "M1"), unit("m1", "g1r", "d1r", "s1r", "M1R"), unit("m1d", "itrim", "itrim", "s1d", "M1D"), ("m1", None)
MSW, MPD = unit("msw", "trim_en", "g1r", "itrim", "MSW"), unit("mpd", "trim_en_b", "g1r", "vss", "MPD")
M2, M2R, M2D, M2X = unit("m2", "g2", "d2", "x", "M2"), unit("m2", "ig2", "irep", "xr", "M2R"), unit("m2d", "ig2", "ig2", "xd", "M2D"), ("m2", None)
M4 = unit("m4", "g4", "vdd", "s4", "M4")
M5, M5D, M5X = unit("m5", "ibuf", "s4", "vss_out", "M5"), unit("m5d", "ibuf", "ibuf", "vss", "M5D"), ("m5", None)


# Common-centroid patterns: A main device, B replica, D reference at the
# centre, X dummy. The gain array's odd replica count is balanced by a trio of
# B units (and one of X) in the middle row whose offsets sum to zero.
INPUT_PATTERN = ["XAABAABAABAAX",
                 "XXABABDBABAXX",
                 "XAABAABAABAAX"]
GAIN_PATTERN = ["XAABAABABXBABAABAAX",
                "XXABAAAAADABXBXAAAX",
                "XAABAABABXBABAABAAX"]
INPUT_UNITS = {"A": 20, "B": 10, "D": 1}
GAIN_UNITS = {"A": 30, "B": 15, "D": 1}


def centroid(pattern, units, counts):
    """Rows of units from a pattern, checked against the unit counts."""
    for key, count in counts.items():
        if sum(row.count(key) for row in pattern) != count:
            raise ValueError(f"pattern holds {sum(row.count(key) for row in pattern)} of {key}, not {count}")
    return [[units[key] for key in row] for row in pattern]


# Each main line and its replica line meet their straps on one row of cuts,
# and the replica's straps are half as wide, so its cut count and strap
# resistance are twice M1's per unit of current.
MATCHED = {"rf_in", "s1r", "d1", "d1r", "x", "xr"}

# The signal lines rf_in, d1 and x are 1.8 um wide, d2 1.5 um, and their
# straps 6 um: an outer row of M1 carries 8 of its 20 units' current, up to
# 1.6 mA at 85 C, within the route budget of 1 mA/um on Metal2. Wider lines
# cut the extracted route resistance but added enough capacitance on d1, x
# and rf_in to cost the capacitance-only core 2 dB of S21 at the band edges.
# The replica lines are half as wide, for half the current, and its straps a
# little over half, which the route check's drain pair sets.
# Only the middle row holds M1D, so only it has an s1d line. It is wide
# because it runs out to R1D in the left column.
INPUT_BELOW = [("rf_in", 1.8, 1.2), ("s1r", 0.9)]
INPUT_BELOW_D = INPUT_BELOW + [("s1d", 3.0)]
INPUT_ABOVE = [("d1", 1.8, 1.2), ("g1", 0.5), ("g1r", 0.5), ("itrim", 0.5), ("d1r", 0.9)]
INPUT_ROWS = [(units, INPUT_BELOW_D if row == 1 else INPUT_BELOW, INPUT_ABOVE)
              for row, units in enumerate(centroid(INPUT_PATTERN, {"A": M1, "B": M1R, "D": M1D, "X": M1X}, INPUT_UNITS))]
INPUT_ROWS.append(([MSW, MPD], [("itrim", 0.5)], [("trim_en", 0.5), ("trim_en_b", 0.5), ("g1r", 0.5)]))
INPUT_STRAPS = {"rf_in": ("left", 6.0), "s1r": ("left", 3.0),
                "g1": ("right", 0.6), "g1r": ("right", 0.6), "trim_en": ("right", 0.6), "trim_en_b": ("right", 0.6),
                "itrim": ("right", 0.6), "d1": ("right", 6.0), "d1r": ("right", 3.6)}

GAIN_BELOW = [("d2", 1.5, 1.2), ("irep", 0.5)]
GAIN_ABOVE = [("g2", 0.8, 1.2), ("ig2", 0.5, 1.2), ("x", 1.8), ("xr", 0.9), ("xd", 0.5)]
GAIN_ROWS = [(units, GAIN_BELOW, GAIN_ABOVE)
             for units in centroid(GAIN_PATTERN, {"A": M2, "B": M2R, "D": M2D, "X": M2X}, GAIN_UNITS)]
GAIN_STRAPS = {"xd": ("left", 0.6), "x": ("left", 6.0), "xr": ("left", 3.6),
               "g2": ("right", 1.0), "irep": ("right", 0.6), "ig2": ("right", 0.6), "d2": ("right", 6.0)}

# The follower's lines are 12 um wide, within the route budget of 1 mA/um on
# Metal2 (half the kit's limit) at its 6.9 mA at tt and its 10.5 mA at ff,
# 85 C and 1.32 V, with room for crowding.
# vss_out leaves through a stack over its line, not a strap.
OUTPUT_ROWS = [([M5X, M5, M5, M5D, M5, M5, M5X], [("vss_out", 12.0, 0.7)], [("ibuf", 0.5, 0.7), ("s4", 12.0, 0.7)]),
               ([M4], [("s4", 12.0, 0.7)], [("g4", 0.8, 0.7), ("vdd", 13.5, 0.7)])]
OUTPUT_STRAPS = {"ibuf": ("left", 0.6), "s4": ("right", 10.0), "g4": ("right", 1.0), "vdd": ("right", 12.0)}


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def column(start, rows, straps):
    """Place an array whose left extent starts at x = start; returns straps, outline, line frames."""
    left, span, right = reach(rows, straps)
    return array(grid(start + left), 1.0, rows, straps)


def strap_x(box):
    return (box[0] + box[2]) / 2


def down_to_edge(box, name):
    """Run a Metal3 strap to the bottom edge and label it there."""
    rect(METAL[3], box[0], 0, box[2], box[1] + 1)
    label(3, name, strap_x(box), 0.3)
    end(f"{name}.port", 3, box[0], 0, box[2], 0.6)


def land(contact, side, depth, high):
    """Widen a resistor contact outward into a pad, with metal up to high and every cut between."""
    x1, y1, x2, y2 = contact
    if side == "left":
        x1 = x1 - depth
    elif side == "right":
        x2 = x2 + depth
    elif side == "down":
        y1 = y1 - depth
    else:
        y2 = y2 + depth
    x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
    stack(1, min(high, 5), x1, y1, x2, y2)
    # The top metals keep back from the contact, for their wide spacing
    if high > 5:
        inset = {"left": (0, 0, -1.2, 0), "right": (1.2, 0, 0, 0), "down": (0, 0, 0, -1.2), "up": (0, 1.2, 0, 0)}[side]
        box = (x1 + inset[0], y1 + inset[1], x2 + inset[2], y2 + inset[3])
        for k in range(6, high + 1):
            rect(METAL[k], *box)
            cuts(k, *box)
    return x1, y1, x2, y2


def to_strap(pad, box, y, width=0.6):
    """From a landed resistor end to a strap, on Metal4 at height y."""
    x1, _, x2, _ = pad
    rect(METAL[4], min(x1, box[0]), y - width / 2, max(x2, box[2]), y + width / 2)
    cuts(4, box[0], y - width / 2, box[2], y + width / 2)


def sheet(pad, box):
    """Join a landed resistor end to the Metal3 strap beside it over the pad's height."""
    x1, y1, x2, y2 = pad
    rect(METAL[3], min(x1, box[0]), y1, max(x2, box[2]), y2)


def to_tie(end, x):
    """From a resistor contact to a vertical tie strip at x, on Metal1."""
    rect(METAL[1], min(end[0], x), end[1], max(end[2], x + TAP), end[3])


def extend(box, y):
    """Run a strap up to y."""
    rect(METAL[3], box[0], box[3] - 1, box[2], y)


def resistor_ends(name, low, high):
    end(f"{name}.low", 1, *low)
    end(f"{name}.high", 1, *high)


# Columns beside the arrays (um)
LEFT_COLUMN = 10.6      # vss strip, R1S and R1D
MIDDLE = 24.0           # R4R, RX, R1 and the trim_en inverter
RIGHT_COLUMN = 40.0     # R2, Rg2 and the vdd_load line
CHANNEL = 28.0          # vdd and vss_out on TopMetal2
VSS_STRIP = 3.0         # Metal4 vss up the left edge
VDD_LOAD = 20.0         # TopMetal2 line from Rf down to the vdd_load port


def main(path):
    # device band
    inp, inp_box, inp_rows = column(LEFT_COLUMN, INPUT_ROWS, INPUT_STRAPS)
    col1 = inp_box[2] + 1.5
    gain, gain_box, gain_rows = column(col1 + MIDDLE, GAIN_ROWS, GAIN_STRAPS)
    col2 = gain_box[2] + 1.5
    out, out_box, out_rows = column(col2 + RIGHT_COLUMN, OUTPUT_ROWS, OUTPUT_STRAPS)
    col3 = out_box[2] + 1.5
    band_top = max(inp_box[3], gain_box[3], out_box[3])
    top = inp_box[3]

    # capacitor bands
    low = grid(band_top + 14.4)
    x = RS1_SLOT
    mims = {}
    for name in ("cg1", "c1"):
        if name == "c1":
            # C1 sits over the x strap, so M2's source bypass has no jog
            x = max(x, grid(strap_x(gain["x"]) - side("c1") / 2))
        mims[name] = capacitor(name, x, low)
        x = grid(x + side(name) + MIM_GAP)
    # Bottom plates: Cg1 on its own sheet behind the gate stoppers, and C1 on
    # vss, bridged to the Cb5 plate once the upper band is placed
    for name in ("cg1", "c1"):
        box = mims[name]
        rect(METAL[5], box[0] - 0.6, low - 0.6, box[2] + 0.6, box[3] + 0.6)
    for name in ("cc1", "cc2", "cout"):
        x = grid(x + 5.0)
        mims[name] = capacitor(name, x, low)
        x = grid(x + side(name) + MIM_GAP)
    right = x - MIM_GAP + 0.6
    channel = right
    width = grid(max(channel + CHANNEL, col3 + 4.0))
    high = grid(low + max(side(n) for n in mims) + 8.0)
    s = side("cd1")
    for row in range(2):
        for col in range(2):
            mims["cd", row, col] = capacitor("cd1", right - 0.6 - s - col * (s + MIM_GAP), high + row * (s + MIM_GAP))
    rect(METAL[5], mims["cd", 0, 1][0] - 0.6, high - 0.6, right, mims["cd", 1, 0][3] + 0.6)
    s = side("cg2")
    for row in range(2):
        mims["cg2", row] = capacitor("cg2", 1.6, high + row * (s + MIM_GAP))
    mims["cb5"] = capacitor("cb5", 1.6 + s + MIM_GAP, high)
    rect(METAL[5], 1.0, high - 0.6, 1.6 + s + 0.6, mims["cg2", 1][3] + 0.6)
    height = mims["cd", 1, 0][3] + 4.0
    c1, cb5 = mims["c1"], mims["cb5"]
    rect(METAL[5], cb5[0] + 10.0, c1[3], c1[0] + 20.0, high + 5.0)

    # vss up the left edge, labelled where R1S returns
    rect(METAL[4], 0.0, 0.0, VSS_STRIP, high + 2.0)
    stack(1, 4, 0.0, 1.0, VSS_STRIP, 1.6)
    stack(4, 5, 0.0, high - 0.6, 0.8, high + 2.0)
    rect(METAL[5], 0.0, high - 0.6, 1.6, high + 2.0)

    # R1S beside the top of the s1r strap, far end on the vss strip
    s1r = inp["s1r"]
    y = grid(top - RES["r1s"][0])
    far, near = resistor("r1s", 5.0, y, turned=True)
    resistor_ends("R1S", far, near)
    pad = land(near, "right", s1r[0] - 0.4 - near[2], 3)
    sheet(pad, s1r)
    land(far, "left", far[0], 4)
    # The vss pin sits 10 um down the strip from R1S, where the replica's
    # source route reads twice M1's from its sources to the rf_in pin
    label(4, "vss", 1.5, y - 9.7)
    end("vss.port", 4, 0.0, y - 10.2, VSS_STRIP, y - 9.2)

    # R1D on the middle row's s1d line, far end on the vss strip
    y1, y2 = inp_rows[1]["s1d"]
    middle = (y1 + y2) / 2
    far, near = resistor("r1d", 3.5, grid(middle - RES["r1d"][0] / 2), turned=True)
    resistor_ends("R1D", far, near)
    stack(1, 2, near[0], y1, near[2] + 3.0, y2)
    rect(METAL[2], near[0], y1, inp_rows[1]["left"] + 1.0, y2)
    stack(1, 4, 0.0, y1, far[2], y2)

    # rf_in and vss_in side by side on the left edge, above R1S
    rf_in = inp["rf_in"]
    # 10 um tall: a 3 um stub was 0.44 ohm, a quarter of M1's source route
    rect(METAL[3], 0, top + 1.0, rf_in[2], top + 11.0)
    # Metal4 doubles the stub and the strap's corner, clear of the vss strip
    stack(3, 4, VSS_STRIP + 0.6, top + 1.0, rf_in[2], low - 7.5)
    stack(3, 4, rf_in[0], top - 4.0, rf_in[2], top + 0.5)
    rect(METAL[4], rf_in[0], top - 4.0, rf_in[2], top + 1.0)
    label(3, "rf_in", 0.5, top + 6.0)
    end("rf_in.port", 3, 0.0, top + 1.0, 0.6, top + 11.0)
    # vss_in up the left edge, and a run under Cg1's plate to a strip on
    # its right
    cg1 = mims["cg1"]
    rect(METAL[5], 0, top + 5.0, 4.5, cg1[3])
    rect(METAL[5], 0, low - 3.0, cg1[2] + 6.4, low - 1.4)
    rect(METAL[5], cg1[2] + 4.9, low - 3.0, cg1[2] + 6.4, cg1[3])
    label(5, "vss_in", 0.5, top + 12.5)

    # Gate stoppers Rs1 between Cg1's plate and the two vss_in strips
    vss_end, plate_end = resistor("rs1", 6.0, low, turned=True)
    resistor_ends("Rs1l", vss_end, plate_end)
    stack(1, 5, 4.0, low, vss_end[2], cg1[3])
    land(plate_end, "right", cg1[0] - plate_end[2], 5)
    plate_end, vss_end = resistor("rs1", grid(cg1[2] + 2.4), low, turned=True)
    resistor_ends("Rs1r", vss_end, plate_end)
    land(plate_end, "left", plate_end[0] - cg1[2] - 0.4, 5)
    land(vss_end, "right", cg1[2] + 5.2 - vss_end[2], 5)

    # g1, Rg1 and itrim
    g1 = inp["g1"]
    extend(g1, low - 4.0)
    # g1 reaches Cg1 by a TopMetal1 jog under the band, clear of C1
    plate_stack(strap_x(g1), low - 5.0)
    rect(METAL[6], cg1[2] - 7.0, low - 6.5, g1[2] + 1.0, low - 3.5)
    rect(METAL[6], cg1[2] - 7.0, low - 6.5, cg1[2] - 4.0, low + 4.0)
    g1_end, itrim_end = resistor("rg1", col1, band_top + 2.4, turned=True)
    yr = band_top + 2.65
    to_strap(land(g1_end, "left", 0.6, 4), g1, yr)
    extend(inp["itrim"], yr + 2.3)
    pad = land(itrim_end, "right", 0.6, 4)
    to_strap(pad, inp["itrim"], yr + 2.0)
    rect(METAL[4], pad[0], pad[1], pad[2], yr + 2.3)

    # R4R across the bottom of the middle column, on the replica straps
    d1r, xr = inp["d1r"], gain["xr"]
    x = grid((d1r[2] + xr[0]) / 2 - RES["r4r"][1] / 2)
    low_end, high_end = resistor("r4r", x, 2.4, turned=True)
    resistor_ends("R4R", low_end, high_end)
    sheet(land(low_end, "left", low_end[0] - d1r[2] - 0.5, 3), d1r)
    sheet(land(high_end, "right", xr[0] - 0.5 - high_end[2], 3), xr)

    # rest of the middle column
    tie = grid(xr[0] - 1.6 - TAP)
    tap_strip(tie, 24.5, tie + TAP, 43.0)
    rect(METAL[1], tie, 24.5, gain_rows[0]["left"] - 1.0, 25.1)
    rx_end, rx_far = resistor("rx", col1 + 1.5, 26.5, turned=True)
    to_strap(land(rx_end, "left", 0.6, 4), gain["xd"], 27.0)
    to_tie(land(rx_far, "right", 0.3, 1), tie)
    r1_end, r1_far = resistor("r1", col1 + 1.5, 29.5, turned=True)
    to_strap(land(r1_end, "left", 0.6, 4), inp["d1"], 30.5, 1.0)
    to_strap(land(r1_far, "right", 0.6, 4), gain["x"], 30.5, 1.0)

    # trim_en inverter
    inverter = library_cell("sg13g2_inv_1")
    ix, iy = grid(col1 + 6.0), 34.0
    place(inverter, ix, iy)
    stack(1, 4, ix + 0.27, iy + 1.485, ix + 0.67, iy + 1.885)
    stack(1, 4, ix + 0.82, iy + 2.6, ix + 1.12, iy + 3.2)
    rect(METAL[4], inp["trim_en"][0], iy + 1.385, ix + 0.67, iy + 1.985)
    cuts(4, inp["trim_en"][0], iy + 1.385, inp["trim_en"][2], iy + 1.985)
    rect(METAL[4], inp["trim_en_b"][0], iy + 2.6, ix + 1.12, iy + 3.2)
    cuts(4, inp["trim_en_b"][0], iy + 2.6, inp["trim_en_b"][2], iy + 3.2)
    rect(METAL[1], ix + 0.5, iy - 0.2, tie + TAP, iy + 0.2)
    stack(1, 5, ix + 0.2, iy + 3.56, ix + 1.2, iy + 4.0)
    vdd = out["vdd"]
    rect(METAL[5], ix + 0.2, iy + 3.5, vdd[2], iy + 4.06)
    stack(3, 5, vdd[0], iy + 3.5, vdd[2], iy + 4.06)

    # x to C1, d1 to Cc1
    # strap-wide stacks into the plates: a 3 um stack alone was 0.6 ohm
    stack(3, 6, gain["x"][0], low - 6.5, gain["x"][2], low - 2.5)
    extend(gain["x"], low - 4.0)
    rect(METAL[6], gain["x"][0] - 0.5, low - 6.5, gain["x"][2] + 0.5, low + 4.0)
    d1 = inp["d1"]
    extend(d1, low - 7.0)
    cc1 = mims["cc1"]
    # 4 um of Metal5, clear of the ig2 line on Metal4 and the plate stacks;
    # the stack on the strap keeps above the Rg1 links on Metal4
    stack(3, 5, d1[0], low - 8.8, d1[2], low - 7.0)
    rect(METAL[5], d1[0], low - 14.0, cc1[0] + 6.5, low - 7.0)
    stack(5, 6, cc1[0] + 3.5, low - 14.0, cc1[0] + 6.5, low - 3.5)
    rect(METAL[6], cc1[0] + 3.5, low - 8.0, cc1[0] + 6.5, low + 4.0)

    # ig2 up to Cg2
    ig2 = gain["ig2"]
    gap_a = grid(mims["c1"][2] + 3.1)
    extend(ig2, low - 8.5)
    rect(METAL[4], gap_a - 0.5, low - 9.1, ig2[2], low - 8.5)
    cuts(4, ig2[0], low - 9.1, ig2[2], low - 8.5)
    cuts(4, gap_a - 0.5, low - 9.1, gap_a + 0.5, low - 8.5)
    rect(METAL[3], gap_a - 0.5, low - 9.1, gap_a + 0.5, high - 4.0)
    cg2 = mims["cg2", 0]
    rect(METAL[3], cg2[0] + 20.0, high - 5.0, gap_a + 0.5, high - 4.0)
    plate_stack(cg2[0] + 21.5, high - 4.5)
    rect(METAL[6], cg2[0] + 20.0, high - 6.0, cg2[0] + 23.0, high + 4.0)
    rect(METAL[6], cg2[0] + 10.0, cg2[3] - 4.0, cg2[0] + 20.0, cg2[3] + MIM_GAP + 4.0)

    # R2 at the bottom of the right column: d2 strap on one side, r2_top down to the edge
    d2 = gain["d2"]
    x = grid(d2[2] + 0.5 + 3.0 + 0.43)
    d2_end, top_end = resistor("r2", x, 2.4, turned=True)
    resistor_ends("R2", d2_end, top_end)
    sheet(land(d2_end, "left", d2_end[0] - d2[2] - 0.5, 3), d2)
    pad = land(top_end, "right", 5.0, 3)     # 5 um keeps 4 mA under 1 mA/um
    rect(METAL[3], pad[0], 0, pad[2], pad[3])
    label(3, "r2_top", strap_x(pad), 0.3)
    end("r2_top.port", 3, pad[0], 0, pad[2], 0.6)
    load_x = grid(pad[2] + 2.0)

    # Rg2 above R2
    g2_end, ig2_end = resistor("rg2", col2 + 1.0, 16.0)
    low_pad = land(g2_end, "down", 0.6, 4)
    to_strap(low_pad, gain["g2"], low_pad[1] + 0.3)
    high_pad = land(ig2_end, "up", 0.6, 4)
    to_strap(high_pad, ig2, high_pad[3] - 0.3)
    # Metal4 doubles the d2 strap for the stack's 3 mA from R2, in three
    # pieces between the Rg2 links that cross it on Metal4
    for y1, y2 in ((d2[1], low_pad[1] - 0.6), (low_pad[1] + 1.2, high_pad[3] - 1.2), (high_pad[3] + 0.6, d2[3])):
        stack(3, 4, d2[0], y1, d2[2], y2)

    # Cc1 bottom plate to cc1_out, Cc2 to cc2_in and g4
    x1 = grid(cc1[2] - 7.0)
    rect(METAL[5], x1, low - 8.0, x1 + 3.0, low)
    stack(5, 6, x1, low - 8.0, x1 + 3.0, low - 5.0)
    rect(METAL[6], x1, 0, x1 + 3.0, low - 5.0)
    label(6, "cc1_out", x1 + 1.5, 0.5)
    cc2 = mims["cc2"]
    rect(METAL[6], cc2[0] + 1.0, 0, cc2[0] + 4.0, low + 4.0)
    label(6, "cc2_in", cc2[0] + 2.5, 0.5)
    g4 = out["g4"]
    x1 = grid(cc2[2] - 7.0)
    # Cc2 to the follower's gate on Metal4 and Metal5 side by side, because
    # series resistance here damps the L7 resonance of the gate
    rect(METAL[5], x1, low - 12.0, x1 + 4.0, low)
    stack(4, 5, x1, low - 12.0, x1 + 4.0, low - 9.5)
    rect(METAL[4], x1, low - 12.0, g4[2], low - 9.5)
    rect(METAL[5], x1, low - 11.0, g4[2], low - 7.0)
    extend(g4, low - 7.0)
    stack(3, 5, g4[0], low - 12.0, g4[2], low - 7.0)
    g4_end, vdd_end = resistor("rg4", col3 + 1.0, 3.0)
    to_strap(land(g4_end, "down", 0.6, 4), g4, g4_end[1] - 0.3)
    rg4_pad = land(vdd_end, "up", 0.6, 4)
    to_strap(rg4_pad, vdd, rg4_pad[3] - 0.3)

    # s4 to Cout, rf_out
    s4 = out["s4"]
    extend(s4, low - 3.5)
    # Metal4 doubles the s4 strap between the sink's and the follower's lines
    stack(3, 4, s4[0], out_rows[0]["s4"][0], s4[2], out_rows[1]["s4"][1])
    # s4 reaches Cout by a TopMetal1 jog under the band
    stack(3, 6, s4[0], low - 6.5, s4[2], low - 3.5)
    cout = mims["cout"]
    rect(METAL[6], cout[2] - 7.0, low - 6.5, s4[2], low - 3.5)
    rect(METAL[6], cout[2] - 7.0, low - 6.5, cout[2] - 4.0, low + 4.0)
    rect(METAL[5], cout[2], low + 20.0, width, low + 30.0)
    label(5, "rf_out", width - 0.5, low + 25.0)

    # vdd down the channel on TopMetal2, then on TopMetal1 under the vss_out
    # strip to the follower's strap, above Rg4's pad
    strip = (channel + 1.0, channel + 10.0)
    # Metal4 doubles the vdd strap above the Rg4 link to g4 that crosses it
    stack(3, 4, vdd[0], out_rows[1]["vdd"][0], vdd[2], out_box[3])
    # The feed keeps 1.9 um below the s4 jog to Cout on TopMetal1
    y_feed = grid(max(out_box[3] + 1.0, rg4_pad[3] + 1.0))
    feed_top = min(y_feed + 6.0, low - 8.4)
    extend(vdd, feed_top)
    stack(3, 6, vdd[0], y_feed, vdd[2], feed_top)
    rect(METAL[6], strip[0], y_feed, vdd[2], feed_top)
    cuts(7, strip[0], y_feed, strip[1], feed_top)
    rect(METAL[7], strip[0], y_feed, strip[1], height - 8.0)
    cd = mims["cd", 1, 0]
    rect(METAL[6], cd[2] - 6.0, height - 18.0, strip[1], height - 8.0)
    cuts(7, strip[0], height - 18.0, strip[1], height - 8.0)
    for row in range(2):
        a, b = mims["cd", row, 0], mims["cd", row, 1]
        rect(METAL[6], b[2] - 2.0, a[1] + 10.0, a[0] + 2.0, a[1] + 20.0)
    a, b = mims["cd", 0, 0], mims["cd", 1, 0]
    rect(METAL[6], a[0] + 10.0, a[3] - 2.0, a[0] + 20.0, b[1] + 2.0)
    a = mims["cd", 1, 0]
    rect(METAL[6], a[0] + 10.0, a[3] - 2.0, a[0] + 20.0, height)
    label(6, "vdd", a[0] + 15.0, height - 0.5)
    end("vdd.port", 6, a[0] + 10.0, height - 1.0, a[0] + 20.0, height)

    # vss_out from the sink's line up the outer channel strip to Rd
    y1, y2 = out_rows[0]["vss_out"]
    sink = (out_rows[0]["left"] - 0.5, y1, out_rows[0]["right"] + 0.5, y2)
    stack(2, 7, *sink)
    outer = (channel + 15.0, channel + CHANNEL)
    rect(METAL[7], sink[0], y1, outer[1], y1 + 28.0)
    rect(METAL[7], outer[0], y1, outer[1], high + 44.0)
    # The vss_out pin sits at the strip's top, where M5's source route reads
    # a 35th of its diode's
    label(7, "vss_out", outer[1] - 1.0, high + 43.0)
    end("vss_out.port", 7, outer[1] - 2.0, high + 42.0, outer[1], high + 44.0)

    # ibuf to Cb5 through gap B
    ibuf = out["ibuf"]
    cb5 = mims["cb5"]
    gap_b = grid(cc1[2] + 2.0)     # clear of the ig2 strap below the gap
    extend(ibuf, band_top + 2.0)
    rect(METAL[4], gap_b - 0.5, band_top + 1.4, ibuf[2], band_top + 2.0)
    cuts(4, ibuf[0], band_top + 1.4, ibuf[2], band_top + 2.0)
    cuts(4, gap_b - 0.5, band_top + 1.4, gap_b + 0.5, band_top + 2.0)
    rect(METAL[3], gap_b - 0.5, band_top + 1.4, gap_b + 0.5, high - 2.5)
    rect(METAL[3], cb5[2] + 2.1, high - 3.1, gap_b + 0.5, high - 2.5)
    rect(METAL[3], cb5[2] + 2.1, high - 3.1, cb5[2] + 3.1, high + 10.0)
    plate_stack(cb5[2] + 2.6, high + 11.0)
    rect(METAL[6], cb5[2] - 4.0, high + 9.5, cb5[2] + 4.1, high + 12.5)

    # vss ties of Cg2 and Cb5
    rect(METAL[5], cg2[2], high - 0.6, cb5[0], cb5[3] + 0.6)
    tap_strip(cb5[2] + 1.1, high + 16.0, cb5[2] + 4.1, high + 19.0)
    stack(1, 5, cb5[2] + 1.1, high + 16.0, cb5[2] + 4.1, high + 19.0)
    rect(METAL[5], cb5[2], high + 16.0, cb5[2] + 4.1, high + 19.0)

    # L6 supply filter, Rf from vdd and Cf on the vss plates of Cg2 and Cb5
    cf = mims["cf"] = capacitor("cf", cb5[0], high + 32.0)
    rect(METAL[5], cg2[2] - 0.6, cf[1] - 0.6, cf[0] + 2.0, cf[3] + 0.6)
    rect(METAL[6], cf[0] + 8.0, cf[3] - 4.0, cf[0] + 11.0, cf[3] + 8.0)
    fy = grid(cf[3] + 10.0)
    load_end, supply_end = resistor("rf", grid(cf[2] - 8.0), fy, turned=True)
    resistor_ends("Rf", load_end, supply_end)
    pad = land(load_end, "left", 12.0, 7)
    rect(METAL[6], cf[0] + 8.0, cf[3] - 4.0, pad[2] - 1.2, cf[3] + 8.0)
    rect(METAL[6], cf[0] + 8.0, cf[3] + 4.0, pad[2] - 1.2, pad[3])
    # the supply pad keeps 2 um from the Cd bottom plates on Metal5
    pad = land(supply_end, "right", 9.0, 6)
    rect(METAL[6], pad[0], pad[1], mims["cd", 1, 1][0] + 2.0, pad[3])

    # Rd between the Cf plate (vss) and the Cd bottom plates
    cf, cd = mims["cf"], mims["cd", 0, 1]
    x = grid((cf[2] + cd[0]) / 2 - RES["rd"][1] / 2)
    vss_end, dmid_end = resistor("rd", x, cf[1], turned=True)
    resistor_ends("Rd", vss_end, dmid_end)
    land(vss_end, "left", vss_end[0] - cf[2], 5)
    end("vss.plates", 5, cf[2], cf[1] - 0.6, cf[2] + 0.6, cf[3] + 0.6)
    land(dmid_end, "right", cd[0] - dmid_end[2], 5)
    end("dmid.plates", 5, cd[0] - 0.6, high - 0.6, cd[0], mims["cd", 1, 1][3] + 0.6)
    # A second vss pin on the top edge above Rd, since the first, placed for
    # the replica, is 4.5 ohm away down the edge strip
    strap = (grid(cf[2] + 5.4), grid(cf[2] + 34.9))     # TM2 needs slits past 30 um
    stack(5, 7, strap[0], cf[1] + 1.0, vss_end[0] - 1.0, cf[3] - 13.0)
    rect(METAL[7], strap[0], cf[1] + 1.0, strap[1], height)
    label(7, "vss", (strap[0] + strap[1]) / 2, height - 0.5)
    end("vss.top", 7, strap[0], height - 1.0, strap[1], height)

    # vdd_load on TopMetal2 from Rf down to the bottom edge beside r2_top
    load = ENDS["Rf.low"]["boxes"][0]
    top_y = grid(load[3])
    rect(METAL[7], load[0] - 12.0, fy - 4.0, load[0], top_y)
    rect(METAL[7], load[0] - 12.0, high - 8.0 - VDD_LOAD, load_x + VDD_LOAD, high - 8.0)
    rect(METAL[7], load[0] - 12.0, high - 8.0 - VDD_LOAD, load[0] - 12.0 + VDD_LOAD, fy)
    rect(METAL[7], load_x, 0, load_x + VDD_LOAD, high - 8.0)
    label(7, "vdd_load", load_x + VDD_LOAD / 2, 0.5)
    end("vdd_load.port", 7, load_x, 0, load_x + VDD_LOAD, 1.0)

    # vss bus along the bottom tie strips
    # Every tie ring and local tie reaches the labelled vss in metal, because a
    # path through the substrate alone is open to LVS and resistive in use.
    rect(METAL[1], 0.0, 0.2, out_box[2], 1.6)     # 1.4 um for M5D's 0.3 mA
    bus_end = grid(out_box[0] - 2.0)
    stack(1, 5, bus_end - 8.0, 1.0, bus_end, 1.6)
    rect(METAL[5], 0.0, 0.0, bus_end, 5.0)
    stack(4, 5, 0.0, 0.0, VSS_STRIP, 5.0)

    # bottom-edge ports
    for block, names in ((inp, ("itrim", "trim_en", "d1")), (gain, ("x", "g2", "d2", "ig2", "irep")), (out, ("ibuf",))):
        for name in names:
            down_to_edge(block[name], name)

    print(f"lna_core: {width:.1f} x {height:.1f} um")
    layout.write(path)
    names = {k: ("TopMetal" + str(k - 5) if k > 5 else f"Metal{k}") for k in range(1, 8)}
    ends = {name: {"metal": names[entry["metal"]], "boxes": entry["boxes"]} for name, entry in sorted(ENDS.items())}
    with open(os.path.splitext(path)[0] + ".ends.json", "w") as stream:
        json.dump({"cell": "lna_core", "ends": ends}, stream, indent=1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
