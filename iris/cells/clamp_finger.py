"""iris_clamp_finger: three sg13_lv_nmos in series, each in its own isolated PWell."""

from iris import pcells
from iris.layers import METAL2, PR_BOUNDARY
from iris.pcells import Pen

NAME = "iris_clamp_finger"
FINGERS = 20
FINGER_WIDTH = 5.0
LEVELS = 3

GUARD_GAP = 0.55
GUARD_WIDTH = 0.48
EDGE = 0.3
METAL_EDGE = 0.15
GATE_LINES = ((-1.6, -1.3), (-2.15, -1.85), (-2.7, -2.4))

PINS = {
    "D": ("INOUT", "POWER"),
    "S": ("INOUT", "GROUND"),
    "G1": ("INPUT", "SIGNAL"),
    "G2": ("INPUT", "SIGNAL"),
    "G3": ("INPUT", "SIGNAL"),
}


def build(layout, fingers=FINGERS, finger_width=FINGER_WIDTH):
    cell = layout.create_cell(NAME)
    level = pcells.create(layout, "iso_nmos", fingers=fingers, finger_width=finger_width)
    frame = pcells.measure_iso_nmos(fingers, finger_width)

    margin = EDGE + GUARD_WIDTH + GUARD_GAP
    pitch = round(frame.height - pcells.RING_WIDTH, 3)
    stack_height = frame.height + (LEVELS - 1) * pitch
    width = round(frame.width + 2 * margin, 3)
    height = round(stack_height + 2 * margin, 3)
    pen = Pen(layout, cell)

    # three levels sharing their ring strips
    for index in range(LEVELS):
        pen.place(level, margin, margin + index * pitch)

    # substrate guard ring tied to S
    pcells.draw_guard_ring(pen, "ptap1", margin - GUARD_GAP, margin - GUARD_GAP,
                           margin + frame.width + GUARD_GAP, margin + stack_height + GUARD_GAP, GUARD_WIDTH)

    def part(index, rect):
        x1, y1, x2, y2 = rect
        dy = margin + index * pitch
        return (x1 + margin, y1 + dy, x2 + margin, y2 + dy)

    device_left = margin + frame.device_x
    device_right = device_left + frame.activ_width

    # S: level 1 source bus to the guard ring
    source = part(0, frame.source_bus)
    pen.rect(METAL2, device_left, METAL_EDGE, device_right, source[3])
    pen.via1(device_left, source[1], device_right, source[3])
    pen.via1(device_left, EDGE, device_right, EDGE + GUARD_WIDTH)
    pen.label("S", "Metal2", device_left, METAL_EDGE, device_right, EDGE + GUARD_WIDTH)

    # drain of each level to the source of the next
    for index in range(LEVELS - 1):
        drain = part(index, frame.drain_bus)
        source = part(index + 1, frame.source_bus)
        pen.rect(METAL2, device_left, drain[1], device_right, source[3])
        pen.via1(device_left, source[1], device_right, source[3])

    # D: top drain bus to the cell edge, and to the NWell rings
    drain = part(LEVELS - 1, frame.drain_bus)
    ring = part(LEVELS - 1, frame.ring_top)
    inset = pcells.RING_TAP_INSET
    pen.rect(METAL2, device_left, drain[1], device_right, height - METAL_EDGE)
    pen.via1(device_left, ring[1] + inset, device_right, ring[3] - inset)
    pen.label("D", "Metal2", device_left, height - EDGE - GUARD_WIDTH, device_right, height - METAL_EDGE)

    # gates down to the bottom edge, G1 nearest the devices
    for index, (x1, x2) in enumerate(GATE_LINES):
        pad = part(index, frame.gate_pad)
        line = (device_left + x1, device_left + x2)
        pen.rect(METAL2, line[0], pad[1], pad[2], pad[3])
        pen.rect(METAL2, line[0], METAL_EDGE, line[1], pad[3])
        pen.label(f"G{index + 1}", "Metal2", line[0], METAL_EDGE, line[1], METAL_EDGE + 0.5)

    pen.rect(PR_BOUNDARY, 0, 0, width, height)
    return cell
