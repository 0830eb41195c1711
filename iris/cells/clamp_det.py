"""iris_clamp_det: placeholder outline with the pins the clamp tile expects."""

from iris.layers import PR_BOUNDARY
from iris.pcells import Pen

NAME = "iris_clamp_det"

PINS = {
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "c": ("OUTPUT", "SIGNAL"),
    "d": ("OUTPUT", "SIGNAL"),
    "f": ("OUTPUT", "SIGNAL"),
}

NODE_LAYER = "Metal2"
NODE_POINTS = {"a": (1.0, 10.0), "e": (2.0, 10.0), "k": (3.0, 10.0)}

WIDTH = 72.0
HEIGHT = 46.5

PIN_BOXES = {
    "iovss": (20.0, 0.3, 30.0, 2.5),
    "iovdd": (63.68, 0.3, 68.52, 2.5),
    "f": (32.8, 0.3, 33.6, 1.3),
    "d": (34.0, 0.3, 34.8, 1.3),
    "c": (35.2, 0.3, 36.0, 1.3),
}


def build(layout):
    cell = layout.create_cell(NAME)
    pen = Pen(layout, cell)
    for name, box in PIN_BOXES.items():
        pen.rect((10, 0), *box)
        pen.label(name, "Metal2", *box)
    for x, y in NODE_POINTS.values():
        pen.rect((10, 0), x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    pen.rect(PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell
