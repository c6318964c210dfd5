from pathlib import Path

import klayout.db as kdb
import pytest

from lizprim import rings, tech
from lizprim.__main__ import main
from lizprim.gds import read as read_gds
from lizprim.primitives import Centroid, Mirror, Mos, Shared, Switch
from lizprim.primitives.array import latchup_reach
from test_arrays import gates_of, read

CASES = Path(__file__).parent / "cases"

GROUPS = [
    Shared("nmos", [Mirror("nmos", 1.0, 0.5, "1:2", ring=False), Mos("nmos", 1.0, 0.5, 2, 0, ring=False, shared=True)]),
    Shared("nmos", [
        Centroid("nmos", 2.0, 1.0, "2:2:4", rows=2, ring=False),
        Mos("nmos", 0.3, 0.13, 1, 1, ring=False),
        Mirror("nmos", 0.155, 0.135, "1:1", dummies=0, ring=False),
    ], ring_width=1.0),
    Shared("pmos", [Mos("pmos", 2.0, 0.5, 3, 1, ring=False, shared=True), Centroid("pmos", 1.0, 0.5, "1:2", ring=False)]),
    Shared("pmos", [
        Mirror("pmos", 2.0, 1.0, "1:3", dummies=2, ring=False),
        Centroid("pmos", 0.165, 0.135, "2:4", rows=2, ring=False),
        Mos("pmos", 4.0, 1.0, 5, 0, ring=False, shared=True),
    ], ring_width=0.305),
]


def written(cell, directory):
    path = directory / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


def dummy_fingers(member):
    if isinstance(member, Mos):
        return 2 * member.dummies
    rows = member.rows if isinstance(member, Centroid) else 1
    return 2 * member.dummies * rows


# Drawing

@pytest.mark.parametrize("group", GROUPS, ids=lambda group: group.name)
def test_group_keeps_the_closed_ring_rule(group, tmp_path):
    cell = group.draw()
    layout, top = read_gds(written(cell, tmp_path))

    assert rings.problems(layout, top) == []
    assert len([p for p in cell.region("Activ").each() if p.holes()]) == 1


@pytest.mark.parametrize("group", GROUPS, ids=lambda group: group.name)
def test_ports_are_the_members_renamed_and_the_ring(group):
    cell = group.draw()
    names = [port.name for port in cell.ports]

    expected = []
    for index, member in enumerate(group.members):
        expected += [f"m{index}_{port.name}" for port in member.draw().ports if port.name != "b"]
    assert names == expected + ["b"]

    b = cell.ports[-1]
    assert b.layer == "Metal1"
    assert (kdb.Region(b.box) - cell.region("Activ")).is_empty()


@pytest.mark.parametrize("group", GROUPS, ids=lambda group: group.name)
def test_member_pins_are_only_moved(group):
    ports = {port.name: port for port in group.draw().ports}

    for index, member in enumerate(group.members):
        shifts = set()
        for port in member.draw().ports:
            if port.name == "b":
                continue
            placed = ports[f"m{index}_{port.name}"]
            assert placed.layer == port.layer
            assert (placed.box.width(), placed.box.height()) == (port.box.width(), port.box.height())
            shifts.add((placed.box.left - port.box.left, placed.box.bottom - port.box.bottom))
        assert len(shifts) == 1, f"member {index} pins moved apart: {shifts}"


@pytest.mark.parametrize("group", GROUPS, ids=lambda group: group.name)
def test_devices_are_the_members_renamed(group):
    def net(index, name):
        return "b" if name == "b" else f"m{index}_{name}"

    expected = []
    for index, member in enumerate(group.members):
        for device in member.draw().devices:
            nets = tuple(net(index, name) for name in device.nets)
            expected.append((f"m{index}_{device.name}", device.model, nets, device.w_um, device.l_um, device.fingers))
    drawn = [(d.name, d.model, d.nets, d.w_um, d.l_um, d.fingers) for d in group.draw().devices]

    assert drawn == expected
    assert all(d.nets[3] == "b" for d in group.draw().devices)


@pytest.mark.parametrize("group", GROUPS, ids=lambda group: group.name)
def test_every_dummy_gate_reaches_the_ring(group, tmp_path):
    regions, labels = read(written(group.draw(), tmp_path))
    assert len(gates_of(regions, labels, "b")) == sum(dummy_fingers(member) for member in group.members)


def test_dummies_cut_from_the_ring_are_caught(tmp_path):
    group = GROUPS[1]
    cell = group.draw()
    ring = next(p for p in cell.region("Activ").each() if p.holes())
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()

    # Slits one grid step high across the hole, just inside the ring's bottom and top sides
    for y in (hole.bottom + 100, hole.top - 100):
        cell.shapes["Metal1"] = cell.region("Metal1") - kdb.Region(kdb.Box(hole.left, y, hole.right, y + tech.GRID))
    regions, labels = read(written(cell, tmp_path))

    assert gates_of(regions, labels, "b") == []


