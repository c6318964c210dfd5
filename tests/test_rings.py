import klayout.db as kdb
import pytest

from lizprim import rings, tech
from lizprim.primitives import Mos, Ring

DEVICES = [
    Mos(type="nmos", w=1.0, fingers=3, dummies=1),
    Mos(type="pmos", w=2.0, l=0.5, fingers=2, dummies=2),
]


def activ_of(layout):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"]))).merged()


def replace_activ(layout, activ):
    shapes = layout.top_cell().shapes(layout.layer(*tech.LAYERS["Activ"]))
    shapes.clear()
    shapes.insert(activ)


def tap_ring(activ):
    rings_found = [polygon for polygon in activ.each() if polygon.holes()]
    assert len(rings_found) == 1
    return rings_found[0]


def test_sweep_devices_sit_in_closed_rings(sweep_build, sweep_primitives):
    problems = []
    for primitive in sweep_primitives:
        if isinstance(primitive, Ring):
            continue
        problems += rings.check(sweep_build / "gds" / f"{primitive.name}.gds")
    assert problems == []


@pytest.mark.parametrize("mos", DEVICES, ids=lambda mos: mos.name)
def test_ring_opened_by_one_grid_step(mos, tmp_path):
    layout = mos.draw().layout()
    layout.write(str(tmp_path / "closed.gds"))
    assert rings.check(tmp_path / "closed.gds") == []

    # Slit the left ring side
    activ = activ_of(layout)
    ring = tap_ring(activ)
    outer = ring.bbox()
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = tech.snap_down(hole.center().y)
    slit = kdb.Box(outer.left, middle, hole.left, middle + tech.GRID)
    replace_activ(layout, activ - kdb.Region(slit))
    layout.write(str(tmp_path / "opened.gds"))

    problems = rings.check(tmp_path / "opened.gds")
    assert len(problems) == mos.fingers + 2 * mos.dummies
    assert all(f"{mos.type} gate" in problem for problem in problems)


@pytest.mark.parametrize("mos", DEVICES, ids=lambda mos: mos.name)
def test_ring_deleted(mos, tmp_path):
    layout = mos.draw().layout()
    activ = activ_of(layout)
    replace_activ(layout, activ - kdb.Region(tap_ring(activ)))
    layout.write(str(tmp_path / "bare.gds"))

    problems = rings.check(tmp_path / "bare.gds")
    assert len(problems) == mos.fingers + 2 * mos.dummies
    assert all(f"{mos.type} gate" in problem for problem in problems)


def test_missing_gds_refused(tmp_path):
    with pytest.raises(ValueError, match="no such layout"):
        rings.check(tmp_path / "absent.gds")


def test_garbled_gds_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("nmos_w1u00_l0u13_f1_d1\n")

    with pytest.raises(ValueError, match="unreadable layout"):
        rings.check(path)
