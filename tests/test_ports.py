import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.primitives import Mos, Ring, Switch

POINTS = [
    (Mos(type="nmos", w=1.0, fingers=2, dummies=1), "d g s b"),
    (Mos(type="pmos", w=2.0, l=0.5, fingers=3, dummies=0), "d g s b"),
    (Mos(type="nmos", w=0.3, fingers=1, dummies=2, ring=False), "d g s b"),
    (Mos(type="pmos", w=1.0, fingers=4, dummies=1, ring=False), "d g s b"),
    (Switch(type="nmos", w=1.0), "in out clk b"),
    (Switch(type="nmos", w=1.0, dummy=True), "in out clk clkb b"),
    (Switch(type="pmos", w=1.0), "in out clkb b"),
    (Switch(type="pmos", w=1.0, dummy=True), "in out clk clkb b"),
    (Switch(type="tgate", w=1.0), "in out clk clkb b well"),
    (Switch(type="tgate", w=1.0, dummy=True), "in out clk clkb b well"),
    (Ring(type="ptap", width=5.0, height=3.0), "ring"),
    (Ring(type="ntap", width=0.56, height=0.56), "ring"),
]

GDS_LAYER = {lef: name for name, lef in tech.LEF_LAYERS.items()}


def subckt_ports(spice):
    line = next(line for line in spice.splitlines() if line.startswith(".subckt "))
    return line.split()[2:]


def lef_pins(lef):
    """(name, layer, box in dbu) of every PIN rectangle, in file order."""
    pins = []
    pin = layer = None
    for line in lef.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif pin and words[:1] == ["LAYER"]:
            layer = words[1]
        elif pin and words[:1] == ["RECT"]:
            corners = [round(float(value) * 1000) for value in words[1:5]]
            pins.append((pin, GDS_LAYER[layer], kdb.Box(*corners)))
        elif words == ["END", pin]:
            pin = None
    return pins


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


@pytest.fixture(params=POINTS, ids=lambda point: point[0].name)
def written(request, tmp_path):
    primitive, ports = request.param
    cell = primitive.draw()
    cell.write(tmp_path)
    views = {view: tmp_path / view / f"{cell.name}.{view}" for view in ("gds", "spice", "lef")}
    return ports.split(), views


def test_spice_and_lef_list_ports_in_order(written):
    ports, views = written
    pin_order = list(dict.fromkeys(name for name, _, _ in lef_pins(views["lef"].read_text())))

    assert subckt_ports(views["spice"].read_text()) == ports
    assert pin_order == ports


def test_lef_pins_lie_on_metal(written):
    _, views = written
    layout, top = read_gds(views["gds"])

    for name, layer, box in lef_pins(views["lef"].read_text()):
        uncovered = kdb.Region(box) - region(layout, top, layer)
        assert uncovered.is_empty(), f"pin {name} leaves {layer} at {uncovered.bbox()}"


def test_gds_labels_sit_in_lef_pins(written):
    _, views = written
    layout, top = read_gds(views["gds"])

    for name, layer, box in lef_pins(views["lef"].read_text()):
        labels = top.shapes(layout.layer(*tech.LAYERS[f"{layer}.text"]))
        assert any(text.text_string == name and box.contains(text.text_pos) for text in labels.each())
