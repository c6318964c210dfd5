"""A cap_cmim MIM capacitor over a Metal5 bottom plate, its top plate joined to TopMetal1 by Vmim."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..cell import Cell, size_word
from ..geometry import box, cut_array, grown

MODEL = "cap_cmim"

# Vmim cuts sit 0.84 um apart, twice TV1.b, as in the kit's own MIM layouts
CUT_SPACE = 2 * tech.rule("TV1.b")


def area_limit(name):
    """An area rule in square database units."""
    return round(tech.RULES_UM[name] / tech.DBU_UM**2)


def top_margin(size):
    """How far TopMetal1 reaches past the MIM on both sides of one axis (dbu).

    TopMetal1 covers the whole MIM, so that none of its edges meet a MIM edge, and reaches
    past it by TV1.d less MIM.d. Along a MIM narrower than TM1.a it reaches further."""
    least = tech.rule("TV1.d") - tech.rule("MIM.d")
    return max(least, tech.snap_up((tech.rule("TM1.a") - size) / 2))


@dataclass(frozen=True)
class Mim:
    w: float = 5.0
    l: float = 5.0

    def __post_init__(self):
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"mim: {name}={value} is not a length in um")
            if not tech.on_grid(value):
                raise ValueError(f"mim: {name}={value} um is off the {tech.GRID} nm grid")
            if value < tech.RULES_UM["MIM.a"] - 1e-9:
                raise ValueError(f"mim: {name}={value} um is below MIM.a ({tech.RULES_UM['MIM.a']} um)")

        # Areas are compared in whole square nm, so that 75 x 75 um is exactly MIM.g
        area = tech.to_dbu(self.w) * tech.to_dbu(self.l)
        shown = f"{area * tech.DBU_UM**2:.4f}"
        if area < area_limit("MIM.f"):
            raise ValueError(f"mim: w x l = {shown} um2 is below MIM.f ({tech.RULES_UM['MIM.f']} um2)")
        if area > area_limit("MIM.g"):
            raise ValueError(f"mim: w x l = {shown} um2 is above MIM.g ({tech.RULES_UM['MIM.g']} um2)")

    @property
    def name(self):
        return f"cmim_w{size_word(self.w)}_l{size_word(self.l)}"

    def draw(self):
        cell = Cell(self.name)

        # The kit's LVS decks read w along x and l along y of the MIM
        mim = kdb.Box(0, 0, tech.to_dbu(self.w), tech.to_dbu(self.l))
        cell.add("MIM", mim)

        # Bottom plate
        bottom = grown(mim, tech.rule("MIM.c"))
        cell.add("Metal5", bottom)

        # Top plate cuts
        inset = tech.rule("MIM.d")
        for cut in cut_array(mim.left + inset, mim.bottom + inset, mim.right - inset, mim.top - inset, tech.rule("TV1.a"), CUT_SPACE):
            cell.add("Vmim", cut)

        # Top plate
        dx, dy = top_margin(mim.width()), top_margin(mim.height())
        top = box(mim.left - dx, mim.bottom - dy, mim.right + dx, mim.top + dy)

        cell.port("plus", "TopMetal1", top)
        cell.port("minus", "Metal5", box(bottom.left, bottom.bottom, bottom.right, mim.bottom))
        cell.capacitor("C1", MODEL, "plus", "minus", self.w, self.l)
        cell.move_to_origin()
        return cell
