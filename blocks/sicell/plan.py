"""The devices of both memory cells, grouped as the primitives draw them, with sizes as parameter expressions."""

import ast
import operator
from dataclasses import dataclass

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Fingers of the devices that are not drawn in units. A device in units is drawn with two
# fingers of half the unit width for each unit, as the array primitives draw a unit. The bias
# copies sit in arrays of two units each, so they have four fingers.
FINGERS = {
    "bias_p": 4, "bias_n": 4, "cascode_n": 2, "cascode_p": 2,
    "cascode_bias_source_p": 1, "cascode_bias_n": 1, "cascode_bias_p": 1, "common_gate": 2,
}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: str
    l: str
    ng: str

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Group:
    title: str
    primitive: str
    devices: tuple


def rail(model):
    return "vss" if model == NMOS else "vdd"


def mos(name, drain, gate, source, model, key, bulk=None):
    """A single MOS primitive of the size key in FINGERS[key] fingers. Only the matched arrays
    carry edge dummies, because a lone bias or cascode device sets no ratio."""
    return Device(name, drain, gate, source, bulk or rail(model), model, f"{key}_w", f"{key}_l", str(FINGERS[key]))


def units(name, drain, gate, model, key, count):
    """A device of `count` units of the size key on its rail, two fingers of half the unit width each."""
    return Device(name, drain, gate, rail(model), rail(model), model, f"{key}_w*{count}", f"{key}_l", f"2*{count}")


def array(name, model, finger_w, l, devices):
    """An array primitive (common centroid or interdigitated pair) on one source rail, with a dummy
    at each end of its row, whose diffusions and gate sit on the rail."""
    bulk = rail(model)
    dummies = tuple(Device(f"{name}D{side}", bulk, bulk, bulk, bulk, model, finger_w, l, "1") for side in "LR")
    return tuple(devices) + dummies


def unit_array(name, model, key, members):
    return array(name, model, f"{key}_w/2", f"{key}_l", [units(device, drain, gate, model, key, count) for device, drain, gate, count in members])


def bias_array(name, model, key, members):
    return array(name, model, f"{key}_w/{FINGERS[key]}", f"{key}_l", [mos(device, drain, gate, rail(model), model, key) for device, drain, gate in members])


def cascode(name, drain, gate, source, model, key, count):
    """A cascode in units, drawn as a single MOS primitive with one finger of the unit width for
    each unit. A cascode sets no ratio, so it is not split into half units like the devices it
    cascodes, and every finger that it saves is one device less in each extracted run."""
    return Device(name, drain, gate, source, rail(model), model, f"{key}_w*{count}", f"{key}_l", f"{count}")


def switch(name, a, b, kind, phi, phib, size="switch"):
    """A sampling switch from the switch primitive without its dummy: nmos on phi, pmos on phib, or both,
    of the sizes size_n and size_p."""
    devices = []
    if kind in ("nmos", "tgate"):
        devices.append(Device(f"{name}N", a, phi, b, "vss", NMOS, f"{size}_n_w", f"{size}_n_l", "1"))
    if kind in ("pmos", "tgate"):
        devices.append(Device(f"{name}P", a, phib, b, "vdd", PMOS, f"{size}_p_w", f"{size}_p_l", "1"))
    return tuple(devices)


def gate_node(choices):
    """The node that the nmos memories sample: iin itself, or M0's gate below the common-gate device."""
    return "g0" if choices["input_stage"] == "common_gate" else "iin"


def bias_groups(choices, copies):
    """The bias network. `copies` are the pmos devices beside MPB and MPF in the pmos bias array."""
    gate = gate_node(choices)
    groups = [
        Group("pmos bias array", "centroid", bias_array("MPBA", PMOS, "bias_p", [("MPB", "pb", "ibias"), ("MPF", "pf", "ibias")] + copies)),
        Group("bias cascodes", "mos", (
            mos("MPBC", "ibias", "vcp", "pb", PMOS, "cascode_p"),
            mos("MPNC", "vbn", "vcp", "pn", PMOS, "cascode_p"),
            mos("MNBC", "vbn", "vcn", "nb", NMOS, "cascode_n"),
            mos("MPFC", "iin", "vcp", "pf", PMOS, "cascode_p"),
        )),
        # The pmos cascode gate's sink copies the nmos cascode diode, not vbn, because vbn's branch
        # is cascoded from vcp, and that loop holds a state with no current in it.
        Group("cascode gates", "mos", (
            mos("MPCN", "vcn", "ibias", "vdd", PMOS, "cascode_bias_source_p"),
            mos("MNCG", "vcn", "vcn", "vss", NMOS, "cascode_bias_n"),
            mos("MNCP", "vcp", "vcn", "vss", NMOS, "cascode_bias_n"),
            mos("MPCG", "vcp", "vcp", "vdd", PMOS, "cascode_bias_p"),
        )),
    ]
    if choices["input_stage"] == "common_gate":
        # The gate sits on vss, so iin rests one source-gate voltage up, near the 0.6 V
        # that a driving cell's output wants (S2, T2). It carries I + i, never less than 10 uA.
        bulk = "iin" if choices["common_gate_bulk"] == "source" else "vdd"
        groups.append(Group("common-gate input", "mos", (mos("MPIN", gate, "vss", "iin", PMOS, "common_gate", bulk),)))
    return groups


