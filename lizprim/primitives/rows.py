"""Rows of fingers over one Activ strip, with the Metal1 tracks, gate pads and buses around them."""

import math

from .. import tech
from ..geometry import box, bounding, cut_positions, grown

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

CONTACT = tech.rule("Cnt.a")
STRIP = CONTACT + 2 * tech.rule("M1.c1")
POLY_PAD = CONTACT + 2 * tech.rule("Cnt.d")
M1_SPACE = tech.rule("M1.b")
WIDE_SPACE = tech.rule("M1.e")
# A contact pad's Metal1 is stretched along x to reach M1.d
PAD_LENGTH = max(STRIP, tech.snap_up(math.ceil(tech.RULES_UM["M1.d"] / tech.um(STRIP) / tech.DBU_UM)))
# A finger narrower than this gets its source and drain widened around the contact
BONE = CONTACT + 2 * tech.rule("Cnt.c")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_size(owner, w, l, type_):
    if not tech.on_grid(w):
        raise ValueError(f"{owner}: w={w} um is off the {tech.GRID} nm grid")
    if not tech.on_grid(l):
        raise ValueError(f"{owner}: l={l} um is off the {tech.GRID} nm grid")
    if w < tech.RULES_UM["Act.a"] - 1e-9:
        raise ValueError(f"{owner}: w={w} um is below Act.a ({tech.RULES_UM['Act.a']} um)")
    rule = "Gat.a1" if type_ == "nmos" else "Gat.a2"
    if l < tech.RULES_UM[rule] - 1e-9:
        raise ValueError(f"{owner}: l={l} um is below {rule} ({tech.RULES_UM[rule]} um)")


