import random
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from lizprim import gds, pex, tech
from lizprim.pex import ExtractionError, Extractor
from lizprim.primitives.mos import Mos

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

import netlist  # noqa: E402
import plan  # noqa: E402

SIZES = ROOT / "blocks" / "sicell" / "sizing.toml"
CELLS = ("sicell", "sicell_basic")

WIRE = [("Metal1", (0, 0, 10, 0.5))]
WIRE_LABEL = [("Metal1", "a", 1, 0.25)]


def draw(path, shapes, labels=()):
    """A flat cell named probe of boxes given in um, with each label as a text on its metal's text layer."""
    drawing = kdb.Layout()
    drawing.dbu = 0.001
    top = drawing.create_cell("probe")
    for layer, corners in shapes:
        top.shapes(drawing.layer(*tech.LAYERS[layer])).insert(kdb.DBox(*corners))
    for layer, name, x, y in labels:
        top.shapes(drawing.layer(*tech.LAYERS[layer + ".text"])).insert(kdb.DText(name, x, y))
    drawing.write(str(path))
    return path


# Hand calculation

def test_metal1_wire_over_field_matches_the_hand_figure(tmp_path):
    path = draw(tmp_path / "wire.gds", [("Metal1", (0, 0, 100, 0.5))], [("Metal1", "a", 1, 0.25)])
    caps = Extractor(path).capacitances()

    # Area and perimeter to the substrate, in aF
    hand = 100 * 0.5 * 35.015 + 2 * (100 + 0.5) * 39.585
    assert caps.keys() == {("0", "a")}
    assert caps[("0", "a")] == pytest.approx(hand / 1000, rel=0.05)


def test_crossing_metal2_wire_matches_the_hand_figures(tmp_path):
    shapes = [("Metal1", (0, 0, 100, 0.5)), ("Metal2", (49.75, -49.75, 50.25, 50.25))]
    path = draw(tmp_path / "crossing.gds", shapes, [("Metal1", "a", 1, 0.25), ("Metal2", "b", 50, 30)])
    caps = Extractor(path).capacitances()

    # Overlap on the crossing, fringe down from the two Metal2 edges over Metal1 and up from the
    # two Metal1 edges under Metal2, in aF
    coupling = 0.5 * 0.5 * 67.225 + 2 * 0.5 * 49.543 + 2 * 0.5 * 31.073
    assert caps[("a", "b")] == pytest.approx(coupling / 1000, rel=0.05)

    # Metal2 to the substrate, less the crossing and the edges over Metal1
    ground = (100 * 0.5 - 0.5 * 0.5) * 18.180 + (2 * (100 + 0.5) - 2 * 0.5) * 34.798
    assert caps[("0", "b")] == pytest.approx(ground / 1000, rel=0.05)


# Floor of the written netlist

def wire_pair(path, spacing):
    shapes = [("Metal1", (0, 0, 1, 0.5)), ("Metal1", (0, 0.5 + spacing, 1, 1 + spacing))]
    return draw(path, shapes, [("Metal1", "a", 0.5, 0.25), ("Metal1", "b", 0.5, 0.75 + spacing)])


def coupling_lines(netlist_text):
    return [line for line in netlist_text.splitlines() if line.startswith("C") and set(line.split()[1:3]) == {"a", "b"}]


@pytest.mark.parametrize("spacing, kept", [(2.93, True), (2.935, False)], ids=["just above", "just below"])
def test_floor_keeps_only_a_coupling_above_it(tmp_path, spacing, kept):
    path = wire_pair(tmp_path / "pair.gds", spacing)
    extraction = Extractor(path).extract(["a", "b"])

    # Sidewall along the 1 um that the wires face each other, in aF
    hand = 28.735 * 1 / (spacing - 0.057)
    assert (hand > pex.FLOOR_FF * 1000) == kept

    # The margin to the floor is under 0.2 %, so the extracted value must be the hand figure itself
    assert extraction.caps[("a", "b")] == pytest.approx(hand / 1000, rel=1e-5)
    assert len(coupling_lines(extraction.spice(path))) == int(kept)


