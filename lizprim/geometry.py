"""Rectangles, contact and via arrays, straps and labels, in database units."""

import klayout.db as kdb

from . import tech


def box(x1, y1, x2, y2):
    return kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def grown(b, d):
    return kdb.Box(b.left - d, b.bottom - d, b.right + d, b.top + d)


def cut_positions(low, high, size, space):
    """Centred positions of as many cuts of `size` as fit in [low, high] at `space`."""
    span = high - low
    if span < size:
        return []
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = tech.snap_down(low + (span - used) // 2)
    return [start + k * (size + space) for k in range(count)]


def cut_array(x1, y1, x2, y2, size, space):
    """Boxes of a cut array centred in the box (x1, y1, x2, y2)."""
    cuts = []
    for x in cut_positions(x1, x2, size, space):
        for y in cut_positions(y1, y2, size, space):
            cuts.append(kdb.Box(x, y, x + size, y + size))
    return cuts


def contact_array(x1, y1, x2, y2):
    """Contacts centred in a box, at Cnt.b, or at Cnt.b1 where the array is over 4 by 4."""
    size, space = tech.rule("Cnt.a"), tech.rule("Cnt.b")
    cuts = cut_array(x1, y1, x2, y2, size, space)
    columns = len(cut_positions(x1, x2, size, space))
    rows = len(cut_positions(y1, y2, size, space))
    if columns > 4 and rows > 4:
        cuts = cut_array(x1, y1, x2, y2, size, tech.rule("Cnt.b1"))
    return cuts


def bounding(boxes):
    total = kdb.Box()
    for b in boxes:
        total += b
    return total
