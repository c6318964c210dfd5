"""Plain ngspice netlists of the compensated memory cell and its basic reference cell."""

import argparse
import sys
from pathlib import Path

from lizprim.files import read_toml

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

SIZE_KEYS = [
    "unit_n", "unit_p", "bias_p", "bias_n", "cascode_n_unit", "cascode_p_unit", "cascode_n", "cascode_p",
    "cascode_bias_source_p", "cascode_bias_n", "cascode_bias_p", "switch_n", "switch_p",
]
COUNT_KEYS = ["units_n0", "units_mn1", "units_mn2", "units_pr", "units_mp1", "units_mp2", "units_inverter_p", "units_inverter_n"]
SWITCH_KINDS = ("nmos", "pmos", "tgate")
INPUT_KINDS = ("diode", "common_gate")
INPUT_BULKS = ("source", "vdd")


def device(name, drain, gate, source, bulk, model, size, units=1):
    """One kit device of `units` parallel unit fingers, each of size (w, l) in um."""
    w, l = size
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={w * units:.4g}u l={l:.4g}u ng={units}"


def switch(name, a, b, sizes, kind, phi, phib):
    """A sampling switch that closes while phi is high: nmos on phi, pmos on phib, or both."""
    lines = []
    if kind in ("nmos", "tgate"):
        lines.append(device(f"{name}N", a, phi, b, "vss", NMOS, sizes["switch_n"]))
    if kind in ("pmos", "tgate"):
        lines.append(device(f"{name}P", a, phib, b, "vdd", PMOS, sizes["switch_p"]))
    return lines


def bias(sizes):
    """The bias network: ibias into a cascoded pmos reference, its copies, and both cascode gate voltages."""
    p, n = sizes["bias_p"], sizes["bias_n"]
    return [
        "* bias reference, 20 uA drawn out of ibias",
        device("MPB", "pb", "ibias", "vdd", "vdd", PMOS, p),
        device("MPBC", "ibias", "vcp", "pb", "vdd", PMOS, sizes["cascode_p"]),
        "* nmos reference fed from a pmos copy",
        device("MPN", "pn", "ibias", "vdd", "vdd", PMOS, p),
        device("MPNC", "vbn", "vcp", "pn", "vdd", PMOS, sizes["cascode_p"]),
        device("MNB", "nb", "vbn", "vss", "vss", NMOS, n),
        device("MNBC", "vbn", "vcn", "nb", "vss", NMOS, sizes["cascode_n"]),
        "* cascode gate voltages",
        device("MPCN", "vcn", "ibias", "vdd", "vdd", PMOS, sizes["cascode_bias_source_p"]),
        device("MNCG", "vcn", "vcn", "vss", "vss", NMOS, sizes["cascode_bias_n"]),
        "* The pmos cascode gate's sink copies the nmos cascode diode, not vbn, because vbn's branch is",
        "* cascoded from vcp, and that loop holds a state with no current in it.",
        device("MNCP", "vcp", "vcn", "vss", "vss", NMOS, sizes["cascode_bias_n"]),
        device("MPCG", "vcp", "vcp", "vdd", "vdd", PMOS, sizes["cascode_bias_p"]),
    ]


def gate_node(sizes):
    """The node that the nmos memories sample: iin itself, or M0's gate below the common-gate device."""
    return "g0" if sizes["input_stage"] == "common_gate" else "iin"


def input_stage(sizes):
    """M0, the cascoded input diode, fed with the bias current by a cascoded pmos source, and the
    common-gate input device between iin and M0 where the sizes ask for one."""
    gate = gate_node(sizes)
    lines = [
        "* input diode M0 and its feed",
        device("MPF", "pf", "ibias", "vdd", "vdd", PMOS, sizes["bias_p"]),
        device("MPFC", "iin", "vcp", "pf", "vdd", PMOS, sizes["cascode_p"]),
    ]
    if sizes["input_stage"] == "common_gate":
        # The gate sits on vss, so iin rests one source-gate voltage up, near the 0.6 V
        # that a driving cell's output wants (S2, T2). It carries I + i, never less than 10 uA.
        bulk = "iin" if sizes["common_gate_bulk"] == "source" else "vdd"
        lines += ["* common-gate input device", device("MPIN", gate, "vss", "iin", bulk, PMOS, sizes["common_gate"])]
    lines += [
        device("MN0C", gate, "vcn", "n0", "vss", NMOS, sizes["cascode_n_unit"], sizes["units_n0"]),
        device("MN0", "n0", gate, "vss", "vss", NMOS, sizes["unit_n"], sizes["units_n0"]),
    ]
    return lines


def nmos_memory(name, drain, units, sizes, phi, phib):
    """An nmos memory sampling M0's gate, with its cascode."""
    gate = f"g{name.lower()}"
    lines = [f"* nmos memory {name}"]
    lines += switch(f"MS{name}", gate_node(sizes), gate, sizes, sizes["memory_switch"], phi, phib)
    lines.append(device(f"{name}", f"d{name.lower()}", gate, "vss", "vss", NMOS, sizes["unit_n"], units))
    lines.append(device(f"{name}C", drain, "vcn", f"d{name.lower()}", "vss", NMOS, sizes["cascode_n_unit"], units))
    return lines


def pmos_sampler(name, drain, units, sizes, phi, phib):
    """A pmos current sampler holding MpR's gate voltage, with its cascode."""
    gate = f"g{name.lower()}"
    lines = [f"* pmos sampler {name}"]
    lines += switch(f"MS{name}", "vpr", gate, sizes, sizes["pmos_switch"], phi, phib)
    lines.append(device(f"{name}", f"d{name.lower()}", gate, "vdd", "vdd", PMOS, sizes["unit_p"], units))
    lines.append(device(f"{name}C", drain, "vcp", f"d{name.lower()}", "vdd", PMOS, sizes["cascode_p_unit"], units))
    return lines


