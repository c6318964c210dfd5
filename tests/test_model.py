import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "models" / "sicell.va"
SCRIPT = ROOT / "benches" / "model.py"
TRANSISTOR = Path(__file__).parent / "fixtures" / "model"

FIGURES = [
    "model_offset_ua", "transistor_offset_ua", "offset_difference_ua",
    "model_gain_error_pct", "transistor_gain_error_pct", "gain_error_difference_pct",
    "model_hd2_dbc", "transistor_hd2_dbc", "hd2_difference_db",
]

# Bounds of the comparison, and how far past or inside each the cases go
BOUNDS = {"offset": 0.05, "gain_error": 0.2, "hd2": 2.0}
MARGINS = {"offset": 0.002, "gain_error": 0.01, "hd2": 0.1}
DIFFERENCES = {"offset": "offset_difference_ua", "gain_error": "gain_error_difference_pct", "hd2": "hd2_difference_db"}
# A bound in the unit of the figure, in the parameter's unit
UNITS = {"offset": 1e-6, "gain_error": 1e-2, "hd2": 1.0}


def defaults():
    text = SOURCE.read_text()
    return {name: float(value) for name, value in re.findall(r"^parameter real (\w+) = (\S+?)(?: from .*)?;$", text, re.M)}


def compile_model(source, target):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return compile_model(SOURCE, tmp_path_factory.mktemp("osdi") / "sicell.osdi")


def compare(folder, osdi, *options, transistor=TRANSISTOR):
    command = [sys.executable, str(SCRIPT), "--transistor", str(transistor), "--osdi", str(osdi), "--out", str(folder), *options]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def passed(result):
    return result.returncode == 0 and result.stdout.splitlines()[-1] == "comparison passed"


def failed(result):
    return result.returncode == 1 and result.stdout.splitlines()[-1] == "comparison failed"


@pytest.fixture(scope="module")
def fitted(tmp_path_factory, osdi):
    return compare(tmp_path_factory.mktemp("fitted"), osdi)


# Fit and the fitted set

