"""iris_clamp_det: the detection circuit of the lv power-rail clamp.

The three NMOS capacitors take the left and top of the cell, the bias chain Md1 to Md6 is a
column on the right, and the drivers sit between them with the two rhigh resistors in the
corridor beside the left capacitors. Device terminals are on Metal2. Long runs are Metal3
tracks, mostly horizontal, and Metal2 crosses under them in the gaps between wells.
"""

import math

import klayout.db as db

from iris import pcells
from iris.layers import METAL2, PR_BOUNDARY, drawing
from iris.pcells import Pen

NAME = "iris_clamp_det"

PINS = {
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "c": ("OUTPUT", "SIGNAL"),
    "d": ("OUTPUT", "SIGNAL"),
    "f": ("OUTPUT", "SIGNAL"),
}

WIDTH = 72.0
HEIGHT = 46.5

# Pin rectangles. The outputs keep the x ranges where the tile's Metal4 trunks land.
IOVSS_PIN = (8.0, 0.3, 14.0, 2.5)
IOVDD_PIN = (63.68, 0.3, 68.52, 2.5)
OUTPUT_PINS = {
    "f": (32.8, 0.3, 33.6, 1.3),
    "d": (34.0, 0.3, 34.8, 1.3),
    "c": (35.2, 0.3, 36.0, 1.3),
}
PIN_BOXES = {"iovss": IOVSS_PIN, "iovdd": IOVDD_PIN, **OUTPUT_PINS}

NODE_LAYER = "Metal2"
NODE_POINTS = {"a": (60.4, 12.0), "e": (60.4, 22.0), "k": (66.0, 26.0)}

METAL3 = drawing("Metal3")
GUARD_EDGE = 0.3
GUARD_WIDTH = 0.48
WIRE = 0.4

# devices as (fingers, finger width, length)
PMOS = {
    "M1": (4, 5.0, 0.13),
    "Mp1": (4, 5.0, 0.13),
    "Mp2": (4, 5.0, 0.13),
    "Mp3": (4, 5.0, 0.13),
    "M2": (1, 4.0, 0.13),
    "M6": (1, 4.0, 0.13),
    "Mp4": (1, 0.5, 0.5),
    "Mp5": (1, 0.5, 2.0),
    "Mu": (1, 0.5, 1.0),
    "Md1": (1, 0.5, 5.0),
    "Md2": (1, 0.5, 5.0),
    "Md3": (1, 0.5, 5.0),
    "Md4": (1, 0.5, 5.0),
    "Md5": (1, 0.5, 5.0),
    "Md6": (1, 0.5, 5.0),
}
NMOS = {
    "Mc1": (4, 9.9, 5.0),
    "Mc2": (4, 9.9, 5.0),
    "Mn1": (4, 9.9, 5.0),
    "M5": (2, 1.0, 0.13),
    "Mr": (2, 0.4, 5.0),
}
RHIGH = {"R1": (0.5, 37.0, 0), "R2": (0.5, 37.0, 0)}
BIAS_CHAIN = ("Md1", "Md2", "Md3", "Md4", "Md5", "Md6")

# Lower-left corner of each frame. Wells of different nets stay 3.2 um apart, because the
# ntap1 strips carry nBuLay out to the well edge (NBL.c). Wells of one net abut or keep 1.5 um.
PLACES = {
    "Mn1": (1.33, 1.33),
    "Mr": (1.33, 18.94),
    "Mc1": (1.33, 30.76),
    "R1": (28.72, 3.0),
    "R2": (30.72, 3.0),
    "Mc2": (32.17, 30.76),
    "M6": (32.17, 16.68),
    "Mu": (35.70, 20.18),
    "M5": (33.0, 23.75),
    "Mp4": (43.32, 11.1),
    "M2": (47.22, 11.1),
    "M1": (48.89, 1.33),
    "Mp1": (53.95, 1.33),
    "Mp2": (53.95, 11.1),
    "Mp3": (53.95, 20.87),
    "Mp5": (48.55, 20.87),
    "Md1": (62.21, 1.33),
    "Md2": (62.21, 6.6),
    "Md3": (62.21, 11.87),
    "Md4": (62.21, 17.14),
    "Md5": (62.21, 22.41),
    "Md6": (62.21, 27.68),
}

