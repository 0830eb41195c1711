"""The cell generators: one module a cell, each with NAME, PINS and build(layout)."""

from iris.cells import clamp_det, clamp_finger, clamp_lv, rx, term, tx

MODULES = (clamp_finger, clamp_det, clamp_lv, tx, term, rx)


def names():
    return [module.NAME for module in MODULES]


def generator(name):
    for module in MODULES:
        if module.NAME == name:
            return module
    raise KeyError(name)
