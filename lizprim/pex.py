"""Parasitic extraction of a drawn cell with klayout.db, from the kit's layer capacitances."""

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import gds, tech
from .files import read_toml

RULES = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
FLOOR_FF = 0.01

# The kit's type names and the conductors that they stand for, bottom to top. Diffusion and poly
# share a level, and the substrate lies under everything.
TYPES = {
    "pwell": "substrate",
    "nwell": "nwell",
    "alldifflvnonfet": "diff",
    "allpoly": "poly",
    "allm1": "Metal1",
    "allm2": "Metal2",
    "allm3": "Metal3",
    "allm4": "Metal4",
    "allm5": "Metal5",
    "allm6": "TopMetal1",
}
LEVELS = {"substrate": -1, "nwell": 0, "diff": 1, "poly": 1, "Metal1": 2, "Metal2": 3, "Metal3": 4, "Metal4": 5, "Metal5": 6, "TopMetal1": 7}
WIRES = ("poly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
        ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"))
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Layers that the extraction reads. Any other layer with shapes is refused, because a device
# that we do not extract (a MIM capacitor, a thick-oxide gate, a resistor) would go missing silently.
READ = {"Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
        "Via1", "Via2", "Via3", "Via4", "TopVia1"} | {f"{m}.{p}" for m in WIRES[1:] for p in ("pin", "text")}

# Width of the strip outside an edge that finds what the edge's fringe field ends on
STRIP = 10


class ExtractionError(ValueError):
    pass


@dataclass
class Rules:
    source: str
    halo_um: float
    area: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)
    sidewall: dict = field(default_factory=dict)
    overlap: dict = field(default_factory=dict)
    fringe: dict = field(default_factory=dict)

    def need(self, table, key, what):
        if key not in table:
            names = " to ".join(key) if isinstance(key, tuple) else key
            raise ExtractionError(f"{self.source}: no {what} for {names} in the nominal capacitances")
        return table[key]


def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set, so the kit's layer capacitances cannot be read")
    return Path(root) / RULES


def conductors(types):
    return [TYPES[t] for t in types.split(",") if t in TYPES]


def read_rules(path=None):
    """The nominal capacitances of the kit's Magic extraction rules, in aF, um and aF/um2."""
    path = Path(path) if path else kit_rules()
    if not path.is_file():
        raise ExtractionError(f"{path}: no such extraction rules")
    halo = None
    section = None
    tables = {}
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "sidehalo" and section is None:
            try:
                halo = float(words[1])
            except (IndexError, ValueError):
                raise ExtractionError(f"{path}:{number}: cannot read '{raw.strip()}' as a sidehalo in um") from None
        if words[0] == "variants":
            section = "".join(words[1:]).split(",")
            continue
        if not words[0].startswith("default") or not section or ("()" not in section and "*" not in section):
            continue
        keyword, values = words[0], words[1:]
        try:
            if keyword in ("defaultareacap", "defaultperimeter") and len(values) == 3:
                entries = [((c,), float(values[2])) for c in conductors(values[0])]
            elif keyword == "defaultsidewall" and len(values) in (3, 4):
                offset = float(values[3]) if len(values) == 4 else 0.0
                entries = [((c,), (float(values[2]), offset)) for c in conductors(values[0])]
            elif keyword in ("defaultoverlap", "defaultsideoverlap") and len(values) == 5:
                entries = [((a, b), float(values[4])) for a in conductors(values[0]) for b in conductors(values[2])]
            else:
                raise ValueError
        except ValueError:
            raise ExtractionError(f"{path}:{number}: cannot read '{raw.strip()}'") from None
        table = tables.setdefault(keyword, {})
        for key, value in entries:
            key = key[0] if len(key) == 1 else key
            if key in table:
                raise ExtractionError(f"{path}:{number}: {keyword} for {key} is given twice")
            table[key] = value
    if halo is None:
        raise ExtractionError(f"{path}: no sidehalo")
    rules = Rules(str(path), halo)
    rules.area = tables.get("defaultareacap", {})
    rules.perimeter = tables.get("defaultperimeter", {})
    rules.sidewall = tables.get("defaultsidewall", {})
    overlap = tables.get("defaultoverlap", {})
    fringe = tables.get("defaultsideoverlap", {})
    # The kit repeats the area and perimeter values as overlaps onto pwell, so only those onto an n-well are kept
    rules.overlap = {k: v for k, v in overlap.items() if k[1] != "substrate"}
    rules.fringe = {k: v for k, v in fringe.items() if k[1] != "substrate"}
    if not rules.area:
        raise ExtractionError(f"{path}: no nominal capacitances (variants ())")
    return rules


