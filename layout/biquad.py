#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# biquad.py  the section as one macro, drawn with klayout.db
# ------------------------------------------------------------------------------
# Places the drawn bias, output mirror and core and a row of the kit's cells of
# cells/decoder.spice, joins them by straight wires, draws the substrate ring
# and the supply straps and labels every pin at the macro's edge. Run after the
# blocks' scripts: it reads their GDS from the folder of its output.
import os
import re
import sys
from pathlib import Path

import klayout.db as db

import devices
from devices import box, hbar, label, nm, shapes, tap, vbar, via1, via2, via3

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# From left to right: the bias block, mirrored so that its bias lines face the
# output mirror, the output mirror and the core, with the decoder's row under
# the core's sel ports. Signals run on met2 (vertical) and met3 (horizontal)
# in the channels between the blocks; vdd runs on met4.

RING_W        = 1.0          # substrate ring on vss at the macro's edge
STRAP_W       = 3.0          # met4 supply straps: vdd along the top edge, vss along the bottom
LEFT_MARGIN   = 4.0          # ring to the bias, holds the bias's vdd riser
CHANNEL_1     = 4.5          # bias to output mirror: iref, ncasc and pcasc risers
CHANNEL_2     = 6.5          # output mirror to core: out, iref, in and the vdd riser
RIGHT_MARGIN  = 1.5          # core to the ring
TOP_MARGIN    = 1.0          # core to the vdd strap
IREF_Y        = 4.5          # iref under the bias and the output mirror
BLOCK_Y       = 8.0          # bottom of the bias and the output mirror
ROW_Y         = 6.5          # decoder row, centre of its ground rail
BUS_PITCH     = 0.8          # met3 code buses above the row
WIRE          = 0.3          # met2 signal wires
BUS_W         = 0.5          # met3 signal wires
VDD_W         = 1.5          # met4 vdd risers
GND_W         = 2.0          # met1 vss straps from the blocks' rings to the macro's ring
PIN_PITCH     = 0.8          # code pins at the bottom edge, and the place kept for pd
STACK_PITCH   = 4.0          # vias from the vss strap down to the ring
PIN_LENGTH    = 1.0          # pin box of a signal wire at the edge
PIN_PURPOSE   = 16           # GDS purpose of pin boxes, which Magic reads as ports

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = KIT_GDS.parent.parent / "lef/sky130_fd_sc_hd.lef"
KIT_SPICE = KIT_GDS.parent.parent / "spice/sky130_fd_sc_hd.spice"
DECODER = Path(__file__).resolve().parent.parent / "cells/decoder.spice"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW_H = 2.72                 # cell row height
TAP_REACH = 10.0             # no cell further than this from a tap cell

# ------------------------------------------------------------------------------
# Pin access of the kit's cells
# ------------------------------------------------------------------------------
# Each pin is reached by an mcon on its li1 shape and a via1 at (x, y), joined
# on met1; every via then rises on met2. Points are in the cell's own frame
# (origin on the ground rail, unmirrored), chosen from the kit's LEF so that
# the met2 risers of one cell are 0.14 apart and clear the rails on met1.
# Entries: pin -> (mcon x, mcon y, via x, via y).

ACCESS = {
    "sky130_fd_sc_hd__o21a_1": {
        "X": (0.225, 1.6, 0.225, 1.6), "B1": (1.3, 1.19, 1.3, 1.19),
        "A2": (2.045, 1.9, 2.045, 1.9), "A1": (2.56, 1.45, 2.56, 1.45)},
    "sky130_fd_sc_hd__nor3b_1": {
        "Y": (0.3, 1.8, 0.3, 1.8), "B": (1.185, 1.3, 1.185, 1.3),
        "A": (1.645, 1.3, 1.645, 1.3), "C_N": (2.16, 1.3, 2.16, 1.3)},
    "sky130_fd_sc_hd__and3b_1": {
        "A_N": (0.255, 1.5, 0.255, 1.5), "B": (1.93, 2.21, 1.93, 1.9),
        "C": (2.31, 0.985, 2.46, 0.985), "X": (3.05, 1.3, 3.05, 1.3)},
    "sky130_fd_sc_hd__nor3_1": {
        "Y": (0.255, 1.9, 0.255, 1.9), "B": (0.71, 1.7, 0.71, 1.7),
        "C": (0.255, 1.16, 1.15, 1.16), "A": (1.62, 1.45, 1.62, 1.45)},
}
OUTPUTS = ("X", "Y")

