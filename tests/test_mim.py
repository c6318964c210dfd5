import re

import klayout.db as kdb
import pytest

from lizprim import grid, tech
from lizprim.primitives.mim import Mim

REFUSED = [
    pytest.param({"w": 1.135}, ["w=1.135", "MIM.a (1.14 um)"], id="w-MIM.a"),
    pytest.param({"l": 1.135}, ["l=1.135", "MIM.a (1.14 um)"], id="l-MIM.a"),
    pytest.param({"w": 1.14, "l": 1.14}, ["1.2996 um2", "MIM.f (1.3 um2)"], id="area-MIM.f"),
    pytest.param({"w": 75.0, "l": 75.005}, ["5625.3750 um2", "MIM.g"], id="area-MIM.g-long-l"),
    pytest.param({"w": 75.005, "l": 75.0}, ["5625.3750 um2", "MIM.g"], id="area-MIM.g-long-w"),
    pytest.param({"w": 5.002}, ["w=5.002", "5 nm grid"], id="w-grid"),
    pytest.param({"l": 5.002}, ["l=5.002", "5 nm grid"], id="l-grid"),
    pytest.param({"w": "5"}, ["w=5", "not a length"], id="w-text"),
    pytest.param({"l": True}, ["l=True", "not a length"], id="l-bool"),
    pytest.param({"w": float("nan")}, ["w=nan", "not a length"], id="w-nan"),
    pytest.param({"l": float("inf")}, ["l=inf", "not a length"], id="l-inf"),
]

ON_LIMIT = [
    pytest.param({"w": 1.14, "l": 1.145}, id="w-MIM.a-least-area"),
    pytest.param({"w": 1.145, "l": 1.14}, id="l-MIM.a-least-area"),
    pytest.param({"w": 1.14, "l": 10.0}, id="w-MIM.a-long"),
    pytest.param({"w": 75.0, "l": 75.0}, id="MIM.g-square"),
    pytest.param({"w": 150.0, "l": 37.5}, id="MIM.g-long"),
]

POINTS = [Mim(1.14, 1.145), Mim(1.145, 1.14), Mim(5.0, 5.0), Mim(2.695, 3.005), Mim(3.005, 2.695), Mim(20.0, 4.0), Mim(1.14, 10.0)]


def written(primitive, directory):
    cell = primitive.draw()
    cell.write(directory)
    return {view: directory / view / f"{cell.name}.{view}" for view in ("gds", "spice", "cdl", "lef")}


def region(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def netlisted(text):
    """(w, l) in um of the one cap_cmim line of a netlist."""
    found = re.findall(r"^\S+ plus minus cap_cmim w=(\S+)u l=(\S+)u$", text, re.M)
    assert len(found) == 1, text
    return tuple(float(value) for value in found[0])


def test_message_names_parameter_value_and_rule():
    with pytest.raises(ValueError, match=re.escape("mim: w=1.1 um is below MIM.a (1.14 um)")):
        Mim(w=1.1)


@pytest.mark.parametrize("params, words", REFUSED)
def test_past_limit_refused(params, words):
    with pytest.raises(ValueError) as refusal:
        Mim(**params)
    for word in words:
        assert word in str(refusal.value)


@pytest.mark.parametrize("params", ON_LIMIT)
def test_on_limit_draws(params, tmp_path):
    views = written(Mim(**params), tmp_path)
    assert grid.check(views["gds"]) == []


def test_name():
    assert Mim().name == "cmim_w5u00_l5u00"
    assert Mim(2.695, 3.005).name == "cmim_w2u695_l3u005"


@pytest.mark.parametrize("primitive", POINTS, ids=lambda p: p.name)
def test_ports_in_order(primitive, tmp_path):
    views = written(primitive, tmp_path)
    spice, cdl, lef = (views[view].read_text() for view in ("spice", "cdl", "lef"))

    assert f".subckt {primitive.name} plus minus\n" in spice
    assert re.search(r"^XC1 plus minus cap_cmim ", spice, re.M)
    assert re.search(r"^C1 plus minus cap_cmim ", cdl, re.M)
    assert re.findall(r"^  PIN (\S+)$", lef, re.M) == ["plus", "minus"]
    assert re.findall(r"^      LAYER (\S+) ;$", lef, re.M)[:2] == ["TopMetal1", "Metal5"]


@pytest.mark.parametrize("w, l", [(3.005, 2.695), (2.695, 3.005), (20.0, 4.0), (4.0, 20.0)])
def test_drawn_mim_reads_back_as_netlisted(w, l, tmp_path):
    views = written(Mim(w, l), tmp_path)
    mim = region(views["gds"], "MIM")

    # The kit's extractor takes w from the horizontal edges and l from the vertical ones
    assert mim.count() == 1 and mim.is_box()
    drawn = (tech.um(mim.bbox().width()), tech.um(mim.bbox().height()))
    for view in ("spice", "cdl"):
        assert netlisted(views[view].read_text()) == pytest.approx(drawn, abs=1e-9)
    assert drawn == pytest.approx((w, l), abs=1e-9)


@pytest.mark.parametrize("primitive", POINTS, ids=lambda p: p.name)
def test_plates_keep_the_rules(primitive, tmp_path):
    gds = written(primitive, tmp_path)["gds"]
    mim, metal5, top, cuts = (region(gds, name) for name in ("MIM", "Metal5", "TopMetal1", "Vmim"))
    cut = tech.rule("TV1.a")

    assert (mim - metal5.sized(-tech.rule("MIM.c"))).is_empty()
    assert (cuts - mim.sized(-tech.rule("MIM.d"))).is_empty()
    assert (cuts - top.sized(-tech.rule("TV1.d"))).is_empty()
    assert (mim - top).is_empty()
    assert all(c.bbox().width() == cut and c.bbox().height() == cut for c in cuts.each())
    assert cuts.space_check(tech.rule("TV1.b")).is_empty()
    assert top.width_check(tech.rule("TM1.a")).is_empty()


def test_odd_multiples_on_grid(tmp_path):
    problems = []
    for w in (1.145, 2.695, 3.005, 7.785):
        for l in (1.155, 2.715, 13.335):
            problems += grid.check(written(Mim(w, l), tmp_path)["gds"])
    assert problems == []
