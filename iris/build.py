"""Write the GDS of every generated cell into build/gds."""

import argparse
from pathlib import Path

import klayout.db as db

from iris import clamp_finger

GENERATORS = {
    clamp_finger.NAME: clamp_finger.build,
}


def write_cell(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = GENERATORS[name](layout)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path, cell.bbox()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(GENERATORS))
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args()
    for name in arguments.cells:
        if name not in GENERATORS:
            parser.error(f"no generator for {name}")
        path, bbox = write_cell(name, arguments.out)
        print(f"{path}: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um")


if __name__ == "__main__":
    main()
