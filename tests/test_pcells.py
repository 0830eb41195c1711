import klayout.db as db
import pytest

from iris import pcells
from iris.layers import CONT, EXTBLOCK, METAL1, METAL2, NSD, NWELL, VIA2, drawing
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


def drawn(draw, *args):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("primitive")
    frame = draw(layout, cell, *args)
    return layout, cell, frame


def assert_pad(layout, cell, layer, part):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    box = db.DBox(*part).to_itype(layout.dbu)
    assert (db.Region(box) - shapes).is_empty(), (layer, part)
    assert any(polygon.bbox() == box for polygon in shapes.each()), (layer, part)


@pytest.mark.parametrize("fingers, finger_width, length", [(1, 0.5, 0.13), (2, 10.0, 0.13), (3, 2.0, 0.5), (1, 0.5, 10.0)])
def test_iso_pmos_frame_is_what_is_drawn(fingers, finger_width, length):
    layout, cell, frame = drawn(pcells.draw_iso_pmos, fingers, finger_width, length)
    assert frame == pcells.measure_iso_pmos(fingers, finger_width, length)
    for part in (frame.source_bus, frame.drain_bus, frame.gate_pad):
        assert_pad(layout, cell, METAL2, part)
    assert cell.dbbox() == db.DBox(0, 0, frame.width, frame.height)
    assert cell.dbbox_per_layer(layout.layer(*NWELL)) == db.DBox(*frame.well)


@pytest.mark.parametrize("fingers, finger_width, length", [(0, 2.0, 0.13), (2, 0.3, 0.13), (2, 2.0, 0.1), (2, 2.005, 0.13)])
def test_iso_pmos_refuses_bad_sizes(fingers, finger_width, length):
    with pytest.raises(ValueError):
        pcells.measure_iso_pmos(fingers, finger_width, length)
    with pytest.raises(RuntimeError):
        pcells.create(db.Layout(), "iso_pmos", fingers=fingers, finger_width=finger_width, length=length)


def test_mos_cap_frame_is_what_is_drawn():
    layout, cell, frame = drawn(pcells.draw_mos_cap, 4, 10.0, 5.0)
    assert frame == pcells.measure_mos_cap(4, 10.0, 5.0)
    assert frame.area == pytest.approx(200.0)
    for part in (frame.well_bus, frame.gate_bus):
        assert_pad(layout, cell, METAL2, part)
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()
    assert metal2.count() == 2
    assert cell.dbbox() == db.DBox(0, 0, frame.width, frame.height)


@pytest.mark.parametrize("fingers, finger_width, length", [(0, 10.0, 5.0), (4, 0.25, 5.0), (4, 10.0, 0.12)])
def test_mos_cap_refuses_bad_sizes(fingers, finger_width, length):
    with pytest.raises(ValueError):
        pcells.measure_mos_cap(fingers, finger_width, length)


@pytest.mark.parametrize("bends", [0, 1, 2, 3])
def test_rhigh_pads_sit_on_the_kit_heads(bends):
    length = pcells.rhigh_length(100e3, 0.5, bends)
    layout, cell, frame = drawn(pcells.draw_rhigh, 0.5, length, bends)
    assert frame == pcells.measure_rhigh(0.5, length, bends)
    assert frame.resistance == pytest.approx(100e3, rel=1e-3)
    for part in (frame.plus_pad, frame.minus_pad):
        assert_pad(layout, cell, METAL1, part)
        assert_pad(layout, cell, METAL2, part)
    assert frame.plus_pad[0] < frame.device_x + 0.5 and frame.plus_pad[2] > frame.device_x
    assert (frame.minus_pad[1] > frame.height / 2) == (bends % 2 == 0)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
    for part in (frame.plus_pad, frame.minus_pad):
        assert not contacts.interacting(db.Region(db.DBox(*part).to_itype(layout.dbu))).is_empty()
    assert cell.dbbox() == db.DBox(0, 0, frame.width, frame.height)
    for layer in (EXTBLOCK, NSD):
        assert not cell.dbbox_per_layer(layout.layer(*layer)).empty(), layer


# ngspice op of the kit's rhigh (res_typ, 27 C, 1 V across it)
@pytest.mark.parametrize("width, length, bends, ohm", [(0.5, 33.715, 0, 109492.7), (0.5, 16.52, 1, 109500.1),
                                                       (0.5, 10.785, 2, 109475.2), (1.0, 20.0, 0, 29725.2),
                                                       (0.8, 5.0, 2, 32317.4)])
