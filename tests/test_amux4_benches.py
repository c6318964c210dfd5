import re
import sys
from pathlib import Path

import pytest

from lizprim import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import ron as hand  # noqa: E402

CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
SCHEMATIC = CASES / "amux4_schematic.spice"
HEADER = CASES / "noise_header_tt.spice"
TIMEOUT_S = 60

VOLTAGES = ("0p3", "0p6", "0p9")
CHANNELS = range(4)
RON_NAMES = [f"ron_in{k}_{v}_ohm" for v in VOLTAGES for k in CHANNELS] + [f"ron_{v}_ohm" for v in VOLTAGES] + ["ron_max_ohm"]
LEAK_NAMES = ["leak_vss_pa", "leak_vdd_pa", "off_leak_pa"]
NAMES = {"ron": RON_NAMES, "leak": LEAK_NAMES}


def run_text(folder, name, text, netlist, header=HEADER):
    """A deck with the header and the netlist's include put after its title, as signoff does, and its figures."""
    title, *body = text.splitlines()
    lines = [title, *Path(header).read_text().splitlines(), f".include {Path(netlist).resolve()}", *body]
    spice.prepare(folder)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return spice.run(folder, f"{name}.sp", TIMEOUT_S)


def simulate(folder, bench, netlist=SCHEMATIC, header=HEADER):
    output = run_text(folder, bench, (BENCHES / f"{bench}.sp").read_text(), netlist, header)
    return hand.parse(output, NAMES[bench])


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    return {bench: simulate(folder / bench, bench) for bench in NAMES}


def channel(figures, voltage):
    return [figures[f"ron_in{k}_{voltage}_ohm"] for k in CHANNELS]


# Decks

@pytest.mark.parametrize("bench", NAMES)
def test_deck_keeps_the_rules_of_a_signoff_deck(bench):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    assert lines[0].strip() and not lines[0].startswith((".", "*"))
    assert not [line for line in lines if re.match(r"\s*\.(temp|lib|include|param)\b", line, re.I)]
    assert "Vdd vdd 0 {vdd}" in lines
    cells = {line.split()[-1] for line in lines if re.match(r"x", line, re.I)}
    assert cells == {"amux4"}


# On-resistance

def test_ron_figures_are_positive_and_the_largest_is_picked(nominal):
    figures = nominal["ron"]
    assert all(value > 0 for value in figures.values())
    for voltage in VOLTAGES:
        assert figures[f"ron_{voltage}_ohm"] == max(channel(figures, voltage))
    assert figures["ron_max_ohm"] == max(figures[f"ron_{voltage}_ohm"] for voltage in VOLTAGES)


def test_ron_is_worst_at_mid_rail(nominal):
    # At 0.6 V both devices sit about 0.1 V above threshold, and at 0.3 V the nmos has its largest overdrive.
    figures = nominal["ron"]
    assert figures["ron_max_ohm"] == figures["ron_0p6_ohm"]
    assert figures["ron_0p3_ohm"] < figures["ron_0p9_ohm"] < figures["ron_0p6_ohm"]
    assert 100 < figures["ron_0p3_ohm"] and figures["ron_0p6_ohm"] < 10e3


@pytest.mark.parametrize("case, weak, voltage", [
    ("amux4_weak_nmos0.spice", 0, "0p3"),
    ("amux4_weak_pmos3.spice", 3, "0p9"),
], ids=["first_channel_first_voltage", "last_channel_last_voltage"])
def test_ron_picks_the_weak_channel(case, weak, voltage, nominal, tmp_path):
    figures = simulate(tmp_path, "ron", CASES / case)
    picked = figures[f"ron_in{weak}_{voltage}_ohm"]
    assert figures[f"ron_{voltage}_ohm"] == picked
    assert figures["ron_max_ohm"] == picked
    for other in VOLTAGES:
        assert figures[f"ron_{other}_ohm"] == max(channel(figures, other))
    for k in CHANNELS:
        if k != weak:
            assert figures[f"ron_in{k}_{voltage}_ohm"] == pytest.approx(nominal["ron"][f"ron_in{k}_{voltage}_ohm"], rel=1e-3)
            assert figures[f"ron_in{k}_{voltage}_ohm"] < picked / 1.5


# The bench's chord over 10 mV and the sum of both devices' conductances at its midpoint differ
# by the current's curvature over those 10 mV, under 0.1 % at tt. 2 % still catches the loss of
# either device (the pmos carries a quarter of the current at 0.6 V) and a factor of 2.
HAND_BOUND = 0.02