def sicell(sizes, name="sicell"):
    lines = [f".subckt {name} iin iout ibias phi1 phi1b vdd vss"]
    lines += bias(sizes)
    lines += input_stage(sizes)
    lines += [
        "* pmos reference MpR, sunk by an nmos copy of the bias",
        device("MNR", "nr", "vbn", "vss", "vss", NMOS, sizes["bias_n"]),
        device("MNRC", "vpr", "vcn", "nr", "vss", NMOS, sizes["cascode_n"]),
        device("MPRC", "vpr", "vcp", "pr", "vdd", PMOS, sizes["cascode_p_unit"], sizes["units_pr"]),
        device("MPR", "pr", "vpr", "vdd", "vdd", PMOS, sizes["unit_p"], sizes["units_pr"]),
    ]
    half = sizes["units_mn1"]
    lines += nmos_memory("MN1", "inv_p", half, sizes, "phi1", "phi1b")
    lines += nmos_memory("MN2", "iout", sizes["units_mn2"], sizes, "phi1", "phi1b")
    lines += pmos_sampler("MP1", "inv_n", sizes["units_mp1"], sizes, "phi1", "phi1b")
    lines += pmos_sampler("MP2", "iout", sizes["units_mp2"], sizes, "phi1", "phi1b")
    lines += [
        "* pmos inverter of Mn1: a cascoded diode and its copy into iout",
        device("MPIC", "inv_p", "vcp", "pi", "vdd", PMOS, sizes["cascode_p_unit"], sizes["units_inverter_p"]),
        device("MPI", "pi", "inv_p", "vdd", "vdd", PMOS, sizes["unit_p"], sizes["units_inverter_p"]),
        device("MPIOC", "iout", "vcp", "pio", "vdd", PMOS, sizes["cascode_p_unit"], sizes["units_inverter_p"]),
        device("MPIO", "pio", "inv_p", "vdd", "vdd", PMOS, sizes["unit_p"], sizes["units_inverter_p"]),
        "* nmos inverter of Mp1: a cascoded diode and its copy out of iout",
        device("MNIC", "inv_n", "vcn", "ni", "vss", NMOS, sizes["cascode_n_unit"], sizes["units_inverter_n"]),
        device("MNI", "ni", "inv_n", "vss", "vss", NMOS, sizes["unit_n"], sizes["units_inverter_n"]),
        device("MNIOC", "iout", "vcn", "nio", "vss", NMOS, sizes["cascode_n_unit"], sizes["units_inverter_n"]),
        device("MNIO", "nio", "inv_n", "vss", "vss", NMOS, sizes["unit_n"], sizes["units_inverter_n"]),
    ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def sicell_basic(sizes, name="sicell_basic"):
    lines = [f".subckt {name} iin iout ibias phi1 phi1b vdd vss"]
    lines += bias(sizes)
    lines += input_stage(sizes)
    lines += nmos_memory("MN1", "iout", sizes["units_mn1"], sizes, "phi1", "phi1b")
    lines += [
        "* fixed pmos source that takes the bias out of the output",
        device("MP1", "dmp1", "ibias", "vdd", "vdd", PMOS, sizes["bias_p"]),
        device("MP1C", "iout", "vcp", "dmp1", "vdd", PMOS, sizes["cascode_p"]),
    ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


CHOICES = {"pmos_switch": SWITCH_KINDS, "memory_switch": ("nmos", "tgate"), "input_stage": INPUT_KINDS}


def size_entry(path, data, key):
    value = data.get(key)
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in value)):
        raise ValueError(f"sizes {path}: {key} must be [w, l] in um, got {value!r}")
    return tuple(float(v) for v in value)


def read_sizes(path):
    """Every width, length and unit count of both cells from a TOML file; a missing or odd entry is an error."""
    path = Path(path)
    data = read_toml(path, "sizes file")
    sizes = {key: size_entry(path, data, key) for key in SIZE_KEYS}
    for key in COUNT_KEYS:
        value = data.get(key)
        if not (isinstance(value, int) and not isinstance(value, bool) and value >= 1):
            raise ValueError(f"sizes {path}: {key} must be a whole number of at least 1, got {value!r}")
        sizes[key] = value
    for key, kinds in CHOICES.items():
        if data.get(key) not in kinds:
            raise ValueError(f"sizes {path}: {key} must be one of {', '.join(kinds)}, got {data.get(key)!r}")
        sizes[key] = data[key]
    if sizes["input_stage"] == "common_gate":
        sizes["common_gate"] = size_entry(path, data, "common_gate")
        if data.get("common_gate_bulk") not in INPUT_BULKS:
            raise ValueError(f"sizes {path}: common_gate_bulk must be one of {', '.join(INPUT_BULKS)}, got {data.get('common_gate_bulk')!r}")
        sizes["common_gate_bulk"] = data["common_gate_bulk"]
    unknown = sorted(set(data) - set(sizes))
    if unknown:
        raise ValueError(f"sizes {path}: unknown entries {', '.join(unknown)}")
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/sicell/netlist.py")
    parser.add_argument("sizes", help="TOML file of widths, lengths and unit counts")
    parser.add_argument("-o", "--output", default="build/sicell")
    args = parser.parse_args(argv)
    try:
        sizes = read_sizes(args.sizes)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "sicell.spice").write_text(f"* sicell, written by blocks/sicell/netlist.py from {args.sizes}\n" + sicell(sizes))
    (output / "sicell_basic.spice").write_text(f"* sicell_basic, written by blocks/sicell/netlist.py from {args.sizes}\n" + sicell_basic(sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
