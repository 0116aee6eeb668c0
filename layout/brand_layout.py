# ----------------------------------------------------------------------------
# brand_layout.py    Layout of the BRAND core blocks
# ----------------------------------------------------------------------------
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/brand_layout.py
import math
import os
import sys

import pya

OUT = "build/gds"
LEF_OUT = "build/lef"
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
TERM_OUT_BAR_LENGTH = 4.45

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
BIAS_PMOS_DIODE      = 16       # M9, half in each row
BIAS_PMOS_OUTPUT     = 80       # M10, a quarter either side of M9 in each row
BIAS_MIRROR_L        = 2.0
BIAS_MIRROR_FINGER   = 8.0
BIAS_SWITCH_L        = 0.45     # M2, M4, M6 and M8 have the fingers of M1, M3, M5 and M7
BIAS_SWITCH_FINGER   = 4.0
BIAS_UNITS           = 2        # Q1, Q2
BIAS_BALLAST_W       = 40.0
BIAS_BALLAST_L       = 0.5
BIAS_FEED_SEGMENTS   = 5
BIAS_FEED_W          = 1.0
BIAS_FEED_L          = 0.845
BIAS_CAP_SIZE        = 44.7
BIAS_LOGIC_NMOS_L    = 0.45     # M12, M14, M17, M19
BIAS_LOGIC_PMOS_L    = 0.4      # M13, M15, M16, M18
BIAS_SERIES_FINGERS  = 20       # M16
BIAS_SERIES_FINGER   = 10.0
BIAS_CLAMP_FINGERS   = 4        # M17
BIAS_CLAMP_FINGER    = 4.0
BIAS_PULLDOWN_W      = 1.0      # M11
BIAS_PULLDOWN_L      = 20.0
BIAS_GATE_SEGMENTS   = 8        # R8 to R15
BIAS_GATE_SEGMENT_W  = 0.5
BIAS_GATE_SEGMENT_L  = 50.0
BIAS_TRIM_PULLUP     = (0.5, 8.0)   # M21, w and l
BIAS_TRIM_PULLDOWN   = (0.5, 30.0)  # M22

# Lower NMOS mirror row, left to right, as (fingers, device). The upper row is
# the lower one turned about the array centre, so that every device has its
# centroid there. M3's odd finger takes the middle of the lower row and faces
# an empty slot.
BIAS_MIRROR_ROW = [(12, "M1"), (5, "M3"), (1, "M7"), (1, "M5"), (1, "M3"), (1, "M7"), (5, "M3"), (13, "M1")]
BIAS_MIRROR_NETS = {
    "M1": ("SOURCE0", "NGATE"),
    "M3": ("SOURCE1", "PGATE"),
    "M5": ("SOURCE2", "PGATE"),
    "M7": ("SOURCE3", "PGATE"),
}
BIAS_SWITCH_GATE_OF = {"SOURCE0": "VDD", "SOURCE1": "VDD", "SOURCE2": "TRIM0", "SOURCE3": "TRIM1"}

# NMOS array, as distances above its middle line for the upper half, the lower
# half mirrored (um)
BIAS_MIRROR_EDGE     = 1.0      # gate end of the mirror fingers
BIAS_TIE_ROW         = (10.8, 11.8)
BIAS_SWITCH_EDGE     = 13.5     # drain end of the switch fingers
BIAS_NMOS_TRACKS = {
    "NGATE":   (-1.6, 1.6),
    "PGATE":   (2.2, 2.8),
    "SOURCE0": (3.4, 4.0),
    "SOURCE1": (4.6, 5.2),
    "SOURCE2": (5.8, 6.4),
    "SOURCE3": (7.0, 7.6),
    "DRAIN":   (13.7, 15.1),    # switch drains, each on its group's source net
    "VSS":     (15.9, 17.3),
    "VDD":     (18.5, 18.9),    # switch gate rails
    "TRIM0":   (19.2, 19.6),
    "TRIM1":   (19.9, 20.3),
}

# Metal2 tracks of a PMOS row above its channel edge (um)
BIAS_PMOS_TRACKS = {
    "PGATE": (-0.65, 1.0),
    "VB":    (1.6, 4.0),
    "VDD":   (17.6, 22.4),
}
BIAS_PMOS_PITCH      = 23.5     # an ntap row under each row's gates and one over the top row (LU.a)
BIAS_PMOS_TAP        = -2.3

# Floor plan, reference units centred at y = 0 (um). The capacitor, the
# reference and the PMOS mirror lie in a row over the NMOS array, and the
# enable devices take the NMOS array's left end.
BIAS_CAP_Y           = 1.95     # clear of the feed's stack
BIAS_REFERENCE_LEFT  = 46.5     # outer edge of the reference's left ptap column
BIAS_PMOS_LEFT       = 82.5
BIAS_PMOS_Y          = -2.0     # channel edge of the lower PMOS row
BIAS_NMOS_LEFT       = 49.0
BIAS_NMOS_MIDDLE     = -26.0
BIAS_COLUMN_BASE     = -48.0
BIAS_DEVICE_GAP      = 1.0
BIAS_SOURCE_STRAPS   = 5.0      # most spacing of the switch drain straps
BIAS_RISER_WIDTH     = 1.0

# Metal3 risers in the enable column onto the NMOS array's tracks (x, um)
BIAS_RISERS = {
    "NGATE": 13.0,
    "PGATE": 15.0,
    "VDD":   17.0,
}
BIAS_VSS_RISER       = (23.25, 23.75)   # Metal1, the column's ties to the array's
BIAS_SOURCE_JOINS    = 43.5     # first of four Metal3 joins between the halves' source tracks
BIAS_TRIM_JOINS      = {"TRIM0": 2.5, "TRIM1": 4.0}   # Metal3 joins of the gate rails, in from the right end

# Enable column, above its base (um)
BIAS_LOGIC_X         = (2.0, 4.6, 7.2, 9.8, 15.0)   # M12 and M13, M14 and M15, M19 and M18, M17, M20
BIAS_LOGIC_NMOS_TOP  = 8.0
BIAS_LOGIC_GAP       = 2.4      # NMOS tops to PMOS bottoms, where the gates meet
BIAS_SERIES_Y        = 19.3
BIAS_PULLDOWN_Y      = 32.2
BIAS_COLUMN_TAPS     = (1.8, 35.0)
BIAS_COLUMN_RIGHT    = 22.4
BIAS_SWG_RISER       = (19.85, 20.35)
BIAS_EN_RISER        = (0.9, 1.4)
BIAS_EN_CAP          = (11.0, -43.9)   # lower left corner of its MIM, over the enable column
BIAS_EN_CAP_SIZE     = 18.0
BIAS_EN_CAP_STRAP    = (-30.25, -29.75)   # Metal4 from its stack to the EN riser
BIAS_EN_CAP_STACK    = (31.0, 33.0)

