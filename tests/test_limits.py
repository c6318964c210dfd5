import klayout.db as kdb
import pytest

from lizprim import tech
from lizprim.primitives import Centroid, Mirror, Mos, Ring, Switch
from lizprim.primitives.rows import latchup_reach_um

REFUSED = [
    pytest.param(Mos, {"type": "cmos"}, ["type=cmos", "nmos, pmos"], id="mos-type"),
    pytest.param(Mos, {"w": 1.002}, ["w=1.002", "5 nm grid"], id="mos-w-grid"),
    pytest.param(Mos, {"l": 0.132}, ["l=0.132", "5 nm grid"], id="mos-l-grid"),
    pytest.param(Mos, {"w": 0.145}, ["w=0.145", "Act.a"], id="mos-w-Act.a"),
    pytest.param(Mos, {"type": "nmos", "l": 0.125}, ["l=0.125", "Gat.a1"], id="mos-l-Gat.a1"),
    pytest.param(Mos, {"type": "pmos", "l": 0.125}, ["l=0.125", "Gat.a2"], id="mos-l-Gat.a2"),
    pytest.param(Mos, {"fingers": 0}, ["fingers=0", "whole number of at least 1"], id="mos-fingers-zero"),
    pytest.param(Mos, {"fingers": 1.5}, ["fingers=1.5", "whole number"], id="mos-fingers-fraction"),
    pytest.param(Mos, {"fingers": True}, ["fingers=True", "whole number"], id="mos-fingers-bool"),
    pytest.param(Mos, {"dummies": -1}, ["dummies=-1", "whole number of at least 0"], id="mos-dummies-negative"),
    pytest.param(Mos, {"dummies": 0.5}, ["dummies=0.5", "whole number"], id="mos-dummies-fraction"),
    pytest.param(Mos, {"dummies": True}, ["dummies=True", "whole number"], id="mos-dummies-bool"),
    pytest.param(Mos, {"ring": False, "dummies": 0}, ["ring=off", "dummies=0"], id="mos-no-ring-no-dummy"),
    pytest.param(Mos, {"ring_width": 0.295}, ["ring_width=0.295", "Cnt.a + 2 Cnt.c"], id="mos-ring-width"),
    pytest.param(Mos, {"ring_width": 0.302}, ["ring_width=0.302", "5 nm grid"], id="mos-ring-width-grid"),
    pytest.param(Switch, {"type": "pass"}, ["type=pass", "nmos, pmos, tgate"], id="switch-type"),
    pytest.param(Switch, {"w": 1.002}, ["w=1.002", "5 nm grid"], id="switch-w-grid"),
    pytest.param(Switch, {"w": 0.145}, ["w=0.145", "Act.a"], id="switch-w-Act.a"),
    pytest.param(Switch, {"type": "nmos", "l": 0.125}, ["l=0.125", "Gat.a1"], id="switch-l-Gat.a1"),
    pytest.param(Switch, {"type": "pmos", "l": 0.125}, ["l=0.125", "Gat.a2"], id="switch-l-Gat.a2"),
    pytest.param(Switch, {"type": "tgate", "l": 0.125}, ["l=0.125", "Gat.a"], id="switch-tgate-l"),
    pytest.param(Switch, {"w": 0.29, "dummy": True}, ["w=0.29", "dummy of 0.145", "Act.a"], id="switch-dummy-Act.a"),
    pytest.param(Switch, {"w": 0.295, "dummy": True}, ["w=0.295", "dummy of 0.145", "Act.a"], id="switch-odd-dummy-Act.a"),
    pytest.param(Switch, {"ring_width": 0.295}, ["ring_width=0.295", "Cnt.a + 2 Cnt.c"], id="switch-ring-width"),
    pytest.param(Switch, {"ring_width": 0.302}, ["ring_width=0.302", "5 nm grid"], id="switch-ring-width-grid"),
    pytest.param(Ring, {"type": "psub"}, ["type=psub", "ptap, ntap"], id="ring-type"),
    pytest.param(Ring, {"width": 2.002}, ["width=2.002", "5 nm grid"], id="ring-width-grid"),
    pytest.param(Ring, {"height": 2.002}, ["height=2.002", "5 nm grid"], id="ring-height-grid"),
    pytest.param(Ring, {"type": "ntap", "width": 0.205, "height": 0.75}, ["width=0.205", "Act.b"], id="ring-width-Act.b"),
    pytest.param(Ring, {"type": "ntap", "width": 0.75, "height": 0.205}, ["height=0.205", "Act.b"], id="ring-height-Act.b"),
    pytest.param(Ring, {"type": "ntap", "width": 0.3, "height": 0.495}, ["width x height", "Act.e"], id="ring-area-Act.e"),
    pytest.param(Ring, {"type": "ptap", "width": 0.365, "height": 0.87}, ["width=0.365", "pSD.b"], id="ring-width-pSD.b"),
    pytest.param(Ring, {"type": "ptap", "width": 0.87, "height": 0.365}, ["height=0.365", "pSD.b"], id="ring-height-pSD.b"),
    pytest.param(Ring, {"type": "ptap", "width": 0.555, "height": 0.555}, ["width x height", "pSD.l"], id="ring-area-pSD.l"),
    pytest.param(Ring, {"type": "ptap", "width": 0.37, "height": 0.865}, ["width x height", "pSD.l"], id="ring-narrow-pSD.l"),
    pytest.param(Ring, {"ring_width": 0.295}, ["ring_width=0.295", "Cnt.a + 2 Cnt.c"], id="ring-ring-width"),
    pytest.param(Mirror, {"type": "cmos"}, ["type=cmos", "nmos, pmos"], id="mirror-type"),
    pytest.param(Mirror, {"w": 0.145}, ["w=0.145", "Act.a"], id="mirror-w-Act.a"),
    pytest.param(Mirror, {"l": 0.132}, ["l=0.132", "5 nm grid"], id="mirror-l-grid"),
    pytest.param(Mirror, {"type": "pmos", "l": 0.125}, ["l=0.125", "Gat.a2"], id="mirror-l-Gat.a2"),
    pytest.param(Mirror, {"ratio": "2"}, ["ratio=2", "1 devices, expected 2"], id="mirror-one-side"),
    pytest.param(Mirror, {"ratio": "1:2:3"}, ["ratio=1:2:3", "3 devices"], id="mirror-three-sides"),
    pytest.param(Mirror, {"ratio": "0:1"}, ["ratio=0:1", "below 1"], id="mirror-no-input"),
    pytest.param(Mirror, {"ratio": "1:x"}, ["ratio=1:x", "whole numbers"], id="mirror-garbled"),
    pytest.param(Mirror, {"ratio": "1.5:2"}, ["ratio=1.5:2", "whole numbers"], id="mirror-fraction"),
    pytest.param(Mirror, {"dummies": -1}, ["dummies=-1", "at least 0"], id="mirror-dummies"),
    pytest.param(Mirror, {"ring_width": 0.295}, ["ring_width=0.295", "Cnt.a + 2 Cnt.c"], id="mirror-ring-width"),
    pytest.param(Centroid, {"type": "cmos"}, ["type=cmos", "nmos, pmos"], id="centroid-type"),
    pytest.param(Centroid, {"w": 0.145}, ["w=0.145", "Act.a"], id="centroid-w-Act.a"),
    pytest.param(Centroid, {"type": "nmos", "l": 0.125}, ["l=0.125", "Gat.a1"], id="centroid-l-Gat.a1"),
    pytest.param(Centroid, {"counts": "3"}, ["counts=3", "1 devices, expected 2 to 3"], id="centroid-one-device"),
    pytest.param(Centroid, {"counts": "1:1:2:2"}, ["counts=1:1:2:2", "4 devices"], id="centroid-four-devices"),
    pytest.param(Centroid, {"counts": "0:2"}, ["counts=0:2", "below 1"], id="centroid-zero"),
    pytest.param(Centroid, {"rows": 0}, ["rows=0", "at least 1"], id="centroid-rows-zero"),
    pytest.param(Centroid, {"rows": True}, ["rows=True", "whole number"], id="centroid-rows-bool"),
    pytest.param(Centroid, {"counts": "1:2", "rows": 2}, ["counts=1:2 with rows=2", "do not fill 2 rows"], id="centroid-uneven-rows"),
    pytest.param(Centroid, {"counts": "1:3", "rows": 2}, ["counts=1:3 with rows=2", "centre slot"], id="centroid-odd-even-slots"),
    pytest.param(Centroid, {"counts": "1:1"}, ["counts=1:1", "centre slot"], id="centroid-two-odd-even-slots"),
    pytest.param(Centroid, {"counts": "1:1:1"}, ["counts=1:1:1", "more than one odd count"], id="centroid-three-odd"),
    pytest.param(Centroid, {"counts": "2:2:3", "rows": 2}, ["counts=2:2:3 with rows=2"], id="centroid-2-2-3-two-rows"),
    pytest.param(Centroid, {"ring_width": 0.295}, ["ring_width=0.295", "Cnt.a + 2 Cnt.c"], id="centroid-ring-width"),
]

