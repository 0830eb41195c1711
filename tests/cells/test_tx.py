import klayout.db as db
import pytest

from iris.cells import tx
from iris.layers import PR_BOUNDARY, ROUTING, drawing
from tests.cells.common import new_layout, pin_labels, region, schematic_ports


@pytest.fixture(scope="module")
def driver():
    layout = new_layout()
    return layout, tx.build(layout)



def test_labels_are_the_ports(driver):
    layout, cell = driver
    found = pin_labels(layout, cell)
    assert sorted(found) == sorted(tx.PINS)
    assert all(len(places) == 1 for places in found.values())


def test_schematic_ports_are_the_pins():
    assert schematic_ports(tx.NAME) == list(tx.PINS)


def test_pads_reach_the_bottom_and_inputs_the_top(driver):
    layout, cell = driver
    found = pin_labels(layout, cell)
    for name in ("PADP", "PADN"):
        metal, point = found[name][0]
        piece = region(layout, cell, drawing(metal)).interacting(
            db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.dbu)))
        assert piece.bbox().bottom == 0, name
    for name in ("A", "EN", "IB"):
        metal, point = found[name][0]
        assert metal == "Metal4" and point.y > tx.HEIGHT - 1.0, name


def test_boundary_holds_the_layout(driver):
    layout, cell = driver
    boundary = cell.dbbox_per_layer(layout.layer(*PR_BOUNDARY))
    assert (boundary.left, boundary.bottom, boundary.right, boundary.top) == (0, 0, tx.WIDTH, tx.HEIGHT)
    assert cell.dbbox() == boundary


def test_top_metals_stay_free_for_the_tile_rails(driver):
    layout, cell = driver
    for metal in ("TopMetal1", "TopMetal2"):
        index = layout.find_layer(ROUTING[metal], 0)
        assert index is None or region(layout, cell, drawing(metal)).is_empty(), metal


def test_pad_labels_touch_only_their_own_cascode(driver):
    layout, cell = driver
    found = pin_labels(layout, cell)
    metal5 = region(layout, cell, drawing("Metal5"))
    pieces = []
    for name in ("PADP", "PADN", "VDD", "VSS", "IOVDD"):
        metal, point = found[name][0]
        spot = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.dbu))
        pieces.append(metal5.interacting(spot))
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            assert (first & second).is_empty()
