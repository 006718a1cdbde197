"""StrongARM comparator"""

import pya

from draw import DBU, box, label, mos, rail, tie, units, via, wire

AXIS = 18.6
WIDTH = 2 * AXIS

# input pair and NMOS latch: one column per instance, A the P-side device of a pair, B the N-side one
PITCH = 3.54
GAP = 0.6
PATTERN = "ABBAABBA"
DUMMY = AXIS - 4 * PITCH - GAP / 2 - 1.18

# vertical lines at both outer edges, from the array outwards
TIE = DUMMY - 0.65
DRAIN = TIE - 0.55
CLOCK = DRAIN - 0.5
SUPPLY = CLOCK - 0.45
GROUND = SUPPLY - 0.45

# rows, in um from the bottom edge
VSS_Y = 0.5
TAIL_Y = 1.1
LOWER_Y = 4.2
UPPER_Y = 10.8
CENTRE = (LOWER_Y + 5.0 + UPPER_Y) / 2
LATCH_Y = 16.4
PMOS_Y = LATCH_Y + 3.95
VDD_Y = PMOS_Y + 2.55
LOGIC_PMOS_TOP = VDD_Y + 2.55
LOGIC_NMOS_BOTTOM = LOGIC_PMOS_TOP + 5.35
LOGIC_VSS = LOGIC_NMOS_BOTTOM + 2.55
CLOCK_Y = LOGIC_VSS + 0.6
HEIGHT = CLOCK_Y + 0.35

# Metal2 tracks
PAIR_TRACKS = {"TAIL": (1.0, 4.0), "A": 2.0, "B": 3.0}
LATCH_TRACKS = {"OUTN": LATCH_Y + 0.25, "DP": LATCH_Y + 0.75, "DN": LATCH_Y + 1.25, "OUTP": LATCH_Y + 1.75}
SHIELDS = (LATCH_Y - 0.3, LATCH_Y + 2.3)
LOWER_BUS = LATCH_Y + 2.75
UPPER_BUS = LOWER_BUS + 0.42
PRECHARGE_TRACK = PMOS_Y + 0.35
PRECHARGE_CLOCK = PMOS_Y - 0.34
RISER = AXIS - 3 * PITCH
TAIL_CLOCK = TAIL_Y + 2.34

# logic columns from the outer edge inwards: gate, PMOS (width, outer, inner), NMOS (width, outer, inner)
COLUMNS_P = [("OUTN", (0.5, "VDD", "ONB"), (1.0, "VSS", "ONB")),
             ("ONB", (1.0, "VDD", "RN"), (0.5, "VSS", "RN")),
             ("RN", (1.0, "VDD", "SI"), (1.0, "N1", "SI")),
             ("SBI", (1.0, "VDD", "SI"), (1.0, "N1", "VSS")),
             ("SI", (2.0, "VDD", "SB"), (1.0, "VSS", "SB")),
             ("OPB", (1.0, "VDD", "X2"), (1.5, "N5", "X2")),
             ("RN", (1.0, "VDD", "X2"), (1.5, "N5", "N6")),
             ("SB", (1.0, "VDD", "X2"), (1.5, "N6", "VSS")),
             ("X2", (2.0, "VDD", "DONE"), (2.0, "VSS", "N7"))]
COLUMNS_N = [("OUTP", (0.5, "VDD", "OPB"), (1.0, "VSS", "OPB")),
             ("OPB", (1.0, "VDD", "RP"), (0.5, "VSS", "RP")),
             ("RP", (1.0, "VDD", "SBI"), (1.0, "N2", "SBI")),
             ("SI", (1.0, "VDD", "SBI"), (1.0, "N2", "VSS")),
             ("SBI", (2.0, "VDD", "S"), (1.0, "VSS", "S")),
             ("ONB", (1.0, "VDD", "X1"), (1.5, "N3", "X1")),
             ("RP", (1.0, "VDD", "X1"), (1.5, "N3", "N4")),
             ("S", (1.0, "VDD", "X1"), (1.5, "N4", "VSS")),
             ("X1", (2.0, "VDD", "DONE"), (2.0, "DONE", "N7"))]