ON_LIMIT = [
    pytest.param(Mos, {"w": 0.15}, id="mos-w"),
    pytest.param(Mos, {"w": 0.295}, id="mos-w-dog-bone"),
    pytest.param(Mos, {"w": 0.30}, id="mos-w-plain"),
    pytest.param(Mos, {"type": "nmos", "l": 0.13}, id="mos-l-Gat.a1"),
    pytest.param(Mos, {"type": "pmos", "l": 0.13}, id="mos-l-Gat.a2"),
    pytest.param(Mos, {"fingers": 1}, id="mos-fingers"),
    pytest.param(Mos, {"dummies": 0}, id="mos-dummies"),
    pytest.param(Mos, {"ring": False, "dummies": 1}, id="mos-no-ring"),
    pytest.param(Mos, {"ring_width": 0.30}, id="mos-ring-width"),
    pytest.param(Switch, {"w": 0.15}, id="switch-w"),
    pytest.param(Switch, {"w": 0.305, "dummy": True}, id="switch-odd-dummy"),
    pytest.param(Switch, {"type": "nmos", "l": 0.13}, id="switch-l-Gat.a1"),
    pytest.param(Switch, {"type": "pmos", "l": 0.13}, id="switch-l-Gat.a2"),
    pytest.param(Switch, {"type": "tgate", "l": 0.13}, id="switch-tgate-l"),
    pytest.param(Switch, {"w": 0.30, "dummy": True}, id="switch-dummy"),
    pytest.param(Switch, {"ring_width": 0.30}, id="switch-ring-width"),
    pytest.param(Ring, {"type": "ntap", "width": 0.21, "height": 0.75}, id="ring-width-Act.b"),
    pytest.param(Ring, {"type": "ntap", "width": 0.75, "height": 0.21}, id="ring-height-Act.b"),
    pytest.param(Ring, {"type": "ntap", "width": 0.3, "height": 0.5}, id="ring-area-Act.e"),
    pytest.param(Ring, {"type": "ptap", "width": 0.37, "height": 0.87}, id="ring-width-pSD.b"),
    pytest.param(Ring, {"type": "ptap", "width": 0.56, "height": 0.56}, id="ring-area-pSD.l"),
    pytest.param(Ring, {"ring_width": 0.30}, id="ring-ring-width"),
    pytest.param(Mirror, {"w": 0.15, "l": 0.13, "dummies": 0}, id="mirror-smallest"),
    pytest.param(Mirror, {"ratio": "1:8"}, id="mirror-1-to-8"),
    pytest.param(Mirror, {"ratio": "8:1"}, id="mirror-8-to-1"),
    pytest.param(Centroid, {"w": 0.15, "l": 0.13, "dummies": 0}, id="centroid-smallest"),
    pytest.param(Centroid, {"counts": "2:2:3"}, id="centroid-2-2-3"),
    pytest.param(Centroid, {"counts": "2:4", "rows": 3}, id="centroid-2-4-three-rows"),
    pytest.param(Centroid, {"counts": "2:2:3", "rows": 7}, id="centroid-2-2-3-one-column"),
]

