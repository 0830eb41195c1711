import re

import klayout.db as db
import pytest

from iris import build, clamp_finger, pcells
from iris.layers import METAL2, METAL2_PIN, METAL2_TEXT, NBULAY, NWELL, PR_BOUNDARY
from iris.pcells import _positions


def finger_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, clamp_finger.build(layout)


def labels(layout, cell, layer):
    found = {}
    for text in cell.shapes(layout.layer(*layer)).each():
        found[text.text_string] = text.text_pos
    return found


def schematic_ports():
    text = open(f"cells/{clamp_finger.NAME}.spice").read()
    return re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()


def test_finger_labels_every_port_on_metal2():
    layout, cell = finger_layout()
    found = labels(layout, cell, METAL2_TEXT)
    assert sorted(found) == sorted(clamp_finger.PINS) == sorted(schematic_ports())
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2)))
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2_PIN)))
    for name, position in found.items():
        spot = db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)
        assert not (db.Region(spot) & metal).is_empty(), name
        assert not (db.Region(spot) & pins).is_empty(), name


def test_finger_pins_do_not_touch():
    layout, cell = finger_layout()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()
    nets = {}
    for name, position in labels(layout, cell, METAL2_TEXT).items():
        spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        nets[name] = metal.interacting(spot)
    names = sorted(nets)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            assert (nets[first] & nets[second]).is_empty(), (first, second)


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


def test_gds_is_the_same_on_every_build(tmp_path):
    first, _ = build.write_cell(clamp_finger.NAME, tmp_path / "a")
    second, _ = build.write_cell(clamp_finger.NAME, tmp_path / "b")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("fingers", [0, 1, 3, 21])
def test_odd_or_missing_fingers_are_refused(fingers):
    layout = db.Layout()
    with pytest.raises(ValueError):
        pcells.draw_iso_nmos(layout, layout.create_cell("x"), fingers, 2.0)


def test_frame_grows_with_fingers_and_width():
    small = pcells.measure_iso_nmos(4, 2.0)
    wider = pcells.measure_iso_nmos(6, 2.0)
    taller = pcells.measure_iso_nmos(4, 3.0)
    assert wider.width > small.width and wider.height == small.height
    assert taller.height == pytest.approx(small.height + 1.0) and taller.width == small.width


def test_cut_positions_fill_and_centre():
    assert _positions(0.0, 0.19, 0.19, 0.22) == [0.0]
    assert _positions(0.0, 0.60, 0.19, 0.22) == [0.0, 0.41]
    with pytest.raises(ValueError):
        _positions(0.0, 0.189, 0.19, 0.22)


def test_guard_ring_refuses_other_kinds():
    layout = db.Layout()
    with pytest.raises(RuntimeError):
        pcells.create(layout, "guard_ring", kind="nokit_tap")
    assert not pcells.create(layout, "guard_ring", kind="ptap1").bbox().empty()
