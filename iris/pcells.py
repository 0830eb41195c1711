"""Our own PCell library IRIS on klayout.db, built around the kit's SG13_dev devices."""

import math
from dataclasses import dataclass

import klayout.db as db

from iris import kit
from iris.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, NBULAY, NWELL, ROUTING, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3,
                         VIA4, drawing, pin, text)

LIBRARY = "IRIS"

# rule values used below, from the SG13G2 layout rules
VIA1_SIZE = 0.19
VIA1_SPACE = 0.22
VIA1_ENCLOSURE = 0.05
TAP_WIDTH = 0.36
TAP_GAP = 0.45
RING_WIDTH = 1.05
RING_GAP = 0.65
RING_TAP_INSET = 0.24
NBULAY_INSET = 0.40

# iso_nmos wiring: x from the device's left edge, y from the top of the fingers
# (the source bus from the bottom of the fingers)
SOURCE_BUS = (-0.5 - TAP_WIDTH, -0.5)
DRAIN_BUS = (0.85, 1.35)
GATE_PAD = (-1.0, 0.31, -0.71, 0.61)
INNER_TOP = 0.9
GATE_BAR_TOP = 0.62

# iso_pmos and mos_cap. The kit's ntap1 draws nBuLay 0.24 um around its Activ, so we make the strips
# 0.52 um wide to give the 1 um of NBL.a. The wider gap keeps the notch between the nBuLay of the two
# side strips at 1.5 um (NBL.b) down to one finger of 0.13 um.
GRID = 0.005
NTAP_WIDTH = 0.52
PMOS_TAP_GAP = 0.60
WELL_TAP_ENCLOSURE = 0.24
WELL_TOP = 0.31
MIN_LENGTH = 0.13
PMOS_MIN_FINGER = 0.39
CAP_MIN_FINGER = 0.30
CAP_GATE_END = 0.24

# the iso_nmos gate pad holds 0.087 um2 of Metal2 and needs a line to meet Mn.d (0.144 um2),
# so the iso_pmos pad is wider and stands on its own
PMOS_GATE_PAD = (-1.2, 0.31, -0.71, 0.61)

# rhigh as the kit's ngspice model computes it at 27 C. The model's subcircuit passes w - 0.04 um
# and its r3_cmc card narrows that by another 0.04 um (xw), so a 0.5 um resistor comes out 9 %
# above the value that the kit's PCell writes in its label.
RHIGH_MIN_WIDTH = 0.50
RHIGH_MIN_LENGTH = 0.96
RHIGH_SPACE = 0.18
RHIGH_SHEET = 1360.0
RHIGH_HEAD = 80.0
RHIGH_BEND_NARROWING = 0.04
RHIGH_NARROWING = 0.08
RHIGH_KAPPA = 1.85
RHIGH_PAD_REACH = 0.30

# via stacks: the cut above each metal as (layer, size, space, space in a large array, enclosure)
VIAS = {
    "Metal1": (VIA1, 0.19, 0.22, 0.29, 0.05),
    "Metal2": (VIA2, 0.19, 0.22, 0.29, 0.05),
    "Metal3": (VIA3, 0.19, 0.22, 0.29, 0.05),
    "Metal4": (VIA4, 0.19, 0.22, 0.29, 0.05),
    "Metal5": (TOPVIA1, 0.42, 0.42, 0.42, 0.42),
    "TopMetal1": (TOPVIA2, 0.90, 1.06, 1.06, 0.50),
}
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
               "TopMetal1": 1.64, "TopMetal2": 2.00}
METAL_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}


