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


def draw_term_in(layout, top):
    raise NotImplementedError("brand_term_in is not drawn yet")


def draw_term_out(layout, top):
    raise NotImplementedError("brand_term_out is not drawn yet")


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
