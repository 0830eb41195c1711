import klayout.db as db
import pytest

from iris.cells import rx
from iris.layers import PR_BOUNDARY, ROUTING, drawing
from tests.cells.common import new_layout, pin_labels, region, schematic_ports


@pytest.fixture(scope="module")
def receiver():
    layout = new_layout()
    return layout, rx.build(layout)



def test_labels_are_the_ports(receiver):
    found = pin_labels(*receiver)
    assert sorted(found) == sorted(rx.PINS)
    assert all(len(places) == 1 for places in found.values())


def test_schematic_ports_are_the_pins():
    assert schematic_ports(rx.NAME) == list(rx.PINS)


@pytest.mark.parametrize("net, edge", [("PADP", "bottom"), ("PADN", "bottom"), ("IB", "top"), ("Y", "top")])
def test_signal_pins_reach_their_edge(receiver, net, edge):
    layout, cell = receiver
    metal, point = pin_labels(layout, cell)[net][0]
    spot = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.dbu))
    piece = region(layout, cell, drawing(metal)).interacting(spot).bbox()
    if edge == "bottom":
        assert piece.bottom == 0
    else:
        assert piece.top == round(rx.HEIGHT / layout.dbu)


def test_boundary_holds_the_layout(receiver):
    layout, cell = receiver
    boundary = cell.dbbox_per_layer(layout.layer(*PR_BOUNDARY))
    assert (boundary.width(), boundary.height()) == (rx.WIDTH, rx.HEIGHT)
    assert cell.dbbox() == boundary


def test_top_metals_stay_free(receiver):
    layout, cell = receiver
    for metal in ("TopMetal1", "TopMetal2"):
        index = layout.find_layer(ROUTING[metal], 0)
        assert index is None or region(layout, cell, drawing(metal)).is_empty(), metal
