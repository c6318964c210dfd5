"""Reading a drawn GDS back for the checks."""

import re
from pathlib import Path

import klayout.db as kdb

from .files import read_toml

CELL_NAME = re.compile(r"[A-Za-z0-9_$]+")


def read(path):
    """The layout of a one-cell GDS file and its top cell; a missing or unreadable file is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def read_cells(path):
    """The cell names of a cell list. A missing, garbled or empty list is an error."""
    path = Path(path)
    data = read_toml(path, "cell list")
    library = data.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells:
        raise ValueError(f"cell list {path} holds no cells under [library] cells")
    for name in cells:
        if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
            raise ValueError(f"cell list {path}: {name!r} is not a cell name")
    doubles = sorted({name for name in cells if cells.count(name) > 1})
    if doubles:
        raise ValueError(f"cell list {path}: {', '.join(doubles)} listed twice")
    return cells
