"""Sampling switch: nmos, pmos or transmission gate, with an optional half-size dummy."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, size_word
from ..geometry import box
from .ring import check_ring_width, draw_ring
from .rows import MODELS, Row, bus, check_latchup, check_size, gate_pad, levels, ring_inner, wells
from .wires import METAL2, PITCH2, runner, via_at

TYPES = ("nmos", "pmos", "tgate")


def island_width(w):
    """The dummy's width in dbu: half the main width, on the grid at or below it."""
    return tech.snap_down(w // 2)


class Half:
    """One device type of a switch: the main device, its dummy island and their ring."""

    def __init__(self, type_, w, l, dummy, mirrored, top_gates, ring_width):
        self.cell = Cell("half")
        cell = self.cell
        narrow = island_width(w)
        gap = tech.rule("Act.b")
        if mirrored:
            island = Row(0, 0, narrow, l, 1) if dummy else None
            main = Row(island.activ.right + gap if dummy else 0, 0, w, l, 1)
            self.in_stripe = main.stripes[1]
            out_stripes = (island.stripes if dummy else []) + [main.stripes[0]]
        else:
            main = Row(0, 0, w, l, 1)
            island = Row(main.activ.right + gap, 0, narrow, l, 1) if dummy else None
            self.in_stripe = main.stripes[0]
            out_stripes = [main.stripes[1]] + (island.stripes if dummy else [])
        main.draw(cell)
        if island:
            island.draw(cell)

        track = levels(main.stripe_bottom, main.stripe_top)
        self.track = track
        self.input = bus(cell, [self.in_stripe], track["high_bus"])
        self.output = bus(cell, out_stripes, track["high_bus"])
        self.out_edge = out_stripes[-1] if not mirrored else out_stripes[0]

        self.pads = {}
        for name, row in (("main", main), ("island", island)):
            if row is None:
                continue
            g = row.gates[0]
            centre = tech.middle(g.left, g.right)
            if name in top_gates:
                poly, metal = gate_pad(cell, centre, track["top_pads"])
                cell.add("GatPoly", box(g.left, g.top, g.right, poly.bottom))
            else:
                poly, metal = gate_pad(cell, centre, track["gate_strip"])
                cell.add("GatPoly", box(g.left, poly.top, g.right, g.bottom))
            self.pads[name] = metal

        self.inner = ring_inner(cell, type_, [cell.region("Metal1").bbox()])
        tap = "ptap" if type_ == "nmos" else "ntap"
        _, self.outer = draw_ring(cell, tap, self.inner, tech.to_dbu(ring_width))
        self.bulk = box(self.outer.left, self.outer.bottom, self.outer.right, self.inner.bottom)
        wells(cell, type_, main.outline, self.outer)
        if island:
            wells(cell, type_, island.outline, self.outer)


@dataclass(frozen=True)
class Switch:
    type: str = "nmos"
    w: float = 1.0
    l: float = 0.13
    dummy: bool = False
    ring_width: float = 0.3

    def __post_init__(self):
        if self.type not in TYPES:
            raise ValueError(f"switch: type={self.type} is not one of {', '.join(TYPES)}")
        check_size("switch", self.w, self.l, "nmos" if self.type == "nmos" else "pmos")
        if self.dummy and self.dummy_w < tech.RULES_UM["Act.a"] - 1e-9:
            raise ValueError(f"switch: w={self.w} um gives a dummy of {self.dummy_w} um, below Act.a ({tech.RULES_UM['Act.a']} um)")
        for type_ in ("nmos", "pmos") if self.type == "tgate" else (self.type,):
            check_latchup("switch", type_, self.w, self.l)
        check_ring_width("switch", self.ring_width)

    @property
    def dummy_w(self):
        """The dummy's width in um, which is w / 2 rounded down to the grid where w / 2 is off it."""
        return tech.um(island_width(tech.to_dbu(self.w)))

    @property
    def name(self):
        text = f"switch_{self.type}_w{size_word(self.w)}_l{size_word(self.l)}_{'dummy' if self.dummy else 'nodummy'}"
        if abs(self.ring_width - 0.3) > 1e-9:
            text += f"_r{size_word(self.ring_width)}"
        return text

    def draw(self):
        if self.type == "tgate":
            return self._draw_tgate()
        cell = Cell(self.name)
        w, l = tech.to_dbu(self.w), tech.to_dbu(self.l)
        half = Half(self.type, w, l, self.dummy, False, (), self.ring_width)
        cell.merge(half.cell)
        # The main gate of a pmos switch is on clkb, so that every switch closes while clk is high
        main, island = ("clk", "clkb") if self.type == "nmos" else ("clkb", "clk")
        use = "GROUND" if self.type == "nmos" else "POWER"
        cell.port("in", "Metal1", half.input)
        cell.port("out", "Metal1", half.output)
        pads = {main: half.pads["main"]}
        if self.dummy:
            pads[island] = half.pads["island"]
        for name in ("clk", "clkb"):
            if name in pads:
                cell.port(name, "Metal1", pads[name])
        cell.port("b", "Metal1", half.bulk, use)

        model = MODELS[self.type]
        cell.device("M1", model, "in", main, "out", "b", self.w, self.l, 1)
        if self.dummy:
            cell.device("MD1", model, "out", island, "out", "b", self.dummy_w, self.l, 1)
        cell.move_to_origin()
        return cell

    def _draw_tgate(self):
        cell = Cell(self.name)
        w, l = tech.to_dbu(self.w), tech.to_dbu(self.l)
        n = Half("nmos", w, l, self.dummy, False, ("island",), self.ring_width)
        p = Half("pmos", w, l, self.dummy, True, ("main",), self.ring_width)
        well_left = p.outer.left - tech.rule("NW.e")
        dx = n.outer.right + tech.rule("pSD.c1") + max(tech.rule("NW.d"), tech.rule("NW.f")) - well_left
        cell.merge(n.cell)
        cell.merge(p.cell, dx)

        def centre(shape):
            return tech.middle(shape.left, shape.right)

        high = n.track["high_bus"]
        top_pads = n.track["top_pads"]
        ring_top = max(n.outer.top, p.outer.top)
        ring_bottom = min(n.outer.bottom, p.outer.bottom)

        in_n = via_at(cell, centre(n.in_stripe), high)
        in_p = via_at(cell, centre(p.in_stripe) + dx, high)
        out_n = via_at(cell, centre(n.out_edge), high)
        out_p = via_at(cell, centre(p.out_edge) + dx, high)

        level = ring_top + tech.rule("Mn.b")
        wires = {}
        wires["out"] = runner(cell, [out_n, out_p], level)
        level += PITCH2
        if self.dummy:
            # The clkb vias sit one Metal2 pitch inside the out and in risers
            clkb_n = via_at(cell, centre(n.out_edge) - PITCH2, top_pads)
            clkb_p = via_at(cell, centre(p.in_stripe) + dx - PITCH2, top_pads)
            for via, pad in ((clkb_n, n.pads["island"]), (clkb_p, p.pads["main"].moved(dx, 0))):
                cell.add("Metal1", box(min(via.left - tech.rule("V1.c1"), pad.left), pad.bottom, max(via.right + tech.rule("V1.c1"), pad.right), pad.top))
            wires["clkb"] = runner(cell, [clkb_n, clkb_p], level)
            level += PITCH2
            gate_strip = n.track["gate_strip"]
            clk_n = via_at(cell, centre(n.pads["main"]), gate_strip)
            clk_p = via_at(cell, centre(p.pads["island"]) + dx, gate_strip)
            wires["clk"] = runner(cell, [clk_n, clk_p], ring_bottom - tech.rule("Mn.b") - METAL2)
        else:
            wires["clk"] = n.pads["main"]
            wires["clkb"] = p.pads["main"].moved(dx, 0)
        wires["in"] = runner(cell, [in_n, in_p], level)

        layer = "Metal2" if self.dummy else "Metal1"
        cell.port("in", "Metal2", wires["in"])
        cell.port("out", "Metal2", wires["out"])
        cell.port("clk", layer, wires["clk"])
        cell.port("clkb", layer, wires["clkb"])
        cell.port("b", "Metal1", n.bulk, "GROUND")
        cell.port("well", "Metal1", p.bulk.moved(dx, 0), "POWER")

        cell.device("MN", MODELS["nmos"], "in", "clk", "out", "b", self.w, self.l, 1)
        cell.device("MP", MODELS["pmos"], "in", "clkb", "out", "well", self.w, self.l, 1)
        if self.dummy:
            cell.device("MDN", MODELS["nmos"], "out", "clkb", "out", "b", self.dummy_w, self.l, 1)
            cell.device("MDP", MODELS["pmos"], "out", "clk", "out", "well", self.dummy_w, self.l, 1)
        cell.move_to_origin()
        return cell
