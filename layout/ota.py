"""Folded cascode OTA"""

import pya

from draw import DBU, box, boxes, label, mos, rail, tie, units, via, wire


def transistor(cell, kind, x, y, w, l, fingers, mirror=False):
    """Place an sg13_lv PCell with its active between x and the right, optionally flipped.

    Returns what draw.mos returns, with the strips in the parent's um.
    """
    if not mirror:
        return mos(cell, kind, x, y, w, l, fingers)
    device = cell.layout().create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
    width = max(active.right for active in boxes(device, "Activ")) * DBU
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.M90, units(x + width), units(y))))
    strips = sorted({(strip.left + strip.right) / 2 * DBU for strip in boxes(device, "Metal1")})
    gates = sorted({(gate.left + gate.right) / 2 * DBU for gate in boxes(device, "GatPoly")})
    return {"source": sorted(x + width - centre for centre in strips[0::2]),
            "drain": sorted(x + width - centre for centre in strips[1::2]),
            "gate": sorted(x + width - centre for centre in gates),
            "bottom": y, "top": y + w / fingers}


def device(cell, taps, kind, x, y, w, l, fingers, source, drain, gate, mirror=False):
    """Place a MOS and run its strips and gate to tracks.

    source, drain and gate are (net, y). A strip ends on the Metal2 track at y through a via,
    or on a Metal1 rail at y when a third element False is given. The gate is contacted
    finger by finger when no strip leaves on its side, otherwise through a poly bar with a
    contact beyond each end. A gate y of None ties a dummy's gate to its source.
    """
    info = transistor(cell, kind, x, y, w, l, fingers, mirror)
    top = info["top"]
    right = max(info["source"] + info["drain"]) + 0.15
    sides = set()
    for terminal, strips in ((source, info["source"]), (drain, info["drain"])):
        net, track = terminal[:2]
        upward = track > top
        sides.add(upward)
        edge = top if upward else y
        for strip in strips:
            drop(cell, taps, net, strip, edge, track, on_track=len(terminal) == 2)

    net, track = gate
    half = max(l, 0.3) / 2
    if track is None:
        finger, strip = info["gate"][0], info["source"][0]
        box(cell, "GatPoly", finger - half, top, finger + half, top + 0.51)
        box(cell, "Cont", finger - 0.08, top + 0.28, finger + 0.08, top + 0.44)
        box(cell, "Metal1", min(strip - 0.08, finger - 0.15), top - 0.3,
            max(strip + 0.08, finger + 0.15), top + 0.5)
        return info

    upward = track > top
    edge, sign = (top, 1) if upward else (y, -1)
    if upward not in sides:
        # a contact on each finger under one Metal1 bar
        centre = edge + sign * 0.36
        for finger in info["gate"]:
            box(cell, "GatPoly", finger - half, min(edge, edge + sign * 0.51),
                finger + half, max(edge, edge + sign * 0.51))
            box(cell, "Cont", finger - 0.08, centre - 0.08, finger + 0.08, centre + 0.08)
        near, far = edge + sign * 0.22, edge + sign * 0.5
        box(cell, "Metal1", info["gate"][0] - 0.15, min(near, far), info["gate"][-1] + 0.15, max(near, far))
        points = info["gate"]
    else:
        # The strips cross a poly bar, so it is contacted beyond the active.
        centre = edge + sign * 0.325
        near, far = edge + sign * 0.15, edge + sign * 0.5
        box(cell, "GatPoly", x - 0.65, min(near, far), right + 0.65, max(near, far))
        points = [x - 0.45, right + 0.45]
        for point in points:
            box(cell, "Cont", point - 0.08, centre - 0.08, point + 0.08, centre + 0.08)
            box(cell, "Metal1", point - 0.15, centre - 0.15, point + 0.15, centre + 0.15)
    for point in points:
        drop(cell, taps, net, point, centre, track)
    return info


def drop(cell, taps, net, x, start, track, width=0.21, on_track=True):
    """Metal1 from start to the net's Metal2 track at y = track, joined through a via.

    With on_track False the Metal1 ends on a Metal1 rail at track instead. A start on the
    track draws no Metal1, because the pad there already covers the via.
    """
    if abs(track - start) > 0.01:
        box(cell, "Metal1", x - width / 2, min(start, track - 0.145), x + width / 2, max(start, track + 0.145))
    if on_track:
        via(cell, x, track)
        taps.setdefault((net, track), []).append(x)


