import os
import re
import sys
from pathlib import Path

import pytest

from lizprim import spice
from lizprim.__main__ import build, main, read_sweep

sys.path.insert(0, str(Path(__file__).parent.parent / "blocks" / "sicell"))

import layout  # noqa: E402
import netlist  # noqa: E402

# A bench deck includes the schematics' netlists, as signoff requires of a deck
LOCAL_INCLUDE = re.compile(r"^\.include \.\./build/xschem/(sicell(?:_basic)?\.spice)$", re.M)


@pytest.fixture(scope="session")
def memory_layouts(tmp_path_factory):
    """Both memory cells drawn once at the committed sizes: {name: (cell, GDS, net points)}."""
    sizes = netlist.read_sizes(Path(__file__).parent.parent / "blocks" / "sicell" / "sizing.toml")
    folder = tmp_path_factory.mktemp("layouts")
    drawn = {}
    for name in ("sicell", "sicell_basic"):
        cell = layout.build(name, sizes)
        cell.write_gds(folder / f"{name}.gds")
        cell.write_probes(folder / f"{name}.nets.toml")
        drawn[name] = (cell, folder / f"{name}.gds", folder / f"{name}.nets.toml")
    return drawn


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
    """Run one of benches/*.sp, or its text as given, on both cells written from sicell_sizes.toml or
    the sizes given, with one text replacement in both netlists where asked, and give ngspice's output.
    The deck's includes of build/xschem are pointed at the netlists written into the run folder."""
    def run(folder, name, text=None, change=None, sizes=None):
        spice.prepare(folder)
        sizes = netlist.read_sizes(cases / "sicell_sizes.toml" if sizes is None else sizes)
        cells = {"sicell": netlist.sicell(sizes), "sicell_basic": netlist.sicell_basic(sizes)}
        for cell, netlist_text in cells.items():
            if change:
                assert change[0] in netlist_text, f"{change[0]!r} is not in {cell}"
                netlist_text = netlist_text.replace(*change)
            (folder / f"{cell}.spice").write_text(netlist_text)
        deck = Path(__file__).parent.parent / "benches" / name
        text = deck.read_text() if text is None else text
        (folder / name).write_text(LOCAL_INCLUDE.sub(r".include \1", text))
        return spice.run(folder, name, 300)

    return run


@pytest.fixture
def fake_ngspice(monkeypatch):
    """An ngspice on PATH that runs the given shell script instead."""
    def install(folder, script):
        binary = folder / "bin"
        binary.mkdir()
        (binary / "ngspice").write_text("#!/bin/sh\n" + script + "\n")
        (binary / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")

    return install


@pytest.fixture(scope="session")
def deck_faults():
    """The header rules that a bench deck breaks: signoff puts its own .temp ahead of the deck and
    refuses an include that is not there, and sizing.at_condition moves the deck to each condition."""
    def faults(text):
        lines = text.splitlines()
        found = []
        if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
            found.append("no title line")
        for line in (".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2"):
            if lines.count(line) != 1:
                found.append(f"{line!r} is not there exactly once")
        if any(re.match(r"\s*\.temp\b", line, re.I) for line in lines):
            found.append("a .temp line")
        if [line for line in lines if "1.2" in line and line != ".param vdd=1.2" and not line.startswith("*")]:
            found.append("the supply written out of .param vdd")

        # One include of each instantiated cell, from the schematics' netlists
        cells = sorted({line.split()[-1] for line in lines if re.match(r"x", line, re.I)})
        includes = sorted(line for line in lines if re.match(r"\s*\.include\b", line, re.I))
        expected = [f".include ../build/xschem/{cell}.spice" for cell in cells]
        if not cells or includes != expected:
            found.append(f"includes {includes} where the cells {cells} need {expected}")

        # One transient run with its maximum step
        runs = [line.split() for line in lines if re.match(r"\s*\.?tran\b", line, re.I)]
        if len(runs) != 1 or len(runs[0]) < 5 or not re.fullmatch(r"[\d.]+(e-?\d+)?[a-z]*", runs[0][4], re.I):
            found.append(f"{len(runs)} tran lines, where one with a maximum step is needed")
        if not any("breakpoint at every clock edge" in line for line in lines if line.startswith("*")):
            found.append("no comment on the clock breakpoints")
        return found

    return faults
