"""GDS layers of the IHP SG13G2 kit, named as in its layer table."""

DRAWING = 0
PIN = 2
TEXT = 25

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)
PR_BOUNDARY = (189, 4)

# routing layers bottom up, by their technology LEF names
ROUTING = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TOP_METALS = ("TopMetal1", "TopMetal2")


def drawing(name):
    return (ROUTING[name], DRAWING)


def pin(name):
    return (ROUTING[name], PIN)


def text(name):
    return (ROUTING[name], TEXT)


METAL1 = drawing("Metal1")
METAL2 = drawing("Metal2")
