#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias.py  bias lines and their bypass drawn with klayout.db
# ------------------------------------------------------------------------------
import klayout.db as db

from devices import (BUS_GAP, BUS_H, KINDS, SD, TAP, box, build, hbar, interleave, label, mos, ring_strip,
                     shapes, tap_ring, track, tracks, vbar, via1, via2, via3)

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# The nbias mirrors keep the schematic's finger widths. Every nbias copy in the
# core and the output mirror is a W=10 L=1 finger, and a diode split into
# narrower units would take another model bin than those fingers. xnb and xps
# share one diffusion in fingers of UNIT_W.

UNIT_W        = 8            # finger of xnb and xps
REF_UNITS     = 1            # xnb, the reference diode
COPY_UNITS    = 1            # xps, pcasc line
LINE_W        = 4            # xnp, nline source
REP_W         = 6            # xrs, replica sink
MIRROR_L      = 1

PAIR_W        = 32           # xpn and xns, each
PAIR_L        = 1
PAIR_FINGERS  = 4            # of each device, even
PAIR_DUMMIES  = 1            # dummy fingers at each end
PD_W          = 6            # xpd
PD_L          = 1
RP_W          = 2            # xrp
RP_L          = 1
ND_W          = 0.6          # xnd
ND_L          = 0.15

NCASC_CAP_W   = 20           # xcnc, in the NMOS row
NCASC_CAP_L   = 10
NCASC_CAP_FINGERS = 2
PCASC_CAP_W   = 20           # xcpc
PCASC_CAP_L   = 20

NCASC_BANK_W  = 60           # xcnc1 and xcnc2
NCASC_BANK_L  = 12
NBIAS_CAP_W   = 60           # xcnb1 and xcnb2
NBIAS_CAP_L   = 12
BYPASS_FINGER = 20           # finger width in the bypass rows
BYPASS_ROW    = 3            # fingers in one bypass row

# ------------------------------------------------------------------------------
# Placement (um)
# ------------------------------------------------------------------------------

GAP           = 1.0          # between diffusions on one row
WELL_MARGIN   = 0.3          # n-well past the n-tap ring
RING_GAP      = 0.8          # devices to their n-well ring
MARGIN        = 0.6          # everything to the substrate ring
RISER_PITCH   = 1.0          # m3 risers at the left edge
PORT_W        = 0.5          # port wires
PORT_YS       = {"pcasc": 6.0, "ncasc": 8.0, "nbias": 20.0}   # port heights on the risers


def stack(x, y):
    """m1 to m3 at one point."""
    via1(x, y, lower="h")
    via2(x, y)


def diode(device, column, net):
    """Joins a drain column to the gate bus above it."""
    segment = device.segment(net)
    x = device.centres[column]
    device.strip(column, segment["yc"])
    hbar("m1", min(x, segment["x1"]), max(x, segment["x2"]), segment["yc"], 0.36)


def shared_columns(drains):
    """Columns of single fingers on one diffusion, each finger between vss and
    the drain of its device. A drain inside the row is shared by two fingers
    of one device."""
    for first in (drains[0], "vss"):
        columns = [first]
        for drain in drains:
            if columns[-1] == "vss":
                columns.append(drain)
            elif columns[-1] == drain:
                columns.append("vss")
            else:
                break
        else:
            return columns
    raise ValueError(f"no shared row for {drains}")


def row(items, top, x):
    """Places (kind, w, l, columns, gates) devices left to right with their
    tops on one line, so that their gate buses share one height."""
    devices = []
    for kind, w, l, columns, gates in items:
        device = mos(kind, x, top - w, w, l, columns, gates, bus="top")
        devices.append(device)
        x = device.right + GAP
    return devices