@pytest.mark.parametrize("case, selected, voltage", [
    ("amux4_schematic.spice", 0, 0.6),
    ("amux4_weak_pmos3.spice", 3, 0.9),
], ids=["channel_0_at_0p6", "weak_channel_3_at_0p9"])
def test_ron_matches_the_hand_calculation(case, selected, voltage, nominal, tmp_path):
    figures = nominal["ron"] if case == SCHEMATIC.name else simulate(tmp_path / "bench", "ron", CASES / case)
    bench = figures[f"ron_in{selected}_{voltage:.1f}".replace(".", "p") + "_ohm"]
    computed = hand.hand(CASES / case, "tt", voltage, selected, tmp_path / "hand")
    assert computed["ron_ohm"] == pytest.approx(bench, rel=HAND_BOUND)


# Leakage

def lone_devices_deck(netlist):
    """An off nmos and an off pmos of channel 1 alone, biased as in the leak bench's two halves."""
    sizes = hand.channel_devices(Path(netlist).read_text(), 1)
    return "\n".join([
        "lone off devices", "Vdd vdd 0 {vdd}",
        "Vnmos nmos_out 0 {vdd/2}", f"Xn nmos_out 0 0 0 sg13_lv_nmos {sizes['nmos']}",
        "Vpmos pmos_out 0 {vdd/2}", f"Xp pmos_out vdd vdd vdd sg13_lv_pmos {sizes['pmos']}",
        ".control", "op",
        "let nmos_pa = i(Vnmos) * 1e12", "let pmos_pa = i(Vpmos) * 1e12",
        'echo "nmos_pa = $&nmos_pa"', 'echo "pmos_pa = $&pmos_pa"',
        ".endc", ".end"])


def test_leak_signs_follow_the_rails(nominal):
    # Inputs at 0 V pull current out of the output, inputs at vdd push it in.
    figures = nominal["leak"]
    assert figures["leak_vss_pa"] < 0 < figures["leak_vdd_pa"]
    assert figures["off_leak_pa"] == max(-figures["leak_vss_pa"], figures["leak_vdd_pa"]) == -figures["leak_vss_pa"]


# Each rail's leakage is three lone off devices of one type. The devices' junctions on the output,
# which the lone devices' sources carry differently, make up about 1 % at tt, and 3 % still
# catches a factor of 2 or a wrong sign.
LONE_BOUND = 0.03


def test_leak_is_three_lone_off_devices(nominal, tmp_path):
    output = run_text(tmp_path, "lone", lone_devices_deck(SCHEMATIC), SCHEMATIC)
    lone = hand.parse(output, ["nmos_pa", "pmos_pa"])
    figures = nominal["leak"]
    assert figures["leak_vss_pa"] == pytest.approx(3 * lone["nmos_pa"], rel=LONE_BOUND)
    assert figures["leak_vdd_pa"] == pytest.approx(3 * lone["pmos_pa"], rel=LONE_BOUND)


# By width alone a rail's leakage doubles when one of its three devices is four times as wide.
# The kit's width dependence of the threshold makes that 3.3 times (nmos) and 1.6 times (pmos)
# at tt, so a quarter more is asked for. The other rail moves only by the wide device's junction.
@pytest.mark.parametrize("case, rail, other", [
    ("amux4_wide_nmos1.spice", "leak_vss_pa", "leak_vdd_pa"),
    ("amux4_wide_pmos1.spice", "leak_vdd_pa", "leak_vss_pa"),
], ids=["nmos_at_vss", "pmos_at_vdd"])
def test_a_wider_off_device_leaks_more(case, rail, other, nominal, tmp_path):
    figures = simulate(tmp_path, "leak", CASES / case)
    assert abs(figures[rail]) > 1.25 * abs(nominal["leak"][rail])
    assert figures[other] == pytest.approx(nominal["leak"][other], rel=0.05)
    assert figures["off_leak_pa"] == abs(figures[rail]) > abs(figures[other])


# Runs that fail

@pytest.mark.parametrize("bench", NAMES)
def test_missing_netlist_fails(bench, tmp_path):
    with pytest.raises(spice.SpiceError, match="Could not find include file"):
        simulate(tmp_path, bench, tmp_path / "none.spice")
    assert not re.search(rf"^{NAMES[bench][-1]} = ", (tmp_path / f"{bench}.log").read_text(), re.M)


@pytest.mark.parametrize("bench", NAMES)
def test_garbled_netlist_fails(bench, tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        simulate(tmp_path, bench, CASES / "amux4_garbled.spice")
    assert not re.search(rf"^{NAMES[bench][-1]} = ", (tmp_path / f"{bench}.log").read_text(), re.M)


def test_header_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="Could not find library file nokit/"):
        simulate(tmp_path, "ron", header=CASES / "noise_header_nokit.spice")


