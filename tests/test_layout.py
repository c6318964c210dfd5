import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.gds import read
from lizprim.primitives.rows import check_latchup
from lizprim.route import Block, Instance, RouteError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

import layout  # noqa: E402
import netlist  # noqa: E402
import plan  # noqa: E402

SIZES = ROOT / "blocks" / "sicell" / "sizing.toml"
CELLS = ("sicell", "sicell_basic")


@pytest.fixture(scope="module")
def sizes():
    return netlist.read_sizes(SIZES)


@pytest.fixture(scope="module")
def drawn(memory_layouts):
    return {name: (cell, path) for name, (cell, path, _) in memory_layouts.items()}


def labels(path):
    """Every text of the top cell as (string, layer number, position)."""
    gds, top = read(path)
    found = []
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, info.layer, info.datatype, shape.text.trans.disp))
    return gds, top, found


@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled_on_metal(drawn, sizes, name):
    _, path = drawn[name]
    gds, top, found = labels(path)
    texts = [text for text, *_ in found]
    assert sorted(texts) == sorted(plan.ports(name, sizes))
    assert "phi1b" not in texts
    assert not top.child_cells()
    for text, number, datatype, point in found:
        assert datatype == 25
        metal = kdb.Region(top.shapes(gds.layer(number, 0)))
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, text


def expected_devices(name, sizes):
    values = netlist.size_values(sizes)
    found = {}
    for device in plan.devices(plan.CELLS[name](sizes)):
        w, l, ng = (plan.evaluate(text, values) for text in (device.w, device.l, device.ng))
        found[device.name] = (device.nets, device.model, round(w, 4), round(l, 4), int(round(ng)))
    return found


@pytest.mark.parametrize("name", CELLS)
def test_layout_holds_the_devices_of_the_plan(drawn, sizes, name):
    cell, _ = drawn[name]
    drawn_devices = {d.name: (d.nets, d.model, round(d.w_um, 4), round(d.l_um, 4), d.fingers) for d in cell.devices}
    assert drawn_devices == expected_devices(name, sizes)


def gate_widths(path):
    """Total gate width in um for each (type, length) read from the drawn shapes alone."""
    gds, top = read(path)

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(gds.layer(*tech.LAYERS[layer]))).merged()

    gates = region("Activ") & region("GatPoly")
    pmos = gates & region("pSD") & region("NWell")
    totals = {}
    for kind, shapes in (("sg13_lv_pmos", pmos), ("sg13_lv_nmos", gates - pmos)):
        for polygon in shapes.each():
            assert polygon.is_box(), f"a gate of {path.name} is no rectangle: {polygon}"
            b = polygon.bbox()
            key = (kind, round(tech.um(b.width()), 4))
            totals[key] = round(totals.get(key, 0) + tech.um(b.height()), 4)
    return totals


@pytest.mark.parametrize("name", CELLS)
def test_drawn_gates_add_up_to_the_plan(drawn, sizes, name):
    _, path = drawn[name]
    wanted = {}
    for nets, model, w, l, ng in expected_devices(name, sizes).values():
        wanted[(model, l)] = round(wanted.get((model, l), 0) + w, 4)
    assert gate_widths(path) == wanted


def test_changed_unit_count_is_drawn(sizes):
    cell = layout.build("sicell", {**sizes, "units_mn2": 3})
    mn2 = next(d for d in cell.devices if d.name == "MN2")
    assert (mn2.fingers, round(mn2.w_um, 4)) == (6, round(3 * sizes["unit_n"][0], 4))


def primitives_at(sizes, **changes):
    changed = {**sizes, **changes}
    return layout.instances(plan.CELLS["sicell"](changed), netlist.size_values(changed))


def test_finger_just_wide_enough_is_drawn(sizes):
    primitives_at(sizes, unit_n=(0.30, 3.0))


def test_finger_below_activ_width_is_refused_by_rule(sizes):
    with pytest.raises(ValueError, match=r"MNA: .*Act\.a"):
        primitives_at(sizes, unit_n=(0.29, 3.0))


def test_shortest_switch_is_drawn(sizes):
    primitives_at(sizes, switch_n=(4.5, 0.13))


def test_switch_under_gate_length_is_refused_by_rule(sizes):
    with pytest.raises(ValueError, match=r"MSMN1N: .*Gat\.a1"):
        primitives_at(sizes, switch_n=(4.5, 0.125))


