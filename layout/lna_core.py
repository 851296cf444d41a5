# ----------------------------------------------------------------------------
# lna_core.py    Layout of the UWB LNA core
# ----------------------------------------------------------------------------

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
    "m1d":  (11.4,   0.20,   4),
    "m2":   (10.0,   0.20,   4),
    "m2d":  (6.6,    0.20,   2),
    "m4":   (264.0,  0.13,   48),
    "m5":   (35.0,   0.30,   7),
    "m5d":  (4.0,    0.30,   1),
    "msw":  (4.0,    0.13,   2),
    "mpd":  (1.0,    0.13,   1),
}

# name      w (um)  l (um)
RES = {
    "rg1":  (0.5,    77.0),
    "r1":   (2.0,    5.07),
    "rg2":  (1.0,    20.0),
    "r2":   (10.0,   1.5),
    "rg4":  (1.0,    40.0),
    "r1d":  (2.0,    1.24),
    "r1s":  (20.0,   1.05),
    "r4r":  (10.0,   0.45),
    "rx":   (1.0,    15.0),
    "rd":   (40.0,   0.5),
}

# MIM.g caps one plate at 5625 um2, so larger capacitors are drawn as equal
# units in parallel, which LVS adds up by area.
# name      side (um)  units
CAP = {
    "cg1":  (40.0,     1),
    "cs":   (16.0,     1),
    "c1":   (60.0,     1),
    "cc1":  (38.9,     1),
    "cout": (58.0,     1),
    "cc2":  (26.0,     1),
    "cg2":  (82.0,     2),
    "cb5":  (26.0,     1),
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
SLOT_GAP = 0.8      # between units of an array
TAP = 0.6           # substrate tie strip

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def nm(value):
    return int(round(value * 1000))


def grid(value, step=0.01):
    return round(round(value / step) * step, 3)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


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


def wire(k, points, width):
    """A Manhattan path on metal k, with square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(METAL[k], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def tap_strip(x1, y1, x2, y2):
    """A substrate tie (vss) over a box, one PCell."""
    width, height = grid(x2 - x1), grid(y2 - y1)
    place(pcell("ptap1", w=f"{width}u", l=f"{height}u"), x1, y1)
    rect(METAL[1], x1, y1 + 0.05, x2, y2 - 0.05) if height < width else rect(METAL[1], x1 + 0.05, y1, x2 - 0.05, y2)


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


def tap_pad(net, k, x, y1, y2):
    """Pad and cuts from a Metal1 stub up to a metal-k line."""
    stack(1, k, x - 0.145, y1, x + 0.145, y2)


def draw_unit(name, nets, x, lines, tap_top):
    """One transistor at x, row bottom at 0 of lines' frame. nets: g, d, s (None for a dummy)."""
    cell, width, height, strips, fingers = mos(name)
    base = lines["y"]
    place(cell, x, base)
    gate_top = base + height + 0.18
    pads = [x + strips[k] for k in range(0, len(strips), 2)]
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
        cx = x + sx
        if net == "vss":
            rect(METAL[1], cx - 0.08, tap_top - 0.1, cx + 0.08, base + 0.1)
            continue
        y1, y2 = lines[net]
        if y2 < base:
            rect(METAL[1], cx - 0.08, y1, cx + 0.08, base + 0.1)
        else:
            rect(METAL[1], cx - 0.08, base + height - 0.1, cx + 0.08, y2)
        tap_pad(net, 2, cx, y1, y2)
    y1, y2 = lines[nets["g"]]
    for cx in pads:
        rect(METAL[1], cx - 0.08, gate_top + 0.2, cx + 0.08, y2)
        tap_pad(nets["g"], 2, cx, y1, y2)


def array(x0, y0, rows, straps):
    """Rows of units between substrate tie strips, with Metal2 lines and Metal3 straps.

    rows: [(units, lines below, lines above)], units as (device, nets or None),
    lines as (net, width). straps: {net: (side, width)}. Returns the strap boxes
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
        for net, width in reversed(below):
            frame[net] = (y, y + width)
            y += width + GAP
        frame["y"] = y = y + 0.5
        height = max(mos(name)[2] for name, _ in units)
        y += height + 0.18 + 0.32 + GAP + 0.1
        for net, width in above:
            frame[net] = (y, y + width)
            y += width + GAP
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
        for net, width in lines:
            y1, y2 = frame[net]
            x1, x2 = left - 0.5, right + 0.5
            if net in boxes:
                sx1, _, sx2, _ = boxes[net]
                x1, x2 = min(x1, sx1), max(x2, sx2)
                cuts(3, sx1, y1, sx2, y2)
            rect(METAL[2], x1, y1, x2, y2)
    return boxes, (at["left"], y0, at["right"], top_edge)


# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

def resistor(name, x, y, turned=False):
    """rppd body from (x, y); l runs up, or right when turned. Returns the two end contacts."""
    width, length = RES[name]
    cell = pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")
    if turned:
        place(cell, x + length, y, 1)
        return (x + length + 0.13, y, x + length + 0.43, y + width), (x - 0.43, y, x - 0.13, y + width)
    place(cell, x, y)
    return (x, y - 0.43, x + width, y - 0.13), (x, y + length + 0.13, x + width, y + length + 0.43)


def capacitor(name, x, y, unit=0):
    """One MIM unit with its plate's lower left at (x, y). Returns the MIM box."""
    side, units = CAP[name]
    side = grid(side / math.sqrt(units))
    place(pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    return x, y, x + side, y + side


def side(name):
    return grid(CAP[name][0] / math.sqrt(CAP[name][1]))