# Hand calculation

def test_corners_come_from_the_specification():
    corners = hand.read_corners()
    assert list(corners) == ["tt", "ss", "ff", "sf", "fs"]
    assert corners["tt"] == ("tt", 1.2, 27.0)


@pytest.mark.parametrize("text, says", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "corner tt has no number temp"),
    ("corner = [1]\n", "a corner is not a table"),
    ('kind = "analog"\n', "names no corners"),
    ("[[corner]\n", "is not TOML"),
])
def test_corners_refuse_a_garbled_limits_file(text, says, tmp_path):
    path = tmp_path / "amux4.limits.toml"
    path.write_text(text)
    with pytest.raises(hand.HandError, match=re.escape(says)):
        hand.read_corners(path)


def test_parallel_conductances():
    assert hand.parallel({"nmos": 3e-3, "pmos": 1e-3}) == pytest.approx(250.0)
    assert hand.parallel({"nmos": 1e-3, "pmos": 3e-3}) == pytest.approx(250.0)


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), float("inf")])
def test_parallel_refuses_a_conductance_that_is_not_positive(value):
    with pytest.raises(hand.HandError, match="not a positive number"):
        hand.parallel({"nmos": 1e-3, "pmos": value})


@pytest.mark.parametrize("voltage", [hand.STEP_V, 1.2])
def test_input_at_each_limit_passes(voltage):
    hand.check_input(voltage, 1.2)


@pytest.mark.parametrize("voltage", [hand.STEP_V - 1e-3, 1.2 + 1e-3])
def test_input_just_past_each_limit_fails(voltage):
    with pytest.raises(hand.HandError, match="is not between 0 and 1.2 V"):
        hand.check_input(voltage, 1.2)


def test_channel_devices_are_read_from_the_netlist():
    text = (CASES / "amux4_weak_pmos3.spice").read_text()
    assert hand.channel_devices(text, 3) == {"nmos": "w=4u l=0.13u ng=1", "pmos": "w=1u l=0.13u ng=1"}


@pytest.mark.parametrize("change, says", [
    ((".subckt amux4 ", ".subckt amux8 "), "no subcircuit amux4"),
    ((".ends amux4", ""), "no subcircuit amux4"),
    (("XMN0 in0 sel0 out", "XMN0 in0 sel1 out"), "gate on sel1, not sel0"),
    (("XMN0 in0 sel0 out vss", "XMN0 in0 sel0 out vdd"), "bulk on vdd, not vss"),
    (("XMP0 in0 sel0b out", "XMP0 in0 sel1b out"), "not an inverter's output on sel0"),
    (("XMP0 in0 sel0b out vdd sg13_lv_pmos", "XMP0 in0 sel0b in1 vdd sg13_lv_pmos"), "0 pmos devices join in0 to out"),
    (("XMN1 in1 sel1 out", "XMN1 in0 sel0 out"), "2 nmos devices join in0 to out"),
    (("XMN0 in0 sel0 out vss sg13_lv_nmos w=4u", "XMN0 in0 sel0 out vss sg13_lv_nmos 4u"), "'4u' is not a parameter"),
])
def test_channel_devices_refuse_a_netlist_that_does_not_fix_the_bias(change, says):
    text = SCHEMATIC.read_text()
    assert change[0] in text
    with pytest.raises(hand.HandError, match=re.escape(says)):
        hand.channel_devices(text.replace(*change, 1), 0)


@pytest.mark.parametrize("output, says", [
    ("nmos_gds = 1e-3\n", "printed no pmos_gds"),
    ("nmos_gds = 1e-3\npmos_gds = garbled\n", "is not a number"),
    ("nmos_gds = 1e-3\npmos_gds = nan\n", "is not a finite number"),
    ("nmos_gds = 1e-3\npmos_gds = 1e-3\npmos_gds = 1e-3\n", "printed twice"),
])
def test_parse_refuses_a_missing_or_garbled_value(output, says):
    with pytest.raises(hand.HandError, match=says):
        hand.parse(output, ["nmos_gds", "pmos_gds"])


@pytest.mark.parametrize("arguments, says", [
    ([str(CASES / "amux4_garbled.spice")], "not a transistor"),
    (["none.spice"], "cannot read the netlist none.spice"),
    ([str(SCHEMATIC), "--corner", "nokit"], "corner nokit is not a corner"),
])
def test_hand_script_fails_on_a_bad_input(arguments, says, capsys, tmp_path):
    assert hand.main([*arguments, "--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err
