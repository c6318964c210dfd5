"""A random draw of legal points, drawn and checked, with a score per check. It is a score and never a gate."""

import argparse
import json
import math
import random
import shutil
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from . import grid, rings, tech
from .__main__ import build
from .__main__ import main as lizprim_main
from .primitives import KINDS


@dataclass(frozen=True)
class Length:
    """A length in um on the grid, even in grid steps or even in their logarithm."""

    low: float
    high: float
    log: bool = False

    def draw(self, generator):
        low, high = round(self.low / tech.DBU_UM / tech.GRID), round(self.high / tech.DBU_UM / tech.GRID)
        if self.log:
            steps = round(math.exp(generator.uniform(math.log(low), math.log(high))))
        else:
            steps = generator.randint(low, high)
        return round(steps * tech.GRID * tech.DBU_UM, 3)


@dataclass(frozen=True)
class Count:
    low: int
    high: int

    def draw(self, generator):
        return generator.randint(self.low, self.high)


@dataclass(frozen=True)
class Choice:
    values: tuple

    def draw(self, generator):
        return generator.choice(self.values)


@dataclass(frozen=True)
class Counts:
    """Unit counts of several devices, written as '2:2:4'."""

    devices: Count
    units: Count

    def draw(self, generator):
        return ":".join(str(self.units.draw(generator)) for _ in range(self.devices.draw(generator)))


@dataclass(frozen=True)
class Fixed:
    value: object

    def draw(self, generator):
        return self.value


# Gate lengths and widths are drawn evenly in their logarithm, so that the small sizes, where
# most rules bind, come up as often as the large ones.
LENGTH = Length(0.13, 6.0, log=True)
WIDTH = Length(0.15, 12.0, log=True)
RING_WIDTH = Length(0.30, 1.05)

# One entry per kind of KINDS, naming every parameter of its constructor
TABLE = {
    "mos": {
        "type": Choice(("nmos", "pmos")),
        "w": WIDTH,
        "l": LENGTH,
        "fingers": Count(1, 20),
        "dummies": Count(0, 3),
        # A MOS without its ring belongs inside a block's ring, and alone it fails check-rings
        "ring": Fixed(True),
        "ring_width": RING_WIDTH,
        # A MOS drawn for a group's shared ring has no ring of its own either
        "shared": Fixed(False),
    },
    "switch": {
        "type": Choice(("nmos", "pmos", "tgate")),
        "w": WIDTH,
        "l": LENGTH,
        "dummy": Choice((False, True)),
        "ring_width": RING_WIDTH,
    },
    "ring": {
        "type": Choice(("ptap", "ntap")),
        "width": WIDTH,
        "height": WIDTH,
        "ring_width": RING_WIDTH,
    },
    "mirror": {
        "type": Choice(("nmos", "pmos")),
        "w": WIDTH,
        "l": LENGTH,
        "ratio": Counts(Count(2, 2), Count(1, 8)),
        "dummies": Count(0, 3),
        # Without its ring an array belongs inside a group's shared ring
        "ring": Fixed(True),
        "ring_width": RING_WIDTH,
    },
    # Counts that leave no centre slot for an odd device are refused and drawn again
    "centroid": {
        "type": Choice(("nmos", "pmos")),
        "w": WIDTH,
        "l": LENGTH,
        "counts": Counts(Count(2, 3), Count(1, 4)),
        "rows": Count(1, 2),
        "dummies": Count(0, 3),
        "ring": Fixed(True),
        "ring_width": RING_WIDTH,
        "gate_space": Choice((0.0, 0.205, 0.41)),
    },
    # Plates up to 75 um a side stay within MIM.g, and 1.14 by 1.14 um is refused by MIM.f
    "mim": {
        "w": Length(1.14, 75.0, log=True),
        "l": Length(1.14, 75.0, log=True),
    },
}

