"""Rows of two-finger units with split drains and gates, joined on Metal2 tracks and Metal3 columns."""

from .. import tech
from ..cell import Cell
from ..geometry import bounding, box, grown
from .ring import check_ring_width, draw_ring
from .rows import CONTACT, M1_SPACE, MODELS, STRIP, Row, bus, check_size, gate_bar, levels, moved_ties, ring_inner, wells, whole
from .wires import METAL2, PITCH2

VIA1 = tech.rule("V1.a")
VIA2 = tech.rule("Vn.a")
# A via's Metal1 landing is 10 nm taller than the Metal2 track it meets
LANDING = (VIA1 + 2 * tech.rule("V1.c1"), VIA1 + 2 * tech.rule("V1.c"))
OVERHANG = (LANDING[1] - METAL2) // 2
SPACE2 = tech.rule("Mn.b")
# A wire of one via is stretched along its length to reach Mn.d
SHORTEST = tech.snap_up(round(tech.RULES_UM["Mn.d"] / tech.um(METAL2) / tech.DBU_UM))


def parse_counts(owner, name, text, least, most):
    """Unit counts written as '2:2:4', one whole number of at least 1 for each device."""
    words = str(text).split(":")
    try:
        counts = [int(word) for word in words]
    except ValueError:
        raise ValueError(f"{owner}: {name}={text} is not whole numbers joined by ':'") from None
    if not least <= len(counts) <= most:
        raise ValueError(f"{owner}: {name}={text} gives {len(counts)} devices, expected {least} to {most}")
    if any(count < 1 for count in counts):
        raise ValueError(f"{owner}: {name}={text} has a count below 1")
    return counts


def check_common(owner, array):
    """What every array refuses before its pattern is known: type, size, dummies and ring width."""
    if array.type not in MODELS:
        raise ValueError(f"{owner}: type={array.type} is not one of {', '.join(MODELS)}")
    check_size(owner, array.w, array.l, array.type)
    if not whole(array.dummies) or array.dummies < 0:
        raise ValueError(f"{owner}: dummies={array.dummies} must be a whole number of at least 0")
    check_ring_width(owner, array.ring_width)


def check_reach(owner, array):
    """Refuse an array whose farthest finger lies beyond the latch-up distance from its ring."""
    reach = tech.um(array.array().reach)
    rule = "LU.b" if array.type == "nmos" else "LU.a"
    if reach > tech.RULES_UM[rule] + 1e-9:
        raise ValueError(f"{owner}: w={array.w} um puts a finger {reach:.2f} um from the ring, over {rule} ({tech.RULES_UM[rule]} um)")


