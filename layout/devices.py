#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# devices.py  shapes, vias and MOS forms shared by the layout scripts
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------

GRID          = 0.005
SD            = 0.29         # contacted source or drain between gates
BUS_GAP       = 0.2          # diffusion to gate bus
BUS_H         = 0.33         # gate bus poly
ENDCAP        = 0.13         # poly past diffusion
POLY_SPACE    = 0.21
CUT           = 0.17         # licon and mcon
LICON_PITCH   = 0.34
MCON_PITCH    = 0.36
STRIP         = 0.26         # m1 over a source or drain
TRACK         = 0.3          # m2 track
TRACK_PITCH   = 0.46
TAP           = 0.41         # tap strip
TAP_INSET     = 0.12         # tap enclosure of licon
IMPLANT       = 0.125        # implant enclosure of diffusion and tap

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
TEXT_PURPOSE = 5

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
# Diffusion and taps are kept by kind, so that implants and wells can be
# derived at the end.

KINDS = ["ndiff", "pdiff", "ntap", "ptap"]
shapes = {name: db.Region() for name in list(LAYERS) + KINDS}
labels = []


def nm(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def hbar(layer, x1, x2, yc, height):
    box(layer, x1, yc - height / 2, x2, yc + height / 2)


def vbar(layer, xc, y1, y2, width):
    box(layer, xc - width / 2, y1, xc + width / 2, y2)


def square(layer, xc, yc, side):
    x1, y1 = nm(xc - side / 2), nm(yc - side / 2)
    shapes[layer].insert(db.Box(x1, y1, x1 + nm(side), y1 + nm(side)))


def fit(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-6)) + 1)
    first = round(((start + stop) / 2 - (count - 1) * pitch / 2) / GRID) * GRID
    return [first + i * pitch for i in range(count)]


def cuts(layer, x1, y1, x2, y2, size=CUT, pitch=None):
    pitch = pitch or (LICON_PITCH if layer == "licon" else MCON_PITCH)
    for x in fit(x1, x2, size, pitch):
        for y in fit(y1, y2, size, pitch):
            square(layer, x, y, size)


def label(layer, text, x, y):
    labels.append((layer, text, x, y))


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
# Each pad is long in one direction ("h" or "v") for the one-sided enclosure.

def pad(layer, x, y, short, long, direction):
    if direction == "h":
        box(layer, x - long / 2, y - short / 2, x + long / 2, y + short / 2)
    else:
        box(layer, x - short / 2, y - long / 2, x + short / 2, y + long / 2)


def via1(x, y, lower="v", upper="h"):
    square("via1", x, y, 0.15)
    pad("m1", x, y, 0.26, 0.36, lower)
    pad("m2", x, y, 0.26, 0.36, upper)


def via2(x, y, lower="h"):
    square("via2", x, y, 0.2)
    pad("m2", x, y, 0.28, 0.38, lower)
    square("m3", x, y, 0.5)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("m3", x, y, 0.5)
    square("m4", x, y, 0.5)


# ------------------------------------------------------------------------------
# Device forms
# ------------------------------------------------------------------------------

class Device:
    """A row of vertical gate fingers on one diffusion."""

    def __init__(self, x, y, w, l, columns, gates):
        self.x, self.y, self.w, self.l = x, y, w, l
        self.columns, self.gates = columns, gates
        self.pitch = l + SD
        self.width = len(gates) * l + (len(gates) + 1) * SD
        self.centres = [x + SD / 2 + i * self.pitch for i in range(len(columns))]
        self.segments = []

    @property
    def top(self):
        return self.y + self.w

    @property
    def right(self):
        return self.x + self.width

    def gate_x(self, i):
        return self.x + SD + i * self.pitch

    def strip(self, i, y_end):
        """Extends the m1 of column i to y_end."""
        vbar("m1", self.centres[i], min(y_end, self.y + 0.02), max(y_end, self.top - 0.02), STRIP)

    def to_tracks(self, tracks, xs=None, offset=-0.18, rail=None, rail_y=None):
        """Takes each column's m1 to its net's m2 track with a via1 there and,
        given xs, notes the via's x under xs[net]; columns of net rail go to
        rail_y."""
        for i, net in enumerate(self.columns):
            if net == rail:
                self.strip(i, rail_y)
                continue
            self.strip(i, tracks[net] + offset)
            via1(self.centres[i], tracks[net])
            if xs is not None:
                xs.setdefault(net, []).append(self.centres[i])

    def segment(self, net):
        return next(segment for segment in self.segments if segment["net"] == net)

    def tie_dummies(self, net):
        """Joins the gate segments named net to the outer columns beside them,
        so that each dummy is shorted on all three terminals."""
        for segment in self.segments:
            if segment["net"] != net:
                continue
            first = segment["x1"] < self.x + self.width / 2
            cx = self.centres[0] if first else self.centres[-1]
            self.strip(0 if first else -1, segment["yc"])
            vbar("m1", cx, min(segment["yc"], self.y), max(segment["yc"], self.top), STRIP)
            hbar("m1", min(cx, segment["x1"]), max(cx, segment["x2"]), segment["yc"], 0.36)


