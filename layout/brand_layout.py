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
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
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
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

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
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)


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
        via(cell, metal, x1, y1, x2, y2, pitch)


def via(cell, metal, x1, y1, x2, y2, pitch=None):
    """Cuts from metal to the metal above, inside the box."""
    cut, size, space, below, above = CUTS[metal]
    margin = max(below, above)
    cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space, pitch)


def label(cell, name, text, x1, y1, x2, y2):
    """A port: pin shape and its text on one metal."""
    pin = layer(cell.layout(), name, PIN_PURPOSE)
    cell.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(pin).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def text(cell, name, text, x, y):
    """A port named by a text on its metal."""
    cell.shapes(layer(cell.layout(), name, TEXT_PURPOSE)).insert(pya.DText(text, snap(x), snap(y)))


def place(top, cell, x, y, angle=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))


def device(top, name, params, x, y, rotation=0):
    """A PCell placed on the grid, turned by quarter turns."""
    cell = pcell(top.layout(), name, **params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))
    return cell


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
CELL_A_PAD_IN   = 8.295
CELL_A_PAD_OUT  = 8.765
CELL_B_PAD_IN   = 8.430
CELL_B_PAD_OUT  = 7.445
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


# ----------------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------------

# Bar lengths in um, as in the schematics
TERM_IN_BAR_LENGTH  = 5.415
TERM_OUT_BAR_LENGTH = 4.045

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

TERM_MIDDLE = TERM_BAR_WIDTH + TERM_BAR_GAP / 2