def via1(cell, x, track):
    """A Via1 centred at x on a Metal2 track, with its Metal1 landing."""
    bottom, top = track
    middle = tech.middle(bottom, top)
    cell.add("Via1", box(x - VIA1 // 2, middle - VIA1 // 2, x + VIA1 // 2, middle + VIA1 // 2))
    cell.add("Metal1", box(x - LANDING[0] // 2, middle - LANDING[1] // 2, x + LANDING[0] // 2, middle + LANDING[1] // 2))


def via2(cell, x, track):
    """A Via2 centred at x on a Metal2 track, under a Metal3 column through x."""
    bottom, top = track
    middle = tech.middle(bottom, top)
    cell.add("Via2", box(x - VIA2 // 2, middle - VIA2 // 2, x + VIA2 // 2, middle + VIA2 // 2))


def latchup_reach(inner, activ):
    """The largest distance from a point of an Activ box to the nearest side of a ring's hole."""
    x = min(max(tech.middle(inner.left, inner.right), activ.left), activ.right)
    y = min(max(tech.middle(inner.bottom, inner.top), activ.bottom), activ.top)
    return min(x - inner.left, inner.right - x, y - inner.bottom, inner.top - y)


class Array:
    """Units placed by rows; each key of the pattern names a device with its drain and gate nets.

    A unit is two fingers around one drain, so neighbouring units share a source. Every row
    has its own edge dummies, with their gates strapped sideways to the ring."""

    def __init__(self, type_, w, l, pattern, nets, dummies, gate_space=0):
        self.type = type_
        self.cell = Cell("array")
        cell = self.cell
        units = len(pattern[0])
        count = 2 * units + 2 * dummies
        probe = Row(0, 0, w, l, count)
        track = levels(probe.stripe_bottom, probe.stripe_top)

        drain_nets = sorted({nets[key][0] for row in pattern for key in row})
        gate_nets = sorted({nets[key][1] for row in pattern for key in row})
        self.tracks = {}
        self.rows = []
        self.ties = []
        straps = []
        y0 = 0
        previous_top = None
        for number, keys in enumerate(pattern):
            gates_here = [net for net in gate_nets if any(nets[key][1] == net for key in keys)]
            drains_here = [net for net in drain_nets if any(nets[key][0] == net for key in keys)]
            gate_tracks = {}
            for k, net in enumerate(gates_here):
                top = track["gate_strip"][0] - M1_SPACE - OVERHANG - k * (PITCH2 + gate_space)
                gate_tracks[net] = (top - METAL2, top)
            drain_tracks = {}
            for k, net in enumerate(drains_here):
                bottom = probe.stripe_top + M1_SPACE + OVERHANG + k * PITCH2
                drain_tracks[net] = (bottom, bottom + METAL2)
            low = min(b for b, _ in gate_tracks.values()) - OVERHANG
            high = max(t for _, t in drain_tracks.values()) + OVERHANG
            if previous_top is not None:
                y0 = previous_top + max(M1_SPACE, SPACE2) - low
            previous_top = y0 + high

            row = Row(0, y0, w, l, count)
            row.draw(cell)
            self.rows.append(row)
            here = levels(row.stripe_bottom, row.stripe_top)

            def shifted(level):
                return (level[0] + y0, level[1] + y0)

            # Sources and their bus
            first = dummies
            drains = {first + 2 * j + 1: key for j, key in enumerate(keys)}
            sources = [s for k, s in enumerate(row.stripes) if k not in drains]
            source_bus = bus(cell, sources, here["low_bus"])
            self.add_track("s", number, here["low_bus"], source_bus, metal="Metal1")

            # Drains up to their tracks
            for k, key in drains.items():
                stripe = row.stripes[k]
                net = nets[key][0]
                level = shifted(drain_tracks[net])
                x = tech.middle(stripe.left, stripe.right)
                cell.add("Metal1", box(stripe.left, stripe.top, stripe.right, tech.middle(*level)))
                via1(cell, x, level)
                self.add_track(net, number, level, x)

            # Unit gates down to their tracks
            for j, key in enumerate(keys):
                pair = row.gates[first + 2 * j:first + 2 * j + 2]
                _, pad = gate_bar(cell, pair, here["gate_strip"])
                net = nets[key][1]
                level = shifted(gate_tracks[net])
                x = tech.middle(pad.left, pad.right)
                cell.add("Metal1", box(x - CONTACT // 2, tech.middle(*level), x + CONTACT // 2, pad.bottom))
                via1(cell, x, level)
                self.add_track(net, number, level, x)

            # Edge dummies
            if dummies:
                _, left = gate_bar(cell, row.gates[:dummies], here["gate_strip"])
                _, right = gate_bar(cell, row.gates[-dummies:], here["gate_strip"])
                straps += [("left", left), ("right", right)]

        self.draw_tracks()
        self.straps = straps

    def enclose(self, ring_width):
        """Draw the guard ring around the array and tie the dummies and the wells to it."""
        inner = ring_inner(self.cell, self.type, [self.cell.region("Metal1").bbox()])
        tap = "ptap" if self.type == "nmos" else "ntap"
        _, outer = draw_ring(self.cell, tap, inner, tech.to_dbu(ring_width))
        self.tie(inner, outer)

    def leave_open(self):
        """Run the dummy straps out to a Metal1 rail on each side, where a ring of its own would be.

        A group that shares one ring stretches these rails, its ties, down to the ring."""
        cell = self.cell
        inner = ring_inner(cell, self.type, [cell.region("Metal1").bbox()])
        self.inner, self.outer, self.bulk = None, None, None
        self.ties = []
        for side in ("left", "right"):
            pads = [pad for where, pad in self.straps if where == side]
            if not pads:
                continue
            low, high = min(pad.bottom for pad in pads), max(pad.top for pad in pads)
            if side == "left":
                rail = box(inner.left - STRIP, low, inner.left, high)
            else:
                rail = box(inner.right, low, inner.right + STRIP, high)
            for pad in pads:
                cell.add("Metal1", box(min(pad.left, rail.left), pad.bottom, max(pad.right, rail.right), pad.top))
            cell.add("Metal1", rail)
            self.ties.append((rail, "down"))

        # One NWell over every row, since rows closer than NW.b would leave a gap between wells
        if self.type == "pmos":
            outlines = [row.outline for row in self.rows]
            for outline in outlines:
                cell.add("pSD", grown(outline, tech.rule("pSD.i")))
            cell.add("NWell", grown(bounding(outlines), tech.rule("NW.c")))

    def placed_ties(self):
        """The ties, moved with the array as finish puts its lower left corner at the origin."""
        return moved_ties(self.ties, self.cell.bbox().p1)

    def tie(self, inner, outer):
        """Run the dummy straps out to a ring's hole, and put the bulk pin and the wells to it."""
        cell = self.cell
        for side, pad in self.straps:
            if side == "left":
                cell.add("Metal1", box(inner.left, pad.bottom, pad.right, pad.top))
            else:
                cell.add("Metal1", box(pad.left, pad.bottom, inner.right, pad.top))
        self.inner, self.outer = inner, outer
        self.bulk = box(outer.left, outer.bottom, outer.right, inner.bottom)
        for row in self.rows:
            wells(cell, self.type, row.outline, outer)
        self.reach = max(latchup_reach(inner, row.activ) for row in self.rows)

    def add_track(self, net, row, level, landing, metal="Metal2"):
        """Record a landing on a net's track in a row: an x for a via, or a whole Metal1 bus."""
        entry = self.tracks.setdefault(net, {}).setdefault((row, level), {"level": level, "xs": [], "bus": None})
        if metal == "Metal1":
            entry["bus"] = landing
        else:
            entry["xs"].append(landing)

    def draw_tracks(self):
        """Metal2 tracks for every net and row, and a Metal3 column for each net on more than one track."""
        cell = self.cell
        self.pins = {}
        right = cell.region("Metal1").bbox().right
        for row in self.tracks.values():
            for entry in row.values():
                if entry["xs"]:
                    right = max(right, max(entry["xs"]) + METAL2 // 2 + tech.rule("Mn.c1"))
        joined = [net for net in sorted(self.tracks, key=lambda net: (net != "s", net)) if len(self.tracks[net]) > 1]
        columns = {net: right + SPACE2 + METAL2 // 2 + k * PITCH2 for k, net in enumerate(joined)}

        for net, rows in self.tracks.items():
            column = columns.get(net)
            ends = []
            for entry in rows.values():
                bottom, top = entry["level"]
                if entry["bus"] is not None:
                    if column is None:
                        self.pins[net] = ("Metal1", entry["bus"])
                        continue
                    # The source bus meets its column through a short Metal2 stub
                    bus_ = entry["bus"]
                    x = bus_.right - LANDING[0] // 2
                    centre = tech.middle(bottom, top)
                    level = (centre - METAL2 // 2, centre + METAL2 // 2)
                    via1(cell, x, level)
                    entry = {"level": level, "xs": [x]}
                    bottom, top = level
                xs = list(entry["xs"])
                endcap = VIA1 // 2 + tech.rule("Mn.c1")
                left_end = min(xs) - endcap
                right_end = max(xs) + endcap
                if column is not None:
                    right_end = max(right_end, column + VIA2 // 2 + tech.rule("Vn.c1"))
                    via2(cell, column, (bottom, top))
                    ends.append((bottom, top))
                if right_end - left_end < SHORTEST:
                    left_end = right_end - SHORTEST
                wire = box(left_end, bottom, right_end, top)
                cell.add("Metal2", wire)
                if column is None:
                    self.pins[net] = ("Metal2", wire)
            if column is not None:
                endcap = VIA2 // 2 + tech.rule("Mn.c1")
                low = min(tech.middle(b, t) for b, t in ends) - endcap
                high = max(tech.middle(b, t) for b, t in ends) + endcap
                high = max(high, low + SHORTEST)
                self.pins[net] = ("Metal3", box(column - METAL2 // 2, low, column + METAL2 // 2, high))
                cell.add("Metal3", self.pins[net][1])


def finish(array, name, type_, ports, devices, w_um, l_um, dummies):
    """Copy an array into a named cell with its ports, devices and dummies."""
    cell = Cell(name)
    cell.merge(array.cell)
    for port in ports:
        layer, shape = array.pins[port]
        cell.port(port, layer, shape)
    if array.bulk is not None:
        cell.port("b", "Metal1", array.bulk, "GROUND" if type_ == "nmos" else "POWER")
    model = MODELS[type_]
    for device_name, drain, gate, units in devices:
        cell.device(device_name, model, drain, gate, "s", "b", w_um * 2 * units, l_um, 2 * units)
    for row in range(len(array.rows)):
        for side in ("L", "R"):
            for k in range(dummies):
                suffix = f"{row + 1}_{k + 1}" if len(array.rows) > 1 else f"{k + 1}"
                cell.device(f"MD{side}{suffix}", model, "s", "b", "s", "b", w_um, l_um, 1)
    cell.move_to_origin()
    return cell
