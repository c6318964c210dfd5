import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lizprim import rings, tech
from lizprim.__main__ import write_cell_list
from lizprim.cell import Cell
from lizprim.geometry import box, grown
from lizprim.primitives import Mos, Ring

ROOT = Path(__file__).parent.parent

DEVICES = [
    Mos(type="nmos", w=1.0, fingers=3, dummies=1),
    Mos(type="pmos", w=2.0, l=0.5, fingers=2, dummies=2),
]
PAIR = {
    "nmos": Mos(type="nmos", w=1.0, fingers=4, dummies=1),
    "pmos": Mos(type="pmos", w=1.0, fingers=2, dummies=1),
}


def gates(mos):
    return mos.fingers + 2 * mos.dummies


def tap_of(mos):
    return "ptap" if mos.type == "nmos" else "ntap"


def tap_rings(cell):
    return sorted((p for p in cell.region("Activ").each() if p.holes()), key=lambda p: p.bbox().left)


def tap_ring(cell):
    found = tap_rings(cell)
    assert len(found) == 1
    return found[0]


def hole_box(ring):
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def without(cell, layer, shape):
    cell.shapes[layer] = cell.region(layer) - kdb.Region(shape)


def slit(cell, layers, ring):
    """Cut the left side of a ring across, one grid step high."""
    outer, inner = ring.bbox(), hole_box(ring)
    middle = tech.snap_down(inner.center().y)
    for name in layers:
        without(cell, name, kdb.Box(outer.left, middle, inner.left, middle + tech.GRID))


def written(cell, directory):
    path = directory / f"{cell.name}.gds"
    cell.write_gds(path)
    return path


def test_sweep_keeps_the_rule(sweep_build, sweep_primitives):
    problems = []
    for primitive in sweep_primitives:
        problems += rings.check(sweep_build / "gds" / f"{primitive.name}.gds")
    assert problems == []


# Gates and their rings

@pytest.mark.parametrize("mos", DEVICES, ids=lambda mos: mos.name)
def test_ring_opened_by_one_grid_step_fails(mos, tmp_path):
    cell = mos.draw()
    assert rings.check(written(cell, tmp_path)) == []

    slit(cell, ["Activ"], tap_ring(cell))
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == 1 + gates(mos)
    assert f"{tap_of(mos)} at" in problems[0] and "does not close" in problems[0]
    assert all(f"{mos.type} gate" in p and f"lies in no closed {tap_of(mos)} ring" in p for p in problems[1:])


@pytest.mark.parametrize("mos", DEVICES, ids=lambda mos: mos.name)
def test_ring_metal_opened_by_one_grid_step_fails(mos, tmp_path):
    cell = mos.draw()
    slit(cell, ["Metal1"], tap_ring(cell))
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == 1 + gates(mos)
    assert "its Metal1 does not close" in problems[0]


@pytest.mark.parametrize("mos", DEVICES, ids=lambda mos: mos.name)
def test_missing_ring_fails(mos, tmp_path):
    cell = mos.draw()
    without(cell, "Activ", tap_ring(cell))
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == gates(mos)
    assert all(p.endswith(f"lies in no closed {tap_of(mos)} ring") for p in problems)


def pair():
    cell = Cell("pair")
    left = PAIR["nmos"].draw()
    cell.merge(left)
    cell.merge(PAIR["pmos"].draw(), left.bbox().right + tech.to_dbu(2.0))
    return cell


def test_two_arrays_each_in_its_ring_pass(tmp_path):
    cell = pair()
    assert len(tap_rings(cell)) == 2
    assert rings.check(written(cell, tmp_path)) == []


@pytest.mark.parametrize("removed", ["nmos", "pmos"])
def test_two_arrays_with_one_ring_removed_fail(removed, tmp_path):
    cell = pair()
    without(cell, "Activ", tap_rings(cell)[0 if removed == "nmos" else 1])
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == gates(PAIR[removed])
    assert all(f"{removed} gate" in p for p in problems)


def test_nmos_in_an_ntap_ring_fails(tmp_path):
    mos = DEVICES[0]
    cell = mos.draw()
    ring = tap_ring(cell)
    outer, inner = ring.bbox(), hole_box(ring)

    # Turn the ptap ring into an ntap ring, with NWell over the ring only
    cell.shapes["pSD"] = kdb.Region()
    cell.add("NWell", kdb.Region(grown(outer, tech.rule("NW.e"))) - kdb.Region(grown(inner, -tech.rule("NW.e"))))
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == gates(mos)
    assert all("nmos gate" in p and p.endswith("lies in no closed ptap ring but in an ntap ring, the wrong type") for p in problems)


def device_activ(cell):
    """The cell's Activ without its tap ring."""
    device = kdb.Region()
    for polygon in cell.region("Activ").each():
        if not polygon.holes():
            device.insert(polygon)
    return device