LOGIC_X = AXIS - 13.2
LOGIC_PITCH = 1.5

# Tracks between the logic rows, counted up from the PMOS row. A strip that carries one net
# on its PMOS and another on its NMOS needs the PMOS net's track below the NMOS net's.
LOGIC_TRACKS = {"OUTN": 0, "OUTP": 0, "SI": 1, "SBI": 2, "ONB": 3, "OPB": 4,
                "RN": 5, "RP": 5, "DONE": 5, "SB": 6, "S": 6, "X2": 7, "X1": 7,
                "N1": 8, "N2": 8, "N3": 8, "N4": 8, "N5": 8, "N6": 8, "N7": 8}
LOGIC_TRACK_Y = LOGIC_PMOS_TOP + 0.75
EXITS = ("S", "SB", "DONE")


def mirror(x):
    return 2 * AXIS - x


def bus(net, x):
    """OUTN runs on the upper bus left of the axis and on the lower one right of it, OUTP the other way."""
    return UPPER_BUS if (net == "OUTN") == (x < AXIS) else LOWER_BUS


def track(net):
    return LOGIC_TRACK_Y + 0.5 * LOGIC_TRACKS[net]


def column(index):
    """Left edge of the active of instance index in the pair and latch rows."""
    return AXIS + (index - 4) * PITCH + GAP / 2


def strip(cell, x, bottom, top):
    box(cell, "Metal1", x - 0.105, bottom, x + 0.105, top)


