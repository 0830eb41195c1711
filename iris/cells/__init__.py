"""The cell generators: one module a cell, each with NAME, PINS and build(layout)."""

from iris.cells import clamp_finger

MODULES = (clamp_finger,)


def names():
    return [module.NAME for module in MODULES]


def generator(name):
    for module in MODULES:
        if module.NAME == name:
            return module
    raise KeyError(name)