LATCHUP = [
    (Mos, "nmos", "LU.b"),
    (Mos, "pmos", "LU.a"),
    (Switch, "nmos", "LU.b"),
    (Switch, "pmos", "LU.a"),
    (Switch, "tgate", "LU.b"),
]


@pytest.mark.parametrize("kind, params, words", REFUSED)
def test_past_limit_refused(kind, params, words):
    with pytest.raises(ValueError) as refusal:
        kind(**params)
    for word in words:
        assert word in str(refusal.value)


@pytest.mark.parametrize("kind, params", ON_LIMIT)
def test_on_limit_draws(kind, params):
    cell = kind(**params).draw()
    assert cell.ports and not cell.bbox().empty()


@pytest.fixture(scope="module")
def widest_nm():
    """The largest w on the grid whose latch-up reach stays within LU.a and LU.b."""
    limit = min(tech.RULES_UM["LU.a"], tech.RULES_UM["LU.b"])
    width = 300
    while latchup_reach_um((width + tech.GRID) / 1000, 0.13) <= limit:
        width += tech.GRID
    return width


@pytest.mark.parametrize("kind, type_, rule", LATCHUP)
def test_latchup_sets_largest_width(kind, type_, rule, widest_nm):
    widest = widest_nm / 1000
    kind(type=type_, w=widest, l=0.13).draw()

    with pytest.raises(ValueError) as refusal:
        kind(type=type_, w=(widest_nm + tech.GRID) / 1000, l=0.13)
    assert f"w={(widest_nm + tech.GRID) / 1000}" in str(refusal.value)
    assert rule in str(refusal.value)