class Pen:
    """Draws rectangles in um into one cell, from an origin of its own."""

    def __init__(self, layout, cell, origin=(0.0, 0.0)):
        self.layout = layout
        self.cell = cell
        self.shift = db.DVector(*origin)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2).moved(self.shift))

    def cuts(self, layer, x1, y1, x2, y2, size, space, enclosure):
        """Fill a rectangle with a centred array of square cuts."""
        for x in _positions(x1 + enclosure, x2 - enclosure, size, space):
            for y in _positions(y1 + enclosure, y2 - enclosure, size, space):
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.cuts(VIA1, x1, y1, x2, y2, VIA1_SIZE, VIA1_SPACE, VIA1_ENCLOSURE)

    def place(self, child, x, y):
        where = db.DTrans(db.DVector(x, y) + self.shift)
        self.cell.insert(db.DCellInstArray(child.cell_index(), where))

    def label(self, name, metal, x1, y1, x2, y2):
        """A pin shape with its text, on a routing layer named as in the technology LEF."""
        self.rect(pin(metal), x1, y1, x2, y2)
        centre = db.DBox(x1, y1, x2, y2).moved(self.shift).center()
        where = db.DTrans(db.DVector(centre.x, centre.y))
        self.cell.shapes(self.layout.layer(*text(metal))).insert(db.DText(name, where))


def _positions(low, high, size, space):
    """Left edges of as many cuts as fit between low and high, centred."""
    count = int((high - low + space) / (size + space) + 1e-9)
    if count < 1:
        raise ValueError(f"no cut of {size} um fits in {high - low:.3f} um")
    used = count * size + (count - 1) * space
    start = low + (high - low - used) / 2
    return [round(start + n * (size + space), 3) for n in range(count)]


def _grid_positions(low, high, size, space):
    """As _positions, but with the first cut moved down onto the 5 nm grid."""
    count = len(_positions(low, high, size, space))
    used = count * size + (count - 1) * space
    start = low + math.floor(round((high - low - used) / 2 / GRID, 6)) * GRID
    return [round(start + n * (size + space), 3) for n in range(count)]


def cut_array(pen, layer, x1, y1, x2, y2, size, space, enclosure, array_space=None):
    """Centred square cuts on the grid. An array of more than three rows and columns takes array_space (V1.b1)."""
    columns = _grid_positions(x1 + enclosure, x2 - enclosure, size, space)
    rows = _grid_positions(y1 + enclosure, y2 - enclosure, size, space)
    if array_space and len(columns) > 3 and len(rows) > 3:
        columns = _grid_positions(x1 + enclosure, x2 - enclosure, size, array_space)
        rows = _grid_positions(y1 + enclosure, y2 - enclosure, size, array_space)
    for x in columns:
        for y in rows:
            pen.rect(layer, x, y, x + size, y + size)


def metal2_pad(pen, x1, y1, x2, y2):
    """Metal1 and Metal2 over one rectangle, joined by Via1."""
    pen.rect(METAL1, x1, y1, x2, y2)
    layer, size, space, array_space, enclosure = VIAS["Metal1"]
    cut_array(pen, layer, x1, y1, x2, y2, size, space, enclosure, array_space)
    pen.rect(METAL2, x1, y1, x2, y2)


def via_stack(pen, x1, y1, x2, y2, bottom, top):
    """Every routing metal from bottom to top over one rectangle, joined by cut arrays."""
    names = list(ROUTING)
    if bottom not in ROUTING or top not in ROUTING or names.index(bottom) >= names.index(top):
        raise ValueError(f"no via stack runs from {bottom} up to {top}")
    metals = names[names.index(bottom):names.index(top) + 1]
    width, height = x2 - x1, y2 - y1
    for metal in metals:
        if min(width, height) < METAL_WIDTH[metal] - 1e-9 or width * height < METAL_AREA.get(metal, 0) - 1e-9:
            raise ValueError(f"{width:.3f} x {height:.3f} um is too small for {metal}")

    for metal in metals:
        pen.rect(drawing(metal), x1, y1, x2, y2)
    for metal in metals[:-1]:
        layer, size, space, array_space, enclosure = VIAS[metal]
        cut_array(pen, layer, x1, y1, x2, y2, size, space, enclosure, array_space)


def kit_device(layout, name, **params):
    kit.load_device_library()
    return layout.create_cell(name, "SG13_dev", params)


