"""Views written from the generated layouts: LEF abstracts."""

import argparse
from pathlib import Path

from iris import clamp_finger, lef

PIN_TABLES = {
    clamp_finger.NAME: clamp_finger.PINS,
}


def write_cell_lef(name, out_folder, gds_folder=Path("build/gds")):
    out = out_folder / f"{name}.lef"
    lef.write_lef(gds_folder / f"{name}.gds", name, PIN_TABLES[name], out)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", choices=["lef"])
    parser.add_argument("cells", nargs="*", default=sorted(PIN_TABLES))
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    arguments = parser.parse_args()
    for name in arguments.cells:
        if name not in PIN_TABLES:
            parser.error(f"no pin table for {name}")
        print(write_cell_lef(name, arguments.out, arguments.gds))


if __name__ == "__main__":
    main()
