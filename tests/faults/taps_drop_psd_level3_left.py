"""Deliberate test bug: deletes the pSD over one body-tie strip of iris_clamp_finger.

The strip is the left ptap1 of the top level (pSD x 3.00 to 3.42, y 20.28 to 25.84 um).
Its Activ is then n+ in the isolated PWell, and the tap check must name it.
Usage, from the repository root: PYTHONPATH=. python3 tests/faults/taps_drop_psd_level3_left.py BUILT.gds PATCHED.gds
(same stem for both files).
"""

import sys

import klayout.db as db

from taps_drop_psd_level1_right import drop_psd

TARGET = db.DBox(3.00, 20.28, 3.42, 25.84)

if __name__ == "__main__":
    drop_psd(sys.argv[1], sys.argv[2], TARGET)