# Switch gate resistor, up from the column under the VB capacitor, and the
# trim pin pulls along the column's upper tie row (um)
BIAS_GATE_CHAIN      = (10.05, 39.1)   # lower left corner of R8's body, above the column base
BIAS_GATE_PITCH      = 1.4      # SalBlocks 0.5 apart (Sal.b)
BIAS_PULLS_Y         = 37.0     # channel edge of M21 and M22, above the column base
BIAS_PULLS_X         = {"M22": 1.0, "M21": 35.5}
BIAS_PULL_TAPS       = {"NGATE": 27.0, "PGATE": 39.0}
BIAS_PULLUP_NTAP     = 33.5

# Reference row, relative to the unit centres (um)
BIAS_BALLAST_Y       = 5.0
BIAS_BASE_BUS        = (-4.6, -3.2)
BIAS_COLLECTOR_BUS   = (-1.6, 4.4)
BIAS_NPN_TOP_TAP     = (BIAS_BALLAST_Y + BIAS_BALLAST_W + 1.2, BIAS_BALLAST_Y + BIAS_BALLAST_W + 2.2)
BIAS_SIDE_BOTTOM     = -5.2
BIAS_FEED_Y          = -3.0
BIAS_FEED_PITCH      = 2.5
BIAS_FEED_TO_UNITS   = 10.6     # last feed segment to the first dummy's centre
BIAS_UNIT_PITCH      = 7.05     # the units' pSD 0.35 um apart (pSD.b); filling the gap hides the npn from Magic
BIAS_VB_STACK        = 2.4      # Metal2 to TopMetal1 stacks of the PMOS drains
BIAS_CLAMP_STACK     = (7.5, 9.3)   # M19's drain up to TopMetal1


def bias_boxes(cell, layer):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((box.bbox().to_dtype(layout.dbu) for box in region.merged().each()), key=lambda box: box.left)


def bias_span(middle, pair, upper):
    """Distances above the NMOS array's middle line as y, mirrored for the lower half."""
    y1, y2 = pair
    return (middle + y1, middle + y2) if upper else (middle - y2, middle - y1)


def bias_mos_row(top, kind, length, finger, y, groups, tracks, gate_below, x=0.0, centres=None):
    """One PCell a group (fingers, source net, drain net), left to right from x
    or each centred on its given x. A group without nets is an empty slot.

    Every source and drain strip is widened for Via1 onto its net's Metal2
    track (y1, y2), and each group gets a contacted poly strap along its gate
    end. Returns the Activ span of every group.
    """
    layout = top.layout()
    spans = []
    for index, (fingers, source, drain) in enumerate(groups):
        cell = layout.create_cell(kind, "SG13_dev", {"w": fingers * finger * 1e-6, "l": length * 1e-6, "ng": fingers})
        activ = bias_boxes(cell, (1, 0))[0]
        if centres:
            x = snap(centres[index] - activ.width() / 2)
        spans.append((x, x + activ.width()))
        if source is None:
            x += activ.right + BIAS_DEVICE_GAP
            continue
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, False, x, y)))
        strips = bias_boxes(cell, (8, 0))
        gates = bias_boxes(cell, (5, 0))
        for number, strip in enumerate(strips):
            middle = x + strip.center().x
            y1, y2 = tracks[source if number % 2 == 0 else drain]
            rect(top, "Metal1", middle - 0.155, y, middle + 0.155, y + finger)
            centre = (max(y1, y) + min(y2, y + finger)) / 2
            rect(top, "Via1", middle - 0.095, centre - 0.095, middle + 0.095, centre + 0.095)

        # Gate strap, its contacts centred on each finger
        edge, sign = (y, -1) if gate_below else (y + finger, 1)
        left, right = x + gates[0].left, x + gates[-1].right
        rect(top, "GatPoly", left, edge + sign * 0.10, right, edge + sign * 0.80)
        for gate in gates:
            middle = x + gate.center().x
            rect(top, "Cont", middle - 0.08, edge + sign * 0.37, middle + 0.08, edge + sign * 0.53)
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


def bias_ptap(top, x1, y1, x2, y2):
    device(top, "ptap1", {"w": (x2 - x1) * 1e-6, "l": (y2 - y1) * 1e-6}, x1, y1)


