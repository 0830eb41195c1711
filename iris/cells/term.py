"""iris_term: the on-die termination, one rsil leg of 50 ohm at tt from each pad to VDD.

The two legs stand side by side with their pad heads on the bottom edge and their VDD heads
joined at the top. Each leg carries the whole tail current of a TX lane (5.0 mA at the top of
its window), so the legs are wide enough for the contacts of their heads, and every head has a
Via1 array and a full via stack up to its pin on Metal5.
"""

import klayout.db as db

from iris import pcells
from iris.layers import METAL1, PR_BOUNDARY, drawing

NAME = "iris_term"

PINS = {
    "PADP": ("INOUT", "SIGNAL"),
    "PADN": ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# rsil legs: width and length in um, and the left edge of each
LEG_WIDTH = 6.5
LEG_LENGTH = 43.85
LEGS = {"PADP": 2.5, "PADN": 11.0}
LEG_Y = 3.0

WIDTH = 20.0
HEIGHT = 49.25

# the VDD head's metal reaches past the kit's head, away from the body, for its vias
HEAD_REACH = 1.93
METAL5 = drawing("Metal5")

# substrate ties on three sides
VSS_STRIPS = ((0.5, 0.3, 19.5, 0.8), (0.5, 0.8, 1.0, 46.75), (19.0, 0.8, 19.5, 46.75))
VSS_PIN = (0.5, 42.25, 1.0, 46.75)

# Metal1 beside a line wider than 0.3 um, over a run of more than 1.0 um (M1.e in the SG13G2
# layout rules): each pad head runs 6.46 um along the bottom strip's Metal1
M1_WIDE_SPACE = 0.22
PAD_HEAD_BOTTOM = VSS_STRIPS[0][3] + M1_WIDE_SPACE


def build(layout):
    pcells.load()
    cell = layout.create_cell(NAME)
    pen = pcells.Pen(layout, cell)
    pen.rect(PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)

    for strip in VSS_STRIPS:
        pcells.tap(pen, "ptap1", *strip)
    pcells.metal2_pad(pen, *VSS_PIN)
    pen.label("VSS", "Metal2", *VSS_PIN)

    top = LEG_Y + LEG_LENGTH
    for net, x in LEGS.items():
        leg = pcells.kit_device(layout, "rsil", w=f"{LEG_WIDTH:.3f}u", l=f"{LEG_LENGTH:.3f}u")
        heads = sorted((shape.dbox for shape in leg.shapes(layout.layer(*METAL1)).each()), key=lambda box: box.bottom)
        if len(heads) != 2 or heads[0].top > 0 or heads[1].bottom < LEG_LENGTH:
            raise RuntimeError(f"rsil drew its heads at {heads}")
        pen.place(leg, x, LEG_Y)
        low, high = heads[0].moved(db.DVector(x, LEG_Y)), heads[1].moved(db.DVector(x, LEG_Y))

        # pad head: Via1 below the head, Metal2 to Metal5 down to the bottom edge
        pen.rect(METAL1, low.left, PAD_HEAD_BOTTOM, low.right, low.top)
        pcells.via_stack(pen, low.left, PAD_HEAD_BOTTOM, low.right, low.top - 0.48, "Metal1", "Metal2")
        pcells.via_stack(pen, low.left, 0.0, low.right, low.top - 0.48, "Metal2", "Metal5")
        pen.label(net, "Metal5", low.left, 0.0, low.right, low.top - 0.48)

        # VDD head
        pen.rect(METAL1, high.left, high.bottom, high.right, high.bottom + HEAD_REACH)
        pcells.via_stack(pen, high.left, high.bottom + 0.48, high.right, high.bottom + HEAD_REACH, "Metal1", "Metal5")

    # centre tap
    first, last = min(LEGS.values()), max(LEGS.values()) + LEG_WIDTH
    vdd = (first, top + 0.55, last, top + 0.07 + HEAD_REACH)
    pen.rect(METAL5, *vdd)
    pen.label("VDD", "Metal5", *vdd)
    return cell
