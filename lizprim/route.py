"""Placement of drawn primitives in rows, and their wiring on Metal4 trunks and Metal5 risers."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .cell import Cell
from .geometry import box

STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
VIA = tech.rule("Vn.a")
WIRE = tech.rule("Mn.a")
# A pad of one via, long enough for Mn.d
PAD = tech.snap_up(round(tech.RULES_UM["Mn.d"] / tech.um(WIRE) / tech.DBU_UM))
ENDCAP = VIA // 2 + tech.rule("Mn.c1")
PITCH = WIRE + tech.rule("Mn.b")
LANDING = VIA + 2 * tech.rule("V1.c1")
SPACE = {"Metal1": tech.rule("M1.b"), "Metal2": tech.rule("Mn.b"), "Metal3": tech.rule("Mn.b"), "Metal4": tech.rule("Mn.b"), "Metal5": tech.rule("Mn.b")}
# Room between a row of primitives and the nearest trunk
MARGIN = tech.to_dbu(0.8)
GAP = tech.to_dbu(1.0)
STEP = tech.to_dbu(0.05)
# Room for a stack to move along its pin beyond the trunk's planned ends
SLACK = tech.to_dbu(2.0)
# Tracks of a net with a spine are kept whole, out to this far beyond the rows
RESERVE = tech.to_dbu(20.0)
# Riser offsets from a stack, nearest first
JOGS = [0] + [sign * k * PITCH for k in range(1, 25) for sign in (1, -1)]


class RouteError(ValueError):
    pass


@dataclass
class Instance:
    """A drawn primitive, the nets on its ports, and how it is turned (R0 or M0, mirrored about x)."""
    name: str
    cell: Cell
    nets: dict
    flip: bool = False
    trans: kdb.Trans = field(default_factory=kdb.Trans)

    def __post_init__(self):
        missing = [p.name for p in self.cell.ports if p.name not in self.nets]
        if missing:
            raise RouteError(f"{self.name}: no net for port {', '.join(missing)}")
        # Drawn cells start at the origin, so a flip moves the cell back above y = 0
        self.base = kdb.Trans(kdb.Trans.M0, 0, self.cell.bbox().height()) if self.flip else kdb.Trans()

    def place(self, x, y):
        self.trans = kdb.Trans(x, y) * self.base

    def bbox(self):
        return self.cell.bbox().transformed(self.trans)

    def pins(self):
        return [(self.nets[p.name], p.layer, p.box.transformed(self.trans)) for p in self.cell.ports]


class Block:
    """Rows of instances from bottom to top, with a routing channel below, between and above them.

    Every net gets a Metal4 trunk in one channel, and every pin a via stack up to Metal5 and a
    Metal5 riser to its trunk. A rail has a trunk in every channel, and a net given a list of
    channels a trunk in each of them, joined by a Metal5 spine outside the rows on its side.

    A quiet net keeps `clearance` on every layer from the routing of every other net but the rails,
    and noisy nets keep it from the keep-out boxes too. A quiet net's partner, the net on the other
    side of its switch, may come closer inside the partner zones, the switches' outlines.

    A net in `loads` has its trunk drawn longer, by up to the given lengths in um to the left and
    to the right of its pins' planned stacks, with a strip of the first rail beside it, as a drawn
    load on the net."""

    def __init__(self, name, rows, rails=(), quiet=(), noisy=(), keepout=(), clearance=tech.to_dbu(1.0), channels=None, sides=None, ports=(), partners=None, pads="upright", loads=None):
        self.name = name
        self.loads = {net: (tech.to_dbu(left), tech.to_dbu(right)) for net, (left, right) in (loads or {}).items()}
        self.pads = pads
        self.rows = rows
        self.rails = list(rails)
        self.quiet = set(quiet)
        self.noisy = set(noisy)
        self.keepout_names = list(keepout)
        self.clearance = clearance
        self.forced = dict(channels or {})
        self.spined = {net: None for net in self.rails}
        self.spined.update({net: list(c) for net, c in self.forced.items() if isinstance(c, (list, tuple))})
        self.sides = {net: "left" if k % 2 == 0 else "right" for k, net in enumerate(self.rails)}
        self.sides.update(sides or {})
        self.port_names = list(ports)
        self.partners = dict(partners or {})
        self.instances = [i for row in rows for i in row]
        names = [i.name for i in self.instances]
        doubles = sorted({n for n in names if names.count(n) > 1})
        if doubles:
            raise RouteError(f"{name}: instance {', '.join(doubles)} placed twice")

    # Placement

    def row_heights(self):
        return [max(i.cell.bbox().height() for i in row) for row in self.rows]

    def place_x(self):
        for row in self.rows:
            x = 0
            for instance in row:
                instance.place(x, 0)
                x += instance.cell.bbox().width() + GAP

    def place_y(self, channel_heights):
        y = channel_heights[0]
        self.row_spans = []
        for row, height, channel in zip(self.rows, self.row_heights(), channel_heights[1:] + [0]):
            for instance in row:
                instance.place(instance.trans.disp.x, y)
            self.row_spans.append((y, y + height))
            y += height + channel
        self.channel_spans = []
        below = 0
        for k, height in enumerate(channel_heights):
            self.channel_spans.append((below, below + height))
            if k < len(self.rows):
                below = self.row_spans[k][1]

    # Nets

    def nets(self):
        found = {}
        for number, row in enumerate(self.rows):
            heights = self.row_heights()[number]
            for instance in row:
                for net, layer, shape in instance.pins():
                    level = number + (tech.middle(shape.bottom, shape.top) - instance.bbox().bottom) / heights
                    found.setdefault(net, []).append((instance, layer, shape, level))
        return found

    def choose_channels(self, nets):
        """The channels of each net, nearest to its pins by row count first. A net with a spine takes all that it is given."""
        count = len(self.rows) + 1
        chosen = {}
        for net, pins in nets.items():
            if net in self.spined:
                chosen[net] = self.spined[net] or list(range(count))
                continue
            if net in self.forced:
                chosen[net] = [self.forced[net]]
                continue
            costs = sorted(range(count), key=lambda c: (sum(abs(c - level) for *_, level in pins), c))
            chosen[net] = costs
        return chosen

    def toward(self, pins, k):
        """Where pin k's stack should sit: nearest the middle of the net's other pins."""
        others = [tech.middle(s.left, s.right) for j, (_, _, s, _) in enumerate(pins) if j != k]
        return sum(others) // len(others) if others else None

    def reach(self, pins, k):
        """The x at which pin k's stack is first tried."""
        shape = pins[k][2]
        target = self.toward(pins, k)
        if target is None:
            target = tech.middle(shape.left, shape.right)
        return min(max(target, shape.left + LANDING // 2), shape.right - LANDING // 2)

    def span(self, pins):
        """The stretch of a net's trunk, from the first tried stacks with room to move."""
        xs = [self.reach(pins, k) for k in range(len(pins))]
        return min(xs) - SLACK, max(xs) + SLACK

    def assign_tracks(self, nets, preferences):
        """Tracks in each channel by the left-edge rule. A noisy net may not share a channel with a
        quiet one where their spans come within the clearance."""
        width = max(i.bbox().right for i in self.instances)
        self.tracks = {}
        occupied = {c: [] for c in range(len(self.rows) + 1)}
        order = sorted(nets, key=lambda n: (n not in self.rails, n not in self.spined, n not in self.quiet, n in self.noisy, n))
        for net in order:
            if net in self.spined:
                left, right = -RESERVE, width + RESERVE
            elif not nets[net]:
                left, right = 0, 2 * PAD
            else:
                left, right = self.span(nets[net])
            if net in self.loads:
                left, right = self.loaded_span(net, left, right, preferences[net], occupied)
            for channel in preferences[net]:
                if not self.allowed(net, channel, left, right, occupied[channel]):
                    continue
                track = 0
                while any(t == track and not (right + PITCH <= l or r + PITCH <= left) for _, t, l, r in occupied[channel]):
                    track += 1
                occupied[channel].append((net, track, left, right))
                self.tracks.setdefault(net, []).append((channel, track, left, right))
                if net not in self.spined:
                    break
            if net not in self.tracks or (net in self.spined and len(self.tracks[net]) < len(preferences[net])):
                raise RouteError(f"{self.name}: no channel for net {net}")
        return [max([t for _, t, _, _ in occupied[c]], default=-1) + 1 for c in sorted(occupied)]

    def loaded_span(self, net, left, right, channels, occupied):
        """A loaded net's span, with its lengths cut back one pitch at a time until the span keeps
        clear in one of its channels. Another sizing moves the pins, and a fixed length would then
        run into the quiet net beside it and leave the cell unrouted."""
        extra_left, extra_right = self.loads[net]
        while True:
            span = (left - extra_left, right + extra_right)
            if any(self.allowed(net, c, *span, occupied[c]) for c in channels) or not (extra_left or extra_right):
                return span
            extra_left, extra_right = max(extra_left - PITCH, 0), max(extra_right - PITCH, 0)

    def allowed(self, net, channel, left, right, occupied):
        for other, _, l, r in occupied:
            if self.apart(net, other) and not (right + self.clearance <= l or r + self.clearance <= left):
                return False
        return True

    def apart(self, a, b):
        if a == b or a in self.rails or b in self.rails:
            return False
        return a in self.quiet or b in self.quiet

    def track_y(self, channel, track):
        bottom, _ = self.channel_spans[channel]
        return bottom + MARGIN + WIRE // 2 + track * PITCH

    # Drawing

    def draw(self):
        self.place_x()
        nets = self.nets()
        for name in self.port_names:
            nets.setdefault(name, [])
        preferences = self.choose_channels({n: p for n, p in nets.items() if p})
        for name in self.port_names:
            if not nets[name]:
                preferences[name] = list(range(len(self.rows) + 1))
        counts = self.assign_tracks(nets, preferences)
        heights = [2 * MARGIN + max(count, 1) * PITCH for count in counts]
        self.place_y(heights)
        nets = self.nets()
        for name in self.port_names:
            nets.setdefault(name, [])

        self.cell = Cell(self.name)
        for instance in self.instances:
            for layer, region in instance.cell.shapes.items():
                self.cell.add(layer, region.transformed(instance.trans))
        self.index_shapes()

        self.trunks = {}
        for net in sorted(self.tracks, key=lambda n: (n not in self.quiet, n)):
            for channel, track, left, right in self.tracks[net]:
                y = self.track_y(channel, track)
                self.trunks.setdefault(net, []).append((channel, y, left, right))

        # Quiet nets first, trunks and all, so that the others keep clear of them. Then the pins with the fewest places.
        pins = [(net, instance, layer, shape, None if net in self.spined else self.toward(found, k))
                for net, found in nets.items() for k, (instance, layer, shape, _) in enumerate(found)]
        pins.sort(key=lambda p: (p[0] not in self.quiet, len(self.candidates(p[3])), p[0], p[3].left, p[3].bottom))
        self.risers = {}
        self.trunks_drawn = {}
        for net, instance, layer, shape, toward in [p for p in pins if p[0] in self.quiet]:
            self.connect(net, instance, layer, shape, toward)
        for net in sorted(self.quiet & set(nets)):
            self.draw_trunks(net)
        for net, instance, layer, shape, toward in [p for p in pins if p[0] not in self.quiet]:
            self.connect(net, instance, layer, shape, toward)
        for net in sorted(set(nets) - self.quiet):
            self.draw_trunks(net)
        self.label_ports()

        # The instances keep their place in the finished cell
        corner = self.cell.bbox().p1
        self.cell.move_to_origin()
        for instance in self.instances:
            instance.trans = kdb.Trans(-corner.x, -corner.y) * instance.trans
        self.cell.keepouts = self.keepout_boxes()

        # A point on each routed net, by which the extraction names the net
        for net, wires in sorted(self.trunks_drawn.items()):
            self.cell.probes[net] = ("Metal4", wires[0].moved(-corner.x, -corner.y).center())
        return self.cell

    def index_shapes(self):
        """Every drawn shape of the primitives, owned by the net of the pin it touches or by none."""
        self.all = {layer: kdb.Region() for layer in STACK}
        self.owned = {layer: {} for layer in STACK}
        self.any_layer = {}
        pins = {}
        for instance in self.instances:
            for net, layer, shape in instance.pins():
                pins.setdefault(layer, []).append((net, shape))
        for layer in STACK:
            merged = self.cell.region(layer)
            self.all[layer] = merged
            for polygon in merged.each():
                piece = kdb.Region(polygon)
                for net, shape in pins.get(layer, []):
                    if not piece.interacting(kdb.Region(shape)).is_empty():
                        self.own(net, layer, piece)
        self.keepouts = self.keepout_boxes()
        self.zones = kdb.Region()
        for _, names in self.partners.values():
            for instance in self.instances:
                if instance.name in names:
                    self.zones.insert(instance.bbox().enlarged(self.clearance, self.clearance))

    def keepout_boxes(self):
        """The keep-out instances' outlines, and the keep-outs that each placed block brings with it."""
        boxes = [i.bbox() for i in self.instances if i.name in self.keepout_names]
        return boxes + [k.transformed(i.trans) for i in self.instances for k in i.cell.keepouts]

    def own(self, net, layer, region):
        self.owned[layer].setdefault(net, kdb.Region()).insert(region)

    def add(self, net, layer, shape):
        """Draw a routed shape. Routed shapes keep their spacing from every other shape, their own
        net's too, so that no two stacks or risers merge into a notch or an odd via. Only routed
        shapes count for the quiet clearance, because inside a switch the clock pad sits next to
        the sampled drain by design."""
        self.cell.add(layer, shape)
        if layer in self.all:
            self.all[layer].insert(shape)
            if layer != "Metal1" and (net in self.quiet or net in self.noisy):
                self.any_layer.setdefault(net, kdb.Region()).insert(shape)

    def free(self, net, layer, shape):
        """True when a shape of `net` keeps every rule's spacing and the quiet clearance."""
        grown = kdb.Region(shape.enlarged(SPACE[layer], SPACE[layer]))
        hit = grown & self.all[layer]
        own = self.owned[layer].get(net)
        if own is not None:
            hit -= own
        if not hit.is_empty():
            return False
        if layer == "Metal1":
            return True
        far = kdb.Region(shape.enlarged(self.clearance, self.clearance))
        for other, region in self.any_layer.items():
            if not self.apart(net, other):
                continue
            near = far
            if self.partners.get(other, (None,))[0] == net or self.partners.get(net, (None,))[0] == other:
                near = far - self.zones
            if not (near & region).is_empty():
                return False
        if net in self.noisy:
            if any(far.bbox().overlaps(k) for k in self.keepouts):
                return False
        return True

    def stack(self, layer, shape, x, upright):
        """The shapes of a via stack from a pin up to a Metal4 pad at x, as (layer, box) pairs."""
        y = tech.middle(shape.bottom, shape.top)
        half = VIA // 2
        cut = box(x - half, y - half, x + half, y + half)
        shapes = []
        if layer == "Metal1":
            shapes.append(("Metal1", box(x - LANDING // 2, shape.bottom, x + LANDING // 2, shape.top)))
        for level in STACK[STACK.index(layer):3]:
            shapes.append((VIAS[level], cut))
            upper = STACK[STACK.index(level) + 1]
            if upright:
                shapes.append((upper, box(x - WIRE // 2, y - PAD // 2, x + WIRE // 2, y + PAD // 2)))
            else:
                shapes.append((upper, box(x - PAD // 2, y - WIRE // 2, x + PAD // 2, y + WIRE // 2)))
        return y, shapes

    def candidates(self, shape, toward=None):
        """Via positions along a pin, nearest to x = toward first, or from its middle outwards."""
        low, high = shape.left + LANDING // 2, shape.right - LANDING // 2
        middle = tech.middle(shape.left, shape.right)
        if high < low:
            return [middle]
        start = tech.snap_down(min(max(middle if toward is None else toward, low), high))
        xs = [start]
        k = 1
        while True:
            added = False
            for x in (start - k * STEP, start + k * STEP):
                if low <= x <= high:
                    xs.append(x)
                    added = True
            if not added:
                return sorted(xs, key=lambda x: abs(x - start))
            k += 1

    def orientations(self, shape):
        """Upright pads first, or, with pads = "by pin", lying pads first on a pin wider than it is tall."""
        if self.pads == "by pin" and shape.width() > shape.height():
            return (False, True)
        return (True, False)

    def connect(self, net, instance, layer, shape, toward=None):
        """A via stack on the pin, a Metal4 jog where the riser cannot start above the stack, and
        a Metal5 riser to the nearest trunk."""
        if layer not in STACK[:4]:
            raise RouteError(f"{instance.name}: pin on {layer}, which the router does not reach")
        targets = sorted(self.trunks[net], key=lambda t: abs(t[1] - tech.middle(shape.bottom, shape.top)))
        if net in self.spined:
            targets = targets[:1]
        half = VIA // 2
        for jog in JOGS:
            for x in self.candidates(shape, toward):
                for upright in self.orientations(shape):
                    y, shapes = self.stack(layer, shape, x, upright)
                    if not all(self.free(net, l, s) for l, s in shapes if l in SPACE):
                        continue
                    column = x + jog
                    wire = box(min(x, column) - ENDCAP, y - WIRE // 2, max(x, column) + ENDCAP, y + WIRE // 2)
                    if not self.free(net, "Metal4", wire):
                        continue
                    for channel, trunk_y, _, _ in targets:
                        riser = box(column - WIRE // 2, min(y, trunk_y) - ENDCAP, column + WIRE // 2, max(y, trunk_y) + ENDCAP)
                        if not self.free(net, "Metal5", riser):
                            continue
                        for l, s in shapes + [("Metal4", wire), ("Metal5", riser)]:
                            self.add(net, l, s)
                        for level in (y, trunk_y):
                            self.add(net, "Via4", box(column - half, level - half, column + half, level + half))
                        self.risers.setdefault((net, trunk_y), []).append(column)
                        return
        where = f"({tech.um(shape.left):.2f}, {tech.um(shape.bottom):.2f}) um"
        raise RouteError(f"{self.name}: no free via stack for net {net} on {instance.name} at {where}")

    def draw_trunks(self, net):
        spine = None
        if net in self.spined:
            # The spine runs one pitch outside every Metal5 shape drawn so far on its side
            drawn = self.all["Metal5"].bbox()
            if self.sides.get(net, "left") == "left":
                spine = min(drawn.left, min(i.bbox().left for i in self.instances)) - PITCH + WIRE // 2
            else:
                spine = max(drawn.right, max(i.bbox().right for i in self.instances)) + PITCH - WIRE // 2
        ys = []
        for channel, y, left, right in self.trunks[net]:
            xs = list(self.risers.get((net, y), []))
            if spine is not None:
                xs.append(spine)
                self.add(net, "Via4", box(spine - VIA // 2, y - VIA // 2, spine + VIA // 2, y + VIA // 2))
                ys.append(y)
            if not xs:
                xs = [left + PAD // 2]
            low, high = min(xs) - ENDCAP, max(xs) + ENDCAP
            if net in self.loads:
                low, high = min(low, left + SLACK), max(high, right - SLACK)
            if high - low < PAD:
                high = low + PAD
            wire = box(low, y - WIRE // 2, high, y + WIRE // 2)
            if not self.free(net, "Metal4", wire):
                raise RouteError(f"{self.name}: the trunk of net {net} in channel {channel} runs into another net")
            self.add(net, "Metal4", wire)
            self.trunks_drawn.setdefault(net, []).append(wire)
            if net in self.loads:
                self.shield(net, channel, y, low, high)
        if spine is not None:
            wire = box(spine - WIRE // 2, min(ys) - ENDCAP, spine + WIRE // 2, max(ys) + ENDCAP)
            if not self.free(net, "Metal5", wire):
                raise RouteError(f"{self.name}: the spine of net {net} runs into another net")
            self.add(net, "Metal5", wire)

    def shield(self, net, channel, y, low, high):
        """A strip of the first rail one pitch beside a loaded trunk, on the side away from the
        rail's own trunk, joined to that trunk by a Metal5 strap at its left end. The rail then faces
        the trunk from both sides, which doubles the load for each micrometre of trunk."""
        rail = self.rails[0]
        rail_y = next(t_y for c, t_y, _, _ in self.trunks[rail] if c == channel)
        strip_y = y + PITCH if rail_y < y else y - PITCH
        strip = box(low, strip_y - WIRE // 2, high, strip_y + WIRE // 2)
        if not self.free(rail, "Metal4", strip):
            raise RouteError(f"{self.name}: no room for the {rail} strip beside the load of net {net}")
        x = low + ENDCAP
        strap = box(x - WIRE // 2, min(rail_y, strip_y) - ENDCAP, x + WIRE // 2, max(rail_y, strip_y) + ENDCAP)
        if not self.free(rail, "Metal5", strap):
            raise RouteError(f"{self.name}: no room for the {rail} strap beside the load of net {net}")
        half = VIA // 2
        shapes = [("Metal4", strip), ("Metal5", strap)]
        shapes += [("Via4", box(x - half, level - half, x + half, level + half)) for level in (rail_y, strip_y)]
        for layer, shape in shapes:
            self.add(rail, layer, shape)

    def label_ports(self):
        for name in self.port_names:
            wire = self.trunks_drawn[name][0]
            self.cell.port(name, "Metal4", box(wire.left, wire.bottom, wire.left + PAD, wire.top), "POWER" if name == "vdd" else "GROUND" if name == "vss" else "SIGNAL")