def draw():
    assert PAIR_FINGERS % 2 == 0 and NCASC_CAP_W % NCASC_CAP_FINGERS == 0
    bypass = [("ncasc", NCASC_BANK_W, NCASC_BANK_L), ("nbias", NBIAS_CAP_W, NBIAS_CAP_L)]
    for _, w, _ in bypass:
        assert w % (BYPASS_FINGER * BYPASS_ROW) == 0, "bypass rows are full"
    risers = {net: -1.0 - i * RISER_PITCH for i, net in enumerate(["rep", "pcasc", "nline", "ncasc", "nbias"])}

    # ------------------------------------------------------------------
    # NMOS row: nbias mirrors, ncasc diode and the ncasc bypass
    # ------------------------------------------------------------------
    # The matched pair xnb and xps share their source, with xnp and xrs on
    # either side and a dummy at each end of the row.
    low_tracks = tracks(["ncasc", "rep", "pcasc", "nline"], 0)
    top = max(low_tracks.values()) + 0.55 + max(UNIT_W, NCASC_CAP_W / NCASC_CAP_FINGERS)
    dummy = ("n", UNIT_W, MIRROR_L, ["vss", "vss"], ["dummy"])
    pair_columns = shared_columns(["nbias"] * REF_UNITS + ["pcasc"] * COPY_UNITS)
    left, line, pair, replica, right, nd, cap = row([
        dummy,
        ("n", LINE_W, MIRROR_L, ["nline", "vss"], ["nbias"]),
        ("n", UNIT_W, MIRROR_L, pair_columns, ["nbias"] * (REF_UNITS + COPY_UNITS)),
        ("n", REP_W, MIRROR_L, ["vss", "rep"], ["nbias"]),
        dummy,
        ("n", ND_W, ND_L, ["rep", "ncasc"], ["ncasc"]),
        ("n", NCASC_CAP_W / NCASC_CAP_FINGERS, NCASC_CAP_L, ["vss"] * (NCASC_CAP_FINGERS + 1),
         ["ncasc"] * NCASC_CAP_FINGERS),
    ], top, 0)
    for device in (left, right):
        device.tie_dummies("dummy")

    # nbias bus across the mirrors, the reference drain on it
    nbias_y = pair.segment("nbias")["yc"]
    hbar("m1", line.segment("nbias")["x1"], replica.segment("nbias")["x2"], nbias_y, 0.36)
    for i, net in enumerate(pair.columns):
        if net == "nbias":
            diode(pair, i, "nbias")
    diode(nd, 1, "ncasc")

    vss_columns = []
    track_xs = {net: [x] for net, x in risers.items() if net in low_tracks}
    for device in (left, line, pair, replica, right, nd, cap):
        for i, net in enumerate(device.columns):
            if net == "vss":
                vss_columns.append((device, i))
            elif net in low_tracks:
                device.strip(i, low_tracks[net] - 0.18)
                via1(device.centres[i], low_tracks[net])
                track_xs[net].append(device.centres[i])

    # ncasc bypass gate down to its track
    cap_gate = cap.segment("ncasc")
    gate_x = cap_gate["x1"] + 0.3
    stack(gate_x, cap_gate["yc"])
    via2(gate_x, low_tracks["ncasc"])
    vbar("m3", gate_x, low_tracks["ncasc"], cap_gate["yc"], 0.4)
    track_xs["ncasc"].append(gate_x)
    for net, y in low_tracks.items():
        track(y, track_xs[net])
        via2(risers[net], y)

    # nbias out to its riser
    via1(line.segment("nbias")["x1"] + 0.2, nbias_y, lower="h")
    hbar("m2", risers["nbias"], line.segment("nbias")["x1"] + 0.33, nbias_y, 0.3)
    via2(risers["nbias"], nbias_y)

    # ------------------------------------------------------------------
    # PMOS row in an n-tap ring on vdd: the nline pair, xrp, xpd, xcpc
    # ------------------------------------------------------------------
    # xpn and xns are interdigitated in units of two fingers.
    ring_y1 = max(device.segment(device.gates[0])["yc"] for device in (pair, cap)) + 0.18 + 1.2
    high_tracks = tracks(["nline", "ncasc", "pcasc", "rep"], ring_y1 + TAP + 0.55)
    high_top = max(high_tracks.values()) + 0.55 + max(PAIR_W / PAIR_FINGERS, PCASC_CAP_W)

    pair_columns, pair_gates = ["vdd"], []
    for _ in range(PAIR_DUMMIES):
        pair_columns, pair_gates = pair_columns + ["vdd"], pair_gates + ["dummy"]
    for unit in interleave(PAIR_FINGERS // 2, PAIR_FINGERS // 2):
        pair_columns += ["nline" if unit == "a" else "ncasc", "vdd"]
        pair_gates += ["nline", "nline"]
    for _ in range(PAIR_DUMMIES):
        pair_columns, pair_gates = pair_columns + ["vdd"], pair_gates + ["dummy"]
    ring_x1 = min(risers.values()) + 1.0
    mirror, rp, pd, pcap = row([
        ("p", PAIR_W / PAIR_FINGERS, PAIR_L, pair_columns, pair_gates),
        ("p", RP_W, RP_L, ["vdd", "rep"], ["rep"]),
        ("p", PD_W, PD_L, ["vdd", "pcasc"], ["pcasc"]),
        ("p", PCASC_CAP_W, PCASC_CAP_L, ["vdd", "vdd"], ["pcasc"]),
    ], high_top, ring_x1 + TAP + RING_GAP)
    mirror.tie_dummies("dummy")
    diode(mirror, pair_columns.index("nline"), "nline")
    diode(rp, 1, "rep")
    diode(pd, 1, "pcasc")
    hbar("m1", pd.segment("pcasc")["x1"], pcap.segment("pcasc")["x2"], pd.segment("pcasc")["yc"], 0.36)

    ring_x2 = max(pcap.right, cap.right) + RING_GAP + TAP
    ring_y2 = high_top + BUS_GAP + BUS_H + RING_GAP + TAP
    tap_ring("n", ring_x1, ring_y1, ring_x2, ring_y2)
    box("nwell", ring_x1 - WELL_MARGIN, ring_y1 - WELL_MARGIN, ring_x2 + WELL_MARGIN, ring_y2 + WELL_MARGIN)

    track_xs = {net: [] for net in high_tracks}
    for device in (mirror, rp, pd, pcap):
        device.to_tracks(high_tracks, track_xs, rail="vdd", rail_y=ring_y1 + TAP / 2)
    for net, y in high_tracks.items():
        track(y, track_xs[net] + [risers[net]])
        via2(risers[net], y)
        vbar("m3", risers[net], low_tracks[net], y, 0.4)

    # ------------------------------------------------------------------
    # ncasc and nbias bypass, rows of gate capacitors between p-tap strips
    # ------------------------------------------------------------------
    # Each row has a tap strip below and above it, so that no diffusion is
    # more than half a finger from a tap.
    y = ring_y2 + WELL_MARGIN + 1.0
    x = ring_x1 + TAP + RING_GAP
    strips = []
    cap_buses = {"ncasc": [high_tracks["ncasc"]], "nbias": [nbias_y]}
    for net, w, l in bypass:
        for _ in range(w // (BYPASS_FINGER * BYPASS_ROW)):
            strips.append(y)
            y += TAP + 0.4
            device = mos("n", x, y, BYPASS_FINGER, l, ["vss"] * (BYPASS_ROW + 1), [net] * BYPASS_ROW, bus="top")
            for i in range(len(device.columns)):
                device.strip(i, strips[-1] + TAP / 2)
            bus = device.segment(net)
            via1(bus["x1"] + 0.2, bus["yc"], lower="h")
            hbar("m2", risers[net], bus["x1"] + 0.33, bus["yc"], 0.3)
            via2(risers[net], bus["yc"])
            cap_buses[net].append(bus["yc"])
            y = bus["yc"] + 0.18 + 0.5
    for net, ys in cap_buses.items():
        vbar("m3", risers[net], min(ys), max(ys), 0.4)

    # ------------------------------------------------------------------
    # Substrate ring on vss
    # ------------------------------------------------------------------
    outer = db.Box()
    for name in KINDS + ["nwell", "poly", "li", "m1", "m2", "m3"]:
        outer += shapes[name].bbox()
    ox1, oy1 = outer.left / 1000 - MARGIN - TAP, outer.bottom / 1000 - MARGIN - TAP
    ox2, oy2 = outer.right / 1000 + MARGIN + TAP, max(outer.top / 1000 + MARGIN, y) + TAP
    tap_ring("p", ox1, oy1, ox2, oy2)
    label("m1", "vss", ox1 + TAP / 2, (oy1 + oy2) / 2)
    for y in strips:
        ring_strip("p", ox1, ox2, y)
    for device, i in vss_columns:
        device.strip(i, oy1 + TAP / 2)

    # ------------------------------------------------------------------
    # Ports: the bias lines on met4 at the left edge, vdd on met3 at the right
    # ------------------------------------------------------------------
    # Each line leaves its riser where the riser runs; met4 crosses the other
    # risers, which are on met3.
    spans = {net: [low_tracks[net], high_tracks[net]] for net in low_tracks}
    for net, ys in cap_buses.items():
        spans[net] = spans.get(net, []) + ys
    for net, y in PORT_YS.items():
        assert min(spans[net]) + 0.25 <= y <= max(spans[net]) - 0.25, f"the {net} port misses its riser"
        via3(risers[net], y)
        hbar("m4", ox1, risers[net], y, PORT_W)
        label("m4", net, ox1 + 0.1, y)
    vdd_x = ring_x2 - TAP / 2
    vdd_y = (ring_y1 + ring_y2) / 2
    via1(vdd_x, vdd_y, lower="v")
    via2(vdd_x, vdd_y)
    hbar("m3", vdd_x, ox2, vdd_y, PORT_W)
    label("m3", "vdd", ox2 - 0.1, vdd_y)


if __name__ == "__main__":
    build("bias", draw)
