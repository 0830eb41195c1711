"""Tests of the LEF writer on small GDS cells built here."""

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from iris import kit, lef
from iris.kit import ROOT
from iris.layers import NWELL, PR_BOUNDARY, ROUTING, drawing, pin, text
from iris.lef import LefError
from iris.views.lef import write_lef

CASES = ROOT / "tests" / "cases"

METAL1, METAL1_PIN, METAL1_TEXT = drawing("Metal1"), pin("Metal1"), text("Metal1")
METAL2, METAL2_PIN, METAL2_TEXT = drawing("Metal2"), pin("Metal2"), text("Metal2")
METAL3, METAL3_TEXT = drawing("Metal3"), text("Metal3")
METAL4 = drawing("Metal4")
METAL5, METAL5_TEXT = drawing("Metal5"), text("Metal5")
TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT = drawing("TopMetal1"), pin("TopMetal1"), text("TopMetal1")

DEMO_PINS = {
    "G1": ("INPUT", "SIGNAL"),
    "iovdd": ("INOUT", "POWER"),
    "iovss": ("INOUT", "GROUND"),
    "pad": ("INOUT", "SIGNAL"),
}


# GDS building

def _points(coords, dbu):
    return [db.Point(round(x / dbu), round(y / dbu)) for x, y in coords]


