# ----------------------------------------------------------------------------
# brand_layout.py    Layout of the BRAND core blocks
# ----------------------------------------------------------------------------
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/brand_layout.py
import math
import os
import sys

import pya

OUT = "build/gds"
FIXED_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")


# ----------------------------------------------------------------------------
# Common
# ----------------------------------------------------------------------------

LAYERS = {
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
PIN_PURPOSE = 2

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

GRID = 0.005

# Cut above each metal: name, size, space, enclosure below, enclosure above (um).
# Via1 to Via4 take the space of arrays larger than 3 x 3 (V1.b1).
CUTS = {
    "Metal1":    ("Via1",    0.19, 0.29, 0.06, 0.06),
    "Metal2":    ("Via2",    0.19, 0.29, 0.06, 0.06),
    "Metal3":    ("Via3",    0.19, 0.29, 0.06, 0.06),
    "Metal4":    ("Via4",    0.19, 0.29, 0.06, 0.06),
    "Metal5":    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose or datatype)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(pya.DBox(x1, y1, x2, y2))


def cuts(cell, name, x1, y1, x2, y2, size, space, pitch=None):
    """Fill a box with square cuts on a grid centred in it."""
    pitch = pitch or size + space
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        return
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    pitch = snap(pitch)
    x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    shapes = cell.shapes(layer(cell.layout(), name))
    for i in range(columns):
        for j in range(rows):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            shapes.insert(pya.DBox(x, y, x + size, y + size))


def via_stack(cell, bottom, top, x1, y1, x2, y2, pitch=None):
    """Metals from bottom to top over one box, with the cuts between them."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space, pitch)


def label(cell, name, text, x1, y1, x2, y2):
    """A port: pin shape and its text on one metal."""
    pin = layer(cell.layout(), name, PIN_PURPOSE)
    cell.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(pin).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(top, cell, x, y, angle=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
    return cell


def fixed_cell(layout, name):
    """A cell of the kit's fixed layouts, copied in once."""
    found = layout.cell(name)
    if found is None:
        library = pya.Layout()
        library.read(FIXED_CELLS)
        found = layout.create_cell(name)
        found.copy_tree(library.cell(name))
    return found


def strip_inductance(length, width, thickness):
    """Partial self-inductance of a flat rectangular strip in pH, sizes in um.

    Rosa's formula, L = 0.2 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l),
    with 0.2 pH/um for mu0 / 2 pi. It reads low for a strip shorter than wide.
    """
    if length <= 0:
        return 0.0
    perimeter = width + thickness
    return 0.2 * length * (math.log(2 * length / perimeter) + 0.5 + 0.2235 * perimeter / length)


# ----------------------------------------------------------------------------
# Gain cells
# ----------------------------------------------------------------------------

# Pads (plate side, feed width, um)
CELL_A_PAD_IN   = 9.500
CELL_A_PAD_OUT  = 9.260
CELL_B_PAD_IN   = 9.275
CELL_B_PAD_OUT  = 8.165
PAD_FEED        = 5.0

# Devices and resistors (um)
CELL_A_UNITS    = 10
CELL_B_UNITS    = 9
CELL_A_FEED_L   = 0.845
CELL_B_FEED_L   = 0.95
FEED_W          = 1.0
BALLAST_W       = 40.0
BALLAST_L       = 0.5
UNIT_PITCH      = 7.1

# Rows, as y of their lower and upper edges (um)
BALLAST_Y       = 5.0
COLLECTOR_BUS   = (0.8, 4.2)
BASE_BUS        = (-4.6, -3.2)
BOTTOM_TAP      = (-6.8, -5.8)
IN_RAIL         = (-9.6, -8.0)
TOP_TAP         = (BALLAST_Y + BALLAST_W + 1.2, BALLAST_Y + BALLAST_W + 2.2)
VE_TAB_TOP      = BALLAST_Y + BALLAST_W + 3.6

# Metal thickness of the emitter plane from the bottom of Metal3 to the top
# of Metal5, for the inductance estimate (um)
PLANE_THICKNESS = 2.6
PLANE_GAP       = 1.0


def draw_pad(top, size, x, y, mirror):
    """cap_rfcmim with its minus plate tied to its own guard ring.

    (x, y) is the plate corner that lies next to the feed, and the feed of the
    plus plate points to -x, or to +x when mirrored.
    """
    layout = top.layout()
    cap = pcell(layout, "rfcmim", w=size * 1e-6, l=size * 1e-6, wfeed=PAD_FEED * 1e-6)
    x, y = snap(x), snap(y)
    trans = pya.DCplxTrans(1, 180, True, x, y) if mirror else pya.DCplxTrans(x, y)
    top.insert(pya.DCellInstArray(cap.cell_index(), trans))

    # The guard ring is open where the minus feed leaves the pad, so Metal5
    # steps down to the ring on both sides of that gap.
    ring = (size + 3.765, size + 5.465)
    for y1, y2 in ((0.4, 2.0), (size - 2.0, size - 0.4)):
        box = trans * pya.DBox(ring[0], y1, ring[1], y2)
        via_stack(top, "Metal1", "Metal5", box.left, box.bottom, box.right, box.top)
    box = trans * pya.DBox(ring[0], 0.4, ring[1], size - 0.4)
    rect(top, "Metal5", box.left, box.bottom, box.right, box.top)
    label(top, "Metal5", "VSS", box.left, box.bottom, box.right, box.bottom + 1.6)
    return trans * pya.DBox(-5.63, -5.63, size + 5.63, size + 5.63)


def draw_gain_cell(top, units, feed_length, pad_in, pad_out):
    layout = top.layout()

    # The PCell draws its length as given, so a length off the 5 nm grid
    # fails DRC. It is drawn on the grid, within the 1 % that LVS allows.
    feed_length = snap(feed_length)
    npn = fixed_cell(layout, "npn13G2")
    ballast = pcell(layout, "rppd", w=BALLAST_W * 1e-6, l=BALLAST_L * 1e-6, b=0)
    feed = pcell(layout, "rhigh", w=FEED_W * 1e-6, l=feed_length * 1e-6, b=0)
    columns = [(k - (units - 1) / 2) * UNIT_PITCH for k in range(units)]
    row_left, row_right = columns[0] - 3.5, columns[-1] + 3.5

    # Units
    for x in columns:
        place(top, npn, x, 0)
        place(top, ballast, x + BALLAST_L / 2, BALLAST_Y, angle=90)

        # Base down to the base bus
        rect(top, "Metal1", x - 0.9, BASE_BUS[1] - 0.1, x + 0.9, -1.02)

        # Collector up to TopMetal1
        rect(top, "Metal1", x + 0.5, 1.01, x + 2.45, 2.95)
        via_stack(top, "Metal1", "Metal5", x + 0.95, 1.25, x + 2.45, 2.95)
        cuts(top, "TopVia1", x + 1.05, 1.35, x + 2.35, 2.85, 0.42, 0.42)

        # Emitter to its ballast, ballast into the plane
        rect(top, "Metal2", x - 0.925, -0.5, x - 0.15, BALLAST_Y + BALLAST_W)
        cuts(top, "Via1", x - 0.68 + 0.055, BALLAST_Y + 0.1, x - 0.38 - 0.055, BALLAST_Y + BALLAST_W - 0.1, 0.19, 0.22)
        rect(top, "Metal2", x + 0.33, BALLAST_Y, x + 0.73, BALLAST_Y + BALLAST_W)
        cuts(top, "Via1", x + 0.38 + 0.055, BALLAST_Y + 0.1, x + 0.68 - 0.055, BALLAST_Y + BALLAST_W - 0.1, 0.19, 0.22)
        cuts(top, "Via2", x + 0.33 + 0.06, BALLAST_Y + 0.1, x + 0.73 - 0.06, BALLAST_Y + BALLAST_W - 0.1, 0.19, 0.22)

    # Emitter return plane, fed from the middle of its upper edge. Metal over
    # 30 um wide needs slits, so the plane is two strips along the row, joined
    # at every ballast tap, which leaves no 30 um square of solid metal.
    plane = (row_left + 0.5, BALLAST_Y - 0.4, row_right - 0.5, BALLAST_Y + BALLAST_W + 0.4)
    middle = snap((plane[1] + plane[3]) / 2)
    strips = ((plane[0], plane[1], plane[2], middle - PLANE_GAP / 2),
              (plane[0], middle + PLANE_GAP / 2, plane[2], plane[3]))
    for metal in ("Metal3", "Metal4", "Metal5"):
        for strip in strips:
            rect(top, metal, *strip)
        for x in columns:
            rect(top, metal, x - 0.47, middle - PLANE_GAP / 2, x + 1.53, middle + PLANE_GAP / 2)
    for cut in ("Via3", "Via4"):
        for strip in strips:
            cuts(top, cut, strip[0] + 0.2, strip[1] + 0.2, strip[2] - 0.2, strip[3] - 0.2, 0.19, 0.22, pitch=1.0)
    tab = (-3.0, plane[3], 3.0, VE_TAB_TOP)
    via_stack(top, "Metal3", "Metal5", *tab, pitch=1.0)
    label(top, "Metal5", "VE", tab[0], VE_TAB_TOP - 1.0, tab[2], VE_TAB_TOP)

    # Base bus and its feed from both ends of the row
    rect(top, "Metal1", columns[0] - 0.9, BASE_BUS[0], columns[-1] + 0.9, BASE_BUS[1])
    cuts(top, "Via1", columns[0] - 0.8, BASE_BUS[0] + 0.1, columns[-1] + 0.8, BASE_BUS[1] - 0.1, 0.19, 0.22)
    strap_left = (row_left - 2.5, row_left + 0.2)
    strap_right = (row_right - 0.2, row_right + 1.4)
    rect(top, "Metal2", strap_left[0], BASE_BUS[0], strap_right[1], BASE_BUS[1])
    for x1, x2 in (strap_left, strap_right):
        via_stack(top, "Metal2", "Metal3", x1, IN_RAIL[1] + 0.2, x2, BASE_BUS[0] - 0.2)
    via_stack(top, "Metal2", "Metal3", strap_left[0], IN_RAIL[0], strap_right[1], IN_RAIL[1])
    for x1, x2 in (strap_left, strap_right):
        for y1, y2 in ((IN_RAIL[1], IN_RAIL[1] + 0.2), (BASE_BUS[0] - 0.2, BASE_BUS[1])):
            for metal in ("Metal2", "Metal3"):
                rect(top, metal, x1, y1, x2, y2)

    # Input pad left of the row, its plus feed ending on the left strap
    in_tip = strap_left[0] + 2.0
    in_feed_y = (IN_RAIL[0] + BASE_BUS[1]) / 2
    in_plate = (in_tip - 5.6, in_feed_y - pad_in / 2)
    in_box = draw_pad(top, pad_in, *in_plate, mirror=True)
    via_stack(top, "Metal3", "Metal5", in_tip - 2.0, in_feed_y - 2.3, in_tip - 0.2, in_feed_y + 2.3)
    cuts(top, "TopVia1", in_tip - 1.9, in_feed_y - 2.2, in_tip - 0.3, in_feed_y + 2.2, 0.42, 0.42)
    rect(top, "TopMetal2", in_box.left, in_feed_y - 1.5, in_tip - 2.2, in_feed_y + 1.5)
    cuts(top, "TopVia2", in_tip - 5.3, in_feed_y - 1.0, in_tip - 2.7, in_feed_y + 1.0, 0.9, 1.06)
    label(top, "TopMetal2", "IN", in_box.left, in_feed_y - 1.5, in_box.left + 2.0, in_feed_y + 1.5)

    # Output pad right of the row on the collector bus
    out_tip = strap_right[1] + 0.8
    out_feed_y = sum(COLLECTOR_BUS) / 2
    out_box = draw_pad(top, pad_out, out_tip + 5.6, out_feed_y - pad_out / 2, mirror=False)
    rect(top, "TopMetal1", row_left + 0.5, COLLECTOR_BUS[0], out_tip + 1.0, COLLECTOR_BUS[1])
    rect(top, "TopMetal2", row_right - 6.0, COLLECTOR_BUS[0], out_box.right, COLLECTOR_BUS[1])
    cuts(top, "TopVia2", row_right - 5.5, COLLECTOR_BUS[0] + 0.5, row_right - 0.5, COLLECTOR_BUS[1] - 0.5, 0.9, 1.06)
    label(top, "TopMetal2", "OUT", out_box.right - 2.0, COLLECTOR_BUS[0], out_box.right, COLLECTOR_BUS[1])

    # Base feed below the rail, VB brought to the lower edge
    feed_x = columns[1] - FEED_W / 2
    feed_y = snap(IN_RAIL[0] - 1.0 - feed_length)
    place(top, feed, feed_x, feed_y)
    rect(top, "Metal2", feed_x + 0.02, feed_y + feed_length + 0.15, feed_x + 0.98, IN_RAIL[0] + 0.1)
    cuts(top, "Via1", feed_x + 0.1, feed_y + feed_length + 0.19, feed_x + 0.9, feed_y + feed_length + 0.41, 0.19, 0.22)
    bottom = in_box.bottom
    rect(top, "Metal2", feed_x + 0.02, bottom, feed_x + 0.98, feed_y - 0.15)
    cuts(top, "Via1", feed_x + 0.1, feed_y - 0.38, feed_x + 0.9, feed_y - 0.18, 0.19, 0.22)
    label(top, "Metal2", "VB", feed_x + 0.02, bottom, feed_x + 0.98, bottom + 1.0)

    # Substrate ties around the devices, joined to both guard rings
    tap_left, tap_right = row_left + 0.3, row_right - 0.3
    for y1, y2 in (BOTTOM_TAP, TOP_TAP):
        tap = pcell(layout, "ptap1", w=(tap_right - tap_left) * 1e-6, l=(y2 - y1) * 1e-6)
        place(top, tap, tap_left, y1)
    side = pcell(layout, "ptap1", w=1e-6, l=(TOP_TAP[0] - BALLAST_Y) * 1e-6)
    for x in (row_left - 1.6, row_right + 0.6):
        place(top, side, x, BALLAST_Y)
        rect(top, "Metal1", x, BALLAST_Y, x + 1.0, TOP_TAP[1])
    rect(top, "Metal1", row_left - 1.6, TOP_TAP[0], row_right + 1.6, TOP_TAP[1])
    rect(top, "Metal1", in_box.right - 1.0, BOTTOM_TAP[0] + 0.1, tap_left + 0.5, BOTTOM_TAP[1] - 0.1)
    rect(top, "Metal1", tap_right - 0.5, BOTTOM_TAP[0] + 0.1, out_box.left + 1.0, BOTTOM_TAP[1] - 0.1)
    rect(top, "Metal1", row_left - 1.6, in_box.top - 1.0, row_left - 0.6, BALLAST_Y + 0.5)
    rect(top, "Metal1", row_right + 0.6, out_box.top - 1.0, row_right + 1.6, BALLAST_Y + 0.5)
    rect(top, "Metal1", row_right + 0.6, out_box.top - 1.0, out_box.left + 1.0, out_box.top - 0.2)
    label(top, "Metal1", "VSS", -3.0, TOP_TAP[0] + 0.1, 3.0, TOP_TAP[1] - 0.1)

    # Emitter return: half the plane each way from the feed, taps spread
    # evenly along it, so a third of each half's inductance, the halves in
    # parallel, and the tab up to the pin in series.
    half = (plane[2] - plane[0]) / 2
    width = plane[3] - plane[1]
    inductance = strip_inductance(half, width, PLANE_THICKNESS) / 6 \
        + strip_inductance(tab[3] - tab[1], tab[2] - tab[0], PLANE_THICKNESS)
    size = top.dbbox()
    print(f"{top.name}: {size.width():.1f} x {size.height():.1f} um, estimated emitter return {inductance:.1f} pH")


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def draw_cell_a(layout, top):
    draw_gain_cell(top, CELL_A_UNITS, CELL_A_FEED_L, CELL_A_PAD_IN, CELL_A_PAD_OUT)


def draw_cell_b(layout, top):
    draw_gain_cell(top, CELL_B_UNITS, CELL_B_FEED_L, CELL_B_PAD_IN, CELL_B_PAD_OUT)


def draw_bias(layout, top):
    raise NotImplementedError("brand_bias is not drawn yet")


# ----------------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------------

# Bar lengths in um, as in the schematics
TERM_IN_BAR_LENGTH  = 5.395
TERM_OUT_BAR_LENGTH = 4.290

TERM_BAR_WIDTH   = 10.0     # each rppd bar
TERM_BAR_GAP     = 2.0      # between the two bodies
TERM_STRAP_REACH = 2.0      # Metal1 strap beyond each bar end
TERM_RING_MARGIN = 3.0      # bar end or side to the inner edge of the ptap ring
TERM_RING_WIDTH  = 1.0
TERM_RING_GAP    = 0.6      # Activ gap at the ring corners, bridged on Metal1
TERM_PORT_WIDTH  = 20.0     # TopMetal straps out of the pair
TERM_PORT_REACH  = 2.0      # strap beyond the ring
TERM_CAP_SIZE    = 36.0     # RF ground of term_in
TERM_CAP_FEED    = 20.0
TERM_CAP_FRAME   = 5.6      # rfcmim guard frame beyond the plate
TERM_CAP_SPACE   = 1.0      # resistor ring to the capacitor frame
TERM_M1_INSET    = 0.08     # ptap1 Metal1 inside its Activ

TERM_LAYERS = {
    "Metal1":    8,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
TERM_MIDDLE = TERM_BAR_WIDTH + TERM_BAR_GAP / 2


def term_rect(top, layer, x1, y1, x2, y2):
    index = top.layout().layer(TERM_LAYERS[layer], 0)
    top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def term_label(top, layer, text, x, y):
    index = top.layout().layer(TERM_LAYERS[layer], 25)
    top.shapes(index).insert(pya.DText(text, x, y))


def term_place(top, name, params, x, y, rotation=0):
    cell = top.layout().create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def term_via_stack(top, top_layer, x, y, columns, rows, top_columns):
    term_place(top, "via_stack", {
        "b_layer":     "Metal1",
        "t_layer":     top_layer,
        "vn_columns":  columns,
        "vn_rows":     rows,
        "vt1_columns": top_columns,
        "vt1_rows":    1,
        "vt2_columns": top_columns,
        "vt2_rows":    1,
    }, x, y)


def term_ptap_ring(top, x1, y1, x2, y2):
    """Four ptap1 rows around the box x1, y1, x2, y2."""
    width, gap, inset = TERM_RING_WIDTH, TERM_RING_GAP, TERM_M1_INSET
    side   = {"w": width * 1e-6, "l": (y2 - y1 + 2 * width) * 1e-6}
    across = {"w": (x2 - x1 - 2 * gap) * 1e-6, "l": width * 1e-6}
    term_place(top, "ptap1", side, x1 - width, y1 - width)
    term_place(top, "ptap1", side, x2, y1 - width)
    term_place(top, "ptap1", across, x1 + gap, y1 - width)
    term_place(top, "ptap1", across, x1 + gap, y2)

    # Corner bridges
    for y in (y1 - width, y2):
        term_rect(top, "Metal1", x1 - width + inset, y + inset, x1 + gap + 0.5, y + width - inset)
        term_rect(top, "Metal1", x2 - gap - 0.5, y + inset, x2 + width - inset, y + width - inset)


def term_pair(top, length, upper_layer, lower_layer):
    """Two rppd bars from y = 0 to length in a ptap ring. Returns the ring's outer box."""
    for x in (0.0, TERM_BAR_WIDTH + TERM_BAR_GAP):
        term_place(top, "rppd", {"w": TERM_BAR_WIDTH * 1e-6, "l": length * 1e-6, "b": 0}, x, 0)

        # End straps and stacks. The PCell's own terminal Metal1 lies 0.13 to
        # 0.43 um beyond each end of the body, 0.02 um inside its sides.
        left, right, middle = x + 0.02, x + TERM_BAR_WIDTH - 0.02, x + TERM_BAR_WIDTH / 2
        term_rect(top, "Metal1", left, length + 0.13, right, length + TERM_STRAP_REACH)
        term_rect(top, "Metal1", left, -0.13, right, -TERM_STRAP_REACH)
        term_via_stack(top, upper_layer, middle, length + TERM_STRAP_REACH - 0.5, 20, 2, 4)
        term_via_stack(top, lower_layer, middle, -TERM_STRAP_REACH + 0.5, 20, 2, 4)

    x1, y1 = -TERM_RING_MARGIN, -TERM_RING_MARGIN
    x2, y2 = 2 * TERM_BAR_WIDTH + TERM_BAR_GAP + TERM_RING_MARGIN, length + TERM_RING_MARGIN
    term_ptap_ring(top, x1, y1, x2, y2)
    width = TERM_RING_WIDTH
    return x1 - width, y1 - width, x2 + width, y2 + width


def term_strap(top, layer, y_from, y_to):
    half = TERM_PORT_WIDTH / 2
    term_rect(top, layer, TERM_MIDDLE - half, y_from, TERM_MIDDLE + half, y_to)


def draw_term_in(layout, top):
    length = TERM_IN_BAR_LENGTH
    x1, y1, x2, y2 = term_pair(top, length, "TopMetal2", "TopMetal1")

    # IN on TopMetal2 at the north edge, towards the base line coil
    edge = y2 + TERM_PORT_REACH
    term_strap(top, "TopMetal2", length + TERM_STRAP_REACH - 1.5, edge)
    term_label(top, "TopMetal2", "IN", TERM_MIDDLE, edge - 1.0)

    # RF ground below the pair, turned so that its PLUS feed points north
    size, frame = TERM_CAP_SIZE, TERM_CAP_FRAME
    cap_top = y1 - TERM_CAP_SPACE
    cap_y = cap_top - frame
    term_place(top, "rfcmim",
               {"w": size * 1e-6, "l": size * 1e-6, "wfeed": TERM_CAP_FEED * 1e-6},
               TERM_MIDDLE - size / 2, cap_y, rotation=3)

    # GROUND from the lower stacks into the feed
    term_strap(top, "TopMetal1", -TERM_STRAP_REACH + 1.5, cap_top - 1.0)

    # Resistor ring to the capacitor frame
    inset = TERM_M1_INSET
    for x in (x1 + inset, x2 - TERM_RING_WIDTH + inset):
        term_rect(top, "Metal1", x, y1 + inset, x + TERM_RING_WIDTH - 2 * inset, cap_top - 1.0)

    # MINUS to the frame. The frame is open where the Metal5 feed leaves, so
    # Metal1 closes it there under a via stack to Metal5.
    south = cap_y - size - frame
    half = TERM_CAP_FEED / 2
    term_rect(top, "Metal1", TERM_MIDDLE - half, south, TERM_MIDDLE + half, south + 2.0)
    term_via_stack(top, "Metal5", TERM_MIDDLE, south + 1.0, 44, 4, 1)
    term_label(top, "Metal1", "VSS", x1 + TERM_RING_WIDTH / 2, (y1 + y2) / 2)


def draw_term_out(layout, top):
    length = TERM_OUT_BAR_LENGTH
    x1, y1, x2, y2 = term_pair(top, length, "TopMetal2", "TopMetal1")

    # IN on TopMetal2 at the north edge, towards the collector line coil
    edge = y2 + TERM_PORT_REACH
    term_strap(top, "TopMetal2", length + TERM_STRAP_REACH - 1.5, edge)
    term_label(top, "TopMetal2", "IN", TERM_MIDDLE, edge - 1.0)

    # VDD on TopMetal1 at the south edge
    edge = y1 - TERM_PORT_REACH
    term_strap(top, "TopMetal1", -TERM_STRAP_REACH + 1.5, edge)
    term_label(top, "TopMetal1", "VDD", TERM_MIDDLE, edge + 1.0)
    term_label(top, "Metal1", "VSS", x1 + TERM_RING_WIDTH / 2, (y1 + y2) / 2)


BLOCKS = {
    "brand_cell_a":   draw_cell_a,
    "brand_cell_b":   draw_cell_b,
    "brand_bias":     draw_bias,
    "brand_term_in":  draw_term_in,
    "brand_term_out": draw_term_out,
}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    names = os.environ.get("BRAND_CELLS", " ".join(BLOCKS)).split()
    os.makedirs(OUT, exist_ok=True)
    for name in names:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name)
        BLOCKS[name](layout, top)
        layout.write(os.path.join(OUT, name + ".gds"))
        print(f"wrote {OUT}/{name}.gds")


main()
