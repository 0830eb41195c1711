"""iris_clamp_lv: the 80 x 180 um power-rail clamp tile, iris_clamp_det driving 16 clamp fingers."""

import klayout.db as db

from iris import pcells, template
from iris.cells import clamp_det, clamp_finger
from iris.layers import PIN, PR_BOUNDARY, ROUTING, TEXT, TOPVIA2, drawing
from iris.pcells import Pen

NAME = "iris_clamp_lv"

PINS = {
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}

# inner nets labelled in the top cell, so that benches can probe them under a layout fault
FINGER_COUNT = 16
MID_POINTS = {"mid1": (9.09, 10.8), "mid2": (9.09, 19.26)}
DET_NETS = ("a", "b", "e", "k", "n1", "n3", "r", "u", "v")
NETS = ("c", "d", "f") + tuple(f"xdet_{net}" for net in DET_NETS) + tuple(
    f"xf{index}_{mid}" for index in range(1, FINGER_COUNT + 1) for mid in MID_POINTS)

COLUMNS = 4
FINGER_WIDTH = 18.18
FINGER_HEIGHT = 29.09
LEFT = 3.64

# finger rows: bottom edge and whether the row is mirrored (drain bus at the bottom)
ROWS = ((8.0, False), (40.0, False), (70.0, False), (100.0, True))

# finger pins, in the finger's own um
BUS_X = (3.84, 14.34)
STACK_X = (3.84, 9.0)
STRAP_X = (9.5, 14.34)
SOURCE_Y = (0.15, 3.39)
DRAIN_Y = (26.66, 28.94)
GATE_LINES = {"f": (2.24, 2.54), "d": (1.69, 1.99), "c": (1.14, 1.44)}

# gate buses on Metal3 (offsets from the row's source edge) and trunks on Metal4
BUS_OFFSETS = {"f": 5.0, "d": 5.9, "c": 6.8}
BUS_WIDTH = 0.4
TRUNK_X = {"f": 37.2, "d": 38.4, "c": 39.6}
TRUNK_WIDTH = 0.6

DET_ORIGIN = (4.0, 131.0)

# Straps for the bus that lies under the wrong rail: the first row's drain
# goes up to iovdd, and the third row's source goes down to iovss from the
# gaps between fingers, which it shares in pairs.
DRAIN_LANDING = {0: (66.0, 69.0)}
SOURCE_GAPS = {2: ((18.5, 21.5), (18.5, 21.5), (54.8, 57.9), (54.8, 57.9))}
SOURCE_LANDING = (56.0, 59.5)
SOURCE_TOP_LANDING = (126.0, 128.6)
DET_IOVDD_LANDING = (115.0, 119.0)

# Metal5 bridges across the gaps between the bands of one rail, in each column over
# STACK_X, so that each rail is one piece of metal inside the tile
BRIDGES = (((30.0, 32.5), (34.5, 36.5)), ((88.5, 91.5), (93.5, 96.0)))


def wells():
    """The junction diodes of the tile's wells as (model, nets, w, l), on the flat netlist's net names."""
    frame = pcells.measure_iso_nmos(clamp_finger.FINGERS, clamp_finger.FINGER_WIDTH)
    found = []
    for index in range(1, FINGER_COUNT + 1):
        for pwell in ("iovss", f"xf{index}_mid1", f"xf{index}_mid2"):
            found.append(("isolbox", (pwell, "iovdd", "iovss"), frame.width, frame.height))
    for model, nets, width, length in clamp_det.wells():
        found.append((model, tuple(net if net in clamp_det.PINS else f"xdet_{net}" for net in nets), width, length))
    return found


def _row_rect(row, x1, x2, y1, y2, column):
    """A rectangle given in a finger's own um, placed in the tile."""
    bottom, mirrored = ROWS[row]
    left = LEFT + column * FINGER_WIDTH
    if mirrored:
        y1, y2 = FINGER_HEIGHT - y2, FINGER_HEIGHT - y1
    return (round(left + x1, 3), round(bottom + y1, 3), round(left + x2, 3), round(bottom + y2, 3))


def _in_band(rect, bands):
    return any(low <= rect[1] and rect[3] <= high for low, high in bands)


def _pin_boxes(layout, cell):
    """Pin rectangles of a cell by label, from its Metal2 pin and text layers."""
    pin_layer = layout.layer(ROUTING["Metal2"], PIN)
    text_layer = layout.layer(ROUTING["Metal2"], TEXT)
    boxes = [shape.dbox for shape in cell.shapes(pin_layer).each()]
    found = {}
    for shape in cell.shapes(text_layer).each():
        where = shape.dtext.trans.disp
        for box in boxes:
            if box.contains(db.DPoint(where.x, where.y)):
                found[shape.dtext.string] = box
    return found


