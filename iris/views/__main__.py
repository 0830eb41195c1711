"""Views written from the generated layouts: LEF abstracts."""

import argparse
import sys
from pathlib import Path

try:
    import klayout.db  # noqa: F401
except ImportError:
    sys.exit("iris.views: error: the klayout Python module is missing (pip install klayout)")

from iris import cells
from iris.kit import ROOT, KitError
from iris.views import lef


def write_cell_lef(name, out_folder, gds_folder):
    out = out_folder / f"{name}.lef"
    module = cells.generator(name)
    lef.write_lef(gds_folder / f"{name}.gds", name, module.PINS, out, nets=getattr(module, "NETS", ()))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.views", description=__doc__)
    parser.add_argument("view", choices=["lef"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", type=Path, default=ROOT / "build/lef")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds")
    arguments = parser.parse_args(argv)
    for name in arguments.cells or cells.names():
        if name not in cells.names():
            parser.error(f"no generator for {name}")
        try:
            print(write_cell_lef(name, arguments.out, arguments.gds))
        except (lef.LefError, KitError) as error:
            print(f"iris.views: error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