def read_ports(path, name):
    """The port order of a subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such schematic netlist")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise ExtractionError(f"{path}: no subcircuit {name}")


def read_probes(path):
    """Points on named nets: {name: (layer, x um, y um)}."""
    data = read_toml(path, "net points")
    nets = data.get("nets")
    if not isinstance(nets, dict):
        raise ExtractionError(f"net points {path} hold no [nets] table")
    probes = {}
    for name, value in nets.items():
        if not (isinstance(value, list) and len(value) == 3 and value[0] in WIRES[1:]
                and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value[1:])):
            raise ExtractionError(f"net points {path}: {name} is not [layer, x, y]")
        probes[name] = (value[0], float(value[1]), float(value[2]))
    return probes


@dataclass
class Device:
    model: str
    nets: tuple
    w_um: float
    l_um: float
    as_um2: float
    ad_um2: float
    ps_um: float
    pd_um: float


@dataclass
class Extraction:
    name: str
    nets: list
    devices: list
    caps: dict
    ports: list = field(default_factory=list)

    def spice(self, source, floor_ff=FLOOR_FF):
        lines = [f"* {self.name}, extracted by lizprim.pex from {source}",
                 f"* capacitances from the kit's nominal layer values, pairs under {floor_ff} fF left out",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        # pre_layout=0 takes out the extra gate overlap that the kit's model adds by default to stand
        # in for a layout's wiring, which this netlist carries itself
        for k, d in enumerate(self.devices):
            lines.append(f"X{k} {' '.join(d.nets)} {d.model} w={d.w_um:.6g}u l={d.l_um:.6g}u "
                         f"as={d.as_um2:.6g}p ad={d.ad_um2:.6g}p ps={d.ps_um:.6g}u pd={d.pd_um:.6g}u pre_layout=0")
        k = 0
        for (a, b), value in sorted(self.caps.items()):
            if value >= floor_ff:
                lines.append(f"C{k} {a} {b} {value * 1e-15:.6g}")
                k += 1
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)


class Extractor:
    def __init__(self, path, rules=None, probes=None, gates=False):
        self.path = Path(path)
        self.gates = gates
        self.rules = rules or read_rules()
        self.layout, self.top = gds.read(self.path)
        self.top.flatten(True)
        self.check_layers()
        self.build(probes or {})

    def check_layers(self):
        known = {v: k for k, v in tech.LAYERS.items()}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if self.top.shapes(index).is_empty():
                continue
            name = known.get((info.layer, info.datatype))
            if name not in READ:
                raise ExtractionError(f"{self.path}: layer {name or ''} {info.layer}/{info.datatype} holds shapes that the extraction does not read")

    def layer(self, name):
        return self.l2n.make_layer(self.layout.layer(*tech.LAYERS[name]), name)

    def build(self, probes):
        self.l2n = l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        l2n.threads = 1
        activ, poly, cont, psd, nwell = (self.layer(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell"))
        metals = {n: self.layer(n) for n in WIRES[1:]}
        cuts = {c: self.layer(c) for _, c, _ in CUTS}
        everything = self.layout.layer(1000, 0)
        self.top.shapes(everything).insert(self.top.bbox().enlarged(1000, 1000))
        substrate = l2n.make_layer(everything, "everything") - nwell

        gate = poly & activ
        ngate = (gate - psd) - nwell
        pgate = (gate & psd) & nwell
        nsd = ((activ - psd) - poly) - nwell
        psdiff = ((activ & psd) - poly) & nwell
        ptap = ((activ & psd) - poly) - nwell
        ntap = ((activ - psd) - poly) & nwell
        for region, name in ((substrate, "substrate"), (ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd"),
                             (psdiff, "psdiff"), (ptap, "ptap"), (ntap, "ntap")):
            l2n.register(region, name)

        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(MODELS["nmos"]), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(MODELS["pmos"]), {"SD": psdiff, "G": pgate, "P": poly, "W": nwell})

        for region in [nsd, psdiff, ptap, ntap, poly, cont, nwell, substrate] + list(metals.values()) + list(cuts.values()):
            l2n.connect(region)
        for region in (nsd, psdiff, ptap, ntap, poly):
            l2n.connect(region, cont)
        l2n.connect(cont, metals["Metal1"])
        for lower, cut, upper in CUTS:
            l2n.connect(metals[lower], cuts[cut])
            l2n.connect(cuts[cut], metals[upper])
        l2n.connect(ptap, substrate)
        l2n.connect(ntap, nwell)
        l2n.connect_global(substrate, "substrate")
        for name, metal in metals.items():
            text = l2n.make_text_layer(self.layout.layer(*tech.LAYERS[name + ".text"]), name + ".text")
            l2n.connect(metal, text)
        l2n.extract_netlist()

        self.circuit = next(l2n.netlist().each_circuit_top_down())
        self.metals = metals
        self.regions = {"poly": poly, "nwell": nwell, "substrate": substrate, **metals}
        self.activ = activ
        self.diffs = (nsd, psdiff, ptap, ntap)
        self.name_nets(probes)

    def name_nets(self, probes):
        self.names = {}
        for net in self.circuit.each_net():
            labels = [n for n in net.name.split(",") if n and n != "substrate"] if net.name else []
            if len(set(labels)) > 1:
                raise ExtractionError(f"{self.path}: labels {', '.join(sorted(set(labels)))} are on one net")
            if labels:
                self.names[net.cluster_id] = labels[0]
        stray = sorted(self.labels() - set(self.names.values()))
        if stray:
            raise ExtractionError(f"{self.path}: labels {', '.join(stray)} lie on no shape of their metal")
        for name, (layer, x, y) in sorted(probes.items()):
            net = self.l2n.probe_net(self.metals[layer], kdb.DPoint(x, y))
            if net is None:
                raise ExtractionError(f"{self.path}: net {name} has no shape on {layer} at ({x}, {y}) um")
            known = self.names.get(net.cluster_id)
            if known is not None and known != name:
                raise ExtractionError(f"{self.path}: nets {known} and {name} are one net in the layout")
            self.names[net.cluster_id] = name
        # A substrate that no tap and no label names is the ground, as Magic takes it
        for net in self.circuit.each_net():
            if net.cluster_id not in self.names and net.name == "substrate":
                self.names[net.cluster_id] = "0"
        taken = set(self.names.values())
        doubles = sorted({n for n in taken if list(self.names.values()).count(n) > 1})
        if doubles:
            raise ExtractionError(f"{self.path}: {', '.join(doubles)} names more than one net")
        k = 0
        for net in self.circuit.each_net():
            if net.cluster_id not in self.names:
                while f"unnamed{k}" in taken:
                    k += 1
                self.names[net.cluster_id] = f"unnamed{k}"
                k += 1

    def labels(self):
        found = set()
        for name in WIRES[1:]:
            index = self.layout.find_layer(*tech.LAYERS[name + ".text"])
            if index is not None:
                found |= {shape.text.string for shape in self.top.shapes(index).each() if shape.is_text()}
        return found

    def name(self, net):
        return self.names[net.cluster_id]

    # Devices

    def devices(self):
        found = []
        for device in self.circuit.each_device():
            terminals = {t.name: t.id() for t in device.device_class().terminal_definitions()}
            nets = tuple(self.name(device.net_for_terminal(terminals[t])) for t in ("D", "G", "S", "B"))
            p = {n: device.parameter(n) for n in ("W", "L", "AS", "AD", "PS", "PD")}
            found.append(Device(device.device_class().name, nets, p["W"], p["L"], p["AS"], p["AD"], p["PS"], p["PD"]))
        return found

    # Capacitance

    def shapes(self):
        """Each conductor's shapes per net, merged, and each conductor's union."""
        per = defaultdict(dict)
        for net in self.circuit.each_net():
            key = self.name(net)
            for conductor, region in self.regions.items():
                r = self.l2n.shapes_of_net(net, region, True).merged()
                if not r.is_empty():
                    per[conductor][key] = r
            diff = kdb.Region()
            for region in self.diffs:
                diff += self.l2n.shapes_of_net(net, region, True)
            if not diff.is_empty():
                per["diff"][key] = diff.merged()
        # Only field poly has capacitance of its own, because a gate's is in the device model.
        # The kit's Magic rules count the gates too, which `gates` repeats for a comparison.
        self.field = {n: r if self.gates else r - self.activ for n, r in per["poly"].items()}
        self.field = {n: r for n, r in self.field.items() if not r.is_empty()}
        self.per = per
        self.union = {c: sum(per[c].values(), kdb.Region()).merged() for c in per}
        self.boxes = {c: {n: r.bbox() for n, r in per[c].items()} for c in per}

    def substrate_net(self):
        nets = list(self.per.get("substrate", {}))
        if len(nets) != 1:
            raise ExtractionError(f"{self.path}: the substrate is {len(nets)} nets")
        return nets[0]

    def below(self, conductor):
        level = LEVELS[conductor]
        present = [c for c in self.union if c != "substrate" and LEVELS[c] < level]
        return sorted(present, key=lambda c: -LEVELS[c])

    def above(self, conductor):
        level = LEVELS[conductor]
        present = [c for c in self.union if c in WIRES and LEVELS[c] > level]
        return sorted(present, key=lambda c: LEVELS[c])

    def own(self, conductor):
        return self.field if conductor == "poly" else self.per.get(conductor, {})

    def edges(self, conductor, region):
        edges = region.edges()
        if conductor == "poly" and not self.gates:
            edges -= self.activ.edges()
        return edges

    def split(self, net, rest, values, conductors, add, scale):
        """Hand the parts of `rest` that lie over or under each conductor, nearest first, to their
        nets, and return what none of them covers."""
        for other in conductors:
            hit = rest & self.union[other]
            if hit.is_empty():
                continue
            value = values(other)
            box = hit.bbox()
            for target, region in self.per[other].items():
                if target != net and self.boxes[other][target].overlaps(box):
                    amount = (hit & region).area()
                    if amount:
                        add(net, target, value * amount * scale)
            rest = rest - self.union[other]
        return rest

    def capacitances(self):
        rules = self.rules
        self.shapes()
        substrate = self.substrate_net()
        caps = defaultdict(float)
        area_um2 = self.layout.dbu ** 2
        length_um = self.layout.dbu / STRIP

        def add(a, b, attofarad):
            if a != b:
                caps[tuple(sorted((a, b)))] += attofarad / 1000.0

        wires = [c for c in WIRES if self.own(c)]
        for upper in wires:
            lower = self.below(upper)
            for net, region in self.own(upper).items():
                full = self.per[upper][net]
                # Area, to the nearest conductor below or to the substrate
                rest = self.split(net, region, lambda k: rules.need(rules.overlap, (upper, k), "overlap capacitance"), lower, add, area_um2)
                add(net, substrate, rules.need(rules.area, upper, "area capacitance") * rest.area() * area_um2)

                # Fringe from each edge down, to what lies just outside it
                strip = self.edges(upper, region).extended_out(STRIP)
                rest = self.split(net, strip, lambda k: rules.need(rules.fringe, (upper, k), "fringe capacitance"), lower, add, length_um)
                add(net, substrate, rules.need(rules.perimeter, upper, "perimeter capacitance") * rest.area() * length_um)

                # Fringe from each edge up, to a wire that covers the ground just outside it. A gate's
                # edges count here, since the device model holds no contact or strap above its drain.
                over = self.above(upper)
                if over:
                    strip = full.edges().extended_out(STRIP)
                    self.split(net, strip, lambda k: rules.need(rules.fringe, (upper, k), "fringe capacitance"), over, add, length_um)

            # Sidewalls of neighbours on the same level, half from each side
            value, offset = rules.need(rules.sidewall, upper, "sidewall capacitance")
            self.sidewalls(upper, value, offset, add)
        return dict(caps)

    def sidewalls(self, conductor, value, offset, add):
        nets = self.per[conductor]
        if len(nets) < 2:
            return
        dbu = self.layout.dbu
        halo = int(round(self.rules.halo_um / dbu))
        index = defaultdict(list)
        for net, region in nets.items():
            for edge in region.edges().each():
                if edge.dx() and edge.dy():
                    raise ExtractionError(f"{self.path}: an edge of {net} on {conductor} is not Manhattan ({edge})")
                if edge.dy() == 0:
                    index[("h", edge.p1.y)].append((min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x), net))
                else:
                    index[("v", edge.p1.x)].append((min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y), net))
        everything = sum(nets.values(), kdb.Region()).merged()

        def owner(edge):
            key, low, high = (("h", edge.p1.y), min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)) if edge.dy() == 0 else \
                (("v", edge.p1.x), min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y))
            for start, end, net in index.get(key, []):
                if start <= low and high <= end:
                    return net
            raise ExtractionError(f"{self.path}: no net owns the edge {edge} on {conductor}")

        for net, region in nets.items():
            others = everything - region
            pairs = region.separation_check(others, halo, False, kdb.Metrics.Projection, None, None, None, True)
            for pair in pairs.each():
                other = owner(pair.second)
                length = (pair.first.length() + pair.second.length()) / 2 * dbu
                distance = pair.distance() * dbu + offset
                if distance <= 0:
                    raise ExtractionError(f"{self.path}: {net} and {other} on {conductor} are {pair.distance() * dbu} um apart, inside the sidewall offset")
                add(net, other, value * length / distance / 2)

    def extract(self, ports):
        devices = self.devices()
        caps = self.capacitances()
        names = set(self.names.values())
        missing = [p for p in ports if p not in names]
        if missing:
            raise ExtractionError(f"{self.path}: no net is labelled {', '.join(missing)}")
        used = {n for d in devices for n in d.nets} | set(ports)
        floating = sorted({n for pair in caps for n in pair} - used - {"0"})
        if floating:
            raise ExtractionError(f"{self.path}: nets {', '.join(floating)} touch no device and no port")
        nets = sorted(used)
        return Extraction(self.top.name, nets, devices, caps, list(ports))


def extract(path, ports=(), rules=None, probes=None, gates=False):
    return Extractor(path, rules, probes, gates).extract(ports)


# Comparison with another extraction

def read_caps(path):
    """Each net's total capacitance in fF from the C lines of a flat SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist")
    totals = defaultdict(float)
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        try:
            value = float(words[3].lower().replace("f", "e-15").replace("p", "e-12")) * 1e15
        except (IndexError, ValueError):
            raise ExtractionError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        totals[words[1]] += value
        totals[words[2]] += value
        count += 1
    if not count:
        raise ExtractionError(f"{path}: holds no capacitor")
    return dict(totals)


