import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.primitives import Centroid, Mirror
from lizprim.primitives import centroid as centroid_module
from lizprim.primitives.centroid import place
from lizprim.primitives.mirror import interleave

# Each connection: the lower layer, the cut and the upper layer
CONNECTIONS = [("GatPoly", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")]
LABELS = ["Metal1.text", "Metal2.text", "Metal3.text"]


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions = {}
    for name in ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]:
        regions[name] = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    labels = {}
    for name in LABELS:
        for shape in top.shapes(layout.layer(*tech.LAYERS[name])).each():
            labels[shape.text.string] = (name.split(".")[0], shape.text.trans.disp)
    return regions, labels


def gates_of(regions, labels, net):
    """Gate areas reached from a pin label through poly, contacts, vias and metal."""
    layer, point = labels[net]
    found = {name: kdb.Region() for name in ["GatPoly", "Metal1", "Metal2", "Metal3"]}
    found[layer] = regions[layer].interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
    while True:
        before = sum(region.count() for region in found.values())
        for lower, cut, upper in CONNECTIONS:
            cuts = regions[cut].interacting(found[lower]) + regions[cut].interacting(found[upper])
            found[upper] = regions[upper].interacting(cuts) + found[upper]
            found[lower] = regions[lower].interacting(cuts) + found[lower]
            found[upper].merge()
            found[lower].merge()
        if sum(region.count() for region in found.values()) == before:
            break
    return [polygon.bbox() for polygon in (regions["GatPoly"] & regions["Activ"]).interacting(found["GatPoly"]).each()]


def centroid_offsets(cell, tmp_path):
    """Each device's gate centroid less the centre of all its devices' gates, in nm."""
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    regions, labels = read(path)
    gates = {net: gates_of(regions, labels, net) for net in labels if net.startswith("g")}
    every = kdb.Box()
    for boxes in gates.values():
        for b in boxes:
            every += b
    centre = ((every.left + every.right) / 2, (every.bottom + every.top) / 2)
    offsets = {}
    for net, boxes in gates.items():
        x = sum((b.left + b.right) / 2 for b in boxes) / len(boxes)
        y = sum((b.bottom + b.top) / 2 for b in boxes) / len(boxes)
        offsets[net] = (len(boxes), x - centre[0], y - centre[1])
    return offsets


CENTROIDS = [
    Centroid(counts="1:2"),
    Centroid(counts="2:4", rows=2),
    Centroid(type="pmos", w=2.0, l=1.0, counts="2:2:4", rows=2),
    Centroid(counts="2:2:4"),
    Centroid(w=2.695, l=0.785, counts="2:2:3"),
    Centroid(type="pmos", w=2.0, l=1.0, counts="2:2:4", rows=2, ring=False),
]


@pytest.mark.parametrize("array", CENTROIDS, ids=lambda array: array.name)
def test_every_device_shares_the_centre(array, tmp_path):
    offsets = centroid_offsets(array.draw(), tmp_path)

    assert sorted(offsets) == [f"g{k + 1}" for k in range(len(array.units))]
    for k, units in enumerate(array.units):
        fingers, dx, dy = offsets[f"g{k + 1}"]
        assert fingers == 2 * units
        assert abs(dx) <= tech.GRID
        assert abs(dy) <= tech.GRID


def test_offset_array_is_caught(monkeypatch, tmp_path):
    monkeypatch.setattr(centroid_module, "place", lambda counts, rows: ["AABBCCCC"])
    offsets = centroid_offsets(Centroid(counts="2:2:4").draw(), tmp_path)

    assert abs(offsets["g1"][1]) > tech.GRID
    assert abs(offsets["g3"][1]) > tech.GRID


@pytest.mark.parametrize("counts, rows, pattern", [
    ([1, 2], 1, ["BAB"]),
    ([2, 4], 2, ["BAB", "BAB"]),
    ([2, 2, 4], 2, ["CABC", "CBAC"]),
    ([2, 2, 3], 1, ["ABCCCBA"]),
])
def test_placement_is_point_symmetric(counts, rows, pattern):
    assert place(counts, rows) == pattern
    flat = "".join(pattern)
    assert flat == flat[::-1]


@pytest.mark.parametrize("first, second", [(1, 1), (1, 2), (1, 3), (1, 4), (1, 8), (2, 3), (3, 1)])
def test_mirror_row_holds_every_unit(first, second):
    order = interleave(first, second)
    assert order.count(0) == first
    assert order.count(1) == second
    if (first + second) % 2 == 1 or first % 2 == second % 2 == 0:
        assert order == order[::-1]


@pytest.mark.parametrize("ratio", ["1:1", "1:2", "1:3", "1:4", "1:8", "3:1"])
def test_mirror_netlist_carries_the_ratio(ratio):
    first, second = (int(word) for word in ratio.split(":"))
    devices = {device.name: device for device in Mirror(ratio=ratio).draw().devices}

    assert devices["M1"].nets == ("in", "in", "s", "b")
    assert devices["M2"].nets == ("out", "in", "s", "b")
    assert devices["M1"].fingers == 2 * first
    assert devices["M2"].fingers == 2 * second


def gate_track_gap(space):
    cell = Centroid("nmos", 2.0, 1.0, "2:2:4", gate_space=space).draw()
    pins = {p.name: p.box for p in cell.ports}
    return pins["g2"].bottom - pins["g3"].top, pins["g1"].bottom - pins["g2"].top


def test_gate_space_widens_every_gap_between_gate_tracks():
    plain = gate_track_gap(0.0)
    spaced = gate_track_gap(0.41)
    assert plain == (tech.rule("Mn.b"), tech.rule("Mn.b"))
    assert spaced == (tech.rule("Mn.b") + 410, tech.rule("Mn.b") + 410)


def test_gate_space_keeps_the_name_when_zero():
    assert Centroid("nmos", 2.0, 1.0, "2:2:4").name == Centroid("nmos", 2.0, 1.0, "2:2:4", gate_space=0.0).name
    assert Centroid("nmos", 2.0, 1.0, "2:2:4", gate_space=0.41).name.endswith("_gs0u41")


@pytest.mark.parametrize("space", [-0.005, 0.0025])
def test_gate_space_below_zero_or_off_grid_is_refused(space):
    with pytest.raises(ValueError, match="gate_space"):
        Centroid("nmos", 2.0, 1.0, "2:2:4", gate_space=space)
