"""iris_tx: the current-steering pad driver.

The pads sit on the bottom edge. Above them come the two thick-oxide cascodes in a guard ring
of their own, then the switching pair and the tail mirror in a second ring, then the
pre-driver as an NMOS row and a mirrored PMOS row around a routing channel of Metal3 tracks.
The cascode gate's capacitor and resistor fill the right-hand column. Device terminals are on
Metal2, NMOS terminals reach the channel on Metal2 and PMOS terminals on Metal4, and the long
runs between the blocks are Metal4.
"""

import klayout.db as db

from iris import pcells, rows
from iris.layers import METAL1, METAL2, NWELL, PR_BOUNDARY, VIA1, drawing
from iris.rows import CUT, METAL3, METAL4, PAD

NAME = "iris_tx"

PINS = {
    "A": ("INPUT", "SIGNAL"),
    "EN": ("INPUT", "SIGNAL"),
    "IB": ("INPUT", "ANALOG"),
    "PADP": ("OUTPUT", "SIGNAL"),
    "PADN": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "IOVDD": ("INOUT", "POWER"),
}

WIDTH = 83.5
HEIGHT = 54.0

METAL5 = drawing("Metal5")

# device rows: lower edge of Activ, or its upper edge for a mirrored row
CASCODE_Y = 12.5
SWITCH_Y = 26.1
TAIL_Y = 34.7
NMOS_Y = 36.4
PMOS_Y = 51.4
CAP_XY = (47.0, 3.0)

# devices as (kind, fingers, finger width, length, x)
CASCODES = {"Mc1": ("hv", 4, 10.0, 0.45, 16.95), "Mc2": ("hv", 4, 10.0, 0.45, 22.93)}
SWITCHES = {"M1": ("nmos", 8, 10.0, 0.13, 16.57), "M2": ("nmos", 8, 10.0, 0.13, 22.55)}
MIRROR = {"M3": ("nmos", 40, 6.0, 0.5, 4.0), "Mref": ("nmos", 1, 6.0, 0.5, 41.1)}
NMOS_ROW = {
    "Mia_n": ("nmos", 2, 1.0, 0.13, 5.0),
    "Mib_n": ("nmos", 2, 1.0, 0.13, 7.92),
    "Mie_n": ("nmos", 2, 1.0, 0.13, 10.84),
    "Mdn_n": ("nmos", 2, 0.75, 0.13, 13.76),
    "Mpn": ("nmos", 1, 1.0, 0.13, 16.68),
    "Mdp_n": ("nmos", 2, 0.75, 0.13, 19.09),
    "Mpp": ("nmos", 1, 1.0, 0.13, 22.01),
    "Moff": ("nmos", 2, 1.0, 0.13, 24.42),
}
PMOS_ROW = {
    "Mia_p": ("pmos", 2, 2.0, 0.13, 5.6),
    "Mib_p": ("pmos", 2, 2.0, 0.13, 8.52),
    "Mie_p": ("pmos", 2, 2.0, 0.13, 11.44),
    "Mh": ("pmos", 8, 4.0, 0.13, 14.36),
    "Mdn_p": ("pmos", 4, 4.0, 0.13, 22.0),
    "Mdp_p": ("pmos", 4, 4.0, 0.13, 25.94),
}

# gate and drain nets of the pre-driver
PREDRIVER = {
    "Mia_n": ("A", "a_b"), "Mia_p": ("A", "a_b"),
    "Mib_n": ("a_b", "a_t"), "Mib_p": ("a_b", "a_t"),
    "Mie_n": ("EN", "en_b"), "Mie_p": ("EN", "en_b"),
    "Mh": ("en_b", "vdd_en"),
    "Mdn_n": ("a_b", "gn"), "Mdn_p": ("a_b", "gn"), "Mpn": ("en_b", "gn"),
    "Mdp_n": ("a_t", "gp"), "Mdp_p": ("a_t", "gp"), "Mpp": ("en_b", "gp"),
    "Moff": ("en_b", "IB"),
}
TRACKS = ("A", "EN", "a_b", "a_t", "en_b", "gn", "gp", "IB", "vdd_en")
CHANNEL_Y = 39.2

# Metal4 columns: pins to the top edge, and runs down to the switch and mirror gates
PIN_COLUMNS = {"A": 1.2, "EN": 1.9}
IB_COLUMN = 43.0

