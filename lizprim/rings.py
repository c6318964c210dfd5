"""The closed-guard-ring rule: every MOS gate lies in the hole of a closed tap ring of its own type, and every tap is such a ring."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import tech
from .gds import read, read_cells

TAP_OF = {"nmos": "ptap", "pmos": "ntap"}
WITH_ARTICLE = {"ptap": "a ptap", "ntap": "an ntap"}


def layer(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def separated(region):
    """The region merged so that shapes which touch only at a corner stay apart.

    KLayout joins corner-touching shapes by default, which would close a ring whose sides meet
    at one point. Such a ring has no width at that point and carries no current around it."""
    return region.merged(True, 0)


def hole(polygon):
    inside = kdb.Region()
    for k in range(polygon.holes()):
        inside.insert(kdb.Polygon(list(polygon.each_point_hole(k))))
    return inside.merged()


def where(polygon):
    b = polygon.bbox()
    return f"({tech.um(b.left):.3f}, {tech.um(b.bottom):.3f}; {tech.um(b.right):.3f}, {tech.um(b.top):.3f}) um"


def taps(activ, gate, psd, nwell):
    """Tap Activ by type. Activ that holds a gate is a device's, even where its implant would make it a tap."""
    bare = activ.not_interacting(gate)
    return {
        "ptap": separated((bare & psd) - nwell),
        "ntap": separated((bare & nwell) - psd),
    }


def ring_problems(tap, ring, metal, cont):
    """What keeps one tap polygon from being a closed ring: a gap, open Metal1 or no contact."""
    if not ring.holes():
        return [f"{tap} at {where(ring)} does not close (a ring with a gap)"]
    found = []
    on_ring = kdb.Region(ring)
    metal_holes = kdb.Region()
    for loop in separated(metal & on_ring).each():
        metal_holes += hole(loop)
    if not (hole(ring) - metal_holes).is_empty():
        found.append(f"{tap} ring at {where(ring)}: its Metal1 does not close")
    if (cont & on_ring).is_empty():
        found.append(f"{tap} ring at {where(ring)} holds no contact")
    return found


def problems(layout, cell):
    """Problems of one layout as messages without the cell's name; an empty list when it keeps the rule."""
    activ = layer(layout, cell, "Activ")
    poly = layer(layout, cell, "GatPoly")
    psd = layer(layout, cell, "pSD")
    nwell = layer(layout, cell, "NWell")
    metal = layer(layout, cell, "Metal1")
    cont = layer(layout, cell, "Cont")

    gate = activ & poly

    # Rings
    found = []
    holes = {"ptap": kdb.Region(), "ntap": kdb.Region()}
    guarded = {"ptap": kdb.Region(), "ntap": kdb.Region()}
    for tap, region in taps(activ, gate, psd, nwell).items():
        for ring in region.each():
            trouble = ring_problems(tap, ring, metal, cont)
            found += trouble
            if trouble:
                continue
            inside = hole(ring)
            holes[tap] += inside
            # An ntap ring biases only the NWell that it sits in
            if tap == "ntap":
                inside &= nwell.interacting(kdb.Region(ring))
            guarded[tap] += inside

    # Gates
    gates = {"nmos": gate - psd - nwell, "pmos": gate & psd & nwell}
    for polygon in (gate - gates["nmos"] - gates["pmos"]).each():
        found.append(f"gate at {where(polygon)} is neither an nmos (outside pSD and NWell) nor a pmos (in pSD and NWell)")
    for kind, tap in TAP_OF.items():
        other = TAP_OF["pmos" if kind == "nmos" else "nmos"]
        for polygon in gates[kind].each():
            shape = kdb.Region(polygon)
            if (shape - guarded[tap]).is_empty():
                continue
            text = f"{kind} gate at {where(polygon)} lies in no closed {tap} ring"
            if (shape - holes[tap]).is_empty():
                text = f"{kind} gate at {where(polygon)} lies in a closed {tap} ring whose NWell does not reach it"
            elif (shape - holes[other]).is_empty():
                text += f" but in {WITH_ARTICLE[other]} ring, the wrong type"
            found.append(text)
    return found


def check(path):
    """Problems of one GDS file as messages, each naming the file's stem; a missing or unreadable file raises ValueError."""
    layout, cell = read(path)
    return [f"{Path(path).stem}: {text}" for text in problems(layout, cell)]


def check_cell(name, gds_dir):
    path = Path(gds_dir) / f"{name}.gds"
    try:
        layout, cell = read(path)
    except ValueError as error:
        return [f"{name}: {error}"]
    found = [f"{name}: {text}" for text in problems(layout, cell)]
    if cell.name != name:
        found.insert(0, f"{name}: the top cell of {path} is {cell.name}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizprim.rings", description="check the closed-guard-ring rule on every listed cell")
    parser.add_argument("cells", help="cell list, a TOML file with [library] cells")
    parser.add_argument("gds", help="folder that holds CELL.gds for every listed cell")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.cells)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    bad = 0
    total = 0
    for name in cells:
        found = check_cell(name, args.gds)
        for text in found:
            print(text)
        total += len(found)
        bad += bool(found)
    print(f"rings: {len(cells) - bad} of {len(cells)} cells keep the rule, {total} problems in {bad} cells")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