def make_gds(path, shapes=(), labels=(), boundary=None, cell="lef_demo", dbu=0.001, children=()):
    """Shapes are (layer, coords), coords being two box corners, a point list or a DPolygon."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)

    def fill(target, shapes, labels):
        for layer, coords in shapes:
            index = layout.layer(*layer)
            if isinstance(coords, db.DPolygon):
                target.shapes(index).insert(coords.to_itype(dbu))
            elif len(coords) == 2:
                lower, upper = _points(coords, dbu)
                target.shapes(index).insert(db.Box(lower, upper))
            else:
                target.shapes(index).insert(db.Polygon(_points(coords, dbu)))
        for text, layer, (x, y) in labels:
            point = _points([(x, y)], dbu)[0]
            target.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(point.x, point.y)))

    fill(top, shapes, labels)
    if boundary is not None:
        fill(top, [(PR_BOUNDARY, boundary)], [])
    for name, child_shapes, child_labels, transform in children:
        child = layout.create_cell(name)
        fill(child, child_shapes, child_labels)
        top.insert(db.CellInstArray(child.cell_index(), transform.to_itype(dbu)))
    layout.write(str(path))
    return path


def ring():
    polygon = db.DPolygon(db.DBox(8, 16, 14, 22))
    polygon.insert_hole(db.DBox(10, 18, 12, 20))
    return polygon


def demo_parts():
    shapes = [
        (METAL1, [(1, 1), (3, 2)]),
        (METAL1, [(5, 1), (7, 2)]),
        (TOPMETAL1, [(0, 25), (20, 28)]),
        (TOPMETAL1_PIN, [(0, 25), (2, 28)]),
        (METAL2, [(4, 5), (16, 5.5)]),
        (METAL3, [(0, 10), (0, 14), (2, 14), (2, 11), (6, 11), (6, 10)]),
        (METAL4, [(10, 10), (10, 14), (14, 10)]),
        (METAL5, ring()),
        (NWELL, [(-0.62, 0), (4, 4)]),
    ]
    labels = [
        ("G1", METAL1_TEXT, (2, 1.5)),
        ("G1", METAL1_PIN, (6, 1.5)),
        ("iovdd", TOPMETAL1_TEXT, (1, 26.5)),
        ("iovss", METAL3_TEXT, (1, 12)),
        ("pad", METAL5_TEXT, (9, 17)),
    ]
    # The subcell's label names its own net and must not become a pin.
    children = [
        ("lef_demo_tab", [(METAL2, [(0, 0), (1, 1)])], [("inner", METAL2_TEXT, (0.5, 0.5))], db.DTrans(db.DTrans.R90, db.DVector(18, 20))),
    ]
    return shapes, labels, children


def make_demo(path, reverse=False):
    shapes, labels, children = demo_parts()
    if reverse:
        shapes, labels = shapes[::-1], labels[::-1]
    return make_gds(path, shapes, labels, boundary=[(0, 0), (20, 30)], children=children)


# LEF reading

def parse_lef(text):
    """The macro statements, pins and obstructions of a one-macro LEF."""
    (block,) = lef.parse(text).blocks("MACRO")
    macro = {"pins": {}, "obs": {}}
    for statement in block.statements:
        macro[statement.keyword] = " ".join(statement.tokens[1:])
    for pin_block in block.blocks("PIN"):
        entry = {"ports": [shapes(port) for port in pin_block.blocks("PORT")]}
        for statement in pin_block.statements:
            entry[statement.keyword] = " ".join(statement.tokens[1:])
        macro["pins"][pin_block.name] = entry
    for obs in block.blocks("OBS"):
        for layer, shape in shapes(obs):
            macro["obs"].setdefault(layer, []).append(shape)
    return macro


def shapes(block):
    found = []
    layer = None
    for statement in block.statements:
        if statement.keyword == "LAYER":
            layer = statement.tokens[1]
        elif statement.keyword in ("RECT", "POLYGON"):
            found.append((layer, (statement.keyword, tuple(float(value) for value in statement.tokens[1:]))))
    return found


def lef_of(tmp_path, gds, pins, **options):
    out = tmp_path / "out.lef"
    write_lef(gds, "lef_demo", pins, out, **options)
    return out.read_text()


def one_box(tmp_path, shapes=(), labels=(), boundary=((0, 0), (20, 30)), name="cell.gds", **options):
    return make_gds(tmp_path / name, shapes, labels, boundary=boundary, **options)


# Demo cell

def test_demo_pins_obs_and_size(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    macro = parse_lef(lef_of(tmp_path, gds, DEMO_PINS))

    assert macro["SIZE"] == "20.000 BY 30.000"
    assert macro["CLASS"] == "BLOCK"
    assert macro["SYMMETRY"] == "X Y"
    assert "SITE" not in macro
    assert sorted(macro["pins"]) == ["G1", "iovdd", "iovss", "pad"]

    g1 = macro["pins"]["G1"]
    assert (g1["DIRECTION"], g1["USE"]) == ("INPUT", "SIGNAL")
    assert g1["ports"] == [
        [("Metal1", ("RECT", (1.0, 1.0, 3.0, 2.0)))],
        [("Metal1", ("RECT", (5.0, 1.0, 7.0, 2.0)))],
    ]

    # drawing and pin purposes merge into one rail
    iovdd = macro["pins"]["iovdd"]
    assert (iovdd["DIRECTION"], iovdd["USE"]) == ("INOUT", "POWER")
    assert iovdd["ports"] == [[("TopMetal1", ("RECT", (0.0, 25.0, 20.0, 28.0)))]]

    iovss = macro["pins"]["iovss"]["ports"]
    assert len(iovss) == 1
    layer, (kind, coords) = iovss[0][0]
    assert (layer, kind) == ("Metal3", "POLYGON")
    corners = set(zip(coords[0::2], coords[1::2]))
    assert corners == {(0, 10), (0, 14), (2, 14), (2, 11), (6, 11), (6, 10)}

    # the ring with a hole is split into rectangles that cover it exactly
    pad = macro["pins"]["pad"]["ports"]
    assert len(pad) == 1
    assert all(layer == "Metal5" and kind == "RECT" for layer, (kind, _) in pad[0])
    region = db.Region()
    for _, (_, (x1, y1, x2, y2)) in pad[0]:
        region.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    ring = db.Region(db.Box(8000, 16000, 14000, 22000)) - db.Region(db.Box(10000, 18000, 12000, 20000))
    assert (region ^ ring).is_empty()
    assert region.area() == ring.area()

    assert macro["obs"] == {
        "Metal2": [("RECT", (4.0, 5.0, 16.0, 5.5)), ("RECT", (17.0, 20.0, 18.0, 21.0))],
        "Metal4": [("POLYGON", (10.0, 10.0, 10.0, 14.0, 14.0, 10.0))],
    }


def test_demo_matches_committed_lef(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    write_lef(gds, "lef_demo", DEMO_PINS, tmp_path / "lef_demo.lef")
    assert (tmp_path / "lef_demo.lef").read_bytes() == (CASES / "lef_demo.lef").read_bytes()


def test_output_is_byte_identical(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    write_lef(gds, "lef_demo", DEMO_PINS, tmp_path / "first.lef")
    write_lef(gds, "lef_demo", DEMO_PINS, tmp_path / "second.lef")
    first = (tmp_path / "first.lef").read_bytes()
    assert first == (tmp_path / "second.lef").read_bytes()

    # shape order in the GDS does not matter either
    reversed_gds = make_demo(tmp_path / "lef_demo.gds", reverse=True)
    write_lef(reversed_gds, "lef_demo", DEMO_PINS, tmp_path / "third.lef")
    assert first == (tmp_path / "third.lef").read_bytes()


def test_header_lines(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    lines = lef_of(tmp_path, gds, DEMO_PINS).splitlines()
    assert lines[0] == "# Generated by iris.views.lef from lef_demo.gds; do not edit."
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert "MACRO lef_demo" in lines
    assert "  ORIGIN 0.000 0.000 ;" in lines
    assert "  FOREIGN lef_demo 0.000 0.000 ;" in lines
    assert lines[-2:] == ["", "END LIBRARY"]


def test_header_names_gds_from_repository_root(tmp_path):
    # a GDS inside the repository is named from its root, whatever the working folder
    folder = ROOT / "build" / "test_lef_header"
    folder.mkdir(parents=True, exist_ok=True)
    gds = make_demo(folder / "lef_demo.gds")
    for given in (gds, os.path.relpath(gds)):
        first = lef_of(tmp_path, given, DEMO_PINS).splitlines()[0]
        assert first == "# Generated by iris.views.lef from build/test_lef_header/lef_demo.gds; do not edit."


def test_fine_database_unit_gives_same_shapes(tmp_path):
    parts = demo_parts()
    coarse = make_gds(tmp_path / "coarse.gds", parts[0], parts[1], boundary=[(0, 0), (20, 30)], children=parts[2])
    fine = make_gds(tmp_path / "fine.gds", parts[0], parts[1], boundary=[(0, 0), (20, 30)], children=parts[2], dbu=0.0005)
    coarse_lef = lef_of(tmp_path, coarse, DEMO_PINS).split("\n", 1)[1]
    fine_lef = lef_of(tmp_path, fine, DEMO_PINS).split("\n", 1)[1]
    assert coarse_lef == fine_lef


def test_off_grid_coordinate_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL2, [(4, 5), (16.0005, 5.5)])], dbu=0.0005)
    with pytest.raises(LefError, match="grid"):
        lef_of(tmp_path, gds, {})


# Labels and pins

def test_label_on_no_metal_fails(tmp_path):
    # the label sits over Metal2, which is not its layer
    gds = one_box(tmp_path, [(METAL2, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match="on no Metal1 shape"):
        lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")})


def test_label_on_metal_edge_is_a_pin(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (3, 1.5))])
    macro = parse_lef(lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")}))
    assert macro["pins"]["G1"]["ports"] == [[("Metal1", ("RECT", (1.0, 1.0, 3.0, 2.0)))]]


def test_label_just_off_metal_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (3.001, 1.5))])
    with pytest.raises(LefError, match="on no Metal1 shape"):
        lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")})


@pytest.mark.parametrize("first, second", [("vdd", "vss"), ("vss", "vdd")])
def test_two_labels_on_one_polygon_fail(tmp_path, first, second):
    gds = one_box(
        tmp_path,
        [(METAL1, [(1, 1), (9, 2)])],
        [(first, METAL1_TEXT, (2, 1.5)), (second, METAL1_TEXT, (8, 1.5))],
    )
    with pytest.raises(LefError, match="shorts"):
        lef_of(tmp_path, gds, {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")})


def test_pin_shape_joining_two_wires_is_a_short(tmp_path):
    gds = one_box(
        tmp_path,
        [(METAL1, [(1, 1), (3, 2)]), (METAL1, [(5, 1), (7, 2)]), (METAL1_PIN, [(3, 1), (5, 2)])],
        [("vdd", METAL1_TEXT, (2, 1.5)), ("vss", METAL1_TEXT, (6, 1.5))],
    )
    with pytest.raises(LefError, match="shorts"):
        lef_of(tmp_path, gds, {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")})


def test_same_label_twice_on_one_polygon_is_one_port(tmp_path):
    gds = one_box(
        tmp_path,
        [(METAL1, [(1, 1), (9, 2)])],
        [("vdd", METAL1_TEXT, (2, 1.5)), ("vdd", METAL1_PIN, (8, 1.5))],
    )
    macro = parse_lef(lef_of(tmp_path, gds, {"vdd": ("INOUT", "POWER")}))
    assert macro["pins"]["vdd"]["ports"] == [[("Metal1", ("RECT", (1.0, 1.0, 9.0, 2.0)))]]
    assert macro["obs"] == {}


def test_corner_touching_shapes_stay_apart(tmp_path):
    gds = one_box(
        tmp_path,
        [(METAL1, [(1, 1), (3, 2)]), (METAL1, [(3, 2), (5, 3)])],
        [("G1", METAL1_TEXT, (2, 1.5))],
    )
    macro = parse_lef(lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")}))
    assert macro["pins"]["G1"]["ports"] == [[("Metal1", ("RECT", (1.0, 1.0, 3.0, 2.0)))]]
    assert macro["obs"] == {"Metal1": [("RECT", (3.0, 2.0, 5.0, 3.0))]}


def test_label_without_entry_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G2", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match="no entry in the pin table"):
        lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")})


def test_inner_net_label_is_not_a_pin(tmp_path):
    gds = one_box(
        tmp_path,
        [(METAL1, [(1, 1), (3, 2)]), (METAL1, [(5, 1), (7, 2)])],
        [("G1", METAL1_TEXT, (2, 1.5)), ("mid", METAL1_TEXT, (6, 1.5))],
    )
    text = lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")}, nets=["mid"])
    assert "PIN G1" in text and "PIN mid" not in text
    assert "RECT 5.000 1.000 7.000 2.000" in text


def test_inner_net_on_pin_purpose_fails(tmp_path):
    gds = one_box(
        tmp_path,
        [(METAL1, [(1, 1), (3, 2)]), (METAL1_PIN, [(5, 1), (7, 2)])],
        [("G1", METAL1_TEXT, (2, 1.5)), ("mid", METAL1_PIN, (6, 1.5))],
    )
    with pytest.raises(LefError, match="no entry in the pin table"):
        lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")}, nets=["mid"])


def test_name_both_pin_and_inner_net_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match="both as pin and as inner net"):
        lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL")}, nets=["G1"])


def test_entry_without_label_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match="no label in the cell for pin G2"):
        lef_of(tmp_path, gds, {"G1": ("INPUT", "SIGNAL"), "G2": ("INPUT", "SIGNAL")})


@pytest.mark.parametrize(
    "entry, message",
    [
        (("SIDEWAYS", "SIGNAL"), "direction"),
        (("INPUT", "nokit"), "use"),
        (("INPUT",), "not \\(direction, use\\)"),
        ("INPUT", "not \\(direction, use\\)"),
    ],
)
def test_garbled_pin_entry_fails(tmp_path, entry, message):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match=message):
        lef_of(tmp_path, gds, {"G1": entry})


def test_label_on_drawing_purpose_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1, (2, 1.5))])
    with pytest.raises(LefError, match="is on 8/0"):
        lef_of(tmp_path, gds, {})


def test_subcell_label_on_drawing_purpose_is_ignored(tmp_path):
    children = [("tab", [(METAL1, [(0, 0), (1, 1)])], [("inner", METAL1, (0.5, 0.5))], db.DTrans(db.DVector(4, 4)))]
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], children=children)
    assert parse_lef(lef_of(tmp_path, gds, {}))["obs"]["Metal1"] == [
        ("RECT", (1.0, 1.0, 3.0, 2.0)),
        ("RECT", (4.0, 4.0, 5.0, 5.0)),
    ]


def test_pin_table_not_a_mapping_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G1", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match="not a mapping"):
        lef_of(tmp_path, gds, [("G1", "INPUT", "SIGNAL")])


def test_label_with_space_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G 1", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError, match="not a usable LEF name"):
        lef_of(tmp_path, gds, {})


# Inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no such GDS file"):
        lef_of(tmp_path, tmp_path / "absent.gds", {})


def test_missing_cell_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], cell="other")
    with pytest.raises(LefError, match="no cell named lef_demo"):
        lef_of(tmp_path, gds, {})


def test_text_file_as_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("MACRO lef_demo\nEND lef_demo\n")
    with pytest.raises(LefError, match="not a GDS stream file"):
        lef_of(tmp_path, gds, {})


def test_truncated_gds_fails(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(LefError, match="cannot read"):
        lef_of(tmp_path, gds, DEMO_PINS)


def test_no_output_on_failure(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], [("G2", METAL1_TEXT, (2, 1.5))])
    with pytest.raises(LefError):
        lef_of(tmp_path, gds, {})
    assert not (tmp_path / "out.lef").exists()


# Boundary and size

def test_bbox_gives_size_without_boundary(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(0, 0), (3, 2)]), (METAL2, [(1, 1), (7.5, 4)])], boundary=None)
    assert parse_lef(lef_of(tmp_path, gds, {}))["SIZE"] == "7.500 BY 4.000"


@pytest.mark.parametrize("corner", [(0.001, 0), (0, 0.001), (-0.001, 0)])
def test_bbox_off_origin_without_boundary_fails(tmp_path, corner):
    x, y = corner
    gds = one_box(tmp_path, [(METAL1, [(x, y), (3, 2)])], boundary=None)
    with pytest.raises(LefError, match="bounding box .* not at 0 0"):
        lef_of(tmp_path, gds, {})


def test_boundary_off_origin_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], boundary=[(0.001, 0), (20, 30)])
    with pytest.raises(LefError, match="prBoundary .* not at 0 0"):
        lef_of(tmp_path, gds, {})


def test_boundary_of_two_boxes_fails(tmp_path):
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)]), (PR_BOUNDARY, [(30, 0), (40, 30)])])
    with pytest.raises(LefError, match="not one rectangle"):
        lef_of(tmp_path, gds, {})


def test_empty_cell_fails(tmp_path):
    gds = one_box(tmp_path, boundary=None)
    with pytest.raises(LefError, match="empty"):
        lef_of(tmp_path, gds, {})


@pytest.mark.parametrize(
    "wire",
    [
        [(4, 5), (20, 5.5)],
        [(4, 29.5), (16, 30)],
        [(0, 5), (16, 5.5)],
        [(4, 0), (16, 5.5)],
    ],
)
def test_metal_on_boundary_is_inside(tmp_path, wire):
    gds = one_box(tmp_path, [(METAL2, wire)])
    assert parse_lef(lef_of(tmp_path, gds, {}))["SIZE"] == "20.000 BY 30.000"


@pytest.mark.parametrize(
    "layer, wire",
    [
        (METAL2, [(4, 5), (20.001, 5.5)]),
        (METAL2, [(4, 29.5), (16, 30.001)]),
        (METAL2, [(-0.001, 5), (16, 5.5)]),
        (METAL2, [(4, -0.001), (16, 5.5)]),
        (METAL2_PIN, [(4, 5), (20.001, 5.5)]),
        (TOPMETAL1, [(4, 5), (20.001, 5.5)]),
    ],
)
def test_metal_past_boundary_fails(tmp_path, layer, wire):
    gds = one_box(tmp_path, [(layer, wire)])
    with pytest.raises(LefError, match="extends past the cell boundary"):
        lef_of(tmp_path, gds, {})


def test_subcell_metal_on_boundary_is_inside(tmp_path):
    children = [("tab", [(METAL1, [(0, 0), (1, 1)])], [], db.DTrans(db.DVector(19, 10)))]
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], children=children)
    assert ("RECT", (19.0, 10.0, 20.0, 11.0)) in parse_lef(lef_of(tmp_path, gds, {}))["obs"]["Metal1"]


def test_subcell_metal_past_boundary_fails(tmp_path):
    children = [("tab", [(METAL1, [(0, 0), (1, 1)])], [], db.DTrans(db.DVector(19.001, 10)))]
    gds = one_box(tmp_path, [(METAL1, [(1, 1), (3, 2)])], children=children)
    with pytest.raises(LefError, match="Metal1 extends past"):
        lef_of(tmp_path, gds, {})


# Class and site

def pad_tile(tmp_path, width, height):
    return one_box(
        tmp_path,
        [(TOPMETAL1, [(0, 66), (width, 91.5)])],
        [("iovdd", TOPMETAL1_PIN, (1, 70))],
        boundary=[(0, 0), (width, height)],
    )


def test_pad_tile_on_io_site(tmp_path):
    gds = pad_tile(tmp_path, 80, 180)
    macro = parse_lef(lef_of(tmp_path, gds, {"iovdd": ("INOUT", "POWER")}, site="sg13g2_ioSite", cls="PAD INOUT"))
    assert macro["CLASS"] == "PAD INOUT"
    assert macro["SITE"] == "sg13g2_ioSite"
    assert macro["SYMMETRY"] == "X Y R90"
    assert macro["SIZE"] == "80.000 BY 180.000"


@pytest.mark.parametrize("width, height", [(80, 180.001), (80, 179.999), (80.5, 180)])
def test_size_off_site_fails(tmp_path, width, height):
    gds = pad_tile(tmp_path, width, height)
    with pytest.raises(LefError, match="does not fit site"):
        lef_of(tmp_path, gds, {"iovdd": ("INOUT", "POWER")}, site="sg13g2_ioSite", cls="PAD")


def test_unknown_site_fails(tmp_path):
    gds = pad_tile(tmp_path, 80, 180)
    with pytest.raises(LefError, match="not defined by the kit"):
        lef_of(tmp_path, gds, {"iovdd": ("INOUT", "POWER")}, site="nokit_ioSite")


@pytest.mark.parametrize("cls", ["CORE", "nokit", "PAD NOKIT"])
def test_unknown_class_fails(tmp_path, cls):
    gds = pad_tile(tmp_path, 80, 180)
    with pytest.raises(LefError, match="class"):
        lef_of(tmp_path, gds, {"iovdd": ("INOUT", "POWER")}, cls=cls)


# Round trips

def lef_regions(path, macro):
    """Reads a LEF back with KLayout and returns PIN and OBS regions per layer."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(macro)
    regions = {}
    for index in layout.layer_indexes():
        layer, _, kind = layout.get_info(index).name.partition(".")
        if kind in ("PIN", "OBS"):
            # The region is copied because it would otherwise refer back to the layout.
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            regions.setdefault(layer, {})[kind] = region
    return regions