# A kind whose table gives this many refusals or repeats in a row draws nothing new and legal
MOST_REFUSALS = 1000

CHECKS = ("grid", "rings", "drc", "lvs", "pex", "lef")
SIGNOFF_CHECKS = ("drc", "lvs", "pex", "lef")
NAME = "primitives"


def check_table(kinds, table):
    for kind, maker in kinds.items():
        if kind not in table:
            raise ValueError(f"kind {kind} has no entry in the table of parameter ranges")
        wanted = {f.name for f in fields(maker)}
        given = set(table[kind])
        if wanted - given:
            raise ValueError(f"{kind}: the table gives no range for {', '.join(sorted(wanted - given))}")
        if given - wanted:
            raise ValueError(f"{kind}: the table names {', '.join(sorted(given - wanted))}, which the constructor does not take")


def draw_points(seed, count, kinds=KINDS, table=TABLE):
    """count legal points, the kinds taken in turn, as (kind, parameters) pairs, and the refusals and repeats per kind."""
    check_table(kinds, table)
    generator = random.Random(seed)
    order = list(kinds)
    points = []
    names = set()
    refused = {kind: 0 for kind in order}
    repeated = {kind: 0 for kind in order}
    for number in range(count):
        kind = order[number % len(order)]
        in_a_row = 0
        while True:
            params = {name: spread.draw(generator) for name, spread in table[kind].items()}
            if in_a_row >= MOST_REFUSALS:
                raise ValueError(f"{kind}: {MOST_REFUSALS} draws in a row were refused by the constructor or repeated")
            in_a_row += 1
            try:
                name = build(kind, params).name
            except ValueError:
                refused[kind] += 1
                continue
            if name in names:
                repeated[kind] += 1
                continue
            break
        names.add(name)
        points.append((kind, params))
    return points, refused, repeated


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(str(value))


