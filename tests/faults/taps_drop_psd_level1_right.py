"""Deliberate test bug: deletes the pSD over one body-tie strip of iris_clamp_finger.

The strip is the right ptap1 of the bottom level (pSD x 14.76 to 15.18, y 3.36 to 8.92 um).
Its Activ is then n+ in the isolated PWell, and the tap check must name it.
Usage, from the repository root: PYTHONPATH=. python3 tests/faults/taps_drop_psd_level1_right.py BUILT.gds PATCHED.gds
(same stem for both files).
"""

import sys
from pathlib import Path

import klayout.db as db

from iris.layers import PSD

TARGET = db.DBox(14.76, 3.36, 15.18, 8.92)


def drop_psd(source, target, box):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(Path(source).stem)

    # the ptap1 cells are shared between strips, so only a flat copy can lose one pSD
    cell.flatten(-1, True)
    shapes = cell.shapes(layout.layer(*PSD))
    hits = [shape for shape in shapes.each() if shape.dbox == box]
    if len(hits) != 1:
        sys.exit(f"expected one pSD shape at {box}, found {len(hits)}")
    shapes.erase(hits[0])

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(target), options)


if __name__ == "__main__":
    drop_psd(sys.argv[1], sys.argv[2], TARGET)
