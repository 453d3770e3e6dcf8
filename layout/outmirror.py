#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# outmirror.py  output current copy drawn with klayout.db
# ------------------------------------------------------------------------------
import klayout.db as db

from devices import (BUS_GAP, BUS_H, KINDS, TAP, box, build, hbar, label, mim, mos, paired_row, ring_strip,
                     shapes, TRACK, tap_ring, track, tracks, vbar, via1, via2, via3)

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# The copy and the cancel sink use the fingers of MP and of the b sink, so that
# each takes the same model bin. Each has one finger more than its twin, so the
# output carries 13/12 of MP's signal current.

TRIM_SIDE     = 2.5          # xtrim, capm side, retuned after extraction
TRIM_CAP_SIDE = 11           # xtrc, capm side
TRIM_RES_W    = 0.42         # xtrr
TRIM_RES_L    = 7

COPY_W        = 130          # xcp, MP's fingers and one more
COPY_L        = 1
COPY_FINGERS  = 13
COPY_DUMMIES  = 1            # dummy fingers at each end

CASC_W        = 100          # xcc
CASC_L        = 0.15
CASC_FINGERS  = 10           # even

SRC_W         = 14           # xsrc
SRC_L         = 1
SRC_FINGERS   = 2

SINK_W        = 130          # xcs, the b sink's fingers and one more
SINK_L        = 1
SINK_FINGERS  = 13

FILTER_R_W    = 2            # xrc
FILTER_R_L    = 0.5
FILTER_CAP_W  = 80           # xcfc1 to xcfc4
FILTER_CAP_L  = 10
FILTER_FINGER = 20           # finger width of the filter capacitors
FILTER_ROW    = 2            # fingers in one filter row

# ------------------------------------------------------------------------------
# Placement (um)
# ------------------------------------------------------------------------------

GAP           = 1.0          # sink to xrc diffusion
ROW_GAP       = 1.0          # diffusion gap in the PMOS row
RING_GAP      = 0.8          # PMOS row to its n-well ring
WELL_MARGIN   = 0.3          # n-well past the n-tap ring
MARGIN        = 0.6          # everything to the substrate ring
TRIM_MARGIN   = 0.3          # bottom plate past capm
TRIM_CLEAR    = 1.4          # capm to the out pad on met3, 1.34 in Magic's rules
MIM_GAP       = 1.7          # capm to capm of xtrim and xtrc, 1.64 in Magic's rules
PLATE_VIA     = 0.3          # trim via2 centre to xtrc's capm, 0.2 in Magic's rules
TRIM_RES_GAP  = 0.5          # xrc gate bus to xtrr diffusion
PORT_W        = 0.3          # met2 port wires
PORT_INSET    = 0.5          # port via from the end of its gate bus


