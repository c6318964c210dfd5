import importlib.util
import math
import sys
from pathlib import Path

import pytest

FIXTURES = Path(__file__).parent / "fixtures"

SOURCE = Path(__file__).resolve().parents[1] / "blocks" / "sicell" / "devices.py"
specification = importlib.util.spec_from_file_location("sicell_devices", SOURCE)
devices = importlib.util.module_from_spec(specification)
sys.modules["sicell_devices"] = devices
specification.loader.exec_module(devices)

# Diode-connected single-finger 2/0.5 um devices at 20 uA, tt, 27 C, from the kit facts
# of the architecture. Doubling the width moves the nmos Vgs by about 60 mV and Cgg by 100 %.
FACTS = {
    "nmos": {"vgs": 0.456, "gm_id": 9.9, "cgg": 8.6},
    "pmos": {"vgs": 0.707, "gm_id": 5.5, "cgg": 9.4},
}
TOLERANCE = 0.03


# Parser

GRID_NAMES = devices.grid_names(2)


def test_parser_reads_every_value(cases):
    values = devices.parse((FIXTURES / "devices_grid_good.txt").read_text(), GRID_NAMES)
    assert set(values) == set(GRID_NAMES)
    assert values["vgs_2"] == pytest.approx(0.4558599)
    assert values["cgg_2"] == pytest.approx(8.557126e-15)


@pytest.mark.parametrize("case, message", [
    ("devices_grid_missing_line.txt", "no line for gm_2"),
    ("devices_grid_garbled.txt", "cgg_2 = 8.557126e- is not a number"),
    ("devices_grid_empty.txt", "no line for vgs_1"),
])
def test_parser_refuses_bad_output(cases, case, message):
    with pytest.raises(devices.DevicesError, match=message):
        devices.parse((FIXTURES / case).read_text(), GRID_NAMES)


def test_parser_refuses_a_value_that_is_not_finite():
    with pytest.raises(devices.DevicesError, match="not a finite number"):
        devices.parse("ia = nan\n", ["ia"])


def test_parser_refuses_two_different_values():
    with pytest.raises(devices.DevicesError, match="printed twice"):
        devices.parse("ia = 1e-5\nia = 2e-5\n", ["ia"])


def test_good_output_passes_the_bias_checks(cases):
    values = devices.parse((FIXTURES / "devices_grid_good.txt").read_text(), GRID_NAMES)
    table = devices.grid_values(values, "nmos", 0.5, 2.0, [1.0, 10.0])
    assert table["gm_id"][1] == pytest.approx(1.973103e-4 / 2e-5)
    assert table["cgg"][1] * 2.0 == pytest.approx(8.557126)


def test_a_diode_at_the_wrong_current_is_refused(cases):
    values = devices.parse((FIXTURES / "devices_grid_good.txt").read_text(), GRID_NAMES)
    with pytest.raises(devices.DevicesError, match="the diode carries"):
        devices.grid_values(values, "nmos", 0.5, 4.0, [1.0, 10.0])


# Runs that fail

def test_a_non_zero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path, "echo 'ia = 1e-5'\nexit 3")
    with pytest.raises(devices.DevicesError, match="exited with 3"):
        devices.run_deck(tmp_path / "run", "deck\n", ["ia"])


def test_a_time_out_fails(tmp_path, fake_ngspice):
    fake_ngspice(tmp_path, "exec sleep 20")
    with pytest.raises(devices.DevicesError, match="time-out"):
        devices.run_deck(tmp_path / "run", "deck\n", ["ia"], timeout_s=0.5)


def test_a_failed_run_fails_the_whole_command(tmp_path, capsys, fake_ngspice):
    fake_ngspice(tmp_path, "echo 'vgs_1 = 0.4'")
    output = tmp_path / "devices.toml"
    code = devices.main(["--quick", "--work", str(tmp_path / "work"), "--output", str(output)])
    assert code == 1
    assert "no line for drive_1" in capsys.readouterr().err
    assert not output.exists()


def test_one_failing_job_fails_the_pool():
    def job(value):
        if value == 2:
            raise devices.DevicesError("job 2 failed")
        return value

    with pytest.raises(devices.DevicesError, match="job 2 failed"):
        devices.run_all([(value, job, (value,)) for value in range(5)])


# Lookup

@pytest.fixture(scope="module")
def table(cases):
    return devices.load(cases / "devices_table.toml")


def test_lookup_inside_interpolates_in_log_length_and_log_density(table):
    # l = 2 and density 2 lie halfway between 1 and 4 in log, so the logarithmic
    # quantities come out as geometric means of the four corners and vth as the plain mean
    values = devices.lookup(table, "nmos", "tt", 2.0, 2.0)
    assert values["vgs"] == pytest.approx((0.3 * 0.5 * 0.4 * 0.6) ** 0.25)
    assert values["gm_id"] == pytest.approx((22.0 * 14.0 * 20.0 * 12.0) ** 0.25)
    assert values["vth"] == pytest.approx(0.29)