METAL3 = drawing("Metal3")
METAL4 = drawing("Metal4")


def _rails(pen, rails, width):
    for name in rails["names"]:
        rail = rails[name]
        for layer in ("TopMetal1", "TopMetal2"):
            for low, high in rail[layer]:
                pen.rect(drawing(layer), 0, low, width, high)
                pen.label(name, layer, 0, low, width, high)
        for low, high in _overlaps(rail["TopMetal1"], rail["TopMetal2"]):
            layer, size, space, array_space, enclosure = pcells.VIAS["TopMetal1"]
            pcells.cut_array(pen, TOPVIA2, 0, low, width, high, size, space, enclosure, array_space)


def _overlaps(first, second):
    for low1, high1 in first:
        for low2, high2 in second:
            low, high = max(low1, low2), min(high1, high2)
            if high > low:
                yield low, high


def build(layout):
    numbers = template.load()
    width, height = numbers["tile"]["pitch"], numbers["tile"]["height"]
    rails = numbers["rails"]
    iovdd = rails["iovdd"]["TopMetal1"]
    iovss = rails["iovss"]["TopMetal1"]
    cell = layout.create_cell(NAME)
    pen = Pen(layout, cell)

    # fingers
    finger = layout.cell(clamp_finger.NAME) or clamp_finger.build(layout)
    for bottom, mirrored in ROWS:
        for column in range(COLUMNS):
            x = LEFT + column * FINGER_WIDTH
            if mirrored:
                where = db.DTrans(db.DTrans.M0, db.DVector(x, bottom + FINGER_HEIGHT))
            else:
                where = db.DTrans(db.DVector(x, bottom))
            cell.insert(db.DCellInstArray(finger.cell_index(), where))

    # sources and drains up to the rails
    for row in range(len(ROWS)):
        for column in range(COLUMNS):
            if row in SOURCE_GAPS:
                bus = _row_rect(row, *BUS_X, *SOURCE_Y, column)
                gap_left, gap_right = SOURCE_GAPS[row][column]
                pcells.via_stack(pen, *bus, "Metal2", "Metal3")
                pen.rect(METAL3, min(bus[0], gap_left), bus[1], max(bus[2], gap_right), bus[3])
                pcells.via_stack(pen, gap_left, bus[1], gap_right, bus[3], "Metal3", "Metal5")
                low, high = SOURCE_LANDING
                top_low, top_high = SOURCE_TOP_LANDING
                pen.rect(drawing("Metal5"), gap_left, low, gap_right, top_high)
                pcells.via_stack(pen, gap_left, low, gap_right, high, "Metal5", "TopMetal1")
                pcells.via_stack(pen, gap_left, top_low, gap_right, top_high, "Metal5", "TopMetal1")
            else:
                source = _row_rect(row, *STACK_X, *SOURCE_Y, column)
                pcells.via_stack(pen, *_clip(source, iovss), "Metal2", "TopMetal1")

            drain = _row_rect(row, *STACK_X, *DRAIN_Y, column)
            if _in_band(drain, iovdd):
                pcells.via_stack(pen, *drain, "Metal2", "TopMetal1")
                continue
            low, high = DRAIN_LANDING[row]
            strap = _row_rect(row, *STRAP_X, *DRAIN_Y, column)
            pcells.via_stack(pen, *strap, "Metal2", "Metal5")
            pen.rect(drawing("Metal5"), strap[0], min(strap[1], low), strap[2], max(strap[3], high))
            pcells.via_stack(pen, strap[0], low, strap[2], high, "Metal5", "TopMetal1")

    # bridges between the bands of each rail
    for column in range(COLUMNS):
        for lower, upper in BRIDGES:
            x1 = LEFT + column * FINGER_WIDTH + STACK_X[0]
            x2 = LEFT + column * FINGER_WIDTH + STACK_X[1]
            pen.rect(drawing("Metal5"), x1, lower[0], x2, upper[1])
            pcells.via_stack(pen, x1, lower[0], x2, lower[1], "Metal5", "TopMetal1")
            pcells.via_stack(pen, x1, upper[0], x2, upper[1], "Metal5", "TopMetal1")

    # gate buses to the trunks
    trunk_low, trunk_high = None, None
    for row, (bottom, mirrored) in enumerate(ROWS):
        for net, offset in BUS_OFFSETS.items():
            y = bottom + (FINGER_HEIGHT - offset if mirrored else offset)
            y1, y2 = round(y - BUS_WIDTH / 2, 3), round(y + BUS_WIDTH / 2, 3)
            pen.rect(METAL3, LEFT, y1, width - LEFT, y2)
            for column in range(COLUMNS):
                x1, x2 = GATE_LINES[net]
                line = _row_rect(row, x1, x2, 0, 0, column)
                _cuts(pen, "Metal2", line[0], y1, line[2], y2)
            x = TRUNK_X[net]
            pcells.via_stack(pen, x - TRUNK_WIDTH / 2, y1, x + TRUNK_WIDTH / 2, y2, "Metal3", "Metal4")
            trunk_low = y1 if trunk_low is None else min(trunk_low, y1)
            trunk_high = y2 if trunk_high is None else max(trunk_high, y2)
    for net, x in TRUNK_X.items():
        pen.rect(METAL4, x - TRUNK_WIDTH / 2, trunk_low, x + TRUNK_WIDTH / 2, trunk_high)

    # detection circuit
    detector = layout.cell(clamp_det.NAME) or clamp_det.build(layout)
    pen.place(detector, *DET_ORIGIN)
    pins = {name: box.moved(db.DVector(*DET_ORIGIN)) for name, box in _pin_boxes(layout, detector).items()}
    missing = set(clamp_det.PINS) - set(pins)
    if missing:
        raise RuntimeError(f"{clamp_det.NAME} has no Metal2 pin for {', '.join(sorted(missing))}")
    for net, x in TRUNK_X.items():
        box = pins[net]
        if not (box.left <= x - TRUNK_WIDTH / 2 and x + TRUNK_WIDTH / 2 <= box.right):
            raise RuntimeError(f"{clamp_det.NAME} pin {net} at {box} is not under its trunk at x = {x}")
        pcells.via_stack(pen, box.left, box.bottom, box.right, box.top, "Metal2", "Metal4")
        pen.rect(METAL4, x - TRUNK_WIDTH / 2, trunk_high, x + TRUNK_WIDTH / 2, box.top)
    box = pins["iovss"]
    pcells.via_stack(pen, *_clip((box.left, box.bottom, box.right, box.top), iovss), "Metal2", "TopMetal1")
    box = pins["iovdd"]
    pcells.via_stack(pen, box.left, box.bottom, box.right, box.top, "Metal2", "Metal5")
    low, high = DET_IOVDD_LANDING
    pen.rect(drawing("Metal5"), box.left, low, box.right, box.top)
    pcells.via_stack(pen, box.left, low, box.right, high, "Metal5", "TopMetal1")

    # inner net labels
    for net, x in TRUNK_X.items():
        _net_label(pen, net, "Metal4", x, (trunk_low + trunk_high) / 2)
    for row in range(len(ROWS)):
        for column in range(COLUMNS):
            index = row * COLUMNS + column + 1
            for mid, (x, y) in MID_POINTS.items():
                point = _row_rect(row, x, x, y, y, column)
                _net_label(pen, f"xf{index}_{mid}", "Metal2", point[0], point[1])
    points = clamp_det.node_points()
    for net in DET_NETS:
        x, y = points[net]
        _net_label(pen, f"xdet_{net}", clamp_det.NODE_LAYER, DET_ORIGIN[0] + x, DET_ORIGIN[1] + y)

    # rails over everything
    _rails(pen, rails, width)
    pen.rect(PR_BOUNDARY, 0, 0, width, height)
    return cell


def _net_label(pen, name, metal, x, y):
    where = db.DTrans(db.DVector(x, y) + pen.shift)
    pen.cell.shapes(pen.layout.layer(ROUTING[metal], TEXT)).insert(db.DText(name, where))


def _cuts(pen, metal, x1, y1, x2, y2):
    """One cut array from a metal to the next, where both metals are already drawn."""
    layer, size, space, array_space, enclosure = pcells.VIAS[metal]
    pcells.cut_array(pen, layer, x1, y1, x2, y2, size, space, enclosure, array_space)


def _clip(rect, bands):
    """The part of a rectangle under the rail band it overlaps most."""
    x1, y1, x2, y2 = rect
    best = max(bands, key=lambda band: min(y2, band[1]) - max(y1, band[0]))
    low, high = max(y1, best[0]), min(y2, best[1])
    if high - low < 1.0:
        raise RuntimeError(f"stack at {rect} has under 1 um below a rail")
    return (x1, low, x2, high)
