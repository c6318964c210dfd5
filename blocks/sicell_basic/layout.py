"""Layout of the basic memory cell, drawn by the compensated cell's generator at the same sizes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sicell"))

import layout  # noqa: E402

if __name__ == "__main__":
    sys.exit(layout.main(["sicell_basic"] + sys.argv[1:]))
