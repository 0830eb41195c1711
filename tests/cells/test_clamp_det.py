import klayout.db as db
import pytest

from iris.cells import clamp_det
from iris.layers import METAL2, NBULAY, NWELL, PR_BOUNDARY, ROUTING, drawing, pin, text
from tests.cells.common import new_layout, region, schematic_ports


@pytest.fixture(scope="module")
def detector():
    layout = new_layout()
    return layout, clamp_det.build(layout)


def test_labels_are_the_ports_on_their_pin_boxes(detector):
    layout, cell = detector
    labels = {shape.text_string: shape.text_dpos for shape in cell.shapes(layout.layer(*text("Metal2"))).each()}
    assert sorted(labels) == sorted(clamp_det.PINS)
    pins = region(layout, cell, pin("Metal2"))
    metal = region(layout, cell, METAL2)
    for name, box in clamp_det.PIN_BOXES.items():
        rect = db.Region(db.DBox(*box).to_itype(layout.dbu))
        assert db.DBox(*box).contains(labels[name]), name
        assert (rect - pins).is_empty() and (rect - metal).is_empty(), name


def test_schematic_ports_are_the_pins():
    assert schematic_ports(clamp_det.NAME) == list(clamp_det.PINS)


def test_boundary_holds_the_layout(detector):
    layout, cell = detector
    boundary = cell.dbbox_per_layer(layout.layer(*PR_BOUNDARY))
    assert (boundary.left, boundary.bottom, boundary.right, boundary.top) == (0, 0, clamp_det.WIDTH, clamp_det.HEIGHT)
    assert cell.dbbox() == boundary
    for layer in (METAL2, NWELL, NBULAY):
        assert (cell.dbbox_per_layer(layout.layer(*layer)) + boundary) == boundary, layer


def test_node_points_sit_on_metal2(detector):
    layout, cell = detector
    metal = region(layout, cell, drawing(clamp_det.NODE_LAYER))
    assert sorted(clamp_det.NODE_POINTS) == ["a", "e", "k"]
    for name, (x, y) in clamp_det.NODE_POINTS.items():
        spot = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(layout.dbu))
        assert not (spot & metal).is_empty(), name


def test_tile_metals_stay_clear(detector):
    layout, cell = detector
    for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        index = layout.find_layer(ROUTING[metal], 0)
        assert index is None or region(layout, cell, drawing(metal)).is_empty(), metal
    metal3 = region(layout, cell, drawing("Metal3"))
    for name, box in clamp_det.PIN_BOXES.items():
        keep_out = db.Region(db.DBox(*box).enlarged(0.3, 0.3).to_itype(layout.dbu))
        assert (metal3 & keep_out).is_empty(), name


def test_wells_are_the_drawn_nwells(detector):
    layout, cell = detector
    nwell = region(layout, cell, NWELL)
    drawn = sorted((round(p.bbox().width() * 1e-3, 3), round(p.bbox().height() * 1e-3, 3))
                   for p in nwell.each() if p.holes())
    listed = sorted((w, l) for model, _, w, l in clamp_det.wells() if model == "isolbox")
    assert drawn == listed
    drawn = sorted((p.area() * 1e-6, p.perimeter() * 1e-3) for p in nwell.each() if not p.holes())
    listed = sorted((w * l, 2 * (w + l)) for model, _, w, l in clamp_det.wells() if model == "ddnwpsub")
    assert len(drawn) == len(listed)
    for (area, perimeter), (listed_area, listed_perimeter) in zip(drawn, listed):
        assert area == pytest.approx(listed_area, abs=0.01) and perimeter == pytest.approx(listed_perimeter, abs=0.01)


def test_node_points_sit_on_their_own_nets(detector):
    layout, cell = detector
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    numbers = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
    layers = {name: l2n.make_layer(layout.layer(*numbers[name]), name) for name in names}
    for name in names:
        l2n.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    terminals = clamp_det.Terminals()

    def net(x, y):
        found = l2n.probe_net(layers["Metal2"], db.DPoint(x, y))
        assert found is not None, (x, y)
        return found.cluster_id

    def part(device, name):
        x1, y1, x2, y2 = terminals.box(device, name)
        return net((x1 + x2) / 2, (y1 + y2) / 2)

    points = {name: net(*point) for name, point in clamp_det.node_points().items()}
    assert len(set(points.values())) == len(points)
    expected = {"n1": ("Md2", "source_bus"), "a": ("Md2", "drain_bus"), "n3": ("Md4", "source_bus"),
                "e": ("Md4", "drain_bus"), "k": ("Md6", "source_bus"), "b": ("Mp1", "gate_pad"),
                "v": ("Mp2", "source_bus"), "r": ("Mp4", "gate_pad"), "u": ("M6", "gate_pad")}
    for name, (device, terminal) in expected.items():
        assert points[name] == part(device, terminal), name
