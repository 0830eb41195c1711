"""Our own PCell library IRIS on klayout.db, built around the kit's SG13_dev devices."""

from dataclasses import dataclass

import klayout.db as db

from iris import kit
from iris.layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, NBULAY, NWELL, VIA1

LIBRARY = "IRIS"

# rule values used below, from the SG13G2 layout rules
VIA1_SIZE = 0.19
VIA1_SPACE = 0.22
TAP_WIDTH = 0.36
TAP_GAP = 0.45
RING_WIDTH = 1.05
RING_GAP = 0.65
NBULAY_INSET = 0.40


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Pen:
    """Draws rectangles in um into one cell."""

    def __init__(self, layout, cell, origin=(0.0, 0.0)):
        self.layout = layout
        self.cell = cell
        self.dx, self.dy = origin

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(box(x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy))

    def cuts(self, layer, x1, y1, x2, y2, size, space, enclosure):
        """Fill a rectangle with a centred array of square cuts."""
        for x in _positions(x1 + enclosure, x2 - enclosure, size, space):
            for y in _positions(y1 + enclosure, y2 - enclosure, size, space):
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.cuts(VIA1, x1, y1, x2, y2, VIA1_SIZE, VIA1_SPACE, 0.05)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x + self.dx), um(y + self.dy))))

    def label(self, text, layer, pin_layer, x1, y1, x2, y2):
        self.rect(pin_layer, x1, y1, x2, y2)
        index = self.layout.layer(*layer)
        centre = db.Trans(um((x1 + x2) / 2 + self.dx), um((y1 + y2) / 2 + self.dy))
        self.cell.shapes(index).insert(db.Text(text, centre))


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
    drawn = device.bbox_per_layer(pen.layout.layer(*ACTIV))
    if drawn != box(0, 0, x2 - x1, y2 - y1):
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
    bottom_tap = (-0.5 - TAP_WIDTH, -0.5)
    inner_bottom = bottom_tap[0] - RING_GAP
    inner_top = finger_width + 0.9
    device_x = -(inner_left - RING_WIDTH)
    device_y = -(inner_bottom - RING_WIDTH)
    width = inner_right - inner_left + 2 * RING_WIDTH
    height = inner_top - inner_bottom + 2 * RING_WIDTH

    def at(x1, y1, x2, y2):
        return (round(x1 + device_x, 3), round(y1 + device_y, 3), round(x2 + device_x, 3), round(y2 + device_y, 3))

    return IsoNmosFrame(
        width=round(width, 3),
        height=round(height, 3),
        device_x=round(device_x, 3),
        device_y=round(device_y, 3),
        activ_width=activ_width,
        finger_width=finger_width,
        source_bus=at(-tap_outer, bottom_tap[0], activ_width + tap_outer, bottom_tap[1]),
        drain_bus=at(0.0, finger_width + 0.85, activ_width, finger_width + 1.35),
        gate_pad=at(-1.0, finger_width + 0.31, -0.71, finger_width + 0.61),
        ring_top=(0.0, round(height - RING_WIDTH, 3), round(width, 3), round(height, 3)),
    )


def _kit_nmos(layout, fingers, finger_width, length):
    if fingers < 2 or fingers % 2:
        raise ValueError("the finger count must be even, so that both outer strips are sources")
    device = kit_device(layout, "nmos", w=f"{finger_width * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    activ = device.bbox_per_layer(layout.layer(*ACTIV))
    if activ.left != 0 or activ.bottom != 0 or activ.height() != um(finger_width):
        raise RuntimeError(f"nmos drew its Activ at {activ}")
    return device


def measure_iso_nmos(fingers, finger_width, length=0.13):
    """The frame of an isolated NMOS, without drawing it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    device = _kit_nmos(scratch, fingers, finger_width, length)
    return iso_nmos_frame(finger_width, device.bbox_per_layer(scratch.layer(*ACTIV)).width() / 1000)


def draw_iso_nmos(layout, cell, fingers, finger_width, length=0.13):
    """sg13_lv_nmos in its own isolated PWell: ptap1 inside tied to the source, NWell and nBuLay ring tied by ntap1."""
    device = _kit_nmos(layout, fingers, finger_width, length)
    activ_width = device.bbox_per_layer(layout.layer(*ACTIV)).width() / 1000
    frame = iso_nmos_frame(finger_width, activ_width)
    pen = Pen(layout, cell, (frame.device_x, frame.device_y))
    pen.place(device, 0, 0)

    # strips and gates of the kit's device
    strips = sorted((shape.box for shape in device.shapes(layout.layer(*METAL1)).each()), key=lambda b: b.left)
    gates = sorted((shape.box for shape in device.shapes(layout.layer(*GATPOLY)).each()), key=lambda b: b.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"nmos drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    w = finger_width

    # ptap1 around three sides, tied to the source bus
    left_tap = -(TAP_GAP + TAP_WIDTH)
    bottom = frame.source_bus[1] - frame.device_y
    tap(pen, "ptap1", left_tap, bottom, activ_width - left_tap, -0.5)
    tap(pen, "ptap1", left_tap, -0.5, -TAP_GAP, w)
    tap(pen, "ptap1", activ_width + TAP_GAP, -0.5, activ_width - left_tap, w)

    # sources down to the bus, drains up on Metal2
    strap_top = w + 1.35
    for index, strip in enumerate(strips):
        x1, x2 = strip.left / 1000, strip.right / 1000
        if index % 2 == 0:
            pen.rect(METAL1, x1, -0.5, x2, 0)
        else:
            centre = (x1 + x2) / 2
            pen.rect(METAL1, centre - 0.105, 0, centre + 0.105, w)
            pen.rect(METAL2, centre - 0.145, 0.05, centre + 0.145, strap_top)
            for y in _positions(0.1, w - 0.1, VIA1_SIZE, VIA1_SPACE):
                pen.rect(VIA1, centre - 0.095, y, centre + 0.095, y + VIA1_SIZE)
    pen.rect(METAL2, 0, w + 0.85, activ_width, strap_top)

    # gate bar with its contact row and a Via1 pad at the left end
    first, last = gates[0].left / 1000, gates[-1].right / 1000
    for gate in gates:
        pen.rect(GATPOLY, gate.left / 1000, w + 0.1, gate.right / 1000, w + 0.4)
    pen.rect(GATPOLY, first - 0.1, w + 0.3, last + 0.1, w + 0.62)
    for gate in gates:
        centre = (gate.left + gate.right) / 2000
        pen.rect(CONT, centre - 0.08, w + 0.38, centre + 0.08, w + 0.54)
    pen.rect(METAL1, -1.0, w + 0.33, last + 0.1, w + 0.59)
    pen.rect(VIA1, -0.95, w + 0.365, -0.76, w + 0.555)
    pen.rect(METAL2, -1.0, w + 0.31, -0.71, w + 0.61)

    # NWell ring over nBuLay, tied by ntap1
    full = Pen(layout, cell)
    ring_in = RING_WIDTH - 0.24
    right = frame.width
    top = frame.height
    draw_frame(full, NWELL, RING_WIDTH, RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH, RING_WIDTH)
    tap(full, "ntap1", 0.24, 0.24, right - 0.24, ring_in)
    tap(full, "ntap1", 0.24, top - ring_in, right - 0.24, top - 0.24)
    tap(full, "ntap1", 0.24, ring_in, ring_in, top - ring_in)
    tap(full, "ntap1", right - ring_in, ring_in, right - 0.24, top - ring_in)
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
