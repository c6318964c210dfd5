import tomllib

import pytest

from lizprim import tech
from lizprim.__main__ import main, read_sweep
from lizprim.primitives import Centroid, Mirror, Mos, Ring, Switch

BAD_FILES = [
    ("sweep_missing.toml", "is missing"),
    ("sweep_garbled.toml", "is not TOML"),
    ("sweep_no_points.toml", "has no [[point]] entries"),
    ("sweep_no_kind.toml", "point 2 has no kind"),
]


def test_sweep_covers_the_corners(sweep_primitives):
    devices = [primitive for primitive in sweep_primitives if isinstance(primitive, Mos)]
    switches = [primitive for primitive in sweep_primitives if isinstance(primitive, Switch)]

    assert len(sweep_primitives) >= 24
    assert {device.type for device in devices} == {"nmos", "pmos"}
    assert {device.fingers % 2 for device in devices} == {0, 1}
    assert {switch.dummy for switch in switches} == {False, True}


def odd_multiple(value_um):
    return tech.to_dbu(value_um) // tech.GRID % 2 == 1


KINDS_AND_TYPES = [
    (Mos, "nmos"), (Mos, "pmos"), (Switch, "nmos"), (Switch, "pmos"), (Switch, "tgate"),
    (Mirror, "nmos"), (Mirror, "pmos"), (Centroid, "nmos"), (Centroid, "pmos"),
]


@pytest.mark.parametrize("kind, type_", KINDS_AND_TYPES)
def test_sweep_holds_odd_multiples_of_the_grid(kind, type_, sweep_primitives):
    points = [primitive for primitive in sweep_primitives if isinstance(primitive, kind) and primitive.type == type_]
    assert any(odd_multiple(primitive.l) for primitive in points)
    assert any(odd_multiple(primitive.w) for primitive in points)
    assert any(odd_multiple(primitive.ring_width) for primitive in points)


@pytest.mark.parametrize("type_", ["ptap", "ntap"])
def test_sweep_holds_odd_ring_sizes(type_, sweep_primitives):
    points = [primitive for primitive in sweep_primitives if isinstance(primitive, Ring) and primitive.type == type_]
    assert any(odd_multiple(primitive.width) or odd_multiple(primitive.height) for primitive in points)
    assert any(odd_multiple(primitive.ring_width) for primitive in points)


def test_sweep_holds_every_mirror_ratio_and_centroid_count(sweep_primitives):
    ratios = {primitive.ratio for primitive in sweep_primitives if isinstance(primitive, Mirror)}
    counts = {primitive.counts for primitive in sweep_primitives if isinstance(primitive, Centroid)}

    assert {"1:1", "1:2", "1:3", "1:4", "1:8"} <= ratios
    assert {"1:2", "2:4", "2:2:4", "2:2:3"} <= counts


def test_every_sweep_point_draws(sweep_primitives):
    names = [primitive.name for primitive in sweep_primitives]
    assert len(set(names)) == len(names)

    for primitive in sweep_primitives:
        cell = primitive.draw()
        assert cell.name == primitive.name
        assert cell.ports


def test_sweep_writes_every_view_and_the_cell_list(sweep_build, sweep_primitives):
    listed = tomllib.loads((sweep_build / "sweep" / "cells.toml").read_text())["library"]["cells"]
    assert listed == [primitive.name for primitive in sweep_primitives]

    for name in listed:
        for view in ("gds", "spice", "lef"):
            assert (sweep_build / view / f"{name}.{view}").is_file()


@pytest.mark.parametrize("case, words", BAD_FILES)
def test_bad_sweep_file_refused(case, words, cases, tmp_path, capsys):
    path = cases / case

    assert main(["sweep", str(path), "-o", str(tmp_path)]) != 0
    error = capsys.readouterr().err
    assert str(path) in error
    assert words in error
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("case, words", BAD_FILES)
def test_read_sweep_names_the_problem(case, words, cases):
    with pytest.raises(ValueError) as refusal:
        read_sweep(cases / case)
    assert words in str(refusal.value)


def test_binary_sweep_file_refused_as_not_toml(tmp_path):
    path = tmp_path / "cell.gds"
    Mos().draw().write_gds(path)

    with pytest.raises(ValueError, match="is not TOML"):
        read_sweep(path)


def test_fractional_fingers_in_sweep_refused(cases, tmp_path, capsys):
    assert main(["sweep", str(cases / "sweep_fractional_fingers.toml"), "-o", str(tmp_path)]) != 0
    assert "fingers=2.5" in capsys.readouterr().err


def test_point_past_a_limit_stops_the_sweep_before_drawing(tmp_path, capsys):
    path = tmp_path / "sweep.toml"
    path.write_text('[[point]]\nkind = "mos"\nw = 1.0\n\n[[point]]\nkind = "mos"\nw = 0.145\n')

    assert main(["sweep", str(path), "-o", str(tmp_path / "build")]) != 0
    assert "w=0.145" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