@pytest.mark.parametrize("l, density, vgs", [(1.0, 1.0, 0.3), (4.0, 16.0, 0.8), (1.0, 16.0, 0.7), (4.0, 1.0, 0.4)])
def test_lookup_at_the_grid_ends(table, l, density, vgs):
    assert devices.lookup(table, "nmos", "tt", l, density)["vgs"] == pytest.approx(vgs)


@pytest.mark.parametrize("l, density", [(0.999, 2.0), (4.001, 2.0), (2.0, 0.999), (2.0, 16.001)])
def test_lookup_just_past_the_grid_fails(table, l, density):
    with pytest.raises(devices.DevicesError, match="outside the measured grid"):
        devices.lookup(table, "nmos", "tt", l, density)


def test_lookup_of_a_missing_corner_fails(table):
    with pytest.raises(devices.DevicesError, match="no table of nmos at corner ss"):
        devices.lookup(table, "nmos", "ss", 2.0, 2.0)


def test_a_short_column_is_refused(cases):
    with pytest.raises(devices.DevicesError, match="vgs does not hold 3 values"):
        devices.load(cases / "devices_table_short_column.toml")


def test_a_missing_mismatch_pair_fails(table):
    assert devices.mismatch(table, "nmos", 8.0, 3.0)["sigma_di_i"] == 0.01
    with pytest.raises(devices.DevicesError, match="no mismatch pair"):
        devices.mismatch(table, "nmos", 8.0, 2.0)


# Mismatch statistics

def test_pair_statistics_against_a_hand_calculation():
    # dI/I of +1 % and -1 % alternating, gm/Id of 10 /V, kit terms of 4 mV um and 0.5 % um only
    samples = [{"ia": 20.1e-6, "ib": 19.9e-6, "di": 0.2e-6, "gm": 200e-6, "id": 20e-6},
               {"ia": 19.9e-6, "ib": 20.1e-6, "di": -0.2e-6, "gm": 200e-6, "id": 20e-6}] * 20
    kit = {"nmos": {"delvto": 0.004, "factuo": 0.005, "dw": 0.0, "dl": 0.0}}
    result = devices.pair_statistics("nmos", 4.0, 1.0, samples, kit)
    sigma = 0.01 * math.sqrt(40 / 39)
    assert result["sigma_di_i"] == pytest.approx(sigma)
    assert result["sigma_dvt"] == pytest.approx(sigma / 10 * 1e3)
    assert result["avt_device"] == pytest.approx(sigma / 10 * 1e3 * 2 / math.sqrt(2))
    assert result["predicted_sigma_di_i"] == pytest.approx(math.sqrt(2) * math.hypot(10 * 0.002, 0.0025))


def test_fewer_than_forty_samples_are_refused(tmp_path):
    with pytest.raises(devices.DevicesError, match="fewer than 40"):
        devices.generate(tmp_path, samples=39)


# Real runs

@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_kit_facts_at_tt(device_type, tmp_path):
    table = devices.characterize(tmp_path, device_type, "tt", 0.5, 2.0, [10.0])
    measured = {"vgs": table["vgs"][0], "gm_id": table["gm_id"][0], "cgg": table["cgg"][0] * 2.0}
    for name, expected in FACTS[device_type].items():
        assert abs(measured[name] - expected) <= TOLERANCE * expected, f"{name} {measured[name]:.4g} against {expected}"


def test_doubled_width_is_caught(tmp_path):
    table = devices.characterize(tmp_path, "nmos", "tt", 0.5, 4.0, [5.0])
    assert abs(table["vgs"][0] - FACTS["nmos"]["vgs"]) > TOLERANCE * FACTS["nmos"]["vgs"]
    assert abs(table["cgg"][0] * 4.0 - FACTS["nmos"]["cgg"]) > TOLERANCE * FACTS["nmos"]["cgg"]


def test_quick_generation_reads_back(tmp_path):
    output = tmp_path / "devices.toml"
    assert devices.main(["--quick", "--work", str(tmp_path / "work"), "--output", str(output)]) == 0
    assert output.read_text().startswith("# Generated by python3 blocks/sicell/devices.py --work DIR --quick")
    tables = devices.load(output)
    assert tables["meta"]["corners"] == ["tt"]
    unit = devices.lookup(tables, "nmos", "tt", 3.0, 2.5)
    assert 0.38 < unit["vgs"] < 0.48

    # A point between the grid lines, run directly
    direct = devices.characterize(tmp_path / "between", "nmos", "tt", 1.5, devices.WIDTHS["nmos"], [3.5])
    between = devices.lookup(tables, "nmos", "tt", 1.5, 3.5)
    for name in ("vgs", "gm_id", "vdsat", "lambda", "cgg"):
        assert between[name] == pytest.approx(direct[name][0], rel=TOLERANCE), name
    with pytest.raises(devices.DevicesError, match="outside the measured grid"):
        devices.lookup(tables, "pmos", "tt", 3.01, 2.0)
