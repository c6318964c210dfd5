"""Classes of parasitic capacitance on the memory gates of sicell, their variants of an extracted netlist, and the gate loads."""

import argparse
import sys
from pathlib import Path

GATES = ("gmn1", "gmn2", "gmp1", "gmp2")
RAILS = ("vss", "vdd")
MOVING = ("g0", "vpr")
DRAINS = ("dmn1", "dmn2", "dmp1", "dmp2", "inv_p", "inv_n", "iout")
CLASSES = {
    "a": "memory gates to the rails",
    "b": "g0 and vpr to the memory gates",
    "c": "memory gate to memory gate",
    "d": "drain wiring",
    "e": "all the rest",
}
# Mn2 and Mp2 have twice the units of Mn1 and Mp1
PAIRS = (("gmn2", "gmn1"), ("gmp2", "gmp1"))
RATIO = 2.0
BOUND = 0.05


class NetlistError(Exception):
    pass


class Capacitor:
    def __init__(self, index, name, first, second, farads):
        self.index, self.name, self.nets, self.farads = index, name, (first, second), farads


def read(path, cell="sicell"):
    """The lines of the netlist and its capacitors inside the subcircuit `cell`."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    capacitors, inside, seen = [], False, False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] in "xm":
            continue
        if head[0] != "c" or len(words) != 4:
            raise NetlistError(f"{path}:{index + 1}: unparsed line '{line}'")
        try:
            farads = float(words[3])
        except ValueError:
            raise NetlistError(f"{path}:{index + 1}: '{words[3]}' is not a capacitance") from None
        if farads < 0:
            raise NetlistError(f"{path}:{index + 1}: negative capacitance {words[3]}")
        capacitors.append(Capacitor(index, words[0], words[1], words[2], farads))
    if not seen:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    nets = {net for capacitor in capacitors for net in capacitor.nets}
    missing = [gate for gate in GATES if gate not in nets]
    if missing:
        raise NetlistError(f"{path}: no capacitance on {', '.join(missing)}")
    return lines, capacitors


def kind(capacitor):
    """The class of one capacitor, the first of a to e that it fits."""
    first, second = capacitor.nets
    gates = [net for net in capacitor.nets if net in GATES]
    others = [net for net in capacitor.nets if net not in GATES]
    if len(gates) == 2:
        return "c"
    if gates and others[0] in RAILS:
        return "a"
    if gates and others[0] in MOVING:
        return "b"
    if first in DRAINS or second in DRAINS:
        return "d"
    return "e"


def loads(capacitors):
    """Each memory gate's wiring capacitance in fF, the sum of every capacitor on it."""
    total = {gate: 0.0 for gate in GATES}
    for capacitor in capacitors:
        for net in capacitor.nets:
            if net in total:
                total[net] += capacitor.farads * 1e15
    return total


def rail_loads(capacitors):
    total = {gate: 0.0 for gate in GATES}
    for capacitor in capacitors:
        if kind(capacitor) == "a":
            gate = next(net for net in capacitor.nets if net in GATES)
            total[gate] += capacitor.farads * 1e15
    return total


def check(total):
    """The pairs whose wiring ratio lies outside 2 within 5 %."""
    misses = []
    for big, small in PAIRS:
        if total[small] <= 0:
            misses.append(f"{small} has no wiring capacitance")
            continue
        ratio = total[big] / total[small]
        if abs(ratio / RATIO - 1) > BOUND:
            misses.append(f"{big}/{small} = {ratio:.3f}, outside {RATIO:g} within {BOUND:.0%}")
    return misses


def variants(capacitors):
    """Scale factors for each capacitor in each variant of the study."""
    classes = [kind(capacitor) for capacitor in capacitors]
    made = {"full": [1.0] * len(capacitors), "none": [0.0] * len(capacitors)}
    for name in CLASSES:
        made[f"without_{name}"] = [0.0 if k == name else 1.0 for k in classes]
        made[f"only_{name}"] = [1.0 if k == name else 0.0 for k in classes]

    # signoff refuses a netlist with under half of Magic's wiring, which takes out most of class e,
    # so its part on the memory gates is a variant of its own
    made["without_e_gates"] = [0.0 if k == "e" and set(c.nets) & set(GATES) else 1.0 for c, k in zip(capacitors, classes)]

    # gmn2's and gmp2's rail loads scaled to exactly twice gmn1's and gmp1's
    rails = rail_loads(capacitors)
    factors = {}
    for big, small in PAIRS:
        if rails[big] <= 0:
            raise NetlistError(f"{big} has no capacitance to a rail to scale")
        factors[big] = RATIO * rails[small] / rails[big]
    scaled = []
    for capacitor, k in zip(capacitors, classes):
        gate = next((net for net in capacitor.nets if net in factors), None)
        scaled.append(factors[gate] if k == "a" and gate else 1.0)
    made["ratio"] = scaled
    return made


def write(lines, capacitors, scales, path):
    out = list(lines)
    for capacitor, scale in zip(capacitors, scales):
        if scale == 0:
            out[capacitor.index] = None
        elif scale != 1:
            first, second = capacitor.nets
            out[capacitor.index] = f"{capacitor.name} {first} {second} {capacitor.farads * scale:.6g}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(line for line in out if line is not None) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("variants", help="write each variant of the study as DIR/NAME/sicell.spice")
    study.add_argument("netlist")
    study.add_argument("-o", "--output", required=True)
    study.add_argument("--basic", help="the basic cell's netlist, copied unchanged beside each variant")
    measure = commands.add_parser("loads", help="print each memory gate's wiring capacitance and the two ratios")
    measure.add_argument("netlist")
    measure.add_argument("--check", action="store_true", help="fail unless both ratios lie at 2 within 5 %%")
    arguments = parser.parse_args(argv)
    try:
        lines, capacitors = read(arguments.netlist)
        if arguments.command == "variants":
            basic = Path(arguments.basic).read_text() if arguments.basic else None
            sums = {name: 0.0 for name in CLASSES}
            for capacitor in capacitors:
                sums[kind(capacitor)] += capacitor.farads * 1e15
            for name, about in CLASSES.items():
                print(f"class {name}: {sums[name]:.2f} fF, {about}")
            for name, scales in variants(capacitors).items():
                folder = Path(arguments.output) / name
                write(lines, capacitors, scales, folder / "sicell.spice")
                if basic is not None:
                    (folder / "sicell_basic.spice").write_text(basic)
                print(f"wrote {folder}")
            return 0
        total = loads(capacitors)
        for gate in GATES:
            print(f"{gate} = {total[gate]:.3f} fF")
        for big, small in PAIRS:
            ratio = total[big] / total[small] if total[small] > 0 else float("nan")
            print(f"{big}/{small} = {ratio:.4f}")
        if arguments.check:
            misses = check(total)
            for miss in misses:
                print(f"miss: {miss}", file=sys.stderr)
            return 1 if misses else 0
        return 0
    except (NetlistError, OSError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
