"""Schematics drawn as xschem files, with the kit's MOS symbols and a label on every pin."""

import re
import sys
from pathlib import Path

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SYMBOLS = {NMOS: "sg13g2_pr/sg13_lv_nmos.sym", PMOS: "sg13g2_pr/sg13_lv_pmos.sym"}

# Pin offsets of the kit's symbols: drain, gate, source and bulk
PINS = {
    NMOS: {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "bulk": (20, 0)},
    PMOS: {"drain": (20, 30), "gate": (-20, 0), "source": (20, -30), "bulk": (20, 0)},
}
STUB = 40


def symbol_pins(path):
    """The centre of each pin box of an xschem symbol, by pin name, in the file's order."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    if not pins:
        raise ValueError(f"{path}: no pin boxes")
    return pins


def expression(text):
    """A size as the netlist gives it to ngspice: a plain number, or a parameter expression in braces."""
    return text if text.isdigit() else f"\\{{{text}\\}}"


class Drawing:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def pins(self, ports):
        """Port pins in the order of the symbol, as (name, ipin, opin or iopin) pairs."""
        for k, (port, kind) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} {k * 120} -280 0 0 {{name=p{k + 1} lab={port}}}")

    def device(self, device, x, y, size=expression):
        """A kit MOS with a labelled stub on each pin. The device has name, model, nets (d g s b), w, l and ng."""
        sizes = " ".join(f"{key}={size(getattr(device, key))}" for key in ("l", "w", "ng"))
        attributes = f"name={device.name} {sizes} m=1 model={device.model} spiceprefix=X"
        self.lines.append(f"C {{{SYMBOLS[device.model]}}} {x} {y} 0 0 {{{attributes}}}")
        nets = dict(zip(("drain", "gate", "source", "bulk"), device.nets))
        for pin, (dx, dy) in PINS[device.model].items():
            end = dx - STUB if pin == "gate" else dx + STUB
            self.wire(x + dx, y + dy, x + end, y + dy, nets[pin])
            self.label(nets[pin], x + end, y + dy, right=pin != "gate")

    def instance(self, symbol, path, name, nets, x, y):
        """A subcircuit symbol at (x, y), with a labelled stub on each pin of the symbol file at path."""
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for pin, (px, py) in symbol_pins(path).items():
            if pin not in nets:
                raise ValueError(f"{name}: no net for pin {pin} of {symbol}")
            if abs(py) > abs(px):
                end = py + STUB if py > 0 else py - STUB
                self.wire(x + px, y + py, x + px, y + end, nets[pin])
                self.label(nets[pin], x + px, y + end, right=True)
                continue
            end = px + STUB if px > 0 else px - STUB
            self.wire(x + px, y + py, x + end, y + py, nets[pin])
            self.label(nets[pin], x + end, y + py, right=px > 0)

    def text_file(self):
        return "\n".join(self.lines) + "\n"


def write_or_check(path, text, check, source):
    """Write a generated schematic, or with check compare it with the committed one. Returns the exit status."""
    path = Path(path)
    if check:
        if not path.exists() or path.read_text() != text:
            print(f"error: {path.name} differs from what {source} draws", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    return 0
