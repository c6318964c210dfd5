"""SG13G2 layers, grid and the design rules that the drawing code relies on."""

import math

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
}

LEF_LAYERS = {name: name for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}

# Values in um, named and valued as in "SG13G2 Layout Rules"
RULES_UM = {
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Act.e": 0.15,
    "Gat.a": 0.13,
    "Gat.a1": 0.13,
    "Gat.a2": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
    "pSD.l": 0.25,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.0,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "Vn.a": 0.19,
    "Vn.b": 0.22,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "Mn.a": 0.20,
    "Mn.b": 0.21,
    "Mn.c": 0.005,
    "Mn.c1": 0.05,
    "Mn.d": 0.144,
    "Mn.e": 0.24,
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "MIM.a": 1.14,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    # MIM.f and MIM.g are areas in um2
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
    "LU.a": 20.0,
    "LU.b": 20.0,
    "LU.d": 6.0,
}


def to_dbu(value_um):
    """Snap a length in um to the 5 nm grid, in database units."""
    return int(round(value_um / (GRID * DBU_UM))) * GRID


def rule(name):
    return to_dbu(RULES_UM[name])


def snap_down(value_dbu):
    return int(math.floor(value_dbu / GRID)) * GRID


def snap_up(value_dbu):
    return int(math.ceil(value_dbu / GRID)) * GRID


def middle(low, high):
    """The grid point at or just below the middle of two coordinates."""
    return snap_down((low + high) // 2)


def um(value_dbu):
    return value_dbu * DBU_UM


def on_grid(value_um):
    return abs(value_um / (GRID * DBU_UM) - round(value_um / (GRID * DBU_UM))) < 1e-6