def column(cell, taps, net, x, ys, width=0.21):
    """Metal1 riser at x joining the net's tracks at ys."""
    wire(cell, "Metal1", [(x, min(ys)), (x, max(ys))], width)
    for y in ys:
        via(cell, x, y)
        taps.setdefault((net, y), []).append(x)


def strap(cell, left, right, y):
    """Metal2 over a Metal1 rail, with a via every 0.82 um."""
    box(cell, "Metal2", left, y - 0.22, right, y + 0.22)
    count = int((right - left - 0.4) / 0.82) + 1
    for index in range(count):
        via(cell, (left + right) / 2 + (index - (count - 1) / 2) * 0.82, y)


def tracks(cell, taps, width=0.2):
    """Draw each net's Metal2 track from its first tap to its last, and 0.8 um long at least (M2.d)."""
    for (net, y), xs in taps.items():
        left, right = min(xs), max(xs)
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        wire(cell, "Metal2", [(left, y), (right, y)], width)


AXIS = 29.56
WIDTH = 2 * AXIS
X_COLUMN = 0.4
VSS_COLUMN = 1.0
VDD_COLUMN = 1.6

# active bottoms and tracks, from the bottom edge up
VSS_Y = 0.35
TAIL_LOW = 1.05
CONTROL_ROW = 1.5
CMC_LINE = 5.825
LOW_RAIL = 6.625
VBN_LINE = 7.425
TAIL_ROW = 7.75
TAIL_HIGH = 12.1
X_LOW = 12.6
SINK_LOW_ROW = 12.95
VBS_LOW = 21.275
SINK_RAIL = 22.075
VBS_HIGH = 22.875
SINK_HIGH_ROW = 23.2
LOWER = {"X": 31.55, "TAIL": 32.05, "XR": 32.55, "XA": 32.55, "VSS": 33.05, "VBN": 33.55,
         "VBNC": 34.05, "VBS": 34.55, "VBIC": 34.55, "GATE": 35.075}
NBIAS_ROW = 35.4
UPPER = {"VBPC": 43.75, "XR": 44.25, "VBIC": 44.25, "VBS": 44.75, "XA": 44.75,
         "VBN": 45.25, "VBNC": 45.25, "XC": 45.25}
PBIAS_ROW = 45.6
IB_BIAS = 52.925
VBPC_BIAS = 53.425
VDD_BIAS = 53.925
F_LOW = 54.425
FOLD_LOW_ROW = 54.775
IB_LOW = 62.1
MIRROR_RAIL = 62.9
IB_HIGH = 63.7
FOLD_HIGH_ROW = 64.025
F_HIGH = 71.375
CORE = {"F": 71.875, "JOG": 72.375, "VBNC": 72.875, "VBPC": 73.375, "VBIC": 73.875, "X": 73.875,
        "TAIL": 74.375, "D2": 74.875, "D1": 75.375}
CORE_ROW = 76.325
INP_LINE = 84.685
INN_LINE = 85.185
PIN_TURN = 85.685
VDD_Y = 86.25
VSS_TOP = 87.05
HEIGHT = 87.35

# spine risers, offsets from the axis
SPINE = {"IB": -1.5, "VBS": -1.5, "VBN": -1.0, "VBPC": -0.5, "TAIL": 0.0, "CMC": 0.5, "VBNC": 1.0,
         "VBIC": 1.5}
F_LINK = 2.2
PIN_COLUMN = 7.4