def gate_bar(cell, fingers, length, edge, contacts, up=True):
    """Join gate fingers by a poly bar beyond the active edge and contact it at each x in contacts.

    The bar keeps 0.1 um off the active and the Metal1 pads 0.19 um, so the pads clear the
    diffusion strips that end at the edge. Returns the pads' y.
    """
    sign = 1 if up else -1
    left = min(min(fingers) - length / 2, min(contacts) - 0.15)
    right = max(max(fingers) + length / 2, max(contacts) + 0.15)
    near, far = edge + sign * 0.1, edge + sign * 0.52
    box(cell, "GatPoly", left, min(near, far), right, max(near, far))
    centre = edge + sign * 0.34
    for x in contacts:
        x = units(x) * DBU
        box(cell, "Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        box(cell, "Metal1", x - 0.15, centre - 0.15, x + 0.15, centre + 0.15)
    return centre


def strap(cell, y, spans):
    """Metal2 over a Metal1 rail at y, in pieces between the lines that cross the rail."""
    for left, right in spans:
        box(cell, "Metal2", left, y - 0.22, right, y + 0.22)
        count = int((right - left - 0.4) / 0.82) + 1
        for index in range(count):
            via(cell, (left + right) / 2 + (index - (count - 1) / 2) * 0.82, y)


def dummy_tie(cell, device, length, edge, up, strips, reach):
    """Tie a one-finger dummy's gate to the given strips by a Metal1 bar that runs out to x = reach."""
    sign = 1 if up else -1
    pad = gate_bar(cell, device["gate"], length, edge, device["gate"], up)
    for x in strips:
        strip(cell, x, min(edge, pad + sign * 0.15), max(edge, pad + sign * 0.15))
    xs = strips + device["gate"] + [reach]
    box(cell, "Metal1", min(xs) - 0.105, pad - 0.15, max(xs) + 0.105, pad + 0.15)


def pair_row(layout):
    """Upper row of the input pair with its half of the gate channel below it.

    The lower row is this cell turned half a turn about the array centre, which swaps A and B
    and the INP and INN buses, so that both sides see the same wiring.
    """
    cell = layout.create_cell("comparator_pair")
    buses = {"A": CENTRE + 0.21 - UPPER_Y, "B": CENTRE - 0.21 - UPPER_Y}
    middle = CENTRE - UPPER_Y
    stubs = []

    # place the instances and contact their strips
    for index, kind in enumerate(PATTERN):
        x = column(index)
        device = mos(cell, "nmos", x, 0.0, 15, 0.5, 3)
        for strap_x in device["source"]:
            strip(cell, strap_x, 0.0, 5.0)
            for y in PAIR_TRACKS["TAIL"]:
                via(cell, strap_x, y)
        for strap_x in device["drain"]:
            strip(cell, strap_x, 0.0, 5.0)
            via(cell, strap_x, PAIR_TRACKS[kind])

        # take the gate down to its side's bus
        contact = x + 0.59
        pad = gate_bar(cell, device["gate"], 0.5, 0.0, [contact], up=False)
        wire(cell, "Metal1", [(contact, pad), (contact, buses[kind])], 0.21)
        via(cell, contact, buses[kind])
        stubs.append(contact)
        stubs.append(mirror(x + 2.35))

    # tie the dummies at both row ends to the substrate straps
    for x, reach in ((DUMMY, TIE), (mirror(DUMMY + 1.18), mirror(TIE))):
        device = mos(cell, "nmos", x, 0.0, 5, 0.5, 1)
        for strap_x in device["source"] + device["drain"]:
            strip(cell, strap_x, 0.0, 5.0)
        dummy_tie(cell, device, 0.5, 0.0, False, device["source"] + device["drain"], reach)

    # strap TAIL in the gaps, except for INP and INN in the two next to the centre
    gaps = [column(index) - GAP / 2 for index in range(8)] + [column(7) + 2.94 + GAP / 2]
    for index, x in enumerate(gaps):
        strip(cell, x, middle, 5.0)
        if index == 3:
            via(cell, x, buses["A"])
        elif index != 5:
            for y in PAIR_TRACKS["TAIL"]:
                via(cell, x, y)

    # draw the buses and tracks
    for y in buses.values():
        wire(cell, "Metal2", [(min(stubs), y), (max(stubs), y)], 0.2)
    for y in PAIR_TRACKS["TAIL"]:
        wire(cell, "Metal2", [(gaps[0], y), (gaps[-1], y)], 0.2)
    for kind in "AB":
        wire(cell, "Metal2", [(DRAIN, PAIR_TRACKS[kind]), (mirror(DRAIN), PAIR_TRACKS[kind])], 0.2)
    return cell


def input_pair(cell):
    """Both rows of the input pair, and INP and INN taken down to the bottom edge."""
    row = pair_row(cell.layout())
    cell.insert(pya.CellInstArray(row.cell_index(), pya.Trans(0, units(UPPER_Y))))
    turn = pya.Trans(pya.Trans.R180, units(WIDTH), units(2 * CENTRE - UPPER_Y))
    cell.insert(pya.CellInstArray(row.cell_index(), turn))

    # take INP and INN down to the bottom edge on Metal2
    inputs = {}
    for net, x in (("INP", column(3) - GAP / 2), ("INN", mirror(column(3) - GAP / 2))):
        strip(cell, x, LOWER_Y - 0.445, LOWER_Y)
        via(cell, x, LOWER_Y - 0.3)
        box(cell, "Metal2", x - 0.1, 0.0, x + 0.1, LOWER_Y - 0.155)
        inputs[net] = x
    return inputs


def tail(cell):
    """XM0 as two halves of four fingers under the outer ends of the lower row.

    The halves take CLK from the outer edges, so that the clock never crosses INP or INN.
    """
    left = AXIS - 11.0
    for side in (0, 1):
        def at(x):
            return mirror(x) if side else x

        x = at(left + 2.34) if side else left
        device = mos(cell, "nmos", x, TAIL_Y, 8, 0.13, 4)
        for strap_x in device["source"]:
            strip(cell, strap_x, VSS_Y, device["top"])
        for strap_x in device["drain"]:
            strip(cell, strap_x, TAIL_Y, device["top"])
            via(cell, strap_x, TAIL_Y + 1.0)

        # connect the gates to the clock line at the outer edge
        outer = min(device["gate"]) if not side else max(device["gate"])
        pad = gate_bar(cell, device["gate"], 0.13, device["top"], [outer])
        via(cell, outer, pad)
        wire(cell, "Metal2", [(outer, pad), (at(CLOCK), pad)], 0.2)

        # take the drains up to the lowest TAIL track of the lower row
        riser = at(left + 2.8)
        drain = min(device["drain"]) if not side else max(device["drain"])
        wire(cell, "Metal2", [(drain, TAIL_Y + 1.0), (riser, TAIL_Y + 1.0),
                              (riser, 2 * CENTRE - UPPER_Y - PAIR_TRACKS["TAIL"][1])], 0.2)


def latch(cell):
    """NMOS latch row, the gate channel and the PMOS row with the latch PMOS and precharge.

    The PMOS drains drop straight to the buses, so that the PMOS row carries no output track
    next to the VDD rail.
    """
    # place the NMOS latch, A is XM3 and B is XM4
    for index, kind in enumerate(PATTERN):
        x = column(index)
        device = mos(cell, "nmos", x, LATCH_Y, 6, 0.5, 3)
        source, drain, gate = ("DP", "OUTN", "OUTP") if kind == "A" else ("DN", "OUTP", "OUTN")
        for net, straps in ((source, device["source"]), (drain, device["drain"])):
            for strap_x in straps:
                strip(cell, strap_x, LATCH_Y, device["top"])
                via(cell, strap_x, LATCH_TRACKS[net])
        # The end instances are contacted on the centre finger, clear of XM7's and XM8's drains.
        finger = 1 if index in (0, 7) else (0 if index < 4 else 2)
        contact = device["gate"][finger]
        pad = gate_bar(cell, device["gate"], 0.5, device["top"], [contact])
        wire(cell, "Metal1", [(contact, pad), (contact, bus(gate, contact))], 0.21)
        via(cell, contact, bus(gate, contact))
    for x, reach in ((DUMMY, TIE), (mirror(DUMMY + 1.18), mirror(TIE))):
        device = mos(cell, "nmos", x, LATCH_Y, 2, 0.5, 1)
        for strap_x in device["source"] + device["drain"]:
            strip(cell, strap_x, LATCH_Y, device["top"])
        dummy_tie(cell, device, 0.5, device["top"], True, device["source"] + device["drain"], reach)

    # Place the PMOS latch ABBA, A being XM5 and B XM6. Each gate contact sits 0.05 um off its
    # finger, away from the drain, so that the drain strip clears the pad on its way to the buses.
    for index, kind in enumerate("ABBA"):
        x = AXIS + (index - 2) * 2.4 + 0.27
        device = mos(cell, "pmos", x, PMOS_Y, 4, 0.4, 2)
        drain, gate = ("OUTN", "OUTP") if kind == "A" else ("OUTP", "OUTN")
        for strap_x in device["source"]:
            strip(cell, strap_x, PMOS_Y, VDD_Y)
        for strap_x in device["drain"]:
            strip(cell, strap_x, bus(drain, strap_x) - 0.145, device["top"])
            via(cell, strap_x, bus(drain, strap_x))
        contact = x + 0.49 if index < 2 else x + 1.37
        pad = gate_bar(cell, device["gate"], 0.4, PMOS_Y, [contact], up=False)
        wire(cell, "Metal1", [(contact, pad), (contact, bus(gate, contact))], 0.21)
        via(cell, contact, bus(gate, contact))

    # Draw one pSD over the latch and its dummies, whose own implants stand too close (pSD.b).
    box(cell, "pSD", AXIS - 6.33, PMOS_Y - 0.3, mirror(AXIS - 6.33), PMOS_Y + 2.3)
    for x in (AXIS - 6.15, mirror(AXIS - 6.15 + 1.08)):
        device = mos(cell, "pmos", x, PMOS_Y, 2, 0.4, 1)
        for strap_x in device["source"] + device["drain"]:
            strip(cell, strap_x, PMOS_Y, VDD_Y)
        inner = min(device["source"] + device["drain"], key=lambda strap_x: abs(strap_x - AXIS))
        dummy_tie(cell, device, 0.4, PMOS_Y, False, [inner], inner)

    # place the precharge devices, XM9 and XM7 on the P side and XM10 and XM8 as their images,
    # with the gates contacted outboard
    ends = []
    for side, (drain, output) in enumerate((("DP", "OUTN"), ("DN", "OUTP"))):
        def at(x):
            return mirror(x) if side else x

        gates = []
        for offset, width, net in ((0.0, 1, drain), (1.5, 2, output)):
            left = DUMMY + offset
            device = mos(cell, "pmos", at(left + 0.81) if side else left, PMOS_Y, width, 0.13, 1)
            outer, inner = at(left + 0.15), at(left + 0.66)
            if net == drain:
                strip(cell, inner, PMOS_Y, VDD_Y)
                strip(cell, outer, PMOS_Y, device["top"])
                via(cell, outer, PRECHARGE_TRACK)
                wire(cell, "Metal2", [(at(DRAIN), PRECHARGE_TRACK), (outer, PRECHARGE_TRACK)], 0.2)
            else:
                strip(cell, outer, PMOS_Y, VDD_Y)
                strip(cell, inner, bus(net, inner) - 0.145, device["top"])
                via(cell, inner, bus(net, inner))
                ends.append(inner)
            contact = at(left - 0.35)
            pad = gate_bar(cell, device["gate"], 0.13, PMOS_Y, [contact], up=False)
            via(cell, contact, pad)
            gates.append(contact)
        wire(cell, "Metal2", [(at(CLOCK), PRECHARGE_CLOCK), (gates[-1], PRECHARGE_CLOCK)], 0.2)

    # Run grounded tracks below OUTN and above OUTP, so that both outputs have the same
    # neighbour on their far side.
    for y in SHIELDS:
        wire(cell, "Metal2", [(TIE, y), (mirror(TIE), y)], 0.2)
        via(cell, TIE, y)
        via(cell, mirror(TIE), y)

    # run the latch tracks, DP and DN out to the drain lines at the edges
    for net, y in LATCH_TRACKS.items():
        if net in ("DP", "DN"):
            wire(cell, "Metal2", [(DRAIN, y), (mirror(DRAIN), y)], 0.2)
        else:
            wire(cell, "Metal2", [(column(0), y), (column(7) + 2.94, y)], 0.2)

    # Swap the buses at the axis, OUTN jogging on Metal2 and OUTP crossing under it on Metal1,
    # so that each output runs half its length on either bus.
    left, right = min(ends), max(ends)
    wire(cell, "Metal2", [(left, UPPER_BUS), (AXIS, UPPER_BUS), (AXIS, LOWER_BUS), (right, LOWER_BUS)], 0.2)
    wire(cell, "Metal2", [(left, LOWER_BUS), (AXIS - 0.5, LOWER_BUS)], 0.2)
    wire(cell, "Metal1", [(AXIS - 0.5, LOWER_BUS), (AXIS - 0.5, UPPER_BUS), (AXIS + 0.5, UPPER_BUS)], 0.21)
    wire(cell, "Metal2", [(AXIS + 0.5, UPPER_BUS), (right, UPPER_BUS)], 0.2)
    via(cell, AXIS - 0.5, LOWER_BUS)
    via(cell, AXIS + 0.5, UPPER_BUS)


def edges(cell):
    """Drain lines at both outer edges and the output risers, mirrored and of equal length."""
    for side, (drain, output) in enumerate((("DP", "OUTN"), ("DN", "OUTP"))):
        def at(x):
            return mirror(x) if side else x

        # connect DP to the upper row's track A and the lower row's turned track B, DN the other way round
        lower = 2 * CENTRE - UPPER_Y - PAIR_TRACKS["B"]
        strip(cell, at(DRAIN), lower - 0.145, PRECHARGE_TRACK + 0.145)
        kind = "B" if side else "A"
        other = "A" if side else "B"
        for y in (UPPER_Y + PAIR_TRACKS[kind], 2 * CENTRE - UPPER_Y - PAIR_TRACKS[other],
                  LATCH_TRACKS[drain], PRECHARGE_TRACK):
            via(cell, at(DRAIN), y)

        # raise OUTN and OUTP in the latch row's outer gaps, then take them to the logic on Metal2
        x = at(RISER)
        lowest = min(LATCH_TRACKS["OUTN"], LATCH_TRACKS["OUTP"])
        strip(cell, x, lowest - 0.145, PRECHARGE_TRACK + 0.145)
        for y in (LATCH_TRACKS[output], bus(output, x), PRECHARGE_TRACK):
            via(cell, x, y)
        gate_x = at(LOGIC_X - 0.35)
        wire(cell, "Metal2", [(x, PRECHARGE_TRACK), (x, LOGIC_TRACK_Y), (gate_x, LOGIC_TRACK_Y)], 0.2)


def logic(cell):
    """Output inverters, SR latch, S and SB drivers and the DONE gate between the logic rows."""
    taps = {}
    exits = {}
    for side, columns in enumerate((COLUMNS_P, COLUMNS_N)):
        def at(x):
            return mirror(x) if side else x

        for index, (gate, pmos, nmos) in enumerate(columns):
            left = LOGIC_X + index * LOGIC_PITCH
            x = at(left + 0.81) if side else left
            lines = {"gate": at(left - 0.35), "outer": at(left + 0.15), "inner": at(left + 0.66)}
            p_width, p_outer, p_inner = pmos
            n_width, n_outer, n_inner = nmos
            p_device = mos(cell, "pmos", x, LOGIC_PMOS_TOP - p_width, p_width, 0.13, 1)
            n_device = mos(cell, "nmos", x, LOGIC_NMOS_BOTTOM, n_width, 0.13, 1)

            # run the gate from the PMOS pad through the channel to the NMOS pad
            p_pad = gate_bar(cell, p_device["gate"], 0.13, LOGIC_PMOS_TOP, [lines["gate"]])
            n_pad = gate_bar(cell, n_device["gate"], 0.13, LOGIC_NMOS_BOTTOM, [lines["gate"]], up=False)
            strip(cell, lines["gate"], p_pad, n_pad)
            via(cell, lines["gate"], track(gate))
            taps.setdefault(gate, []).append(lines["gate"])

            # take the strips to the rails or into the channel
            p_bottom = LOGIC_PMOS_TOP - p_width
            n_top = LOGIC_NMOS_BOTTOM + n_width
            for place, p_net, n_net in (("outer", p_outer, n_outer), ("inner", p_inner, n_inner)):
                x_line = lines[place]
                if p_net == n_net:
                    strip(cell, x_line, p_bottom, n_top)
                else:
                    if p_net == "VDD":
                        strip(cell, x_line, VDD_Y, LOGIC_PMOS_TOP)
                    else:
                        strip(cell, x_line, p_bottom, track(p_net) + 0.145)
                    if n_net == "VSS":
                        strip(cell, x_line, LOGIC_NMOS_BOTTOM, LOGIC_VSS)
                    else:
                        strip(cell, x_line, track(n_net) - 0.145, n_top)
                for net in [net for net in dict.fromkeys((p_net, n_net)) if net not in ("VDD", "VSS")]:
                    via(cell, x_line, track(net))
                    taps.setdefault(net, []).append(x_line)
                if n_net in EXITS and n_net not in exits:
                    via(cell, x_line, LOGIC_NMOS_BOTTOM + 0.5)
                    box(cell, "Metal2", x_line - 0.1, LOGIC_NMOS_BOTTOM + 0.355, x_line + 0.1, HEIGHT)
                    exits[n_net] = x_line

    for net, xs in taps.items():
        if net not in ("OUTN", "OUTP"):
            wire(cell, "Metal2", [(min(xs), track(net)), (max(xs), track(net))], 0.2)
    return exits


def draw(layout):
    cell = layout.create_cell("comparator")
    inputs = input_pair(cell)
    tail(cell)
    latch(cell)
    edges(cell)
    exits = logic(cell)

    # draw the rails, substrate straps and n-well
    rail(cell, "ptap", 0.24, WIDTH - 0.24, VSS_Y)
    rail(cell, "ntap", 0.24, WIDTH - 0.24, VDD_Y)
    rail(cell, "ptap", 0.24, WIDTH - 0.24, LOGIC_VSS)
    box(cell, "NWell", 0.0, PMOS_Y - 0.31, WIDTH, LOGIC_PMOS_TOP + 0.31)
    for x in (TIE, mirror(TIE)):
        tie(cell, x, VSS_Y + 0.15, LATCH_Y + 2.49)

    # run VSS up both edges and VDD up to its pin on Metal2, the left VSS line down to the VSS
    # pin, and strap the rails between the lines that cross them
    for x in (GROUND, mirror(GROUND)):
        box(cell, "Metal2", x - 0.1, 0.0 if x == GROUND else VSS_Y, x + 0.1, LOGIC_VSS + 0.2)
        via(cell, x, LOGIC_VSS)
    box(cell, "Metal2", SUPPLY - 0.1, VDD_Y - 0.2, SUPPLY + 0.1, HEIGHT)
    via(cell, SUPPLY, VDD_Y)
    crossings = sorted(inputs.values())
    strap(cell, VSS_Y, [(GROUND - 0.1, crossings[0] - 0.5), (crossings[0] + 0.5, crossings[1] - 0.5),
                        (crossings[1] + 0.5, mirror(GROUND) + 0.1)])
    crossings = [CLOCK, RISER, mirror(RISER), mirror(CLOCK)]
    strap(cell, VDD_Y, [(low + 0.5, high - 0.5) for low, high in zip(crossings, crossings[1:])])
    crossings = [CLOCK] + sorted(exits.values()) + [mirror(CLOCK)]
    strap(cell, LOGIC_VSS, [(low + 0.5, high - 0.5) for low, high in zip(crossings, crossings[1:])])

    # run the clock down both outer edges, joined on Metal1 along the top
    for x in (CLOCK, mirror(CLOCK)):
        box(cell, "Metal2", x - 0.1, TAIL_CLOCK - 0.1, x + 0.1, HEIGHT if x == CLOCK else CLOCK_Y + 0.2)
        via(cell, x, CLOCK_Y)
    wire(cell, "Metal1", [(CLOCK, CLOCK_Y), (mirror(CLOCK), CLOCK_Y)], 0.21)

    # label the pins
    places = {net: (x - 0.1, 0.0, x + 0.1, 0.6) for net, x in inputs.items()}
    places["VSS"] = (GROUND - 0.1, 0.0, GROUND + 0.1, 0.6)
    for net, x in list(exits.items()) + [("CLK", CLOCK), ("VDD", SUPPLY)]:
        places[net] = (x - 0.1, HEIGHT - 0.6, x + 0.1, HEIGHT)
    pins = {}
    for net, (left, bottom, right, top) in places.items():
        label(cell, "Metal2", net, (left + right) / 2, (bottom + top) / 2)
        pins[net] = ("Metal2", pya.Box(units(left), units(bottom), units(right), units(top)))
    return cell, pins