def test_pmos_in_a_ptap_ring_fails(tmp_path):
    mos = DEVICES[1]
    cell = mos.draw()
    ring = tap_ring(cell)
    outer, inner = ring.bbox(), hole_box(ring)

    # Shrink the NWell to the device and put pSD over the ring
    device = device_activ(cell)
    cell.shapes["NWell"] = device.sized(tech.rule("NW.c"))
    margin = tech.rule("pSD.c1")
    cell.add("pSD", kdb.Region(grown(outer, margin)) - kdb.Region(grown(inner, -margin)))
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == gates(mos)
    assert all("pmos gate" in p and p.endswith("lies in no closed ntap ring but in a ptap ring, the wrong type") for p in problems)


def test_pmos_in_a_well_apart_from_its_ring_fails(tmp_path):
    mos = DEVICES[1]
    cell = mos.draw()
    ring = tap_ring(cell)
    outer, inner = ring.bbox(), hole_box(ring)

    # The ring's NWell stops at the ring's inner edge, 20 nm short of the device's NWell
    device = device_activ(cell)
    cell.shapes["NWell"] = device.sized(tech.rule("NW.c")) + (kdb.Region(grown(outer, tech.rule("NW.e"))) - kdb.Region(inner))
    assert cell.region("NWell").count() == 2
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == gates(mos)
    assert all(p.endswith("lies in a closed ntap ring whose NWell does not reach it") for p in problems)


def test_gate_of_neither_type_fails(tmp_path):
    mos = DEVICES[0]
    cell = mos.draw()
    cell.add("NWell", cell.region("GatPoly").bbox())
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == gates(mos)
    assert all("is neither an nmos" in p for p in problems)


def test_gap_inside_a_closed_outer_ring_fails(tmp_path):
    mos = DEVICES[0]
    inner_cell = mos.draw()
    slit(inner_cell, ["Activ", "Metal1"], tap_ring(inner_cell))
    space = tech.to_dbu(1.0)
    size = inner_cell.bbox()
    outer_ring = Ring("ptap", tech.um(size.width() + 2 * space), tech.um(size.height() + 2 * space)).draw()
    cell = Cell("nested")
    cell.merge(outer_ring)
    corner = hole_box(tap_ring(outer_ring)).p1
    cell.merge(inner_cell, corner.x + space, corner.y + space)

    problems = rings.check(written(cell, tmp_path))

    # The outer ring guards every gate, and the opened inner ring is still a tap with a gap
    assert len(problems) == 1
    assert "ptap at" in problems[0] and "does not close" in problems[0]


# Lone rings

@pytest.mark.parametrize("type_", ["ptap", "ntap"])
def test_lone_ring_with_a_gap_fails(type_, tmp_path):
    cell = Ring(type_, 2.0, 2.0).draw()
    assert rings.check(written(cell, tmp_path)) == []

    slit(cell, ["Activ"], tap_ring(cell))
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == 1
    assert problems[0].startswith(f"{cell.name}: {type_} at") and problems[0].endswith("does not close (a ring with a gap)")


def test_ring_crossed_by_poly_fails(tmp_path):
    cell = Ring("ptap", 2.0, 2.0).draw()
    ring = tap_ring(cell)
    outer, inner = ring.bbox(), hole_box(ring)
    middle = tech.snap_down(inner.center().y)
    cell.add("GatPoly", kdb.Box(outer.left - 200, middle, inner.left + 200, middle + tech.rule("Gat.a")))
    problems = rings.check(written(cell, tmp_path))

    # Activ under a gate is a device's, so the ring is no tap at all, and its gate has no well
    assert len(problems) == 1
    assert "is neither an nmos" in problems[0]


def test_ring_without_contacts_fails(tmp_path):
    cell = Ring("ntap", 2.0, 2.0).draw()
    cell.shapes["Cont"] = kdb.Region()
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == 1
    assert problems[0].endswith("holds no contact")


def cornered(cell, layer, overlap):
    """Redraw a ring's layer from its four sides with the top left corner square left out.

    The left side ends at the lower left corner of the top side, and an overlap stretches both into each other."""
    ring = tap_ring(cell)
    o, i = ring.bbox(), hole_box(ring)
    sides = kdb.Region()
    sides.insert(box(o.left, o.bottom, o.right, i.bottom))
    sides.insert(box(i.right, o.bottom, o.right, o.top))
    sides.insert(box(i.left - overlap, i.top, o.right, o.top))
    sides.insert(box(o.left, o.bottom, i.left, i.top + overlap))
    cell.shapes[layer] = (cell.region(layer) - kdb.Region(ring)) + sides


