"""Vias and Metal2 wires that join the tracks of separate rows."""

from .. import tech
from ..geometry import box

VIA = tech.rule("V1.a")
METAL2 = max(tech.rule("Mn.a"), VIA + 2 * tech.rule("Mn.c"))
# Centre-to-centre pitch of two Metal2 wires
PITCH2 = METAL2 + tech.rule("Mn.b")


def via_at(cell, x, level):
    """A Via1 centred at x on a Metal1 track, with its Metal1 patch; returns the via."""
    bottom, top = level
    middle = tech.middle(bottom, top)
    half = VIA // 2
    via = box(x - half, middle - half, x + half, middle + half)
    cell.add("Via1", via)
    cell.add("Metal1", box(x - half - tech.rule("V1.c1"), bottom, x + half + tech.rule("V1.c1"), top))
    return via


def riser(cell, via, y):
    """A Metal2 wire from a via up or down to the horizontal wire whose bottom edge is at y."""
    x = tech.middle(via.left, via.right)
    endcap = tech.rule("Mn.c1")
    if y > via.top:
        cell.add("Metal2", box(x - METAL2 // 2, via.bottom - endcap, x + METAL2 // 2, y + METAL2))
    else:
        cell.add("Metal2", box(x - METAL2 // 2, y, x + METAL2 // 2, via.top + endcap))


def runner(cell, vias, y):
    """A horizontal Metal2 wire at y that joins the risers of some vias."""
    xs = [tech.middle(v.left, v.right) for v in vias]
    wire = box(min(xs) - METAL2 // 2, y, max(xs) + METAL2 // 2, y + METAL2)
    cell.add("Metal2", wire)
    for v in vias:
        riser(cell, v, y)
    return wire
