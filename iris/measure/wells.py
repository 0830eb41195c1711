"""The clamp ramp again, with the well junctions that the extraction leaves out.

Magic's extraction gives wiring capacitance but no junction of an NWell, an
nBuLay ring or an isolated PWell. This command copies the extracted netlist,
adds the kit's isolbox and ddnwpsub diodes for every well that the tile's
generator draws, runs the ramp deck on it and prints the ramp measurement's
figures.
"""

import argparse
import re
import sys
from pathlib import Path

from iris.kit import ROOT, KitError, kit_root
from iris.measure import ramp
from iris.spice import NgspiceError, run_ngspice

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
PROBE = re.compile(r"v\(xdut\.([\w.]+)\)", re.I)


class WellError(Exception):
    """The netlist or the deck cannot take the well diodes."""


def cell_nets(lines, cell):
    """Index of the cell's .ends line and every net name used inside the cell."""
    inside, nets = False, set()
    for index, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == cell.lower()
            if inside:
                nets.update(token.lower() for token in line.split()[2:] if "=" not in token)
            continue
        if inside and ENDS.match(line):
            return index, nets
        if inside and line[:1].upper() in "XRCMD":
            nets.update(token.lower() for token in line.split()[1:] if "=" not in token)
    raise WellError(f"the netlist has no subcircuit {cell}")


def add_wells(text, cell, wells):
    """The netlist with one diode line per well inserted at the end of the cell."""
    lines = text.splitlines()
    end, nets = cell_nets(lines, cell)
    added = []
    for index, (model, terminals, width, length) in enumerate(wells):
        missing = [net for net in terminals if net.lower() not in nets]
        if missing:
            raise WellError(f"{model} of well {index} names {', '.join(missing)}, which {cell} does not have")
        added.append(f"Xwell{index} {' '.join(terminals)} {model} w={width:.3f}u l={length:.3f}u")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def flat_probes(body):
    """v(xdut.xf1.mid1) becomes v(xdut.xf1_mid1), as the flat extracted netlist names it."""
    return PROBE.sub(lambda match: f"v(xdut.{match.group(1).replace('.', '_')})", body)


def write_deck(deck, header, netlist, out):
    title, _, body = Path(deck).read_text().partition("\n")
    text = "\n".join([title, f".include {header}", f".include {netlist}", flat_probes(body)])
    path = out / Path(deck).name
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.measure.wells", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, type=Path, help="the extracted netlist")
    parser.add_argument("--header", required=True, type=Path, help="the corner's model header")
    parser.add_argument("--deck", type=Path, default=ROOT / "benches/clamp_ramp.sp")
    parser.add_argument("--raw", default="clamp_ramp.raw", help="the rawfile the deck writes")
    parser.add_argument("--ramp-end", default="10e-9")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    from iris.cells import clamp_lv

    try:
        kit = kit_root()
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        netlist = add_wells(args.netlist.read_text(), clamp_lv.NAME, clamp_lv.wells())
        (out / "with_wells.spice").write_text(netlist)
        deck = write_deck(args.deck, args.header.resolve(), out / "with_wells.spice", out)
        run_ngspice(deck, kit)
    except (OSError, WellError, KitError, NgspiceError) as error:
        print(f"iris.measure.wells: error: {error}", file=sys.stderr)
        return 1

    return ramp.main(["--raw", str(out / args.raw), "--ramp-end", args.ramp_end])


if __name__ == "__main__":
    sys.exit(main())
