"""Reading the project's TOML inputs."""

import tomllib
from pathlib import Path


def read_toml(path, what):
    """The tables of a TOML file; a missing or garbled file is an error that names it as `what`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{what} {path} is not TOML: {error}") from None