# An array is refused only when it is long and tall, since the ring's short sides count too
ARRAYS = [
    (Mirror, "nmos", "LU.b", {"ratio": "1:8", "l": 3.0}),
    (Mirror, "pmos", "LU.a", {"ratio": "1:8", "l": 3.0}),
    (Centroid, "nmos", "LU.b", {"counts": "2:2:4", "l": 3.0}),
    (Centroid, "pmos", "LU.a", {"counts": "2:2:4", "rows": 2, "l": 6.0}),
]


@pytest.mark.parametrize("kind, type_, rule, params", ARRAYS, ids=lambda value: getattr(value, "__name__", str(value)))
def test_latchup_sets_largest_array_width(kind, type_, rule, params):
    def legal(width_nm):
        try:
            kind(type=type_, w=width_nm / 1000, **params)
        except ValueError as error:
            assert rule in str(error)
            return False
        return True

    # Bisect on the grid between a legal and a refused width
    low, high = 1000, 60000
    assert legal(low) and not legal(high)
    while high - low > tech.GRID:
        middle = tech.middle(low, high)
        if legal(middle):
            low = middle
        else:
            high = middle
    assert high - low == tech.GRID
    array = kind(type=type_, w=low / 1000, **params)
    assert tech.um(array.array().reach) <= tech.RULES_UM[rule]


def test_latchup_not_checked_without_ring(widest_nm):
    Mos(w=(widest_nm + tech.GRID) / 1000, ring=False).draw()


def drawn_reach_um(cell, width_um):
    """Farthest distance from the middle of a full-width finger to the ring sides above and below it."""
    layout = cell.layout()
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"]))).merged()
    gates = activ & kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["GatPoly"])))
    reach = 0
    for ring in (polygon for polygon in activ.each() if polygon.holes()):
        hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
        for gate in gates.each():
            box = gate.bbox()
            if box.inside(hole) and box.height() == tech.to_dbu(width_um):
                middle = (box.bottom + box.top) / 2
                reach = max(reach, middle - hole.bottom, hole.top - middle)
    return tech.um(reach)


@pytest.mark.parametrize(
    "primitive",
    [
        Mos(type="nmos", w=10.0, fingers=2, dummies=1),
        Mos(type="pmos", w=10.0, l=0.5, fingers=3, dummies=0),
        Switch(type="nmos", w=10.0),
        Switch(type="tgate", w=10.0, dummy=True),
    ],
    ids=lambda primitive: primitive.name,
)
def test_latchup_reach_matches_drawn_ring(primitive):
    reported = latchup_reach_um(primitive.w, primitive.l)
    drawn = drawn_reach_um(primitive.draw(), primitive.w)

    # The middle of an odd number of nm falls half a nm off the database grid
    assert drawn <= reported + 0.001
