"""The closed-guard-ring rule: every MOS gate lies in the hole of a closed tap ring of its own type."""

from pathlib import Path

import klayout.db as kdb

from . import tech
from .gds import read


def layer(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def holes(taps):
    """The holes of every closed tap polygon, as one region."""
    inside = kdb.Region()
    for polygon in taps.each():
        for k in range(polygon.holes()):
            inside.insert(kdb.Polygon(list(polygon.each_point_hole(k))))
    return inside.merged()


def unguarded(layout, cell):
    """Gates outside every closed ring of their type, as (type, box in um) pairs."""
    activ = layer(layout, cell, "Activ")
    poly = layer(layout, cell, "GatPoly")
    psd = layer(layout, cell, "pSD")
    nwell = layer(layout, cell, "NWell")
    gates = {
        "nmos": (poly & activ) - psd - nwell,
        "pmos": (poly & activ & psd & nwell),
    }
    taps = {
        "nmos": (activ & psd) - nwell - poly,
        "pmos": (activ & nwell) - psd - poly,
    }
    found = []
    for kind in ("nmos", "pmos"):
        outside = gates[kind] - holes(taps[kind])
        for polygon in outside.each():
            b = polygon.bbox()
            found.append((kind, (tech.um(b.left), tech.um(b.bottom), tech.um(b.right), tech.um(b.top))))
    return found


def check(path):
    """Problems of one GDS file as messages; an empty list when every gate is guarded."""
    layout, cell = read(path)
    return [f"{Path(path).name}: {kind} gate at {box} is outside a closed {'ptap' if kind == 'nmos' else 'ntap'} ring"
            for kind, box in unguarded(layout, cell)]
