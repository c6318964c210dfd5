import argparse
import sys
from dataclasses import fields
from pathlib import Path

from .files import read_toml
from .primitives import GROUPS, KINDS

TRUE_WORDS = {"1", "true", "on", "yes"}
FALSE_WORDS = {"0", "false", "off", "no"}
MAKERS = {**KINDS, **GROUPS}


def convert(kind, name, text):
    """Turn a command-line word into the type of a primitive's field."""
    types = {f.name: f.type for f in fields(MAKERS[kind])}
    if name not in types:
        raise ValueError(f"{kind}: there is no parameter {name} (parameters: {', '.join(types)})")
    wanted = types[name]
    if wanted in (bool, "bool"):
        word = str(text).lower()
        if word in TRUE_WORDS:
            return True
        if word in FALSE_WORDS:
            return False
        raise ValueError(f"{kind}: {name}={text} is not on or off")
    if wanted in (int, "int"):
        if isinstance(text, bool) or isinstance(text, float):
            raise ValueError(f"{kind}: {name}={text} is not a whole number")
        try:
            return int(text)
        except ValueError:
            raise ValueError(f"{kind}: {name}={text} is not a whole number") from None
    if wanted in (float, "float"):
        try:
            return float(text)
        except ValueError:
            raise ValueError(f"{kind}: {name}={text} is not a number") from None
    if wanted in (tuple, "tuple"):
        return members(kind, name, text)
    return str(text)


def members(kind, name, entries):
    """The primitives of a group, given in a sweep file as a list of tables with a kind each."""
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ValueError(f"{kind}: {name} is not a list of tables with a kind each")
    built = []
    for number, entry in enumerate(entries):
        if "kind" not in entry:
            raise ValueError(f"{kind}: {name} entry {number} has no kind")
        built.append(build(entry["kind"], {k: v for k, v in entry.items() if k != "kind"}))
    return tuple(built)


def build(kind, params):
    if kind not in MAKERS:
        raise ValueError(f"unknown primitive {kind} (kinds: {', '.join(MAKERS)})")
    values = {name: convert(kind, name, value) for name, value in params.items()}
    return MAKERS[kind](**values)


def read_sweep(path):
    """The points of a sweep file, as (kind, parameters) pairs."""
    path = Path(path)
    data = read_toml(path, "sweep file")
    points = data.get("point")
    if not isinstance(points, list) or not points:
        raise ValueError(f"sweep file {path} has no [[point]] entries")
    result = []
    for number, point in enumerate(points, 1):
        if not isinstance(point, dict) or "kind" not in point:
            raise ValueError(f"sweep file {path}: point {number} has no kind")
        params = {k: v for k, v in point.items() if k != "kind"}
        result.append((point["kind"], params))
    return result


def write_cell_list(names, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    quoted = ",\n  ".join(f'"{n}"' for n in names)
    path.write_text(f"# Written by python -m lizprim sweep\n[library]\ncells = [\n  {quoted},\n]\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizprim")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("draw", help="draw one primitive")
    draw.add_argument("kind")
    draw.add_argument("-o", "--output", default="build")
    sweep = commands.add_parser("sweep", help="draw every point of a sweep file")
    sweep.add_argument("file")
    sweep.add_argument("-o", "--output", default="build")
    sweep.add_argument("--list", default=None, help="cell list to write (default OUTPUT/sweep/cells.toml)")
    args, rest = parser.parse_known_args(argv)

    try:
        if args.command == "draw":
            if len(rest) % 2:
                raise ValueError(f"parameters come in pairs: --name value (got {' '.join(rest)})")
            params = {}
            for flag, value in zip(rest[::2], rest[1::2]):
                if not flag.startswith("--"):
                    raise ValueError(f"expected --name before {flag}")
                params[flag[2:].replace("-", "_")] = value
            cell = build(args.kind, params).draw()
            cell.write(args.output)
            print(cell.name)
        else:
            if rest:
                raise ValueError(f"unexpected arguments: {' '.join(rest)}")
            points = read_sweep(args.file)
            primitives = [build(kind, params) for kind, params in points]
            names = []
            for primitive in primitives:
                if primitive.name in names:
                    raise ValueError(f"sweep file {args.file}: {primitive.name} is listed twice")
                primitive.draw().write(args.output)
                names.append(primitive.name)
            write_cell_list(names, args.list or Path(args.output) / "sweep" / "cells.toml")
            print(f"{len(names)} cells drawn")
    except (ValueError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