# well ties: each PMOS NWell to its source, each isolated PWell as (PWell, ring)
WELL_NETS = {
    "M1": "iovdd", "Mp1": "iovdd", "Md1": "iovdd", "Md2": "n1", "Md3": "a", "M6": "a", "Mu": "a",
    "Md4": "n3", "Md5": "e", "Md6": "k", "M2": "c", "Mp4": "c", "Mp2": "v", "Mp3": "d", "Mp5": "d",
}
ISOLATED = {"Mc1": ("a", "b"), "Mc2": ("e", "a"), "Mn1": ("iovss", "e"), "M5": ("e", "a"), "Mr": ("e", "a")}

# Metal3 tracks (y range) and Metal2 columns (x range)
IOVDD_TRACK = (3.0, 3.5)
C_TRACK = (6.0, 6.4)
B_TRACK = (9.4, 9.8)
D_TRACK = (12.5, 12.9)
A_TRACK = (15.0, 15.4)
R_TRACK = (18.0, 18.4)
E_LOW_TRACK = (20.0, 20.4)
U_TRACK = (22.8, 23.2)
E_TRACK = (24.4, 24.8)
K_TRACK = (26.0, 26.4)
D_TOP_TRACK = (29.2, 29.6)
F_TRACK = (30.0, 30.4)
B_TOP_TRACK = (44.7, 45.1)
B_COLUMN = (59.3, 59.7)
GAP_COLUMN = (60.2, 60.6)
LEFT_COLUMN = (1.6, 2.0)


class Terminals:
    """Terminal rectangles of the placed devices, in the cell's um."""

    def __init__(self):
        self.frames = {}
        for name, size in PMOS.items():
            self.frames[name] = pcells.measure_iso_pmos(*size)
        for name, size in NMOS.items():
            self.frames[name] = pcells.measure_iso_nmos(*size)
        for name, size in RHIGH.items():
            self.frames[name] = pcells.measure_rhigh(*size)

    def box(self, name, part):
        x, y = PLACES[name]
        x1, y1, x2, y2 = getattr(self.frames[name], part)
        return (round(x1 + x, 3), round(y1 + y, 3), round(x2 + x, 3), round(y2 + y, 3))

    def outline(self, name):
        x, y = PLACES[name]
        frame = self.frames[name]
        return (x, y, round(x + frame.width, 3), round(y + frame.height, 3))

    def ring_strip(self, name, side):
        """The Metal1 over one ntap1 strip of an iso_nmos ring."""
        x1, y1, x2, y2 = self.outline(name)
        outer, inner = pcells.RING_TAP_INSET, pcells.RING_WIDTH - pcells.RING_TAP_INSET
        return {
            "left": (x1 + outer, y1 + outer, x1 + inner, y2 - outer),
            "right": (x2 - inner, y1 + outer, x2 - outer, y2 - outer),
            "bottom": (x1 + outer, y1 + outer, x2 - outer, y1 + inner),
            "top": (x1 + outer, y2 - inner, x2 - outer, y2 - outer),
        }[side]

    def body_strap(self, name):
        """Metal2 over the right ptap1 strip of an iso_nmos, up to its drain bus."""
        frame = self.frames[name]
        x, y = PLACES[name]
        left = x + frame.device_x + frame.activ_width + pcells.TAP_GAP
        bottom = y + frame.device_y + pcells.SOURCE_BUS[1]
        return (round(left, 3), round(bottom, 3), round(left + pcells.TAP_WIDTH, 3), self.box(name, "drain_bus")[3])


def node_points():
    """A point on Metal2 of each inner net that the tile labels for its benches."""
    terminals = Terminals()

    def centre(name, part):
        x1, y1, x2, y2 = terminals.box(name, part)
        return (round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3))

    points = dict(NODE_POINTS)
    points.update({
        "b": (round(sum(B_COLUMN) / 2, 3), 35.0),
        "n1": centre("Md1", "drain_bus"),
        "n3": centre("Md3", "drain_bus"),
        "v": centre("Mp1", "drain_bus"),
        "r": centre("M2", "drain_bus"),
        "u": centre("Mu", "drain_bus"),
    })
    return points