class Row:
    """Gates over one Activ strip, with a contact column and a Metal1 stripe in every diffusion.

    A finger too narrow for a contact gets a dog-bone: the Activ is widened around each contact,
    and the widening keeps Gat.d from the gate's end caps, which moves the contact further out."""

    def __init__(self, x0, y0, w, l, gates):
        self.w, self.l = w, l
        enclosure = tech.rule("Cnt.c")
        narrow = w < BONE
        to_gate = tech.rule("Gat.d") + enclosure if narrow else tech.rule("Cnt.f")
        outer = enclosure + CONTACT + to_gate
        pitch = l + 2 * to_gate + CONTACT
        self.gates = [box(x0 + outer + k * pitch, y0, x0 + outer + k * pitch + l, y0 + w) for k in range(gates)]
        self.activ = box(x0, y0, self.gates[-1].right + outer, y0 + w)
        edges = [x0 + enclosure] + [g.right + to_gate for g in self.gates]

        self.bones = []
        if narrow:
            bottom = y0 - tech.snap_down((BONE - w) // 2)
            rows = [bottom + enclosure]
            self.bones = [box(x - enclosure, bottom, x + CONTACT + enclosure, bottom + BONE) for x in edges]
        else:
            rows = cut_positions(y0 + enclosure, y0 + w - enclosure, CONTACT, tech.rule("Cnt.b"))
        self.contacts = [[box(x, y, x + CONTACT, y + CONTACT) for y in rows] for x in edges]
        endcap = tech.rule("M1.c1")
        self.stripes = [box(c[0].left, c[0].bottom - endcap, c[0].right, c[-1].top + endcap) for c in self.contacts]

    @property
    def outline(self):
        return bounding([self.activ] + self.bones)

    @property
    def stripe_bottom(self):
        return self.stripes[0].bottom

    @property
    def stripe_top(self):
        return self.stripes[0].top

    def draw(self, cell):
        cell.add("Activ", self.activ)
        for b in self.bones:
            cell.add("Activ", b)
        cap = tech.rule("Gat.c")
        for g in self.gates:
            cell.add("GatPoly", box(g.left, g.bottom - cap, g.right, g.top + cap))
        for column in self.contacts:
            for c in column:
                cell.add("Cont", c)
        for s in self.stripes:
            cell.add("Metal1", s)


def levels(stripe_bottom, stripe_top):
    """Metal1 tracks above and below a row: (bottom, top) of each."""
    low_bus = (stripe_bottom - M1_SPACE - STRIP, stripe_bottom - M1_SPACE)
    gate_strip = (low_bus[0] - M1_SPACE - STRIP, low_bus[0] - M1_SPACE)
    high_bus = (stripe_top + M1_SPACE, stripe_top + M1_SPACE + STRIP)
    # The dummy straps above the drain bus are wide metal, so they keep M1.e from it
    top_pads = (high_bus[1] + WIDE_SPACE, high_bus[1] + WIDE_SPACE + STRIP)
    return {"low_bus": low_bus, "gate_strip": gate_strip, "high_bus": high_bus, "top_pads": top_pads}


def gate_pad(cell, centre, level):
    """A poly pad with one contact and its Metal1, centred at x = centre on a track."""
    bottom, top = level
    half = CONTACT // 2
    contact_bottom = bottom + tech.rule("M1.c1")
    cell.add("Cont", box(centre - half, contact_bottom, centre + half, contact_bottom + CONTACT))
    enclosure = tech.rule("Cnt.d")
    poly = box(centre - half - enclosure, contact_bottom - enclosure, centre + half + enclosure, contact_bottom + CONTACT + enclosure)
    cell.add("GatPoly", poly)
    metal = box(centre - PAD_LENGTH // 2, bottom, centre + PAD_LENGTH // 2, top)
    cell.add("Metal1", metal)
    return poly, metal


def gate_bar(cell, gates, level):
    """Join gates with a poly bar on a track, contacted along its length."""
    bottom, top = level
    enclosure = tech.rule("Cnt.d")
    left, right = gates[0].left, gates[-1].right
    if right - left < POLY_PAD:
        centre = tech.middle(left, right)
        left, right = centre - POLY_PAD // 2, centre + POLY_PAD // 2
    contact_bottom = bottom + tech.rule("M1.c1")
    poly = box(left, contact_bottom - enclosure, right, contact_bottom + CONTACT + enclosure)
    cell.add("GatPoly", poly)
    xs = cut_positions(left + enclosure, right - enclosure, CONTACT, tech.rule("Cnt.b"))
    for x in xs:
        cell.add("Cont", box(x, contact_bottom, x + CONTACT, contact_bottom + CONTACT))
    endcap = tech.rule("M1.c1")
    metal_left, metal_right = xs[0] - endcap, xs[-1] + CONTACT + endcap
    if metal_right - metal_left < PAD_LENGTH:
        centre = tech.middle(metal_left, metal_right)
        metal_left, metal_right = centre - PAD_LENGTH // 2, centre + PAD_LENGTH // 2
    metal = box(metal_left, bottom, metal_right, top)
    cell.add("Metal1", metal)
    for g in gates:
        cell.add("GatPoly", box(g.left, poly.bottom, g.right, g.bottom))
    return poly, metal


def bus(cell, stripes, level):
    """A Metal1 bus on a track, with each stripe stretched to reach it."""
    bottom, top = level
    for s in stripes:
        if bottom > s.top:
            cell.add("Metal1", box(s.left, s.top, s.right, top))
        else:
            cell.add("Metal1", box(s.left, bottom, s.right, s.bottom))
    metal = box(min(s.left for s in stripes), bottom, max(s.right for s in stripes), top)
    cell.add("Metal1", metal)
    return metal


def latchup_reach_um(w, l):
    """An upper bound on the distance from the middle of a finger to the ring's long sides.

    It takes the outermost tracks as foreign metal that the ring keeps M1.e from, which the
    switches' pads are and the MOS dummy straps are not."""
    row = Row(0, 0, tech.to_dbu(w), tech.to_dbu(l), 1)
    track = levels(row.stripe_bottom, row.stripe_top)
    enclosure = tech.rule("Cnt.d") - tech.rule("M1.c1")
    top = max(track["top_pads"][1] + enclosure + tech.rule("Gat.d"), track["top_pads"][1] + WIDE_SPACE)
    bottom = min(track["gate_strip"][0] - enclosure - tech.rule("Gat.d"), track["gate_strip"][0] - WIDE_SPACE)
    return tech.um(tech.to_dbu(w) // 2 + max(top - row.activ.top, row.activ.bottom - bottom))


def check_latchup(owner, type_, w, l):
    reach = latchup_reach_um(w, l)
    rule = "LU.b" if type_ == "nmos" else "LU.a"
    if reach > tech.RULES_UM[rule] + 1e-9:
        raise ValueError(f"{owner}: w={w} um puts the middle of the finger {reach:.2f} um from the ring, over {rule} ({tech.RULES_UM[rule]} um)")


def moved_ties(ties, corner):
    """Ties, as (Metal1 box, "up" or "down"), moved with a cell whose lower left corner went to the origin."""
    return [(tie.moved(-corner.x, -corner.y), direction) for tie, direction in ties]


def ring_clearance(type_):
    """Space from device Activ to the inner edge of its guard ring's Activ."""
    if type_ == "nmos":
        return max(tech.rule("pSD.j"), tech.rule("pSD.d")) + tech.rule("pSD.c1")
    return tech.rule("pSD.i") + tech.rule("pSD.d1")


def ring_inner(cell, type_, other_metal):
    """The hole of a guard ring that clears everything drawn so far."""
    activ = cell.region("Activ").bbox()
    poly = cell.region("GatPoly").bbox()
    parts = [grown(activ, ring_clearance(type_)), grown(poly, tech.rule("Gat.d"))]
    # A ring wider than 0.3 um is wide metal, so everything keeps M1.e from it
    parts += [grown(m, WIDE_SPACE) for m in other_metal]
    return bounding(parts)


def wells(cell, type_, activ, ring_outer):
    """pSD over PMOS Activ, and NWell around PMOS Activ or around its ring."""
    if type_ != "pmos":
        return
    cell.add("pSD", grown(activ, tech.rule("pSD.i")))
    if ring_outer is None:
        cell.add("NWell", grown(activ, tech.rule("NW.c")))
