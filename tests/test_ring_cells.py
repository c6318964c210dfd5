import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.__main__ import build, read_sweep
from lizprim.primitives import Ring

SWEEP = "tests/cases/sweep.toml"


def ring_points():
    return [build(kind, params) for kind, params in read_sweep(SWEEP) if kind == "ring"]


def region(layout, name):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def loops(layout, name):
    """Number of closed loops on a layer: polygons with exactly one hole."""
    polygons = list(region(layout, name).each())
    return sum(1 for p in polygons if p.holes() == 1), len(polygons)


def pin_on_ring(layout, port):
    metal = region(layout, "Metal1")
    return (kdb.Region(port.box) - metal).is_empty()


def test_sweep_holds_both_ring_types():
    types = {ring.type for ring in ring_points()}
    assert types == {"ptap", "ntap"}


@pytest.mark.parametrize("ring", ring_points(), ids=lambda r: r.name)
def test_ring_is_one_closed_loop(ring):
    cell = ring.draw()
    layout = cell.layout()

    for name in ("Activ", "Metal1"):
        closed, total = loops(layout, name)
        assert (closed, total) == (1, 1), f"{name}: {total} polygons, {closed} closed"

    assert [p.name for p in cell.ports] == ["ring"]
    assert pin_on_ring(layout, cell.ports[0])


def test_opened_ring_is_not_a_loop():
    cell = Ring("ptap", 2.0, 2.0).draw()
    layout = cell.layout()
    top = layout.top_cell()
    activ = layout.layer(*tech.LAYERS["Activ"])
    inner = region(layout, "Activ").bbox()
    cut = kdb.Box(inner.center().x, inner.bottom - 10, inner.center().x + tech.GRID, inner.top + 10)
    opened = region(layout, "Activ") - kdb.Region(cut)
    top.shapes(activ).clear()
    top.shapes(activ).insert(opened)

    closed, _ = loops(layout, "Activ")
    assert closed == 0
