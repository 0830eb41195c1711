"""iris_rx: the differential receiver.

One NMOS row holds the mirror, both input pairs and the inverters' NMOS, a mirrored PMOS row above
it the PMOS mirror load and the inverters' PMOS, and a channel of Metal3 tracks between them
wires the two. The rppd loads of the first stage stand upright on the right, from the channel to
the VDD rail. PADP and PADN leave the bottom edge and IB and Y the top edge on Metal4.
"""

import klayout.db as db

from iris import pcells, rows
from iris.layers import METAL1, NWELL, PR_BOUNDARY, drawing
from iris.rows import METAL4, PAD

NAME = "iris_rx"

PINS = {
    "PADP": ("INPUT", "SIGNAL"),
    "PADN": ("INPUT", "SIGNAL"),
    "IB": ("INPUT", "ANALOG"),
    "Y": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

WIDTH = 37.5
HEIGHT = 22.0

METAL5 = drawing("Metal5")

NMOS_Y = 2.0
PMOS_Y = 19.9
CHANNEL_Y = 7.8

# devices as (kind, fingers, finger width, length, x), with their gate and drain nets
NMOS_ROW = {
    "Mref": (("nmos", 1, 2.0, 0.5, 3.0), "IB", "IB"),
    "Mt1": (("nmos", 2, 2.0, 0.5, 5.78), "IB", "t1"),
    "Mt2": (("nmos", 2, 2.0, 0.5, 9.44), "IB", "t2"),
    "M1": (("nmos", 2, 4.0, 0.13, 13.8), "PADP", "o1n"),
    "M2": (("nmos", 2, 4.0, 0.13, 16.72), "PADN", "o1p"),
    "M3": (("nmos", 2, 4.0, 0.13, 20.6), "o1p", "d3"),
    "M4": (("nmos", 2, 4.0, 0.13, 23.52), "o1n", "o2"),
    "M8": (("nmos", 1, 1.0, 0.13, 27.4), "o2", "o3"),
    "M10": (("nmos", 2, 1.0, 0.13, 29.81), "o3", "Y"),
}
PMOS_ROW = {
    "M5": (("pmos", 2, 4.0, 0.13, 3.6), "d3", "d3"),
    "M6": (("pmos", 2, 4.0, 0.13, 6.52), "d3", "o2"),
    "M7": (("pmos", 1, 2.0, 0.13, 9.44), "o2", "o3"),
    "M9": (("pmos", 2, 2.0, 0.13, 11.85), "o3", "Y"),
}
TRACKS = ("PADP", "PADN", "IB", "t1", "t2", "o1n", "o1p", "d3", "o2", "o3", "Y")

# ptap1 under the devices whose sources are VSS; the pairs' sources are buses of their own
VSS_STRIPS = ((2.0, NMOS_Y - 1.0, 11.8, NMOS_Y - 0.5), (26.4, NMOS_Y - 1.0, 31.5, NMOS_Y - 0.5))
TAILS = {"t1": ("M1", "M2", 19.0), "t2": ("M3", "M4", 25.8)}

# rppd loads, upright, with the net of their lower head
LOADS = {"R1": (33.5, "o1n"), "R2": (35.5, "o1p")}
LOAD = (1.0, 10.0)
LOAD_Y = 10.3

# pin columns on Metal4
BOTTOM_PINS = {"PADP": 0.8, "PADN": 1.5}
TOP_PINS = {"Y": 14.5, "IB": 15.2}


def build(layout):
    pcells.load()
    cell = layout.create_cell(NAME)
    pen = pcells.Pen(layout, cell)
    pen.rect(PR_BOUNDARY, 0, 0, WIDTH, HEIGHT)

    nmos = {name: rows.draw_mos(layout, cell, name, spec, NMOS_Y) for name, (spec, _, _) in NMOS_ROW.items()}
    pmos = {name: rows.draw_mos(layout, cell, name, spec, PMOS_Y, flip=True) for name, (spec, _, _) in PMOS_ROW.items()}
    for strip in VSS_STRIPS:
        pcells.tap(pen, "ptap1", *strip)

    # PMOS well and its tie
    first, last = pmos["M5"], pmos["M9"]
    ntap = db.DBox(first.source_bus.left - 0.4, PMOS_Y + 0.5, last.source_bus.right + 0.4, PMOS_Y + 0.5 + pcells.NTAP_WIDTH)
    pcells.tap(pen, "ntap1", ntap.left, ntap.bottom, ntap.right, ntap.top)
    lowest = min(mos.activ.bottom for mos in pmos.values())
    rows.rect(cell, NWELL, db.DBox(ntap.left - 0.24, lowest - 0.31, ntap.right + 0.24, ntap.top + 0.24))

    channel = rows.Channel(cell, TRACKS, CHANNEL_Y)
    if channel.top() + 0.4 > min(mos.drain_bus.bottom for mos in pmos.values()):
        raise RuntimeError("the channel runs into the PMOS row")
    if channel.y["PADP"] - 0.15 < max(mos.drain_bus.top for mos in nmos.values()) + 0.4:
        raise RuntimeError("the channel runs into the NMOS row")
    for name, mos in nmos.items():
        _, gate, drain = NMOS_ROW[name]
        rows.terminal_up(cell, channel, mos.gate_pad, gate, "Metal2")
        rows.terminal_up(cell, channel, mos.drain_bus, drain, "Metal2")
    for name, mos in pmos.items():
        _, gate, drain = PMOS_ROW[name]
        rows.terminal_up(cell, channel, mos.gate_pad, gate, "Metal4")
        rows.terminal_up(cell, channel, mos.drain_bus, drain, "Metal4")

    # tail buses of the two pairs, each up to its track from a stack at its end
    runs = []
    for net, (left, right, end) in TAILS.items():
        bus = db.DBox(nmos[left].source_bus.left, nmos[left].source_bus.bottom, end, nmos[right].source_bus.top)
        rows.rect(cell, METAL1, bus)
        corner = db.DBox(end - 0.6, bus.bottom - 0.14, end, bus.top)
        rows.stack(cell, corner, "Metal1", "Metal4")
        channel.connect(net, round(corner.center().x, 3), round(corner.center().y, 3), "Metal4")

    _loads(layout, cell, channel)

    # pins
    for net, x in BOTTOM_PINS.items():
        channel.connect(net, x, 0.0 + PAD / 2, "Metal4")
        rows.label(cell, net, "Metal4", db.DBox(x - 0.15, 0.0, x + 0.15, 1.0))
    for net, x in TOP_PINS.items():
        channel.connect(net, x, HEIGHT - PAD / 2, "Metal4")
        rows.label(cell, net, "Metal4", db.DBox(x - 0.15, HEIGHT - 1.0, x + 0.15, HEIGHT))

    channel.check(runs)
    channel.draw()
    _supplies(cell, ntap)
    return cell


def _loads(layout, cell, channel):
    """The rppd loads: lower heads to their tracks on Metal2, upper heads to the VDD rail."""
    width, length = LOAD
    for name, (x, net) in LOADS.items():
        device = pcells.kit_device(layout, "rppd", w=f"{width:.3f}u", l=f"{length:.3f}u", b="0")
        heads = sorted((shape.dbox for shape in device.shapes(layout.layer(*METAL1)).each()), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise RuntimeError(f"{name}: rppd drew {len(heads)} Metal1 heads")
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, LOAD_Y))))
        low, high = (head.moved(db.DVector(x, LOAD_Y)) for head in heads)

        pad = db.DBox(low.left, low.bottom, low.right, low.top)
        pcells.metal2_pad(pcells.Pen(layout, cell), pad.left, pad.bottom, pad.right, pad.top)
        channel.connect(net, round(pad.center().x, 3), round(pad.center().y, 3), "Metal2")

        top = db.DBox(high.left, high.bottom, high.right, high.top + 0.5)
        rows.rect(cell, METAL1, top)
        rows.stack(cell, top, "Metal1", "Metal5")