def compare(ours, theirs, over_ff=1.0, bound=1.5):
    """Rows (net, ours, theirs, ratio) for every net over `over_ff` in either, with the nets
    outside `bound` and the least and greatest ratio."""
    rows = []
    for net in sorted(set(ours) | set(theirs)):
        a, b = ours.get(net, 0.0), theirs.get(net, 0.0)
        if max(a, b) <= over_ff:
            continue
        ratio = a / b if b else float("inf")
        rows.append((net, a, b, ratio))
    if not rows:
        raise ExtractionError(f"no net holds more than {over_ff} fF")
    outside = [r[0] for r in rows if not (1 / bound <= r[3] <= bound)]
    least = min(rows, key=lambda r: r[3])
    greatest = max(rows, key=lambda r: r[3])
    return rows, outside, least, greatest


def table(rows):
    lines = ["======== ============ ============ =======",
             "net      ours (fF)    Magic (fF)   ratio",
             "======== ============ ============ ======="]
    for net, a, b, ratio in sorted(rows, key=lambda r: -r[2]):
        lines.append(f"{net:<8} {a:>12.2f} {b:>12.2f} {ratio:>7.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizprim.pex", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("extract", help="write a cell's netlist with its devices and capacitances")
    run.add_argument("gds")
    run.add_argument("--schematic", required=True, help="SPICE netlist whose subcircuit gives the port order")
    run.add_argument("--nets", help="points on named nets, written by the layout generator")
    run.add_argument("--rules", help="the kit's Magic extraction rules (default: under PDK_ROOT)")
    run.add_argument("--gates", action="store_true", help="give each gate's area and edges to the substrate too, as the kit's Magic rules do (for a comparison only)")
    run.add_argument("-o", "--output", required=True)
    against = commands.add_parser("compare", help="each net's total capacitance against another extraction's")
    against.add_argument("ours")
    against.add_argument("theirs")
    against.add_argument("--over", type=float, default=1.0, help="nets over this many fF in either (default 1)")
    against.add_argument("--bound", type=float, default=1.5, help="the factor that a net's ratio should lie within (default 1.5)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "extract":
            rules = read_rules(arguments.rules)
            probes = read_probes(arguments.nets) if arguments.nets else None
            layout, top = gds.read(arguments.gds)
            ports = read_ports(arguments.schematic, top.name)
            result = extract(arguments.gds, ports, rules, probes, arguments.gates)
            output = Path(arguments.output)
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(result.spice(arguments.gds))
            total = sum(result.caps.values())
            print(f"{result.name}: {len(result.devices)} devices, {len(result.nets)} nets, {total:.1f} fF in {len(result.caps)} pairs")
        else:
            rows, outside, least, greatest = compare(read_caps(arguments.ours), read_caps(arguments.theirs), arguments.over, arguments.bound)
            print(table(rows))
            print(f"least ratio {least[3]:.2f} on {least[0]}, greatest {greatest[3]:.2f} on {greatest[0]}")
            print(f"outside a factor of {arguments.bound:g}: {', '.join(outside) or 'none'}")
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
