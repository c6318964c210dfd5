"""Layout of the 4:1 transmission-gate mux from the switch and MOS primitives, routed on Metal4 and Metal5."""

import argparse
import sys

from lizprim.primitives.mos import Mos
from lizprim.primitives.shared import Shared
from lizprim.primitives.switch import Switch
from lizprim.route import Block, Instance

import mux

DIRECTIONS = {**{f"in{k}": "INPUT" for k in range(mux.CHANNELS)}, **{f"sel{k}": "INPUT" for k in range(mux.CHANNELS)}, "out": "OUTPUT"}
RAILS = ("vss", "vdd")
TYPES = {mux.NMOS: "nmos", mux.PMOS: "pmos"}


def gate_instances(k):
    """Transmission gate k as an nmos and a pmos switch primitive, each in its own ring."""
    made = []
    for device, clock in zip(mux.gate(k), ("clk", "clkb")):
        kind = TYPES[device.model]
        switch = Switch(kind, device.w_um, device.l_um, dummy=False)
        nets = {"in": device.drain, "out": device.source, clock: device.gate, "b": device.bulk}
        made.append((Instance(f"S{kind[0].upper()}{k}", switch.draw(), nets, True), {"M1": device.name}))
    return made


def inverter_group(kind):
    """The four inverters' devices of one type in one shared ring."""
    members, nets, names = [], {}, {}
    for k in range(mux.CHANNELS):
        device = mux.inverter(k)[0 if kind == "nmos" else 1]
        members.append(Mos(kind, device.w_um / device.fingers, device.l_um, device.fingers, dummies=0, ring=False, shared=True))
        nets.update({f"m{k}_d": device.drain, f"m{k}_g": device.gate, f"m{k}_s": device.source})
        names[f"m{k}_M1"] = device.name
    nets["b"] = "vss" if kind == "nmos" else "vdd"
    return Instance(f"INV{kind.upper()}", Shared(kind, members).draw(), nets), names


def build():
    switches = [pair for k in range(mux.CHANNELS) for pair in gate_instances(k)]
    inverters = [inverter_group("nmos"), inverter_group("pmos")]
    rows = [[instance for instance, _ in inverters]] + [[instance for instance, _ in switches[k:k + 4]] for k in (0, 4)]
    block = Block("amux4", rows, rails=RAILS, ports=mux.PORTS, pads="by pin")
    cell = block.draw()

    # Devices with the schematic's names and nets
    for instance, names in switches + inverters:
        for device in instance.cell.devices:
            terminals = tuple(instance.nets.get(t, t) for t in device.nets)
            cell.devices.append(type(device)(names[device.name], device.model, terminals, device.w_um, device.l_um, device.fingers, device.letter))
    for port in cell.ports:
        port.direction = DIRECTIONS.get(port.name, "INOUT")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build")
    arguments = parser.parse_args(argv)
    try:
        cell = build()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(cell.write_layout(arguments.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
