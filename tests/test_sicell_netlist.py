import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "sicell"))

import netlist  # noqa: E402

PORTS = "iin iout ibias phi1 vdd vss"


@pytest.fixture(scope="module")
def sizes(cases):
    return netlist.read_sizes(cases / "sicell_sizes.toml")


def devices(text):
    """Device name to (nets, model, w, l, ng) of a subcircuit's X lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (tuple(words[1:5]), words[5], values["w"], values["l"], int(values["ng"]))
    return found


def test_both_cells_have_the_ports_in_order(sizes):
    assert netlist.sicell(sizes).splitlines()[0] == f".subckt sicell {PORTS}"
    assert netlist.sicell_basic(sizes).splitlines()[0] == f".subckt sicell_basic {PORTS}"


@pytest.mark.parametrize("choices, cells", [
    ({"pmos_switch": "pmos"}, {"sicell"}),
    ({"pmos_switch": "tgate"}, {"sicell"}),
    ({"memory_switch": "tgate"}, {"sicell", "sicell_basic"}),
    ({}, set()),
], ids=["pmos-sampler", "tgate-sampler", "tgate-memory", "nmos"])
def test_phi1b_is_a_port_only_where_a_device_takes_it(sizes, choices, cells):
    varied = dict(sizes, **choices)
    for cell in ("sicell", "sicell_basic"):
        text = getattr(netlist, cell)(varied)
        head = text.splitlines()[0]
        gates = {nets[1] for nets, *_ in devices(text).values()}
        if cell in cells:
            assert head == f".subckt {cell} iin iout ibias phi1 phi1b vdd vss" and "phi1b" in gates
        else:
            assert head == f".subckt {cell} {PORTS}" and "phi1b" not in gates


def test_memories_keep_the_unit_ratio(sizes):
    found = devices(netlist.sicell(sizes))
    w, l = sizes["unit_n"]

    assert found["XMN0"][4] == 4 and found["XMN1"][4] == 4 and found["XMN2"][4] == 8
    assert float(found["XMN2"][2].removesuffix("u")) == pytest.approx(4 * w)
    assert found["XMN1"][1] == found["XMN2"][1] == "sg13_lv_nmos"
    assert found["XMP1"][4] == 4 and found["XMP2"][4] == 8


def test_basic_cell_shares_the_compensated_cells_devices(sizes):
    compensated = devices(netlist.sicell(sizes))
    basic = devices(netlist.sicell_basic(sizes))

    shared = [name for name in basic if name in compensated and name != "XMP1" and name != "XMP1C"]
    assert {"XMN0", "XMN0C", "XMN1", "XMN1C", "XMSMN1N", "XMPF", "XMPFC"} <= set(shared)
    for name in shared:
        assert basic[name][1:] == compensated[name][1:], name


def test_ratio_1p5_is_one_count(sizes):
    varied = dict(sizes, units_mn2=3)
    assert devices(netlist.sicell(varied))["XMN2"][4] == 6


@pytest.mark.parametrize("kind, names", [("nmos", {"XMSMP1N"}), ("pmos", {"XMSMP1P"}), ("tgate", {"XMSMP1N", "XMSMP1P"})])
def test_pmos_sampler_switch_follows_its_kind(sizes, kind, names):
    found = devices(netlist.sicell(dict(sizes, pmos_switch=kind)))
    assert {name for name in found if name.startswith("XMSMP1")} == names


@pytest.mark.parametrize("bulk, well", [("vdd", "vdd"), ("source", "iin")])
def test_common_gate_input_sits_between_iin_and_m0(sizes, bulk, well):
    varied = dict(sizes, input_stage="common_gate", common_gate=(30.0, 0.5), common_gate_bulk=bulk)
    for text in (netlist.sicell(varied), netlist.sicell_basic(varied)):
        found = devices(text)
        assert found["XMPIN"][0] == ("g0", "vss", "iin", well)
        assert found["XMN0"][0][1] == "g0" and found["XMN0C"][0][0] == "g0"
        assert found["XMPFC"][0][0] == "iin"
        assert found["XMSMN1N"][0][0] == "g0"


def test_diode_input_has_no_common_gate_device(sizes):
    found = devices(netlist.sicell(sizes))
    assert "XMPIN" not in found
    assert found["XMN0"][0][1] == "iin" and found["XMSMN1N"][0][0] == "iin"


def test_transmission_gate_memory_switch(sizes):
    found = devices(netlist.sicell(dict(sizes, memory_switch="tgate")))
    assert {name for name in found if name.startswith("XMSMN")} == {"XMSMN1N", "XMSMN1P", "XMSMN2N", "XMSMN2P"}
    assert found["XMSMN1P"][0] == ("iin", "phi1b", "gmn1", "vdd")


def test_pmos_cascode_sink_copies_the_nmos_cascode_diode(sizes):
    # A sink on vbn closes a loop through vcp that can hold the whole bias at zero current
    found = devices(netlist.sicell(sizes))
    assert found["XMNCP"][0] == ("vcp", "vcn", "vss", "vss")
    assert found["XMNCP"][1:] == found["XMNCG"][1:]


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("unit_n = [5.0, 3.0]\n", ""), "unit_n must be [w, l]"),
    (lambda text: text.replace("unit_n = [5.0, 3.0]", "unit_n = [5.0]"), "unit_n must be [w, l]"),
    (lambda text: text.replace("unit_n = [5.0, 3.0]", "unit_n = [0.0, 3.0]"), "unit_n must be [w, l]"),
    (lambda text: text.replace("units_mn2 = 4", "units_mn2 = 0"), "units_mn2 must be a whole number"),
    (lambda text: text.replace("units_mn2 = 4", "units_mn2 = 3.5"), "units_mn2 must be a whole number"),
    (lambda text: text.replace('pmos_switch = "nmos"', 'pmos_switch = "cmos"'), "pmos_switch must be one of"),
    (lambda text: text + "extra = 1\n", "unknown entries extra"),
    (lambda text: text.replace('memory_switch = "nmos"', 'memory_switch = "pmos"'), "memory_switch must be one of"),
    (lambda text: text.replace('input_stage = "diode"', 'input_stage = "common_gate"'), "common_gate must be [w, l]"),
    (lambda text: text.replace('input_stage = "diode"', 'input_stage = "common_gate"\ncommon_gate = [30.0, 0.5]\ncommon_gate_bulk = "well"'),
     "common_gate_bulk must be one of"),
    (lambda text: text + "common_gate = [30.0, 0.5]\n", "unknown entries common_gate"),
    (lambda text: text.replace("unit_n = [5.0, 3.0]", "unit_n = [5.0, 3.0"), "is not TOML"),
], ids=["missing", "short", "zero", "no-units", "fraction", "switch", "unknown", "memory-switch", "no-common-gate",
        "common-gate-bulk", "common-gate-on-a-diode-input", "garbled"])
def test_bad_sizes_refused(change, words, cases, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(change((cases / "sicell_sizes.toml").read_text()))
    with pytest.raises(ValueError, match=re.escape(words)):
        netlist.read_sizes(path)


def test_missing_sizes_refused(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "absent.toml"), "-o", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_command_writes_both_cells(cases, tmp_path):
    assert netlist.main([str(cases / "sicell_sizes.toml"), "-o", str(tmp_path)]) == 0
    for name in ("sicell", "sicell_basic"):
        text = (tmp_path / f"{name}.spice").read_text()
        assert text.startswith(f"* {name}, written by blocks/sicell/netlist.py")
        assert f".ends {name}" in text


def test_committed_sizing_reads_and_writes_both_cells(tmp_path):
    path = ROOT / "blocks" / "sicell" / "sizing.toml"
    assert path.read_text().startswith("# Generated by python3 blocks/sicell/sizing.py.")
    assert netlist.main([str(path), "-o", str(tmp_path)]) == 0
    assert "XMN2 " in (tmp_path / "sicell.spice").read_text()