def test_group_is_one_row_in_member_order():
    group = GROUPS[3]
    cell = group.draw()
    lefts = []
    for index in range(len(group.members)):
        boxes = [port.box for port in cell.ports if port.name.startswith(f"m{index}_")]
        lefts.append(min(b.left for b in boxes))
    assert lefts == sorted(lefts)


def test_sweep_holds_a_group(sweep_primitives):
    assert any(isinstance(primitive, Shared) for primitive in sweep_primitives)


# Members without a ring

def test_arrays_without_a_ring_have_no_bulk_pin():
    assert [p.name for p in Mirror(ring=False).draw().ports] == ["in", "out", "s"]
    assert [p.name for p in Centroid(ring=False).draw().ports] == ["d1", "d2", "g1", "g2", "s"]
    assert Mirror(ring=False).name.endswith("_noring")
    assert Centroid(ring=False).name.endswith("_noring")


def test_mos_for_a_shared_ring_has_no_bulk_pin_and_may_have_no_dummies():
    mos = Mos(dummies=0, ring=False, shared=True)
    assert [p.name for p in mos.draw().ports] == ["d", "g", "s"]
    assert mos.name == "nmos_w1u00_l0u13_f1_d0_shared"


@pytest.mark.parametrize("params, words", [
    ({"shared": True}, ["shared=on", "ring=off"]),
    ({"ring": False, "dummies": 0}, ["ring=off", "dummies=0", "shared=on"]),
])
def test_mos_shared_form_refused(params, words):
    with pytest.raises(ValueError) as refusal:
        Mos(**params)
    assert all(word in str(refusal.value) for word in words)


@pytest.mark.parametrize("kind", [Mirror, Centroid])
def test_ring_option_refuses_a_word(kind):
    with pytest.raises(ValueError, match="ring=no is not on or off"):
        kind(ring="no")


def shapes(path):
    """Cell name, merged polygons by layer and labels of a shape list or a GDS file."""
    regions, texts = {}, set()
    if path.suffix == ".txt":
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        name = lines[0].split()[1]
        for line in lines[1:]:
            what, layer, rest = line.split(" ", 2)
            if what == "text":
                texts.add((layer, *rest.split()))
            else:
                regions.setdefault(layer, kdb.Region()).insert(kdb.Polygon.from_s(rest))
    else:
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        name = top.name
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer = f"{info.layer}/{info.datatype}"
            for shape in top.shapes(index).each():
                if shape.is_text():
                    texts.add((layer, shape.text.string, str(shape.text.trans.disp.x), str(shape.text.trans.disp.y)))
                else:
                    regions.setdefault(layer, kdb.Region()).insert(shape.polygon)
    return name, {layer: region.merged() for layer, region in regions.items()}, texts


def differences(before, after):
    name, regions, texts = before
    name_now, regions_now, texts_now = after
    found = [] if name == name_now else [f"cell {name} is now {name_now}"]
    for layer in sorted(set(regions) | set(regions_now)):
        moved = regions.get(layer, kdb.Region()) ^ regions_now.get(layer, kdb.Region())
        if not moved.is_empty():
            found.append(f"{layer}: {moved.area()} nm2 differ")
    found += [f"label {text} differs" for text in sorted(texts ^ texts_now)]
    return found


@pytest.mark.parametrize("array", [
    Mirror("pmos", 0.15, 0.13, "1:1", dummies=1),
    Centroid("pmos", 0.165, 0.135, "2:4", rows=2, dummies=1, ring_width=0.305),
], ids=lambda array: array.name)
def test_ring_on_draws_what_was_drawn_before(array, tmp_path):
    before = shapes(CASES / "ring_option" / f"{array.name}.txt")
    assert differences(before, shapes(written(array.draw(), tmp_path))) == []


def test_moved_shape_is_a_difference(tmp_path):
    array = Mirror("pmos", 0.15, 0.13, "1:1", dummies=1)
    cell = array.draw()
    cell.shapes["Metal1"] = cell.region("Metal1").moved(tech.GRID, 0)
    found = differences(shapes(CASES / "ring_option" / f"{array.name}.txt"), shapes(written(cell, tmp_path)))
    assert found and all(text.startswith("8/0") for text in found)


# Refusals

NMOS = Mos("nmos", 1.0, 0.5, 2, 0, ring=False, shared=True)
PMOS = Mos("pmos", 1.0, 0.5, 2, 0, ring=False, shared=True)


