import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lizprim.__main__ import build, main, read_sweep

sys.path.insert(0, str(Path(__file__).parent.parent / "blocks" / "sicell"))

import netlist  # noqa: E402


@pytest.fixture(scope="session")
def cases():
    return Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sweep_file(cases):
    return cases / "sweep.toml"


@pytest.fixture(scope="session")
def sweep_primitives(sweep_file):
    return [build(kind, params) for kind, params in read_sweep(sweep_file)]


@pytest.fixture(scope="session")
def sweep_build(tmp_path_factory, sweep_file):
    output = tmp_path_factory.mktemp("sweep")
    assert main(["sweep", str(sweep_file), "-o", str(output)]) == 0
    return output


@pytest.fixture(scope="session")
def run_bench(cases):
    """Run one of benches/*.sp, or its text as given, on both cells written from sicell_sizes.toml,
    with one text replacement in both netlists where asked, and give ngspice's output."""
    def run(folder, name, text=None, change=None):
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        root = os.environ.get("PDK_ROOT")
        assert root, "PDK_ROOT is not set"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
        sizes = netlist.read_sizes(cases / "sicell_sizes.toml")
        cells = {"sicell": netlist.sicell(sizes), "sicell_basic": netlist.sicell_basic(sizes)}
        for cell, netlist_text in cells.items():
            if change:
                assert change[0] in netlist_text, f"{change[0]!r} is not in {cell}"
                netlist_text = netlist_text.replace(*change)
            (folder / f"{cell}.spice").write_text(netlist_text)
        deck = Path(__file__).parent.parent / "benches" / name
        (folder / name).write_text(deck.read_text() if text is None else text)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        return result.stdout

    return run
