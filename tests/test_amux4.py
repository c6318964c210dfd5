import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.cell import Cell
from lizprim.route import Block, Instance
from lizprim.xschem import Drawing, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"
sys.path.insert(0, str(BLOCKS / "si_top"))

import connections  # noqa: E402


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


top = load(BLOCKS / "si_top" / "layout.py", "si_top_layout_under_test")
mux_layout = top.load("amux4")
mux = sys.modules["mux"]


@pytest.fixture(scope="module")
def amux4():
    return mux_layout.build()


@pytest.fixture(scope="module")
def si_top():
    sizes = top.load("sicell").netlist.read_sizes(BLOCKS / "sicell" / "sizing.toml")
    return top.build(sizes)


# Schematics and symbol

@pytest.mark.parametrize("block", ["amux4", "si_top"])
def test_committed_schematic_is_the_generated_one(block):
    result = subprocess.run([sys.executable, str(BLOCKS / block / "schematic.py"), "--check"], capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode == 0, result.stderr


def test_symbol_lists_the_ports_in_the_subcircuits_order():
    assert list(symbol_pins(BLOCKS / "amux4" / "amux4.sym")) == mux.PORTS


def test_symbol_without_pins_is_refused(tmp_path):
    (tmp_path / "empty.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 10 0 {}\n")
    with pytest.raises(ValueError, match="no pin boxes"):
        symbol_pins(tmp_path / "empty.sym")


def test_missing_symbol_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        symbol_pins(tmp_path / "none.sym")


def test_instance_without_a_net_for_a_pin_is_refused():
    nets = {pin: pin for pin in mux.PORTS if pin != "sel2"}
    with pytest.raises(ValueError, match="no net for pin sel2"):
        Drawing().instance("amux4/amux4.sym", BLOCKS / "amux4" / "amux4.sym", "X1", nets, 0, 0)


def test_top_schematic_puts_the_cell_outputs_on_the_first_two_channels():
    nets = {name: pins for _, name, pins in connections.INSTANCES}
    assert nets["X1"]["iout"] == nets["X3"]["in0"] == "in0"
    assert nets["X2"]["iout"] == nets["X3"]["in1"] == "in1"
    assert nets["X3"]["out"] == "test"


# The mux's layout

def test_ports_in_order_with_directions(amux4):
    assert [p.name for p in amux4.ports] == mux.PORTS
    directions = {p.name: p.direction for p in amux4.ports}
    assert directions["out"] == "OUTPUT" and directions["sel3"] == "INPUT" and directions["in0"] == "INPUT"
    assert directions["vdd"] == directions["vss"] == "INOUT"


def test_layout_devices_are_the_schematics(amux4):
    drawn = sorted((d.name, d.model, d.nets, d.w_um, d.l_um, d.fingers) for d in amux4.devices)
    planned = sorted((d.name, d.model, d.nets, d.w_um, d.l_um, d.fingers) for d in mux.devices())
    assert drawn == planned


def test_bench_case_netlist_holds_the_device_list():
    text = (ROOT / "tests" / "cases" / "amux4_schematic.spice").read_text()
    written = sorted(line.split() for line in text.splitlines() if line.startswith("X"))
    listed = sorted([f"X{d.name}", *d.nets, d.model, f"w={d.w}", f"l={d.l}", f"ng={d.ng}"] for d in mux.devices())
    assert written == listed


def test_each_gate_has_its_complement_from_its_own_inverter():
    for k in range(mux.CHANNELS):
        n, p = mux.gate(k)
        inverter_n, inverter_p = mux.inverter(k)
        assert n.gate == inverter_n.gate == inverter_p.gate == f"sel{k}"
        assert p.gate == inverter_n.drain == inverter_p.drain == f"sel{k}b"


def test_select_fault_patch_cuts_one_gate_only(tmp_path):
    patch = ROOT / "tests" / "faults" / "mux_select_open.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    copy = tmp_path / "blocks" / "amux4"
    copy.mkdir(parents=True)
    for name in ("layout.py", "mux.py"):
        shutil.copy(BLOCKS / "amux4" / name, copy / name)
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    sys.path.insert(0, str(copy))
    try:
        cut = load(copy / "layout.py", "amux4_layout_cut").build()
    finally:
        sys.path.remove(str(copy))
    gates = {d.name: d.nets[1] for d in cut.devices}
    assert gates["MN1"] == "sel1_cut"
    assert gates["MIN1"] == gates["MIP1"] == "sel1"
    assert [p.name for p in cut.ports] == mux.PORTS


# si_top

def test_top_ports_in_order(si_top):
    assert [p.name for p in si_top.ports] == [name for name, _ in connections.PORTS]
    assert {p.name: p.direction for p in si_top.ports}["test"] == "OUTPUT"


def test_top_keeps_the_memory_arrays_as_keepouts(si_top):
    assert len(si_top.keepouts) == 3
    inside = si_top.bbox()
    assert all(inside.contains(k.p1) and inside.contains(k.p2) for k in si_top.keepouts)


def test_top_wiring_stays_off_the_memory_arrays():
    block = top.routed(top.load("sicell").netlist.read_sizes(BLOCKS / "sicell" / "sizing.toml"))
    added = {}
    for layer in ("Metal4", "Metal5"):
        own = kdb.Region()
        for instance in block.instances:
            own += instance.cell.region(layer).transformed(instance.trans)
        added[layer] = block.cell.region(layer) - own
    assert not added["Metal5"].is_empty()
    for keepout in block.cell.keepouts:
        near = kdb.Region(keepout.enlarged(block.clearance, block.clearance))
        assert (added["Metal4"] & near).is_empty() and (added["Metal5"] & near).is_empty()


def test_trunk_of_a_port_on_no_metal_is_refused():
    cell = Cell("probe")
    cell.add("Metal4", kdb.Box(0, 0, 1000, 200))
    cell.port("a", "Metal3", kdb.Box(2000, 0, 2200, 200))
    with pytest.raises(ValueError, match="port a lies on 0 Metal4 trunks"):
        top.trunk(cell, cell.ports[0])


def test_trunk_is_the_whole_wire_under_the_label():
    cell = Cell("probe")
    cell.add("Metal4", kdb.Box(0, 0, 9000, 200))
    cell.add("Metal4", kdb.Box(4000, 0, 4200, 3000))
    cell.port("a", "Metal4", kdb.Box(0, 0, 500, 200))
    assert top.trunk(cell, cell.ports[0]) == kdb.Box(0, 0, 9000, 200)


# Router options that the mux and the top use

def test_pads_by_pin_lie_on_a_wide_pin_and_stand_on_a_narrow_one():
    block = Block("probe", [[]], pads="by pin")
    assert block.orientations(kdb.Box(0, 0, 600, 260)) == (False, True)
    assert block.orientations(kdb.Box(0, 0, 160, 260)) == (True, False)
    assert Block("probe", [[]]).orientations(kdb.Box(0, 0, 600, 260)) == (True, False)


def test_keepouts_move_with_the_block_that_brings_them():
    from lizprim.primitives.switch import Switch

    switch = Switch("nmos", 4.5, 0.13).draw()
    inner = Cell(switch.name, switch.shapes, switch.ports, switch.devices, keepouts=[kdb.Box(0, 0, 100, 100)])
    placed = Instance("first", inner, {"in": "a", "out": "b", "clk": "c", "b": "vss"})
    cell = Block("probe", [[placed]], rails=("vss",)).draw()
    assert len(cell.keepouts) == 1
    assert cell.keepouts[0] == kdb.Box(0, 0, 100, 100).transformed(placed.trans)
