import subprocess
import sys
from pathlib import Path

import pytest

from lizprim import pex

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "parasitics.py"
sys.path.insert(0, str(ROOT / "analysis"))

import parasitics  # noqa: E402

PORTS = ("iin", "iout", "ibias", "phi1", "vdd", "vss")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def loads_of(path):
    _, capacitors = parasitics.read(path)
    return parasitics.loads(capacitors)


# The drawn cell

def test_drawn_cell_holds_the_second_memory_gates_at_twice_the_load(memory_layouts, tmp_path):
    _, gds, points = memory_layouts["sicell"]
    netlist = tmp_path / "sicell.spice"
    netlist.write_text(pex.extract(gds, PORTS, probes=pex.read_probes(points)).spice(gds))
    total = loads_of(netlist)
    assert parasitics.check(total) == []
    assert total["gmn2"] / total["gmn1"] == pytest.approx(2, rel=0.05)
    assert total["gmp2"] / total["gmp1"] == pytest.approx(2, rel=0.05)


# Cases at the bound

@pytest.mark.parametrize("case, misses", [
    ("memory_gates_1p89", ["gmn2/gmn1 = 1.890"]),
    ("memory_gates_2p11", ["gmp2/gmp1 = 2.110"]),
    ("memory_gates_2p11_1p89", ["gmn2/gmn1 = 2.110", "gmp2/gmp1 = 1.890"]),
    ("memory_gates_inside", []),
])
def test_ratio_bound_either_way(cases, case, misses):
    found = parasitics.check(loads_of(cases / f"{case}.spice"))
    assert [miss.split(",")[0] for miss in found] == misses
    result = run("loads", cases / f"{case}.spice", "--check")
    assert result.returncode == (1 if misses else 0)


def test_loads_sum_every_capacitor_on_the_gate(cases):
    total = loads_of(cases / "memory_gates_1p89.spice")
    assert total == pytest.approx({"gmn1": 10.0, "gmn2": 18.9, "gmp1": 10.0, "gmp2": 20.0})


# Missing and garbled input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.NetlistError, match="No such file"):
        parasitics.read(tmp_path / "sicell.spice")
    result = run("loads", tmp_path / "sicell.spice", "--check")
    assert result.returncode == 1 and "No such file" in result.stderr


def test_missing_gate_net_fails(cases, tmp_path):
    text = (cases / "memory_gates_inside.spice").read_text()
    netlist = tmp_path / "sicell.spice"
    netlist.write_text("\n".join(line for line in text.splitlines() if "gmp2" not in line) + "\n")
    with pytest.raises(parasitics.NetlistError, match="no capacitance on gmp2"):
        parasitics.read(netlist)
    assert run("loads", netlist, "--check").returncode == 1
    assert run("variants", netlist, "-o", tmp_path / "out").returncode == 1


@pytest.mark.parametrize("old, new, says", [
    ("C4 gmp1 vdd 10e-15", "C4 gmp1 vdd ten", "is not a capacitance"),
    ("C4 gmp1 vdd 10e-15", "C4 gmp1 10e-15", "unparsed line"),
    ("C4 gmp1 vdd 10e-15", "R4 gmp1 vdd 10", "unparsed line"),
    ("C4 gmp1 vdd 10e-15", "C4 gmp1 vdd -10e-15", "negative capacitance"),
    (".subckt sicell", ".subckt other", "no subcircuit sicell"),
])
def test_garbled_netlist_fails(cases, tmp_path, old, new, says):
    netlist = tmp_path / "sicell.spice"
    netlist.write_text((cases / "memory_gates_inside.spice").read_text().replace(old, new))
    with pytest.raises(parasitics.NetlistError, match=says):
        parasitics.read(netlist)
    assert run("loads", netlist).returncode == 1
    assert run("variants", netlist, "-o", tmp_path / "out").returncode == 1


# Variants of the study

def test_classes(cases):
    _, capacitors = parasitics.read(cases / "memory_gates_inside.spice")
    assert [parasitics.kind(c) for c in capacitors] == ["a", "b", "a", "b", "a", "a"]
    made = {tuple(sorted(n)): parasitics.kind(parasitics.Capacitor(0, "C0", *n, 1e-15)) for n in [
        ("gmn1", "gmn2"), ("gmp2", "vpr"), ("dmn2", "gmn2"), ("iout", "vcn"), ("n0", "gmn1"), ("vcn", "vss")]}
    assert list(made.values()) == ["c", "b", "d", "d", "e", "e"]


def test_ratio_variant_scales_the_second_gates_to_twice_the_first(cases, tmp_path):
    assert run("variants", cases / "memory_gates_1p89.spice", "-o", tmp_path).returncode == 0
    rails = parasitics.rail_loads(parasitics.read(tmp_path / "ratio" / "sicell.spice")[1])
    assert rails["gmn2"] == pytest.approx(2 * rails["gmn1"], rel=1e-5)
    assert rails["gmp2"] == pytest.approx(2 * rails["gmp1"], rel=1e-5)
    _, without = parasitics.read(tmp_path / "without_b" / "sicell.spice")
    assert [parasitics.kind(c) for c in without] == ["a", "a", "a", "a"]


def test_without_e_gates_takes_out_only_the_memory_gates_part_of_e(cases, tmp_path):
    text = (cases / "memory_gates_inside.spice").read_text()
    netlist = tmp_path / "sicell.spice"
    netlist.write_text(text.replace(".ends", "C6 gmn1 n0 1e-15\nC7 n0 vcn 1e-15\n.ends"))
    assert run("variants", netlist, "-o", tmp_path / "out").returncode == 0
    _, kept = parasitics.read(tmp_path / "out" / "without_e_gates" / "sicell.spice")
    assert [c.name for c in kept] == ["C0", "C1", "C2", "C3", "C4", "C5", "C7"]
