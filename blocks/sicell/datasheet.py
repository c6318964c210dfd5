"""The datasheet of sicell and sicell_basic, written as rst from signoff's run files."""

import argparse
import csv
import io
import json
import math
import re
import shlex
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic", "configured")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SOURCE = re.compile(r"commit ([0-9a-f]{40}) (clean|modified)\n?")
SIZES = ("area_um2", "width_um", "height_um")
WHERE = re.compile(
    r"(?P<corner>\w[\w.+-]*)(?P<changes>(?: \w+=\S+)*)(?: sample (?P<seed>\d+))?"
    r"(?:, (?P<statistic>mean|sigma|sigma/mean|3sigma) of (?P<count>\d+) samples)?"
)
BOUNDING_BOX = re.compile(r"the bounding box of (?P<cell>\w+)")
CORNER_KEYS = {"name", "process", "vdd", "temp"}
SUMMARY = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
SUMMARY_KEYS = ("samples", "mean", "sigma", "worst", "worst_sample", "worst_seed")

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
MEANINGS = {
    "iin": "signal current input, held near 0.6 V by the common-gate input device",
    "iout": "held output current, read at the end of phi2 into a load near 0.6 V",
    "ibias": "20 uA bias, drawn out of the pin by an external sink",
    "phi1": (
        "sampling phase, high while the memories track the input. The cell is sized for edges of about 100 ps "
        "at its pin, and with 1 ns edges the offset at tt is outside the specification's 0.4 uA"
    ),
    "vdd": "1.2 V supply",
    "vss": "ground",
}

# These follow the Makefile's targets crossings, fft-mc and mc500
CROSSINGS = {"crossing-ss-cold": ("ss", {"temp": -40.0, "vdd": 1.08}), "crossing-ff-hot": ("ff", {"temp": 125.0, "vdd": 1.08})}
MISMATCH_RUNS = {"fft-mc": ("fft", 40), "mc500": ("offset", 500)}
LONG_FFT = "fft512"

DESIGN = (
    "``sicell`` is a clock-feedthrough-compensated switched-current memory cell, and ``sicell_basic`` is its basic "
    "reference, the plain single-memory cell at the same sizes. "
    "Both are drawn for IHP SG13G2 at 1.2 V from the lizprim primitives. "
    "Every figure below is copied from the values that signoff wrote in the runs listed at the end, "
    "on the netlists extracted from the layouts unless it is marked otherwise."
)


# Bench conditions of the supply and settling rows
CONDITIONS = (
    "The supply current is measured at zero input. It rises with a positive held input, because the PMOS inverter's "
    "diode MPI and its copy MPIO each draw Mn1's current from vdd, and with +10 uA held for a whole period it is above "
    "the specification's 200 uA. The settling figure is that of the input step from -10 to +10 uA. The opposite step, "
    "from +10 to -10 uA, settles more slowly, with a small overshoot and a slow tail."
)


class DatasheetError(Exception):
    pass


def fail(path, message, line=None):
    raise DatasheetError(f"{path}:{line}: {message}" if line else f"{path}: {message}")


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    path: Path = None
    line: int = None

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def is_size(self):
        return self.figure.rpartition(".")[2] in SIZES

    @property
    def binding(self):
        return not self.stretch

    @property
    def limit(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "none"

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)


@dataclass
class Figure:
    row: Row
    where: str
    text: str
    value: float
    netlist: str
    line: int
    corner: str = None
    detail: str = ""
    changes: tuple = ()
    seed: int = None
    statistic: str = ""
    count: int = 0


@dataclass
class Run:
    label: str
    folder: str
    commit: str
    clean: bool
    values: Path
    figures: list

    def of(self, name):
        return [figure for figure in self.figures if figure.row.name == name]


@dataclass
class Configuration:
    path: Path
    name: str
    rows: dict
    corners: list
    cells: list


def read_text(path):
    if not path.is_file():
        fail(path, "no such file")
    return path.read_text(errors="replace")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        fail(path, f"is not TOML ({error})")


