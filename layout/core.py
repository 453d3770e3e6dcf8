#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  core, switch bank and CF drawn with klayout.db
# ------------------------------------------------------------------------------
import math

import klayout.db as db

from devices import (BUS_GAP, BUS_H, ENDCAP, GRID, KINDS, POLY_SPACE, SD, STRIP, TAP, TRACK, box, build,
                     centroid_order, fit, hbar, interleave, label, mim, mos, nm, paired_row, ring_strip, shapes,
                     tap, tap_ring, track, tracks, vbar, via1, via2, via3)

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# Fingers may be split differently from the schematic, because LVS merges
# parallel devices. Every finger count marked even must stay even, so that a
# unit starts and ends on its shared column.

MF_W          = 10           # MF unit
MF_L          = 0.35
MF_UNITS      = [2, 2, 3, 4, 6, 16]  # units of MF1 to MF6
MF_FINGERS    = 2            # fingers of one unit, even
MF_DUMMIES    = 1            # dummy fingers at each end

SW_W          = 30           # source switch unit
SW_L          = 0.15
SW_UNITS      = [2, 2, 3, 4, 6, 16]  # units of switch 1 to 6
SW_FINGERS    = 4            # fingers of one unit, even

I1N_W         = 0.42         # first driver inverter
I1P_W         = 0.84
I2N_W         = [1.68, 1.68, 2, 3, 4.5, 8]   # second driver inverter, bands 1 to 6
I2P_W         = [1.68, 1.68, 2, 3, 4.5, 8]
TIE_W         = 20
DRIVER_L      = 0.15

JN_W          = 8            # band 1 current step
JN_L          = 1
JP_W          = 8
JP_L          = 1
INJ_W         = 26
INJ_L         = 1
INJ_FINGERS   = 2
JSW_W         = 2
JSW_L         = 0.15

CA_W          = 55           # C_a gate capacitor
CA_L          = 5
CA_COUNT      = 1
CA_FINGERS    = 4            # fingers of one capacitor

MP_W          = 120
MP_L          = 1
MP_FINGERS    = 12           # even
MP_DUMMIES    = 1            # dummy fingers at each end

SINK_A_W      = 120          # a sink
SINK_A_FINGERS = 12          # even
SINK_B_W      = 120          # b sink
SINK_B_FINGERS = 12          # even
SINK_L        = 1
CASC_W        = 10.5
CASC_L        = 0.15
CASC_FINGERS  = 2            # even

CF_SIDE       = 30

FILTER_R_W    = 2            # sink gate filter resistors xra and xrb
FILTER_R_L    = 0.5
FILTER_CAP_W  = 20           # filter gate capacitor, one finger
FILTER_CAP_L  = 10
FILTER_CAPS   = 4            # capacitors of each filter

# ------------------------------------------------------------------------------
# Core drawing rules (um)
# ------------------------------------------------------------------------------

NW_OUT        = 0.5          # ring n-well outside the deep n-well
NW_IN         = 1.5          # ring n-well inside the deep n-well
EDGE          = 2.4          # deep n-well edge to pocket devices
CELL_PITCH    = 2.9          # driver cells
STACK_GAP     = BUS_GAP + BUS_H + POLY_SPACE + ENDCAP + 0.05   # driver device under a gate pad
SEL_GAP       = 0.9          # first-stage NMOS to PMOS, holds the sel pad
PORT_W        = 0.5          # met3 port wires at the left edge
PORT_PITCH    = 3.0          # between the vdd, a and nbias ports
VDD_PORT_SHIFT = 0.4         # vdd's met3 pad left of the ring, 1.34 from CF's capm in Magic's rules

# ------------------------------------------------------------------------------
# Core device forms
# ------------------------------------------------------------------------------