def test_rhigh_resistance_is_what_the_model_gives(width, length, bends, ohm):
    assert pcells.rhigh_resistance(width, length, bends) == pytest.approx(ohm, rel=1e-4)


@pytest.mark.parametrize("width, length, bends", [(0.4, 10.0, 0), (0.5, 0.5, 0), (0.5, 10.0, -1), (0.5, 10.0, 1.5)])
def test_rhigh_refuses_bad_sizes(width, length, bends):
    with pytest.raises(ValueError):
        pcells.measure_rhigh(width, length, bends)


def test_via_stack_covers_every_metal_and_keeps_enclosures():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stack")
    pcells.via_stack(pcells.Pen(layout, cell), 0.0, 0.0, 3.0, 3.0, "Metal2", "TopMetal2")
    box = db.DBox(0, 0, 3.0, 3.0)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert cell.dbbox_per_layer(layout.layer(*drawing(metal))) == box, metal
    assert cell.dbbox_per_layer(layout.layer(*drawing("Metal1"))).empty()
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        layer, size, space, array_space, enclosure = pcells.VIAS[metal]
        cuts = [shape.dbox for shape in cell.shapes(layout.layer(*layer)).each()]
        assert cuts, metal
        assert all(cut.width() == pytest.approx(size) and cut.height() == pytest.approx(size) for cut in cuts)
        assert all(box.enlarged(-enclosure, -enclosure).contains(cut.p1) for cut in cuts)
        assert all(box.enlarged(-enclosure, -enclosure).contains(cut.p2) for cut in cuts)
        gaps = {round(b.left - a.right, 3) for a, b in zip(cuts, cuts[1:]) if b.left > a.right}
        assert min(gaps, default=space) >= space - 1e-9, metal
    via2 = sorted({round(shape.dbox.left, 3) for shape in cell.shapes(layout.layer(*VIA2)).each()})
    assert len(via2) > 3 and via2[1] - via2[0] == pytest.approx(0.19 + 0.29)


@pytest.mark.parametrize("box, bottom, top", [((0, 0, 1.5, 1.5), "Metal2", "TopMetal1"),
                                              ((0, 0, 0.3, 0.3), "Metal1", "Metal2"),
                                              ((0, 0, 3, 3), "Metal3", "Metal3"),
                                              ((0, 0, 3, 3), "TopMetal2", "Metal1")])
def test_via_stack_refuses_what_cannot_be_drawn(box, bottom, top):
    layout = db.Layout()
    with pytest.raises(ValueError):
        pcells.via_stack(pcells.Pen(layout, layout.create_cell("stack")), *box, bottom, top)


def close_contacts(layout, cell):
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
    return contacts.space_check(180).count()


@pytest.mark.parametrize("finger_width", [0.48, 0.49, 10.0, 10.01])
def test_pmos_well_ties_keep_contact_space(finger_width):
    for draw, args in ((pcells.draw_iso_pmos, (2, finger_width, 0.13)), (pcells.draw_mos_cap, (2, finger_width, 1.0))):
        layout, cell, _ = drawn(draw, *args)
        assert close_contacts(layout, cell) == 0, draw.__name__


@pytest.mark.xfail(strict=True, reason="iso_nmos side ptap1 strips abut the source bus, and at finger widths of "
                                       "0.48 um plus a multiple of 0.34 um their end contacts come 0.17 um from its row")
def test_iso_nmos_side_ties_keep_contact_space():
    layout, cell, _ = drawn(pcells.draw_iso_nmos, 2, 10.0)
    assert close_contacts(layout, cell) == 0


@pytest.mark.parametrize("finger_width, grows", [(0.40, True), (0.42, True), (0.43, False), (5.0, False)])
def test_narrow_drain_strips_keep_metal1_area(finger_width, grows):
    # M1.d asks 0.09 um2 of Metal1; a 0.21 um strip over a finger under 0.43 um holds less.
    growth = pcells._strap_growth(finger_width)
    assert (growth > 0) == grows
    assert 0.21 * (finger_width + 2 * growth) >= pcells.METAL_AREA["Metal1"] - 1e-9
    assert growth <= 0.03