# Rules without Metal2

@pytest.fixture
def rules_without_metal2(tmp_path):
    lines = pex.kit_rules().read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.search(r"\ballm2\b", line)]
    assert len(kept) < len(lines)
    path = tmp_path / "no_metal2.tech"
    path.write_text("".join(kept))
    return pex.read_rules(path)


@pytest.mark.parametrize("shapes", [
    WIRE + [("Metal2", (4, -5, 4.5, 5))],
    [("Metal2", (4, -5, 4.5, 5))],
], ids=["over Metal1", "alone"])
def test_rules_without_metal2_refuse_a_layout_with_metal2(tmp_path, rules_without_metal2, shapes):
    path = draw(tmp_path / "metal2.gds", shapes, [("Metal2", "b", 4.25, 3)])
    with pytest.raises(ExtractionError, match="Metal2"):
        Extractor(path, rules_without_metal2).capacitances()


def test_rules_without_metal2_still_extract_metal1(tmp_path, rules_without_metal2):
    path = draw(tmp_path / "metal1.gds", WIRE, WIRE_LABEL)
    assert Extractor(path, rules_without_metal2).capacitances() == Extractor(path).capacitances()


# Broken inputs

@pytest.fixture
def inputs(tmp_path):
    files = {
        "gds": draw(tmp_path / "probe.gds", WIRE, WIRE_LABEL),
        "schematic": tmp_path / "probe.spice",
        "nets": tmp_path / "probe.nets.toml",
        "rules": tmp_path / "rules.tech",
    }
    files["schematic"].write_text(".subckt probe a\n.ends probe\n")
    files["nets"].write_text('[nets]\na = ["Metal1", 5.0, 0.25]\n')
    files["rules"].write_text(pex.kit_rules().read_text())
    return files


def arguments(files, output):
    return ["extract", str(files["gds"]), "--schematic", str(files["schematic"]), "--nets", str(files["nets"]),
            "--rules", str(files["rules"]), "-o", str(output)]


def spoil(files, key, change):
    """Break one input. None leaves its file out, bytes or text replace it, a pair of strings
    replaces the first within it, and a list of shapes is drawn beside the wire."""
    path = files[key]
    if change is None:
        files[key] = path.with_name("missing" + path.suffix)
    elif isinstance(change, bytes):
        path.write_bytes(change)
    elif isinstance(change, str):
        path.write_text(change)
    elif isinstance(change, tuple):
        text = path.read_text()
        assert change[0] in text
        path.write_text(text.replace(*change))
    else:
        draw(path, WIRE + change, WIRE_LABEL)


BROKEN = [
    pytest.param("gds", None, r"missing\.gds: no such layout", id="missing layout"),
    pytest.param("gds", random.Random(1).randbytes(4096), r"probe\.gds: unreadable layout", id="garbled layout"),
    pytest.param("gds", [("MIM", (0, 0, 2, 2))], r"probe\.gds: layer MIM 36/0 holds shapes", id="MIM layer"),
    pytest.param("schematic", None, r"missing\.spice: no such schematic", id="missing schematic"),
    pytest.param("schematic", ".subckt other a\n.ends other\n", r"probe\.spice: no subcircuit probe", id="schematic without the cell"),
    pytest.param("nets", None, r"net points .*missing\.toml is missing", id="missing net points"),
    pytest.param("nets", '[nets\na = "', r"net points .*probe\.nets\.toml is not TOML", id="garbled net points"),
    pytest.param("nets", '[nets]\na = ["Metal9", 5.0, 0.25]\n', r"probe\.nets\.toml: a is not \[layer, x, y\]", id="net point on an unknown layer"),
    pytest.param("rules", (" defaultareacap     allm1 metal1 35.015", " defaultareacap     allm1 metal1 35,015"),
                 r"rules\.tech:\d+: cannot read 'defaultareacap +allm1 metal1 35,015'", id="garbled rules line"),
    pytest.param("rules", (" sidehalo 8\n", ""), r"rules\.tech: no sidehalo", id="rules without sidehalo"),
]


