"""LEF abstracts of iris-pad cells, written from their GDS."""

import argparse
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("iris.views.lef: error: the klayout Python module is missing (pip install klayout)")

from iris import kit
from iris.layers import DRAWING, PIN, PR_BOUNDARY, ROUTING, TEXT
from iris.lef import LefError, sites

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU", "OUTPUT TRISTATE")
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG")
CLASSES = (
    "BLOCK",
    "BLOCK BLACKBOX",
    "BLOCK SOFT",
    "PAD",
    "PAD INPUT",
    "PAD OUTPUT",
    "PAD INOUT",
    "PAD POWER",
    "PAD SPACER",
    "PAD AREAIO",
)

GDS_HEADER = b"\x00\x06\x00\x02"
LEF_NAME = re.compile(r'[!-~]+')
LEF_FORBIDDEN = set(';#"')


def _check_name(name, what):
    if not isinstance(name, str) or not LEF_NAME.fullmatch(name) or LEF_FORBIDDEN & set(name):
        raise LefError(f"{what} {name!r} is not a usable LEF name")


def _check_pins(pins):
    if not hasattr(pins, "items"):
        raise LefError(f"pin table {pins!r} is not a mapping")
    table = {}
    for name, entry in pins.items():
        _check_name(name, "pin")
        try:
            direction, use = entry
            direction = " ".join(direction.upper().split())
            use = use.upper().strip()
        except (TypeError, ValueError, AttributeError):
            raise LefError(f"pin {name}: entry {entry!r} is not (direction, use)") from None
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name}: direction {entry[0]!r} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name}: use {entry[1]!r} is not one of {', '.join(USES)}")
        table[name] = (direction, use)
    return table


def _kit_sites():
    try:
        return sites((kit.io_lef(), kit.tech_lef()))
    except (kit.KitError, LefError) as error:
        raise LefError(f"cannot read the kit's sites ({error})") from None


# Coordinates

def _um(nm):
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


class _Grid:
    """Converts database units to whole nanometres and fails on anything finer."""

    def __init__(self, dbu):
        self.scale = dbu * 1000

    def nm(self, value):
        exact = value * self.scale
        whole = round(exact)
        if abs(exact - whole) > 1e-6:
            raise LefError(f"coordinate {value * self.scale / 1000} um is off the 0.001 um grid")
        return whole

    def box(self, box):
        return tuple(self.nm(value) for value in (box.left, box.bottom, box.right, box.top))

    def points(self, polygon):
        return tuple((self.nm(point.x), self.nm(point.y)) for point in polygon.each_point_hull())


def _shape_lines(polygon, grid, indent):
    # LEF polygons cannot carry holes, so a polygon with holes is split into convex pieces.
    if polygon.holes():
        pieces = [db.Polygon(piece) for piece in polygon.decompose_convex(db.Polygon.PO_horizontal)]
    else:
        pieces = [polygon]
    lines = []
    for piece in sorted(pieces, key=lambda item: _polygon_key(item, grid)):
        if piece.is_box():
            coords = grid.box(piece.bbox())
            lines.append(f"{indent}RECT {' '.join(_um(value) for value in coords)} ;")
        else:
            coords = [_um(value) for point in grid.points(piece) for value in point]
            lines.append(f"{indent}POLYGON {' '.join(coords)} ;")
    return lines


def _polygon_key(polygon, grid):
    return grid.box(polygon.bbox()), grid.points(polygon)


# GDS reading

def _read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LefError(f"{path}: not a GDS stream file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell named {cell_name}")
    return layout, cell


def _layer_region(layout, cell, number, purpose):
    index = layout.find_layer(number, purpose)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def _labels(layout, cell, number):
    # A text on the drawing purpose is refused rather than skipped, because it
    # is almost always a port label placed on the wrong purpose.
    index = layout.find_layer(number, DRAWING)
    if index is not None:
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            raise LefError(
                f"{cell.name}: label {shape.text.string!r} is on {number}/{DRAWING}, "
                f"use {number}/{PIN} or {number}/{TEXT}"
            )
    found = []
    for purpose in (PIN, TEXT):
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, db.Point(text.x, text.y), purpose))
    return found


def _cell_box(layout, cell, grid, gds_path):
    # The boundary is taken from the cell's own shapes only, because subcells
    # (kit devices, pad cells) carry prBoundary shapes of their own.
    boundary = _layer_region(layout, cell, *PR_BOUNDARY).merged()
    if boundary.is_empty():
        box = cell.bbox()
        if box.empty():
            raise LefError(f"{gds_path}: cell {cell.name} is empty")
        source = "bounding box"
    else:
        if boundary.count() != 1 or not boundary[0].is_box():
            raise LefError(f"{gds_path}: prBoundary of {cell.name} is not one rectangle")
        box = boundary.bbox()
        source = "prBoundary"
    left, bottom, right, top = grid.box(box)
    if left != 0 or bottom != 0:
        raise LefError(
            f"{gds_path}: {source} of {cell.name} starts at {_um(left)} {_um(bottom)}, not at 0 0"
        )
    return box, (right, top)


# Abstract