def mos(kind, x, y, w, l, columns, gates, bus="top", pads=None):
    """Fingers with contacted columns and a gate bus on one side; pads moves
    the contact of a one-finger net to the given x."""
    device = Device(x, y, w, l, columns, gates)
    box(kind + "diff", x, y, device.right, device.top)

    # source and drain columns
    for cx in device.centres:
        cuts("licon", cx - CUT / 2, y + 0.08, cx + CUT / 2, device.top - 0.08)
        box("li", cx - CUT / 2, y, cx + CUT / 2, device.top)
        cuts("mcon", cx - CUT / 2, y + 0.08, cx + CUT / 2, device.top - 0.08)
        box("m1", cx - STRIP / 2, y + 0.02, cx + STRIP / 2, device.top - 0.02)

    # gate fingers
    if bus == "top":
        bus_y = device.top + BUS_GAP
        y1, y2 = y - ENDCAP, bus_y + BUS_H
    elif bus == "bottom":
        bus_y = y - BUS_GAP - BUS_H
        y1, y2 = bus_y, device.top + ENDCAP
    else:
        y1, y2 = y - ENDCAP, device.top + ENDCAP
    for i in range(len(gates)):
        box("poly", device.gate_x(i), y1, device.gate_x(i) + l, y2)
    if bus is None:
        return device
    yc = bus_y + BUS_H / 2

    # gate bus, one segment for each run of fingers on one net
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][0] == net and runs[-1][2] == i - 1:
            runs[-1][2] = i
        else:
            runs.append([net, i, i])
    for net, first, last in runs:
        x1, x2 = device.gate_x(first), device.gate_x(last) + l
        if pads and net in pads:
            cx1 = cx2 = pads[net]
        else:
            if x2 - x1 < BUS_H:
                x1, x2 = (x1 + x2) / 2 - BUS_H / 2, (x1 + x2) / 2 + BUS_H / 2
            cx1, cx2 = x1 + 0.165, x2 - 0.165
        px1, px2 = min(x1, cx1 - 0.165), max(x2, cx2 + 0.165)
        box("poly", px1, bus_y, px2, bus_y + BUS_H)
        cuts("licon", cx1 - 0.085, yc - 0.085, cx2 + 0.085, yc + 0.085)
        box("npc", cx1 - 0.185, yc - 0.185, cx2 + 0.185, yc + 0.185)
        box("li", cx1 - 0.165, yc - 0.125, cx2 + 0.165, yc + 0.125)
        cuts("mcon", cx1 - 0.085, yc - 0.085, cx2 + 0.085, yc + 0.085)
        m1 = (cx1 - 0.13, yc - 0.18, cx2 + 0.13, yc + 0.18)
        box("m1", *m1)
        device.segments.append({"net": net, "x1": m1[0], "x2": m1[2], "yc": yc})
    return device