# rhigh of about 200 kohm in six stripes
RHIGH = (0.5, 9.715, 5)
RHIGH_XY = (47.5, 40.0)

# VSS ties: the two rings share their bottom and the right-hand side of the first
VSS_STRIPS = (
    (0.5, 1.0, 82.8, 1.5),
    (0.5, 1.5, 1.0, 35.9),
    (1.0, 14.0, 44.0, 14.5),
    (1.0, 35.2, 44.0, 35.9),
    (44.0, 1.5, 44.5, 38.7),
    (44.5, 38.2, 82.3, 38.7),
    (82.3, 1.5, 82.8, 38.7),
)
VSS_RAIL = (0.5, 35.2, 44.0, 35.9)
VDD_RAIL = (3.0, 52.3, 30.0, 53.5)


# ---- blocks

def _taps(layout, cell):
    pen = pcells.Pen(layout, cell)
    for strip in VSS_STRIPS:
        pcells.tap(pen, "ptap1", *strip)


def _output_stage(layout, cell):
    cascodes = {name: rows.draw_mos(layout, cell, name, spec, CASCODE_Y, flip=True) for name, spec in CASCODES.items()}
    switches = {name: rows.draw_mos(layout, cell, name, spec, SWITCH_Y, flip=True) for name, spec in SWITCHES.items()}

    # tail bus over both switches
    left = switches["M1"].source_bus.left
    right = switches["M2"].source_bus.right
    tail = db.DBox(left, switches["M1"].source_bus.bottom, right, switches["M1"].source_bus.top)
    rows.rect(cell, METAL1, tail)

    # pads: the cascode drain bus down to the bottom edge, Metal2 to Metal5
    for name, net in (("Mc1", "PADN"), ("Mc2", "PADP")):
        bus = cascodes[name].drain_bus
        pad = db.DBox(bus.left, 0.0, bus.right, bus.top)
        rows.stack(cell, pad, "Metal2", "Metal5")
        rows.label(cell, net, "Metal5", pad)

    # cascode sources up to the switch drains
    for cascode, switch in (("Mc1", "M1"), ("Mc2", "M2")):
        source = cascodes[cascode].source_bus
        drain = switches[switch].drain_bus
        rows.rect(cell, METAL1, source)
        joint = db.DBox(max(source.left, drain.left), source.bottom, min(source.right, drain.right), source.top)
        pcells.cut_array(pcells.Pen(layout, cell), VIA1, joint.left, joint.bottom, joint.right, joint.top, CUT, 0.22,
                         0.05)
        rows.rect(cell, METAL2, db.DBox(joint.left, joint.bottom, joint.right, drain.bottom + 0.1))

    # cascode gates on one Metal3 line
    cg_y = round((cascodes["Mc1"].gate_pad.bottom + cascodes["Mc1"].gate_pad.top) / 2, 3)
    for mos in cascodes.values():
        rows.via2(cell, mos.gate_pad.center().x, cg_y)
        rows.rect(cell, METAL2, rows.square(mos.gate_pad.center().x, cg_y, 0.2))
    return switches, cascodes, tail, cg_y


def _mirror(layout, cell, tail):
    mirror = {}
    for name, spec in MIRROR.items():
        mirror[name] = rows.draw_mos(layout, cell, name, spec, TAIL_Y, flip=True)

    # tail: Via1 on the switches' bus and Metal2 up to the mirror's drain bus
    pen = pcells.Pen(layout, cell)
    drain = mirror["M3"].drain_bus
    for x in rows.spread(tail.left + 0.3, tail.right - 0.3, 6):
        pcells.cut_array(pen, VIA1, x - 0.2, tail.bottom, x + 0.2, tail.top, CUT, 0.22, 0.05)
        rows.rect(cell, METAL2, db.DBox(x - 0.2, tail.bottom, x + 0.2, drain.bottom + 0.1))

    # Mref is diode connected
    ref = mirror["Mref"]
    rows.rect(cell, METAL2, db.DBox(ref.gate_pad.left, ref.drain_bus.bottom, ref.drain_bus.right, ref.gate_pad.top))
    return mirror