@pytest.mark.parametrize("type_, members, words", [
    ("nmos", [], ["members is empty"]),
    ("nmos", (), ["members is empty"]),
    ("nmos", NMOS, ["is not a list"]),
    ("cmos", [NMOS], ["type=cmos", "nmos, pmos"]),
    ("nmos", [PMOS], ["member 0", "is pmos, not nmos"]),
    ("nmos", [NMOS, PMOS], ["member 1", "is pmos, not nmos"]),
    ("pmos", [NMOS, PMOS], ["member 0", "is nmos, not pmos"]),
    ("nmos", [Mirror("nmos")], ["member 0", "has its own ring"]),
    ("nmos", [NMOS, Centroid("nmos")], ["member 1", "has its own ring"]),
    ("nmos", [Mos("nmos")], ["member 0", "has its own ring"]),
    ("nmos", [Switch("nmos")], ["member 0 is a Switch"]),
    ("nmos", [Shared("nmos", [NMOS])], ["member 0 is a Shared"]),
], ids=["empty", "empty-tuple", "not-a-list", "type", "pmos-in-nmos", "pmos-second", "nmos-in-pmos",
        "mirror-ring", "centroid-ring", "mos-ring", "switch", "group"])
def test_group_refused(type_, members, words):
    with pytest.raises(ValueError) as refusal:
        Shared(type_, members)
    assert all(word in str(refusal.value) for word in words)


def test_ring_width_refused():
    with pytest.raises(ValueError, match="ring_width=0.295 um is below 0.30 um"):
        Shared("nmos", [NMOS], ring_width=0.295)


# An 8:8:16 centroid of two rows is wider than twice the latch-up distance, so its reach is
# set by its height. At w = 17.78 um its farthest finger lies 20.0 um from the ring, at
# 17.785 um 20.005 um.
WIDEST = 17.78


def tall(type_, w):
    return Centroid(type_, w, 1.0, "8:8:16", rows=2, ring=False)


def short(type_):
    return Mirror(type_, 1.0, 0.5, "4:4", ring=False)


@pytest.mark.parametrize("type_, rule", [("nmos", "LU.b"), ("pmos", "LU.a")])
@pytest.mark.parametrize("first", [True, False], ids=["tall-first", "tall-last"])
def test_latchup_just_past_the_limit_refused(type_, rule, first):
    members = [tall(type_, WIDEST + 0.005), short(type_)]
    if not first:
        members.reverse()
    index = 0 if first else 1

    with pytest.raises(ValueError) as refusal:
        Shared(type_, members)
    text = str(refusal.value)
    assert f"member {index} ({members[index].name})" in text
    assert f"20.005 um from the ring, over {rule} (20.0 um)" in text


@pytest.mark.parametrize("type_", ["nmos", "pmos"])
@pytest.mark.parametrize("first", [True, False], ids=["tall-first", "tall-last"])
def test_latchup_at_the_limit_drawn(type_, first):
    members = [tall(type_, WIDEST), short(type_)]
    if not first:
        members.reverse()
    cell = Shared(type_, members).draw()

    activ = cell.region("Activ")
    ring = next(p for p in activ.each() if p.holes())
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    fingers = activ.interacting(cell.region("GatPoly") & activ)
    reach = max(latchup_reach(hole, polygon.bbox()) for polygon in fingers.each())
    assert tech.um(reach) == pytest.approx(20.0)


# Sweep files

POINT = '[[point]]\nkind = "shared"\ntype = "nmos"\nmembers = {members}\n'
MEMBER = '{ kind = "mos", type = "nmos", w = 1.0, fingers = 2, dummies = 0, ring = false, shared = true }'


def test_group_in_a_sweep_file_draws(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text(POINT.format(members=f"[{MEMBER}, {MEMBER.replace('fingers = 2', 'fingers = 3')}]"))

    assert main(["sweep", str(path), "-o", str(tmp_path / "build")]) == 0
    assert (tmp_path / "build" / "gds" / "shared_nmos_mos_w1u00_l0u13_f2_d0_and_mos_w1u00_l0u13_f3_d0.gds").is_file()


@pytest.mark.parametrize("members, words", [
    ('"mos"', "members is not a list of tables with a kind each"),
    ("[1, 2]", "members is not a list of tables with a kind each"),
    ('[{ type = "nmos" }]', "members entry 0 has no kind"),
    ('[{ kind = "mos", type = "nmos" }]', "member 0 (nmos_w1u00_l0u13_f1_d1) has its own ring"),
    ("[]", "members is empty"),
], ids=["word", "numbers", "no-kind", "ring", "empty"])
def test_bad_group_in_a_sweep_file_refused(members, words, tmp_path, capsys):
    path = tmp_path / "sweep.toml"
    path.write_text(POINT.format(members=members))

    assert main(["sweep", str(path), "-o", str(tmp_path / "build")]) != 0
    assert words in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
