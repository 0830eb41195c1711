"""Helpers shared by the tests of the cell generators."""

import re

import klayout.db as db

from iris.kit import ROOT
from iris.layers import ROUTING, TEXT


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
