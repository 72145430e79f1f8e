# ---------------------------------------------------------------------------
# layers.py: GDS numbers of the kit layers in use
# ---------------------------------------------------------------------------

# Names follow the kit's layer properties, with the drawing purpose left off.
LAYERS = {
    "Activ":               (1, 0),
    "GatPoly":             (5, 0),
    "Cont":                (6, 0),
    "nSD":                 (7, 0),
    "nSD.block":           (7, 21),
    "Metal1":              (8, 0),
    "Metal2":              (10, 0),
    "pSD":                 (14, 0),
    "DigiBnd":             (16, 0),
    "Via1":                (19, 0),
    "SalBlock":            (28, 0),
    "Via2":                (29, 0),
    "Metal3":              (30, 0),
    "NWell":               (31, 0),
    "nBuLay":              (32, 0),
    "nBuLay.block":        (32, 21),
    "ThickGateOx":         (44, 0),
    "PWell":               (46, 0),
    "PWell.block":         (46, 21),
    "Via3":                (49, 0),
    "Metal4":              (50, 0),
    "DigiSub":             (60, 0),
    "Via4":                (66, 0),
    "Metal5":              (67, 0),
    "EXTBlock":            (111, 0),
    "TopVia1":             (125, 0),
    "TopMetal1":           (126, 0),
    "PolyRes":             (128, 0),
    "TopVia2":             (133, 0),
    "TopMetal2":           (134, 0),
    "prBoundary":          (189, 0),
    "prBoundary.boundary": (189, 4),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# datatypes of the metals' pin and text purposes
PIN = 2
TEXT = 25

# the I/O cells' boundary, on its own purpose of prBoundary
BOUNDARY = LAYERS["prBoundary.boundary"]


def number(name):
    """GDS layer number of a drawing layer."""
    return LAYERS[name][0]
