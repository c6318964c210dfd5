"""An interdigitated current mirror: input and output units along one row, in one ring."""

from dataclasses import dataclass

from .. import tech
from ..cell import size_word
from .array import Array, check_common, check_reach, finish, parse_counts


def spread(counts):
    """Device indices in an order that spreads each device evenly (smooth weighted round robin)."""
    total = sum(counts)
    current = [0] * len(counts)
    order = []
    for _ in range(total):
        current = [c + n for c, n in zip(current, counts)]
        pick = max(range(len(counts)), key=lambda k: (current[k], -k))
        current[pick] -= total
        order.append(pick)
    return order


def interleave(first, second):
    """Units of two devices along a row, mirror-symmetric where the counts allow it."""
    total = first + second
    odd = [k for k, count in enumerate((first, second)) if count % 2]
    if (total % 2 == 0 and not odd) or (total % 2 == 1 and len(odd) == 1):
        half = spread([first // 2, second // 2])
        middle = odd if total % 2 else []
        return half + middle + half[::-1]
    return spread([first, second])


@dataclass(frozen=True)
class Mirror:
    type: str = "nmos"
    w: float = 1.0
    l: float = 0.5
    ratio: str = "1:1"
    dummies: int = 1
    ring: bool = True
    ring_width: float = 0.3

    def __post_init__(self):
        check_common("mirror", self)
        parse_counts("mirror", "ratio", self.ratio, 2, 2)
        if not isinstance(self.ring, bool):
            raise ValueError(f"mirror: ring={self.ring} is not on or off")
        if self.ring:
            check_reach("mirror", self)

    @property
    def counts(self):
        return parse_counts("mirror", "ratio", self.ratio, 2, 2)

    @property
    def pattern(self):
        first, second = self.counts
        return ["AB"[k] for k in interleave(first, second)]

    @property
    def name(self):
        first, second = self.counts
        text = f"mirror_{self.type}_w{size_word(self.w)}_l{size_word(self.l)}_{first}to{second}_d{self.dummies}"
        if not self.ring:
            return text + "_noring"
        if abs(self.ring_width - 0.3) > 1e-9:
            text += f"_r{size_word(self.ring_width)}"
        return text

    def array(self):
        nets = {"A": ("in", "in"), "B": ("out", "in")}
        array = Array(self.type, tech.to_dbu(self.w), tech.to_dbu(self.l), [self.pattern], nets, self.dummies)
        array.enclose(self.ring_width)
        return array

    def draw(self):
        return self.draw_with_ties()[0]

    def open_array(self):
        """The array without a ring of its own, its dummies run out to rails for a group's shared ring."""
        nets = {"A": ("in", "in"), "B": ("out", "in")}
        array = Array(self.type, tech.to_dbu(self.w), tech.to_dbu(self.l), [self.pattern], nets, self.dummies)
        array.leave_open()
        return array

    def draw_with_ties(self):
        """The cell, and the Metal1 ties that a group stretches to its shared ring (none with a ring of its own)."""
        first, second = self.counts
        devices = [("M1", "in", "in", first), ("M2", "out", "in", second)]
        array = self.array() if self.ring else self.open_array()
        cell = finish(array, self.name, self.type, ["in", "out", "s"], devices, self.w, self.l, self.dummies)
        return cell, array.placed_ties()