# left half, each device by its active's left edge from the axis; the right half is its image.
# They are XM3, XM9, XM11, XM7 in two rows, XM13 in two rows, XM5 and XM6.
SIDE = {"D1": "D2", "F1": "F2", "X1": "X2", "OUTN": "OUTP"}
SHIFT = {"D1": CORE["D2"] - CORE["D1"]}
HALF = [
    ("nmos", -11.6, CORE_ROW, 24, 0.35, 4, ("D1", CORE["D1"]), ("F1", CORE["F"]), ("VBIC", CORE["VBIC"])),
    ("pmos", -16.32, CORE_ROW, 30, 0.35, 4, ("F1", CORE["F"]), ("OUTN", INP_LINE), ("VBPC", CORE["VBPC"])),
    ("nmos", -23.64, CORE_ROW, 24, 1, 4, ("X1", CORE["X"]), ("OUTN", INP_LINE), ("VBNC", CORE["VBNC"])),
    ("pmos", -26.96, FOLD_HIGH_ROW, 119, 1, 17, ("VDD", MIRROR_RAIL, False), ("F1", F_HIGH), ("IB", IB_HIGH)),
    ("pmos", -26.96, FOLD_LOW_ROW, 119, 1, 17, ("VDD", MIRROR_RAIL, False), ("F1", F_LOW), ("IB", IB_LOW)),
    ("nmos", -24.7, SINK_HIGH_ROW, 40, 4, 5, ("VSS", SINK_RAIL, False), ("X1", LOWER["X"]), ("VBS", VBS_HIGH)),
    ("nmos", -20.32, SINK_LOW_ROW, 32, 4, 4, ("VSS", SINK_RAIL, False), ("X1", X_LOW), ("VBS", VBS_LOW)),
    ("nmos", -26.26, TAIL_ROW, 68, 1, 17, ("VSS", LOW_RAIL, False), ("TAIL", TAIL_HIGH), ("VBN", VBN_LINE)),
    ("nmos", -12.46, CONTROL_ROW, 28, 1, 7, ("VSS", LOW_RAIL, False), ("TAIL", TAIL_LOW), ("CMC", CMC_LINE)),
]

# input pair, dummy A B B A dummy, XM1 on the outer units and XM2 on the inner ones
PAIR = [(-6.75, 8, 1, ("TAIL", CORE["TAIL"]), ("TAIL", None)),
        (-5.07, 16, 2, ("D1", CORE["D1"]), ("INP", INP_LINE)),
        (-2.51, 16, 2, ("D2", CORE["D2"]), ("INN", INN_LINE))]

# bias devices by their active's left edge from the axis: XM15, XM18, XM16, XM21, XM27, XM26
# and XM25 in the PMOS row, XM20, XM19, XM17, XM22, XM23, XM28 and XM24 in the NMOS row
BIAS = [
    ("pmos", -12.4, PBIAS_ROW, 14, 1, 2, ("VDD", VDD_BIAS), ("IB", IB_BIAS), ("IB", IB_BIAS)),
    ("pmos", -7.46, PBIAS_ROW, 7, 1, 1, ("VDD", VDD_BIAS), ("VBS", UPPER["VBS"]), ("IB", IB_BIAS)),
    ("pmos", -4.18, PBIAS_ROW, 7, 1, 1, ("VDD", VDD_BIAS), ("VBN", UPPER["VBN"]), ("IB", IB_BIAS)),
    ("pmos", 2.5, PBIAS_ROW, 7, 1, 1, ("VDD", VDD_BIAS), ("VBNC", UPPER["VBNC"]), ("IB", IB_BIAS)),
    ("pmos", 5.78, PBIAS_ROW, 7, 1, 1, ("VDD", VDD_BIAS), ("VBIC", UPPER["VBIC"]), ("IB", IB_BIAS)),
    ("pmos", 9.06, PBIAS_ROW, 1.5, 2, 1, ("VDD", VDD_BIAS), ("XC", UPPER["XC"]), ("VBPC", VBPC_BIAS)),
    ("pmos", 13.34, PBIAS_ROW, 3.3, 0.35, 1, ("XC", UPPER["XC"]), ("VBPC", VBPC_BIAS), ("VBPC", VBPC_BIAS)),
    ("nmos", -14.14, NBIAS_ROW, 8, 4, 1, ("VSS", LOWER["VSS"]), ("XR", UPPER["XR"]), ("VBS", LOWER["VBS"])),
    ("nmos", -7.46, NBIAS_ROW, 2.7, 1, 1, ("XR", LOWER["XR"]), ("VBS", UPPER["VBS"]), ("VBNC", LOWER["VBNC"])),
    ("nmos", -4.18, NBIAS_ROW, 4, 1, 1, ("VSS", LOWER["VSS"]), ("VBN", UPPER["VBN"]), ("VBN", LOWER["GATE"])),
    ("nmos", 2.5, NBIAS_ROW, 2.7, 1, 1, ("XA", LOWER["XA"]), ("VBNC", UPPER["VBNC"]), ("VBNC", LOWER["GATE"])),
    ("nmos", 6.18, NBIAS_ROW, 1, 4, 1, ("VSS", LOWER["VSS"]), ("XA", UPPER["XA"]), ("VBNC", LOWER["GATE"])),
    ("nmos", 12.46, NBIAS_ROW, 0.4, 3, 1, ("TAIL", LOWER["TAIL"]), ("VBIC", UPPER["VBIC"]),
     ("VBIC", LOWER["VBIC"])),
    ("nmos", 17.74, NBIAS_ROW, 4, 1, 1, ("VSS", LOWER["VSS"]), ("VBPC", UPPER["VBPC"]), ("VBN", LOWER["VBN"])),
]
LOCAL = {"XR": -8.46, "XA": 5.18}
TIE = -15.96

