# ------------------------------------------------------------------------------
# zolin/layers.py    SG13G2 GDS layer numbers
# ------------------------------------------------------------------------------

DRAWING = 0
PIN = 2
TEXT = 25

# name: (layer, datatype)
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "pSD":        (14, 0),
    "Metal2":     (10, 0),
    "Via1":       (19, 0),
    "SalBlock":   (28, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "EXTBlock":   (111, 0),
    "PolyRes":    (128, 0),
    "prBoundary": (189, 4),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = ("Via1", "Via2", "Via3")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def layer(name):
    return LAYERS[name]


def pin(name):
    return (LAYERS[name][0], PIN)


def text(name):
    return (LAYERS[name][0], TEXT)