def gds_metal(path, macro):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(macro)
    cell.flatten(True)
    metal = {}
    for name, number in ROUTING.items():
        region = db.Region()
        for purpose in (0, 2):
            index = layout.find_layer(number, purpose)
            if index is not None:
                region += db.Region(cell.shapes(index))
        if not region.is_empty():
            metal[name] = region.merged()
    return metal


def assert_metal_covered(lef, gds, macro):
    regions = lef_regions(lef, macro)
    metal = gds_metal(gds, macro)
    assert sorted(regions) == sorted(metal)
    for name, region in metal.items():
        pin = regions[name].get("PIN", db.Region())
        obstruction = regions[name].get("OBS", db.Region())
        assert ((pin + obstruction).merged() ^ region).is_empty(), name
        assert (pin & obstruction).is_empty(), name


def test_demo_metal_is_all_under_pin_or_obs(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    write_lef(gds, "lef_demo", DEMO_PINS, tmp_path / "out.lef")
    assert_metal_covered(tmp_path / "out.lef", gds, "lef_demo")


def test_kit_pad_cell(tmp_path):
    # A kit pad cell is labelled the way ours are, and the kit's own abstract
    # of it must fall inside the pin shapes written here.
    gds = kit.kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
    macro = "sg13g2_IOPadInOut4mA"
    pins = {
        "c2p": ("INPUT", "SIGNAL"),
        "c2p_en": ("INPUT", "SIGNAL"),
        "p2c": ("OUTPUT", "SIGNAL"),
        "pad": ("INOUT", "SIGNAL"),
        "iovdd": ("INOUT", "POWER"),
        "iovss": ("INOUT", "GROUND"),
        "vdd": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
    }
    out = tmp_path / "pad.lef"
    write_lef(gds, macro, pins, out, site="sg13g2_ioSite", cls="PAD INOUT")
    assert_metal_covered(out, gds, macro)

    ours = lef_regions(out, macro)
    theirs = lef_regions(kit.io_lef(), macro)
    for name, kinds in theirs.items():
        if "PIN" in kinds:
            assert (kinds["PIN"] - ours[name]["PIN"]).is_empty(), name
    assert sorted(parse_lef(out.read_text())["pins"]) == sorted(pins)


def test_openroad_reads_demo(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    write_lef(gds, "lef_demo", DEMO_PINS, tmp_path / "out.lef")
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {kit.tech_lef()}\n"
        f"read_lef {tmp_path / 'out.lef'}\n"
        "set master [[ord::get_db] findMaster lef_demo]\n"
        'puts "size [$master getWidth] [$master getHeight]"\n'
        'foreach term [$master getMTerms] { puts "term [$term getName] [$term getIoType] [$term getSigType] [llength [$term getMPins]]" }\n'
    )
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "WARNING" not in output and "ERROR" not in output, output
    lines = [line for line in output.splitlines() if line.startswith(("size", "term"))]
    assert lines == [
        "size 20000 30000",
        "term G1 INPUT SIGNAL 2",
        "term iovdd INOUT POWER 1",
        "term iovss INOUT GROUND 1",
        "term pad INOUT SIGNAL 1",
    ]


# Kit layer table

def test_layer_table_matches_kit():
    mapping = (kit.kit_root() / "libs.tech/klayout/tech/sg13g2.map").read_text()
    rows = [line.split() for line in mapping.splitlines() if line.strip() and not line.startswith("#")]
    tech = kit.tech_lef().read_text()
    for name, number in ROUTING.items():
        assert [name, "NET,SPNET,PIN,LEFPIN,VIA", str(number), "0"] in rows
        assert [name, "PIN,LEFPIN", str(number), "2"] in rows
        assert ["NAME", f"{name}/PIN", str(number), "25"] in rows
        assert re.search(rf"^LAYER {name}\s+TYPE\s+ROUTING ;", tech, re.M)
    assert ["DIEAREA", "ALL", "189", "4"] in rows
    routing = re.findall(r"^LAYER (\S+)\s+TYPE\s+ROUTING ;", tech, re.M)
    assert routing == list(ROUTING)


# Command line

def run_cli(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "iris.views.lef", *map(str, args)],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_cli_matches_api(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    write_lef(gds, "lef_demo", DEMO_PINS, tmp_path / "api.lef")
    pins = [f"--pin={name}:{direction}:{use}" for name, (direction, use) in DEMO_PINS.items()]
    result = run_cli(gds, "lef_demo", tmp_path / "cli.lef", *pins)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "cli.lef").read_bytes() == (tmp_path / "api.lef").read_bytes()


def test_cli_fails_on_label_without_entry(tmp_path):
    gds = make_demo(tmp_path / "lef_demo.gds")
    result = run_cli(gds, "lef_demo", tmp_path / "cli.lef", "--pin", "G1:INPUT:SIGNAL")
    assert result.returncode == 1
    assert "no entry in the pin table" in result.stderr
    assert not (tmp_path / "cli.lef").exists()


@pytest.mark.parametrize("pin", ["G1:INPUT", "G1::SIGNAL", "G1:INPUT:SIGNAL:X"])
def test_cli_rejects_garbled_pin(tmp_path, pin):
    gds = make_demo(tmp_path / "lef_demo.gds")
    result = run_cli(gds, "lef_demo", tmp_path / "cli.lef", "--pin", pin)
    assert result.returncode == 2
    assert "NAME:DIRECTION:USE" in result.stderr


def test_views_command_without_gds_says_so_in_one_line(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "iris.views", "lef", "--gds", str(tmp_path / "nogds"), "--out", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("iris.views: error: ") and "no such GDS file" in lines[0]