def test_unbroken_inputs_extract(inputs, tmp_path):
    output = tmp_path / "out.spice"
    assert pex.main(arguments(inputs, output)) == 0
    assert ".subckt probe a\n" in output.read_text()


@pytest.mark.parametrize("key, change, message", BROKEN)
def test_broken_input_fails_in_the_library(inputs, key, change, message):
    spoil(inputs, key, change)
    with pytest.raises(ValueError, match=message):
        rules = pex.read_rules(inputs["rules"])
        probes = pex.read_probes(inputs["nets"])
        ports = pex.read_ports(inputs["schematic"], "probe")
        pex.extract(inputs["gds"], ports, rules, probes)


@pytest.mark.parametrize("key, change, message", BROKEN)
def test_broken_input_fails_on_the_command_line(inputs, tmp_path, capsys, key, change, message):
    spoil(inputs, key, change)
    output = tmp_path / "out.spice"
    assert pex.main(arguments(inputs, output)) == 1
    error = capsys.readouterr().err
    assert error.startswith("error:")
    assert re.search(message, error)
    assert not output.exists()


@pytest.mark.parametrize("line", [
    " sidehalo eight\n",
    " sidehalo\n",
], ids=["not a number", "no value"])
def test_garbled_sidehalo_fails_naming_the_file(inputs, tmp_path, capsys, line):
    spoil(inputs, "rules", (" sidehalo 8\n", line))
    assert pex.main(arguments(inputs, tmp_path / "out.spice")) == 1
    assert re.search(r"rules\.tech.*sidehalo", capsys.readouterr().err)


# Net names

def two_wires(path, labels=()):
    return draw(path, WIRE + [("Metal1", (0, 2, 10, 2.5))], labels)


def test_labels_name_nets(tmp_path):
    path = two_wires(tmp_path / "named.gds", [("Metal1", "a", 1, 0.25), ("Metal1", "b", 1, 2.25)])
    extractor = Extractor(path, probes={"b": ("Metal1", 9, 2.25)})
    assert sorted(extractor.names.values()) == ["0", "a", "b"]
    assert extractor.capacitances().keys() == {("0", "a"), ("0", "b"), ("a", "b")}


def test_probe_on_an_empty_point_fails(tmp_path):
    path = two_wires(tmp_path / "wires.gds", [("Metal1", "a", 1, 0.25)])
    with pytest.raises(ExtractionError, match=r"net b has no shape on Metal1 at \(5\.0, 1\.25\) um"):
        Extractor(path, probes={"b": ("Metal1", 5.0, 1.25)})


def test_two_probes_on_one_net_fail(tmp_path):
    path = two_wires(tmp_path / "wires.gds")
    with pytest.raises(ExtractionError, match="nets a and b are one net"):
        Extractor(path, probes={"a": ("Metal1", 1, 0.25), "b": ("Metal1", 9, 0.25)})


def test_two_labels_on_one_net_fail(tmp_path):
    path = two_wires(tmp_path / "wires.gds", [("Metal1", "a", 1, 0.25), ("Metal1", "b", 9, 0.25)])
    with pytest.raises(ExtractionError, match="labels a, b are on one net"):
        Extractor(path)


def test_one_label_on_two_nets_fails(tmp_path):
    path = two_wires(tmp_path / "wires.gds", [("Metal1", "a", 1, 0.25), ("Metal1", "a", 1, 2.25)])
    with pytest.raises(ExtractionError, match="a names more than one net"):
        Extractor(path)


def test_label_on_no_metal_fails(tmp_path):
    path = two_wires(tmp_path / "wires.gds", [("Metal1", "a", 1, 0.25), ("Metal1", "stray", 5, 1.25)])
    with pytest.raises(ExtractionError, match="stray"):
        Extractor(path)