def draw():
    assert CASC_FINGERS % 2 == 0 and SRC_FINGERS % 2 == 0
    assert SRC_W / SRC_FINGERS <= COPY_W / COPY_FINGERS, "xsrc fits the row height"
    assert abs(COPY_W / COPY_FINGERS - CASC_W / CASC_FINGERS) < 1e-9, "copy and cascode share one row height"
    assert FILTER_CAP_W % (FILTER_FINGER * FILTER_ROW) == 0, "filter rows are full"

    # ------------------------------------------------------------------
    # Cancel sink, gate bus below it
    # ------------------------------------------------------------------
    sink_columns = ["vss"] + ["out", "vss"] * (SINK_FINGERS // 2) + ["out"] * (SINK_FINGERS % 2)
    sink = mos("n", 0, 0, SINK_W / SINK_FINGERS, SINK_L, sink_columns, ["nbias_c"] * SINK_FINGERS, bus="bottom")
    sink_tracks = tracks(["vss", "out"], sink.top + 0.55)
    sink.to_tracks(sink_tracks, offset=0.18)
    filter_bus = sink.segment("nbias_c")

    # ------------------------------------------------------------------
    # Gate filter: xrc beside the sink bus, capacitor rows below it
    # ------------------------------------------------------------------
    # xrc's source column starts at the level of the sink's gate bus, so that
    # nbias_c stays under the sink and away from out. It grows upwards, clear
    # of the tap strip under the bus.
    resistor = mos("n", sink.right + GAP, filter_bus["yc"] - 0.21, FILTER_R_W, FILTER_R_L,
                   ["nbias_c", "nbias"], ["vdd"], bus="top")
    hbar("m1", filter_bus["x2"] - 0.2, resistor.centres[0], filter_bus["yc"], 0.36)

    # Each row has a tap strip above it and one below, or the ring below.
    strips = []
    filter_buses = [filter_bus["yc"]]
    strip_top = filter_bus["yc"] - 0.18 - 0.5
    rows = []
    for _ in range(FILTER_CAP_W // (FILTER_FINGER * FILTER_ROW)):
        strips.append(strip_top - TAP)
        top = strips[-1] - 0.5 - 0.18 - BUS_H / 2 - BUS_GAP
        row = mos("n", 0, top - FILTER_FINGER, FILTER_FINGER, FILTER_CAP_L, ["vss"] * (FILTER_ROW + 1),
                  ["nbias_c"] * FILTER_ROW, bus="top")
        rows.append(row)
        filter_buses.append(row.segment("nbias_c")["yc"])
        strip_top = row.y - 0.4
    filter_x = filter_bus["x1"] + 0.2
    for y in filter_buses:
        via1(filter_x, y, lower="h", upper="v")
    vbar("m2", filter_x, min(filter_buses), max(filter_buses), 0.3)

    # ------------------------------------------------------------------
    # Copy, xsrc and cascode in one n-well, inside an n-tap ring on vdd
    # ------------------------------------------------------------------
    # xsrc sits between the copy and the cascode, top-aligned with them, so
    # that its gate bus meets pcasc and its drain is a short hop from a.
    copy_columns, copy_gates = paired_row("vdd", "oc", "a", COPY_FINGERS, COPY_DUMMIES)
    casc_columns = ["oc"] + ["out", "oc"] * (CASC_FINGERS // 2)
    src_columns = ["vdd"] + ["a", "vdd"] * (SRC_FINGERS // 2)

    ring_y1 = sink_tracks["out"] + 0.5
    copy_tracks = tracks(["out", "oc"], ring_y1 + TAP + 0.55)
    row_y = copy_tracks["oc"] + 0.55
    copy = mos("p", sink.x, row_y, COPY_W / COPY_FINGERS, COPY_L, copy_columns, copy_gates, bus="top")
    src_y = copy.top - SRC_W / SRC_FINGERS
    src = mos("p", copy.right + ROW_GAP, src_y, SRC_W / SRC_FINGERS, SRC_L, src_columns,
              ["pcasc"] * SRC_FINGERS, bus="top")
    casc = mos("p", src.right + ROW_GAP, row_y, CASC_W / CASC_FINGERS, CASC_L, casc_columns,
               ["pcasc"] * CASC_FINGERS, bus="top")

    # ring over the xrc gate too
    gate = resistor.segment("vdd")
    gate_x = (gate["x1"] + gate["x2"]) / 2
    ring_x1 = copy.x - RING_GAP - TAP
    ring_x2 = max(casc.right + RING_GAP, gate_x + 0.5) + TAP
    ring_y2 = copy.top + BUS_GAP + BUS_H + RING_GAP + TAP
    tap_ring("n", ring_x1, ring_y1, ring_x2, ring_y2)
    box("nwell", ring_x1 - WELL_MARGIN, ring_y1 - WELL_MARGIN, ring_x2 + WELL_MARGIN, ring_y2 + WELL_MARGIN)

    # xrc gate up to the ring
    vbar("m1", gate_x, gate["yc"], ring_y1 + TAP / 2, 0.3)

    # copy sources on the ring, drains and cascode columns on their tracks
    xs = {"oc": [], "out": []}
    copy.to_tracks(copy_tracks, xs, rail="vdd", rail_y=ring_y1 + TAP / 2)
    copy.tie_dummies("dummy")
    casc.to_tracks(copy_tracks, xs)
    oc_xs, out_xs = xs["oc"], xs["out"]
    track(copy_tracks["oc"], oc_xs)

    a_bus = copy.segment("a")
    pcasc_bus = casc.segment("pcasc")

    # xsrc sources on the ring, gate onto the cascode's bus, drain over to a
    src_bus = src.segment("pcasc")
    hbar("m1", src_bus["x2"] - 0.2, pcasc_bus["x1"] + 0.2, pcasc_bus["yc"], 0.36)
    for i, net in enumerate(src.columns):
        if net == "vdd":
            src.strip(i, ring_y1 + TAP / 2)
    drain_x = src.centres[src.columns.index("a")]
    drain_y = src.top - 0.2
    a_x = a_bus["x2"] - 0.2
    via1(drain_x, drain_y, lower="v", upper="v")
    via1(a_x, a_bus["yc"], lower="h", upper="h")
    vbar("m2", drain_x, drain_y, a_bus["yc"] + 0.15, 0.3)
    hbar("m2", a_x, drain_x + 0.15, a_bus["yc"], 0.3)

    # out down across the ring to the sink drains
    sink_out = [sink.centres[i] for i, net in enumerate(sink.columns) if net == "out"]
    out_x = min(out_xs)
    track(copy_tracks["out"], out_xs)
    track(sink_tracks["out"], sink_out + [out_x])
    vbar("m2", out_x, sink_tracks["out"], copy_tracks["out"], 0.3)

    # ------------------------------------------------------------------
    # Balance trims under the out corner
    # ------------------------------------------------------------------
    # Both top plates hang from one met4 bar at the capm tops, which drops
    # to a stack at the corner of the out wires, so out stays short. xtrr
    # lies above xrc under xtrc, gate on xrc's vdd line, with its drain
    # stacked up to a tab of the trim plate just left of xtrc's capm.
    trim_top = sink_tracks["out"] - 0.25 - TRIM_CLEAR

    shunt = mos("n", gate_x + 0.35, gate["yc"] + BUS_H / 2 + TRIM_RES_GAP, TRIM_RES_W, TRIM_RES_L,
                ["trim", "vss"], ["vdd"], bus="top")
    shunt_gate = shunt.segment("vdd")
    hbar("m1", gate_x, shunt_gate["x1"] + 0.2, shunt_gate["yc"], 0.36)
    shunt.strip(1, strips[0] + TAP / 2)
    trim_x = shunt.centres[0]
    trim_y = shunt.y + TRIM_RES_W / 2
    via1(trim_x, trim_y, lower="v", upper="h")
    via2(trim_x, trim_y)

    coupling_x = trim_x + PLATE_VIA
    mim(coupling_x, trim_top - TRIM_CAP_SIDE, TRIM_CAP_SIDE, TRIM_MARGIN)

    trim_x1 = coupling_x - MIM_GAP - TRIM_SIDE
    mim(trim_x1, trim_top - TRIM_SIDE, TRIM_SIDE, TRIM_MARGIN)
    plate_x = trim_x1 + TRIM_SIDE / 2
    vbar("m3", plate_x, trim_top, sink_tracks["vss"] + 0.25, 0.5)
    via2(plate_x, sink_tracks["vss"])

    via2(out_x, sink_tracks["out"])
    via3(out_x, sink_tracks["out"])
    vbar("m4", out_x, trim_top - 0.5, sink_tracks["out"] + 0.25, 0.5)
    hbar("m4", min(plate_x, out_x), max(out_x, coupling_x + 0.5), trim_top - 0.25, 0.5)

    # ------------------------------------------------------------------
    # Substrate ring on vss
    # ------------------------------------------------------------------
    outer = db.Box()
    for name in KINDS + ["nwell", "poly", "li", "m1", "m2", "m3", "m4"]:
        outer += shapes[name].bbox()
    ox1, oy1 = outer.left / 1000 - MARGIN - TAP, outer.bottom / 1000 - MARGIN - TAP
    ox2, oy2 = outer.right / 1000 + MARGIN + TAP, outer.top / 1000 + MARGIN + TAP
    tap_ring("p", ox1, oy1, ox2, oy2)
    label("m1", "vss", ox1 + TAP / 2, (oy1 + oy2) / 2)
    for y in strips:
        ring_strip("p", ox1, ox2, y)
    for row, y in zip(rows, strips[1:] + [oy1]):
        for i in range(len(row.columns)):
            row.strip(i, y + TAP / 2)

    vss_xs = [sink.centres[i] for i, net in enumerate(sink.columns) if net == "vss"]
    via1(ox2 - TAP / 2, sink_tracks["vss"], lower="v")
    track(sink_tracks["vss"], vss_xs + [ox2 - TAP / 2])

    # ------------------------------------------------------------------
    # Ports on met2: a, vdd and pcasc at the top edge, nbias at the bottom,
    # out at the right
    # ------------------------------------------------------------------
    # a and pcasc rise from their gate buses and vdd from the n-tap ring
    # between them; nbias drops on met2 from xrc's column, under the trims'
    # met3, to the bottom edge, and out runs on along the sink's out track.
    tops = [("a", a_bus["x1"] + PORT_INSET, a_bus["yc"]),
            ("vdd", (a_bus["x2"] + src_bus["x1"]) / 2, ring_y2 - TAP / 2),
            ("pcasc", pcasc_bus["x2"] - PORT_INSET, pcasc_bus["yc"])]
    for net, x, y in tops:
        via1(x, y, lower="h", upper="v")
        vbar("m2", x, y, oy2, PORT_W)
        label("m2", net, x, oy2 - 0.1)
    nbias_x = resistor.centres[1]
    nbias_y = resistor.y + FILTER_R_W / 2
    via1(nbias_x, nbias_y, lower="v", upper="v")
    vbar("m2", nbias_x, oy1, nbias_y, PORT_W)
    label("m2", "nbias", nbias_x, oy1 + 0.1)
    hbar("m2", out_x, ox2, sink_tracks["out"], TRACK)
    label("m2", "out", ox2 - 0.1, sink_tracks["out"])


if __name__ == "__main__":
    build("outmirror", draw)
