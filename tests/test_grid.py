import itertools

import klayout.db as kdb
import pytest

from lizprim import grid, tech
from lizprim.primitives import Centroid, Mirror, Mos, Ring, Switch

# Lengths and widths around odd and even multiples of the grid
LENGTHS = [0.13, 0.135, 0.785, 1.0, 2.715]
WIDTHS = [0.155, 0.295, 0.305, 2.695, 4.0]


def odd_points():
    for type_, w, l in itertools.product(("nmos", "pmos"), WIDTHS, LENGTHS):
        yield Mos(type=type_, w=w, l=l, fingers=3, dummies=1)
    for type_, w, l in itertools.product(("nmos", "pmos", "tgate"), WIDTHS[2:], LENGTHS[1::2]):
        yield Switch(type=type_, w=w, l=l, dummy=True)
    for type_, w, l in itertools.product(("nmos", "pmos"), WIDTHS[::2], LENGTHS[1::2]):
        yield Mirror(type=type_, w=w, l=l, ratio="1:3")
        yield Centroid(type=type_, w=w, l=l, counts="2:2:3", ring_width=0.335)
    for type_, width in itertools.product(("ptap", "ntap"), (0.785, 2.695)):
        yield Ring(type=type_, width=width, height=0.785, ring_width=0.335)


def written(primitive, directory):
    path = directory / f"{primitive.name}.gds"
    primitive.draw().write_gds(path)
    return path


def test_sweep_on_grid(sweep_build, sweep_primitives):
    problems = []
    for primitive in sweep_primitives:
        problems += grid.check(sweep_build / "gds" / f"{primitive.name}.gds")
    assert problems == []


def test_odd_multiples_on_grid(tmp_path):
    problems = []
    for primitive in odd_points():
        problems += grid.check(written(primitive, tmp_path))
    assert problems == []


def moved_copy(path, layer_name, dx, target):
    layout = kdb.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*tech.LAYERS[layer_name]))
    first = next(iter(shapes.each()))
    first.transform(kdb.Trans(dx, 0))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("layer_name", ["GatPoly", "Metal1", "Metal1.text"])
def test_shape_moved_by_one_nm_fails(layer_name, tmp_path):
    path = written(Mos(w=1.0, l=0.5, fingers=2), tmp_path)
    assert grid.check(path) == []

    problems = grid.check(moved_copy(path, layer_name, 1, tmp_path / "moved.gds"))
    layer, datatype = tech.LAYERS[layer_name]
    assert problems
    assert all(f"{layer}/{datatype} vertex" in problem for problem in problems)


def test_shape_moved_by_one_grid_step_passes(tmp_path):
    path = written(Mos(w=1.0, l=0.5, fingers=2), tmp_path)
    assert grid.check(moved_copy(path, "Metal1", tech.GRID, tmp_path / "moved.gds")) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="no such layout"):
        grid.check(tmp_path / "absent.gds")


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(ValueError, match="unreadable layout"):
        grid.check(path)


def test_other_database_unit_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.0005
    layout.create_cell("top").shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, 10, 10))
    path = tmp_path / "fine.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="database unit"):
        grid.check(path)