def _predriver(layout, cell):
    nmos = {name: rows.draw_mos(layout, cell, name, spec, NMOS_Y) for name, spec in NMOS_ROW.items()}
    pmos = {name: rows.draw_mos(layout, cell, name, spec, PMOS_Y, flip=True) for name, spec in PMOS_ROW.items()}

    # NWell over the PMOS row with its ntap1 strip, and the switched supply's own bus
    vdd_devices = [pmos[name] for name in ("Mia_p", "Mib_p", "Mie_p", "Mh")]
    en_devices = [pmos[name] for name in ("Mdn_p", "Mdp_p")]
    ntap = db.DBox(vdd_devices[0].source_bus.left - 0.4, PMOS_Y + 0.5, vdd_devices[-1].source_bus.right + 0.4,
                   PMOS_Y + 0.5 + pcells.NTAP_WIDTH)
    pcells.tap(pcells.Pen(layout, cell), "ntap1", ntap.left, ntap.bottom, ntap.right, ntap.top)
    vdd_en_bus = db.DBox(en_devices[0].source_bus.left, PMOS_Y + 0.5, en_devices[-1].source_bus.right + 0.9,
                         PMOS_Y + 0.86)
    rows.rect(cell, METAL1, vdd_en_bus)
    lowest = min(mos.activ.bottom for mos in pmos.values())
    rows.rect(cell, NWELL, db.DBox(ntap.left - 0.24, lowest - 0.31, vdd_en_bus.right + 0.31, ntap.top + 0.24))
    return nmos, pmos, ntap, vdd_en_bus


def build(layout):
    pcells.load()
    cell = layout.create_cell(NAME)
    rows.rect(cell, PR_BOUNDARY, db.DBox(0, 0, WIDTH, HEIGHT))

    _taps(layout, cell)
    switches, cascodes, tail, cg_y = _output_stage(layout, cell)
    mirror = _mirror(layout, cell, tail)
    nmos, pmos, ntap, vdd_en_bus = _predriver(layout, cell)

    # pre-driver channel
    channel = rows.Channel(cell, TRACKS, CHANNEL_Y)
    if channel.top() + 0.4 > min(mos.drain_bus.bottom for mos in pmos.values()):
        raise RuntimeError("the channel runs into the PMOS row")
    for name, mos in nmos.items():
        gate, drain = PREDRIVER[name]
        rows.terminal_up(cell, channel, mos.gate_pad, gate, "Metal2")
        rows.terminal_up(cell, channel, mos.drain_bus, drain, "Metal2")
    for name, mos in pmos.items():
        gate, drain = PREDRIVER[name]
        rows.terminal_up(cell, channel, mos.gate_pad, gate, "Metal4")
        rows.terminal_up(cell, channel, mos.drain_bus, drain, "Metal4")

    # switched supply: from its bus round the end of the row down to its track
    corner = db.DBox(vdd_en_bus.right - 0.6, vdd_en_bus.bottom - 0.1, vdd_en_bus.right, vdd_en_bus.top + 0.1)
    rows.stack(cell, corner, "Metal1", "Metal4")
    column_x = round(corner.center().x, 3)
    channel.connect("vdd_en", column_x, corner.center().y, "Metal4")

    # pins A and EN: Metal4 from their tracks to the top edge
    runs = []
    for net, x in PIN_COLUMNS.items():
        channel.connect(net, x, channel.y[net], "Metal4")
        rows.column(cell, METAL4, x, channel.y[net], HEIGHT - PAD / 2)
        runs.append((net, x, channel.y[net], HEIGHT))
        rows.label(cell, net, "Metal4", db.DBox(x - 0.15, HEIGHT - 1.0, x + 0.15, HEIGHT))

    # Switch gates: Metal4 from the gate pads past both tracks, with the Via3 on the gate's own.
    # Only that cut tells the two outputs apart, so every metal stays the same if they are crossed.
    top = max(channel.y["gn"], channel.y["gp"])
    for name, net in (("M1", "gn"), ("M2", "gp")):
        pad = switches[name].gate_pad
        x, y = round(pad.center().x, 3), round(pad.center().y, 3)
        rows.via23(cell, x, y)
        rows.column(cell, METAL4, x, y, top)
        rows.via3(cell, x, channel.y[net])
        channel.reach["gn"].append(x)
        channel.reach["gp"].append(x)
        runs.append((net, x, y, top))

    # mirror gate and reference, IB pin at the top edge
    pad = mirror["M3"].gate_pad
    x, y = round(pad.center().x, 3), round(pad.center().y, 3)
    rows.via23(cell, x, y)
    rows.column(cell, METAL4, x, y, channel.y["IB"])
    rows.via3(cell, x, channel.y["IB"])
    channel.reach["IB"].append(x)
    runs.append(("IB", x, y, channel.y["IB"]))

    ref = mirror["Mref"].drain_bus
    y = round(ref.bottom + PAD / 2, 3)
    rows.rect(cell, METAL2, db.DBox(ref.left, ref.bottom, IB_COLUMN + PAD / 2, ref.bottom + PAD))
    rows.via23(cell, IB_COLUMN, y)
    rows.column(cell, METAL4, IB_COLUMN, y, HEIGHT - PAD / 2)
    rows.via3(cell, IB_COLUMN, channel.y["IB"])
    channel.reach["IB"].append(IB_COLUMN)
    runs.append(("IB", IB_COLUMN, y, HEIGHT))
    rows.label(cell, "IB", "Metal4", db.DBox(IB_COLUMN - 0.15, HEIGHT - 1.0, IB_COLUMN + 0.15, HEIGHT))

    channel.check(runs)
    channel.draw()

    _supplies(layout, cell, ntap, mirror)
    _cascode_gate(layout, cell, cascodes, cg_y)
    return cell