def term_via_stack(top, top_layer, x, y, columns, rows, top_columns):
    device(top, "via_stack", {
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
    device(top, "ptap1", side, x1 - width, y1 - width)
    device(top, "ptap1", side, x2, y1 - width)
    device(top, "ptap1", across, x1 + gap, y1 - width)
    device(top, "ptap1", across, x1 + gap, y2)

    # Corner bridges
    for y in (y1 - width, y2):
        rect(top, "Metal1", x1 - width + inset, y + inset, x1 + gap + 0.5, y + width - inset)
        rect(top, "Metal1", x2 - gap - 0.5, y + inset, x2 + width - inset, y + width - inset)


def term_pair(top, length, upper_layer, lower_layer):
    """Two rppd bars from y = 0 to length in a ptap ring. Returns the ring's outer box."""
    for x in (0.0, TERM_BAR_WIDTH + TERM_BAR_GAP):
        device(top, "rppd", {"w": TERM_BAR_WIDTH * 1e-6, "l": length * 1e-6, "b": 0}, x, 0)

        # End straps and stacks. The PCell's own terminal Metal1 lies 0.13 to
        # 0.43 um beyond each end of the body, 0.02 um inside its sides.
        left, right, middle = x + 0.02, x + TERM_BAR_WIDTH - 0.02, x + TERM_BAR_WIDTH / 2
        rect(top, "Metal1", left, length + 0.13, right, length + TERM_STRAP_REACH)
        rect(top, "Metal1", left, -0.13, right, -TERM_STRAP_REACH)
        term_via_stack(top, upper_layer, middle, length + TERM_STRAP_REACH - 0.5, 20, 2, 4)
        term_via_stack(top, lower_layer, middle, -TERM_STRAP_REACH + 0.5, 20, 2, 4)

    x1, y1 = -TERM_RING_MARGIN, -TERM_RING_MARGIN
    x2, y2 = 2 * TERM_BAR_WIDTH + TERM_BAR_GAP + TERM_RING_MARGIN, length + TERM_RING_MARGIN
    term_ptap_ring(top, x1, y1, x2, y2)
    width = TERM_RING_WIDTH
    return x1 - width, y1 - width, x2 + width, y2 + width


def term_strap(top, layer, y_from, y_to):
    half = TERM_PORT_WIDTH / 2
    rect(top, layer, TERM_MIDDLE - half, y_from, TERM_MIDDLE + half, y_to)


def draw_term_in(layout, top):
    length = TERM_IN_BAR_LENGTH
    x1, y1, x2, y2 = term_pair(top, length, "TopMetal2", "TopMetal1")

    # IN on TopMetal2 at the north edge, towards the base line coil
    edge = y2 + TERM_PORT_REACH
    term_strap(top, "TopMetal2", length + TERM_STRAP_REACH - 1.5, edge)
    text(top, "TopMetal2", "IN", TERM_MIDDLE, edge - 1.0)

    # RF ground below the pair, turned so that its PLUS feed points north
    size, frame = TERM_CAP_SIZE, TERM_CAP_FRAME
    cap_top = y1 - TERM_CAP_SPACE
    cap_y = cap_top - frame
    device(top, "rfcmim",
               {"w": size * 1e-6, "l": size * 1e-6, "wfeed": TERM_CAP_FEED * 1e-6},
               TERM_MIDDLE - size / 2, cap_y, rotation=3)

    # GROUND from the lower stacks into the feed
    term_strap(top, "TopMetal1", -TERM_STRAP_REACH + 1.5, cap_top - 1.0)

    # Resistor ring to the capacitor frame
    inset = TERM_M1_INSET
    for x in (x1 + inset, x2 - TERM_RING_WIDTH + inset):
        rect(top, "Metal1", x, y1 + inset, x + TERM_RING_WIDTH - 2 * inset, cap_top - 1.0)

    # MINUS to the frame. The frame is open where the Metal5 feed leaves, so
    # Metal1 closes it there under a via stack to Metal5.
    south = cap_y - size - frame
    half = TERM_CAP_FEED / 2
    rect(top, "Metal1", TERM_MIDDLE - half, south, TERM_MIDDLE + half, south + 2.0)
    term_via_stack(top, "Metal5", TERM_MIDDLE, south + 1.0, 44, 4, 1)
    text(top, "Metal1", "VSS", x1 + TERM_RING_WIDTH / 2, (y1 + y2) / 2)


def draw_term_out(layout, top):
    length = TERM_OUT_BAR_LENGTH
    x1, y1, x2, y2 = term_pair(top, length, "TopMetal2", "TopMetal1")

    # IN on TopMetal2 at the north edge, towards the collector line coil
    edge = y2 + TERM_PORT_REACH
    term_strap(top, "TopMetal2", length + TERM_STRAP_REACH - 1.5, edge)
    text(top, "TopMetal2", "IN", TERM_MIDDLE, edge - 1.0)

    # VDD on TopMetal1 at the south edge
    edge = y1 - TERM_PORT_REACH
    term_strap(top, "TopMetal1", -TERM_STRAP_REACH + 1.5, edge)
    text(top, "TopMetal1", "VDD", TERM_MIDDLE, edge + 1.0)
    text(top, "Metal1", "VSS", x1 + TERM_RING_WIDTH / 2, (y1 + y2) / 2)


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# Devices as in xschem/brand_bias.sch (fingers, and finger sizes in um)
BIAS_PMOS_L          = 1.0
BIAS_PMOS_FINGER     = 20.0
BIAS_PMOS_DIODE      = 16       # M9
BIAS_PMOS_OUTPUT     = 80       # M10, in two halves either side of M9
BIAS_MIRROR_L        = 2.0
BIAS_MIRROR_FINGER   = 8.0
BIAS_MIRROR_DIODE    = 50       # M1
BIAS_MIRROR_FIXED    = 21       # M3
BIAS_MIRROR_TRIM0    = 2        # M5
BIAS_MIRROR_TRIM1    = 4        # M7
BIAS_SWITCH_L        = 0.45     # M2, M4, M6 and M8 have the fingers of M1, M3, M5 and M7
BIAS_SWITCH_FINGER   = 4.0
BIAS_UNITS           = 2        # Q1, Q2
BIAS_BALLAST_W       = 40.0
BIAS_BALLAST_L       = 0.5
BIAS_FEED_SEGMENTS   = 5
BIAS_FEED_W          = 1.0
BIAS_FEED_L          = 0.845
BIAS_CAP_SIZE        = 44.7

# Rows, as the y of each channel's lower edge (um)
BIAS_SWITCH_Y        = 66.5
BIAS_MIRROR_Y        = 75.0
BIAS_PMOS_Y          = 91.5
BIAS_TAP_ROWS        = (72.2, 85.5)
BIAS_RING_BOTTOM     = -6.8
BIAS_CAP_Y           = -4.0

# Columns (um)
BIAS_ROW_LEFT        = 6.0
BIAS_DEVICE_GAP      = 1.0
BIAS_VDD_STRAP       = (2.5, 4.5)
BIAS_CAP_GAP         = 3.0
BIAS_SPINE_WIDTH     = 6.0
BIAS_FEED_PITCH      = 2.5
BIAS_FEED_TO_UNITS   = 10.6     # last feed segment to the first dummy's centre
BIAS_UNIT_PITCH      = 7.05     # the units' pSD 0.35 um apart (pSD.b); filling the gap hides the npn from Magic
BIAS_PGATE_STRAPS    = (105.0, 125.0, 138.0)
BIAS_SOURCE_STRAPS   = 8.0      # most spacing of the switch drain straps

# Metal2 tracks above each row's channel edge: net to (y1, y2)
BIAS_PMOS_TRACKS = {
    "PGATE": (-0.65, 1.0),
    "VB":    (1.6, 4.0),
    "VDD":   (17.6, 22.4),
}
BIAS_MIRROR_TRACKS = {
    "SOURCE3": (1.9, 2.4),
    "SOURCE2": (3.0, 3.5),
    "SOURCE1": (4.1, 4.6),
    "SOURCE0": (5.2, 5.7),
    "PGATE":   (6.3, 6.8),
    "IREF":    (7.4, 8.65),
}
BIAS_SWITCH_TRACKS = {
    "VSS":     (0.2, 1.6),
    "SOURCE0": (2.4, 3.8),
    "SOURCE1": (2.4, 3.8),
    "SOURCE2": (2.4, 3.8),
    "SOURCE3": (2.4, 3.8),
}

# Switch gate rails below the switch row, and the rail of each group
BIAS_SWITCH_GATES = {
    "VDD":   (-1.4, -1.0),
    "TRIM0": (-2.1, -1.7),
    "TRIM1": (-2.8, -2.4),
}
BIAS_SWITCH_GATE_OF = {"SOURCE0": "VDD", "SOURCE1": "VDD", "SOURCE2": "TRIM0", "SOURCE3": "TRIM1"}

# Reference row, relative to the unit centres (um)
BIAS_BALLAST_Y       = 5.0
BIAS_BASE_BUS        = (-4.6, -3.2)
BIAS_COLLECTOR_BUS   = (-1.6, 4.4)
BIAS_NPN_TOP_TAP     = (BIAS_BALLAST_Y + BIAS_BALLAST_W + 1.2, BIAS_BALLAST_Y + BIAS_BALLAST_W + 2.2)
BIAS_FEED_Y          = -3.0

def bias_boxes(cell, layer):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((box.bbox().to_dtype(layout.dbu) for box in region.merged().each()), key=lambda box: box.left)


def bias_mos_row(top, kind, length, finger, x, y, groups, tracks, gate_below, centres=None):
    """One PCell a group (fingers, source net, drain net), left to right from x
    or centred on the given x.

    Every source and drain strip is widened for Via1 and dropped to its net's
    Metal2 track. Each group gets a contacted poly strap along its gate end.
    Returns the Activ span of every group.
    """
    spans = []
    for index, (fingers, source, drain) in enumerate(groups):
        cell = top.layout().create_cell(kind, "SG13_dev", {"w": fingers * finger * 1e-6, "l": length * 1e-6, "ng": fingers})
        activ = bias_boxes(cell, (1, 0))[0]
        if centres:
            x = snap(centres[index] - activ.width() / 2)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, False, x, y)))
        strips = bias_boxes(cell, (8, 0))
        gates = bias_boxes(cell, (5, 0))
        for index, strip in enumerate(strips):
            middle = x + strip.center().x
            y1, y2 = tracks[source if index % 2 == 0 else drain]
            rect(top, "Metal1", middle - 0.155, y, middle + 0.155, y + finger)
            centre = y + (max(y1, 0.0) + min(y2, finger)) / 2
            rect(top, "Via1", middle - 0.095, centre - 0.095, middle + 0.095, centre + 0.095)

        # Gate strap, its contacts centred on each finger
        edge, sign = (y, -1) if gate_below else (y + finger, 1)
        left, right = x + gates[0].left, x + gates[-1].right
        rect(top, "GatPoly", left, edge + sign * 0.10, right, edge + sign * 0.80)
        for gate in gates:
            middle = x + gate.center().x
            rect(top, "Cont", middle - 0.08, edge + sign * 0.37, middle + 0.08, edge + sign * 0.53)
        spans.append((x + activ.left, x + activ.right))
        x += activ.right + BIAS_DEVICE_GAP
    return spans


