"""Drawing primitives for the residue stage layout"""

import os

import pya

DBU = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
            "Metal5": (67, 25), "TopMetal1": (126, 25)}


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def units(value):
    """Micrometres to database units, on the 5 nm grid."""
    return int(round(value / DBU / 5.0)) * 5


def box(cell, name, left, bottom, right, top):
    """Draw a rectangle in micrometres and return it in database units."""
    shape = pya.Box(units(left), units(bottom), units(right), units(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, name, text, x, y):
    """Port label on a metal's pin text layer."""
    number, datatype = PIN_TEXT[name]
    target = cell.layout().layer(number, datatype)
    cell.shapes(target).insert(pya.Text(text, pya.Trans(units(x), units(y))))


def wire(cell, name, points, width, extension=0.145):
    """Manhattan wire through points, carried past both ends far enough to cap a via there."""
    path = pya.Path([pya.Point(units(x), units(y)) for x, y in points], units(width),
                    units(extension), units(extension))
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


def boxes(cell, name):
    return [shape.box for shape in cell.shapes(layer(cell.layout(), name)).each() if shape.is_box()]


def mos(cell, kind, x, y, w, l, fingers=1):
    """Place an sg13_lv nmos or pmos PCell with its active's lower-left corner at (x, y)."""
    device = cell.layout().create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(units(x), units(y))))

    # The PCell has its origin at the active's corner and one 0.16 um Metal1 strip over each
    # diffusion, source first and then alternating. Some shapes come twice, hence the sets.
    strips = sorted({(strip.left + strip.right) / 2 * DBU for strip in boxes(device, "Metal1")})
    gates = sorted({(gate.left + gate.right) / 2 * DBU for gate in boxes(device, "GatPoly")})
    return {"source": [x + centre for centre in strips[0::2]],
            "drain": [x + centre for centre in strips[1::2]],
            "gate": [x + centre for centre in gates],
            "bottom": y, "top": y + w / fingers}


def gate_contact(cell, x, edge, length, up=True):
    """Contact the gate finger centred at x beyond the active edge at y = edge.

    The PCell's poly stops 0.18 um past the active, so the pad is drawn out to 0.37 um, with
    the Cont 0.14 um clear of the active. Returns the contact's y.
    """
    sign = 1 if up else -1
    width = max(length, 0.30)
    x = units(x) * DBU
    far = edge + sign * 0.37
    box(cell, "GatPoly", x - width / 2, min(edge, far), x + width / 2, max(edge, far))
    centre = edge + sign * 0.22
    box(cell, "Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    box(cell, "Metal1", x - 0.15, centre - 0.15, x + 0.15, centre + 0.15)
    return centre


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """Array of 0.19 um cuts centred at (x, y) from the bottom to the top metal.

    Only the metals in between get pads. The caller's wires on the bottom and top metals
    must enclose the cuts, by 0.05 um at one pair of opposite sides.
    """
    # Arrays over 3 x 3 need 0.29 um spacing in one direction (V1.b1).
    pitch_x = 0.41
    pitch_y = 0.48 if columns > 3 and rows > 3 else 0.41
    x, y = units(x) * DBU, units(y) * DBU
    half_x = (columns - 1) * pitch_x / 2 + 0.095
    half_y = (rows - 1) * pitch_y / 2 + 0.095
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]

    for metal in levels[:-1]:
        for column in range(columns):
            for row in range(rows):
                left = x - half_x + column * pitch_x
                lower = y - half_y + row * pitch_y
                box(cell, CUTS[metal], left, lower, left + 0.19, lower + 0.19)

    # pads of at least 0.144 um2 (M2.d)
    pad_x = max(half_x + 0.05, 0.19)
    pad_y = max(half_y + 0.05, 0.19)
    for metal in levels[1:-1]:
        box(cell, metal, x - pad_x, y - pad_y, x + pad_x, y + pad_y)


def contact_centres(start, end):
    """Centres of a row of contacts at 0.36 um pitch, 0.15 um or more from the ends."""
    count = int((end - start - 0.46) / 0.36) + 1
    first = (start + end) / 2 - (count - 1) * 0.36 / 2
    return [first + index * 0.36 for index in range(count)]


def rail(cell, kind, left, right, y, width=0.44):
    """Metal1 rail centred at y over a substrate tie ("ptap") or an n-well tie ("ntap").

    The ties are drawn the way the standard cells draw theirs, because the kit's ntap1 PCell
    also draws nBuLay.
    """
    rail_box = box(cell, "Metal1", left, y - width / 2, right, y + width / 2)
    box(cell, "Activ", left, y - 0.15, right, y + 0.15)
    if kind == "ptap":
        box(cell, "pSD", left - 0.03, y - 0.18, right + 0.03, y + 0.18)
    else:
        box(cell, "NWell", left - 0.24, y - 0.39, right + 0.24, y + 0.39)

    for centre in contact_centres(left, right):
        box(cell, "Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
    return rail_box


def tie(cell, x, bottom, top):
    """Upright substrate tie centred at x from bottom to top, under a 0.3 um Metal1 strap."""
    box(cell, "Metal1", x - 0.15, bottom, x + 0.15, top)
    box(cell, "Activ", x - 0.15, bottom, x + 0.15, top)
    box(cell, "pSD", x - 0.18, bottom - 0.03, x + 0.18, top + 0.03)

    for centre in contact_centres(bottom, top):
        box(cell, "Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)


STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def standard_cell(cell, name, x, y, mirror=False):
    """Place a kit standard cell with its boundary's lower-left corner at (x, y).

    The cell is copied from the kit's GDS on first use. A mirrored cell is flipped left to
    right within the same boundary. Returns the Metal1 pins in the parent's database units.
    """
    layout = cell.layout()
    if not layout.has_cell(name):
        kit = pya.Layout()
        kit.read(STANDARD_CELLS)
        layout.create_cell(name).copy_tree(kit.cell(name))
    child = layout.cell(name)

    boundary = next(child.shapes(layout.layer(189, 4)).each()).box
    if mirror:
        trans = pya.Trans(pya.Trans.M90, units(x) + boundary.right, units(y))
    else:
        trans = pya.Trans(units(x), units(y))
    cell.insert(pya.CellInstArray(child.cell_index(), trans))

    pins = {}
    areas = [shape.box for shape in child.shapes(layout.layer(8, 2)).each()]
    for text in child.shapes(layout.layer(*PIN_TEXT["Metal1"])).each():
        for area in areas:
            if area.contains(text.text.trans.disp.to_p()):
                pins[text.text.string] = area.transformed(trans)
    return pins
