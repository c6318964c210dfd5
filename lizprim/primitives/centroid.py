"""A common-centroid array of two or three devices with split gates and drains."""

from dataclasses import dataclass

from .. import tech
from ..cell import size_word
from .array import Array, check_common, check_reach, finish, parse_counts
from .mirror import spread
from .rows import whole

KEYS = "ABC"


def place(counts, rows):
    """Rows of device keys, point-symmetric about the array's centre.

    Each unit at (r, c) has a unit of the same device at (rows-1-r, columns-1-c), so every
    device's centroid is the centre. A device with an odd count takes the centre slot, which
    only an odd number of slots has, so at most one count may be odd."""
    total = sum(counts)
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows evenly")
    columns = total // rows
    odd = [k for k, count in enumerate(counts) if count % 2]
    if total % 2 == 0 and odd:
        raise ValueError(f"an odd count needs a centre slot, which {rows} x {columns} slots do not have")
    if len(odd) > 1:
        raise ValueError("more than one odd count cannot share one centroid")
    half = [KEYS[k] for k in spread([count // 2 for count in counts])]
    middle = [KEYS[odd[0]]] if odd else []
    slots = half + middle + half[::-1]
    return ["".join(slots[r * columns:(r + 1) * columns]) for r in range(rows)]


@dataclass(frozen=True)
class Centroid:
    type: str = "nmos"
    w: float = 1.0
    l: float = 0.5
    counts: str = "1:2"
    rows: int = 1
    dummies: int = 1
    ring: bool = True
    ring_width: float = 0.3
    # Extra room between neighbouring gate tracks, which cuts the coupling between the gates
    gate_space: float = 0.0

    def __post_init__(self):
        check_common("centroid", self)
        counts = parse_counts("centroid", "counts", self.counts, 2, 3)
        if not whole(self.rows) or self.rows < 1:
            raise ValueError(f"centroid: rows={self.rows} must be a whole number of at least 1")
        try:
            place(counts, self.rows)
        except ValueError as error:
            raise ValueError(f"centroid: counts={self.counts} with rows={self.rows}: {error}") from None
        if not isinstance(self.ring, bool):
            raise ValueError(f"centroid: ring={self.ring} is not on or off")
        if not tech.on_grid(self.gate_space) or self.gate_space < 0:
            raise ValueError(f"centroid: gate_space={self.gate_space} um must be 0 or more, on the {tech.GRID} nm grid")
        if self.ring:
            check_reach("centroid", self)

    @property
    def units(self):
        return parse_counts("centroid", "counts", self.counts, 2, 3)

    @property
    def pattern(self):
        return place(self.units, self.rows)

    @property
    def name(self):
        counts = "x".join(str(count) for count in self.units)
        text = f"centroid_{self.type}_w{size_word(self.w)}_l{size_word(self.l)}_{counts}_rows{self.rows}_d{self.dummies}"
        if self.gate_space:
            text += f"_gs{size_word(self.gate_space)}"
        if not self.ring:
            return text + "_noring"
        if abs(self.ring_width - 0.3) > 1e-9:
            text += f"_r{size_word(self.ring_width)}"
        return text

    def array(self):
        nets = {KEYS[k]: (f"d{k + 1}", f"g{k + 1}") for k in range(len(self.units))}
        array = Array(self.type, tech.to_dbu(self.w), tech.to_dbu(self.l), self.pattern, nets, self.dummies, tech.to_dbu(self.gate_space))
        array.enclose(self.ring_width)
        return array

    def draw(self):
        return self.draw_with_ties()[0]

    def open_array(self):
        """The array without a ring of its own, its dummies run out to rails for a group's shared ring."""
        nets = {KEYS[k]: (f"d{k + 1}", f"g{k + 1}") for k in range(len(self.units))}
        array = Array(self.type, tech.to_dbu(self.w), tech.to_dbu(self.l), self.pattern, nets, self.dummies, tech.to_dbu(self.gate_space))
        array.leave_open()
        return array

    def draw_with_ties(self):
        """The cell, and the Metal1 ties that a group stretches to its shared ring (none with a ring of its own)."""
        count = len(self.units)
        ports = [f"d{k + 1}" for k in range(count)] + [f"g{k + 1}" for k in range(count)] + ["s"]
        devices = [(f"M{k + 1}", f"d{k + 1}", f"g{k + 1}", units) for k, units in enumerate(self.units)]
        array = self.array() if self.ring else self.open_array()
        cell = finish(array, self.name, self.type, ports, devices, self.w, self.l, self.dummies)
        return cell, array.placed_ties()