def bias_gate_strap(top, x1, x2, edge, gate_below, vias=True):
    """Metal1 over the contacted poly straps, with Via1 up to the gate net's Metal2."""
    sign = -1 if gate_below else 1
    y1, y2 = edge + sign * 0.30, edge + sign * 0.60
    rect(top, "Metal1", x1, y1, x2, y2)
    if vias:
        cuts(top, "Via1", x1 + 0.1, min(y1, y2) + 0.055, x2 - 0.1, max(y1, y2) - 0.055, 0.19, 0.8)
    return min(y1, y2), max(y1, y2)


def bias_rails(top, tracks, nets, x1, x2, y):
    for net in nets:
        y1, y2 = tracks[net]
        rect(top, "Metal2", x1, y + y1, x2, y + y2)


def bias_ptap(top, x1, y1, x2, y2):
    device(top, "ptap1", {"w": (x2 - x1) * 1e-6, "l": (y2 - y1) * 1e-6}, x1, y1)


def bias_mirror_groups():
    """M1, M3, M5 and M7 fingers mirrored about the row centre, odd ones in the middle."""
    devices = [
        (BIAS_MIRROR_DIODE, "SOURCE0", "IREF"),
        (BIAS_MIRROR_FIXED, "SOURCE1", "PGATE"),
        (BIAS_MIRROR_TRIM1, "SOURCE3", "PGATE"),
        (BIAS_MIRROR_TRIM0, "SOURCE2", "PGATE"),
    ]
    half = [(count // 2, source, drain) for count, source, drain in devices if count // 2]
    odd = [(1, source, drain) for count, source, drain in devices if count % 2]
    trim = [group for group in half if group[1] == "SOURCE2"]
    middle = trim + odd + trim if odd else []
    outer = [group for group in half if not (odd and group[1] == "SOURCE2")]
    return outer + middle + outer[::-1]


def bias_reference(top, x0):
    """Dummy, units and dummy at BIAS_UNIT_PITCH, npn centres at y = 0.

    Returns the row's outer x span and the base bus.
    """
    layout = top.layout()
    npn = fixed_cell(layout, "npn13G2")
    columns = [x0 + k * BIAS_UNIT_PITCH for k in range(BIAS_UNITS + 2)]
    row_left, row_right = columns[0] - 3.5, columns[-1] + 3.5
    top_y = BIAS_BALLAST_Y + BIAS_BALLAST_W

    for k, x in enumerate(columns):
        dummy = k in (0, len(columns) - 1)
        top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(snap(x), 0)))
        device(top, "rppd", {"w": BIAS_BALLAST_W * 1e-6, "l": BIAS_BALLAST_L * 1e-6, "b": 0},
                   x + BIAS_BALLAST_L / 2, BIAS_BALLAST_Y, rotation=1)

        # Emitter up to its ballast, ballast into the VSS plane
        rect(top, "Metal2", x - 0.925, -0.5, x - 0.15, top_y)
        cuts(top, "Via1", x - 0.625, BIAS_BALLAST_Y + 0.1, x - 0.435, top_y - 0.1, 0.19, 0.22)
        rect(top, "Metal2", x + 0.33, BIAS_BALLAST_Y, x + 0.73, top_y)
        cuts(top, "Via1", x + 0.435, BIAS_BALLAST_Y + 0.1, x + 0.625, top_y - 0.1, 0.19, 0.22)
        cuts(top, "Via2", x + 0.39, BIAS_BALLAST_Y + 0.1, x + 0.67, top_y - 0.1, 0.19, 0.22)

        if dummy:
            # Every terminal on VSS, so that LVS drops the dummy
            cuts(top, "Via2", x - 0.865, BIAS_BALLAST_Y + 0.1, x - 0.21, top_y - 0.1, 0.19, 0.22)
            side = row_left - 1.5 if k == 0 else row_right + 1.5
            rect(top, "Metal1", side, 1.01, x, 1.25)
            rect(top, "Metal1", side, -1.26, x, -1.02)
        else:
            rect(top, "Metal1", x - 0.9, BIAS_BASE_BUS[1] - 0.1, x + 0.9, -1.02)
            rect(top, "Metal1", x + 0.5, 1.01, x + 2.45, 2.95)
            via_stack(top, "Metal1", "TopMetal1", x + 0.95, 1.25, x + 2.45, 2.95)

    # Base bus on Metal1 and Metal2
    bus = (columns[1] - 0.9, BIAS_BASE_BUS[0], columns[-2] + 0.9, BIAS_BASE_BUS[1])
    rect(top, "Metal1", *bus)
    rect(top, "Metal2", *bus)
    via(top, "Metal1", *bus)

    # VSS plane over the ballast, tied to the side columns. It is two strips
    # joined at every ballast tap, because metal over 30 um wide needs slits.
    middle = snap((BIAS_BALLAST_Y + top_y) / 2)
    rect(top, "Metal3", row_left - 1.6, BIAS_BALLAST_Y - 0.4, row_right + 1.6, middle - 0.5)
    rect(top, "Metal3", row_left - 1.6, middle + 0.5, row_right + 1.6, top_y + 0.4)
    for x in columns:
        rect(top, "Metal3", x - 1.0, middle - 0.5, x + 1.53, middle + 0.5)
    length = BIAS_NPN_TOP_TAP[0] - 0.6 - (BIAS_RING_BOTTOM + 1.6)
    for x in (row_left - 1.6, row_right + 0.6):
        bias_ptap(top, x, BIAS_RING_BOTTOM + 1.6, x + 1.0, BIAS_RING_BOTTOM + 1.6 + length)
        rect(top, "Metal1", x + 0.08, BIAS_RING_BOTTOM + 0.5, x + 0.92, BIAS_NPN_TOP_TAP[1] - 0.5)
        via_stack(top, "Metal1", "Metal3", x, BIAS_BALLAST_Y, x + 1.0, top_y)
    bias_ptap(top, row_left - 1.0, BIAS_NPN_TOP_TAP[0], row_right + 1.0, BIAS_NPN_TOP_TAP[1])
    rect(top, "Metal1", row_left - 1.52, BIAS_NPN_TOP_TAP[0] + 0.08, row_right + 1.52, BIAS_NPN_TOP_TAP[1] - 0.08)

    # The pin sits on the plane, so that the units' emitter return is the VSS that VB is measured from
    text(top, "Metal3", "VSS", (columns[0] + columns[-1]) / 2, top_y)
    return row_left - 1.6, row_right + 1.6, bus