def spec_lines(text):
    """The line of each [[spec]] row's name, for messages."""
    lines, inside = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*\[", line):
            inside = line.strip() == "[[spec]]"
        elif inside and (match := re.match(r'\s*name\s*=\s*"([^"]*)"', line)):
            lines.setdefault(match[1], number)
    return lines


def read_rows(path, table):
    lines = spec_lines(read_text(path))
    rows = {}
    for entry in table.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        line = lines.get(name)
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            fail(path, f"a [[spec]] row needs a name and a figure BENCH.NAME, and {name!r} has {figure!r}", line)
        bounds = {key: entry[key] for key in ("min", "max") if key in entry}
        if not all(isinstance(bar, (int, float)) and not isinstance(bar, bool) for bar in bounds.values()):
            fail(path, f"row {name} has a limit that is not a number", line)
        rows[name] = Row(
            name=name, figure=figure, unit=entry.get("unit", ""), about=entry.get("about", ""), stretch=entry.get("stretch", False),
            corners=tuple(entry.get("corners", ())), samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
            path=path, line=line, **bounds,
        )
    return rows


def includes(table):
    named = table.get("include", [])
    return [named] if isinstance(named, str) else named


def merge(path, *groups):
    rows = {}
    for group in groups:
        for name, row in group.items():
            if name in rows:
                fail(path, f"row {name} is named twice, in {rows[name].path} and {row.path}", row.line)
            rows[name] = row
    return rows


def read_configurations(limits_path, config_path, outside_path):
    """The locked limits, the project's configuration that includes them, and the outside runs' one."""
    limits, config, outside = (read_toml(path) for path in (limits_path, config_path, outside_path))
    for path, table, included in ((config_path, config, limits_path), (outside_path, outside, config_path)):
        if included.name not in [Path(name).name for name in includes(table)]:
            fail(path, f"includes {includes(table) or 'nothing'}, and not {included.name}")

    # Corners
    corners = limits.get("corner", [])
    if not corners:
        fail(limits_path, "has no [[corner]]")
    for corner in corners:
        if not CORNER_KEYS <= set(corner):
            fail(limits_path, f"corner {corner.get('name')!r} needs name, process, vdd and temp")
        if other := sorted(set(corner) - CORNER_KEYS):
            fail(limits_path, f"corner {corner['name']} sets {', '.join(other)}, which the datasheet does not print")

    cells = config.get("library", {}).get("cells", [])
    if not cells:
        fail(config_path, "names no cells in [library]")
    project = merge(config_path, read_rows(limits_path, limits), read_rows(config_path, config))
    names = {"project": config.get("name", config_path.stem), "outside": outside.get("name", outside_path.stem)}
    return (
        Configuration(config_path, names["project"], project, corners, cells),
        Configuration(outside_path, names["outside"], merge(outside_path, project, read_rows(outside_path, outside)), corners, cells),
    )


def read_source(folder):
    path = folder / "source.txt"
    text = read_text(path)
    match = SOURCE.fullmatch(text)
    if not match:
        fail(path, f"is not one line 'commit <40 hex> clean' or 'commit <40 hex> modified': {text[:80]!r}", 1)
    return match[1], match[2] == "clean"


def place(figure, configuration, path):
    """Fill in where a figure was taken from its where text, or fail on a where that fits none of signoff's forms."""
    row, names = figure.row, [corner["name"] for corner in configuration.corners]
    if row.is_size:
        match = BOUNDING_BOX.fullmatch(figure.where)
        if not match:
            fail(path, f"row {row.name} is a size, and its where {figure.where!r} is not 'the bounding box of CELL'", figure.line)
        figure.detail = figure.where
        return
    match = WHERE.fullmatch(figure.where)
    if not match or match["corner"] not in names:
        fail(path, f"where {figure.where!r} of row {row.name} names no corner of {', '.join(names)}", figure.line)
    figure.corner = match["corner"]
    changes = []
    for change in match["changes"].split():
        name, _, value = change.partition("=")
        changes.append((name, float(value) if NUMBER.fullmatch(value) else value))
    figure.changes = tuple(changes)
    figure.seed = int(match["seed"]) if match["seed"] else None
    figure.statistic = match["statistic"] or ""
    figure.count = int(match["count"] or 0)
    if figure.statistic and figure.statistic != row.statistic or row.statistic != "worst" and not figure.statistic:
        fail(path, f"row {row.name} takes the statistic {row.statistic}, and its where reads {figure.where!r}", figure.line)
    if figure.seed is not None and not row.samples or figure.seed is None and row.samples and not figure.statistic:
        fail(path, f"row {row.name} has {row.samples or 'no'} samples, and its where reads {figure.where!r}", figure.line)
    words = match["changes"].split()
    if figure.seed is not None:
        words.append(f"seed {figure.seed}")
    if figure.statistic:
        words.append(f"{figure.statistic} of {figure.count} samples")
    figure.detail = ", ".join(words)


def read_values(path, configuration):
    text = read_text(path)
    if not text.strip():
        fail(path, "is empty", 1)
    reader = csv.reader(io.StringIO(text), strict=True)
    lines = iter(reader)
    figures = []
    while True:
        try:
            fields = next(lines)
        except StopIteration:
            break
        except csv.Error as error:
            fail(path, f"is not CSV ({error})", reader.line_num)
        line = reader.line_num
        if line == 1:
            if fields != HEADER:
                fail(path, f"has the header {','.join(fields)!r}, not {','.join(HEADER)!r}", 1)
            continue
        if len(fields) != len(HEADER):
            fail(path, f"has {len(fields)} fields, not {len(HEADER)}", line)
        name, where, value, unit, netlist = fields
        row = configuration.rows.get(name)
        if row is None:
            fail(path, f"row {name!r} is named by no row of {configuration.path}", line)
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            fail(path, f"the value {value!r} of row {name} is not a number", line)
        if netlist not in NETLISTS:
            fail(path, f"row {name} gives the netlist {netlist!r}, not one of {', '.join(NETLISTS)}", line)
        if unit != row.unit:
            fail(path, f"row {name} is in {unit!r}, and {row.path} gives it in {row.unit!r}", line)
        figure = Figure(row, where, value, float(value), netlist, line)
        place(figure, configuration, path)
        figures.append(figure)
    if not figures:
        fail(path, "holds a header and no figures", 1)
    return figures


def read_run(label, folder, configuration):
    folder_path = Path(folder)
    if not folder_path.is_dir():
        fail(folder_path, "no such run folder")
    commit, clean = read_source(folder_path)
    values = folder_path / "spec" / "values.csv"
    return Run(label, folder, commit, clean, values, read_values(values, configuration))


def read_report(folder, configuration):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(path, f"is not JSON ({error.msg})", error.lineno)
    if not isinstance(report, dict):
        fail(path, "is not a JSON object", 1)
    for key in ("verdict", "version", "checks"):
        if key not in report:
            fail(path, f"has no {key}")
    if not isinstance(report["verdict"], str) or not isinstance(report["version"], str):
        fail(path, "gives its verdict or version as something other than a string")
    checks = report["checks"]
    if not isinstance(checks, dict) or not all(isinstance(check, dict) and "status" in check for check in checks.values()):
        fail(path, "holds checks that are not a table of checks with a status each")
    if report.get("name") != configuration.name:
        fail(path, f"is the report of {report.get('name')!r}, and {configuration.path} is {configuration.name!r}")
    return report


def read_ports(path):
    """(cell, [(port, direction)]) from a netlist's .subckt and *.PININFO lines."""
    lines = read_text(path).splitlines()
    start = next((number for number, line in enumerate(lines) if re.match(r"\.subckt\s", line, re.I)), None)
    if start is None:
        fail(path, "has no .subckt line")
    words = lines[start].split()[1:]
    following = start + 1
    while following < len(lines) and lines[following].startswith("+"):
        words += lines[following][1:].split()
        following += 1
    if not words:
        fail(path, "names no subcircuit on its .subckt line", start + 1)
    cell, ports = words[0], [word for word in words[1:] if "=" not in word]

    # Directions
    directions, pininfo = {}, None
    for number, line in enumerate(lines, 1):
        if line.upper().startswith("*.PININFO"):
            pininfo = pininfo or number
            for entry in line.split()[1:]:
                port, _, letter = entry.partition(":")
                if letter not in DIRECTIONS:
                    fail(path, f"port {port} has the direction {letter!r}, not one of {', '.join(DIRECTIONS)}", number)
                directions[port] = DIRECTIONS[letter]
    if pininfo is None:
        fail(path, "has no *.PININFO line", start + 1)
    if set(directions) != set(ports):
        fail(path, f"the .subckt ports {' '.join(ports)} and the *.PININFO ports {' '.join(directions)} differ", pininfo)
    for port in ports:
        if port not in MEANINGS:
            fail(path, f"port {port} is not one that the datasheet knows", start + 1)
    return cell, [(port, directions[port]) for port in ports]


def typical(configuration):
    found = [corner["name"] for corner in configuration.corners if corner["process"] == "tt"]
    if not found:
        fail(configuration.path, "has no corner of process tt, where the mismatch samples are run")
    return found[0]


def require(run, row, corners, samples=None):
    """Fail unless a binding row has its figures: one a corner, or its samples at the typical corner."""
    figures = run.of(row.name)
    missing = ""
    if row.is_size:
        missing = "" if figures else "has no figure"
    elif row.samples:
        count = samples or row.samples
        at = [figure for figure in figures if figure.corner == corners[0]]
        statistics_found = {figure.count for figure in at if figure.statistic}
        seeds = {figure.seed for figure in at if figure.seed is not None}
        if row.statistic != "worst" and count not in statistics_found:
            missing = f"has no {row.statistic} of {count} samples at {corners[0]}"
        elif row.statistic == "worst" and len(seeds) != count:
            missing = f"has {len(seeds)} samples at {corners[0]}, not {count}"
    else:
        if absent := [corner for corner in corners if not any(figure.corner == corner for figure in figures)]:
            missing = f"has no figure at {', '.join(absent)}"
    if missing:
        fail(row.path, f"binding row {row.name} {missing} in {run.values}", row.line)


def corners_of(row, configuration):
    if row.samples:
        return [typical(configuration)]
    return list(row.corners) or [corner["name"] for corner in configuration.corners]


def worst(figures):
    return min(figures, key=lambda figure: figure.row.margin(figure.value))


def status(row, figures):
    if not figures:
        return "not measured"
    if row.limit == "none":
        return "printed"
    return "met" if row.margin(worst(figures).value) >= 0 else "missed"


def shown(figure, detail=True):
    marks = [figure.detail] if detail and figure.detail else []
    if figure.netlist != "layout":
        marks.append(f"on the {figure.netlist} netlist")
    return figure.text + (f" ({'; '.join(marks)})" if marks else "")


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(name):
    return f"``{name}``"


@dataclass
class Span:
    text: str
    columns: int


def grid(header, body, wraps):
    """An rst grid table. A Span cell covers that many columns."""
    cells = [[cell if isinstance(cell, Span) else Span(cell, 1) for cell in row] for row in [header, *body]]
    for row in cells:
        if sum(cell.columns for cell in row) != len(header):
            raise ValueError(f"a table row covers {sum(cell.columns for cell in row)} of {len(header)} columns")

    # Wrap each cell
    laid = []
    for row in cells:
        column, placed = 0, []
        for cell in row:
            wrap = sum(wraps[column:column + cell.columns])
            lines = textwrap.wrap(cell.text, wrap, break_long_words=False, break_on_hyphens=False) or [""]
            placed.append((column, cell.columns, lines))
            column += cell.columns
        laid.append(placed)

    # Column widths, widened for spans
    widths = [1] * len(header)
    for placed in laid:
        for column, span, lines in placed:
            if span == 1:
                widths[column] = max(widths[column], *map(len, lines))
    for placed in laid:
        for column, span, lines in placed:
            room = sum(widths[column:column + span]) + 3 * (span - 1)
            widths[column + span - 1] += max(0, max(map(len, lines)) - room)

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    out = [rule("-")]
    for index, placed in enumerate(laid):
        for line in range(max(len(lines) for _, _, lines in placed)):
            parts = []
            for column, span, lines in placed:
                room = sum(widths[column:column + span]) + 3 * (span - 1)
                parts.append(" " + (lines[line] if line < len(lines) else "").ljust(room) + " ")
            out.append("|" + "|".join(parts) + "|")
        out.append(rule("=" if index == 0 else "-"))
    return "\n".join(out)


def section(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n"


def ports_section(netlists, configuration):
    ports = {}
    for path in netlists:
        cell, found = read_ports(Path(path))
        if cell in ports:
            fail(path, f"holds {cell} again")
        ports[cell] = (path, found)
    if sorted(ports) != sorted(configuration.cells):
        fail(configuration.path, f"lists the cells {', '.join(configuration.cells)}, and the netlists hold {', '.join(ports)}")
    first, *others = configuration.cells
    for cell in others:
        if ports[cell][1] != ports[first][1]:
            fail(ports[cell][0], f"the ports of {cell} differ from those of {first} in {ports[first][0]}")
    body = [[literal(port), direction, MEANINGS[port]] for port, direction in ports[first][1]]
    return (
        section("Ports")
        + f"\nBoth cells have these ports, in this order, with the directions of the schematic netlists.\n\n"
        + grid(["Port", "Direction", "Meaning"], body, [10, 10, 60]) + "\n"
    )


def corners_section(configuration):
    body = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"] for corner in configuration.corners]
    return (
        section("Corners")
        + "\nEvery binding row holds at each of these corners, unless it names its own. "
        + "A row with mismatch samples is run at the typical corner only.\n\n"
        + grid(["Corner", "Process", "Supply (V)", "Temperature (C)"], body, [10, 10, 10, 15]) + "\n"
    )


def corner_table(rows, run, configuration):
    names = [corner["name"] for corner in configuration.corners]
    header = ["Row", "Limit", "Unit", *names, "Status", "About"]
    body = []
    for row in rows:
        figures = run.of(row.name)
        cells = [literal(row.name), row.limit, escape(row.unit)]
        if row.is_size:
            cells.append(Span(" and ".join(escape(shown(figure)) for figure in figures), len(names)))
        else:
            for name in names:
                here = [figure for figure in figures if figure.corner == name]
                if not here:
                    cells.append("")
                    continue
                chosen = worst(here)
                text = shown(chosen)
                if row.samples and row.statistic == "worst":
                    text = shown(chosen, detail=False) + f" (seed {chosen.seed}, worst of {len(here)})"
                cells.append(escape(text))
        cells += [status(row, figures), escape(row.about)]
        body.append(cells)
    return grid(header, body, [22, 12, 5, *[20] * len(names), 12, 40])


def rows_section(run, configuration):
    rows = list(configuration.rows.values())
    binding = [row for row in rows if row.binding]
    stretch = [row for row in rows if not row.binding]
    return (
        section("Specification")
        + "\nEach row is judged on the sign-off run. A corner's column gives the worst figure at that corner, "
        + "and a row is met when every figure is within its limit. A row without a limit is printed only.\n\n"
        + section("Binding rows", "~") + "\n" + corner_table(binding, run, configuration) + "\n\n"
        + CONDITIONS + "\n\n"
        + section("Stretch rows", "~")
        + "\nA stretch row gates nothing. One with no figure in the sign-off run is marked as not measured.\n\n"
        + corner_table(stretch, run, configuration) + "\n"
    )


def read_summary(run, row, count):
    """benches/samples.py's summary of a statistic row's samples, which the Makefile writes into the run folder."""
    path = Path(run.folder) / "samples" / f"{row.figure}.txt"
    lines = read_text(path).splitlines()
    heading = f"{row.figure} over {count} samples"
    if not lines or lines[0] != heading:
        fail(path, f"does not begin with the line {heading!r}", 1)
    found, lines_of = {}, {}
    for number, line in enumerate(lines[1:], 2):
        match = SUMMARY.fullmatch(line)
        if not match or match["name"] not in SUMMARY_KEYS or match["name"] in found or not NUMBER.fullmatch(match["value"]):
            fail(path, f"is not a line 'NAME = NUMBER' of benches/samples.py: {line[:80]!r}", number)
        found[match["name"]] = match["value"]
        lines_of[match["name"]] = number
    if missing := [key for key in SUMMARY_KEYS if key not in found]:
        fail(path, f"has no {', '.join(missing)}")
    if int(found["samples"]) != count:
        fail(path, f"summarises {found['samples']} samples, and the run holds {count}", lines_of["samples"])
    return path, found, lines_of


def spread(run, row, figures):
    """Mean, sigma, worst figure with its seed, and status of a row's samples."""
    if row.statistic in ("mean", "sigma"):
        if len(figures) != 1:
            fail(run.values, f"gives row {row.name} {len(figures)} times at the typical corner, not once")
        statistic = figures[0]
        path, summary, lines_of = read_summary(run, row, statistic.count)

        # samples.py prints six significant digits, so its figure must agree with signoff's to 1e-5
        if abs(float(summary[row.statistic]) - statistic.value) > 1e-5 * abs(statistic.value):
            fail(path, f"gives the {row.statistic} {summary[row.statistic]}, and signoff's is {statistic.text} in {run.values}", lines_of[row.statistic])
        return statistic.count, summary["mean"], summary["sigma"], summary["worst"], summary["worst_seed"], status(row, figures)
    if row.statistic != "worst":
        fail(row.path, f"row {row.name} takes the statistic {row.statistic}, and the datasheet prints only a mean or a sigma", row.line)
    values = [figure.value for figure in figures]
    chosen = worst(figures)
    return len(values), f"{statistics.fmean(values):.5g}", f"{statistics.stdev(values):.5g}", chosen.text, str(chosen.seed), status(row, figures)


def mismatch_section(entries):
    body = []
    for run, row, figures in entries:
        count, mean, sigma, worst_text, seed, verdict = spread(run, row, figures)
        body.append([literal(row.name), run.label, str(count), mean, sigma, worst_text, seed, row.limit, escape(row.unit), verdict])
    header = ["Row", "Run", "Samples", "Mean", "Sigma", "Worst", "Worst seed", "Limit", "Unit", "Status"]
    return (
        section("Mismatch")
        + "\nA row with a statistic is held to its limit by that statistic, which is all that signoff writes. "
        + "Its mean and worst sample come from benches/samples.py's summary of the run's sample logs, "
        + "which the Makefile writes into the run folder, and whose sigma must agree with signoff's. "
        + "Any other row is held to its limit in every sample, and its mean and sigma are computed here from the samples, "
        + "with n - 1 in the sigma. A sample's seed is the number that signoff names it by, so that tt sample 34 is seed 34.\n\n"
        + grid(header, body, [22, 12, 7, 8, 8, 8, 10, 12, 4, 8]) + "\n"
    )


def crossings_section(cold, hot, configuration):
    rows = [row for row in configuration.rows.values() if cold.of(row.name) or hot.of(row.name)]
    for run, other in ((cold, hot), (hot, cold)):
        for row in rows:
            if not run.of(row.name):
                fail(run.values, f"has no figure of row {row.name}, which {other.values} gives")
    rows = [row for row in rows if row.binding] + [row for row in rows if not row.binding]
    headings = []
    for run in (cold, hot):
        corner, changes = CROSSINGS[run.label]
        headings.append(f"{corner} at {changes['temp']:g} C, {changes['vdd']:g} V")
    body = []
    for row in rows:
        cells = [literal(row.name), row.limit, escape(row.unit)]
        for run in (cold, hot):
            figures = run.of(row.name)
            text = shown(worst(figures), detail=False)
            cells.append(escape(text if row.limit == "none" else f"{text}, {status(row, figures)}"))
        body.append(cells)
    return (
        section("Crossings")
        + "\nThe benches of these rows are run again at two crossings of process, temperature and a low supply. "
        + "The crossings lie outside the specification's corners and are not part of the sign-off run.\n\n"
        + grid(["Row", "Limit", "Unit", *headings], body, [22, 12, 5, 20, 20]) + "\n"
    )


def long_fft_section(run, configuration):
    rows = [row for row in configuration.rows.values() if row.bench == LONG_FFT]
    return (
        section("Long FFT")
        + "\nThe THD and the HD2 improvement are measured again from the 512-sample form of the fft, at every corner.\n\n"
        + corner_table(rows, run, configuration) + "\n"
    )


def runs_section(runs, report):
    body = [[run.label, escape(run.folder), run.commit[:12], "clean" if run.clean else "modified"] for run in runs]
    others = []
    for name, check in report["checks"].items():
        if check["status"] not in ("pass", "n/a"):
            failed = [item.get("name", "") for item in check.get("items", []) if isinstance(item, dict) and item.get("status") == "fail"]
            others.append(f"{name} ({check['status']}" + (f", failing {', '.join(failed)}" if failed else "") + ")")
    checks = f" The checks that did not pass are {', '.join(others)}." if others else " Every check passed or had nothing to judge."
    return (
        section("Runs")
        + f"\nsignoff {escape(report['version'])} gave the sign-off run the verdict SIGNOFF {escape(report['verdict'])}.{escape(checks)} "
        + "A tree marked modified had changes that were not committed when the run was made.\n\n"
        + grid(["Run", "Folder", "Commit", "Tree"], body, [16, 30, 12, 8]) + "\n"
    )


def datasheet(arguments, argv):
    project, outside = read_configurations(Path(arguments.limits), Path(arguments.config), Path(arguments.outside))
    report = read_report(arguments.signoff, project)

    # Runs
    signoff = read_run("sign-off", arguments.signoff, project)
    cold = read_run("crossing-ss-cold", arguments.crossing_cold, project)
    hot = read_run("crossing-ff-hot", arguments.crossing_hot, project)
    long_fft = read_run(LONG_FFT, arguments.fft512, outside)
    fft_mc = read_run("fft-mc", arguments.fft_mc, outside)
    mc500 = read_run("mc500", arguments.mc500, project)

    # Binding rows of the sign-off run
    for row in project.rows.values():
        if row.binding:
            require(signoff, row, corners_of(row, project))

    # Crossings at their conditions
    for run in (cold, hot):
        corner, changes = CROSSINGS[run.label]
        for figure in run.figures:
            if figure.corner != corner or dict(figure.changes) != changes or figure.seed is not None or figure.statistic:
                fail(run.values, f"row {figure.row.name} is at {figure.where!r}, and this crossing is {corner} at {changes}", figure.line)
        ran = {figure.row.bench for figure in run.figures}
        for row in project.rows.values():
            if row.binding and row.bench in ran and not row.samples:
                require(run, row, [corner])

    # Long fft and mismatch runs
    for row in outside.rows.values():
        if row.binding and row.bench == LONG_FFT:
            require(long_fft, row, corners_of(row, outside))
    entries = [(signoff, row, signoff.of(row.name)) for row in project.rows.values() if row.samples and signoff.of(row.name)]
    for run, configuration in ((fft_mc, outside), (mc500, project)):
        bench, count = MISMATCH_RUNS[run.label]
        chosen = [row for row in configuration.rows.values() if row.samples and row.bench == bench and row.binding]
        if not chosen:
            fail(configuration.path, f"has no binding row with samples of bench {bench}")
        for row in chosen:
            corner = typical(configuration)
            require(run, row, [corner], samples=count)
            figures = [figure for figure in run.of(row.name) if figure.corner == corner and (figure.seed or figure.count == count)]
            entries.append((run, row, figures))

    command = shlex.join(["python3", "blocks/sicell/datasheet.py", *argv])
    title = "Datasheet of sicell and sicell_basic"
    parts = [
        f".. This file is generated by the command below from signoff's run files. Do not edit it. Run the command again.\n\n   {command}\n",
        f"{'=' * len(title)}\n{title}\n{'=' * len(title)}\n",
        section("The design") + "\n" + DESIGN + "\n",
        ports_section(arguments.netlist, project),
        corners_section(project),
        rows_section(signoff, project),
        mismatch_section(entries),
        crossings_section(cold, hot, project),
        long_fft_section(long_fft, outside),
        runs_section([signoff, cold, hot, long_fft, fft_mc, mc500], report),
    ]
    return "\n".join(parts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="sign-off run folder, such as build/signoff/si_memory")
    parser.add_argument("--crossing-cold", required=True, help="run folder of make crossings at ss, -40 C, 1.08 V")
    parser.add_argument("--crossing-hot", required=True, help="run folder of make crossings at ff, 125 C, 1.08 V")
    parser.add_argument("--fft512", required=True, help="run folder of make fft512")
    parser.add_argument("--fft-mc", required=True, help="run folder of make fft-mc")
    parser.add_argument("--mc500", required=True, help="run folder of make mc500")
    parser.add_argument("--limits", required=True, help="the locked limits, signoff/si_memory.limits.toml")
    parser.add_argument("--config", required=True, help="the project's configuration, signoff/si_memory.toml")
    parser.add_argument("--outside", required=True, help="the outside runs' configuration, signoff/si_memory_outside.toml")
    parser.add_argument("--netlist", action="append", required=True, help="a schematic netlist of one cell, given once for each cell")
    parser.add_argument("-o", "--output", required=True, help="rst file to write")
    arguments = parser.parse_args(argv)
    try:
        text = datasheet(arguments, argv)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
