# ----------------------------------------------------------------------------
# brand_layout.py    Layout of the BRAND core blocks
# ----------------------------------------------------------------------------
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/brand_layout.py
import os
import sys

import pya

OUT = "build/gds"


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def draw_cell_a(layout, top):
    raise NotImplementedError("brand_cell_a is not drawn yet")


def draw_cell_b(layout, top):
    raise NotImplementedError("brand_cell_b is not drawn yet")


def draw_bias(layout, top):
    raise NotImplementedError("brand_bias is not drawn yet")


# ----------------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------------

# Bar lengths in um, as in the schematics
TERM_IN_BAR_LENGTH  = 3.965
TERM_OUT_BAR_LENGTH = 3.755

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
