"""Layout of the compensated memory cell from the primitives, placed by rows and routed on Metal4 and Metal5."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from lizprim.primitives.centroid import Centroid
from lizprim.primitives.mos import Mos
from lizprim.primitives.shared import Shared
from lizprim.primitives.switch import Switch
from lizprim.route import Block, Instance, RouteError

import netlist
import plan

HERE = Path(__file__).resolve().parent
TYPES = {plan.NMOS: "nmos", plan.PMOS: "pmos"}
# LEF directions, as the schematics' PININFO gives them
DIRECTIONS = {"iin": "INPUT", "iout": "OUTPUT", "ibias": "INPUT", "phi1": "INPUT", "phi1b": "INPUT"}
RAILS = ("vss", "vdd")
NOISY = ("phi1", "phi1b", "iout")

# Rows from bottom to top. A tuple is a group of one type in one shared guard ring. The memory
# arrays keep rings of their own, with a sampling switch at each end, so that the two memory gates
# never run side by side outside the array. The switches are flipped so that their clock pad faces
# away from the channel that their memory gate is wired in.
ROWS = {
    "sicell": [
        ["MNIA", "MPIA", ("MNCG", "MNCP"), ("MPCN", "MPCG")],
        ["MSMN1N", "MNA", "MSMN2N", ("MN0C", "MN1C", "MN2C", "MNIC", "MNIOC", "MNBC", "MNRC")],
        ["MNBA", "MPBA"],
        ["MSMP1N", "MPA", "MSMP2N", ("MPRC", "MP1C", "MP2C", "MPIC", "MPIOC", "MPBC", "MPNC", "MPFC", "MPIN")],
    ],
    "sicell_basic": [
        ["MSMN1N", "MNA", ("MN0C", "MN1C"), ("MNB", "MNBC"), ("MNCG", "MNCP")],
        [("MPBA", "MPN"), ("MPBC", "MPNC", "MPFC", "MP1C"), ("MPCN", "MPCG", "MPIN")],
    ],
}

# Memory gates and the arrays that hold them. The gate tracks of these arrays are spread apart,
# because M0's gate moves with the input while the memories hold, and every femtofarad between it
# and a memory gate, or between the two memory gates, moves the offset (doc/design.rst).
QUIET = {"sicell": ("gmn1", "gmn2", "gmp1", "gmp2"), "sicell_basic": ("gmn1",)}
ARRAYS = {"sicell": ("MNA", "MPA"), "sicell_basic": ("MNA",)}
GATE_SPACE = 0.82
# The gmn2 and gmp2 trunks run up to these lengths in um further left and right, beside a vss
# strip, so that each second memory gate carries twice the wiring load of the first (Memory
# cells, Balancing the memory gate loads)
LOADS = {"sicell": {"gmn2": (20.0, 0.0), "gmp2": (13.8, 0.0)}, "sicell_basic": {}}


def dummy(device):
    return device.name.endswith(("DL", "DR")) and device.drain == device.gate == device.source == device.bulk


def instances(groups, values, spaced=()):
    """One instance for each array, and one for each single MOS and switch, with the plan's nets.
    The arrays named in `spaced` get their gate tracks spread apart."""
    made = {}

    def size(expression):
        return plan.evaluate(expression, values)

    for group in groups:
        devices = [d for d in group.devices if not dummy(d)]
        if group.primitive == "centroid":
            edge = next(d for d in group.devices if dummy(d))
            name = edge.name[:-2]
            counts = [int(round(size(d.ng))) // 2 for d in devices]
            kind = TYPES[edge.model]
            try:
                primitive = Centroid(kind, size(edge.w), size(edge.l), ":".join(str(c) for c in counts), rows=1, dummies=1,
                                     gate_space=GATE_SPACE if name in spaced else 0.0)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
            nets = {"s": edge.bulk, "b": edge.bulk}
            names = {"MDL1": f"{name}DL", "MDR1": f"{name}DR"}
            for k, device in enumerate(devices):
                nets[f"d{k + 1}"], nets[f"g{k + 1}"] = device.drain, device.gate
                names[f"M{k + 1}"] = device.name
            made[name] = (primitive, nets, names, False)
            continue
        for device in devices:
            fingers = int(round(size(device.ng)))
            kind = TYPES[device.model]
            try:
                if group.primitive == "mos":
                    primitive = Mos(kind, round(size(device.w) / fingers, 4), size(device.l), fingers, dummies=0)
                    nets = {"d": device.drain, "g": device.gate, "s": device.source, "b": device.bulk}
                    flip = False
                else:
                    primitive = Switch(kind, size(device.w), size(device.l), dummy=False)
                    nets = {"in": device.drain, "out": device.source, "clk": device.gate, "b": device.bulk}
                    flip = True
            except ValueError as error:
                raise ValueError(f"{device.name}: {error}") from None
            made[device.name] = (primitive, nets, {"M1": device.name}, flip)
    return made


def share(keys, made):
    """One shared ring around the listed primitives, with their nets and device names renamed as the group renames them."""
    members, nets, names = [], {}, {}
    for index, key in enumerate(keys):
        primitive, member_nets, member_names, _ = made[key]
        members.append(replace(primitive, ring=False, shared=True) if isinstance(primitive, Mos) else replace(primitive, ring=False))
        nets.update({f"m{index}_{port}": net for port, net in member_nets.items() if port != "b"})
        names.update({f"m{index}_{device}": name for device, name in member_names.items()})
    kinds = {member.type for member in members}
    if len(kinds) != 1:
        raise RouteError(f"group {'+'.join(keys)} mixes {' and '.join(sorted(kinds))} in one ring")
    kind = kinds.pop()
    nets["b"] = "vss" if kind == "nmos" else "vdd"
    try:
        group = Shared(kind, members)
    except ValueError as error:
        raise ValueError(f"group {'+'.join(keys)}: {error}") from None
    return group, nets, names, False


def build(name, sizes):
    """The drawn cell, with the plan's devices named as in the schematic."""
    values = netlist.size_values(sizes)
    groups = plan.CELLS[name](sizes)
    made = instances(groups, values, ARRAYS[name])
    listed = [key for row in ROWS[name] for entry in row for key in (entry if isinstance(entry, tuple) else (entry,))]
    missing = sorted(set(made) - set(listed))
    unknown = sorted(set(listed) - set(made))
    if missing or unknown:
        raise RouteError(f"{name}: rows leave out {', '.join(missing) or 'nothing'} and name unknown {', '.join(unknown) or 'nothing'}")
    for row in ROWS[name]:
        for entry in row:
            if isinstance(entry, tuple):
                made["+".join(entry)] = share(entry, made)
                for key in entry:
                    del made[key]
    placed = {}
    for key, (primitive, nets, _, flip) in made.items():
        placed[key] = Instance(key, primitive.draw(), nets, flip)
    rows = [[placed["+".join(entry) if isinstance(entry, tuple) else entry] for entry in row] for row in ROWS[name]]
    memory_row = next(k for k, row in enumerate(ROWS[name]) if ARRAYS[name][0] in row)
    channels = {net: memory_row for net in QUIET[name] if net.startswith("gmn")}
    if name == "sicell":
        # The clock has a trunk above each row of switches, joined on the left, so that it never
        # crosses the channel where the memory gates of the row above are wired
        sampler_row = next(k for k, row in enumerate(ROWS[name]) if "MPA" in row)
        channels.update({net: sampler_row for net in QUIET[name] if net.startswith("gmp")})
        channels["phi1"] = [memory_row + 1, sampler_row + 1]
    # A memory gate may come close to the net on the other side of its own switch, inside the switch
    partners = {}
    for key, (primitive, nets, _, _) in made.items():
        if isinstance(primitive, Switch) and nets["out"] in QUIET[name]:
            partners[nets["out"]] = (nets["in"], [key])
    block = Block(name, rows, rails=RAILS, quiet=QUIET[name], noisy=NOISY, keepout=ARRAYS[name], channels=channels, ports=plan.ports(name, sizes), partners=partners, loads=LOADS[name])
    cell = block.draw()
    for key, (primitive, nets, names, _) in made.items():
        for device in placed[key].cell.devices:
            terminals = tuple(nets.get(t, t) for t in device.nets)
            cell.devices.append(type(device)(names[device.name], device.model, terminals, device.w_um, device.l_um, device.fingers, device.letter))
    for port in cell.ports:
        port.direction = DIRECTIONS.get(port.name, "INOUT")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(plan.CELLS))
    parser.add_argument("--sizes", default=str(HERE / "sizing.toml"))
    parser.add_argument("-o", "--output", default="build")
    arguments = parser.parse_args(argv)
    try:
        sizes = netlist.read_sizes(arguments.sizes)
        cell = build(arguments.cell, sizes)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(cell.write_layout(arguments.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