def test_defaults_are_the_fit_of_the_fixture():
    result = subprocess.run([sys.executable, str(SCRIPT), "--transistor", str(TRANSISTOR), "--fit"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    fit = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert list(fit) == ["offset", "gain_error", "hd2"]
    for name, value in fit.items():
        assert defaults()[name] == pytest.approx(value, rel=1e-5), name


def test_fitted_model_passes(fitted):
    result, figures = fitted
    assert passed(result), result.stdout + result.stderr
    assert list(figures) == FIGURES
    assert figures["transistor_offset_ua"] == pytest.approx(-0.0155, abs=1e-4)
    assert figures["transistor_gain_error_pct"] == pytest.approx(0.4402, abs=1e-4)
    assert figures["transistor_hd2_dbc"] == pytest.approx(-58.719, abs=1e-3)
    for figure, difference in (("offset_ua", "offset_difference_ua"), ("gain_error_pct", "gain_error_difference_pct"), ("hd2_dbc", "hd2_difference_db")):
        assert figures[difference] == pytest.approx(figures[f"model_{figure}"] - figures[f"transistor_{figure}"], abs=2e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_every_bound_passes(tmp_path, osdi, sign):
    options = []
    for name, bound in BOUNDS.items():
        options += ["--param", f"{name}={defaults()[name] + sign * (bound - MARGINS[name]) * UNITS[name]!r}"]
    result, _ = compare(tmp_path, osdi, *options)
    assert passed(result), result.stdout + result.stderr


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", BOUNDS)
def test_just_past_each_bound_fails(tmp_path, osdi, name, sign):
    value = defaults()[name] + sign * (BOUNDS[name] + MARGINS[name]) * UNITS[name]
    result, figures = compare(tmp_path, osdi, "--param", f"{name}={value!r}")
    assert failed(result), result.stdout + result.stderr
    assert list(figures) == FIGURES
    assert abs(figures[DIFFERENCES[name]]) > BOUNDS[name]
    assert f"{DIFFERENCES[name]} " in result.stderr
    missed = [other for other in DIFFERENCES.values() if f"{other} " in result.stderr]
    assert missed == [DIFFERENCES[name]]


def test_inverted_output_fails(tmp_path, osdi):
    text = SOURCE.read_text()
    assert text.count("I(iout, vss) <+") == 1
    source = tmp_path / "sicell.va"
    source.write_text(text.replace("I(iout, vss) <+", "I(vss, iout) <+"))
    inverted = compile_model(source, tmp_path / "sicell.osdi")

    result, figures = compare(tmp_path / "run", inverted)
    assert failed(result), result.stdout + result.stderr
    assert figures["gain_error_difference_pct"] == pytest.approx(-200.0, abs=1.0)


# The model against the hand formulas

def test_model_follows_its_parameters(tmp_path, osdi):
    # A set away from the fit, so that its figures are not the fixture's
    offset, gain_error, hd2 = 0.3e-6, 0.01, -50.0
    result, figures = compare(tmp_path, osdi, "--param", f"offset={offset}", "--param", f"gain_error={gain_error}", "--param", f"hd2={hd2}")
    assert failed(result)

    # HD2 of a1 x + a2 x^2 at amplitude A is a2 A / (2 a1), and the model sets a2 from hd2
    amplitude = 10e-6
    square = 2 * (1 + gain_error) * 10 ** (hd2 / 20) / amplitude
    hand = 20 * math.log10(square * amplitude / (2 * (1 + gain_error)))
    assert hand == pytest.approx(hd2)
    assert figures["model_hd2_dbc"] == pytest.approx(hand, abs=0.2)
    assert figures["model_offset_ua"] == pytest.approx(offset * 1e6, abs=1e-4)
    assert figures["model_gain_error_pct"] == pytest.approx(gain_error * 100, abs=0.01)


def test_fitted_model_matches_its_defaults(fitted):
    _, figures = fitted
    assert figures["model_hd2_dbc"] == pytest.approx(defaults()["hd2"], abs=0.2)
    assert figures["model_offset_ua"] == pytest.approx(defaults()["offset"] * 1e6, abs=1e-4)
    assert figures["model_gain_error_pct"] == pytest.approx(defaults()["gain_error"] * 100, abs=0.01)


# What cannot be read or run

@pytest.mark.parametrize("record", ["fft/tt/fft.txt", "offset/tt/offset.txt"])
def test_missing_transistor_record_fails(tmp_path, osdi, record):
    shutil.copytree(TRANSISTOR, tmp_path / "spec")
    (tmp_path / "spec" / record).unlink()
    result, figures = compare(tmp_path / "run", osdi, transistor=tmp_path / "spec")
    assert failed(result) and figures == {}
    assert "cannot read" in result.stderr


def test_garbled_transistor_record_fails(tmp_path, osdi):
    shutil.copytree(TRANSISTOR, tmp_path / "spec")
    record = tmp_path / "spec" / "fft" / "tt" / "fft.txt"
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    record.write_text("\n".join(lines) + "\n")
    result, figures = compare(tmp_path / "run", osdi, transistor=tmp_path / "spec")
    assert failed(result) and figures == {}
    assert "not a line of numbers" in result.stderr


def test_missing_osdi_fails(tmp_path):
    result, figures = compare(tmp_path / "run", tmp_path / "none.osdi")
    assert failed(result) and figures == {}
    assert "no compiled model" in result.stderr


def test_garbled_osdi_fails(tmp_path):
    garbled = tmp_path / "sicell.osdi"
    garbled.write_bytes(b"not a shared object\n")
    result, figures = compare(tmp_path / "run", garbled)
    assert failed(result) and figures == {}
    assert "ngspice failed" in result.stderr


def test_failed_simulation_fails(tmp_path, osdi):
    result, figures = compare(tmp_path, osdi, "--param", "full_scale=0")
    assert failed(result) and figures == {}
    assert "ngspice failed" in result.stderr


@pytest.mark.parametrize("option, code, says", [
    ("nothing=1", 1, "has no parameter nothing"),
    ("offset", 2, "is not NAME=NUMBER"),
    ("offset=1e-7x", 2, "is not NAME=NUMBER"),
    ("offset=nan", 2, "is not NAME=NUMBER"),
])
def test_garbled_parameter_fails(tmp_path, osdi, option, code, says):
    result, _ = compare(tmp_path, osdi, "--param", option)
    assert result.returncode == code
    assert says in result.stderr
