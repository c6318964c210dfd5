"""A drawn cell: its layout, ports and devices, written as GDS, SPICE and LEF."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech


@dataclass
class Port:
    name: str
    layer: str
    box: kdb.Box
    use: str = "SIGNAL"
    direction: str = "INOUT"


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    w_um: float
    l_um: float
    fingers: int = 1
    # Element letter of the kit's KLayout LVS reader: M for a MOS, C for a MIM capacitor
    letter: str = "M"

    def parameters(self):
        text = f"w={number(self.w_um)}u l={number(self.l_um)}u"
        return text + (f" ng={self.fingers}" if self.letter == "M" else "")


@dataclass
class Cell:
    name: str
    shapes: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)
    # Boxes that wiring from a level above keeps clear of
    keepouts: list = field(default_factory=list)

    def add(self, layer, shape):
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.shapes.setdefault(layer, kdb.Region()).insert(shape)

    def region(self, layer):
        return self.shapes.get(layer, kdb.Region()).dup().merged()

    def port(self, name, layer, shape, use="SIGNAL"):
        if any(p.name == name for p in self.ports):
            raise ValueError(f"{self.name}: port {name} is given twice")
        self.add(layer, shape)
        self.ports.append(Port(name, layer, shape, use))

    def device(self, name, model, drain, gate, source, bulk, w_um, l_um, fingers=1):
        self.devices.append(Device(name, model, (drain, gate, source, bulk), w_um, l_um, fingers))

    def capacitor(self, name, model, plus, minus, w_um, l_um):
        self.devices.append(Device(name, model, (plus, minus), w_um, l_um, letter="C"))

    def merge(self, other, dx=0, dy=0):
        """Copy another cell's shapes into this one, moved by (dx, dy); its ports are not copied."""
        shift = kdb.Trans(dx, dy)
        for layer, region in other.shapes.items():
            self.add(layer, region.transformed(shift))

    def bbox(self):
        total = kdb.Box()
        for region in self.shapes.values():
            total += region.bbox()
        return total

    def move_to_origin(self):
        """Shift every shape so that the cell's lower left corner is (0, 0)."""
        corner = self.bbox().p1
        shift = kdb.Trans(-corner.x, -corner.y)
        for layer in self.shapes:
            self.shapes[layer].transform(shift)
        for p in self.ports:
            p.box = p.box.transformed(shift)
        self.keepouts = [k.transformed(shift) for k in self.keepouts]

    # GDS

    def layout(self):
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        top = layout.create_cell(self.name)
        for name, region in sorted(self.shapes.items()):
            index = layout.layer(*tech.LAYERS[name])
            top.shapes(index).insert(region.dup().merged())
        for p in self.ports:
            pin = layout.layer(*tech.LAYERS[p.layer + ".pin"])
            text = layout.layer(*tech.LAYERS[p.layer + ".text"])
            top.shapes(pin).insert(p.box)
            top.shapes(text).insert(kdb.Text(p.name, kdb.Trans(tech.middle(p.box.left, p.box.right), tech.middle(p.box.bottom, p.box.top))))
        return layout

    def write_gds(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout().write(str(path))

    def write_probes(self, path):
        """A point on each named net, which lizprim.pex reads to name the nets it extracts."""
        lines = [f"# Generated with {self.name}.gds: a point on each routed net, in um", "[nets]"]
        for net, (layer, point) in sorted(self.probes.items()):
            lines.append(f'{net} = ["{layer}", {tech.um(point.x):.3f}, {tech.um(point.y):.3f}]')
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text("\n".join(lines) + "\n")

    # SPICE

    def spice(self, kit_form=False):
        """The subcircuit with subcircuit calls (X lines), which ngspice, Magic and Netgen read.

        The kit's KLayout LVS deck reads a MOS only as an M line and a MIM capacitor only
        as a C line, so kit_form writes those instead."""
        ports = " ".join(p.name for p in self.ports)
        lines = [f"* {self.name}, written by lizprim", f".subckt {self.name} {ports}"]
        for d in self.devices:
            if kit_form:
                name = d.name if d.name.startswith(d.letter) else d.letter + d.name
            else:
                name = "X" + d.name
            lines.append(f"{name} {' '.join(d.nets)} {d.model} {d.parameters()}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def write_spice(self, path, kit_form=False):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.spice(kit_form))

    # LEF

    def lef(self):
        size = self.bbox()
        out = [
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            f"MACRO {self.name}",
            "  CLASS BLOCK ;",
            f"  ORIGIN {lef_um(-size.left)} {lef_um(-size.bottom)} ;",
            f"  FOREIGN {self.name} {lef_um(size.left)} {lef_um(size.bottom)} ;",
            f"  SIZE {lef_um(size.width())} BY {lef_um(size.height())} ;",
        ]
        pin_cover = {}
        for p in self.ports:
            out += [
                f"  PIN {p.name}",
                f"    DIRECTION {p.direction} ;",
                f"    USE {p.use} ;",
                "    PORT",
                f"      LAYER {tech.LEF_LAYERS[p.layer]} ;",
                f"        RECT {lef_box(p.box)} ;",
                "    END",
                f"  END {p.name}",
            ]
            pin_cover.setdefault(p.layer, kdb.Region()).insert(p.box)
        obstruction = []
        for layer in tech.LEF_LAYERS:
            metal = self.region(layer)
            if layer in pin_cover:
                metal -= pin_cover[layer]
            if metal.is_empty():
                continue
            obstruction.append(f"    LAYER {tech.LEF_LAYERS[layer]} ;")
            for b in sorted(metal.decompose_trapezoids_to_region().each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
                obstruction.append(f"      RECT {lef_box(b.bbox())} ;")
        if obstruction:
            out += ["  OBS"] + obstruction + ["  END"]
        out += [f"END {self.name}", "", "END LIBRARY", ""]
        return "\n".join(out)

    def write_lef(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.lef())

    def write_layout(self, directory):
        """A drawn block's GDS, LEF and net points, and the line that gives its size."""
        directory = Path(directory)
        self.write_gds(directory / "gds" / f"{self.name}.gds")
        self.write_lef(directory / "lef" / f"{self.name}.lef")
        self.write_probes(directory / "gds" / f"{self.name}.nets.toml")
        return f"{self.name}: {self.bbox().width() / 1000:.2f} x {self.bbox().height() / 1000:.2f} um"

    def write(self, directory):
        directory = Path(directory)
        self.write_gds(directory / "gds" / f"{self.name}.gds")
        self.write_spice(directory / "spice" / f"{self.name}.spice")
        self.write_spice(directory / "cdl" / f"{self.name}.cdl", kit_form=True)
        self.write_lef(directory / "lef" / f"{self.name}.lef")


def number(value_um):
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def lef_um(value_dbu):
    return f"{value_dbu * tech.DBU_UM:.3f}"


def lef_box(b):
    return f"{lef_um(b.left)} {lef_um(b.bottom)} {lef_um(b.right)} {lef_um(b.top)}"


def size_word(value_um):
    """0.5 -> 0u50, 2 -> 2u00, 0.135 -> 0u135: a length for a cell name."""
    text = f"{value_um:.2f}"
    if abs(float(text) - value_um) > 1e-9:
        text = f"{value_um:.3f}"
    return text.replace(".", "u")