def wells():
    """Junction diodes of the wells as (model, nets, w, l): an isolbox for each ring, a ddnwpsub for each NWell.

    NWells of one net that abut are one well. It is given as the rectangle with the same area and
    perimeter, because the kit's diodes take their area and perimeter from w and l.
    """
    terminals = Terminals()
    found = []
    for name, (pwell, ring) in ISOLATED.items():
        x1, y1, x2, y2 = terminals.outline(name)
        found.append(("isolbox", (pwell, ring, "iovss"), round(x2 - x1, 3), round(y2 - y1, 3)))
    for net in dict.fromkeys(WELL_NETS.values()):
        region = db.Region()
        for name in (name for name, well_net in WELL_NETS.items() if well_net == net):
            region.insert(db.DBox(*terminals.box(name, "well")).to_itype(0.001))
        for polygon in region.merged().each():
            area, half = polygon.area() * 1e-6, polygon.perimeter() * 0.5e-3
            spread = math.sqrt(max(half * half / 4 - area, 0.0))
            found.append(("ddnwpsub", (net, "iovss"), round(half / 2 + spread, 3), round(half / 2 - spread, 3)))
    return found


def _rect(pen, layer, x1, y1, x2, y2):
    pen.rect(layer, round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3))


def _via1(pen, x1, y1, x2, y2):
    layer, size, space, array_space, enclosure = pcells.VIAS["Metal1"]
    pcells.cut_array(pen, layer, x1, y1, x2, y2, size, space, enclosure, array_space)


def _via2(pen, x1, y1, x2, y2):
    layer, size, space, array_space, enclosure = pcells.VIAS["Metal2"]
    pcells.cut_array(pen, layer, x1, y1, x2, y2, size, space, enclosure, array_space)


def _jump(pen, x1, y1, x2, y2):
    """Metal2 and Metal3 over one rectangle, joined by Via2."""
    _rect(pen, METAL2, x1, y1, x2, y2)
    _rect(pen, METAL3, x1, y1, x2, y2)
    _via2(pen, x1, y1, x2, y2)


def _capacitor_plates(pen, terminals, name):
    """Drain bus down the right body strap of an NMOS capacitor, so source, drain and body are one plate."""
    strap = terminals.body_strap(name)
    drain = terminals.box(name, "drain_bus")
    _rect(pen, METAL2, *strap)
    _rect(pen, METAL2, drain[2], drain[1], strap[2], drain[3])
    _via1(pen, strap[0], strap[1], strap[2], strap[1] - pcells.SOURCE_BUS[1] + terminals.frames[name].finger_width)
    return strap