def bias_tap_row(top, x1, x2, y):
    bias_ptap(top, x1, y, x2, y + 1.0)
    rect(top, "Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.92)


def bias_riser(top, net, y1, y2):
    x = BIAS_RISERS[net]
    rect(top, "Metal3", x - BIAS_RISER_WIDTH / 2, y1, x + BIAS_RISER_WIDTH / 2, y2)


def bias_tap_riser(top, net, y1, y2):
    """Via2 from a Metal2 track under a riser up to it."""
    x = BIAS_RISERS[net]
    via(top, "Metal2", x - BIAS_RISER_WIDTH / 2, y1, x + BIAS_RISER_WIDTH / 2, y2)


def bias_mirror_rows():
    """Lower and upper mirror rows as (fingers, source net, drain net)."""
    lower = [(count, *BIAS_MIRROR_NETS[name]) for count, name in BIAS_MIRROR_ROW]
    total, seen, centre = sum(group[0] for group in lower), 0, None
    for index, (count, _, _) in enumerate(lower):
        if seen <= total // 2 < seen + count:
            centre = index
        seen += count
    upper = [(count, None, None) if index == centre else (count, source, drain)
             for index, (count, source, drain) in reversed(list(enumerate(lower)))]
    return lower, upper


def bias_nmos_array(top, right_end):
    """Mirror rows either side of the middle line, each with its switch row
    outside it, every switch group centred under its mirror group.

    Returns the switch spans of both halves.
    """
    middle = BIAS_NMOS_MIDDLE
    left = BIAS_NMOS_LEFT
    vss_left = BIAS_VSS_RISER[0] - 0.25
    switch_spans = []
    for groups, upper in zip(bias_mirror_rows(), (False, True)):
        def span(net):
            return bias_span(middle, BIAS_NMOS_TRACKS[net], upper)

        # Mirror row, gates facing the middle line
        y = middle + BIAS_MIRROR_EDGE if upper else middle - BIAS_MIRROR_EDGE - BIAS_MIRROR_FINGER
        tracks = {net: span(net) for net in ("NGATE", "PGATE", "SOURCE0", "SOURCE1", "SOURCE2", "SOURCE3")}
        mirror = bias_mos_row(top, "nmosHV", BIAS_MIRROR_L, BIAS_MIRROR_FINGER, y, groups, tracks,
                              gate_below=upper, x=left)
        mirror_left, mirror_right = mirror[0][0], mirror[-1][1]
        edge = y if upper else y + BIAS_MIRROR_FINGER
        bias_gate_strap(top, mirror_left, mirror_right, edge, gate_below=upper)
        for net in ("SOURCE0", "SOURCE1", "SOURCE2", "SOURCE3"):
            rect(top, "Metal2", mirror_left, tracks[net][0], mirror_right, tracks[net][1])
        start = BIAS_RISERS["PGATE"] - BIAS_RISER_WIDTH / 2 if upper else mirror_left
        rect(top, "Metal2", start, tracks["PGATE"][0], mirror_right, tracks["PGATE"][1])

        # Switch row, gates outwards
        switch_groups = [(count, "VSS", source) for count, source, _ in groups if source]
        centres = [sum(position) / 2 for position, group in zip(mirror, groups) if group[1]]
        y = middle + BIAS_SWITCH_EDGE if upper else middle - BIAS_SWITCH_EDGE - BIAS_SWITCH_FINGER
        drain = span("DRAIN")
        tracks = {"VSS": span("VSS")} | {net: drain for net in BIAS_SWITCH_GATE_OF}
        switches = bias_mos_row(top, "nmosHV", BIAS_SWITCH_L, BIAS_SWITCH_FINGER, y, switch_groups, tracks,
                                gate_below=not upper, centres=centres)
        switch_spans += switches
        edge = y + BIAS_SWITCH_FINGER if upper else y
        for (x1, x2), (_, _, net) in zip(switches, switch_groups):
            rect(top, "Metal2", x1, drain[0], x2, drain[1])
            gate = bias_gate_strap(top, x1, x2, edge, gate_below=not upper, vias=False)
            rail = span(BIAS_SWITCH_GATE_OF[net])
            centre = (x1 + x2) / 2
            rect(top, "Metal1", centre - 0.2, min(rail[0], gate[0]), centre + 0.2, max(rail[1], gate[1]))
            rect(top, "Via1", centre - 0.095, sum(rail) / 2 - 0.095, centre + 0.095, sum(rail) / 2 + 0.095)
        for net in ("VDD", "TRIM0", "TRIM1"):
            rail = span(net)
            start = BIAS_RISERS["VDD"] - BIAS_RISER_WIDTH / 2 if net == "VDD" and not upper else mirror_left
            rect(top, "Metal2", start, rail[0], right_end, rail[1])
        vss = span("VSS")
        rect(top, "Metal2", vss_left, vss[0], mirror_right + 0.5, vss[1])
        via(top, "Metal1", BIAS_VSS_RISER[0], vss[0], BIAS_VSS_RISER[1], vss[1])

        # Tie row between the switches and the mirror, and the switch sources up to it
        tie = bias_span(middle, BIAS_TIE_ROW, upper)
        bias_tap_row(top, vss_left, mirror_right + 0.5, tie[0])
        for (_, x1), (x2, _) in zip(switches, switches[1:]):
            centre = (x1 + x2) / 2
            rect(top, "Metal2", centre - 0.3, min(vss[0], tie[0] + 0.08), centre + 0.3, max(vss[1], tie[1] - 0.08))
            via(top, "Metal1", centre - 0.3, tie[0], centre + 0.3, tie[1])

        # Switch drains across the tie row to the mirror's source tracks
        for (x1, x2), (_, _, net) in zip(switches, switch_groups):
            source = span(net)
            count = max(1, int((x2 - x1) / BIAS_SOURCE_STRAPS))
            for k in range(count):
                centre = x1 + (k + 0.5) * (x2 - x1) / count
                rect(top, "Metal3", centre - 0.3, min(drain[0], source[0]), centre + 0.3, max(drain[1], source[1]))
                via(top, "Metal2", centre - 0.3, drain[0], centre + 0.3, drain[1])
                via(top, "Metal2", centre - 0.3, source[0], centre + 0.3, source[1])

        # Thick oxide over the switch row
        oxide = bias_span(middle, (BIAS_SWITCH_EDGE - 0.6, BIAS_SWITCH_EDGE + BIAS_SWITCH_FINGER + 1.0), upper)
        rect(top, "ThickGateOx", switches[0][0] - 0.7, oxide[0], switches[-1][1] + 0.7, oxide[1])

    # NGATE between the rows, thick oxide over both mirror rows
    ngate = BIAS_NMOS_TRACKS["NGATE"]
    rect(top, "Metal2", BIAS_RISERS["NGATE"] - BIAS_RISER_WIDTH / 2, middle + ngate[0], mirror_right, middle + ngate[1])
    reach = BIAS_MIRROR_EDGE + BIAS_MIRROR_FINGER + 0.6
    rect(top, "ThickGateOx", mirror_left - 0.7, middle - reach, mirror_right + 0.7, middle + reach)

    # Source tracks of both halves joined past the left end of the rows
    for k, net in enumerate(("SOURCE0", "SOURCE1", "SOURCE2", "SOURCE3")):
        x = BIAS_SOURCE_JOINS + k
        lower, upper = bias_span(middle, BIAS_NMOS_TRACKS[net], False), bias_span(middle, BIAS_NMOS_TRACKS[net], True)
        rect(top, "Metal3", x - 0.3, lower[0], x + 0.3, upper[1])
        for y1, y2 in (lower, upper):
            rect(top, "Metal2", x - 0.3, y1, mirror_left, y2)
            via(top, "Metal2", x - 0.3, y1, x + 0.3, y2)

    # Trim rails of both halves joined at the right end
    for net, inset in BIAS_TRIM_JOINS.items():
        x = right_end - inset
        lower, upper = bias_span(middle, BIAS_NMOS_TRACKS[net], False), bias_span(middle, BIAS_NMOS_TRACKS[net], True)
        rect(top, "Metal3", x - 0.5, lower[0], x + 0.5, upper[1])
        for y1, y2 in (lower, upper):
            via(top, "Metal2", x - 0.5, y1, x + 0.5, y2)
        text(top, "Metal2", net, x, sum(upper) / 2)

    # VSS from the enable column's ties past both switch rows
    lower, upper = bias_span(middle, BIAS_NMOS_TRACKS["VSS"], False), bias_span(middle, BIAS_NMOS_TRACKS["VSS"], True)
    rect(top, "Metal1", BIAS_VSS_RISER[0], BIAS_COLUMN_BASE + BIAS_COLUMN_TAPS[0] + 0.08, BIAS_VSS_RISER[1], upper[1])
    return switch_spans


def bias_pmos_array(top, stack_x, right_end):
    """Two rows of M10 quarters either side of half of M9.

    Returns the rows' channel edges.
    """
    quarter = BIAS_PMOS_OUTPUT // 4
    groups = [(quarter, "VDD", "VB"), (BIAS_PMOS_DIODE // 2, "VDD", "PGATE"), (quarter, "VDD", "VB")]
    rows = [BIAS_PMOS_Y + k * BIAS_PMOS_PITCH for k in range(2)]
    for y in rows:
        tracks = {net: (y + y1, y + y2) for net, (y1, y2) in BIAS_PMOS_TRACKS.items()}
        spans = bias_mos_row(top, "pmosHV", BIAS_PMOS_L, BIAS_PMOS_FINGER, y, groups, tracks,
                             gate_below=True, x=BIAS_PMOS_LEFT)
        left, right = spans[0][0], spans[-1][1]
        bias_gate_strap(top, left, right, y, True)
        rect(top, "Metal2", left, tracks["PGATE"][0], right, tracks["PGATE"][1])
        rect(top, "Metal2", stack_x, tracks["VB"][0], right, tracks["VB"][1])
        rect(top, "Metal2", left, tracks["VDD"][0], right_end, tracks["VDD"][1])
        via_stack(top, "Metal2", "TopMetal1", stack_x, tracks["VB"][0], stack_x + BIAS_VB_STACK, tracks["VB"][1])
        rect(top, "ThickGateOx", left - 0.7, y - 1.0, right + 0.7, y + BIAS_PMOS_FINGER + 0.7)

    # ntap rows under both rows' gates and over the upper row, VDD on Metal2
    taps = [BIAS_PMOS_Y + BIAS_PMOS_TAP + k * BIAS_PMOS_PITCH for k in range(3)]
    for y in taps:
        device(top, "ntap1", {"w": (right_end - BIAS_PMOS_LEFT) * 1e-6, "l": 1e-6}, BIAS_PMOS_LEFT, y)
        via(top, "Metal1", BIAS_PMOS_LEFT + 0.3, y + 0.03, right_end - 0.3, y + 0.97)
    rect(top, "Metal2", BIAS_PMOS_LEFT, taps[0], right_end, taps[0] + 1.0)
    rect(top, "NWell", BIAS_PMOS_LEFT - 0.62, taps[0] - 0.24, right_end + 0.24, taps[-1] + 1.24)
    text(top, "Metal2", "VDD", (BIAS_PMOS_LEFT + right_end) / 2, rows[-1] + BIAS_PMOS_TRACKS["VDD"][1] - 0.5)
    return rows, taps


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
    length = BIAS_NPN_TOP_TAP[0] - 0.6 - BIAS_SIDE_BOTTOM
    for x in (row_left - 1.6, row_right + 0.6):
        bias_ptap(top, x, BIAS_SIDE_BOTTOM, x + 1.0, BIAS_SIDE_BOTTOM + length)
        rect(top, "Metal1", x + 0.08, BIAS_SIDE_BOTTOM + 0.08, x + 0.92, BIAS_NPN_TOP_TAP[1] - 0.5)
        via_stack(top, "Metal1", "Metal3", x, BIAS_BALLAST_Y, x + 1.0, top_y)
    bias_ptap(top, row_left - 1.0, BIAS_NPN_TOP_TAP[0], row_right + 1.0, BIAS_NPN_TOP_TAP[1])
    rect(top, "Metal1", row_left - 1.52, BIAS_NPN_TOP_TAP[0] + 0.08, row_right + 1.52, BIAS_NPN_TOP_TAP[1] - 0.08)

    # The pin sits on the plane, so that the units' emitter return is the VSS that VB is measured from
    text(top, "Metal3", "VSS", (columns[0] + columns[-1]) / 2, top_y)
    return row_left - 1.6, row_right + 1.6, bus


def bias_rhigh_row(top, width, length, count, pitch, x0, y, first_upper=False):
    """Straight rhigh segments side by side in series, neighbours joined on
    Metal1 at alternate ends, the first pair at the lower end unless
    first_upper. Returns the segments' x and the y spans of both end rows."""
    params = {"w": width * 1e-6, "l": length * 1e-6, "b": 0}
    lower = (y - 0.41, y - 0.15)
    upper = (y + length + 0.15, y + length + 0.41)
    xs = [x0 + k * pitch for k in range(count)]
    for x in xs:
        device(top, "rhigh", params, x, y)
    for k in range(count - 1):
        y1, y2 = upper if (k % 2 == 0) == first_upper else lower
        rect(top, "Metal1", xs[k] + 0.02, y1, xs[k + 1] + width - 0.02, y2)
    return xs, lower, upper


def bias_feed(top, x0):
    """VB at the top of the first segment, REFBASE at the bottom of the last."""
    return bias_rhigh_row(top, BIAS_FEED_W, BIAS_FEED_L, BIAS_FEED_SEGMENTS, BIAS_FEED_PITCH, x0, BIAS_FEED_Y)


def bias_fingers(top, kind, width, length, x, y, fingers):
    """An hv MOS of fingers each width wide. Returns its strips, a source
    first, and its gates, left to right."""
    cell = pcell(top.layout(), kind, w=fingers * width * 1e-6, l=length * 1e-6, ng=fingers)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, False, snap(x), snap(y))))
    strips = [box.moved(x, y) for box in bias_boxes(cell, (8, 0))]
    return strips, [box.moved(x, y) for box in bias_boxes(cell, (5, 0))]