def build_lef(gds_path, cell_name, pins, site=None, cls="BLOCK", nets=()):
    _check_name(cell_name, "cell")
    table = _check_pins(pins)
    nets = set(nets)
    if nets & set(table):
        raise LefError(f"{cell_name}: {', '.join(sorted(nets & set(table)))} named both as pin and as inner net")
    cls = " ".join(str(cls).upper().split())
    if cls not in CLASSES:
        raise LefError(f"class {cls!r} is not one of {', '.join(CLASSES)}")

    layout, cell = _read_cell(gds_path, cell_name)
    grid = _Grid(layout.dbu)
    box, size = _cell_box(layout, cell, grid, gds_path)

    if site is not None:
        _check_name(site, "site")
        known = _kit_sites()
        if site not in known:
            raise LefError(f"site {site} is not defined by the kit (known: {', '.join(sorted(known))})")
        site_width, site_height = known[site]
        if size[1] != site_height or size[0] % site_width:
            raise LefError(
                f"{cell_name}: size {_um(size[0])} by {_um(size[1])} does not fit site {site} "
                f"({_um(site_width)} by {_um(site_height)})"
            )

    # Ports come from the cell's own labels. Labels inside subcells name the
    # subcells' nets (kit diodes carry "anode" and "cathode"), so they are
    # collected before flattening and never become pins.
    labels = {number: _labels(layout, cell, number) for number in ROUTING.values()}
    cell.flatten(True)

    ports = {}
    obstructions = []
    owners = {}
    for layer_name, number in ROUTING.items():
        metal = _layer_region(layout, cell, number, DRAWING) + _layer_region(layout, cell, number, PIN)
        metal.min_coherence = True
        metal = metal.merged()
        if not metal.is_empty() and not metal.bbox().inside(box):
            outside = grid.box((metal - db.Region(box)).bbox())
            raise LefError(
                f"{cell_name}: {layer_name} extends past the cell boundary "
                f"({' '.join(_um(value) for value in outside)})"
            )
        polygons = sorted(metal.each(), key=lambda polygon: _polygon_key(polygon, grid))

        # labels onto merged metal
        used = set()
        layer_labels = sorted(labels[number], key=lambda item: (item[0], item[1].x, item[1].y, item[2]))
        for name, point, purpose in layer_labels:
            where = f"label {name!r} on {layer_name} ({number}/{purpose}) at {_um(grid.nm(point.x))} {_um(grid.nm(point.y))}"
            _check_name(name, "label")
            if name in nets and purpose == TEXT:
                continue
            if name not in table:
                raise LefError(f"{cell_name}: {where} has no entry in the pin table")
            hits = [
                index
                for index, polygon in enumerate(polygons)
                if polygon.bbox().contains(point) and polygon.inside(point)
            ]
            if not hits:
                raise LefError(f"{cell_name}: {where} is on no {layer_name} shape")
            for index in hits:
                owner = owners.setdefault((layer_name, index), name)
                if owner != name:
                    raise LefError(f"{cell_name}: {where} shorts to {owner!r} on one {layer_name} shape")
                if index not in used:
                    used.add(index)
                    ports.setdefault(name, []).append((layer_name, polygons[index]))

        layer_obstructions = [polygon for index, polygon in enumerate(polygons) if index not in used]
        if layer_obstructions:
            obstructions.append((layer_name, layer_obstructions))

    missing = sorted(set(table) - set(ports))
    if missing:
        raise LefError(f"{cell_name}: no label in the cell for pin {', '.join(missing)}")

    lines = [
        f"# Generated by iris.views.lef from {kit.relative(gds_path)}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        f"  CLASS {cls} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {cell_name} 0.000 0.000 ;",
        f"  SIZE {_um(size[0])} BY {_um(size[1])} ;",
        f"  SYMMETRY {'X Y R90' if site or cls.startswith('PAD') else 'X Y'} ;",
    ]
    if site is not None:
        lines.append(f"  SITE {site} ;")

    # one PORT per labelled polygon
    for name in sorted(ports):
        direction, use = table[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer_name, polygon in ports[name]:
            lines += ["    PORT", f"      LAYER {layer_name} ;"]
            lines += _shape_lines(polygon, grid, "        ")
            lines.append("    END")
        lines.append(f"  END {name}")

    if obstructions:
        lines.append("  OBS")
        for layer_name, polygons in obstructions:
            lines.append(f"    LAYER {layer_name} ;")
            for polygon in polygons:
                lines += _shape_lines(polygon, grid, "      ")
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, pins, out_path, site=None, cls="BLOCK", nets=()):
    text = build_lef(gds_path, cell_name, pins, site=site, cls=cls, nets=nets)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", encoding="ascii", newline="\n") as stream:
        stream.write(text)
    return out


# Command line

def _parse_pin(value):
    parts = value.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"{value!r} is not NAME:DIRECTION:USE")
    return parts[0], (parts[1], parts[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.views.lef", description="Write the LEF abstract of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--pin", action="append", type=_parse_pin, default=[], metavar="NAME:DIRECTION:USE")
    parser.add_argument("--site")
    parser.add_argument("--class", dest="cls", default="BLOCK")
    args = parser.parse_args(argv)

    pins = {}
    for name, entry in args.pin:
        if name in pins and pins[name] != entry:
            parser.error(f"pin {name} is given twice with different entries")
        pins[name] = entry

    try:
        write_lef(args.gds, args.cell, pins, args.out, site=args.site, cls=args.cls)
    except LefError as error:
        print(f"iris.views.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
