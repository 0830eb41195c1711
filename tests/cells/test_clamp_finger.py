import klayout.db as db

from iris import build, pcells
from iris.cells import clamp_finger
from iris.layers import METAL2, NBULAY, NWELL, PR_BOUNDARY, pin, text
from tests.cells.common import new_layout, region, schematic_ports, touching_labels


def finger_layout():
    layout = new_layout()
    return layout, clamp_finger.build(layout)


def labels(layout, cell, layer):
    found = {}
    for shape in cell.shapes(layout.layer(*layer)).each():
        found[shape.text_string] = shape.text_pos
    return found


def test_finger_labels_every_port_on_metal2():
    layout, cell = finger_layout()
    found = labels(layout, cell, text("Metal2"))
    assert sorted(found) == sorted(clamp_finger.PINS) == sorted(schematic_ports(clamp_finger.NAME))
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2)))
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*pin("Metal2"))))
    for name, position in found.items():
        spot = db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)
        assert not (db.Region(spot) & metal).is_empty(), name
        assert not (db.Region(spot) & pins).is_empty(), name


def test_finger_pins_do_not_touch():
    layout, cell = finger_layout()
    metal = region(layout, cell, METAL2)
    assert touching_labels(metal, labels(layout, cell, text("Metal2")).items()) == []


def test_finger_boundary_holds_the_layout():
    layout, cell = finger_layout()
    boundary = cell.bbox_per_layer(layout.layer(*PR_BOUNDARY))
    assert boundary.left == 0 and boundary.bottom == 0
    for layer in (METAL2, NWELL, NBULAY):
        assert (cell.bbox_per_layer(layout.layer(*layer)) + boundary) == boundary, layer


def test_three_isolated_wells_share_one_nbulay():
    layout, cell = finger_layout()
    nbulay = db.Region(cell.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    assert nbulay.count() == 1
    holes = sum(polygon.holes() for polygon in nwell.each())
    assert holes == clamp_finger.LEVELS


def test_gate_lines_land_on_drawn_gate_pads():
    layout, cell = finger_layout()
    frame = pcells.measure_iso_nmos(clamp_finger.FINGERS, clamp_finger.FINGER_WIDTH)
    level = next(instance for instance in cell.each_inst() if instance.cell.name == "iso_nmos")
    pads = db.Region(level.cell.begin_shapes_rec(layout.layer(*METAL2)))
    assert not (pads & db.Region(db.DBox(*frame.gate_pad).to_itype(layout.dbu))).is_empty()


def test_gds_is_the_same_on_every_build(tmp_path):
    first, _ = build.write_cell(clamp_finger.NAME, tmp_path / "a")
    second, _ = build.write_cell(clamp_finger.NAME, tmp_path / "b")
    assert first.read_bytes() == second.read_bytes()
