#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# outmirror.py  output current copy drawn with klayout.db
# ------------------------------------------------------------------------------
import klayout.db as db

from devices import (BUS_GAP, BUS_H, KINDS, SD, TAP, box, build, label, mos, paired_row, shapes, tap_ring, track,
                     tracks, vbar, via1)

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# The copy and the cancel sink are drawn as MP and the b sink of the core are,
# so that each takes the same model bin and the same share of diffusion.

COPY_W        = 120          # xcp, as MP
COPY_L        = 1
COPY_FINGERS  = 12           # even
COPY_DUMMIES  = 1            # dummy fingers at each end

CASC_W        = 100          # xcc
CASC_L        = 0.15
CASC_FINGERS  = 10           # even

SINK_W        = 120          # xcs, as the b sink
SINK_L        = 2
SINK_FINGERS  = 12           # even

# ------------------------------------------------------------------------------
# Placement (um)
# ------------------------------------------------------------------------------

ROW_GAP       = 1.0          # copy to cascode diffusion
RING_GAP      = 0.8          # PMOS row to its n-well ring
WELL_MARGIN   = 0.3          # n-well past the n-tap ring
MARGIN        = 0.6          # everything to the substrate ring


def draw():
    assert COPY_FINGERS % 2 == 0 and CASC_FINGERS % 2 == 0 and SINK_FINGERS % 2 == 0
    assert abs(COPY_W / COPY_FINGERS - CASC_W / CASC_FINGERS) < 1e-9, "copy and cascode share one row height"

    # ------------------------------------------------------------------
    # Cancel sink at the bottom, gate bus below it
    # ------------------------------------------------------------------
    sink_columns = ["vss"] + ["out", "vss"] * (SINK_FINGERS // 2)
    sink = mos("n", 0, 0, SINK_W / SINK_FINGERS, SINK_L, sink_columns, ["nbias"] * SINK_FINGERS, bus="bottom")
    sink_tracks = tracks(["vss", "out"], sink.top + 0.55)
    sink.to_tracks(sink_tracks, offset=0.18)
    nbias_bus = sink.segment("nbias")
    label("m1", "nbias", nbias_bus["x1"] + 0.2, nbias_bus["yc"])

    # ------------------------------------------------------------------
    # Copy and cascode in one n-well, inside an n-tap ring on vdd
    # ------------------------------------------------------------------
    copy_columns, copy_gates = paired_row("vdd", "oc", "a", COPY_FINGERS, COPY_DUMMIES)
    casc_columns = ["oc"] + ["out", "oc"] * (CASC_FINGERS // 2)

    ring_y1 = sink_tracks["out"] + 0.5
    copy_tracks = tracks(["out", "oc"], ring_y1 + TAP + 0.55)
    row_y = copy_tracks["oc"] + 0.55
    copy_width = len(copy_gates) * COPY_L + len(copy_columns) * SD
    casc_width = CASC_FINGERS * CASC_L + len(casc_columns) * SD
    copy_x = (sink.right - copy_width - ROW_GAP - casc_width) / 2
    copy = mos("p", copy_x, row_y, COPY_W / COPY_FINGERS, COPY_L, copy_columns, copy_gates, bus="top")
    casc = mos("p", copy.right + ROW_GAP, row_y, CASC_W / CASC_FINGERS, CASC_L, casc_columns,
               ["pcasc"] * CASC_FINGERS, bus="top")

    ring_x1, ring_x2 = copy.x - RING_GAP - TAP, casc.right + RING_GAP + TAP
    ring_y2 = copy.top + BUS_GAP + BUS_H + RING_GAP + TAP
    tap_ring("n", ring_x1, ring_y1, ring_x2, ring_y2)
    box("nwell", ring_x1 - WELL_MARGIN, ring_y1 - WELL_MARGIN, ring_x2 + WELL_MARGIN, ring_y2 + WELL_MARGIN)
    label("m1", "vdd", ring_x1 + TAP / 2, (ring_y1 + ring_y2) / 2)

    # copy sources on the ring, drains and cascode columns on their tracks
    xs = {"oc": [], "out": []}
    copy.to_tracks(copy_tracks, xs, rail="vdd", rail_y=ring_y1 + TAP / 2)
    copy.tie_dummies("dummy")
    casc.to_tracks(copy_tracks, xs)
    oc_xs, out_xs = xs["oc"], xs["out"]
    track(copy_tracks["oc"], oc_xs)

    a_bus = copy.segment("a")
    pcasc_bus = casc.segment("pcasc")
    label("m1", "a", a_bus["x1"] + 0.2, a_bus["yc"])
    label("m1", "pcasc", pcasc_bus["x1"] + 0.2, pcasc_bus["yc"])

    # out down across the ring to the sink drains
    sink_out = [sink.centres[i] for i, net in enumerate(sink.columns) if net == "out"]
    out_x = min(out_xs)
    assert min(sink_out) < out_x < max(sink_out), "the out riser misses the sink track"
    track(copy_tracks["out"], out_xs)
    track(sink_tracks["out"], sink_out)
    vbar("m2", out_x, sink_tracks["out"], copy_tracks["out"], 0.3)
    label("m2", "out", out_x, (sink_tracks["out"] + ring_y1) / 2)

    # ------------------------------------------------------------------
    # Substrate ring on vss
    # ------------------------------------------------------------------
    outer = db.Box()
    for name in KINDS + ["nwell", "poly", "li", "m1", "m2"]:
        outer += shapes[name].bbox()
    ox1, oy1 = outer.left / 1000 - MARGIN - TAP, outer.bottom / 1000 - MARGIN - TAP
    ox2, oy2 = outer.right / 1000 + MARGIN + TAP, outer.top / 1000 + MARGIN + TAP
    tap_ring("p", ox1, oy1, ox2, oy2)
    label("m1", "vss", ox1 + TAP / 2, (oy1 + oy2) / 2)

    vss_xs = [sink.centres[i] for i, net in enumerate(sink.columns) if net == "vss"]
    via1(ox2 - TAP / 2, sink_tracks["vss"], lower="v")
    track(sink_tracks["vss"], vss_xs + [ox2 - TAP / 2])


if __name__ == "__main__":
    build("outmirror", draw)
