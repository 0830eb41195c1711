"""Write the GDS of every generated cell into build/gds."""

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("iris.build: error: the klayout Python module is missing (pip install klayout)")

from iris import cells
from iris.kit import ROOT, KitError


def write_cell(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = cells.generator(name).build(layout)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path, cell.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.build", description=__doc__)
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds")
    parser.add_argument("--list", action="store_true", help="print the registered cell names and stop")
    arguments = parser.parse_args(argv)
    if arguments.list:
        print("\n".join(cells.names()))
        return 0

    for name in arguments.cells or cells.names():
        if name not in cells.names():
            parser.error(f"no generator for {name}")
        try:
            path, bbox = write_cell(name, arguments.out)
        except KitError as error:
            print(f"iris.build: error: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {bbox.width():.3f} x {bbox.height():.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