# pins on the top edge, by offset from the axis
TOP_PINS = {"INP": (-4.04, INP_LINE), "INN": (4.04, INN_LINE), "OUTN": (-17.07, INP_LINE),
            "OUTP": (17.07, INP_LINE), "VBN": (-PIN_COLUMN, PIN_TURN), "CMC": (PIN_COLUMN, PIN_TURN)}


def mirror(x):
    return 2 * AXIS - x


def draw(layout):
    cell = layout.create_cell("ota")
    taps = {}

    # place the halves and the pair
    for kind, offset, y, w, l, fingers, source, drain, gate in HALF:
        width = 0.3 + fingers * (l + 0.38)
        device(cell, taps, kind, AXIS + offset, y, w, l, fingers, source, drain, gate)
        source, drain = [(SIDE.get(net, net), track + SHIFT.get(net, 0), *rest)
                         for net, track, *rest in (source, drain)]
        device(cell, taps, kind, mirror(AXIS + offset + width), y, w, l, fingers, source, drain, gate, mirror=True)
    for offset, w, fingers, drain, gate in PAIR:
        width = 0.3 + fingers * 0.88
        device(cell, taps, "nmos", AXIS + offset, CORE_ROW, w, 0.5, fingers, ("TAIL", CORE["TAIL"]), drain, gate)
        device(cell, taps, "nmos", mirror(AXIS + offset + width), CORE_ROW, w, 0.5, fingers,
               ("TAIL", CORE["TAIL"]), drain, gate, mirror=True)

    # place the bias devices
    for kind, offset, y, w, l, fingers, source, drain, gate in BIAS:
        device(cell, taps, kind, AXIS + offset, y, w, l, fingers, source, drain, gate)
    for net, offset in LOCAL.items():
        column(cell, taps, net, AXIS + offset, [LOWER[net], UPPER[net]])

    # A substrate tie beside XM20, as tall as the row's tallest active (XM20's), keeps every
    # part of the NMOS bias row within 20 um of a tie (LU.b): the row's top lies 21.2 um above
    # the sink rail.
    tallest = max(w / fingers for kind, _, _, w, _, fingers, *_ in BIAS if kind == "nmos")
    tie(cell, AXIS + TIE, NBIAS_ROW, NBIAS_ROW + tallest)
    drop(cell, taps, "VSS", AXIS + TIE, NBIAS_ROW, LOWER["VSS"], width=0.3)

    # run the spine
    spine = {
        "IB": [IB_HIGH, IB_LOW, IB_BIAS],
        "VBS": [UPPER["VBS"], LOWER["VBS"], VBS_HIGH, VBS_LOW],
        "VBN": [CORE["JOG"], UPPER["VBN"], LOWER["GATE"], LOWER["VBN"], VBN_LINE],
        "VBPC": [CORE["VBPC"], VBPC_BIAS, UPPER["VBPC"]],
        "TAIL": [CORE["TAIL"], LOWER["TAIL"], TAIL_HIGH, TAIL_LOW],
        "CMC": [CORE["JOG"], CMC_LINE],
        "VBNC": [CORE["VBNC"], UPPER["VBNC"], LOWER["GATE"], LOWER["VBNC"]],
        "VBIC": [CORE["VBIC"], UPPER["VBIC"], LOWER["VBIC"]],
    }
    for net, ys in spine.items():
        column(cell, taps, net, AXIS + SPINE[net], ys)
    for side, net in ((-1, "F1"), (1, "F2")):
        column(cell, taps, net, AXIS + side * F_LINK, [F_LOW, F_HIGH, CORE["F"]])
        column(cell, taps, "VBN" if side < 0 else "CMC", AXIS + side * PIN_COLUMN, [CORE["JOG"], PIN_TURN])

    # take the supplies and X up and down the outer edges
    for x in (X_COLUMN, mirror(X_COLUMN)):
        net = "X1" if x < AXIS else "X2"
        column(cell, taps, net, x, [CORE["X"], LOWER["X"], X_LOW])
    for side in (1, -1):
        vss, vdd = (VSS_COLUMN, VDD_COLUMN) if side > 0 else (mirror(VSS_COLUMN), mirror(VDD_COLUMN))
        wire(cell, "Metal1", [(vss, VSS_Y), (vss, VSS_TOP)], 0.3)
        wire(cell, "Metal1", [(vdd, VDD_BIAS), (vdd, VDD_Y)], 0.3)
        for net, x, y in (("VDD", vdd, VDD_BIAS), ("VSS", vss, LOWER["VSS"])):
            via(cell, x, y)
            taps.setdefault((net, y), []).append(x)
    for net, y in (("IB", IB_HIGH), ("IB", IB_LOW)):
        taps[(net, y)] += [0.145, WIDTH - 0.145]

    # draw the rails and the wells
    rail(cell, "ptap", 0.3, WIDTH - 0.3, VSS_Y)
    rail(cell, "ptap", 0.3, WIDTH - 0.3, VSS_TOP)
    rail(cell, "ntap", VDD_COLUMN - 0.15, mirror(VDD_COLUMN - 0.15), VDD_Y)
    for left, right in ((AXIS - 26.96, AXIS - 3.2), (AXIS + 3.2, AXIS + 26.96)):
        rail(cell, "ntap", left, right, MIRROR_RAIL)
    for left, right, y in ((AXIS - 24.7, AXIS - 2.5, SINK_RAIL), (AXIS - 26.26, AXIS - 2.5, LOW_RAIL)):
        rail(cell, "ptap", left, right, y)
        rail(cell, "ptap", mirror(right), mirror(left), y)
    for x, y in ((VDD_COLUMN, MIRROR_RAIL), (VSS_COLUMN, SINK_RAIL), (VSS_COLUMN, LOW_RAIL)):
        box(cell, "Metal1", x - 0.15, y - 0.22, AXIS - 20, y + 0.22)
        box(cell, "Metal1", mirror(AXIS - 20), y - 0.22, mirror(x - 0.15), y + 0.22)
    box(cell, "NWell", AXIS - 27.27, PBIAS_ROW - 0.31, AXIS + 27.27, FOLD_HIGH_ROW + 7.31)
    for left in (AXIS - 16.63, mirror(AXIS - 12.79)):
        box(cell, "NWell", left, CORE_ROW - 0.31, left + 3.84, VDD_Y)

    # bring the pins to the top edge
    pins = {}
    for net, (offset, y) in TOP_PINS.items():
        x = AXIS + offset
        taps.setdefault((net, y), []).append(x)
        wire(cell, "Metal2", [(x, y), (x, HEIGHT)], 0.2, 0.0)
        pins[net] = ("Metal2", pya.Box(units(x - 0.1), units(HEIGHT - 0.5), units(x + 0.1), units(HEIGHT)))
    tracks(cell, taps)

    # strap the rails where no pin crosses them, and label
    strap(cell, 0.3, WIDTH - 0.3, VSS_Y)
    for left, right in ((0.3, AXIS - 18.0), (mirror(AXIS - 18.0), WIDTH - 0.3)):
        strap(cell, left, right, VSS_TOP)
    for left, right in ((VDD_COLUMN - 0.15, AXIS - 18.0), (mirror(AXIS - 18.0), mirror(VDD_COLUMN - 0.15))):
        strap(cell, left, right, VDD_Y)
    box(cell, "Metal2", 0.0, VDD_Y - 0.22, VDD_COLUMN, VDD_Y + 0.22)
    pins["VDD"] = ("Metal2", pya.Box(0, units(VDD_Y - 0.22), units(0.6), units(VDD_Y + 0.22)))
    pins["VSS"] = ("Metal2", pya.Box(units(0.3), units(VSS_Y - 0.22), units(2.3), units(VSS_Y + 0.22)))
    pins["IB"] = ("Metal2", pya.Box(0, units(IB_HIGH - 0.1), units(0.6), units(IB_HIGH + 0.1)))
    for net, (metal, area) in pins.items():
        centre = area.center()
        label(cell, metal, net, centre.x * DBU, centre.y * DBU)
    return cell, pins
