import klayout.db as db
import pytest

from iris import pcells
from iris.layers import METAL2
from iris.pcells import _positions


def iso_nmos(fingers=4, finger_width=2.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("level")
    frame = pcells.draw_iso_nmos(layout, cell, fingers, finger_width)
    return layout, cell, frame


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


@pytest.mark.parametrize("fingers, finger_width", [(4, 2.0), (20, 5.0)])
def test_frame_is_what_is_drawn(fingers, finger_width):
    layout, cell, frame = iso_nmos(fingers, finger_width)
    assert frame == pcells.measure_iso_nmos(fingers, finger_width)
    metal2 = db.Region(cell.shapes(layout.layer(*METAL2)))
    for part in (frame.drain_bus, frame.gate_pad):
        box = db.DBox(*part).to_itype(layout.dbu)
        assert (db.Region(box) - metal2).is_empty(), part
        assert any(polygon.bbox() == box for polygon in metal2.each()), part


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
