"""Several MOS primitives of one type in one row, inside one shared guard ring."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, size_word
from ..geometry import box
from .array import latchup_reach
from .centroid import Centroid
from .mirror import Mirror
from .mos import Mos
from .ring import check_ring_width, draw_ring
from .rows import MODELS, ring_inner

MEMBERS = (Mos, Mirror, Centroid)

# Space between the outlines of neighbouring members. pSD.b between the pSD of two PMOS members
# is the largest space that applies, since the members' NWells merge into the ring's NWell.
GAP = tech.rule("pSD.b")


def member_word(member):
    """A member's cell name without its type, which the group's name gives, and without its ring word."""
    text = member.name.removesuffix("_noring").removesuffix("_shared")
    if isinstance(member, Mos):
        return "mos" + text.removeprefix(member.type)
    return text.replace(f"_{member.type}_", "_", 1)


def renamed(index, net):
    """A member's net in the group: its b is the ring's, and every other net takes the member's index."""
    return "b" if net == "b" else f"m{index}_{net}"


@dataclass(frozen=True)
class Shared:
    type: str = "nmos"
    members: tuple = ()
    ring_width: float = 0.3

    def __post_init__(self):
        if self.type not in MODELS:
            raise ValueError(f"shared: type={self.type} is not one of {', '.join(MODELS)}")
        if not isinstance(self.members, (list, tuple)):
            raise ValueError(f"shared: members={self.members!r} is not a list of primitives")
        object.__setattr__(self, "members", tuple(self.members))
        if not self.members:
            raise ValueError("shared: members is empty, and a ring needs at least one primitive inside")
        for index, member in enumerate(self.members):
            if not isinstance(member, MEMBERS):
                kinds = ", ".join(kind.__name__ for kind in MEMBERS)
                raise ValueError(f"shared: member {index} is a {type(member).__name__}, not one of {kinds}")
            if member.type != self.type:
                raise ValueError(f"shared: member {index} ({member.name}) is {member.type}, not {self.type}")
            if member.ring:
                raise ValueError(f"shared: member {index} ({member.name}) has its own ring, so draw it with ring=off")
        check_ring_width("shared", self.ring_width)
        cell, placed, _ = self.place()
        self.check_reach(cell, placed)

    @property
    def name(self):
        text = f"shared_{self.type}"
        if abs(self.ring_width - 0.3) > 1e-9:
            text += f"_r{size_word(self.ring_width)}"
        return text + "_" + "_and_".join(member_word(member) for member in self.members)

    def place(self):
        """The members drawn in one row, each centred on y = 0, before the ring is drawn.

        Returns the cell, each member's own cell with its offset, and the ties moved into place."""
        cell = Cell(self.name)
        placed = []
        ties = []
        x = 0
        for member in self.members:
            drawn, member_ties = member.draw_with_ties()
            outline = drawn.bbox()
            dx = x - outline.left
            dy = -tech.middle(outline.bottom, outline.top)
            cell.merge(drawn, dx, dy)
            placed.append((drawn, dx, dy))
            ties += [(tie.moved(dx, dy), direction) for tie, direction in member_ties]
            x = outline.right + dx + GAP
        return cell, placed, ties

    def inner(self, cell):
        return ring_inner(cell, self.type, [cell.region("Metal1").bbox()])

    def check_reach(self, cell, placed):
        """Refuse a group whose farthest finger lies beyond the latch-up distance from the ring."""
        inner = self.inner(cell)
        farthest = []
        for index, (drawn, dx, dy) in enumerate(placed):
            activ = drawn.region("Activ")
            fingers = activ.interacting(drawn.region("GatPoly") & activ)
            reach = max(latchup_reach(inner, polygon.bbox().moved(dx, dy)) for polygon in fingers.each())
            farthest.append((reach, index))
        reach, index = max(farthest, key=lambda pair: (pair[0], -pair[1]))
        rule = "LU.b" if self.type == "nmos" else "LU.a"
        if tech.um(reach) > tech.RULES_UM[rule] + 1e-9:
            member = self.members[index]
            raise ValueError(f"shared: member {index} ({member.name}) puts a finger {tech.um(reach):.3f} um from the ring, "
                             f"over {rule} ({tech.RULES_UM[rule]} um)")

    def draw(self):
        cell, placed, ties = self.place()
        inner = self.inner(cell)

        # Ring
        tap = "ptap" if self.type == "nmos" else "ntap"
        _, outer = draw_ring(cell, tap, inner, tech.to_dbu(self.ring_width))

        # Dummy straps and rails straight to the ring
        for tie, direction in ties:
            if direction == "up":
                cell.add("Metal1", box(tie.left, tie.top, tie.right, inner.top))
            else:
                cell.add("Metal1", box(tie.left, inner.bottom, tie.right, tie.bottom))

        # Member pins, all but b, which is the ring's
        for index, (drawn, dx, dy) in enumerate(placed):
            for port in drawn.ports:
                if port.name != "b":
                    cell.port(renamed(index, port.name), port.layer, port.box.moved(dx, dy), port.use)
        use = "GROUND" if self.type == "nmos" else "POWER"
        cell.port("b", "Metal1", box(outer.left, outer.bottom, outer.right, inner.bottom), use)

        # Member devices
        for index, (drawn, _, _) in enumerate(placed):
            for device in drawn.devices:
                drain, gate, source, bulk = (renamed(index, net) for net in device.nets)
                cell.device(f"m{index}_{device.name}", device.model, drain, gate, source, bulk, device.w_um, device.l_um, device.fingers)
        cell.move_to_origin()
        return cell