def widest_latchup_finger():
    """The widest nmos finger on the grid of 1 um length that its ring still ties within LU.b."""
    w = 20.0
    while True:
        try:
            check_latchup("mos", "nmos", round(w + 0.005, 3), 1.0)
        except ValueError:
            return w
        w = round(w + 0.005, 3)


def test_latchup_limit_of_the_cascodes():
    finger = widest_latchup_finger()
    sizes = netlist.read_sizes(SIZES)
    # A cascode is drawn in one finger of the unit width for each unit
    primitives_at(sizes, cascode_n_unit=(finger, 1.0))
    with pytest.raises(ValueError, match=r"MN0C: .*LU\.b"):
        primitives_at(sizes, cascode_n_unit=(round(finger + 0.005, 3), 1.0))


def test_rows_must_name_every_device(sizes, monkeypatch):
    rows = {**layout.ROWS, "sicell_basic": [row[:] for row in layout.ROWS["sicell_basic"]]}
    rows["sicell_basic"][0].remove("MSMN1N")
    monkeypatch.setattr(layout, "ROWS", rows)
    with pytest.raises(RouteError, match="leave out MSMN1N"):
        layout.build("sicell_basic", sizes)


def test_missing_sizes_file_is_refused(tmp_path):
    assert layout.main(["sicell", "--sizes", str(tmp_path / "none.toml"), "-o", str(tmp_path)]) == 1


def routed_block(name, sizes):
    captured = {}
    original = Block.draw

    def keep(self):
        captured["block"] = self
        return original(self)

    Block.draw = keep
    try:
        layout.build(name, sizes)
    finally:
        Block.draw = original
    return captured["block"]


@pytest.mark.parametrize("name", CELLS)
def test_clocks_and_output_keep_clear_of_memory_gates(sizes, name):
    block = routed_block(name, sizes)
    quiet = kdb.Region()
    for net in layout.QUIET[name]:
        quiet += block.any_layer[net]
    for net in layout.NOISY:
        routed = block.any_layer.get(net, kdb.Region())
        assert (routed.sized(block.clearance - 1) & quiet).is_empty(), net
        for array in layout.ARRAYS[name]:
            box = next(i for i in block.instances if i.name == array).bbox()
            assert routed.interacting(kdb.Region(box)).is_empty(), f"{net} over {array}"


def test_memory_gates_are_routed_in_their_own_channel(sizes):
    block = routed_block("sicell", sizes)
    channels = {net: [c for c, *_ in block.tracks[net]] for net in ("gmn1", "gmn2", "phi1", "iout")}
    assert channels["gmn1"] == channels["gmn2"]
    assert channels["phi1"] != channels["gmn1"]


def probe_block(keepout):
    from lizprim.primitives.switch import Switch

    switch = Switch("nmos", 4.5, 0.13).draw()
    nets = {"in": "vss", "out": "gate", "clk": "phi1", "b": "vss"}
    first = Instance("first", switch, nets, flip=True)
    second = Instance("second", switch, {**nets, "out": "gate2"}, flip=True)
    return Block("probe", [[first, second]], rails=("vss",), quiet=("gate",), noisy=("phi1",), keepout=keepout)


def test_block_without_keepout_routes():
    assert probe_block(()).draw().ports == []


def test_noisy_pin_inside_a_keepout_is_refused():
    with pytest.raises(RouteError, match="net phi1 on first"):
        probe_block(("first",)).draw()


# Hand-over LEF against the committed SPICE view

LEF_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def pin_directions(lef):
    pins, pin = [], None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif pin and words[:1] == ["DIRECTION"]:
            pins.append((pin, words[1]))
            pin = None
    return pins


@pytest.mark.parametrize("name", CELLS)
def test_lef_pins_follow_the_schematic_order_and_directions(drawn, name):
    cell, _ = drawn[name]
    view = (ROOT / "views" / "spice" / f"{name}.spice").read_text()
    ports = next(line.split()[2:] for line in view.splitlines() if line.startswith(".subckt "))
    info = dict(item.split(":") for item in next(line.split()[1:] for line in view.splitlines() if line.startswith("*.PININFO ")))
    assert pin_directions(cell.lef()) == [(port, LEF_DIRECTIONS[info[port]]) for port in ports]
