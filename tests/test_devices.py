from collections import Counter

import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.primitives import Centroid, Mirror, Mos, Switch

POINTS = [
    Mos(type="nmos", w=1.0, fingers=1, dummies=0),
    Mos(type="pmos", w=2.0, l=0.5, fingers=2, dummies=0),
    Mos(type="nmos", w=2.0, l=0.5, fingers=3, dummies=1),
    Mos(type="pmos", w=1.0, fingers=4, dummies=1),
    Mos(type="nmos", w=3.3, l=1.5, fingers=8, dummies=2),
    Mos(type="pmos", w=4.0, l=1.0, fingers=5, dummies=2),
    Mos(type="nmos", w=20.0, fingers=1, dummies=1),
    Mos(type="pmos", w=0.3, fingers=2, dummies=1, ring=False),
    Mos(type="nmos", w=0.15, fingers=3, dummies=1),
    Mos(type="pmos", w=0.155, fingers=2, dummies=2),
    Switch(type="nmos", w=1.0, dummy=True),
    Switch(type="pmos", w=0.6, dummy=True),
    Switch(type="tgate", w=10.0, l=1.0, dummy=True),
    Switch(type="tgate", w=0.61, dummy=True),
    Switch(type="tgate", w=1.0, dummy=False),
    Switch(type="tgate", w=0.3, dummy=True),
    Switch(type="nmos", w=2.695, l=0.785, dummy=True),
    Switch(type="tgate", w=0.305, l=0.135, dummy=True),
    Mos(type="pmos", w=2.695, l=2.715, fingers=2, dummies=1),
    Mirror(ratio="1:3"),
    Mirror(type="pmos", w=0.2, l=0.135, ratio="2:3", dummies=2),
    Centroid(counts="2:2:4", rows=2),
    Centroid(type="pmos", w=2.695, l=0.785, counts="2:2:3"),
]


def region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def gates_in_gds(path):
    """(type, W, L) in nm of every gate drawn in a GDS file."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ, poly = region(layout, top, "Activ"), region(layout, top, "GatPoly")
    psd, nwell = region(layout, top, "pSD"), region(layout, top, "NWell")
    diffusion = activ - poly

    gates = Counter()
    for gate in (activ & poly).each():
        # A single tall finger has Activ narrower than it is high, so W is taken along
        # the gate's edge with the source or drain, not along the Activ's short side.
        sides = kdb.Region(gate).edges() & diffusion.edges()
        assert not sides.is_empty(), f"gate at {gate.bbox()} has no source or drain"
        box = gate.bbox()
        if all(edge.dx() == 0 for edge in sides.each()):
            width, length = box.height(), box.width()
        else:
            width, length = box.width(), box.height()

        channel = kdb.Region(gate)
        if (channel - (psd & nwell)).is_empty():
            kind = "pmos"
        elif (channel & (psd + nwell)).is_empty():
            kind = "nmos"
        else:
            kind = f"partly in pSD or NWell at {box}"
        gates[(kind, width, length)] += 1
    return gates


def gates_in_spice(path):
    """(type, W, L) in nm of every gate that the netlist declares, ng gates to a device."""
    gates = Counter()
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = words[5]
        values = dict(word.split("=") for word in words[6:])
        count = int(values["ng"])
        width = round(float(values["w"].removesuffix("u")) * 1000 / count)
        length = round(float(values["l"].removesuffix("u")) * 1000)
        gates[(model.removeprefix("sg13_lv_"), width, length)] += count
    return gates


@pytest.mark.parametrize("primitive", POINTS, ids=lambda primitive: primitive.name)
def test_gds_gates_match_spice(primitive, tmp_path):
    cell = primitive.draw()
    cell.write(tmp_path)

    drawn = gates_in_gds(tmp_path / "gds" / f"{cell.name}.gds")
    declared = gates_in_spice(tmp_path / "spice" / f"{cell.name}.spice")
    assert declared
    assert drawn == declared


@pytest.mark.parametrize("w, dummy_w", [(0.6, 0.3), (0.605, 0.3), (2.695, 1.345), (0.305, 0.15)])
def test_switch_dummy_is_half_width_rounded_down(w, dummy_w):
    switch = Switch(type="nmos", w=w, dummy=True)
    assert switch.dummy_w == pytest.approx(dummy_w)

    dummy = [device for device in switch.draw().devices if device.name == "MD1"]
    assert dummy[0].w_um == pytest.approx(dummy_w)
