# ============================================================================
# layers.py   SG13G2 GDS layers drawn by deskew-ring
# ============================================================================

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "SalBlock":    (28, 0),
    "NWell":       (31, 0),
    "EXTBlock":    (111, 0),
    "PolyRes":     (128, 0),
    "prBoundary":  (189, 4),
}

METALS = ["Metal1", "Metal2"]
PINS = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin"}
