"""Kit devices drawn in rows, and the Metal3 channel of tracks that wires them together.

A device is drawn in its own frame with Activ from (0, 0) upwards, its sources down to a bus
below, its drains up to a Metal2 bus above and a gate bar with a Metal2 pad at its upper left. A
mirrored row faces the other way, so two rows can share a channel between them. NMOS terminals
reach their tracks on Metal2 and PMOS terminals on Metal4, and Channel.check keeps columns of
different nets apart.
"""

from dataclasses import dataclass

import klayout.db as db

from iris import pcells
from iris.layers import ACTIV, METAL2, VIA1, VIA2, VIA3, drawing

METAL3 = drawing("Metal3")
METAL4 = drawing("Metal4")
KIT_NAMES = {"nmos": "nmos", "pmos": "pmos", "hv": "nmosHV"}

CUT = 0.19
PAD = 0.29
TRACK_PITCH = 0.6


class Frame:
    """Draws in a device's own coordinates, Activ from (0, 0) upwards. flip turns it downwards."""

    def __init__(self, layout, cell, x, y, flip=False):
        self.layout = layout
        self.cell = cell
        self.trans = db.DCplxTrans(1, 0, flip, x, y)

    def box(self, x1, y1, x2, y2):
        return db.DBox(x1, y1, x2, y2).transformed(self.trans)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(self.box(x1, y1, x2, y2))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans * db.DCplxTrans(x, y)))

    def via1(self, x1, y1, x2, y2):
        pcells.cut_array(self, VIA1, x1, y1, x2, y2, CUT, 0.22, 0.05)


@dataclass
class Mos:
    """A placed device and its terminals in the cell's coordinates."""

    name: str
    activ: db.DBox
    source_bus: db.DBox
    drain_bus: db.DBox
    gate_pad: db.DBox
    strips: list


def draw_mos(layout, cell, name, spec, y, flip=False, straps=True):
    """A kit MOS with its sources down to y = -0.5, drains up to a Metal2 bus and a gate bar on top."""
    kind, fingers, finger, length, x = spec
    frame = Frame(layout, cell, x, y, flip)
    device = pcells.kit_device(layout, KIT_NAMES[kind], w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u",
                               ng=str(fingers))
    activ = device.dbbox_per_layer(layout.layer(*ACTIV))
    if activ.left != 0 or activ.bottom != 0:
        raise RuntimeError(f"{name}: {KIT_NAMES[kind]} drew its Activ at {activ}")
    frame.place(device, 0, 0)
    strips, gates = pcells.strips_and_gates(layout, device, KIT_NAMES[kind], fingers)
    w = activ.width()

    drain_bus = (0.0, finger + 0.85, w, finger + 1.35)
    if straps:
        pcells.source_and_drain_straps(frame, frame, strips, finger, drain_bus)
    pcells.gate_bar(frame, gates, finger)
    gate_pad = pcells.GATE_PAD
    gate_pad = (gate_pad[0], finger + gate_pad[1], gate_pad[2], finger + gate_pad[3])
    frame.via1(*gate_pad)
    frame.rect(METAL2, *gate_pad)

    source_bus = (strips[0].left, -0.86, strips[-1].right, -0.5)
    return Mos(name, frame.box(0, 0, w, finger), frame.box(*source_bus), frame.box(*drain_bus),
               frame.box(*gate_pad), [frame.box(s.left, s.bottom, s.right, s.top) for s in strips])


# wiring

def rect(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def square(cx, cy, half):
    return db.DBox(cx - half, cy - half, cx + half, cy + half)


def via(cell, layer, cx, cy, below, above):
    """One cut centred at (cx, cy) with 0.05 um of each metal around it."""
    rect(cell, layer, square(cx, cy, CUT / 2))
    rect(cell, below, square(cx, cy, PAD / 2))
    rect(cell, above, square(cx, cy, PAD / 2))


def via2(cell, cx, cy):
    via(cell, VIA2, cx, cy, METAL2, METAL3)


def via3(cell, cx, cy):
    via(cell, VIA3, cx, cy, METAL3, METAL4)


def via23(cell, cx, cy):
    """Via2 and Via3 on one spot, on a Metal3 landing large enough for its minimum area."""
    via2(cell, cx, cy)
    via3(cell, cx, cy)
    rect(cell, METAL2, square(cx, cy, 0.2))
    rect(cell, METAL3, square(cx, cy, 0.2))


def column(cell, layer, cx, y1, y2, width=0.3):
    rect(cell, layer, db.DBox(cx - width / 2, min(y1, y2) - PAD / 2, cx + width / 2, max(y1, y2) + PAD / 2))


def stack(cell, box, bottom, top):
    pcells.via_stack(pcells.Pen(cell.layout(), cell), box.left, box.bottom, box.right, box.top, bottom, top)


class Channel:
    """Metal3 tracks, one a net, that collect terminals from both rows."""

    def __init__(self, cell, nets, y):
        self.cell = cell
        self.y = {net: round(y + 0.15 + index * TRACK_PITCH, 3) for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.columns = {"Metal2": [], "Metal4": []}

    def top(self):
        return max(self.y.values()) + 0.15

    def connect(self, net, cx, cy, layer):
        """A column from a terminal at (cx, cy) to the net's track, on Metal2 or Metal4."""
        track = self.y[net]
        metal = METAL2 if layer == "Metal2" else METAL4
        column(self.cell, metal, cx, cy, track)
        if layer == "Metal2":
            via2(self.cell, cx, track)
        else:
            via3(self.cell, cx, track)
        self.reach[net].append(cx)
        self.columns[layer].append((net, cx, min(cy, track), max(cy, track)))

    def draw(self):
        for net, points in self.reach.items():
            if points:
                y = self.y[net]
                rect(self.cell, METAL3, db.DBox(min(points) - PAD / 2, y - 0.15, max(points) + PAD / 2, y + 0.15))

    def check(self, extra=()):
        """Columns of different nets on one metal must keep apart wherever they overlap in y."""
        for layer, columns in self.columns.items():
            columns = columns + [column for column in extra if layer == "Metal4"]
            for index, (net, x, low, high) in enumerate(columns):
                for other, x2, low2, high2 in columns[index + 1:]:
                    apart_x = abs(x - x2) >= 0.3 + 0.21
                    apart_y = low >= high2 + PAD + 0.21 or low2 >= high + PAD + 0.21
                    if net != other and not (apart_x or apart_y):
                        raise RuntimeError(f"{layer} columns of {net} at x = {x} and {other} at x = {x2} touch")


def terminal_up(cell, channel, pad, net, layer):
    """Join a Metal2 terminal to its track. PMOS terminals climb to Metal4 first."""
    cx = round((pad.left + pad.right) / 2, 3)
    cy = round((pad.bottom + pad.top) / 2, 3)
    if layer == "Metal4":
        via23(cell, cx, cy)
    channel.connect(net, cx, cy, layer)


def spread(low, high, count):
    step = (high - low) / (count - 1)
    return [round(round((low + index * step) / pcells.GRID) * pcells.GRID, 3) for index in range(count)]


def label(cell, name, metal, box):
    pen = pcells.Pen(cell.layout(), cell)
    pen.label(name, metal, box.left, box.bottom, box.right, box.top)
