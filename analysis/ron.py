"""Hand calculation of an amux4 channel's on-resistance from the conductance of each of its two devices."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from lizprim import spice
from lizprim.files import read_toml

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amux4.limits.toml"
CELL = "amux4"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TIMEOUT_S = 60

# The ron bench holds the output this far below the input
STEP_V = 0.01

NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class HandError(Exception):
    pass


# Specification

def read_corners(path=LIMITS):
    """{corner name: (process, supply in V, temperature in C)} of the specification."""
    try:
        data = read_toml(path, "limits file")
    except ValueError as error:
        raise HandError(str(error)) from None
    corners = {}
    for entry in data.get("corner", []):
        if not isinstance(entry, dict):
            raise HandError(f"limits file {path}: a corner is not a table")
        name, process, vdd, temp = (entry.get(key) for key in ("name", "process", "vdd", "temp"))
        if not isinstance(name, str) or not isinstance(process, str):
            raise HandError(f"limits file {path}: a corner has no name or process")
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise HandError(f"limits file {path}: corner {name} has no number {key}")
        corners[name] = (process, float(vdd), float(temp))
    if not corners:
        raise HandError(f"limits file {path} names no corners")
    return corners


# Netlist

def subcircuit(text, name=CELL):
    """The device lines of one subcircuit, continuation lines joined, as lists of words."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or found:
                raise HandError(f"the netlist defines {name} twice")
            inside = True
        elif words[0].lower() == ".ends" and inside:
            inside = False
            if not found:
                raise HandError(f"subcircuit {name} holds no devices")
            return found
        elif inside and words[0][0].lower() == "x":
            found.append(words)
    raise HandError(f"the netlist has no subcircuit {name} ending in .ends")


def device(words):
    """(name, drain, gate, source, bulk, model, parameters) of one kit transistor line."""
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise HandError(f"{' '.join(words)}: not a transistor with drain, gate, source, bulk and model")
    for word in words[6:]:
        if not re.fullmatch(r"\w+=\S+", word):
            raise HandError(f"{' '.join(words)}: {word!r} is not a parameter")
    return (words[0], *(word.lower() for word in words[1:6]), " ".join(words[6:]))


def channel_devices(text, channel):
    """The nmos and pmos of channel k between in_k and out, each as (gate net, bulk net, parameters),
    after the checks that tell us their gate voltages: the nmos gate is sel_k, and the pmos gate
    is the output of an inverter on sel_k, low while sel_k is high."""
    devices = [device(words) for words in subcircuit(text)]
    select, input_net = f"sel{channel}", f"in{channel}"
    found = {}
    for kind, model in MODELS.items():
        matches = [entry for entry in devices if entry[5] == model and {entry[1], entry[3]} == {input_net, "out"}]
        if len(matches) != 1:
            raise HandError(f"{len(matches)} {kind} devices join {input_net} to out, where one is needed")
        found[kind] = matches[0]

    # Gate nets
    name, _, gate, _, bulk, _, parameters = found["nmos"]
    if gate != select:
        raise HandError(f"{name} has its gate on {gate}, not {select}")
    name, _, complement, _, _, _, _ = found["pmos"]
    drivers = {(entry[5], entry[2], entry[3]) for entry in devices if entry[1] == complement}
    if drivers != {(MODELS["nmos"], select, "vss"), (MODELS["pmos"], select, "vdd")}:
        raise HandError(f"{name} has its gate on {complement}, which is not an inverter's output on {select}")

    # Bulk nets
    for kind, rail in (("nmos", "vss"), ("pmos", "vdd")):
        if found[kind][4] != rail:
            raise HandError(f"{found[kind][0]} has its bulk on {found[kind][4]}, not {rail}")
    return {kind: found[kind][6] for kind in MODELS}


# Device run