def test_wire_on_no_device_and_no_port_is_refused(tmp_path):
    path = two_wires(tmp_path / "wires.gds", [("Metal1", "a", 1, 0.25)])
    with pytest.raises(ExtractionError, match="nets unnamed0 touch no device and no port"):
        Extractor(path).extract(["a"])


def test_unlabelled_substrate_is_net_0(tmp_path):
    path = draw(tmp_path / "wire.gds", WIRE, WIRE_LABEL)
    extraction = Extractor(path).extract(["a"])
    assert extraction.caps.keys() == {("0", "a")}
    assert re.search(r"^C0 0 a ", extraction.spice(path), re.M)


# Comparison

@pytest.mark.parametrize("low, high", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("high_first", [False, True], ids=["low listed first", "high listed first"])
def test_compare_picks_the_least_and_greatest_ratio(low, high, high_first):
    nets = [(low, 2.0, 2.0), (high, 3.0, 2.5)]
    if high_first:
        nets.reverse()
    ours = {net: value for net, value, _ in nets}
    theirs = {net: value for net, _, value in nets}
    _, outside, least, greatest = pex.compare(ours, theirs)
    assert (least[0], least[3]) == (low, pytest.approx(1.0))
    assert (greatest[0], greatest[3]) == (high, pytest.approx(1.2))
    assert outside == []


@pytest.mark.parametrize("ratio, out", [
    (1.5 * 1.001, True), (1.5 * 0.999, False), (1 / (1.5 * 1.001), True), (1 / (1.5 * 0.999), False),
], ids=["just past 1.5", "just inside 1.5", "just past 1/1.5", "just inside 1/1.5"])
@pytest.mark.parametrize("tested, steady", [("a", "b"), ("b", "a")])
def test_compare_lists_the_nets_outside_the_bound(ratio, out, tested, steady):
    ours = {steady: 2.0, tested: 2.0 * ratio}
    theirs = {tested: 2.0, steady: 2.0}
    _, outside, least, greatest = pex.compare(ours, theirs)
    assert outside == ([tested] if out else [])
    assert (least[0], greatest[0]) == ((tested, steady) if ratio < 1 else (steady, tested))


def test_compare_without_a_net_over_the_cut_fails():
    with pytest.raises(ExtractionError, match="no net holds more than 1.0 fF"):
        pex.compare({"a": 0.9}, {"a": 1.0})


def test_read_caps_adds_each_capacitor_to_both_nets(tmp_path):
    path = tmp_path / "caps.spice"
    path.write_text("* caps\n.subckt caps a b\nC0 a b 0.5f\nC1 a 0 2e-15\nX0 a b 0 cell\n.ends caps\n")
    assert pex.read_caps(path) == pytest.approx({"a": 2.5, "b": 0.5, "0": 2.0})


@pytest.mark.parametrize("text, message", [
    ("* caps\nC0 a b half\n", r"caps\.spice:2: cannot read 'C0 a b half'"),
    ("* caps\nC0 a b\n", r"caps\.spice:2: cannot read 'C0 a b'"),
    ("* caps\nX0 a b 0 cell\n", r"caps\.spice: holds no capacitor"),
], ids=["garbled value", "no value", "no capacitor"])
def test_read_caps_refuses_a_netlist_it_cannot_read(tmp_path, capsys, text, message):
    path = tmp_path / "caps.spice"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        pex.read_caps(path)

    good = tmp_path / "good.spice"
    good.write_text("C0 a 0 2f\n")
    assert pex.main(["compare", str(good), str(path)]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_read_caps_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(ExtractionError, match=r"none\.spice: no such netlist"):
        pex.read_caps(tmp_path / "none.spice")


# One MOS

@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    cell = Mos("nmos", w=2, l=0.5, fingers=2, dummies=0).draw()
    path = tmp_path_factory.mktemp("mos") / f"{cell.name}.gds"
    cell.write_gds(path)
    return cell, path


def test_mos_fingers_are_extracted_at_the_drawn_size(nmos):
    cell, path = nmos
    drawn = next(d for d in cell.devices if d.name == "M1")
    devices = Extractor(path).devices()
    assert len(devices) == drawn.fingers
    for device in devices:
        assert device.model == drawn.model
        assert (sorted(device.nets[::2]), device.nets[1::2]) == (["d", "s"], ("g", "b"))
        assert device.l_um == pytest.approx(drawn.l_um)
    assert sum(d.w_um for d in devices) == pytest.approx(drawn.w_um)


def test_mos_source_and_drain_areas_add_up_to_the_drawn_diffusion(nmos):
    _, path = nmos
    drawing, top = gds.read(path)

    def region(name):
        return kdb.Region(top.shapes(drawing.layer(*tech.LAYERS[name]))).merged()

    # The ring's Activ touches no poly, so only the row of fingers is left
    poly = region("GatPoly")
    row = region("Activ").interacting(poly)
    assert row.count() == 1
    diffusion = (row - poly).area() * tech.DBU_UM ** 2
    assert diffusion > 0

    devices = Extractor(path).devices()
    assert sum(d.as_um2 + d.ad_um2 for d in devices) == pytest.approx(diffusion, rel=1e-6)


def test_every_device_is_written_as_laid_out(nmos):
    _, path = nmos
    lines = [line for line in Extractor(path).extract(["d", "g", "s", "b"]).spice(path).splitlines() if line.startswith("X")]

    # Without pre_layout=0 the kit's model adds its own allowance for the wiring a second time
    assert len(lines) == 2
    assert all(line.endswith(" pre_layout=0") for line in lines)


def test_gates_add_their_area_and_edges_to_the_substrate(nmos):
    _, path = nmos
    without = Extractor(path).capacitances()
    with_gates = Extractor(path, gates=True).capacitances()

    # Two fingers of 2 um by 0.5 um, each with two 2 um edges along its source and drain, in aF.
    # The ring ties the substrate to the bulk port, so the substrate is net b here.
    hand = 2 * 2 * 0.5 * 87.433 + 2 * 2 * 2 * 44.537
    assert with_gates[("b", "g")] - without[("b", "g")] == pytest.approx(hand / 1000, rel=0.05)

    del with_gates[("b", "g")], without[("b", "g")]
    assert with_gates == pytest.approx(without)


# Memory cells

@pytest.fixture(scope="module")
def memory_cells(memory_layouts):
    sizes = netlist.read_sizes(SIZES)
    extracted = {name: pex.extract(path, plan.ports(name, sizes), probes=pex.read_probes(points))
                 for name, (_, path, points) in memory_layouts.items()}
    return sizes, extracted


@pytest.mark.parametrize("name", CELLS)
def test_memory_cell_names_every_net_of_the_plan(memory_cells, name):
    sizes, extracted = memory_cells
    extraction = extracted[name]
    wanted = {net for device in plan.devices(plan.CELLS[name](sizes)) for net in device.nets}
    found = set(extraction.nets) | {net for pair in extraction.caps for net in pair}
    assert extraction.ports == list(plan.ports(name, sizes))
    assert wanted <= found
    assert sorted(net for net in found if net.startswith("unnamed")) == []


@pytest.mark.parametrize("name", CELLS)
def test_memory_cell_has_a_device_for_each_finger_of_the_plan(memory_cells, name):
    sizes, extracted = memory_cells
    values = netlist.size_values(sizes)
    wanted = Counter()
    for device in plan.devices(plan.CELLS[name](sizes)):
        wanted[device.model] += int(round(plan.evaluate(device.ng, values)))
    assert Counter(d.model for d in extracted[name].devices) == wanted


@pytest.mark.parametrize("name", CELLS)
def test_memory_cell_capacitance_is_positive(memory_cells, name):
    _, extracted = memory_cells
    assert sum(extracted[name].caps.values()) > 0
