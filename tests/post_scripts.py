import math
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


class PostScript:
    """A bench's post script run on a record: its figures in print order, or its refusal."""

    def __init__(self, name, figures):
        self.script = BENCHES / name
        self.names = list(figures)

    def run(self, path, *options):
        return subprocess.run([sys.executable, str(self.script), str(path), *options], capture_output=True, text=True, timeout=60)

    def figures(self, path, *options):
        result = self.run(path, *options)
        assert result.returncode == 0, result.stderr
        found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
        assert list(found) == self.names
        return {name: float(value) for name, value in found.items()}

    def refused(self, path, *options, says):
        result = self.run(path, *options)
        assert result.returncode != 0, result.stdout
        assert result.stdout == ""
        assert says in result.stderr, result.stderr


def thd(harmonics):
    """THD in dB of harmonics given as {order: (dBc, phase)}."""
    return 10 * math.log10(sum(10 ** (dbc / 10) for dbc, _ in harmonics.values()))