# ------------------------------------------------------------------------------
# Reading the blocks, the kit's cells and the decoder netlist
# ------------------------------------------------------------------------------

def strip_texts(cell):
    """Labels inside a child would name its nets in the flattened macro."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


def block_ports(cell):
    """Port labels of a block, as {net: (layer, x, y)} in its own frame."""
    numbers = {number: name for name, (number, _) in devices.LAYERS.items()}
    ports = {}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != devices.TEXT_PURPOSE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                ports[shape.text.string] = (numbers[info.layer], shape.text.x / 1000, shape.text.y / 1000)
    return ports


def decoder_instances():
    """(cell, {pin: net}) of each instance of cells/decoder.spice, with the
    kit's pin order."""
    orders = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    instances = []
    for line in DECODER.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            cell = words[-1]
            instances.append((cell, dict(zip(orders[cell], words[1:-1]))))
    return instances


def lef_width(cell):
    text = KIT_LEF.read_text()
    match = re.search(rf"MACRO {cell}\b.*?SIZE ([0-9.]+) BY", text, re.S)
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

def stack(x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper` at one point (1 to 4)."""
    for level in range(lower, upper):
        if level == 1:
            via1(x, y, lower="h", upper="v")
        elif level == 2:
            via2(x, y, lower="v")
        elif level == 3:
            via3(x, y)


def wire(layer, points, width):
    """Straight pieces through the given points, each horizontal or vertical."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, "wires run straight"
        half = width / 2
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def route(points):
    """A signal path through the given points: met2 where it runs up or down,
    met3 where it runs across, and a via2 at every bend."""
    for start, end in zip(points, points[1:]):
        vertical = start[0] == end[0]
        wire("m2" if vertical else "m3", [start, end], WIRE if vertical else BUS_W)
    for x, y in points[1:-1]:
        via2(x, y, lower="v")


pins = []                    # (net, layer, x, y) of every pin label
pin_boxes = []               # (layer, x1, y1, x2, y2) of every pin box


def pin(layer, net, x1, y1, x2, y2):
    """A pin: its metal, a pin-purpose box over it and its label, at the edge."""
    box(layer, x1, y1, x2, y2)
    pin_boxes.append((layer, x1, y1, x2, y2))
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    label(layer, net, x, y)
    pins.append((net, layer, x, y))


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def place(layout, top, name, left, bottom, mirror=False):
    """Places a cell by its bounding box; returns the map from its frame."""
    cell = layout.cell(name)
    bbox = cell.dbbox()
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(left + bbox.right, bottom - bbox.bottom))
    else:
        trans = db.DTrans(db.DVector(left - bbox.left, bottom - bbox.bottom))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def to_macro(x, y):
        point = trans * db.DPoint(x, y)
        return round(point.x, 3), round(point.y, 3)
    return to_macro, trans * bbox


def draw(layout, top, ports):
    for name in ("bias", "outmirror", "core"):
        strip_texts(layout.cell(name))
    sizes = {name: layout.cell(name).dbbox() for name in ("bias", "outmirror", "core")}

    # ------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------
    bias_left = RING_W + LEFT_MARGIN
    om_left = bias_left + sizes["bias"].width() + CHANNEL_1
    core_left = om_left + sizes["outmirror"].width() + CHANNEL_2
    core_bottom = ROW_Y + ROW_H + 1.0 + 3 * BUS_PITCH + 1.0
    width = core_left + sizes["core"].width() + RIGHT_MARGIN + RING_W
    height = core_bottom + sizes["core"].height() + TOP_MARGIN + STRAP_W

    bias_map, bias_box = place(layout, top, "bias", bias_left, BLOCK_Y, mirror=True)
    om_map, om_box = place(layout, top, "outmirror", om_left, BLOCK_Y)
    core_map, core_box = place(layout, top, "core", core_left, core_bottom)
    port = {}
    for name, to_macro in (("bias", bias_map), ("outmirror", om_map), ("core", core_map)):
        for net, (layer, x, y) in ports[name].items():
            port[name, net] = (layer,) + to_macro(x, y)

    # ------------------------------------------------------------------
    # Substrate ring and supply straps
    # ------------------------------------------------------------------
    # The ring's implant ends on the boundary, where the pins end.
    e, r = devices.IMPLANT, RING_W
    for x1, y1, x2, y2 in ((e, e, width - e, r), (e, height - r, width - e, height - e),
                           (e, r, r, height - r), (width - r, r, width - e, height - r)):
        tap("p", x1, y1, x2, y2)
    ring = db.Region(db.Box(nm(e + 0.06), nm(e + 0.06), nm(width - e - 0.06), nm(height - e - 0.06)))
    shapes["m1"] += ring - ring.sized(-nm(r - e - 0.12))

    # every block's ring down to the macro's, and up where the ring is above it
    # (the core's reach the ring past either end of the decoder's row)
    for bbox in (bias_box, om_box, core_box):
        vbar("m1", bbox.center().x, bbox.top - 0.3, height - RING_W / 2, GND_W)
    for x in (bias_box.center().x, om_box.center().x, core_box.left + 3.0, core_box.right - 3.0):
        vbar("m1", x, RING_W / 2, BLOCK_Y + 0.3 if x < core_box.left else core_box.bottom + 0.3, GND_W)

    # ------------------------------------------------------------------
    # Decoder row under the core's sel ports
    # ------------------------------------------------------------------
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    cells = {}

    def kit_cell(name):
        if name not in cells:
            cell = layout.create_cell(name)
            cell.copy_tree(kit.cell(name))
            strip_texts(cell)
            cells[name] = cell
        return cells[name]

    placed = []
    right = -1e9
    for cell_name, pins_of in sorted(decoder_instances(), key=lambda item: port["core", next(
            net for pin_name, net in item[1].items() if pin_name in OUTPUTS)][1]):
        if cell_name not in ACCESS:
            raise SystemExit(f"biquad.py: no pin access for {cell_name}; add it to ACCESS")
        out_pin = next(name for name in pins_of if name in OUTPUTS)
        sel_x = port["core", pins_of[out_pin]][1]
        w = lef_width(cell_name)
        access = ACCESS[cell_name][out_pin][2]
        for mirror in (False, True):
            x0 = sel_x - (w - access if mirror else access)
            if x0 >= right + 0.46:
                break
        else:
            raise SystemExit(f"biquad.py: no room for {cell_name} under {pins_of[out_pin]}")
        placed.append((cell_name, pins_of, x0, w, mirror))
        right = x0 + w

    # tap cells at both ends and in the gaps, so that every cell is near one
    taps = [placed[0][2] - 0.92, placed[-1][2] + placed[-1][3] + 0.46]
    for (_, _, x0, w, _), (_, _, next_x0, _, _) in zip(placed, placed[1:]):
        gap = next_x0 - (x0 + w)
        if gap >= 1.38:
            taps.append(round((x0 + w + next_x0 - 0.46) / 2 / 0.005) * 0.005)
    taps.sort()
    for a, b in zip(taps, taps[1:]):
        assert b - a <= 2 * TAP_REACH, "decoder cells too far from a tap"
    row_left, row_right = taps[0], taps[-1] + 0.46
    for x0 in taps:
        top.insert(db.DCellInstArray(kit_cell(TAP_CELL).cell_index(), db.DTrans(db.DVector(x0, ROW_Y))))
    hbar("m1", row_left, row_right, ROW_Y, 0.48)
    hbar("m1", row_left, row_right, ROW_Y + ROW_H, 0.48)
    box("nwell", row_left - 0.19, ROW_Y + 1.305, row_right + 0.19, ROW_Y + 2.91)

    buses = {f"code{k}": ROW_Y + ROW_H + 1.0 + (2 - k) * BUS_PITCH for k in range(3)}
    bus_xs = {net: [] for net in buses}
    for cell_name, pins_of, x0, w, mirror in placed:
        trans = db.DTrans(db.DTrans.M90, db.DVector(x0 + w, ROW_Y)) if mirror else db.DTrans(db.DVector(x0, ROW_Y))
        top.insert(db.DCellInstArray(kit_cell(cell_name).cell_index(), trans))
        for pin_name, net in pins_of.items():
            if pin_name not in ACCESS[cell_name]:
                continue
            mx, my, vx, vy = ACCESS[cell_name][pin_name]
            mcon = trans * db.DPoint(mx, my)
            via = trans * db.DPoint(vx, vy)
            devices.square("mcon", mcon.x, mcon.y, 0.17)
            box("m1", mcon.x - 0.145, mcon.y - 0.115, mcon.x + 0.145, mcon.y + 0.115)
            box("m1", min(mcon.x, via.x) - 0.145, min(mcon.y, via.y) - 0.115,
                max(mcon.x, via.x) + 0.145, max(mcon.y, via.y) + 0.115)
            devices.square("via1", via.x, via.y, 0.15)
            box("m1", via.x - 0.145, via.y - 0.16, via.x + 0.145, via.y + 0.16)
            box("m2", via.x - 0.13, via.y - 0.16, via.x + 0.13, via.y + 0.16)
            if pin_name in OUTPUTS:
                vbar("m2", via.x, via.y, core_box.bottom + 0.3, 0.26)
            else:
                vbar("m2", via.x, via.y, buses[net], 0.26)
                via2(via.x, buses[net], lower="v")
                bus_xs[net].append(via.x)

    # code pins at the bottom edge, left of the row, and a place kept for pd
    code_x = {f"code{k}": row_left - 1.0 - (2 - k) * PIN_PITCH for k in range(3)}
    for net, x in code_x.items():
        wire("m3", [(x, buses[net]), (max(bus_xs[net]), buses[net])], BUS_W)
        via2(x, buses[net], lower="v")
        vbar("m2", x, 0, buses[net], WIRE)
        pin("m2", net, x - WIRE / 2, 0, x + WIRE / 2, PIN_LENGTH)
    pd_x = min(code_x.values()) - PIN_PITCH

    # row ground down to the ring, row supply from the vdd riser of channel 2
    for x in (row_left + 0.23, row_right - 0.23):
        vbar("m1", x, RING_W / 2, ROW_Y, 0.46)

    # ------------------------------------------------------------------
    # Channel 1: the bias lines
    # ------------------------------------------------------------------
    ch1 = bias_box.right
    x_iref, x_ncasc, x_pcasc = ch1 + 1.0, ch1 + 2.0, ch1 + 3.0
    for net, x in (("nbias", x_iref), ("ncasc", x_ncasc), ("pcasc", x_pcasc)):
        _, px, py = port["bias", net]
        wire("m4", [(px, py), (x, py)], BUS_W)
        stack(x, py, 2, 4)

    # ------------------------------------------------------------------
    # Above the output mirror: pcasc, in and the mirror's vdd
    # ------------------------------------------------------------------
    om_top = om_box.top
    y_pcasc, y_in, y_vdd = om_top + 1.2, om_top + 2.0, om_top + 2.8
    _, px, py = port["outmirror", "pcasc"]
    route([(x_pcasc, port["bias", "pcasc"][2]), (x_pcasc, y_pcasc), (px, y_pcasc), (px, py)])

    ch2 = om_box.right
    x_out, x_iref2, x_in, x_vdd = ch2 + 1.0, ch2 + 2.0, ch2 + 3.0, ch2 + 4.6
    _, ax, ay = port["outmirror", "a"]
    _, cx, cy = port["core", "a"]
    route([(ax, ay), (ax, y_in), (x_in, y_in), (x_in, cy), (cx, cy)])
    in_x = ax + 3.0
    via2(in_x, y_in, lower="v")
    vbar("m2", in_x, y_in, height, WIRE)
    pin("m2", "in", in_x - WIRE / 2, height - PIN_LENGTH, in_x + WIRE / 2, height)

    _, vx, vy = port["outmirror", "vdd"]
    wire("m2", [(vx, vy), (vx, y_vdd)], WIRE)
    stack(vx, y_vdd, 2, 4)
    vbar("m4", vx, y_vdd - 0.25, height - STRAP_W, VDD_W)

    # ------------------------------------------------------------------
    # ncasc across the top of the output mirror to the core
    # ------------------------------------------------------------------
    _, nx, ny = port["core", "ncasc"]
    assert ny > y_vdd + 0.8, "ncasc crosses the wires above the output mirror"
    route([(x_ncasc, port["bias", "ncasc"][2]), (x_ncasc, ny), (nx, ny)])

    # ------------------------------------------------------------------
    # iref: the top pin, down channel 1, under the output mirror, up channel 2
    # ------------------------------------------------------------------
    vbar("m2", x_iref, IREF_Y, height, WIRE)
    pin("m2", "iref", x_iref - WIRE / 2, height - PIN_LENGTH, x_iref + WIRE / 2, height)
    via2(x_iref, IREF_Y, lower="v")
    _, mx, my = port["outmirror", "nbias"]
    route([(mx, my), (mx, IREF_Y)])
    via2(mx, IREF_Y, lower="v")
    _, cx, cy = port["core", "nbias"]
    route([(x_iref, IREF_Y), (x_iref2, IREF_Y), (x_iref2, cy), (cx, cy)])

    # ------------------------------------------------------------------
    # out: down channel 2 to the bottom edge
    # ------------------------------------------------------------------
    _, ox, oy = port["outmirror", "out"]
    wire("m2", [(ox, oy), (x_out, oy)], WIRE)
    vbar("m2", x_out, 0, oy, WIRE)
    pin("m2", "out", x_out - WIRE / 2, 0, x_out + WIRE / 2, PIN_LENGTH)

    # ------------------------------------------------------------------
    # vdd: risers from the top strap to the bias, the core and the row
    # ------------------------------------------------------------------
    _, vx, vy = port["bias", "vdd"]
    x_left = RING_W + LEFT_MARGIN / 2
    wire("m3", [(vx, vy), (x_left, vy)], BUS_W)
    via3(x_left, vy)
    vbar("m4", x_left, vy - 0.25, height - STRAP_W, VDD_W)

    _, vx, vy = port["core", "vdd"]
    wire("m3", [(vx, vy), (x_vdd, vy)], BUS_W)
    via3(x_vdd, vy)
    row_vdd = ROW_Y + ROW_H
    vbar("m4", x_vdd, row_vdd - 0.25, height - STRAP_W, VDD_W)
    stack_x = row_right - 0.23
    hbar("m4", x_vdd, stack_x + 0.25, row_vdd, 0.5)
    stack(stack_x, row_vdd, 1, 4)

    # ------------------------------------------------------------------
    # vss strap down to the ring, clear of the pins that cross it
    # ------------------------------------------------------------------
    crossings = [x for _, layer, x, y in pins if y < 1.0] + [pd_x]
    x = 2.0
    while x < width - 2.0:
        if all(abs(x - c) > 1.0 for c in crossings):
            stack(x, RING_W / 2, 1, 4)
        x += STACK_PITCH

    # power pins on the straps
    pin("m4", "vdd", 0, height - STRAP_W, width, height)
    pin("m4", "vss", 0, 0, width, STRAP_W)
    return width, height, pd_x


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else Path("build/layout/biquad.gds")
    folder = output.parent
    layout = db.Layout()
    layout.dbu = 0.001
    ports = {}
    for name in ("bias", "outmirror", "core"):
        source = folder / f"{name}.gds"
        if not source.is_file():
            print(f"biquad.py: {source} not found; run the blocks' scripts first", file=sys.stderr)
            return 1
        layout.read(str(source))
        ports[name] = block_ports(layout.cell(name))
    top = layout.create_cell("biquad")
    width, height, pd_x = draw(layout, top, ports)
    devices.finish()
    for name, (number, purpose) in devices.LAYERS.items():
        region = shapes[name].merged()
        if not region.is_empty():
            top.shapes(layout.layer(number, purpose)).insert(region)
    for layer, x1, y1, x2, y2 in pin_boxes:
        top.shapes(layout.layer(devices.LAYERS[layer][0], PIN_PURPOSE)).insert(
            db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for layer, text, x, y in devices.labels:
        top.shapes(layout.layer(devices.LAYERS[layer][0], devices.TEXT_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"biquad: {width:.2f} x {height:.2f} um, {width * height:.0f} um^2 -> {output}")
    for net, layer, x, y in sorted(pins):
        side = "bottom" if y < STRAP_W else "top" if y > height - STRAP_W else "left" if x < 2 else "right"
        print(f"  pin {net:6s} {layer} {side:6s} x={x:.3f} y={y:.3f}")
    print(f"  kept for pd: met2, bottom, x={pd_x:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