def _supplies(cell, ntap):
    """VDD over the ntap1 strip and the loads' heads, VSS over the ptap1 strips, both on Metal5."""
    vdd = db.DBox(ntap.left, ntap.bottom, WIDTH - 0.5, ntap.top + 0.5)
    for x in rows.spread(ntap.left + 0.6, ntap.right - 0.6, 4):
        rows.stack(cell, db.DBox(x - 0.4, ntap.bottom, x + 0.4, ntap.top), "Metal1", "Metal5")
    rows.rect(cell, METAL5, vdd)
    rows.label(cell, "VDD", "Metal5", vdd)

    for index, strip in enumerate(VSS_STRIPS):
        x1, y1, x2, y2 = strip
        for x in rows.spread(x1 + 0.8, x2 - 0.8, 3):
            rows.stack(cell, db.DBox(x - 0.4, y1, x + 0.4, y2), "Metal1", "Metal5")
        rail = db.DBox(x1, y1, x2, y2)
        rows.rect(cell, METAL5, rail)
        if index == 0:
            rows.label(cell, "VSS", "Metal5", rail)
    joint = db.DBox(VSS_STRIPS[0][0], VSS_STRIPS[0][1], VSS_STRIPS[1][2], VSS_STRIPS[0][3])
    rows.rect(cell, METAL5, joint)