def tap(pen, kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 of the kit covering one rectangle, with Metal1 over its whole area."""
    device = kit_device(pen.layout, kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    drawn = device.dbbox_per_layer(pen.layout.layer(*ACTIV))
    if drawn != db.DBox(0, 0, x2 - x1, y2 - y1):
        raise RuntimeError(f"{kind} drew its Activ at {drawn} for {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pen.place(device, x1, y1)
    pen.rect(METAL1, x1, y1, x2, y2)


@dataclass
class IsoNmosFrame:
    """Where the parts of an isolated NMOS lie, in um from the ring's outer lower-left corner."""

    width: float
    height: float
    device_x: float
    device_y: float
    activ_width: float
    finger_width: float
    source_bus: tuple
    drain_bus: tuple
    gate_pad: tuple
    ring_top: tuple


def iso_nmos_frame(finger_width, activ_width):
    tap_outer = TAP_GAP + TAP_WIDTH
    inner_left = -(tap_outer + RING_GAP)
    inner_right = activ_width - inner_left
    inner_bottom = SOURCE_BUS[0] - RING_GAP
    inner_top = finger_width + INNER_TOP
    device_x = -(inner_left - RING_WIDTH)
    device_y = -(inner_bottom - RING_WIDTH)
    width = inner_right - inner_left + 2 * RING_WIDTH
    height = inner_top - inner_bottom + 2 * RING_WIDTH

    def at(x1, y1, x2, y2):
        return (round(x1 + device_x, 3), round(y1 + device_y, 3), round(x2 + device_x, 3), round(y2 + device_y, 3))

    pad_left, pad_bottom, pad_right, pad_top = GATE_PAD
    return IsoNmosFrame(
        width=round(width, 3),
        height=round(height, 3),
        device_x=round(device_x, 3),
        device_y=round(device_y, 3),
        activ_width=activ_width,
        finger_width=finger_width,
        source_bus=at(-tap_outer, SOURCE_BUS[0], activ_width + tap_outer, SOURCE_BUS[1]),
        drain_bus=at(0.0, finger_width + DRAIN_BUS[0], activ_width, finger_width + DRAIN_BUS[1]),
        gate_pad=at(pad_left, finger_width + pad_bottom, pad_right, finger_width + pad_top),
        ring_top=(0.0, round(height - RING_WIDTH, 3), round(width, 3), round(height, 3)),
    )


def _kit_nmos(layout, fingers, finger_width, length):
    if fingers < 2 or fingers % 2:
        raise ValueError("the finger count must be even, so that both outer strips are sources")
    device = kit_device(layout, "nmos", w=f"{finger_width * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    activ = device.dbbox_per_layer(layout.layer(*ACTIV))
    if activ.left != 0 or activ.bottom != 0 or abs(activ.height() - finger_width) > layout.dbu / 2:
        raise RuntimeError(f"nmos drew its Activ at {activ}")
    return device


def measure_iso_nmos(fingers, finger_width, length=0.13):
    """The frame of an isolated NMOS, without drawing it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    device = _kit_nmos(scratch, fingers, finger_width, length)
    return iso_nmos_frame(finger_width, device.dbbox_per_layer(scratch.layer(*ACTIV)).width())


def draw_iso_nmos(layout, cell, fingers, finger_width, length=0.13):
    """sg13_lv_nmos in its own isolated PWell: ptap1 inside tied to the source, NWell and nBuLay ring tied by ntap1."""
    device = _kit_nmos(layout, fingers, finger_width, length)
    activ_width = device.dbbox_per_layer(layout.layer(*ACTIV)).width()
    frame = iso_nmos_frame(finger_width, activ_width)
    full = Pen(layout, cell)
    pen = Pen(layout, cell, (frame.device_x, frame.device_y))
    pen.place(device, 0, 0)

    strips, gates = strips_and_gates(layout, device, "nmos", fingers)
    w = finger_width

    # ptap1 around three sides, tied to the source bus
    tap(full, "ptap1", *frame.source_bus)
    tap(pen, "ptap1", -(TAP_GAP + TAP_WIDTH), SOURCE_BUS[1], -TAP_GAP, w)
    tap(pen, "ptap1", activ_width + TAP_GAP, SOURCE_BUS[1], activ_width + TAP_GAP + TAP_WIDTH, w)

    source_and_drain_straps(pen, full, strips, w, frame.drain_bus)
    gate_bar(pen, gates, w)
    full.via1(*frame.gate_pad)
    full.rect(METAL2, *frame.gate_pad)

    # NWell ring over nBuLay, tied by ntap1
    ring_in = RING_WIDTH - RING_TAP_INSET
    right = frame.width
    top = frame.height
    inset = RING_TAP_INSET
    draw_frame(full, NWELL, RING_WIDTH, RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH, RING_WIDTH)
    tap(full, "ntap1", inset, inset, right - inset, ring_in)
    tap(full, "ntap1", inset, top - ring_in, right - inset, top - inset)
    tap(full, "ntap1", inset, ring_in, ring_in, top - ring_in)
    tap(full, "ntap1", right - ring_in, ring_in, right - inset, top - ring_in)
    full.rect(NBULAY, NBULAY_INSET, NBULAY_INSET, right - NBULAY_INSET, top - NBULAY_INSET)
    return frame


def strips_and_gates(layout, device, kind, fingers):
    """Source and drain strips and gate fingers of a kit MOS, from left to right.

    The kit's pmos draws its first strip and gate twice, so equal boxes count once.
    """
    strips = sorted(_unique_boxes(layout, device, METAL1), key=lambda b: b.left)
    gates = sorted(_unique_boxes(layout, device, GATPOLY), key=lambda b: b.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{kind} drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    return strips, gates


def _unique_boxes(layout, cell, layer):
    boxes = {}
    for shape in cell.shapes(layout.layer(*layer)).each():
        box = shape.dbox
        boxes[(box.left, box.bottom, box.right, box.top)] = box
    return list(boxes.values())


def source_and_drain_straps(pen, full, strips, w, drain_bus):
    """Even strips down to the source bus on Metal1, odd strips up to the drain bus on Metal2."""
    strap_top = w + DRAIN_BUS[1]
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            pen.rect(METAL1, strip.left, SOURCE_BUS[1], strip.right, 0)
        else:
            centre = strip.center().x
            grow = _strap_growth(w)
            pen.rect(METAL1, centre - 0.105, -grow, centre + 0.105, w + grow)
            pen.rect(METAL2, centre - 0.145, 0.05, centre + 0.145, strap_top)
            for y in _positions(0.1, w - 0.1, VIA1_SIZE, VIA1_SPACE):
                pen.rect(VIA1, centre - 0.095, y, centre + 0.095, y + VIA1_SIZE)
    full.rect(METAL2, *drain_bus)


def _strap_growth(w):
    """How far a drain strip's Metal1 must reach past each end of a narrow finger to hold the M1.d area."""
    short = METAL_AREA["Metal1"] / 0.21 - w
    if short <= 0:
        return 0.0
    return round(math.ceil(round(short / 2 / GRID, 6)) * GRID, 3)


def gate_bar(pen, gates, w):
    """Poly bar over the fingers with one contact per gate, and Metal1 along it from the gate pad."""
    first, last = gates[0].left, gates[-1].right
    for gate in gates:
        pen.rect(GATPOLY, gate.left, w + 0.1, gate.right, w + 0.4)
    pen.rect(GATPOLY, first - 0.1, w + 0.3, last + 0.1, w + GATE_BAR_TOP)
    for gate in gates:
        centre = gate.center().x
        pen.rect(CONT, centre - 0.08, w + 0.38, centre + 0.08, w + 0.54)
    pen.rect(METAL1, GATE_PAD[0], w + GATE_PAD[1] + 0.02, last + 0.1, w + GATE_PAD[3] - 0.02)


@dataclass
class IsoPmosFrame:
    """Where the parts of an isolated PMOS lie, in um from the NWell's lower-left corner."""

    width: float
    height: float
    device_x: float
    device_y: float
    activ_width: float
    finger_width: float
    well: tuple
    source_bus: tuple
    drain_bus: tuple
    gate_pad: tuple


@dataclass
class MosCapFrame:
    """Where the parts of a MOS capacitor lie, in um from the NWell's lower-left corner."""

    width: float
    height: float
    device_x: float
    device_y: float
    activ_width: float
    finger_width: float
    area: float
    well: tuple
    well_bus: tuple
    gate_bus: tuple


def _pmos_placement(finger_width, activ_width):
    """Device offset, NWell and source bus shared by iso_pmos and mos_cap, and a mover from device coordinates."""
    tap_outer = PMOS_TAP_GAP + NTAP_WIDTH
    device_x = round(tap_outer + WELL_TAP_ENCLOSURE, 3)
    device_y = round(NTAP_WIDTH - SOURCE_BUS[1] + WELL_TAP_ENCLOSURE, 3)

    def at(x1, y1, x2, y2):
        return (round(x1 + device_x, 3), round(y1 + device_y, 3), round(x2 + device_x, 3), round(y2 + device_y, 3))

    well = at(-device_x, -device_y, activ_width + device_x, finger_width + WELL_TOP)
    source_bus = at(-tap_outer, SOURCE_BUS[1] - NTAP_WIDTH, activ_width + tap_outer, SOURCE_BUS[1])
    return device_x, device_y, well, source_bus, at


def iso_pmos_frame(finger_width, activ_width):
    device_x, device_y, well, source_bus, at = _pmos_placement(finger_width, activ_width)
    pad_left, pad_bottom, pad_right, pad_top = PMOS_GATE_PAD
    return IsoPmosFrame(
        width=well[2],
        height=round(device_y + finger_width + DRAIN_BUS[1], 3),
        device_x=device_x,
        device_y=device_y,
        activ_width=activ_width,
        finger_width=finger_width,
        well=well,
        source_bus=source_bus,
        drain_bus=at(0.0, finger_width + DRAIN_BUS[0], activ_width, finger_width + DRAIN_BUS[1]),
        gate_pad=at(pad_left, finger_width + pad_bottom, pad_right, finger_width + pad_top),
    )


def mos_cap_frame(fingers, finger_width, length, activ_width):
    device_x, device_y, well, source_bus, at = _pmos_placement(finger_width, activ_width)
    return MosCapFrame(
        width=well[2],
        height=round(device_y + finger_width + GATE_BAR_TOP, 3),
        device_x=device_x,
        device_y=device_y,
        activ_width=activ_width,
        finger_width=finger_width,
        area=round(fingers * finger_width * length, 4),
        well=well,
        well_bus=source_bus,
        gate_bus=at(GATE_PAD[0], finger_width + GATE_PAD[1], activ_width - CAP_GATE_END, finger_width + GATE_PAD[3]),
    )


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _kit_pmos(layout, fingers, finger_width, length, narrowest):
    if fingers < 1:
        raise ValueError("a PMOS needs at least one finger")
    if finger_width < narrowest - 1e-9 or length < MIN_LENGTH - 1e-9:
        raise ValueError(f"a finger must be at least {narrowest} um wide and {MIN_LENGTH} um long")

    # The contacts and the gate contact row are centred on the fingers, so sizes off the 10 nm grid
    # would put them off the 5 nm grid.
    if not (_on_grid(finger_width, 2 * GRID) and _on_grid(length, 2 * GRID)):
        raise ValueError(f"finger width {finger_width} and length {length} um must be multiples of 10 nm")
    device = kit_device(layout, "pmos", w=f"{finger_width * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    activ = device.dbbox_per_layer(layout.layer(*ACTIV))
    if activ.left != 0 or activ.bottom != 0 or abs(activ.height() - finger_width) > layout.dbu / 2:
        raise RuntimeError(f"pmos drew its Activ at {activ}")
    return device


def measure_iso_pmos(fingers, finger_width, length=0.13):
    """The frame of an isolated PMOS, without drawing it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    device = _kit_pmos(scratch, fingers, finger_width, length, PMOS_MIN_FINGER)
    return iso_pmos_frame(finger_width, device.dbbox_per_layer(scratch.layer(*ACTIV)).width())


def measure_mos_cap(fingers, finger_width, length):
    """The frame of a MOS capacitor, without drawing it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    device = _kit_pmos(scratch, fingers, finger_width, length, CAP_MIN_FINGER)
    return mos_cap_frame(fingers, finger_width, length, device.dbbox_per_layer(scratch.layer(*ACTIV)).width())


def _pmos_well_ties(full, pen, source_bus, activ_width, w):
    """ntap1 on three sides, with the source bus brought up to Metal2."""
    tap(full, "ntap1", *source_bus)
    tap(pen, "ntap1", -(PMOS_TAP_GAP + NTAP_WIDTH), SOURCE_BUS[1], -PMOS_TAP_GAP, w)
    tap(pen, "ntap1", activ_width + PMOS_TAP_GAP, SOURCE_BUS[1], activ_width + PMOS_TAP_GAP + NTAP_WIDTH, w)
    metal2_pad(full, *source_bus)


def draw_iso_pmos(layout, cell, fingers, finger_width, length=0.13):
    """sg13_lv_pmos in an NWell of its own, tied by ntap1 to its source."""
    device = _kit_pmos(layout, fingers, finger_width, length, PMOS_MIN_FINGER)
    activ_width = device.dbbox_per_layer(layout.layer(*ACTIV)).width()
    frame = iso_pmos_frame(finger_width, activ_width)
    strips, gates = strips_and_gates(layout, device, "pmos", fingers)
    full = Pen(layout, cell)
    pen = Pen(layout, cell, (frame.device_x, frame.device_y))
    pen.place(device, 0, 0)
    w = finger_width

    _pmos_well_ties(full, pen, frame.source_bus, activ_width, w)
    source_and_drain_straps(pen, full, strips, w, frame.drain_bus)
    gate_bar(pen, gates, w)
    metal2_pad(full, *frame.gate_pad)
    full.rect(NWELL, *frame.well)
    return frame


def draw_mos_cap(layout, cell, fingers, finger_width, length):
    """sg13_lv_pmos as a gate capacitor: source, drain and NWell are one plate, the gate the other."""
    device = _kit_pmos(layout, fingers, finger_width, length, CAP_MIN_FINGER)
    activ_width = device.dbbox_per_layer(layout.layer(*ACTIV)).width()
    frame = mos_cap_frame(fingers, finger_width, length, activ_width)
    strips, gates = strips_and_gates(layout, device, "pmos", fingers)
    if abs(gates[-1].right + 0.1 + frame.device_x - frame.gate_bus[2]) > layout.dbu / 2:
        raise RuntimeError(f"pmos ended its last gate at {gates[-1].right:.3f} um, not under the end of the gate bus")
    full = Pen(layout, cell)
    pen = Pen(layout, cell, (frame.device_x, frame.device_y))
    pen.place(device, 0, 0)
    w = finger_width

    _pmos_well_ties(full, pen, frame.well_bus, activ_width, w)
    for strip in strips:
        pen.rect(METAL1, strip.left, SOURCE_BUS[1], strip.right, 0)
    gate_bar(pen, gates, w)
    metal2_pad(full, *frame.gate_bus)
    full.rect(NWELL, *frame.well)
    return frame


@dataclass
class RhighFrame:
    """Where the terminals of an rhigh resistor lie, in um from the lower-left corner of its outline."""

    width: float
    height: float
    device_x: float
    device_y: float
    plus_pad: tuple
    minus_pad: tuple
    resistance: float


def _rhigh_bend(width):
    return 2 / RHIGH_KAPPA * (width - RHIGH_BEND_NARROWING) + RHIGH_SPACE


def rhigh_resistance(width, length, bends=0):
    """Typical resistance in ohm at 27 C of the kit's rhigh with l per stripe and b bends."""
    stretched = (bends + 1) * length + _rhigh_bend(width) * bends
    return RHIGH_SHEET * stretched / (width - RHIGH_NARROWING) + 2 * RHIGH_HEAD / width


def rhigh_length(resistance, width, bends=0):
    """The l per stripe, on the 5 nm grid, that gives a typical resistance in ohm at 27 C."""
    stretched = (resistance - 2 * RHIGH_HEAD / width) * (width - RHIGH_NARROWING) / RHIGH_SHEET
    length = (stretched - _rhigh_bend(width) * bends) / (bends + 1)
    return round(round(length / GRID) * GRID, 3)


def _kit_rhigh(layout, width, length, bends):
    """The kit's rhigh with its PLUS and MINUS heads on Metal1."""
    if width < RHIGH_MIN_WIDTH - 1e-9 or length < RHIGH_MIN_LENGTH - 1e-9:
        raise ValueError(f"an rhigh must be at least {RHIGH_MIN_WIDTH} um wide and {RHIGH_MIN_LENGTH} um long")
    if bends < 0 or bends != int(bends):
        raise ValueError(f"bends must be a whole number from 0, not {bends}")
    if not (_on_grid(width, 2 * GRID) and _on_grid(length, GRID)):
        raise ValueError(f"width {width} um must be a multiple of 10 nm and length {length} um of 5 nm")
    device = kit_device(layout, "rhigh", w=f"{width:.3f}u", l=f"{length:.3f}u", b=str(int(bends)), ps=f"{RHIGH_SPACE}u")
    heads = [shape.dbox for shape in device.shapes(layout.layer(*METAL1)).each()]
    if len(heads) != 2:
        raise RuntimeError(f"rhigh drew {len(heads)} Metal1 heads")

    # PLUS sits at the foot of the first stripe, which is the leftmost, and MINUS at the end of the last
    plus, minus = sorted(heads, key=lambda box: (box.left, box.bottom))
    return device, plus, minus


def _rhigh_frame(device, plus, minus, width, length, bends):
    reach = RHIGH_PAD_REACH
    plus_pad = db.DBox(plus.left, plus.bottom - reach, plus.right, plus.top)
    if minus.bottom > 0:
        minus_pad = db.DBox(minus.left, minus.bottom, minus.right, minus.top + reach)
    else:
        minus_pad = db.DBox(minus.left, minus.bottom - reach, minus.right, minus.top)
    outline = device.dbbox() + plus_pad + minus_pad
    shift = db.DVector(-outline.left, -outline.bottom)

    def at(box):
        moved = box.moved(shift)
        return (round(moved.left, 3), round(moved.bottom, 3), round(moved.right, 3), round(moved.top, 3))

    return RhighFrame(
        width=round(outline.width(), 3),
        height=round(outline.height(), 3),
        device_x=round(shift.x, 3),
        device_y=round(shift.y, 3),
        plus_pad=at(plus_pad),
        minus_pad=at(minus_pad),
        resistance=round(rhigh_resistance(width, length, bends), 1),
    )


def measure_rhigh(width, length, bends=0):
    """The frame of an rhigh resistor, without drawing it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return _rhigh_frame(*_kit_rhigh(scratch, width, length, bends), width, length, bends)


def draw_rhigh(layout, cell, width, length, bends=0):
    """The kit's rhigh with a Metal1 and Metal2 pad on each head, reaching away from the body."""
    device, plus, minus = _kit_rhigh(layout, width, length, bends)
    frame = _rhigh_frame(device, plus, minus, width, length, bends)
    pen = Pen(layout, cell)
    pen.place(device, frame.device_x, frame.device_y)
    metal2_pad(pen, *frame.plus_pad)
    metal2_pad(pen, *frame.minus_pad)
    return frame


def draw_frame(pen, layer, x1, y1, x2, y2, width):
    """A rectangular ring of one layer whose inner edge is the given rectangle."""
    pen.rect(layer, x1 - width, y1 - width, x2 + width, y1)
    pen.rect(layer, x1 - width, y2, x2 + width, y2 + width)
    pen.rect(layer, x1 - width, y1, x1, y2)
    pen.rect(layer, x2, y1, x2 + width, y2)


def draw_guard_ring(pen, kind, x1, y1, x2, y2, width):
    """A closed ring of ptap1 or ntap1 strips whose inner edge is the given rectangle."""
    tap(pen, kind, x1 - width, y1 - width, x2 + width, y1)
    tap(pen, kind, x1 - width, y2, x2 + width, y2 + width)
    tap(pen, kind, x1 - width, y1, x1, y2)
    tap(pen, kind, x2, y1, x2 + width, y2)


class IsoNmos(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Gate fingers (even)", default=4)
        self.param("finger_width", self.TypeDouble, "Finger width (um)", default=2.0)
        self.param("length", self.TypeDouble, "Gate length (um)", default=0.13)

    def display_text_impl(self):
        return f"iso_nmos(ng={self.fingers}, wf={self.finger_width}, l={self.length})"

    def produce_impl(self):
        draw_iso_nmos(self.layout, self.cell, self.fingers, self.finger_width, self.length)


class GuardRing(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ptap1 or ntap1", default="ptap1")
        self.param("inner_width", self.TypeDouble, "Inner width (um)", default=10.0)
        self.param("inner_height", self.TypeDouble, "Inner height (um)", default=10.0)
        self.param("width", self.TypeDouble, "Ring width (um)", default=0.48)

    def display_text_impl(self):
        return f"guard_ring({self.kind}, {self.inner_width} x {self.inner_height})"

    def produce_impl(self):
        if self.kind not in ("ptap1", "ntap1"):
            raise ValueError("a guard ring is ptap1 or ntap1")
        pen = Pen(self.layout, self.cell)
        draw_guard_ring(pen, self.kind, 0, 0, self.inner_width, self.inner_height, self.width)


class IsoPmos(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Gate fingers", default=2)
        self.param("finger_width", self.TypeDouble, "Finger width (um)", default=2.0)
        self.param("length", self.TypeDouble, "Gate length (um)", default=0.13)

    def display_text_impl(self):
        return f"iso_pmos(ng={self.fingers}, wf={self.finger_width}, l={self.length})"

    def produce_impl(self):
        draw_iso_pmos(self.layout, self.cell, self.fingers, self.finger_width, self.length)


class MosCap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Gate fingers", default=4)
        self.param("finger_width", self.TypeDouble, "Finger width (um)", default=10.0)
        self.param("length", self.TypeDouble, "Gate length (um)", default=5.0)

    def display_text_impl(self):
        return f"mos_cap({self.fingers} x {self.finger_width} x {self.length} um)"

    def produce_impl(self):
        draw_mos_cap(self.layout, self.cell, self.fingers, self.finger_width, self.length)


class RhighRes(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (um)", default=0.5)
        self.param("length", self.TypeDouble, "Length of each stripe (um)", default=10.0)
        self.param("bends", self.TypeInt, "Bends", default=0)

    def display_text_impl(self):
        return f"rhigh_res(w={self.width}, l={self.length}, b={self.bends})"

    def produce_impl(self):
        draw_rhigh(self.layout, self.cell, self.width, self.length, self.bends)


class IrisLibrary(db.Library):
    def __init__(self):
        self.description = "iris-pad devices and rings"
        self.layout().register_pcell("iso_nmos", IsoNmos())
        self.layout().register_pcell("guard_ring", GuardRing())
        self.layout().register_pcell("iso_pmos", IsoPmos())
        self.layout().register_pcell("mos_cap", MosCap())
        self.layout().register_pcell("rhigh_res", RhighRes())
        self.register(LIBRARY)


def create(layout, name, **params):
    """One of our PCells in a layout. KLayout only logs an error in a PCell and leaves the cell empty, so we raise."""
    load()
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None or cell.bbox().empty() or cell.bbox().area() == 0:
        raise RuntimeError(f"PCell {name} with {params} drew nothing")
    return cell


def load():
    kit.load_device_library()
    if LIBRARY not in db.Library.library_names():
        IrisLibrary()
    return db.Library.library_by_name(LIBRARY)
