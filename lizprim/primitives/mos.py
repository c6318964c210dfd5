"""A single sg13_lv_nmos or sg13_lv_pmos with edge dummies, in one row of fingers."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, size_word
from ..geometry import box, bounding
from .ring import check_ring_width, draw_ring
from .rows import MODELS, Row, bus, check_latchup, check_size, gate_bar, gate_pad, levels, moved_ties, ring_inner, wells, whole

TYPES = ("nmos", "pmos")


@dataclass(frozen=True)
class Mos:
    type: str = "nmos"
    w: float = 1.0
    l: float = 0.13
    fingers: int = 1
    dummies: int = 1
    ring: bool = True
    ring_width: float = 0.3
    shared: bool = False

    def __post_init__(self):
        if self.type not in TYPES:
            raise ValueError(f"mos: type={self.type} is not one of {', '.join(TYPES)}")
        check_size("mos", self.w, self.l, self.type)
        if not whole(self.fingers) or self.fingers < 1:
            raise ValueError(f"mos: fingers={self.fingers} must be a whole number of at least 1")
        if not whole(self.dummies) or self.dummies < 0:
            raise ValueError(f"mos: dummies={self.dummies} must be a whole number of at least 0")
        if self.shared and self.ring:
            raise ValueError("mos: shared=on draws the device for a group's ring, which needs ring=off")
        if not self.ring and not self.shared and self.dummies == 0:
            raise ValueError("mos: ring=off with dummies=0 leaves no metal for the b pin (shared=on draws it without one)")
        check_ring_width("mos", self.ring_width)
        if self.ring:
            check_latchup("mos", self.type, self.w, self.l)

    @property
    def name(self):
        text = f"{self.type}_w{size_word(self.w)}_l{size_word(self.l)}_f{self.fingers}_d{self.dummies}"
        if self.shared:
            return text + "_shared"
        if not self.ring:
            return text + "_noring"
        if abs(self.ring_width - 0.3) > 1e-9:
            text += f"_r{size_word(self.ring_width)}"
        return text

    def draw(self):
        return self.draw_with_ties()[0]

    def draw_with_ties(self):
        """The cell, and the Metal1 ties that a group stretches to its shared ring (none with a ring of its own)."""
        cell = Cell(self.name)
        w, l = tech.to_dbu(self.w), tech.to_dbu(self.l)
        count = self.fingers + 2 * self.dummies
        row = Row(0, 0, w, l, count)
        row.draw(cell)
        track = levels(row.stripe_bottom, row.stripe_top)

        first, last = self.dummies, self.dummies + self.fingers
        nets = []
        for k in range(count + 1):
            main = min(max(k, first), last) - first
            nets.append("s" if main % 2 == 0 else "d")
        source = bus(cell, [s for s, n in zip(row.stripes, nets) if n == "s"], track["low_bus"])
        drain = bus(cell, [s for s, n in zip(row.stripes, nets) if n == "d"], track["high_bus"])
        _, gate = gate_bar(cell, row.gates[first:last], track["gate_strip"])

        pads = []
        for side in (row.gates[:first], row.gates[last:]):
            metals = []
            for g in side:
                poly, metal = gate_pad(cell, tech.middle(g.left, g.right), track["top_pads"])
                cell.add("GatPoly", box(g.left, g.top, g.right, poly.bottom))
                metals.append(metal)
            if metals:
                strap = bounding(metals)
                cell.add("Metal1", strap)
                pads.append(strap)

        ring_outer = None
        bulk = None
        ties = []
        if self.ring:
            inner = ring_inner(cell, self.type, [source, drain, gate])
            _, ring_outer = draw_ring(cell, "ptap" if self.type == "nmos" else "ntap", inner, tech.to_dbu(self.ring_width))
            for p in pads:
                cell.add("Metal1", box(p.left, p.top, p.right, inner.top))
            bulk = box(ring_outer.left, ring_outer.bottom, ring_outer.right, inner.bottom)
        elif pads:
            bulk = box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
            cell.add("Metal1", bulk)
            ties = [(p, "up") for p in pads]
        wells(cell, self.type, row.outline, ring_outer)

        model = MODELS[self.type]
        use = "GROUND" if self.type == "nmos" else "POWER"
        cell.port("d", "Metal1", drain)
        cell.port("g", "Metal1", gate)
        cell.port("s", "Metal1", source)
        if not self.shared:
            cell.port("b", "Metal1", bulk, use)
        cell.device("M1", model, "d", "g", "s", "b", self.w * self.fingers, self.l, self.fingers)
        for k in range(self.dummies):
            cell.device(f"MDL{k + 1}", model, nets[0], "b", nets[0], "b", self.w, self.l, 1)
        for k in range(self.dummies):
            cell.device(f"MDR{k + 1}", model, nets[-1], "b", nets[-1], "b", self.w, self.l, 1)
        corner = cell.bbox().p1
        cell.move_to_origin()
        return cell, moved_ties(ties, corner)