def write_sweep(points, path, header):
    lines = [f"# {header}"]
    for kind, params in points:
        lines += ["", "[[point]]", f'kind = "{kind}"']
        lines += [f"{name} = {toml_value(value)}" for name, value in params.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def first_problem(check, path):
    try:
        found = check(path)
    except ValueError as error:
        return str(error)
    return found[0] if found else None


def own_checks(cells, gds):
    verdicts = {"grid": {}, "rings": {}}
    for cell in cells:
        verdicts["grid"][cell] = first_problem(grid.check, Path(gds) / f"{cell}.gds")
        found = rings.check_cell(cell, gds)
        verdicts["rings"][cell] = found[0] if found else None
    return verdicts


def configuration(out, limits):
    """Write OUT/signoff/NAME.toml, whose paths are relative to OUT, with a copy of the limits it includes."""
    limits = Path(limits)
    if not limits.is_file():
        raise ValueError(f"limits file {limits} is missing")
    folder = Path(out) / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(limits, folder / limits.name)
    path = folder / f"{NAME}.toml"
    path.write_text(
        "# Written by python -m lizprim.random_sweep; signoff runs it from this folder's parent\n"
        f'include = ["signoff/{limits.name}", "sweep/cells.toml"]\n'
        "\n"
        "[library]\n"
        'layout = "gds/{cell}.gds"\n'
        'schematic = "spice/{cell}.spice"\n'
        'lef = ["lef/{cell}.lef"]\n'
    )
    return path


def run_signoff(out, limits, program="signoff"):
    """Run the sign-off's drawn checks with OUT as the project's root; the path of its report."""
    out = Path(out)
    config = configuration(out, limits)
    report = out / "build" / "signoff" / NAME / "report.json"
    # A report left from an earlier run must not stand in for this one
    report.unlink(missing_ok=True)
    command = [program, "run", str(config.relative_to(out)), "--only", ",".join(SIGNOFF_CHECKS)]
    try:
        run = subprocess.run(command, cwd=out, capture_output=True, text=True)
    except OSError as error:
        raise ValueError(f"{program} does not start: {error}") from None
    (out / "signoff.log").write_text(run.stdout + run.stderr)
    last = run.stdout.strip().splitlines()[-1:]
    if last:
        print(last[0])
    # Exit 1 is a verdict of FAIL, which a score takes in its stride
    if run.returncode not in (0, 1):
        tail = (run.stdout + run.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ValueError(f"{' '.join(command)} exited with {run.returncode}: {tail[0]}")
    return report


def read_report(path, cells, checks=SIGNOFF_CHECKS):
    """Verdicts per check and cell from a report.json (None for a pass, else the first reason), and the items that name no cell.

    A cell with no item in a check has failed it. A missing, garbled or incomplete report raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"report {path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"report {path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ValueError(f"report {path} has no checks")
    if report.get("verdict") == "ERROR":
        raise ValueError(f"report {path}: the configuration could not be read")
    verdicts = {}
    strays = []
    for check in checks:
        entry = report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise ValueError(f"report {path} has no items for {check}")
        found = {}
        for item in entry["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status")):
                raise ValueError(f"report {path}: an item of {check} has no name or status: {item!r}")
            cell, _, part = item["name"].partition("/")
            if cell not in cells:
                strays.append((check, item))
                continue
            if item["status"] == "pass" or found.get(cell):
                found.setdefault(cell, None)
                continue
            reason = f"{part}: {item.get('text', '')}" if part else item.get("text", "")
            found[cell] = f"{item['status']}: {reason}" if item["status"] != "fail" else reason
        verdicts[check] = {cell: found[cell] if cell in found else "no item in the report" for cell in cells}
    return verdicts, strays


def print_score(cells, verdicts, checks=CHECKS):
    print(f"{'check':8} {'passed':>6} {'of':>4}")
    for check in checks:
        passed = sum(1 for cell in cells if verdicts[check][cell] is None)
        print(f"{check:8} {passed:6} {len(cells):4}")
    failing = []
    for cell in cells:
        for check in checks:
            if verdicts[check][cell] is not None:
                failing.append((cell, check, verdicts[check][cell]))
                break
    print(f"\n{len(failing)} failing cells" + (":" if failing else ""))
    for cell, check, reason in failing:
        print(f"  {cell}  {check}: {reason}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizprim.random_sweep", description="draw, check and score a random set of legal points")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--limits", default="signoff/primitives.limits.toml", help="limits file that the generated configuration includes")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    args = parser.parse_args(argv)
    out = Path(args.output)

    try:
        if args.count < 1:
            raise ValueError(f"--count {args.count} draws nothing")

        # Draw
        points, refused, repeated = draw_points(args.seed, args.count)
        for kind in refused:
            drawn = sum(1 for k, _ in points if k == kind)
            print(f"{kind}: {drawn} points, {refused[kind]} draws refused by the constructor, {repeated[kind]} repeats drawn again")
        sweep = out / "sweep.toml"
        write_sweep(points, sweep, f"Drawn by python -m lizprim.random_sweep --seed {args.seed} --count {args.count}")
        if lizprim_main(["sweep", str(sweep), "-o", str(out)]) != 0:
            raise ValueError(f"python -m lizprim sweep {sweep} failed")
        cells = rings.read_cells(out / "sweep" / "cells.toml")

        # Check
        verdicts = own_checks(cells, out / "gds")
        report = run_signoff(out, args.limits, args.signoff)
        signed, strays = read_report(report, cells)
        verdicts.update(signed)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"\nscore of seed {args.seed}, {len(cells)} cells, sign-off verdicts from {report}")
    print_score(cells, verdicts)
    broken = [(check, item) for check, item in strays if item["status"] != "pass"]
    for check, item in strays:
        print(f"{check}: item {item['name']} names no drawn cell ({item['status']}: {item.get('text', '')})")
    if broken:
        print(f"error: {len(broken)} sign-off items that name no drawn cell did not pass", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