def bias_feed(top, x0):
    """rhigh segments side by side, VB at the top of the first, REFBASE at the bottom of the last."""
    params = {"w": BIAS_FEED_W * 1e-6, "l": BIAS_FEED_L * 1e-6, "b": 0}
    y, length = BIAS_FEED_Y, BIAS_FEED_L
    lower = (y - 0.41, y - 0.15)
    upper = (y + length + 0.15, y + length + 0.41)
    xs = [x0 + k * BIAS_FEED_PITCH for k in range(BIAS_FEED_SEGMENTS)]
    for x in xs:
        device(top, "rhigh", params, x, y)
    for k in range(BIAS_FEED_SEGMENTS - 1):
        y1, y2 = lower if k % 2 == 0 else upper
        rect(top, "Metal1", xs[k] + 0.02, y1, xs[k + 1] + 0.98, y2)
    return xs, lower, upper


def bias_ring(top, x1, y1, x2, y2):
    """ptap ring with its outer edge on the box, corners bridged on Metal1."""
    bias_ptap(top, x1, y1, x1 + 1.0, y2)
    bias_ptap(top, x2 - 1.0, y1, x2, y2)
    for y in (y1, y2 - 1.0):
        bias_ptap(top, x1 + 1.6, y, x2 - 1.6, y + 1.0)
        rect(top, "Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.92)


def bias_tap_row(top, x1, x2, y):
    bias_ptap(top, x1 + 1.6, y, x2 - 1.6, y + 1.0)
    rect(top, "Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.92)


def draw_bias(layout, top):
    left = BIAS_ROW_LEFT

    # Mirror row in common centroid, gates on IREF
    mirror_groups = bias_mirror_groups()
    y = BIAS_MIRROR_Y
    mirror = bias_mos_row(top, "nmosHV", BIAS_MIRROR_L, BIAS_MIRROR_FINGER, left, y,
                          mirror_groups, BIAS_MIRROR_TRACKS, gate_below=False)
    mirror_left, mirror_right = mirror[0][0], mirror[-1][1]
    ring_right = mirror_right + 3.0
    bias_gate_strap(top, mirror_left, mirror_right, y + BIAS_MIRROR_FINGER, False)
    bias_rails(top, BIAS_MIRROR_TRACKS, BIAS_MIRROR_TRACKS, mirror_left, mirror_right, y)
    iref = BIAS_MIRROR_TRACKS["IREF"]
    text(top, "Metal2", "IREF", mirror_left + 1.0, y + sum(iref) / 2)

    # Switches, each group centred under its mirror group, gates on VDD or a trim pin
    switch_groups = [(count, "VSS", source) for count, source, _ in mirror_groups]
    y = BIAS_SWITCH_Y
    switches = bias_mos_row(top, "nmosHV", BIAS_SWITCH_L, BIAS_SWITCH_FINGER, left, y, switch_groups,
                            BIAS_SWITCH_TRACKS, gate_below=True, centres=[sum(span) / 2 for span in mirror])
    vss = BIAS_SWITCH_TRACKS["VSS"]
    rect(top, "Metal2", 0.1, y + vss[0], ring_right - 0.1, y + vss[1])
    for x in (0.1, ring_right - 0.9):
        via(top, "Metal1", x, y + vss[0], x + 0.8, y + vss[1])
    for (x1, x2), (_, _, net) in zip(switches, switch_groups):
        rect(top, "Metal2", x1, y + BIAS_SWITCH_TRACKS[net][0], x2, y + BIAS_SWITCH_TRACKS[net][1])
        gate = bias_gate_strap(top, x1, x2, y, True, vias=False)
        rail = BIAS_SWITCH_GATES[BIAS_SWITCH_GATE_OF[net]]
        middle = (x1 + x2) / 2
        rect(top, "Metal1", middle - 0.2, y + rail[0], middle + 0.2, gate[1])
        rect(top, "Via1", middle - 0.095, y + sum(rail) / 2 - 0.095, middle + 0.095, y + sum(rail) / 2 + 0.095)
    for net, (y1, y2) in BIAS_SWITCH_GATES.items():
        start = BIAS_VDD_STRAP[0] if net == "VDD" else left - 0.5
        rect(top, "Metal2", start, y + y1, mirror_right, y + y2)
        if net != "VDD":
            text(top, "Metal2", net, left, y + (y1 + y2) / 2)
    rail = BIAS_SWITCH_GATES["VDD"]
    via_stack(top, "Metal2", "Metal3", BIAS_VDD_STRAP[0], y + rail[0], BIAS_VDD_STRAP[1], y + rail[1])

    # VSS from the switch sources up to the tap row, between the groups
    for (_, right), (next_left, _) in zip(switches, switches[1:]):
        middle = (right + next_left) / 2
        rect(top, "Metal2", middle - 0.3, y + vss[0], middle + 0.3, BIAS_TAP_ROWS[0] + 0.92)
        via(top, "Metal1", middle - 0.3, BIAS_TAP_ROWS[0], middle + 0.3, BIAS_TAP_ROWS[0] + 1.0)

    # Switch drains up to the mirror's source rails
    for (x1, x2), (_, _, net) in zip(switches, switch_groups):
        count = max(1, int((x2 - x1) / BIAS_SOURCE_STRAPS))
        for k in range(count):
            middle = x1 + (k + 0.5) * (x2 - x1) / count
            lower = BIAS_SWITCH_Y + BIAS_SWITCH_TRACKS[net][0]
            upper = BIAS_MIRROR_Y + BIAS_MIRROR_TRACKS[net][1]
            rect(top, "Metal3", middle - 0.3, lower, middle + 0.3, upper)
            via(top, "Metal2", middle - 0.3, lower, middle + 0.3, BIAS_SWITCH_Y + BIAS_SWITCH_TRACKS[net][1])
            via(top, "Metal2", middle - 0.3, BIAS_MIRROR_Y + BIAS_MIRROR_TRACKS[net][0], middle + 0.3, upper)

    # PMOS mirror, M10 halves either side of M9
    half = BIAS_PMOS_OUTPUT // 2
    pmos_groups = [(half, "VDD", "VB"), (BIAS_PMOS_DIODE, "VDD", "PGATE"), (BIAS_PMOS_OUTPUT - half, "VDD", "VB")]
    y = BIAS_PMOS_Y
    pmos = bias_mos_row(top, "pmosHV", BIAS_PMOS_L, BIAS_PMOS_FINGER, left, y,
                        pmos_groups, BIAS_PMOS_TRACKS, gate_below=True)
    pmos_left, pmos_right = pmos[0][0], pmos[-1][1]
    bias_gate_strap(top, pmos_left, pmos_right, y, True)
    bias_rails(top, BIAS_PMOS_TRACKS, ("PGATE", "VB"), pmos_left, pmos_right, y)
    vdd = BIAS_PMOS_TRACKS["VDD"]
    rect(top, "Metal2", BIAS_VDD_STRAP[0], y + vdd[0], pmos_right, y + vdd[1])
    via_stack(top, "Metal2", "Metal3", BIAS_VDD_STRAP[0], y + vdd[0], BIAS_VDD_STRAP[1], y + vdd[1])
    rect(top, "Metal3", BIAS_VDD_STRAP[0], BIAS_SWITCH_Y + BIAS_SWITCH_GATES["VDD"][0], BIAS_VDD_STRAP[1], y + vdd[1])
    text(top, "Metal2", "VDD", (pmos_left + pmos_right) / 2, y + vdd[1] - 0.5)

    # NWell tied to VDD along the top of the PMOS
    tap_y = y + BIAS_PMOS_FINGER + 1.2
    device(top, "ntap1", {"w": (pmos_right - pmos_left) * 1e-6, "l": 1e-6}, pmos_left, tap_y)
    via(top, "Metal1", pmos_left + 0.3, tap_y + 0.03, pmos_right - 0.3, tap_y + 0.97)

    # A second row under the gates, since no PMOS channel may lie 20 um from a tie (LU.a)
    low_y = y - 2.3
    device(top, "ntap1", {"w": (pmos_right - BIAS_VDD_STRAP[0] - 0.1) * 1e-6, "l": 1e-6}, BIAS_VDD_STRAP[0] + 0.1, low_y)
    via_stack(top, "Metal1", "Metal3", BIAS_VDD_STRAP[0] + 0.1, low_y + 0.03, BIAS_VDD_STRAP[1], low_y + 0.97)
    rect(top, "NWell", BIAS_VDD_STRAP[0] - 0.3, low_y - 0.45, pmos_right + 1.2, tap_y + 1.8)

    # Thick oxide over each MOS row
    rect(top, "ThickGateOx", switches[0][0] - 0.7, BIAS_SWITCH_Y - 1.0, switches[-1][1] + 0.7, BIAS_SWITCH_Y + BIAS_SWITCH_FINGER + 0.6)
    rect(top, "ThickGateOx", left - 0.7, BIAS_MIRROR_Y - 0.6, mirror_right + 0.7, BIAS_MIRROR_Y + BIAS_MIRROR_FINGER + 1.0)
    rect(top, "ThickGateOx", left - 0.7, y - 1.0, pmos_right + 0.7, y + BIAS_PMOS_FINGER + 0.7)

    # PGATE from the mirror drains to the PMOS gates
    for x in BIAS_PGATE_STRAPS:
        lower = BIAS_MIRROR_Y + BIAS_MIRROR_TRACKS["PGATE"][0]
        upper = BIAS_PMOS_Y + BIAS_PMOS_TRACKS["PGATE"][1]
        rect(top, "Metal3", x - 0.5, lower, x + 0.5, upper)
        via(top, "Metal2", x - 0.5, lower, x + 0.5, BIAS_MIRROR_Y + BIAS_MIRROR_TRACKS["PGATE"][1])
        via(top, "Metal2", x - 0.5, BIAS_PMOS_Y + BIAS_PMOS_TRACKS["PGATE"][0], x + 0.5, upper)

    # VB decoupling below the switches, bottom plate to the ring
    cap_x = left
    size = BIAS_CAP_SIZE
    device(top, "cmim", {"w": size * 1e-6, "l": size * 1e-6}, cap_x, BIAS_CAP_Y)
    rect(top, "Metal5", cap_x + 10.0, BIAS_RING_BOTTOM + 0.1, cap_x + size - 10.0, BIAS_CAP_Y)
    via_stack(top, "Metal1", "Metal5", cap_x + 10.0, BIAS_RING_BOTTOM + 0.1, cap_x + size - 10.0, BIAS_RING_BOTTOM + 0.9)

    # Base feed and reference units right of the capacitor
    spine = (cap_x + size + BIAS_CAP_GAP, cap_x + size + BIAS_CAP_GAP + BIAS_SPINE_WIDTH)
    feeds, lower, upper = bias_feed(top, spine[0] + 1.0)
    bus = bias_reference(top, feeds[-1] + BIAS_FEED_TO_UNITS)[2]

    # REFBASE from the last segment to the base bus
    last = feeds[-1]
    rect(top, "Metal2", last + 0.02, BIAS_BASE_BUS[0], bus[0] + 1.0, lower[1] + 0.05)
    rect(top, "Via1", last + 0.405, lower[0] + 0.035, last + 0.595, lower[0] + 0.225)

    # VB: first segment, capacitor plate, PMOS drains and units on one TopMetal1 spine
    first = feeds[0]
    rect(top, "Metal1", first + 0.02, upper[1] - 0.05, first + 0.98, -1.3)
    via_stack(top, "Metal1", "TopMetal1", first - 0.7, -1.3, first + 1.7, 1.1)
    vb = BIAS_PMOS_TRACKS["VB"]
    via_stack(top, "Metal2", "TopMetal1", spine[0] + 0.5, BIAS_PMOS_Y + vb[0], spine[1] - 0.5, BIAS_PMOS_Y + vb[1])
    rect(top, "TopMetal1", spine[0], BIAS_COLLECTOR_BUS[0], spine[1], BIAS_PMOS_Y + vb[1])
    rect(top, "TopMetal1", cap_x + size - 1.0, 5.0, spine[0] + 0.5, 35.0)

    # Ring and the rows between the MOS rows
    ring_top = BIAS_PMOS_Y + BIAS_PMOS_FINGER + 5.5
    bias_ring(top, 0.0, BIAS_RING_BOTTOM, ring_right, ring_top)
    for tap in BIAS_TAP_ROWS:
        bias_tap_row(top, 0.0, ring_right, tap)

    # VB leaves at the right edge on the collector bus
    rect(top, "TopMetal1", spine[0], BIAS_COLLECTOR_BUS[0], ring_right, BIAS_COLLECTOR_BUS[1])
    text(top, "TopMetal1", "VB", ring_right - 2.0, sum(BIAS_COLLECTOR_BUS) / 2)
    size = top.dbbox()
    print(f"brand_bias: {size.width():.1f} x {size.height():.1f} um")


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