def build(layout):
    cell = layout.create_cell(NAME)
    pen = Pen(layout, cell)
    terminals = Terminals()

    # devices
    for name, size in PMOS.items():
        pen.place(pcells.create(layout, "iso_pmos", fingers=size[0], finger_width=size[1], length=size[2]), *PLACES[name])
    for name, size in NMOS.items():
        pen.place(pcells.create(layout, "iso_nmos", fingers=size[0], finger_width=size[1], length=size[2]), *PLACES[name])
    for name, size in RHIGH.items():
        pen.place(pcells.create(layout, "rhigh_res", width=size[0], length=size[1], bends=size[2]), *PLACES[name])

    # guard ring on iovss
    inner = GUARD_EDGE + GUARD_WIDTH
    pcells.draw_guard_ring(pen, "ptap1", inner, inner, WIDTH - inner, HEIGHT - inner, GUARD_WIDTH)

    plates = {name: _capacitor_plates(pen, terminals, name) for name in ("Mc1", "Mc2", "Mn1")}
    _bias_chain(pen, terminals)
    _supplies(pen, terminals)
    _node_b(pen, terminals)
    _node_a(pen, terminals, plates)
    _node_e(pen, terminals)
    _outputs(pen, terminals)
    _inner_nodes(pen, terminals)

    for name, rect in PIN_BOXES.items():
        pen.rect(METAL2, *rect)
        pen.label(name, "Metal2", *rect)
    pen.rect(PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell


def _bias_chain(pen, terminals):
    """Six diodes in series, each drain plate reaching up to the next source bus."""
    box = terminals.box
    for lower, upper in zip(BIAS_CHAIN, BIAS_CHAIN[1:] + (None,)):
        gate = box(lower, "gate_pad")
        drain = box(lower, "drain_bus")
        top = box(upper, "source_bus")[3] if upper else drain[3]
        _rect(pen, METAL2, gate[0], gate[1], drain[2], top)

    # a to the column in the gap, iovss to the guard ring
    _rect(pen, METAL2, GAP_COLUMN[0], 10.5, box("Md2", "gate_pad")[0], 10.9)
    top = box("Md6", "drain_bus")
    guard = WIDTH - GUARD_EDGE
    _rect(pen, METAL2, top[2], top[1], guard, top[3])
    _via1(pen, guard - GUARD_WIDTH, top[1], guard, top[3])


def _supplies(pen, terminals):
    box = terminals.box

    # iovss: pin, guard ring, Mn1 body, R2
    pin = IOVSS_PIN
    source = box("Mn1", "source_bus")
    _rect(pen, METAL2, pin[0], pin[1], pin[2], source[3])
    _via1(pen, pin[0], GUARD_EDGE, pin[2], GUARD_EDGE + GUARD_WIDTH)
    _via1(pen, pin[0], source[1], pin[2], source[3])
    minus = box("R2", "minus_pad")
    top = HEIGHT - GUARD_EDGE
    _rect(pen, METAL2, minus[0], minus[1], minus[2], top)
    _via1(pen, minus[0], top - GUARD_WIDTH, minus[2], top)

    # iovdd: sources of M1, Mp1 and Md1 on one bar, R1 by a Metal3 track
    bar = box("M1", "source_bus")
    right = box("Md1", "source_bus")
    _rect(pen, METAL2, bar[0], bar[1], right[2], bar[3])
    plus = box("R1", "plus_pad")
    _jump(pen, plus[0], IOVDD_TRACK[0], plus[2], plus[3])
    drop = (bar[0], bar[1], bar[0] + 0.47, bar[3])
    _rect(pen, METAL3, plus[0], IOVDD_TRACK[0], drop[2], IOVDD_TRACK[1])
    _rect(pen, METAL3, drop[0], drop[1], drop[2], IOVDD_TRACK[1])
    _via2(pen, *drop)


def _node_b(pen, terminals):
    box = terminals.box

    # R1 to the ring of Mc1
    minus = box("R1", "minus_pad")
    ring = terminals.ring_strip("Mc1", "right")
    _rect(pen, METAL2, ring[0], minus[1], minus[2], minus[3])
    _via1(pen, ring[0], minus[1], ring[2], minus[3])

    # R1 up to the top track, and the gate of Mc1 by its own Via2
    _rect(pen, METAL2, minus[0], minus[1], minus[2], B_TOP_TRACK[1])
    _jump(pen, minus[0], B_TOP_TRACK[0], minus[2], B_TOP_TRACK[1])
    gate = box("Mc1", "gate_pad")
    stub = (gate[0] - 0.11, B_TOP_TRACK[0], gate[2], B_TOP_TRACK[1])
    _rect(pen, METAL2, stub[0], gate[1], stub[2], stub[3])
    _rect(pen, METAL3, *stub)
    _via2(pen, *stub)
    _rect(pen, METAL3, stub[0], B_TOP_TRACK[0], B_COLUMN[1], B_TOP_TRACK[1])

    # down the gap to the gates of M1 and Mp1
    _jump(pen, B_COLUMN[0], B_TOP_TRACK[0], B_COLUMN[1], B_TOP_TRACK[1])
    _rect(pen, METAL2, B_COLUMN[0], B_TRACK[0], B_COLUMN[1], B_TOP_TRACK[1])
    _jump(pen, B_COLUMN[0], B_TRACK[0], B_COLUMN[1], B_TRACK[1])
    left = box("M1", "gate_pad")[0]
    _rect(pen, METAL3, left, B_TRACK[0], B_COLUMN[1], B_TRACK[1])
    for name in ("M1", "Mp1"):
        gate = box(name, "gate_pad")
        _rect(pen, METAL2, gate[0], gate[1], gate[0] + WIRE, B_TRACK[1])
        _jump(pen, gate[0], B_TRACK[0], gate[0] + WIRE, B_TRACK[1])


def _node_a(pen, terminals, plates):
    box = terminals.box

    # gap column from the bias chain to the driver track
    _rect(pen, METAL2, GAP_COLUMN[0], 10.5, GAP_COLUMN[1], A_TRACK[1])
    _jump(pen, GAP_COLUMN[0], A_TRACK[0], GAP_COLUMN[1], A_TRACK[1])
    m6_source = box("M6", "source_bus")
    _rect(pen, METAL3, 33.0, A_TRACK[0], GAP_COLUMN[1], A_TRACK[1])
    _rect(pen, METAL2, 33.0, A_TRACK[0], 33.0 + WIRE, m6_source[3])
    _jump(pen, 33.0, A_TRACK[0], 33.0 + WIRE, A_TRACK[1])

    # Mp4 drain to the gate of M2
    drain = box("Mp4", "drain_bus")
    gate = box("M2", "gate_pad")
    _rect(pen, METAL2, drain[0], drain[1], 47.3, drain[3])
    _rect(pen, METAL2, 46.9, drain[1], 47.3, gate[3])
    _rect(pen, METAL2, 46.9, gate[1], gate[2], gate[3])
    _jump(pen, 46.9, A_TRACK[0], 47.3, A_TRACK[1])

    # gate of Mp2
    gate = box("Mp2", "gate_pad")
    _rect(pen, METAL2, 53.3, gate[1], gate[2], gate[3])
    _rect(pen, METAL2, 53.3, A_TRACK[0], 53.7, gate[3])
    _jump(pen, 53.3, A_TRACK[0], 53.7, A_TRACK[1])

    # M6 and Mu sources, and their column up to the ring of Mc2
    mu_source = box("Mu", "source_bus")
    _rect(pen, METAL2, 35.3, m6_source[1], 35.7, mu_source[3])
    _rect(pen, METAL2, 35.3, mu_source[1], mu_source[0], mu_source[3])
    ring = terminals.ring_strip("Mc2", "bottom")
    _rect(pen, METAL2, 39.4, mu_source[1], 39.8, ring[3])
    _via1(pen, 39.4, ring[1], 39.8, ring[3])

    # ring of M5 to the ring of Mc2
    m5_top = terminals.ring_strip("M5", "top")
    _rect(pen, METAL2, 33.2, m5_top[1], 33.6, ring[3])
    _via1(pen, 33.2, m5_top[1], 33.6, m5_top[3])
    _via1(pen, 33.2, ring[1], 33.6, ring[3])

    # gate of Mc2 to its ring
    gate = box("Mc2", "gate_pad")
    left = terminals.ring_strip("Mc2", "left")
    _rect(pen, METAL2, left[0], gate[1] - 0.1, gate[2], gate[3] + 0.1)
    _via1(pen, left[0], gate[1] - 0.1, left[2], gate[3] + 0.1)

    # Mc1 plate across the corridor to the ring of Mc2
    strap = plates["Mc1"]
    _rect(pen, METAL2, strap[0], 35.0, left[2], 35.4)
    _via1(pen, left[0], 35.0, left[2], 35.4)

    # Mc1 plate along the left edge to the ring and gate of Mr
    source = box("Mc1", "source_bus")
    _rect(pen, METAL2, LEFT_COLUMN[0], source[1], source[0] + 2.0, source[3])
    _via1(pen, source[0], source[1], source[0] + 2.0, source[3])
    gate = box("Mr", "gate_pad")
    _rect(pen, METAL2, LEFT_COLUMN[0], gate[1], LEFT_COLUMN[1], source[3])
    _rect(pen, METAL2, LEFT_COLUMN[0], gate[1], gate[2], gate[3])
    _via1(pen, LEFT_COLUMN[0], gate[1] - 0.2, LEFT_COLUMN[1], gate[3] + 0.1)


def _node_e(pen, terminals):
    box = terminals.box

    # bias chain up the gap column to the main track
    link = box("Md4", "drain_bus")
    _jump(pen, link[0], E_LOW_TRACK[0], link[0] + WIRE, E_LOW_TRACK[1])
    _rect(pen, METAL3, GAP_COLUMN[0], E_LOW_TRACK[0], link[0] + WIRE, E_LOW_TRACK[1])
    _jump(pen, GAP_COLUMN[0], E_LOW_TRACK[0], GAP_COLUMN[1], E_LOW_TRACK[1])
    _rect(pen, METAL2, GAP_COLUMN[0], E_LOW_TRACK[0], GAP_COLUMN[1], E_TRACK[1])
    _jump(pen, GAP_COLUMN[0], E_TRACK[0], GAP_COLUMN[1], E_TRACK[1])
    mr_source = box("Mr", "source_bus")
    _rect(pen, METAL3, 15.2, E_TRACK[0], GAP_COLUMN[1], E_TRACK[1])

    # gate of Mp3
    gate = box("Mp3", "gate_pad")
    _rect(pen, METAL2, 53.3, gate[1], gate[2], gate[3])
    _rect(pen, METAL2, 53.3, E_TRACK[0], 53.7, gate[3])
    _jump(pen, 53.3, E_TRACK[0], 53.7, E_TRACK[1])

    # Mp5 drain and the plate of Mc2
    drain = box("Mp5", "drain_bus")
    mc2_source = box("Mc2", "source_bus")
    _rect(pen, METAL2, 50.0, drain[1], 50.4, mc2_source[3])
    _via1(pen, 50.0, mc2_source[1], 50.4, mc2_source[3])
    _jump(pen, 50.0, E_TRACK[0], 50.4, E_TRACK[1])

    # M6 drain, Mu gate and the body of M5
    drain = box("M6", "drain_bus")
    gate = box("Mu", "gate_pad")
    _rect(pen, METAL2, drain[0], drain[1], gate[2], drain[3])
    _rect(pen, METAL2, gate[0], gate[1], gate[2], drain[3])
    body = box("M5", "source_bus")
    _rect(pen, METAL2, 35.0, drain[1], 35.4, body[3])
    _via1(pen, 35.0, body[1], 35.4, body[3])
    _jump(pen, 35.0, E_TRACK[0], 35.4, E_TRACK[1])

    # body of Mr, and from it the gate and ring of Mn1
    _rect(pen, METAL2, 15.2, mr_source[1], 15.6, E_TRACK[1])
    _via1(pen, 15.2, mr_source[1], 15.6, mr_source[3])
    _jump(pen, 15.2, E_TRACK[0], 15.6, E_TRACK[1])
    gate = box("Mn1", "gate_pad")
    ring = terminals.ring_strip("Mn1", "top")
    _rect(pen, METAL2, gate[0], gate[1], gate[0] + WIRE, mr_source[3])
    _via1(pen, gate[0], ring[1], gate[0] + WIRE, ring[3])
    _rect(pen, METAL2, gate[0], mr_source[1], mr_source[0] + 1.8, mr_source[3])
    _via1(pen, mr_source[0] + WIRE, mr_source[1], mr_source[0] + 1.8, mr_source[3])


def _outputs(pen, terminals):
    box = terminals.box

    # c: M1 drain, M2 and Mp4 sources, pin
    drain = box("M1", "drain_bus")
    m2_source = box("M2", "source_bus")
    mp4_source = box("Mp4", "source_bus")
    _rect(pen, METAL2, drain[0], drain[1], drain[0] + 0.5, m2_source[3])
    _rect(pen, METAL2, mp4_source[0], m2_source[1], drain[0] + 0.5, m2_source[3])
    pin = OUTPUT_PINS["c"]
    _rect(pen, METAL2, pin[0], pin[1], pin[2], C_TRACK[1])
    _jump(pen, pin[0], C_TRACK[0], pin[2], C_TRACK[1])
    _rect(pen, METAL3, pin[0], C_TRACK[0], mp4_source[0] + WIRE, C_TRACK[1])
    _jump(pen, mp4_source[0], C_TRACK[0], mp4_source[0] + WIRE, C_TRACK[1])
    _rect(pen, METAL2, mp4_source[0], C_TRACK[0], mp4_source[0] + WIRE, m2_source[3])

    # d: Mp2 drain, Mp3 and Mp5 sources, pin, gate of M5
    drain = box("Mp2", "drain_bus")
    mp3_source = box("Mp3", "source_bus")
    mp5_source = box("Mp5", "source_bus")
    _rect(pen, METAL2, drain[0], drain[1], drain[2], mp3_source[3])
    _rect(pen, METAL2, 48.0, mp5_source[1], mp3_source[2], mp5_source[3])
    pin = OUTPUT_PINS["d"]
    _rect(pen, METAL2, pin[0], pin[1], pin[2], D_TRACK[1])
    _jump(pen, pin[0], D_TRACK[0], pin[2], D_TRACK[1])
    _rect(pen, METAL3, pin[0], D_TRACK[0], 52.0, D_TRACK[1])
    _jump(pen, 51.6, D_TRACK[0], 52.0, D_TRACK[1])
    _rect(pen, METAL2, 51.6, D_TRACK[0], 52.0, mp5_source[3])
    _rect(pen, METAL2, 48.0, mp5_source[1], 48.4, D_TOP_TRACK[1])
    _jump(pen, 48.0, D_TOP_TRACK[0], 48.4, D_TOP_TRACK[1])
    gate = box("M5", "gate_pad")
    _rect(pen, METAL2, gate[0], gate[1], gate[0] + WIRE, D_TOP_TRACK[1])
    _jump(pen, gate[0], D_TOP_TRACK[0], gate[0] + WIRE, D_TOP_TRACK[1])
    _rect(pen, METAL3, gate[0], D_TOP_TRACK[0], 48.4, D_TOP_TRACK[1])

    # f: pin, R2, Mp3 drain
    pin = OUTPUT_PINS["f"]
    plus = box("R2", "plus_pad")
    _rect(pen, METAL2, plus[0], plus[1], pin[2], plus[3])
    _rect(pen, METAL2, pin[0], pin[1], pin[2], plus[3])
    _rect(pen, METAL2, plus[0], plus[1], plus[2], F_TRACK[1])
    _jump(pen, plus[0], F_TRACK[0], plus[2], F_TRACK[1])
    drain = box("Mp3", "drain_bus")
    _rect(pen, METAL3, plus[0], F_TRACK[0], drain[2], F_TRACK[1])
    _rect(pen, METAL2, drain[2] - WIRE, drain[1], drain[2], F_TRACK[1])
    _jump(pen, drain[2] - WIRE, F_TRACK[0], drain[2], F_TRACK[1])


def _inner_nodes(pen, terminals):
    box = terminals.box

    # v: Mp1 drain to Mp2 source
    drain = box("Mp1", "drain_bus")
    source = box("Mp2", "source_bus")
    _rect(pen, METAL2, drain[0], drain[1], drain[2], source[3])

    # r: M2 drain, Mp4 gate, Mr drain
    drain = box("M2", "drain_bus")
    gate = box("Mp4", "gate_pad")
    _rect(pen, METAL2, gate[0], gate[1], gate[0] + WIRE, R_TRACK[1])
    _rect(pen, METAL2, gate[0], R_TRACK[0], drain[0] + WIRE, R_TRACK[1])
    _rect(pen, METAL2, drain[0], drain[1], drain[0] + WIRE, R_TRACK[1])
    _jump(pen, gate[0], R_TRACK[0], gate[0] + WIRE, R_TRACK[1])
    mr_drain = box("Mr", "drain_bus")
    column = (mr_drain[2] - 0.5, mr_drain[2] - 0.1)
    _rect(pen, METAL3, column[0], R_TRACK[0], gate[0] + WIRE, R_TRACK[1])
    _rect(pen, METAL3, column[0], R_TRACK[0], column[1], mr_drain[3])
    _via2(pen, column[0], mr_drain[1], column[1], mr_drain[3])

    # u: M5 drain, M6 gate, Mu drain
    drain = box("M5", "drain_bus")
    mu_drain = box("Mu", "drain_bus")
    _rect(pen, METAL2, drain[0], drain[1], 39.0, drain[3])
    _rect(pen, METAL2, 38.6, mu_drain[1], 39.0, drain[3])
    gate = box("M6", "gate_pad")
    _rect(pen, METAL2, gate[0], gate[1], gate[0] + WIRE, U_TRACK[1])
    _jump(pen, gate[0], U_TRACK[0], gate[0] + WIRE, U_TRACK[1])
    _rect(pen, METAL3, gate[0], U_TRACK[0], mu_drain[2], U_TRACK[1])
    _via2(pen, mu_drain[2] - 0.5, U_TRACK[0], mu_drain[2], U_TRACK[1])

    # k: bias chain to the gate of Mp5
    link = box("Md5", "drain_bus")
    gate = box("Mp5", "gate_pad")
    _jump(pen, link[0], K_TRACK[0], link[0] + WIRE, K_TRACK[1])
    _rect(pen, METAL3, gate[0], K_TRACK[0], link[0] + WIRE, K_TRACK[1])
    _rect(pen, METAL2, gate[0], gate[1], gate[0] + WIRE, K_TRACK[1])
    _jump(pen, gate[0], K_TRACK[0], gate[0] + WIRE, K_TRACK[1])
