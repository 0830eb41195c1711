"""Helpers shared by the tests of the cell generators."""

import re

import klayout.db as db

from iris.kit import ROOT
from iris.layers import METAL1, ROUTING, TEXT


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def schematic_ports(name):
    source = (ROOT / "cells" / f"{name}.spice").read_text()
    return re.search(r"^\.subckt\s+\S+\s+(.*)$", source, re.M | re.I).group(1).split()


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def touching_labels(metal, labels):
    """Pairs of labels whose points lie on one merged piece of metal."""
    pieces = {}
    for name, position in labels:
        spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        pieces[name] = metal.interacting(spot)
    names = sorted(pieces)
    return [(first, second) for i, first in enumerate(names) for second in names[i + 1:]
            if not (pieces[first] & pieces[second]).is_empty()]


def pin_labels(layout, cell):
    """Every text on a routing layer, by name: a list of (metal, point)."""
    found = {}
    for metal, number in ROUTING.items():
        index = layout.find_layer(number, TEXT)
        if index is not None:
            for shape in cell.shapes(index).each():
                found.setdefault(shape.text_string, []).append((metal, shape.text_dpos))
    return found


# M1.e in the SG13G2 layout rules (section 5.16): Metal1 beside a line wider than 0.3 um, over a
# parallel run of more than 1.0 um, stands 0.22 um off
WIDE_LINE = 0.3
WIDE_RUN = 1.0
WIDE_SPACE = 0.22


def wide_line_spaces(layout, cell):
    """Each place where a piece of Metal1 stands nearer than M1.e to a line wider than 0.3 um.

    Returns the offending edge pairs in um. A cell with no Metal1 can't be judged and raises
    ValueError.
    """
    metal = region(layout, cell, METAL1)
    if metal.is_empty():
        raise ValueError(f"{cell.name} has no Metal1")
    dbu = layout.dbu
    half = round(WIDE_LINE / 2 / dbu)
    wide_edges = metal.sized(-half).sized(half).edges()
    # runs of more than 1.0 um: the projection must reach one grid step past it
    pairs = metal.space_check(round(WIDE_SPACE / dbu), False, db.Metrics.Projection, None,
                              round(WIDE_RUN / dbu) + 1, None)
    return [pair.to_dtype(dbu) for pair in pairs.each()
            if not (db.Edges([pair.first]) & wide_edges).is_empty()
            or not (db.Edges([pair.second]) & wide_edges).is_empty()]
