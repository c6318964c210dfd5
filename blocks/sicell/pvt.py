"""The grid of process, temperature and supply of sicell, written as rst from the run folders of make pvt."""

import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from datasheet import (
    NUMBER, SUMMARY, Configuration, DatasheetError, escape, fail, grid, includes, literal, merge, read_rows, read_source, read_values,
    section,
)
from lizprim.files import read_toml

OUTPUT = "doc/pvt.rst"
UNITS = {"temp": "C", "vdd": "V"}

DESIGN = (
    "``sicell`` is a clock-feedthrough-compensated switched-current memory cell, and ``sicell_basic`` is its basic "
    "reference, the plain single-memory cell at the same sizes. "
    "Both are drawn for IHP SG13G2 at 1.2 V from the lizprim primitives."
)


@dataclass(frozen=True)
class Point:
    corner: str
    changes: tuple

    @property
    def text(self):
        return " ".join([self.corner, *(f"{name}={value:g}" for name, value in self.changes)])

    @property
    def key(self):
        return self.corner, tuple(sorted(self.changes))

    @property
    def folder(self):
        """The name of signoff's folder of one run at this point."""
        return "_".join([self.corner, *(f"{name}_{value!r}" for name, value in self.changes)])


@dataclass
class Found:
    row: object
    point: Point
    value: float
    text: str
    source: str


def parse_at(texts):
    """[(name, [values])] from --at NAME=V1,V2 arguments, as signoff sim takes them."""
    sweeps = []
    for text in texts:
        name, _, values = text.partition("=")
        words = values.split(",")
        if not name or not all(NUMBER.fullmatch(word) for word in words):
            raise DatasheetError(f"--at {text!r} is not NAME=NUMBER,NUMBER")
        if name in [known for known, _ in sweeps]:
            raise DatasheetError(f"--at names {name} twice")
        sweeps.append((name, [float(word) for word in words]))
    return sweeps


def spoken(values):
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def grid_points(corners, sweeps):
    points = [Point(corner, ()) for corner in corners]
    for name, values in sweeps:
        points = [Point(point.corner, point.changes + ((name, value),)) for point in points for value in values]
    return points


def read_configuration(limits_path, config_path):
    limits, config = read_toml(limits_path, "limits"), read_toml(config_path, "configuration")
    if limits_path.name not in [Path(name).name for name in includes(config)]:
        fail(config_path, f"does not include {limits_path.name}")
    corners = limits.get("corner", [])
    if not corners:
        fail(limits_path, "has no [[corner]]")
    rows = merge(config_path, read_rows(limits_path, limits), read_rows(config_path, config))
    return Configuration(config_path, config.get("name", config_path.stem), rows, corners, config.get("library", {}).get("cells", []))


def in_grid(row):
    return row.binding and not row.is_size and row.statistic == "worst" and (row.min is not None or row.max is not None)


def read_log(path, name):
    """The one figure NAME that a post script printed in PATH."""
    if not path.is_file():
        fail(path, "no such file")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = SUMMARY.fullmatch(line.strip())
        if match and match["name"] == name:
            if not NUMBER.fullmatch(match["value"]) or not math.isfinite(float(match["value"])):
                fail(path, f"the value {match['value']!r} of {name} is not a number", number)
            found.append((match["value"], number))
    if len(found) != 1:
        fail(path, f"prints {name} {len(found)} times, not once")
    return found[0]


def bench_corners(bench, points):
    """The grid's corners that a bench folder holds runs of."""
    names = [entry.name for entry in bench.iterdir() if entry.is_dir()]
    return {point.corner for point in points if any(name.startswith(f"{point.corner}_") for name in names)}


def collect(folders, configuration, points, rows):
    """Every figure of the grid's rows at the grid's points, from values.csv or, for a row with samples, the post log."""
    found, commits, corners = {}, set(), {}

    def add(row, point, value, text, source):
        if (row.name, point) in found:
            fail(source, f"row {row.name} has a second figure at {point.text}, after {found[row.name, point].source}")
        found[row.name, point] = Found(row, point, value, text, source)

    known = {point.key: point for point in points}
    for folder in folders:
        if not folder.is_dir():
            fail(folder, "no such run folder")
        commits.add(read_source(folder))
        values = folder / "spec" / "values.csv"
        corners[folder] = set()
        for figure in read_values(values, configuration):
            corners[folder].add(figure.corner)
            if figure.row.name not in rows:
                continue
            if figure.netlist != "layout":
                fail(values, f"row {figure.row.name} is on the {figure.netlist} netlist, not on our extraction", figure.line)
            key = (figure.corner, tuple(sorted(figure.changes)))
            if figure.seed is not None or key not in known:
                fail(values, f"row {figure.row.name} is at {figure.where!r}, which is no point of the grid", figure.line)
            add(figure.row, known[key], figure.value, figure.text, f"{values}:{figure.line}")

        # Rows with samples, which signoff leaves out of values.csv at --samples 0
        for row in rows.values():
            bench = folder / "spec" / row.bench
            if not row.samples or not bench.is_dir():
                continue
            held = bench_corners(bench, points)
            for point in points:
                if point.corner in held:
                    log = bench / point.folder / "post.log"
                    text, line = read_log(log, row.figure.rpartition(".")[2])
                    add(row, point, float(text), text, f"{log}:{line}")

    if len(commits) != 1:
        named = ", ".join(sorted(f"{commit} {'clean' if clean else 'modified'}" for commit, clean in commits))
        fail(folders[0], f"the run folders name {len(commits)} sources, not one: {named}")
    for row in rows.values():
        if absent := [point.text for point in points if (row.name, point) not in found]:
            fail(row.path, f"row {row.name} has no figure at {', '.join(absent)}", row.line)
    return found, commits.pop(), corners


