"""Views written from the generated layouts and the netlists: LEF abstracts and Liberty libraries."""

import argparse
import shlex
import shutil
import sys
from pathlib import Path

from iris.kit import ROOT, KitError, corner, kit_root, relative
from iris.spice import NgspiceError, SpiceError

GDS = ROOT / "build/gds"


def write_cell_lef(name, out_folder, gds_folder):
    from iris import cells
    from iris.views import lef

    out = out_folder / f"{name}.lef"
    module = cells.generator(name)
    lef.write_lef(gds_folder / f"{name}.gds", name, module.PINS, out, nets=getattr(module, "NETS", ()))
    return out


def run_lef(arguments, parser):
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        sys.exit("iris.views: error: the klayout Python module is missing (pip install klayout)")
    from iris import cells
    from iris.views import lef

    for name in arguments.cells or cells.names():
        if name not in cells.names():
            parser.error(f"no generator for {name}")
        try:
            print(write_cell_lef(name, arguments.out, arguments.gds))
        except (lef.LefError, KitError) as error:
            print(f"iris.views: error: {error}", file=sys.stderr)
            return 1
    return 0


def areas(given, names):
    """--area values by cell; a bare number serves when there is one cell."""
    found = {}
    for text in given:
        name, equals, value = text.rpartition("=")
        if not equals:
            if len(names) != 1:
                raise ValueError(f"--area {text} names no cell, and there are {len(names)}")
            name = names[0]
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"--area {text}: not a number of um2") from None
        if not found[name] > 0:
            raise ValueError(f"--area {text}: an area must be positive")
    return found


def command_line(arguments):
    """The command that wrote a library, with paths as they stand in the repository."""
    words = ["python3", "-m", "iris.views", "liberty"]
    for netlist in arguments.netlist:
        words += ["--netlist", relative(netlist)]
    words += ["--corner", arguments.corner]
    for area in arguments.area:
        words += ["--area", area]
    if arguments.gds.resolve() != GDS:
        words += ["--gds", relative(arguments.gds)]
    words += ["--out", relative(arguments.out)]
    return shlex.join(words)


def run_liberty(arguments):
    from iris.views import liberty

    try:
        if shutil.which("ngspice") is None:
            raise liberty.LibertyError("ngspice is not on PATH; the characteriser needs ngspice 45")
        kit = kit_root()
        entry = liberty.Corner.from_limits(corner(arguments.corner), kit)
        found = liberty.cells_in(arguments.netlist)
        given = areas(arguments.area, [cell.name for cell, _ in found])

        results = []
        for cell, netlist in found:
            gds = arguments.gds / f"{cell.name}.gds"
            if gds.is_file():
                area = liberty.layout_area(gds, cell.name)
                if cell.name in given:
                    print(f"note: {cell.name} takes its area from {relative(gds)}, not from --area", file=sys.stderr)
            elif cell.name in given:
                area = given[cell.name]
            else:
                raise liberty.LibertyError(f"{cell.name}: no layout at {relative(gds)} and no --area")

            # Every deck includes a copy taken now, because a netlist rebuilt during the runs would mix two layouts.
            work = arguments.work / arguments.corner / cell.name
            work.mkdir(parents=True, exist_ok=True)
            copy = shutil.copyfile(netlist, work / f"{cell.name}.spice")
            result = liberty.characterise(cell, copy, entry, kit, work, jobs=arguments.jobs)
            result.area = area
            results.append(result)

        text = liberty.liberty_text(results, command_line(arguments), f"iris_{arguments.corner}")
    except (liberty.LibertyError, SpiceError, NgspiceError, KitError, ValueError) as error:
        print(f"iris.views: error: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(arguments.out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.views", description=__doc__)
    views = parser.add_subparsers(dest="view", required=True)

    lef_view = views.add_parser("lef", help="LEF abstracts from build/gds")
    lef_view.add_argument("cells", nargs="*")
    lef_view.add_argument("--out", type=Path, default=ROOT / "build/lef")
    lef_view.add_argument("--gds", type=Path, default=GDS)

    liberty_view = views.add_parser("liberty", help="a Liberty library of one corner, characterised with ngspice")
    liberty_view.add_argument("--netlist", type=Path, action="append", required=True,
                              help="a netlist that defines cells of the characteriser's table (repeatable)")
    liberty_view.add_argument("--corner", required=True, choices=("tt", "ss"))
    liberty_view.add_argument("--out", type=Path, required=True)
    liberty_view.add_argument("--area", action="append", default=[], metavar="[CELL=]UM2",
                              help="area of a cell whose layout is not built yet")
    liberty_view.add_argument("--gds", type=Path, default=GDS)
    liberty_view.add_argument("--work", type=Path, default=ROOT / "build/liberty",
                              help="folder for the decks, logs and waveforms")
    liberty_view.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")

    arguments = parser.parse_args(argv)
    if arguments.view == "lef":
        return run_lef(arguments, parser)
    return run_liberty(arguments)


if __name__ == "__main__":
    sys.exit(main())