def bias_single(top, kind, width, length, x, y):
    """A single-finger hv MOS. Returns its two strips and its gate."""
    strips, gates = bias_fingers(top, kind, width, length, x, y, 1)
    return strips, gates[0]


def bias_widen(top, strip):
    rect(top, "Metal1", strip.center().x - 0.155, strip.bottom, strip.center().x + 0.155, strip.top)


def bias_cut(top, name, x, y):
    rect(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def bias_enable(top):
    """EN pull-down, both inverters, the clamps, the PGATE pull-up, the
    series switch and its gate pull-down, in a column at the left end of the
    NMOS array. Returns the IREF track and the foot of the SWG riser."""
    base = BIAS_COLUMN_BASE
    nmos_top = base + BIAS_LOGIC_NMOS_TOP
    pmos_bottom = nmos_top + BIAS_LOGIC_GAP
    landing = (nmos_top + 0.45, nmos_top + 0.76)    # Via1 onto the NMOS-side gates
    join = (nmos_top + 1.05, nmos_top + 1.35)       # Metal1 across the gap
    output = (nmos_top + 1.6, nmos_top + 1.91)      # Via1 onto the first inverter's output
    vss_tap, top_tap = (base + y for y in BIAS_COLUMN_TAPS)
    series_y, pulldown_y = base + BIAS_SERIES_Y, base + BIAS_PULLDOWN_Y

    # NMOS row, tops aligned under the gap, sources down to the tie row
    x12, x14, x19, x17, x20 = BIAS_LOGIC_X
    nmos = {}
    for name, x, width, fingers in (("M12", x12, 2.0, 1), ("M14", x14, 1.0, 1), ("M19", x19, 4.0, 1),
                                    ("M17", x17, BIAS_CLAMP_FINGER, BIAS_CLAMP_FINGERS), ("M20", x20, 2.0, 1)):
        nmos[name] = bias_fingers(top, "nmosHV", width, BIAS_LOGIC_NMOS_L, x, nmos_top - width, fingers)
        for source in nmos[name][0][::2]:
            rect(top, "Metal1", source.left, vss_tap + 0.5, source.right, source.bottom)

    # PMOS row, sources up to the ntap row. The PMOS PCell's gate lies 25 nm
    # left of the NMOS one's, so the row is shifted to line up the joined gates.
    pmos = {}
    shift = 0.025
    for name, x, width in (("M13", x12, 4.0), ("M15", x14, 2.0), ("M18", x19, 4.0)):
        pmos[name] = bias_single(top, "pmosHV", width, BIAS_LOGIC_PMOS_L, x + shift, pmos_bottom)
        source = pmos[name][0][0]
        rect(top, "Metal1", source.left, source.top, source.right, pmos_bottom + 5.4)
    vdd_tap = pmos_bottom + 5.2
    device(top, "ntap1", {"w": 7.5e-6, "l": 1e-6}, 1.5, vdd_tap)
    riser = (BIAS_RISERS["VDD"] - BIAS_RISER_WIDTH / 2, BIAS_RISERS["VDD"] + BIAS_RISER_WIDTH / 2)
    rect(top, "Metal1", 8.0, vdd_tap + 0.1, riser[1], vdd_tap + 0.9)
    via_stack(top, "Metal1", "Metal3", riser[0], vdd_tap, riser[1], vdd_tap + 1.0)
    rect(top, "NWell", 1.26, pmos_bottom - 0.62, 9.24, vdd_tap + 1.24)
    rect(top, "ThickGateOx", 1.4, nmos_top - 4.6, 11.6, pmos_bottom + 4.7)

    # Inverters: gates joined across the gap, drains joined beside them
    for n, p in (("M12", "M13"), ("M14", "M15")):
        gate = pmos[p][1]
        centre = gate.center().x
        rect(top, "GatPoly", gate.left, nmos_top, gate.right, pmos_bottom)
        rect(top, "Cont", centre - 0.08, sum(join) / 2 - 0.08, centre + 0.08, sum(join) / 2 + 0.08)
        drain_n, drain_p = nmos[n][0][1], pmos[p][0][1]
        rect(top, "Metal1", drain_p.left, nmos_top, drain_n.right, pmos_bottom)

    # EN to the first inverter, ENB to the second, ENON to the PGATE pull-up and the SWG pull-down
    gate1, gate2 = pmos["M13"][1].center().x, pmos["M15"][1].center().x
    drain1, drain2 = pmos["M13"][0][1].left, pmos["M15"][0][1].left
    rect(top, "Metal1", BIAS_EN_RISER[0], join[0], gate1 + 0.13, join[1])
    rect(top, "Metal1", drain1, join[0], gate2 + 0.13, join[1])
    pullup = pmos["M18"][1]
    centre = pullup.center().x
    rect(top, "GatPoly", pullup.left, pmos_bottom - 0.45, pullup.right, pmos_bottom)
    rect(top, "Cont", centre - 0.08, pmos_bottom - 0.33, centre + 0.08, pmos_bottom - 0.17)
    rect(top, "Metal1", centre - 0.08, join[0], centre + 0.08, pmos_bottom - 0.12)
    pulldown = nmos["M20"][1][0]
    centre = pulldown.center().x
    rect(top, "GatPoly", pulldown.left, nmos_top, pulldown.right, nmos_top + 0.45)
    rect(top, "Cont", centre - 0.08, nmos_top + 0.17, centre + 0.08, nmos_top + 0.33)
    rect(top, "Metal1", centre - 0.08, nmos_top + 0.12, centre + 0.08, join[1])
    rect(top, "Metal1", drain2, join[0], centre + 0.08, join[1])

    # ENB on a Metal2 band over the gap: the inverter output and every clamp gate
    for gate in nmos["M19"][1] + nmos["M17"][1]:
        centre = gate.center().x
        rect(top, "GatPoly", gate.left, nmos_top, gate.right, nmos_top + 0.45)
        rect(top, "Cont", centre - 0.08, nmos_top + 0.17, centre + 0.08, nmos_top + 0.33)
        rect(top, "Metal1", centre - 0.08, nmos_top + 0.12, centre + 0.08, landing[1])
        rect(top, "Metal1", centre - 0.155, landing[0], centre + 0.155, landing[1])
        bias_cut(top, "Via1", centre, sum(landing) / 2)
    output_x = pmos["M13"][0][1].center().x
    rect(top, "Metal1", output_x - 0.155, output[0], output_x + 0.155, output[1])
    bias_cut(top, "Via1", output_x, sum(output) / 2)
    rect(top, "Metal2", output_x - 0.2, landing[0] - 0.05, nmos["M17"][1][-1].center().x + 0.2, output[1] + 0.05)

    # EN from the pin down to the first inverter and up to the pull-down
    rect(top, "Metal1", BIAS_EN_RISER[0], join[0], BIAS_EN_RISER[1], join[1])
    bias_cut(top, "Via1", sum(BIAS_EN_RISER) / 2, sum(join) / 2)
    rect(top, "Metal2", BIAS_EN_RISER[0], join[0] - 0.05, BIAS_EN_RISER[1], pulldown_y + 0.8)
    text(top, "Metal2", "EN", sum(BIAS_EN_RISER) / 2, series_y)

    # Clamp drains: M19 up to the VB collector bus on TopMetal1, M17 to NGATE
    drain = nmos["M19"][0][1]
    bias_widen(top, drain)
    bias_cut(top, "Via1", drain.center().x, drain.bottom + 0.5)
    via_stack(top, "Metal2", "TopMetal1", BIAS_CLAMP_STACK[0], drain.bottom, BIAS_CLAMP_STACK[1], drain.bottom + 2.0)
    rect(top, "TopMetal1", BIAS_CLAMP_STACK[0], drain.bottom, BIAS_CLAMP_STACK[1], BIAS_COLLECTOR_BUS[1])
    drains = nmos["M17"][0][1::2]
    for drain in drains:
        bias_widen(top, drain)
        bias_cut(top, "Via1", drain.center().x, drain.center().y)
    y = drains[0].center().y
    rect(top, "Metal2", drains[0].center().x - 0.2, y - 0.3, BIAS_RISERS["NGATE"] + BIAS_RISER_WIDTH / 2, y + 0.3)
    bias_tap_riser(top, "NGATE", y - 0.3, y + 0.3)

    # PGATE pull-up drain
    drain = pmos["M18"][0][1]
    bias_widen(top, drain)
    bias_cut(top, "Via1", drain.center().x, drain.center().y)
    rect(top, "Metal2", drain.center().x - 0.2, drain.center().y - 0.3, BIAS_RISERS["PGATE"] + BIAS_RISER_WIDTH / 2, drain.center().y + 0.3)
    bias_tap_riser(top, "PGATE", drain.center().y - 0.3, drain.center().y + 0.3)
    pgate_bottom = drain.center().y - 0.3

    # Switch gate pull-down drain onto the SWG riser, which runs up to M16's gate
    drain = nmos["M20"][0][1]
    bias_widen(top, drain)
    bias_cut(top, "Via1", drain.center().x, drain.center().y)
    rect(top, "Metal2", drain.center().x - 0.2, drain.center().y - 0.3, BIAS_SWG_RISER[1], drain.center().y + 0.3)
    rect(top, "Metal2", BIAS_SWG_RISER[0], drain.center().y - 0.3, BIAS_SWG_RISER[1], series_y - 0.3)

    # Series switch in its own n-well on IREF
    y = series_y
    tracks = {"NGATE": (y + 0.3, y + 2.3), "IREF": (y + 7.0, y + 12.0)}
    series = bias_mos_row(top, "pmosHV", BIAS_LOGIC_PMOS_L, BIAS_SERIES_FINGER, y,
                          [(BIAS_SERIES_FINGERS, "IREF", "NGATE")], tracks, gate_below=True, x=x12)[0]
    bias_gate_strap(top, series[0] + 0.34, BIAS_SWG_RISER[1] + 0.05, y, True, vias=False)
    bias_cut(top, "Via1", sum(BIAS_SWG_RISER) / 2, y - 0.45)
    for net, (y1, y2) in tracks.items():
        rect(top, "Metal2", series[0], y1, series[1], y2)
    iref_tap = y + BIAS_SERIES_FINGER + 1.0
    device(top, "ntap1", {"w": (series[1] - series[0]) * 1e-6, "l": 1e-6}, series[0], iref_tap)
    via(top, "Metal1", series[0] + 0.3, iref_tap + 0.03, series[1] - 0.3, iref_tap + 0.97)
    rect(top, "NWell", series[0] - 0.62, y - 0.62, series[1] + 0.62, iref_tap + 1.24)
    text(top, "Metal2", "IREF", series[0] + 1.0, sum(tracks["IREF"]) / 2)

    # EN pull-down, its long gate strapped to VDD along the top
    y = pulldown_y
    strips, gate = bias_single(top, "nmosHV", BIAS_PULLDOWN_W, BIAS_PULLDOWN_L, BIAS_EN_RISER[0] + 0.1, y)
    top_edge = y + BIAS_PULLDOWN_W
    rect(top, "GatPoly", gate.left, top_edge + 0.1, gate.right, top_edge + 0.8)
    cuts(top, "Cont", gate.left + 0.2, top_edge + 0.37, gate.right - 0.45, top_edge + 0.53, 0.16, 0.34)
    rect(top, "Metal1", gate.left + 0.2, top_edge + 0.25, strips[1].left - 0.45, top_edge + 0.65)
    via_stack(top, "Metal1", "Metal3", riser[0], top_edge + 0.25, riser[1], top_edge + 0.65)
    bias_widen(top, strips[0])
    bias_cut(top, "Via1", strips[0].center().x, strips[0].center().y)
    rect(top, "Metal1", strips[1].left, strips[1].top, strips[1].right, top_tap + 0.5)

    # EN capacitor over the column. Its top plate reaches the EN riser on
    # Metal4 under its own plate, because TopMetal1 would cross M19's stack.
    x, y = BIAS_EN_CAP
    size = BIAS_EN_CAP_SIZE
    device(top, "cmim", {"w": size * 1e-6, "l": size * 1e-6}, x, y)
    strap = BIAS_EN_CAP_STRAP
    stack = BIAS_EN_CAP_STACK
    rect(top, "TopMetal1", x + size - 1.0, strap[0] - 0.75, stack[1], strap[1] + 0.75)
    via_stack(top, "Metal4", "TopMetal1", stack[0], strap[0] - 0.75, stack[1], strap[1] + 0.75)
    rect(top, "Metal4", BIAS_EN_RISER[0], strap[0], stack[0], strap[1])
    via_stack(top, "Metal2", "Metal4", BIAS_EN_RISER[0], strap[0], BIAS_EN_RISER[1], strap[1])

    # Its bottom plate down to the lower tie row
    rect(top, "Metal5", 19.5, vss_tap + 0.08, 23.5, y)
    via_stack(top, "Metal1", "Metal5", 19.5, vss_tap + 0.08, 23.5, vss_tap + 0.92)

    # Tie rows under the NMOS row and over the pull-down, out to the VSS riser
    for tap in (vss_tap, top_tap):
        bias_ptap(top, 0.3, tap, BIAS_COLUMN_RIGHT, tap + 1.0)
        rect(top, "Metal1", 0.38, tap + 0.08, BIAS_VSS_RISER[1], tap + 0.92)

    # Risers onto the NMOS array's NGATE band, upper PGATE track and lower VDD rail
    middle = BIAS_NMOS_MIDDLE
    bias_riser(top, "NGATE", nmos["M17"][0][1].center().y - 0.3, middle + BIAS_NMOS_TRACKS["NGATE"][1])
    bias_riser(top, "PGATE", pgate_bottom, middle + BIAS_NMOS_TRACKS["PGATE"][1])
    bias_riser(top, "VDD", middle - BIAS_NMOS_TRACKS["VDD"][1], top_edge + 0.65)
    return tracks["IREF"], series_y - 1.2


def bias_gate_resistor(top, iref, swg_foot):
    """R8 to R15 over the column, IREF and SWG dropped from the lower ends of
    the first and last segments onto the IREF track and the SWG riser."""
    x0, y = BIAS_GATE_CHAIN[0], BIAS_COLUMN_BASE + BIAS_GATE_CHAIN[1]
    width = BIAS_GATE_SEGMENT_W
    xs, lower, _ = bias_rhigh_row(top, width, BIAS_GATE_SEGMENT_L, BIAS_GATE_SEGMENTS, BIAS_GATE_PITCH,
                                  x0, y, first_upper=True)
    for x in (xs[0], xs[-1]):
        bias_cut(top, "Via1", x + width / 2, sum(lower) / 2)

    # IREF on Metal2 into the track
    rect(top, "Metal2", xs[0], iref[0], xs[0] + width, lower[1] + 0.03)

    # SWG on Metal3 over the pull-down and the switch, clear of the Metal2 tracks
    x1, x2 = BIAS_SWG_RISER
    rect(top, "Metal2", x1, y - 1.2, x2, lower[1] + 0.03)
    via(top, "Metal2", x1, y - 1.2, x2, y - 0.6)
    rect(top, "Metal3", x1, swg_foot, x2, y - 0.6)
    via(top, "Metal2", x1, swg_foot, x2, swg_foot + 0.6)


def bias_pull_gate(top, net, y, track):
    """A contacted poly tab under a pull's channel, fed by a Metal3 riser from
    a Metal2 track of the NMOS array."""
    x = BIAS_PULL_TAPS[net]
    rect(top, "GatPoly", x - 0.5, y - 0.8, x + 0.5, y - 0.1)
    cuts(top, "Cont", x - 0.4, y - 0.53, x + 0.4, y - 0.37, 0.16, 0.34)
    rect(top, "Metal1", x - 0.5, y - 1.45, x + 0.5, y - 0.25)
    via_stack(top, "Metal1", "Metal3", x - 0.5, y - 1.45, x + 0.5, y - 0.85)
    rect(top, "Metal3", x - 0.5, track[0], x + 0.5, y - 0.85)
    via(top, "Metal2", x - 0.5, track[0], x + 0.5, track[1])


def bias_trim_pulls(top):
    """M22 along the column's upper tie row and M21 beside it, their drains
    on the NMOS array's upper trim rails, which are extended to meet them."""
    base = BIAS_COLUMN_BASE
    y = base + BIAS_PULLS_Y
    middle = BIAS_NMOS_MIDDLE

    def rail(net):
        return bias_span(middle, BIAS_NMOS_TRACKS[net], True)

    def up_to_rail(strip, net):
        track = rail(net)
        centre = strip.center().x
        rect(top, "Metal1", centre - 0.155, strip.bottom, centre + 0.155, track[1])
        bias_cut(top, "Via1", centre, sum(track) / 2)
        rect(top, "Metal2", centre - 0.2, track[0], BIAS_NMOS_LEFT, track[1])

    # TRIM0 pull-down, source down to the tie row
    width, length = BIAS_TRIM_PULLDOWN
    (source, drain), _ = bias_single(top, "nmosHV", width, length, BIAS_PULLS_X["M22"], y)
    rect(top, "Metal1", source.left, base + BIAS_COLUMN_TAPS[1] + 0.5, source.right, source.top)
    up_to_rail(drain, "TRIM0")
    bias_pull_gate(top, "NGATE", y, rail("NGATE"))

    # TRIM1 pull-up in an n-well of its own on VDD, tied at the source end
    width, length = BIAS_TRIM_PULLUP
    x = BIAS_PULLS_X["M21"]
    (source, drain), _ = bias_single(top, "pmosHV", width, length, x, y)
    ntap = BIAS_PULLUP_NTAP
    device(top, "ntap1", {"w": 1e-6, "l": 1e-6}, ntap, y + width / 2 - 0.5)
    rect(top, "NWell", ntap - 0.24, y - 0.62, x, y + width + 0.62)
    rect(top, "Metal1", ntap + 0.5, y, source.right, y + width)
    up_to_rail(source, "VDD")
    up_to_rail(drain, "TRIM1")
    bias_pull_gate(top, "PGATE", y, rail("PGATE"))


def draw_bias(layout, top):
    # Reference units with their feed, enable devices at the NMOS array's left end
    first = BIAS_REFERENCE_LEFT + 1.6 + 3.5
    ref_left, ref_right, bus = bias_reference(top, first)
    feeds, lower, upper = bias_feed(top, first - BIAS_FEED_TO_UNITS - (BIAS_FEED_SEGMENTS - 1) * BIAS_FEED_PITCH)
    iref, swg_foot = bias_enable(top)
    bias_gate_resistor(top, iref, swg_foot)
    bias_trim_pulls(top)

    # REFBASE from the last segment to the base bus
    last = feeds[-1]
    rect(top, "Metal2", last + 0.02, BIAS_BASE_BUS[0], bus[0] + 1.0, lower[1] + 0.05)
    rect(top, "Via1", last + 0.405, lower[0] + 0.035, last + 0.595, lower[0] + 0.225)

    # VB from the first segment to the collector bus
    first = feeds[0]
    rect(top, "Metal1", first + 0.02, upper[1] - 0.05, first + 0.98, -1.3)
    via_stack(top, "Metal1", "TopMetal1", first - 0.7, -1.3, first + 1.7, 1.1)

    # PMOS mirror right of the reference, NMOS array under both
    stack_x = ref_right + 0.3
    right_end = BIAS_PMOS_LEFT + 71.0
    rows, taps = bias_pmos_array(top, stack_x, right_end)
    switches = bias_nmos_array(top, right_end)

    # VDD down the right end from the ntap rows to both gate rails
    vdd_x = right_end - 1.0
    lower_rail = bias_span(BIAS_NMOS_MIDDLE, BIAS_NMOS_TRACKS["VDD"], False)
    upper_rail = bias_span(BIAS_NMOS_MIDDLE, BIAS_NMOS_TRACKS["VDD"], True)
    vdd_top = rows[-1] + BIAS_PMOS_TRACKS["VDD"][1]
    rect(top, "Metal3", vdd_x, lower_rail[0], right_end, vdd_top)
    for y1, y2 in (lower_rail, upper_rail, (taps[0], taps[0] + 1.0)) + tuple(
            (y + BIAS_PMOS_TRACKS["VDD"][0], y + BIAS_PMOS_TRACKS["VDD"][1]) for y in rows):
        via(top, "Metal2", vdd_x, y1, right_end, y2)

    # PGATE from the mirror rows up to both PMOS rows, clear of every switch
    busy = [(x1 - 1.2, x2 + 1.2) for x1, x2 in switches]
    candidates = [snap(BIAS_PMOS_LEFT + 2.0 + k * 0.5) for k in range(int((vdd_x - BIAS_PMOS_LEFT - 4.0) / 0.5))]
    free = [x for x in candidates if all(not (x1 - 0.5 < x < x2 + 0.5) for x1, x2 in busy)]
    straps = [min(free, key=lambda x: abs(x - target)) for target in
              (BIAS_PMOS_LEFT + 12.0, (BIAS_PMOS_LEFT + vdd_x) / 2, vdd_x - 12.0)]
    pgate = [bias_span(BIAS_NMOS_MIDDLE, BIAS_NMOS_TRACKS["PGATE"], upper) for upper in (False, True)]
    pgate += [(y + BIAS_PMOS_TRACKS["PGATE"][0], y + BIAS_PMOS_TRACKS["PGATE"][1]) for y in rows]
    for x in straps:
        rect(top, "Metal3", x - 0.5, pgate[0][0], x + 0.5, pgate[-1][1])
        for y1, y2 in pgate:
            via(top, "Metal2", x - 0.5, y1, x + 0.5, y2)

    # Enable column risers onto the NMOS array's tracks
    ngate = BIAS_NMOS_TRACKS["NGATE"]
    bias_tap_riser(top, "NGATE", BIAS_NMOS_MIDDLE + ngate[0], BIAS_NMOS_MIDDLE + ngate[1])
    bias_tap_riser(top, "PGATE", *pgate[1])
    bias_tap_riser(top, "VDD", *lower_rail)

    # VSS from the upper tie row to the reference's left ptap column
    tie = bias_span(BIAS_NMOS_MIDDLE, BIAS_TIE_ROW, True)
    rect(top, "Metal1", ref_left + 0.08, tie[0] + 0.08, ref_left + 0.92, BIAS_SIDE_BOTTOM + 0.5)

    # VB: collector bus from the clamp's stack past the feed and the units to the PMOS drain stacks
    vb_top = rows[-1] + BIAS_PMOS_TRACKS["VB"][1]
    rect(top, "TopMetal1", BIAS_CLAMP_STACK[0], BIAS_COLLECTOR_BUS[0], stack_x + BIAS_VB_STACK, BIAS_COLLECTOR_BUS[1])
    rect(top, "TopMetal1", ref_right - 1.35, BIAS_COLLECTOR_BUS[0], stack_x + BIAS_VB_STACK, vb_top)
    text(top, "TopMetal1", "VB", stack_x + BIAS_VB_STACK / 2, (BIAS_COLLECTOR_BUS[1] + vb_top) / 2)

    # VB decoupling left of the reference, its bottom plate tied to the
    # reference's left ptap column along the ballast
    size = BIAS_CAP_SIZE
    device(top, "cmim", {"w": size * 1e-6, "l": size * 1e-6}, 0.6, BIAS_CAP_Y)
    top_y = BIAS_BALLAST_Y + BIAS_BALLAST_W
    rect(top, "Metal5", 0.6 + size, BIAS_BALLAST_Y, ref_left + 1.0, top_y)
    via_stack(top, "Metal3", "Metal5", ref_left, BIAS_BALLAST_Y, ref_left + 1.0, top_y)

    size = top.dbbox()
    print(f"brand_bias: {size.width():.1f} x {size.height():.1f} um, {size.width() * size.height():.0f} um2")


BLOCKS = {
    "brand_cell_a":   draw_cell_a,
    "brand_cell_b":   draw_cell_b,
    "brand_bias":     draw_bias,
    "brand_term_in":  draw_term_in,
    "brand_term_out": draw_term_out,
}


# ----------------------------------------------------------------------------
# LEF abstract
# ----------------------------------------------------------------------------

LEF_UNITS = 1000    # database units a micron, as in the kit's technology LEF

# Direction and use of each block's ports. VE, the cells' emitter return,
# carries the whole cell current and is joined to VSS in the top level.
CELL_PINS = {
    "IN":    ("INPUT",  "ANALOG"),
    "OUT":   ("OUTPUT", "ANALOG"),
    "VB":    ("INPUT",  "ANALOG"),
    "VE":    ("INOUT",  "GROUND"),
    "VSS":   ("INOUT",  "GROUND"),
}
PINS = {
    "brand_cell_a": CELL_PINS,
    "brand_cell_b": CELL_PINS,
    "brand_bias": {
        "IREF":  ("INPUT",  "ANALOG"),
        "TRIM1": ("INPUT",  "SIGNAL"),
        "TRIM0": ("INPUT",  "SIGNAL"),
        "EN":    ("INPUT",  "SIGNAL"),
        "VB":    ("OUTPUT", "ANALOG"),
        "VDD":   ("INOUT",  "POWER"),
        "VSS":   ("INOUT",  "GROUND"),
    },
    "brand_term_in": {
        "IN":    ("INOUT",  "ANALOG"),
        "VSS":   ("INOUT",  "GROUND"),
    },
    "brand_term_out": {
        "IN":    ("INOUT",  "ANALOG"),
        "VDD":   ("INOUT",  "POWER"),
        "VSS":   ("INOUT",  "GROUND"),
    },
}


def drawn_metal(cell):
    """Merged drawing shapes of every metal, subcells included."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        found[metal] = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index)).merged()
    return found


def port_labels(cell):
    """(text, metal, point) of every text on a metal layer of the cell itself."""
    layout = cell.layout()
    numbers = {LAYERS[metal][0]: metal for metal in METALS}
    found = []
    for index in layout.layer_indexes():
        metal = numbers.get(layout.get_info(index).layer)
        if metal is None:
            continue
        for shape in cell.shapes(index).each(pya.Shapes.STexts):
            found.append((shape.text_string, metal, pya.Point(shape.text.x, shape.text.y)))
    return found


def abstract(cell, pins):
    """Pin pieces of each port and the obstruction left on each metal.

    A pin is every merged piece of metal that one of its labels sits on, and
    the rest of that metal is obstruction.
    """
    dbu = cell.layout().dbu
    metals = drawn_metal(cell)
    pieces = {name: [] for name in pins}
    for text, metal, point in port_labels(cell):
        # A label of an inner net only names it. Its metal stays obstruction,
        # and a port missing from PINS is caught by the lef check.
        if text not in pins:
            print(f"{cell.name}: the label {text} on {metal} is no port in PINS, so it gets no PIN")
            continue
        hit = [polygon for polygon in metals[metal].each() if polygon.inside(point)]
        if not hit:
            sys.exit(f"{cell.name}: the label {text} at {point.x * dbu:g}, {point.y * dbu:g} um lies on no {metal}")
        pieces[text] += [(metal, polygon) for polygon in hit if (metal, polygon) not in pieces[text]]
    missing = [name for name, found in pieces.items() if not found]
    if missing:
        sys.exit(f"{cell.name}: no label on metal for {', '.join(missing)}")

    obstructions = {}
    for metal, region in metals.items():
        pinned = pya.Region([polygon for found in pieces.values() for layer, polygon in found if layer == metal])
        obstructions[metal] = region - pinned
    return pieces, obstructions


def outline(cell):
    """Bounding box of all that is drawn, widened to the manufacturing grid."""
    box = cell.bbox()
    grid = round(GRID / cell.layout().dbu)
    return pya.Box(math.floor(box.left / grid) * grid, math.floor(box.bottom / grid) * grid,
                   math.ceil(box.right / grid) * grid, math.ceil(box.top / grid) * grid)


def microns(dbu, *values):
    return " ".join(f"{value * dbu:.3f}".rstrip("0").rstrip(".") for value in values)


def lef_shapes(polygon, dbu, indent):
    """A merged piece as horizontal trapezoids, which are RECTs where the piece is Manhattan."""
    lines = []
    for piece in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {microns(dbu, box.left, box.bottom, box.right, box.top)} ;")
        else:
            points = " ".join(microns(dbu, point.x, point.y) for point in piece.each_point())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(cell, pins):
    dbu = cell.layout().dbu
    pieces, obstructions = abstract(cell, pins)
    box = outline(cell)

    # Header and outline. Shapes keep the layout's own coordinates, so ORIGIN
    # moves the lower left corner of the outline to the placement point.
    # A turned block would lie across the npn13G2 units of the others, so
    # only mirror images are allowed.
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {LEF_UNITS} ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {microns(dbu, -box.left, -box.bottom)} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {microns(dbu, box.width())} BY {microns(dbu, box.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    # Pins, one PORT a piece of metal
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, polygon in pieces[name]:
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += lef_shapes(polygon, dbu, "        ")
            lines.append("    END")
        lines.append(f"  END {name}")

    # Every other metal
    covered = {metal: region for metal, region in obstructions.items() if not region.is_empty()}
    if covered:
        lines.append("  OBS")
        for metal, region in covered.items():
            lines.append(f"    LAYER {metal} ;")
            for polygon in region.each():
                lines += lef_shapes(polygon, dbu, "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell, pins, path):
    text = lef_text(cell, pins)
    with open(path, "w") as file:
        file.write(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    names = os.environ.get("BRAND_CELLS", " ".join(BLOCKS)).split()
    os.makedirs(OUT, exist_ok=True)
    os.makedirs(LEF_OUT, exist_ok=True)
    for name in names:
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name)
        BLOCKS[name](layout, top)
        layout.write(os.path.join(OUT, name + ".gds"))
        print(f"wrote {OUT}/{name}.gds")
        write_lef(top, PINS[name], os.path.join(LEF_OUT, name + ".lef"))
        print(f"wrote {LEF_OUT}/{name}.lef")


if __name__ == "__main__":
    main()