def memory_groups(choices, members):
    """The nmos memory array with M0 and the memories, their cascodes and their switches."""
    gate = gate_node(choices)
    array_members = [("MN0", "n0", gate, "units_n0")] + [(name, f"d{name.lower()}", f"g{name.lower()}", count) for name, _, count in members]
    cascodes = [cascode("MN0C", gate, "vcn", "n0", NMOS, "cascode_n_unit", "units_n0")]
    switches = ()
    for name, drain, count in members:
        cascodes.append(cascode(f"{name}C", drain, "vcn", f"d{name.lower()}", NMOS, "cascode_n_unit", count))
        switches += switch(f"MS{name}", gate, f"g{name.lower()}", choices["memory_switch"], "phi1", "phi1b")
    return [
        Group("nmos memory array", "centroid", unit_array("MNA", NMOS, "unit_n", array_members)),
        Group("nmos cascodes", "mos", tuple(cascodes)),
        Group("nmos memory switches", "switch", switches),
    ]


def sicell(choices):
    groups = bias_groups(choices, [("MPN", "pn", "ibias")])
    groups += [Group("nmos bias array", "centroid", bias_array("MNBA", NMOS, "bias_n", [("MNB", "nb", "vbn"), ("MNR", "nr", "vbn")])),
               Group("pmos reference sink cascode", "mos", (mos("MNRC", "vpr", "vcn", "nr", NMOS, "cascode_n"),))]
    groups += memory_groups(choices, [("MN1", "inv_p", "units_mn1"), ("MN2", "iout", "units_mn2")])

    samplers = [("MPR", "pr", "vpr", "units_pr"), ("MP1", "dmp1", "gmp1", "units_mp1"), ("MP2", "dmp2", "gmp2", "units_mp2")]
    cascodes = (cascode("MPRC", "vpr", "vcp", "pr", PMOS, "cascode_p_unit", "units_pr"),
                cascode("MP1C", "inv_n", "vcp", "dmp1", PMOS, "cascode_p_unit", "units_mp1"),
                cascode("MP2C", "iout", "vcp", "dmp2", PMOS, "cascode_p_unit", "units_mp2"))
    switches = switch("MSMP1", "vpr", "gmp1", choices["pmos_switch"], "phi1", "phi1b", "sampler_switch")
    switches += switch("MSMP2", "vpr", "gmp2", choices["pmos_switch"], "phi1", "phi1b", "sampler_switch")
    groups += [
        Group("pmos sampler array", "centroid", unit_array("MPA", PMOS, "unit_p", samplers)),
        Group("pmos cascodes", "mos", cascodes),
        Group("pmos sampler switches", "switch", switches),
    ]

    inverter_p = [("MPI", "pi", "inv_p", "units_inverter_p"), ("MPIO", "pio", "inv_p", "units_inverter_p")]
    inverter_n = [("MNI", "ni", "inv_n", "units_inverter_n"), ("MNIO", "nio", "inv_n", "units_inverter_n")]
    groups += [
        Group("pmos inverter of Mn1", "centroid", unit_array("MPIA", PMOS, "unit_p", inverter_p)),
        Group("pmos inverter cascodes", "mos", (cascode("MPIC", "inv_p", "vcp", "pi", PMOS, "cascode_p_unit", "units_inverter_p"),
                                                cascode("MPIOC", "iout", "vcp", "pio", PMOS, "cascode_p_unit", "units_inverter_p"))),
        Group("nmos inverter of Mp1", "centroid", unit_array("MNIA", NMOS, "unit_n", inverter_n)),
        Group("nmos inverter cascodes", "mos", (cascode("MNIC", "inv_n", "vcn", "ni", NMOS, "cascode_n_unit", "units_inverter_n"),
                                                cascode("MNIOC", "iout", "vcn", "nio", NMOS, "cascode_n_unit", "units_inverter_n"))),
    ]
    return groups


def sicell_basic(choices):
    # The basic cell's fixed source MP1 matches MPF, which feeds M0, so it takes MPN's place in the
    # pmos bias array, and MPN and MNB stand alone.
    groups = bias_groups(choices, [("MP1", "dmp1", "ibias")])
    groups += [Group("nmos bias", "mos", (mos("MPN", "pn", "ibias", "vdd", PMOS, "bias_p"), mos("MNB", "nb", "vbn", "vss", NMOS, "bias_n")))]
    groups += memory_groups(choices, [("MN1", "iout", "units_mn1")])
    groups += [Group("fixed pmos source cascode", "mos", (mos("MP1C", "iout", "vcp", "dmp1", PMOS, "cascode_p"),))]
    return groups


CELLS = {"sicell": sicell, "sicell_basic": sicell_basic}

# Ports in the order of the symbols
PORTS = ("iin", "iout", "ibias", "phi1", "phi1b", "vdd", "vss")


def devices(groups):
    return [device for group in groups for device in group.devices]


def ports(cell, choices):
    """The cell's ports. phi1b is a port only where a PMOS switch half takes it, because a port that
    reaches no device is not handed over, and the committed symbols have none."""
    nets = {net for device in devices(CELLS[cell](choices)) for net in device.nets}
    return tuple(port for port in PORTS if port != "phi1b" or port in nets)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, values):
    """A size expression of parameter names, numbers and + - * /, as ngspice reads it between braces."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise ValueError(f"{expression}: no parameter {node.id}")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"{expression}: not a size expression")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"{expression}: not a size expression") from None
    return walk(tree)


def parameters(sizes, keys, counts):
    """The parameter values of the include: each size as KEY_w and KEY_l in um, and each unit count."""
    values = {}
    for key in keys:
        values[f"{key}_w"], values[f"{key}_l"] = sizes[key]
    for key in counts:
        values[key] = sizes[key]
    return values