# A ring whose sides meet at one point has no width there, so nothing flows round it and
# it is open. An overlap of one grid step shares a 5 nm square, so the loop is closed here,
# and the kit's DRC finds the neck under Act.a or M1.a.
@pytest.mark.parametrize("layer, says", [("Activ", "does not close (a ring with a gap)"), ("Metal1", "its Metal1 does not close")])
def test_ring_touching_at_one_corner_is_open(layer, says, tmp_path):
    cell = Ring("ptap", 2.0, 2.0).draw()
    cornered(cell, layer, 0)
    problems = rings.check(written(cell, tmp_path))

    assert len(problems) == 1
    assert problems[0].endswith(says)


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_overlapping_by_one_grid_step_closes(layer, tmp_path):
    cell = Ring("ptap", 2.0, 2.0).draw()
    cornered(cell, layer, tech.GRID)
    assert rings.check(written(cell, tmp_path)) == []


def test_cell_without_mos_or_tap_passes(tmp_path):
    cell = Cell("plates")
    cell.add("Metal5", kdb.Box(0, 0, 5000, 5000))
    cell.add("TopMetal1", kdb.Box(500, 500, 4500, 4500))
    assert rings.check(written(cell, tmp_path)) == []


# Files

def test_missing_gds_refused(tmp_path):
    with pytest.raises(ValueError, match="no such layout"):
        rings.check(tmp_path / "absent.gds")


def test_garbled_gds_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("nmos_w1u00_l0u13_f1_d1\n")

    with pytest.raises(ValueError, match="unreadable layout"):
        rings.check(path)


# The command

@pytest.fixture
def drawn(tmp_path):
    """A cell list of two clean cells and the folder of their GDS."""
    names = []
    for primitive in (DEVICES[0], Ring("ntap", 2.0, 2.0)):
        cell = primitive.draw()
        written(cell, tmp_path / "gds")
        names.append(cell.name)
    return names, tmp_path / "gds"


def test_command_on_clean_cells_passes(drawn, tmp_path, capsys):
    names, gds = drawn
    write_cell_list(names, tmp_path / "cells.toml")

    assert rings.main([str(tmp_path / "cells.toml"), str(gds)]) == 0
    assert capsys.readouterr().out == "rings: 2 of 2 cells keep the rule, 0 problems in 0 cells\n"


def test_command_names_a_missing_gds(drawn, tmp_path):
    names, gds = drawn
    write_cell_list(names + ["nmos_absent"], tmp_path / "cells.toml")

    run = subprocess.run([sys.executable, "-m", "lizprim.rings", str(tmp_path / "cells.toml"), str(gds)],
                         cwd=ROOT, capture_output=True, text=True)

    assert run.returncode != 0
    lines = run.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("nmos_absent: ") and lines[0].endswith("no such layout")
    assert lines[1] == "rings: 2 of 3 cells keep the rule, 1 problems in 1 cells"


def test_command_fails_an_unreadable_gds(drawn, tmp_path, capsys):
    names, gds = drawn
    (gds / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    write_cell_list(names + ["garbled"], tmp_path / "cells.toml")

    assert rings.main([str(tmp_path / "cells.toml"), str(gds)]) == 1
    assert "garbled: " in capsys.readouterr().out


def test_command_fails_a_top_cell_of_another_name(drawn, tmp_path, capsys):
    names, gds = drawn
    (gds / f"{names[0]}.gds").rename(gds / "renamed.gds")
    write_cell_list(["renamed"], tmp_path / "cells.toml")

    assert rings.main([str(tmp_path / "cells.toml"), str(gds)]) == 1
    assert f"renamed: the top cell of {gds / 'renamed.gds'} is {names[0]}" in capsys.readouterr().out


def test_command_fails_a_gap_in_a_lone_ring(tmp_path, capsys):
    cell = Ring("ptap", 5.0, 3.0).draw()
    slit(cell, ["Activ", "Metal1"], tap_ring(cell))
    written(cell, tmp_path / "gds")
    write_cell_list([cell.name], tmp_path / "cells.toml")

    assert rings.main([str(tmp_path / "cells.toml"), str(tmp_path / "gds")]) == 1
    assert "does not close" in capsys.readouterr().out


@pytest.mark.parametrize("text, says", [
    (None, "is missing"),
    ("[library]\ncells = []\n", "holds no cells"),
    ("", "holds no cells"),
    ('[library]\ncells = ["nmos_w1u00_l0u13_f1_d1"\n', "is not TOML"),
    ("[library]\ncells = [3]\n", "is not a cell name"),
    ('[library]\ncells = ["a", "a"]\n', "a listed twice"),
    ('library = "cells"\n', "holds no cells"),
], ids=["missing", "empty", "blank", "garbled", "number", "twice", "no table"])
def test_command_refuses_a_bad_cell_list(text, says, tmp_path, capsys):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)

    assert rings.main([str(path), str(tmp_path)]) == 2
    assert says in capsys.readouterr().err