def paired_row(rail, drain, gate, fingers, dummies):
    """Columns and gate nets of a row of finger pairs whose sources share the
    rail, with `dummies` dummy gates at each end. An odd row ends on a drain
    column, and the dummies at that end sit on the drain net."""
    columns = [rail] * (1 + dummies) + [drain, rail] * (fingers // 2)
    if fingers % 2:
        columns += [drain] * (1 + dummies)
    else:
        columns += [rail] * dummies
    gates = ["dummy"] * dummies + [gate] * fingers + ["dummy"] * dummies
    return columns, gates


def tap(kind, x1, y1, x2, y2, contacts=True):
    """A tap strip with its contacts, li and m1."""
    box(kind + "tap", x1, y1, x2, y2)
    box("li", x1, y1, x2, y2)
    box("m1", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    if contacts:
        cuts("licon", x1 + TAP_INSET, y1 + TAP_INSET, x2 - TAP_INSET, y2 - TAP_INSET)
        cuts("mcon", x1 + TAP_INSET, y1 + TAP_INSET, x2 - TAP_INSET, y2 - TAP_INSET)

def mim(x, y, side, margin, top_margin=None):
    """cap_mim_m3_1 of side x side, met4 top plate on a met3 bottom plate that
    overhangs it by margin (top_margin on the upper edge, margin if not given)."""
    top_margin = margin if top_margin is None else top_margin
    box("capm", x, y, x + side, y + side)
    box("m3", x - margin, y - margin, x + side + margin, y + side + top_margin)
    cuts("via3", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14, size=0.2, pitch=0.4)
    box("m4", x, y, x + side, y + side)

def tap_ring(kind, x1, y1, x2, y2):
    """A ring of tap strips whose outer edge is the given box."""
    tap(kind, x1, y1, x2, y1 + TAP)
    tap(kind, x1, y2 - TAP, x2, y2)
    for x in (x1, x2 - TAP):
        tap(kind, x, y1, x + TAP, y2, contacts=False)
        cuts("licon", x + TAP_INSET, y1 + TAP + 0.2, x + TAP - TAP_INSET, y2 - TAP - 0.2)
        cuts("mcon", x + TAP_INSET, y1 + TAP + 0.2, x + TAP - TAP_INSET, y2 - TAP - 0.2)


def ring_strip(kind, x1, x2, y):
    """A tap strip from y across a tap ring whose outer edges are x1 and x2,
    its m1 joined to the ring's."""
    tap(kind, x1 + TAP, y, x2 - TAP, y + TAP)
    box("m1", x1 + 0.06, y + 0.06, x2 - 0.06, y + TAP - 0.06)


# ------------------------------------------------------------------------------
# Placement helpers
# ------------------------------------------------------------------------------

def centroid_order(units):
    """Bands of a row of sum(units) slots, each band centred on the row."""
    count = sum(units)
    slots = [None] * count
    middle = count // 2
    if count % 2:
        pairs = [(middle - k, middle + k) for k in range(1, middle + 1)]
    else:
        pairs = [(middle - 1 - k, middle + k) for k in range(middle)]
    singles = [band for band, n in enumerate(units) if n % 2]
    if count % 2:
        slots[middle] = singles.pop(0)
    for left, right in zip(singles[0::2], singles[1::2]):
        first, second = pairs.pop(0)
        slots[first], slots[second] = left, right
    remaining = [n // 2 for n in units]
    while any(remaining):
        for band in sorted(range(len(units)), key=lambda b: -units[b]):
            if remaining[band]:
                first, second = pairs.pop(0)
                slots[first] = slots[second] = band
                remaining[band] -= 1
    return slots


def interleave(count_a, count_b):
    """Units of two devices in the order A B B A A B B A ..."""
    order, pattern = [], "abba"
    used = {"a": 0, "b": 0}
    limit = {"a": count_a, "b": count_b}
    i = 0
    while len(order) < count_a + count_b:
        unit = pattern[i % 4]
        if used[unit] < limit[unit]:
            order.append(unit)
            used[unit] += 1
        i += 1
    return order


def tracks(names, y0):
    return {name: y0 + i * TRACK_PITCH for i, name in enumerate(names)}


def track(y, xs):
    """An m2 track over the given x positions."""
    hbar("m2", min(xs) - 0.3, max(xs) + 0.3, y, TRACK)


# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------

def finish():
    shapes["diff"] = shapes["ndiff"] + shapes["pdiff"]
    shapes["tap"] = shapes["ntap"] + shapes["ptap"]
    grow = nm(IMPLANT)
    close = nm(0.19)
    p_implant = (shapes["pdiff"] + shapes["ptap"]).sized(grow).merged()
    p_implant = p_implant.sized(close).sized(-close)
    n_implant = (shapes["ndiff"] + shapes["ntap"]).sized(grow).merged()
    n_implant = n_implant.sized(close).sized(-close) - p_implant
    shapes["psdm"] = p_implant
    shapes["nsdm"] = n_implant
    shapes["npc"] = shapes["npc"].sized(nm(0.135)).sized(-nm(0.135))
    shapes["nwell"] = shapes["nwell"].merged()


def write(path, cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, (number, purpose) in LAYERS.items():
        region = shapes[name].merged()
        if not region.is_empty():
            top.shapes(layout.layer(number, purpose)).insert(region)
    for layer, text, x, y in labels:
        number = LAYERS[layer][0]
        top.shapes(layout.layer(number, TEXT_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top.dbbox()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def build(cell, draw):
    """Draws, derives implants and writes the GDS named on the command line."""
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(f"build/layout/{cell}.gds")
    draw()
    finish()
    bbox = write(output, cell)
    print(f"{cell}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um^2 -> {output}")
