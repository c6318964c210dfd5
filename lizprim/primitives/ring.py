"""Closed substrate (ptap) and n-well (ntap) guard rings."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Cell, size_word
from ..geometry import contact_array, grown

TYPES = ("ptap", "ntap")


def minimum_ring_width():
    return tech.RULES_UM["Cnt.a"] + 2 * tech.RULES_UM["Cnt.c"]


def check_ring_width(owner, width):
    least = minimum_ring_width()
    if not tech.on_grid(width):
        raise ValueError(f"{owner}: ring_width={width} um is off the {tech.GRID} nm grid")
    if width < least - 1e-9:
        raise ValueError(f"{owner}: ring_width={width} um is below {least:.2f} um, a contact with Cnt.c enclosure (Cnt.a + 2 Cnt.c)")


def draw_ring(cell, kind, inner, width):
    """Draw a closed ring of tap Activ, contacts and Metal1 around the box `inner` (dbu).

    Returns the Metal1 ring as a region and the outer box of the tap Activ."""
    outer = grown(inner, width)
    ring = kdb.Region(outer) - kdb.Region(inner)
    cell.add("Activ", ring)
    cell.add("Metal1", ring)

    # Side columns stop Cnt.b short of the contacts in the top and bottom rows
    c = tech.rule("Cnt.c")
    offset = tech.rule("Cnt.b") - c
    cuts = []
    cuts += contact_array(outer.left + c, outer.bottom + c, outer.right - c, inner.bottom - c)
    cuts += contact_array(outer.left + c, inner.top + c, outer.right - c, outer.top - c)
    cuts += contact_array(outer.left + c, inner.bottom + offset, inner.left - c, inner.top - offset)
    cuts += contact_array(inner.right + c, inner.bottom + offset, outer.right - c, inner.top - offset)
    for c in cuts:
        cell.add("Cont", c)

    if kind == "ptap":
        cell.add("pSD", kdb.Region(grown(outer, tech.rule("pSD.c1"))) - kdb.Region(grown(inner, -tech.rule("pSD.c1"))))
    else:
        cell.add("NWell", grown(outer, tech.rule("NW.e")))
    return ring, outer


@dataclass(frozen=True)
class Ring:
    type: str = "ptap"
    width: float = 2.0
    height: float = 2.0
    ring_width: float = 0.3

    def __post_init__(self):
        if self.type not in TYPES:
            raise ValueError(f"ring: type={self.type} is not one of {', '.join(TYPES)}")
        for name in ("width", "height"):
            value = getattr(self, name)
            if not tech.on_grid(value):
                raise ValueError(f"ring: {name}={value} um is off the {tech.GRID} nm grid")
            if value < tech.RULES_UM["Act.b"] - 1e-9:
                raise ValueError(f"ring: {name}={value} um is below Act.b ({tech.RULES_UM['Act.b']} um)")
            least = tech.RULES_UM["pSD.b"] + 2 * tech.RULES_UM["pSD.c1"]
            if self.type == "ptap" and value < least - 1e-9:
                raise ValueError(f"ring: {name}={value} um leaves a pSD hole below pSD.b ({tech.RULES_UM['pSD.b']} um)")
        if self.width * self.height < tech.RULES_UM["Act.e"] - 1e-9:
            raise ValueError(f"ring: width x height = {self.width * self.height:.4f} um2 is below Act.e ({tech.RULES_UM['Act.e']} um2)")
        hole = (self.width - 2 * tech.RULES_UM["pSD.c1"]) * (self.height - 2 * tech.RULES_UM["pSD.c1"])
        if self.type == "ptap" and hole < tech.RULES_UM["pSD.l"] - 1e-9:
            raise ValueError(f"ring: width x height leaves a pSD hole of {hole:.4f} um2, below pSD.l ({tech.RULES_UM['pSD.l']} um2)")
        check_ring_width("ring", self.ring_width)

    @property
    def name(self):
        return f"{self.type}_ring_w{size_word(self.width)}_h{size_word(self.height)}_r{size_word(self.ring_width)}"

    def draw(self):
        cell = Cell(self.name)
        inner = kdb.Box(0, 0, tech.to_dbu(self.width), tech.to_dbu(self.height))
        _, outer = draw_ring(cell, self.type, inner, tech.to_dbu(self.ring_width))
        use = "GROUND" if self.type == "ptap" else "POWER"
        cell.port("ring", "Metal1", kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom), use)
        cell.move_to_origin()
        return cell