def worst(figures):
    return min(figures, key=lambda figure: (figure.row.margin(figure.value), figure.point.text))


def dates(folders):
    times = sorted(datetime.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime, timezone.utc) for folder in folders)
    first, last = (time.strftime("%Y-%m-%d %H:%M") for time in (times[0], times[-1]))
    return first, last


def benches_of(folder):
    return sorted(entry.name for entry in (folder / "spec").iterdir() if entry.is_dir())


def document(arguments, argv):
    configuration = read_configuration(Path(arguments.limits), Path(arguments.config))
    names = [corner["name"] for corner in configuration.corners]
    corners = arguments.corner.split(",")
    if unknown := [corner for corner in corners if corner not in names]:
        fail(arguments.limits, f"has no corner {', '.join(unknown)}")
    sweeps = parse_at(arguments.at)
    points = grid_points(corners, sweeps)
    rows = {name: row for name, row in configuration.rows.items() if in_grid(row)}
    left_out = [row for row in configuration.rows.values() if row.binding and not row.is_size and row.statistic != "worst"]
    folders = [Path(folder) for folder in arguments.runs]
    found, (commit, clean), corners_run = collect(folders, configuration, points, rows)
    first, last = dates(folders)

    # How it was run
    calls = [
        shlex.join(["signoff", "sim", "signoff/si_memory.toml", *benches_of(folder), "--samples", "0", "--corner", ",".join(sorted(corners_run[folder])),
                    *[part for text in arguments.at for part in ("--at", text)], "--out", str(folder)])
        for folder in folders
    ]
    sweep_words = " and ".join(f"at {spoken(values)} {UNITS[name]}" if name in UNITS else f"at {name} {spoken(values)}" for name, values in sweeps)
    tree = "" if clean else ", with changes that were not committed"
    how = (
        section("How it was run")
        + f"\n``make pvt`` ran every bench that the rows below need at the corners {', '.join(corners)}, each {sweep_words} "
        + f"({len(points)} points), without mismatch, on the netlists of our own extraction. "
        + f"The runs started from commit {commit[:12]}{tree} and finished between {first} and {last} UTC, with one ``signoff sim`` call for each run folder as below, each with ``-j`` for the cores that ``JOBS`` gives.\n\n"
        + "".join(f"   {call}\n" for call in calls).join(["::\n\n", ""])
    )

    # Worst figures
    body, missed = [], []
    for row in rows.values():
        figures = [found[row.name, point] for point in points]
        chosen = worst(figures)
        body.append([literal(row.name), escape(row.limit), chosen.text, escape(row.unit), chosen.point.text,
                     "met" if row.margin(chosen.value) >= 0 else "missed"])
        missed += [figure for figure in figures if row.margin(figure.value) < 0]
    sampled = [literal(row.name) for row in rows.values() if row.samples]
    notes = []
    if left_out:
        notes.append(f"The row{'s' if len(left_out) > 1 else ''} {', '.join(literal(row.name) for row in left_out)} "
                     f"need{'s' if len(left_out) == 1 else ''} mismatch samples and {'is' if len(left_out) == 1 else 'are'} not part of the grid.")
    if sampled:
        notes.append(f"{', '.join(sampled)} must hold in every mismatch sample at sign-off. Here it is the figure of the run without mismatch, "
                     "read from the post script's log of each run, because signoff leaves a row with samples out of its values at ``--samples 0``.")
    worst_part = (
        section("Worst figures")
        + "\nEach row's worst figure over the points is the greatest for an upper limit and the least for a lower one. "
        + " ".join(notes) + "\n\n"
        + grid(["Row", "Limit", "Worst", "Unit", "Point", "Status"], body, [24, 14, 10, 5, 24, 6]) + "\n"
    )

    # Missed points
    if missed:
        listed = [[literal(figure.row.name), escape(figure.row.limit), figure.text, escape(figure.row.unit), figure.point.text] for figure in missed]
        missed_part = (section("Missed points") + ("\nThis figure misses its row's limit.\n\n" if len(missed) == 1 else f"\nThese {len(missed)} figures miss their row's limit.\n\n")
                       + grid(["Row", "Limit", "Figure", "Unit", "Point"], listed, [24, 14, 10, 5, 24]) + "\n")
    else:
        missed_part = section("Missed points") + "\nNo row is missed at any point.\n"

    command = shlex.join(["python3", "blocks/sicell/pvt.py", *argv])
    title = "Process, temperature and supply of sicell"
    return "\n".join([
        f".. This file is generated by blocks/sicell/pvt.py from the run folders of make pvt. Do not edit it. Run the command again.\n\n   {command}\n",
        f"{'=' * len(title)}\n{title}\n{'=' * len(title)}\n",
        section("The design") + "\n" + DESIGN + "\n",
        how,
        worst_part,
        missed_part,
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="the run folders of make pvt, such as build/signoff/pvt/short-tt")
    parser.add_argument("--corner", required=True, help="the grid's corners, with commas between them")
    parser.add_argument("--at", action="append", required=True, help="NAME=V1,V2 of the grid, as signoff sim takes it")
    parser.add_argument("--limits", required=True, help="the locked limits, signoff/si_memory.limits.toml")
    parser.add_argument("--config", required=True, help="the project's configuration, signoff/si_memory.toml")
    parser.add_argument("-o", "--output", default=OUTPUT, help="rst file to write")
    arguments = parser.parse_args(argv)
    try:
        text = document(arguments, argv)
    except (DatasheetError, ValueError) as error:
        print(f"pvt: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
