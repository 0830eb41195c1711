"""Our own PCell library IRIS on klayout.db, built around the kit's SG13_dev devices."""

from dataclasses import dataclass

import klayout.db as db

from iris import kit
from iris.layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, NBULAY, NWELL, VIA1, pin, text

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

    # strips and gates of the kit's device
    strips = sorted((shape.dbox for shape in device.shapes(layout.layer(*METAL1)).each()), key=lambda b: b.left)
    gates = sorted((shape.dbox for shape in device.shapes(layout.layer(*GATPOLY)).each()), key=lambda b: b.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"nmos drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    w = finger_width

    # ptap1 around three sides, tied to the source bus
    tap(full, "ptap1", *frame.source_bus)
    tap(pen, "ptap1", -(TAP_GAP + TAP_WIDTH), SOURCE_BUS[1], -TAP_GAP, w)
    tap(pen, "ptap1", activ_width + TAP_GAP, SOURCE_BUS[1], activ_width + TAP_GAP + TAP_WIDTH, w)

    # sources down to the bus, drains up on Metal2
    strap_top = w + DRAIN_BUS[1]
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            pen.rect(METAL1, strip.left, SOURCE_BUS[1], strip.right, 0)
        else:
            centre = strip.center().x
            pen.rect(METAL1, centre - 0.105, 0, centre + 0.105, w)
            pen.rect(METAL2, centre - 0.145, 0.05, centre + 0.145, strap_top)
            for y in _positions(0.1, w - 0.1, VIA1_SIZE, VIA1_SPACE):
                pen.rect(VIA1, centre - 0.095, y, centre + 0.095, y + VIA1_SIZE)
    full.rect(METAL2, *frame.drain_bus)

    # gate bar with its contact row, and the Metal2 gate pad at its left end
    first, last = gates[0].left, gates[-1].right
    for gate in gates:
        pen.rect(GATPOLY, gate.left, w + 0.1, gate.right, w + 0.4)
    pen.rect(GATPOLY, first - 0.1, w + 0.3, last + 0.1, w + 0.62)
    for gate in gates:
        centre = gate.center().x
        pen.rect(CONT, centre - 0.08, w + 0.38, centre + 0.08, w + 0.54)
    pen.rect(METAL1, GATE_PAD[0], w + GATE_PAD[1] + 0.02, last + 0.1, w + GATE_PAD[3] - 0.02)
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


class IrisLibrary(db.Library):
    def __init__(self):
        self.description = "iris-pad devices and rings"
        self.layout().register_pcell("iso_nmos", IsoNmos())
        self.layout().register_pcell("guard_ring", GuardRing())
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