def device_deck(process, vdd, temp, parameters, middle):
    """Both devices of a channel alone, with drain and source at the bench's mean voltage, the nmos
    gate at vdd and the pmos gate at 0 V."""
    lines = [f"amux4 channel devices at {process}, {middle:g} V", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp:g}",
             f"Vdd vdd 0 {vdd:g}", f"Vmiddle middle 0 {middle!r}",
             f"Xn middle vdd middle 0 {MODELS['nmos']} {parameters['nmos']}",
             f"Xp middle 0 middle vdd {MODELS['pmos']} {parameters['pmos']}",
             ".control", "op"]
    for kind, name in (("nmos", "xn"), ("pmos", "xp")):
        lines += [f"let {kind}_gds = @n.{name}.n{MODELS[kind]}[gds]", f'echo "{kind}_gds = $&{kind}_gds"']
    return "\n".join(lines + [".endc", ".end", ""])


def parse(text, names):
    """The values of the wanted `name = value` lines. A missing, repeated or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise HandError(f"{name} is printed twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise HandError(f"{name} = {word} is not a number") from None
        if not math.isfinite(found[name]):
            raise HandError(f"{name} = {word} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError(f"ngspice printed no {', '.join(missing)}")
    return found


def conductances(folder, corner, parameters, middle):
    """{kind: gds in S} of each device alone, read from the kit's model."""
    process, vdd, temp = corner
    folder = spice.prepare(folder)
    (folder / "ron_devices.sp").write_text(device_deck(process, vdd, temp, parameters, middle))
    try:
        output = spice.run(folder, "ron_devices.sp", TIMEOUT_S)
    except spice.SpiceError as error:
        raise HandError(str(error)) from None
    values = parse(output, [f"{kind}_gds" for kind in MODELS])
    return {kind: values[f"{kind}_gds"] for kind in MODELS}


# Hand calculation

def parallel(conductances):
    """The resistance of conductances in parallel, in ohm."""
    for kind, value in conductances.items():
        if not math.isfinite(value) or value <= 0:
            raise HandError(f"the {kind} conductance {value:g} S is not a positive number")
    return 1 / sum(conductances.values())


def check_input(voltage, vdd):
    """The bench's input voltage, with its output STEP_V below, must lie between the rails."""
    if not math.isfinite(voltage) or voltage - STEP_V < 0 or voltage > vdd:
        raise HandError(f"an input of {voltage:g} V with the output {STEP_V * 1000:g} mV below it is not between 0 and {vdd:g} V")


def hand(netlist, corner_name, voltage, channel, folder):
    corners = read_corners()
    if corner_name not in corners:
        raise HandError(f"corner {corner_name} is not a corner of the specification ({', '.join(corners)})")
    corner = corners[corner_name]
    check_input(voltage, corner[1])
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise HandError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    parameters = channel_devices(text, channel)

    # The bench's chord over 10 mV is the conductance at its mean voltage to within the
    # curvature of the current, which is second order in the step.
    middle = round(voltage - STEP_V / 2, 6)
    found = conductances(folder, corner, parameters, middle)
    return {"nmos_gds_us": found["nmos"] * 1e6, "pmos_gds_us": found["pmos"] * 1e6, "ron_ohm": parallel(found)}


def report(figures, corner_name, voltage, channel):
    total = figures["nmos_gds_us"] + figures["pmos_gds_us"]
    lines = [f"channel {channel} of {CELL} at {corner_name}, input {voltage:g} V, output {STEP_V * 1000:g} mV below",
             f"{'device':8}{'gds (uS)':>10}{'share':>8}"]
    for kind in MODELS:
        value = figures[f"{kind}_gds_us"]
        lines.append(f"{kind:8}{value:10.2f}{value / total * 100:7.1f}%")
    lines.append("")
    lines += [f"hand.{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 analysis/ron.py")
    parser.add_argument("netlist", help="SPICE netlist that defines amux4")
    parser.add_argument("--corner", default="tt", help="corner of the specification")
    parser.add_argument("--input", type=float, default=0.6, help="input voltage of the selected channel (V)")
    parser.add_argument("--channel", type=int, choices=range(4), default=0, help="selected channel")
    parser.add_argument("--work", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        if args.work:
            figures = hand(args.netlist, args.corner, args.input, args.channel, Path(args.work))
        else:
            with tempfile.TemporaryDirectory() as folder:
                figures = hand(args.netlist, args.corner, args.input, args.channel, Path(folder))
        print(report(figures, args.corner, args.input, args.channel))
    except HandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