def pocket_tap(x1, y1, x2, y2):
    """A p-tap strip inside the pocket, on node a."""
    tap("p", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def draw():
    bands = len(MF_UNITS)
    s_nets = [f"s{k + 1}" for k in range(bands)]
    assert MF_FINGERS % 2 == 0 and SW_FINGERS % 2 == 0 and MP_FINGERS % 2 == 0
    assert SINK_A_FINGERS % 2 == 0 and SINK_B_FINGERS % 2 == 0 and CASC_FINGERS % 2 == 0
    assert abs(SINK_A_W / SINK_A_FINGERS - SINK_B_W / SINK_B_FINGERS) < 1e-9, "the sinks share one row"

    # ------------------------------------------------------------------
    # C_a sizes, two rows facing each other
    # ------------------------------------------------------------------
    ca_fingers = CA_COUNT * CA_FINGERS
    ca_row = math.ceil(ca_fingers / 2)
    ca_w = CA_W / CA_FINGERS
    ca_right = EDGE + ca_row * CA_L + (ca_row + 1) * SD

    # ------------------------------------------------------------------
    # Switch row, its tracks, MF tracks and MF row
    # ------------------------------------------------------------------
    # CF sits over a zone of its own at the left, which holds C_a and no
    # third metal, so that the s lanes stay clear of its bottom plate.
    cf_x = EDGE - 0.4
    xb = max(ca_right, cf_x + CF_SIDE + 0.3) + 1.5
    sw_y = EDGE + max(I2N_W) + BUS_GAP + BUS_H + POLY_SPACE + BUS_GAP + BUS_H + 0.03
    sw_columns, sw_gates = ["a"], []
    for k in range(bands):
        for _ in range(SW_UNITS[k] * SW_FINGERS // 2):
            sw_columns += [s_nets[k], "a"]
            sw_gates += [f"g{k + 1}"] * 2
    switch = mos("n", xb, sw_y, SW_W / SW_FINGERS, SW_L, sw_columns, sw_gates, bus="bottom")

    # band 1 step switch on the left end, its gate joined to the g1 bus
    jsw = mos("n", xb - 0.3 - (JSW_L + 2 * SD), sw_y, JSW_W, JSW_L, ["ji", "a"], ["g1"], bus="bottom")
    jsw_bus = jsw.segment("g1")
    box("poly", jsw.gate_x(0), jsw_bus["yc"] - BUS_H / 2, switch.gate_x(0) + SW_L, jsw_bus["yc"] + BUS_H / 2)
    hbar("m1", jsw.centres[1], switch.centres[0], sw_y + JSW_W / 2, 0.26)

    sw_tracks = tracks(["a"] + s_nets, switch.top + 0.55)
    mf_tracks = tracks(s_nets + ["vdd"], max(sw_tracks.values()) + 0.6)

    mf_columns, mf_gates = ["vdd"], []
    for _ in range(MF_DUMMIES):
        mf_columns, mf_gates = mf_columns + ["vdd"], mf_gates + ["dummy"]
    for band in centroid_order(MF_UNITS):
        for _ in range(MF_FINGERS // 2):
            mf_columns += [s_nets[band], "vdd"]
            mf_gates += ["b", "b"]
    for _ in range(MF_DUMMIES):
        mf_columns, mf_gates = mf_columns + ["vdd"], mf_gates + ["dummy"]
    mf = mos("n", xb, max(mf_tracks.values()) + 0.55, MF_W / MF_FINGERS, MF_L, mf_columns, mf_gates, bus="top")

    # ------------------------------------------------------------------
    # Driver places and pocket outline
    # ------------------------------------------------------------------
    # Each driver cell sits under its own band of the switch gate bus, so
    # that its output rises straight into it.
    driver_x = []
    x = -1e9
    for k in range(bands):
        segment = switch.segment(f"g{k + 1}")
        x1 = max(segment["x1"] + 0.13 - 0.585, x + CELL_PITCH)
        assert x1 + 0.585 + 0.13 <= segment["x2"] + 1e-9, f"driver {k + 1} misses its switch gate bus"
        driver_x.append(x1)
        x = x1
    # The top row (MP, cascode, sinks) widens the pocket where it is longer
    mp_columns, mp_gates = paired_row("vdd", "b", "a", MP_FINGERS, MP_DUMMIES)
    sink_columns, sink_gates = ["vss"], []
    for unit in interleave(SINK_A_FINGERS // 2, SINK_B_FINGERS // 2):
        sink_columns += ["a" if unit == "a" else "bs", "vss"]
        sink_gates += [f"nbias_{unit}"] * 2
    casc_columns = ["bs"] + ["b", "bs"] * (CASC_FINGERS // 2)
    sink_width = len(sink_gates) * SINK_L + len(sink_columns) * SD
    casc_width = CASC_FINGERS * CASC_L + len(casc_columns) * SD
    mp_width = len(mp_gates) * MP_L + len(mp_columns) * SD
    top_row = mp_width + 1.64 + casc_width + 0.77 + sink_width

    block_right = max(switch.right, mf.right, driver_x[-1] + CELL_PITCH)
    a_riser = max(block_right + 0.6, 2.6 + top_row - 0.6)
    pw = a_riser + 0.5 + EDGE
    ca_shared = EDGE + 2 * ca_w + 2 * BUS_GAP + BUS_H
    ph = max(mf.segment("b")["yc"] + 0.18 + 2.2, ca_shared + 0.34 + 2.06, CF_SIDE + 1.855 + 0.4 + 1.0)
    box("dnwell", 0, 0, pw, ph)
    ring = db.Region(db.Box(nm(-NW_OUT), nm(-NW_OUT), nm(pw + NW_OUT), nm(ph + NW_OUT)))
    shapes["nwell"] += ring - db.Region(db.Box(nm(NW_IN), nm(NW_IN), nm(pw - NW_IN), nm(ph - NW_IN)))

    # n-well ring tap on vdd, p-well ring tap on a
    tap_ring("n", 0.3, 0.3, pw - 0.3, ph - 0.3)
    tap_ring("p", 1.65, 1.65, pw - 1.65, ph - 1.65)
    ring_p = 1.855
    ring_n = 0.505

    # ------------------------------------------------------------------
    # C_a, each row against its own p-well ring side
    # ------------------------------------------------------------------
    # The rows share one gate bus when the pocket is no taller than they
    # are, and keep their own buses otherwise, so that no diffusion is more
    # than a row away from a tap.
    high_y = ph - EDGE - ca_w
    if high_y - (EDGE + ca_w) < 4 * BUS_GAP + 2 * BUS_H + 0.3:
        high_y = EDGE + ca_w + 2 * BUS_GAP + BUS_H
    ca_low = mos("n", EDGE, EDGE, ca_w, CA_L, ["a"] * (ca_row + 1), ["vdd"] * ca_row, bus="top")
    ca_high = mos("n", EDGE, high_y, ca_w, CA_L, ["a"] * (ca_fingers - ca_row + 1), ["vdd"] * (ca_fingers - ca_row),
                  bus="bottom")
    for i in range(len(ca_low.centres)):
        ca_low.strip(i, ring_p)
    for i in range(len(ca_high.centres)):
        ca_high.strip(i, ph - ring_p)
    for row in (ca_low, ca_high):
        bus = row.segment("vdd")
        box("m1", EDGE - 0.2, bus["yc"] - 0.18, bus["x1"], bus["yc"] + 0.18)
        via1(EDGE - 0.07, bus["yc"], lower="h")
        hbar("m2", ring_n - 0.13, EDGE - 0.07 + 0.18, bus["yc"], 0.26)
        via1(ring_n, bus["yc"], lower="v")

    # ------------------------------------------------------------------
    # CF over C_a, bottom plate on a through the top p-well ring
    # ------------------------------------------------------------------
    cf_y = ph - ring_p - 0.1 - 0.3 - CF_SIDE
    mim(cf_x, cf_y, CF_SIDE, 0.3, ph - ring_p + 0.25 - cf_y - CF_SIDE)

    # ------------------------------------------------------------------
    # Switch and MF columns to their tracks
    # ------------------------------------------------------------------
    switch.to_tracks(sw_tracks, offset=0.18)
    mf.to_tracks(mf_tracks)

    for net, y in sw_tracks.items():
        xs = [switch.centres[i] for i, n in enumerate(switch.columns) if n == net]
        if net == "a":
            xs.append(a_riser)
        else:
            xs.append(driver_x[s_nets.index(net)] + 2.1)
        track(y, xs)
    for net, y in mf_tracks.items():
        xs = [mf.centres[i] for i, n in enumerate(mf.columns) if n == net]
        if net == "vdd":
            xs.append(pw - ring_n)
            via1(pw - ring_n, y, lower="h")
        else:
            xs.append(driver_x[s_nets.index(net)] + 2.1)
        track(y, xs)

    mf.tie_dummies("dummy")
    b_bus = mf.segment("b")
    label("m1", "b", b_bus["x1"] + 1.0, b_bus["yc"])

    # ------------------------------------------------------------------
    # Drivers, one cell per band across the bottom rings
    # ------------------------------------------------------------------
    nwell_bottom = 0.0
    drivers = []
    for k in range(bands):
        x1 = driver_x[k]
        xl, xr, xg, xgb, xs = x1 + 0.145, x1 + 0.585, x1 + 1.1, x1 + 1.6, x1 + 2.1
        g, gb, s, sel = f"g{k + 1}", f"gb{k + 1}", s_nets[k], f"sel{k + 1}"

        # second inverter NMOS in the pocket
        i2n = mos("n", x1, EDGE, I2N_W[k], DRIVER_L, ["a", g], [gb], bus="top", pads={gb: x1 + 0.115})
        i2n.strip(0, ring_p)
        vbar("m1", xr, i2n.y + 0.02, sw_y - BUS_GAP - BUS_H / 2, STRIP)
        pad_y = i2n.segment(gb)["yc"]
        via1(x1 + 0.115, pad_y)
        # The npc of this pad and of the switch gate bus meet corner to
        # corner, which the deck flags, so one box joins them.
        box("npc", x1 - 0.07, pad_y, x1 + 0.9, sw_y - BUS_GAP - BUS_H / 2)
        mid = i2n.y + I2N_W[k] / 2
        hbar("m1", xr, xg, mid, 0.26)
        via1(xg, mid, lower="h", upper="v")

        # PMOS in the n-well below the ring
        i2p = mos("p", x1, -0.2 - I2P_W[k], I2P_W[k], DRIVER_L, ["vdd", g], [gb], bus="bottom", pads={gb: x1 + 0.615})
        tie = mos("p", x1, -0.2 - max(I2P_W) - STACK_GAP - TIE_W, TIE_W, DRIVER_L, ["vdd", s], [g], bus="bottom",
                  pads={g: x1 + 0.615})
        i1p_top = tie.y - STACK_GAP

        # Latch-up taps: an n-tap beside the tall tie, a p-tap under the
        # switch bus, each within the 15 um that the deck allows.
        tap("n", x1 + 2.45, tie.y, x1 + 2.86, -0.3)
        vbar("m1", x1 + 2.655, -0.4, ring_n, 0.26)
        pocket_tap(x1 + 2.45, ring_p + TAP / 2, x1 + 2.86, sw_y - BUS_GAP - BUS_H - 0.3)
        box("m1", x1 + 2.51, ring_p, x1 + 2.8, ring_p + TAP)
        i1n_top = i1p_top - I1P_W - SEL_GAP
        i1p = mos("p", x1, i1p_top - I1P_W, I1P_W, DRIVER_L, ["vdd", gb], [sel], bus="bottom",
                  pads={sel: x1 + 0.115})
        i1n = mos("n", x1, i1n_top - I1N_W, I1N_W, DRIVER_L, ["vss", gb], [sel], bus=None)

        # one sel gate through both first-stage devices, contacted between them
        vbar("poly", x1 + 0.365, i1n.top, i1p.y - BUS_GAP, DRIVER_L)
        vbar("m1", xl, i1p.y + 0.02, ring_n, STRIP)
        vbar("m1", xr, i1n.y + 0.02, i1p.top - 0.02, STRIP)

        # stubs to the lanes
        y = i2p.y + I2P_W[k] / 2
        hbar("m1", xr, xg, y, 0.26)
        via1(xg, y, lower="h", upper="v")
        y = i2p.segment(gb)["yc"]
        hbar("m1", x1 + 0.615, xgb, y, 0.26)
        via1(xgb, y, lower="h", upper="v")
        y = tie.y + TIE_W / 2
        hbar("m1", xr, xs, y, 0.26)
        via1(xs, y, lower="h", upper="h")
        via2(xs, y)
        s_low = y
        y = tie.segment(g)["yc"]
        hbar("m1", x1 + 0.615, xg, y, 0.26)
        via1(xg, y, lower="h", upper="v")
        g_low = y
        y = i1p.y + I1P_W / 2
        hbar("m1", xr, xgb, y, 0.26)
        via1(xgb, y, lower="h", upper="v")
        gb_low = y

        # lanes
        vbar("m2", xg, g_low, mid, 0.26)
        vbar("m2", xgb, gb_low, pad_y, 0.26)
        hbar("m2", x1 + 0.115 - 0.18, xgb + 0.13, pad_y, 0.26)
        vbar("m3", xs, s_low, mf_tracks[s], 0.4)
        via2(xs, sw_tracks[s])
        via2(xs, mf_tracks[s])

        nwell_bottom = min(nwell_bottom, i1p.y - 0.3)
        drivers.append((i1n, i1p, x1))

    box("nwell", driver_x[0] - 1.0, nwell_bottom, driver_x[-1] + CELL_PITCH + 0.3, 0)

    # more p-taps under the switch bus where the drivers leave room
    tap_x = [x + 2.45 for x in driver_x] + [switch.right + 0.5]
    for left, right in zip(tap_x[:-1], tap_x[1:]):
        free = [x for x in driver_x if left < x < right]
        stop = min(free) - 0.8 if free else right - 0.8
        count = int((stop - left) / 6.0)
        for i in range(1, count + 1):
            x = left + i * (stop - left) / (count + 1)
            pocket_tap(x, ring_p + TAP / 2, x + TAP, sw_y - BUS_GAP - BUS_H - 0.3)
            box("m1", x + 0.06, ring_p, x + TAP - 0.06, ring_p + TAP)

    # ------------------------------------------------------------------
    # Band 1 current step under the CF zone
    # ------------------------------------------------------------------
    # xjp and xinj hang from the n-well ring, xjn sits below them in the
    # substrate with its drain straight under the diode.
    inj_w = INJ_W / INJ_FINGERS
    step_y = -0.2 - max(inj_w, JP_W)
    jp_pad = 1.5 + SD + JP_L / 2
    diode = mos("p", 1.5, step_y, JP_W, JP_L, ["jp", "vdd"], ["jp"], bus="bottom", pads={"jp": jp_pad})
    inj_columns = ["vdd"] + ["ji", "vdd"] * (INJ_FINGERS // 2) + ["ji"] * (INJ_FINGERS % 2)
    inject = mos("p", diode.right + 0.6, step_y, inj_w, INJ_L, inj_columns, ["jp"] * INJ_FINGERS, bus="bottom")
    assert inject.right + 1.5 < driver_x[0] - 1.0, "the band 1 step is wider than the CF zone"
    for device in (diode, inject):
        for i, net in enumerate(device.columns):
            if net == "vdd":
                device.strip(i, ring_n)
    jp_y = diode.segment("jp")["yc"]
    diode.strip(0, jp_y)
    hbar("m1", diode.centres[0], inject.segment("jp")["x2"], jp_y, 0.26)
    step_well = jp_y - BUS_H / 2 - 0.3
    box("nwell", 1.0, step_well, driver_x[0] - 1.0, 0)

    jn_top = step_well - 0.6
    jn_pad = 1.5 + SD + JN_L / 2
    mirror = mos("n", 1.5, jn_top - JN_W, JN_W, JN_L, ["jp", "vss"], ["nbias"], bus="top", pads={"nbias": jn_pad})
    mirror.strip(0, jp_y)

    # ji up into the pocket to the step switch
    ji_x = jsw.x - 0.5
    ji_low = inject.y + inj_w / 2
    ji_high = jsw.top + 0.4
    for i, net in enumerate(inject.columns):
        if net == "ji":
            via1(inject.centres[i], ji_low)
    ji_xs = [inject.centres[i] for i, net in enumerate(inject.columns) if net == "ji"]
    hbar("m2", min(ji_xs) - 0.13, ji_x + 0.13, ji_low, 0.26)
    vbar("m2", ji_x, ji_low - 0.13, ji_high + 0.13, 0.26)
    jsw.strip(0, ji_high + 0.18)
    via1(jsw.centres[0], ji_high)
    hbar("m2", ji_x - 0.13, jsw.centres[0] + 0.18, ji_high, 0.26)

    # ------------------------------------------------------------------
    # MP, the b cascode and the sinks above the pocket
    # ------------------------------------------------------------------
    # MP sits in its n-well on the pocket ring, the cascode and the sinks in
    # the substrate, and the sinks end at the a riser.
    sink_tracks = tracks(["a", "bs", "vss"], ph + 0.1)
    sink_y = sink_tracks["vss"] + 0.55
    sink_x = a_riser + 0.6 - sink_width
    casc_x = sink_x - 0.77 - casc_width
    mp_x = casc_x - 1.64 - mp_width
    assert mp_x >= 2.6 - 1e-6, "MP, the cascode and the sinks are wider than the pocket"

    mp = mos("p", mp_x, ph + 0.55, MP_W / MP_FINGERS, MP_L, mp_columns, mp_gates, bus="top")
    casc = mos("n", casc_x, sink_y, CASC_W / CASC_FINGERS, CASC_L, casc_columns, ["ncasc"] * CASC_FINGERS, bus="top")
    sink = mos("n", sink_x, sink_y, SINK_A_W / SINK_A_FINGERS, SINK_L, sink_columns, sink_gates, bus="top")

    # ------------------------------------------------------------------
    # Sink gate filters above the top row
    # ------------------------------------------------------------------
    # Both resistors share the nbias column in the gap over the cascode,
    # their gates tied to MP's vdd dummy beside them. nbias_a and nbias_b
    # stay above the sink gate bus, clear of the a and bs tracks under the
    # sinks, and reach the capacitor row across a p-tap strip.
    mp_dummy = mp.segments[-1]
    resistors = mos("n", mp.right + 1.34, mp_dummy["yc"] + BUS_H / 2 + BUS_GAP, FILTER_R_W, FILTER_R_L,
                    ["nbias_a", "nbias", "nbias_b"], ["vdd", "vdd"], bus="bottom")
    assert resistors.right + 0.3 < sink_x, "the filter resistors do not fit beside the cascode"
    hbar("m1", mp.centres[-1], resistors.segment("vdd")["x1"] + 0.1, mp_dummy["yc"], 0.36)

    filter_tracks = tracks(["nbias", "nbias_a", "nbias_b"], sink.segments[0]["yc"] + 0.6)
    filter_xs = {}
    resistors.to_tracks(filter_tracks, filter_xs)
    for segment in sink.segments:
        x = round((segment["x1"] + segment["x2"]) / 2 / GRID) * GRID
        y = filter_tracks[segment["net"]]
        vbar("m1", x, segment["yc"], y, STRIP)
        via1(x, y)
        filter_xs[segment["net"]].append(x)

    # capacitors in one row, gate bus down, right edge on the n-well ring
    cap_gates = ["nbias_a"] * FILTER_CAPS + ["nbias_b"] * FILTER_CAPS
    cap_width = len(cap_gates) * FILTER_CAP_L + (len(cap_gates) + 1) * SD
    cap_strip = filter_tracks["nbias_b"] + 0.4
    cap_y = cap_strip + TAP + 0.35 + BUS_H + BUS_GAP
    caps = mos("n", pw + NW_OUT - cap_width, cap_y, FILTER_CAP_W, FILTER_CAP_L, ["vss"] * (len(cap_gates) + 1),
               cap_gates, bus="bottom")
    risers = {net: caps.segment(net)["x2"] - 0.2 for net in ("nbias_a", "nbias_b")}
    assert risers["nbias_a"] + 0.6 < min(filter_xs["nbias_b"]), "the nbias_a riser crosses the nbias_b track"
    assert max(filter_xs["nbias_a"]) + 0.6 < risers["nbias_b"], "the nbias_b riser crosses the nbias_a track"
    for net, x in risers.items():
        yc = caps.segment(net)["yc"]
        via1(x, yc, lower="h", upper="v")
        vbar("m2", x, filter_tracks[net] - TRACK / 2, yc, 0.26)
        track(filter_tracks[net], filter_xs[net] + [x])

    # nbias down the left edge to the band 1 step mirror
    nbias_x = -1.0
    nbias_y = filter_tracks["nbias"]
    hbar("m2", nbias_x - 0.13, resistors.centres[1] + 0.3, nbias_y, TRACK)
    mirror_y = mirror.segment("nbias")["yc"]
    vbar("m2", nbias_x, mirror_y - 0.13, nbias_y + 0.13, 0.26)
    via1(jn_pad, mirror_y, lower="h")
    hbar("m2", nbias_x - 0.13, jn_pad + 0.18, mirror_y, 0.26)

    # MP drains on the b track, sources on the n-well ring
    b_track = ph + 0.1
    top_xs = {"b": []}
    mp.to_tracks({"b": b_track}, top_xs, rail="vdd", rail_y=ph - ring_n)
    b_xs = top_xs["b"]
    mp.tie_dummies("dummy")
    box("nwell", mp_x - 1.0, ph, mp.right + 1.0, mp.top + 0.7)

    # b from the MF gate bus up to the b track, under an MP drain if one is
    # over the bus, so that the track stays clear of the a riser
    b_up = min(max(b_xs[0], b_bus["x1"] + 1.5), b_bus["x2"] - 0.5)
    b_xs.append(b_up)
    via1(b_up, b_bus["yc"], lower="h", upper="v")
    vbar("m2", b_up, b_bus["yc"], b_track, 0.26)

    # a up the left side to the MP gate bus, clear of the CF plate vias
    a_up = mp_x - 0.6
    for x in fit(cf_x, cf_x + CF_SIDE, 0.5, 2.0):
        if abs(x - a_up) > 1.0:
            via1(x, ph - ring_p, lower="h")
            via2(x, ph - ring_p)
    mp_bus = mp.segment("a")
    via1(a_up, ph - ring_p, lower="h", upper="v")
    vbar("m2", a_up, ph - ring_p, mp_bus["yc"], 0.26)
    hbar("m2", a_up - 0.13, mp_bus["x1"] + 0.3, mp_bus["yc"], 0.26)
    via1(mp_bus["x1"] + 0.2, mp_bus["yc"], lower="h")

    # b to the CF top plate
    b_stack = b_bus["x1"] + 0.5
    via1(b_stack, b_bus["yc"], lower="h")
    via2(b_stack, b_bus["yc"])
    via3(b_stack, b_bus["yc"])
    hbar("m4", cf_x + CF_SIDE - 1.0, b_stack + 0.25, b_bus["yc"], 0.8)

    # cascode and sink columns to their tracks
    casc.to_tracks({"b": b_track, "bs": sink_tracks["bs"]}, top_xs)
    sink.to_tracks(sink_tracks)
    assert min(b_xs) - 0.3 > a_up + 0.5, "the b track crosses the a riser"
    hbar("m2", min(b_xs) - 0.3, max(b_xs) + 0.3, b_track, TRACK)

    # ------------------------------------------------------------------
    # a from the switch sources up to the a-sink
    # ------------------------------------------------------------------
    via1(pw - ring_p, sw_tracks["a"], lower="v")
    hbar("m2", a_riser - 0.3, pw - ring_p + 0.2, sw_tracks["a"], TRACK)
    via2(a_riser, sw_tracks["a"])
    via2(a_riser, sink_tracks["a"])
    vbar("m3", a_riser, sw_tracks["a"], sink_tracks["a"], 1.0)

    # ------------------------------------------------------------------
    # Substrate ring on vss
    # ------------------------------------------------------------------
    outer = db.Box()
    for name in KINDS + ["nwell", "poly", "li", "m1", "m2"]:
        outer += shapes[name].bbox()
    margin = 0.6
    ox1, oy1 = outer.left / 1000 - margin - TAP, outer.bottom / 1000 - margin - TAP
    ox2, oy2 = outer.right / 1000 + margin + TAP, outer.top / 1000 + margin + TAP
    tap_ring("p", ox1, oy1, ox2, oy2)
    label("m1", "vss", ox1 + TAP / 2, (oy1 + oy2) / 2)
    mirror.strip(1, oy1 + TAP / 2)

    # filter capacitors between their own tap strip and the ring
    ring_strip("p", ox1, ox2, cap_strip)
    for i in range(len(caps.columns)):
        caps.strip(i, oy2 - TAP / 2)

    for net, y in sink_tracks.items():
        xs = [sink.centres[i] for i, n in enumerate(sink.columns) if n == net]
        if net == "bs":
            xs += [casc.centres[i] for i, n in enumerate(casc.columns) if n == "bs"]
        if net == "a":
            xs.append(a_riser)
        if net == "vss":
            xs.append(ox2 - TAP / 2)
            via1(ox2 - TAP / 2, y, lower="v")
        track(y, xs)

    # ------------------------------------------------------------------
    # Drivers to vss and the sel ports
    # ------------------------------------------------------------------
    for k, (i1n, i1p, x1) in enumerate(drivers):
        i1n.strip(0, oy1 + TAP / 2)
        pad_y = i1p.segment(f"sel{k + 1}")["yc"]
        via1(x1 + 0.115, pad_y)
        vbar("m2", x1 + 0.115, oy1 - 0.2, pad_y, 0.26)
        label("m2", f"sel{k + 1}", x1 + 0.115, oy1 - 0.05)

    # ------------------------------------------------------------------
    # Ports at the left edge, on met3
    # ------------------------------------------------------------------
    # vdd leaves from the lower C_a row's via on the n-well ring, on a met2
    # stub to the left that keeps its via's met3 1.34 um from CF's capm; a
    # leaves from the CF bottom plate, nbias from its riser down the left
    # edge, and ncasc from the cascode's gate bus above the third metal of
    # the pocket.
    vdd_y = ca_low.segment("vdd")["yc"]
    vdd_x = ring_n - VDD_PORT_SHIFT
    hbar("m2", vdd_x - 0.13, ring_n, vdd_y, 0.26)
    via2(vdd_x, vdd_y)
    hbar("m3", ox1, vdd_x, vdd_y, PORT_W)
    a_y = vdd_y + PORT_PITCH
    hbar("m3", ox1, cf_x, a_y, PORT_W)
    nbias_port = vdd_y - PORT_PITCH
    via2(nbias_x, nbias_port, lower="v")
    hbar("m3", ox1, nbias_x, nbias_port, PORT_W)
    casc_bus = casc.segment("ncasc")
    ncasc_x = casc_bus["x1"] + 0.2
    via1(ncasc_x, casc_bus["yc"], lower="h")
    via2(ncasc_x, casc_bus["yc"])
    hbar("m3", ox1, ncasc_x, casc_bus["yc"], PORT_W)
    for net, y in (("vdd", vdd_y), ("a", a_y), ("nbias", nbias_port), ("ncasc", casc_bus["yc"])):
        label("m3", net, ox1 + 0.1, y)


if __name__ == "__main__":
    build("core", draw)
