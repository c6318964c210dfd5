"""Layout of si_top: both memory cells and the mux in one row, wired on Metal4 trunks and Metal5 risers."""

import argparse
import functools
import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

from lizprim.cell import Cell, Port
from lizprim.route import Block, Instance

from connections import INSTANCES, PORTS, RAILS

BLOCKS = Path(__file__).resolve().parents[1]
DIRECTIONS = {"ipin": "INPUT", "opin": "OUTPUT", "iopin": "INOUT"}


@functools.cache
def load(block):
    """A block's layout.py under a name of its own, since both blocks have sibling modules of one name."""
    folder = BLOCKS / block
    sys.path.insert(0, str(folder))
    spec = importlib.util.spec_from_file_location(f"{block}_layout", folder / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trunk(cell, port):
    """The whole Metal4 trunk under a port's label, along which a riser from above may land."""
    metal = cell.region("Metal4")
    band = kdb.Region(kdb.Box(metal.bbox().left, port.box.bottom, metal.bbox().right, port.box.top))
    pieces = (metal & band).interacting(kdb.Region(port.box))
    if pieces.count() != 1:
        raise ValueError(f"{cell.name}: port {port.name} lies on {pieces.count()} Metal4 trunks")
    return pieces.bbox()


def placed(cell, name, nets):
    """A drawn block as an instance whose pins are the whole trunks of its ports."""
    ports = [Port(p.name, "Metal4", trunk(cell, p), p.use, p.direction) for p in cell.ports]
    return Instance(name, Cell(cell.name, cell.shapes, ports, cell.devices, cell.probes, cell.keepouts), nets)


def routed(sizes):
    """The routed block, whose instances keep their place in the finished cell."""
    sicell = load("sicell")
    amux4 = load("amux4")
    cells = {
        "sicell": sicell.build("sicell", sizes),
        "sicell_basic": sicell.build("sicell_basic", sizes),
        "amux4": amux4.build(),
    }
    row = [placed(cells[cell], name, nets) for cell, name, nets in INSTANCES]
    names = [name for name, _ in PORTS]
    noisy = [name for name in set(names) | {"in0", "in1"} if name not in RAILS]
    block = Block("si_top", [row], rails=RAILS, noisy=noisy, ports=names)
    block.draw()
    for port in block.cell.ports:
        port.direction = DIRECTIONS[dict(PORTS)[port.name]]
    return block


def build(sizes):
    return routed(sizes).cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(BLOCKS / "sicell" / "sizing.toml"))
    parser.add_argument("-o", "--output", default="build")
    arguments = parser.parse_args(argv)
    sicell = load("sicell")
    try:
        cell = build(sicell.netlist.read_sizes(arguments.sizes))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(cell.write_layout(arguments.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
