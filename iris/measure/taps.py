"""Tap policy check: every tie strip of a cell must be a whole, contacted kit ptap1 or ntap1.

We flatten the cell and take every drawn Activ shape that no GatPoly crosses as a tie strip.
A strip outside every NWell must lie wholly under pSD, and a strip inside an NWell must touch
no pSD. Every strip must carry Cont cuts under Metal1 with no longer gap than the kit's own
tap PCells leave. Latch-up distances are left to the sign-off DRC (LU.a, LU.b).
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("iris.measure.taps: error: the klayout Python module is missing (pip install klayout)")

from iris.layers import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD

# The kit's cut array leaves its largest gap at an end of a tap, when one more cut almost fits:
# Cnt.c + (Cnt.a + Cnt.b1) / 2 = 0.07 + (0.16 + 0.20) / 2 um. We drew SG13_dev ptap1 and ntap1
# at widths of 0.30, 0.36, 0.48, 0.57, 1.0, 1.5 and 2.0 um with lengths of 0.30 to 6.0 um in
# 0.005 um steps, and at every width and length of 0.30 to 4.0 um in 0.05 um steps. No gap,
# at an end or between cuts, was larger. It is met, for example, by ptap1 w = 1.5 um, l = 1.375 um.
TAP_GAP_LIMIT = 0.25

GDS_HEADER = b"\x00\x06\x00\x02"


class TapError(Exception):
    """The check cannot run on the given input."""


@dataclass
class Fault:
    cell: str
    box: db.DBox
    message: str

    def __str__(self):
        return f"{self.cell}: strip {describe(self.box)}: {self.message}"


def describe(box):
    return f"x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f} um"


def gaps(low, high, spans):
    """The stretches of low..high that no span covers, as (start, end) pairs."""
    found = []
    edge = low
    for start, end in sorted(spans):
        if start > edge:
            found.append((edge, start))
        edge = max(edge, end)
    if high > edge:
        found.append((edge, high))
    return found


def strip_gaps(box, cuts):
    """Gaps along x and along y between the cuts of a strip and from its ends, in database units."""
    return {
        "x": gaps(box.left, box.right, [(cut.left, cut.right) for cut in cuts]),
        "y": gaps(box.bottom, box.top, [(cut.bottom, cut.top) for cut in cuts]),
    }


def _layer(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _drawn(region):
    region.merged_semantics = False
    return region


def tie_strips(activ, gatpoly):
    """Drawn Activ shapes that no GatPoly crosses, as polygons.

    A shape that lies inside a crossed Activ shape belongs to that device (the kit's nmos draws
    small Activ squares over its source and drain strips), and a shape that lies inside another
    strip adds no silicon, so both are dropped.
    """
    activ = _drawn(activ.dup())
    devices = activ.overlapping(gatpoly)
    devices.merged_semantics = True
    candidates = _drawn(activ.not_overlapping(gatpoly)).not_inside(devices)

    kept = []
    for polygon in sorted(candidates.each(), key=lambda p: -p.area()):
        box = polygon.bbox()
        if polygon.is_box() and any(other.is_box() and box.inside(other.bbox()) for other in kept):
            continue
        kept.append(polygon)
    return sorted(kept, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def check_implant(polygon, nwell, psd, dbu):
    """What is wrong with a strip's well and implant, or None."""
    strip = db.Region(polygon)
    if (strip & nwell).is_empty():
        missing = strip - psd
        if missing.is_empty():
            return None
        if missing.area() == strip.area():
            return "outside every NWell, so it must be a ptap1, but no pSD covers it"
        return f"outside every NWell, so it must be a ptap1, but pSD misses {describe(missing.bbox().to_dtype(dbu))}"
    if (strip - nwell).is_empty():
        if strip.interacting(psd).is_empty():
            return None
        return "inside an NWell, so it must be an ntap1, but it touches pSD"
    return "lies partly in an NWell, so it is neither a ptap1 nor an ntap1"


def check_contacts(polygon, cont, metal1, dbu):
    """What is wrong with a strip's cuts, as a list."""
    if not polygon.is_box():
        return ["is not a rectangle, as every kit tap is"]

    def um(value):
        return f"{value * dbu:.3f}"

    found = []
    cuts = _drawn(cont.inside(db.Region(polygon)))
    for cut in cuts.not_inside(metal1).each():
        found.append(f"has a Cont at {describe(cut.bbox().to_dtype(dbu))} that is not under Metal1")
    covered = [cut.bbox() for cut in _drawn(cuts.inside(metal1)).each()]
    if not covered:
        return found + ["has no Cont under Metal1"]

    limit = round(TAP_GAP_LIMIT / dbu)
    for axis, stretches in strip_gaps(polygon.bbox(), covered).items():
        for start, end in stretches:
            if end - start > limit:
                found.append(f"has no Cont along {axis} {um(start)} to {um(end)} "
                             f"({um(end - start)} um, the kit's taps leave at most {TAP_GAP_LIMIT:.3f} um)")
    return found


def check_cell(layout, cell):
    """Faults of one cell and the number of strips checked."""
    activ = _layer(layout, cell, ACTIV)
    gatpoly = _layer(layout, cell, GATPOLY)
    nwell = _layer(layout, cell, NWELL)
    psd = _layer(layout, cell, PSD)
    metal1 = _layer(layout, cell, METAL1)
    cont = _drawn(_layer(layout, cell, CONT))

    faults = []
    strips = tie_strips(activ, gatpoly)
    for polygon in strips:
        box = polygon.bbox().to_dtype(layout.dbu)
        implant = check_implant(polygon, nwell, psd, layout.dbu)
        messages = ([implant] if implant else []) + check_contacts(polygon, cont, metal1, layout.dbu)
        faults += [Fault(cell.name, box, message) for message in messages]
    return faults, len(strips)


def read_cell(path):
    """The layout of a GDS file and its cell named by the file's stem."""
    path = Path(path)
    if not path.exists():
        raise TapError("no such file")
    if not path.is_file():
        raise TapError("not a file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise TapError("not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file")[0]
        raise TapError(f"cannot be read ({reason})") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise TapError(f"has no cell named {path.stem}")
    return layout, cell


def check_file(path):
    layout, cell = read_cell(path)
    faults, count = check_cell(layout, cell)
    if count == 0:
        raise TapError(f"cell {cell.name} has no tie strip (no Activ shape that GatPoly does not cross)")
    return faults, count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.taps",
        description="Check that every tie strip of a cell is a whole, contacted kit ptap1 or ntap1.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file whose top cell is named by its stem")
    args = parser.parse_args(argv)

    faults = []
    strips = 0
    checked = 0
    for path in args.gds:
        try:
            found, count = check_file(path)
        except TapError as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            continue
        for fault in found:
            print(fault)
        faults += found
        strips += count
        checked += 1

    count = f"{len(faults)} fault" + ("" if len(faults) == 1 else "s")
    print(f"checked {strips} tie strips in {checked} of {len(args.gds)} files, {count}")
    return 0 if not faults and checked == len(args.gds) else 1


if __name__ == "__main__":
    sys.exit(main())
