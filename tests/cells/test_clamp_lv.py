import klayout.db as db
import pytest

from iris import template
from iris.cells import clamp_det, clamp_lv
from iris.layers import PR_BOUNDARY, ROUTING, TEXT, drawing
from tests.cells.common import new_layout, region, schematic_ports, touching_labels


@pytest.fixture(scope="module")
def tile():
    layout = new_layout()
    return layout, clamp_lv.build(layout)


def own_labels(layout, cell, metal):
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(layout.layer(ROUTING[metal], TEXT)).each()]


def test_tile_is_one_pad_slot(tile):
    layout, cell = tile
    numbers = template.load()["tile"]
    boundary = cell.dbbox_per_layer(layout.layer(*PR_BOUNDARY))
    assert (boundary.width(), boundary.height()) == (numbers["pitch"], numbers["height"])
    assert cell.dbbox() == boundary


def test_top_metals_are_exactly_the_template_rails(tile):
    layout, cell = tile
    rails = template.load()["rails"]
    for metal in ("TopMetal1", "TopMetal2"):
        expected = db.Region()
        for name in rails["names"]:
            for low, high in rails[name][metal]:
                expected.insert(db.Box(0, round(low * 1000), 80000, round(high * 1000)))
        drawn = region(layout, cell, drawing(metal))
        assert (drawn ^ expected.merged()).is_empty(), metal


def test_labels_are_the_ports_and_the_probed_nets(tile):
    layout, cell = tile
    names = [name for metal in ROUTING for name, _ in own_labels(layout, cell, metal)]
    assert set(clamp_lv.PINS) == set(schematic_ports(clamp_lv.NAME))
    assert set(names) == set(clamp_lv.PINS) | set(clamp_lv.NETS)
    assert len([name for name in names if name.endswith("_mid1")]) == clamp_lv.FINGER_COUNT


def test_every_label_sits_on_its_metal(tile):
    layout, cell = tile
    for metal in ROUTING:
        drawn = region(layout, cell, drawing(metal))
        for name, position in own_labels(layout, cell, metal):
            spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            assert not (spot & drawn).is_empty(), (name, metal)


def test_mid_labels_sit_on_distinct_nets(tile):
    layout, cell = tile
    metal = region(layout, cell, drawing("Metal2"))
    assert touching_labels(metal, own_labels(layout, cell, "Metal2")) == []


def test_detector_pins_meet_the_trunks():
    for net, x in clamp_lv.TRUNK_X.items():
        left, _, right, _ = clamp_det.PIN_BOXES[net]
        origin = clamp_lv.DET_ORIGIN[0]
        assert origin + left <= x - clamp_lv.TRUNK_WIDTH / 2 and x + clamp_lv.TRUNK_WIDTH / 2 <= origin + right, net


def test_a_detector_without_a_pin_is_refused(monkeypatch):
    monkeypatch.setattr(clamp_det, "PIN_BOXES", {k: v for k, v in clamp_det.PIN_BOXES.items() if k != "d"})
    layout = new_layout()
    with pytest.raises(RuntimeError, match="no Metal2 pin for d"):
        clamp_lv.build(layout)