def _supplies(layout, cell, ntap, mirror):
    """VDD and VSS pins on Metal5, each over its tie strip with via stacks where Metal2 to Metal4 are free."""
    vdd = db.DBox(ntap.left, ntap.bottom, ntap.right, ntap.top)
    for x in rows.spread(vdd.left + 0.6, vdd.right - 0.6, 5):
        rows.stack(cell, db.DBox(x - 0.5, vdd.bottom, x + 0.5, vdd.top), "Metal1", "Metal5")
    rail = db.DBox(vdd.left, vdd.bottom, vdd.right, vdd.top)
    rows.rect(cell, METAL5, rail)
    rows.label(cell, "VDD", "Metal5", rail)

    vss = db.DBox(*VSS_RAIL)
    for x in (6.0, 10.0, 18.0, 26.0, 30.0, 36.0):
        rows.stack(cell, db.DBox(x - 0.5, vss.bottom, x + 0.5, vss.top), "Metal1", "Metal5")
    rows.rect(cell, METAL5, vss)
    rows.label(cell, "VSS", "Metal5", vss)


def _cascode_gate(layout, cell, cascodes, cg_y):
    """rhigh from IOVDD to the cascode gates, and the thick-oxide capacitor from there to VSS."""
    cap = rows.draw_mos(layout, cell, "Cc", ("hv", 1, 34.0, 34.0, CAP_XY[0]), CAP_XY[1], straps=False)
    for strip in cap.strips:
        rows.rect(cell, METAL1, db.DBox(strip.left, 1.0, strip.right, strip.bottom))

    resistor = layout.create_cell(f"{NAME}_rc")
    frame = pcells.draw_rhigh(layout, resistor, *RHIGH)
    cell.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(*RHIGH_XY))))
    plus = db.DBox(*frame.plus_pad).moved(db.DVector(*RHIGH_XY))
    minus = db.DBox(*frame.minus_pad).moved(db.DVector(*RHIGH_XY))

    # IOVDD pin on the plus head
    iovdd = db.DBox(plus.left - 0.2, plus.bottom, plus.right + 0.2, plus.top)
    rows.stack(cell, iovdd, "Metal2", "Metal5")
    rows.label(cell, "IOVDD", "Metal5", iovdd)

    # cg: minus head to the capacitor's gate pad on Metal2, then Metal4 down to the cascode line
    gate = cap.gate_pad
    x = round(gate.center().x, 3)
    rows.rect(cell, METAL2, db.DBox(gate.left, gate.bottom, minus.right, gate.top))
    rows.rect(cell, METAL2, db.DBox(minus.left, gate.bottom, minus.right, minus.top))
    rows.via23(cell, x, gate.center().y)
    rows.column(cell, METAL4, x, gate.center().y, cg_y)
    rows.via3(cell, x, cg_y)
    left = min(mos.gate_pad.center().x for mos in cascodes.values())
    rows.rect(cell, METAL3, db.DBox(left - PAD / 2, cg_y - 0.15, x + PAD / 2, cg_y + 0.15))
