"""Reading a drawn GDS back for the checks."""

from pathlib import Path

import klayout.db as kdb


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
