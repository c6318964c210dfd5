import dataclasses
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "analysis" / "cft.py"
INPUTS = Path(__file__).parent / "cases" / "cft_inputs.toml"
SIZING = Path(__file__).parent / "cases" / "cft_sizing.toml"
# The report of cft_inputs.toml before the threshold offsets went in; rewrite it when that file changes
NOMINAL_REPORT = Path(__file__).parent / "cases" / "cft_report_nominal.txt"

specification = importlib.util.spec_from_file_location("cft", SCRIPT)
cft = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cft)

POINTS = 128


@pytest.fixture(scope="module")
def limits():
    return cft.read_limits()


@pytest.fixture(scope="module")
def corners(limits):
    return {corner.name: corner for corner in cft.read_inputs(INPUTS, limits["corners"])}


@pytest.fixture(scope="module")
def tt(corners):
    return corners["tt"]


def quiet(corner, **changes):
    """The corner with no error voltage and no channel-length modulation, then the given changes."""
    values = dict(step_n=0.0, step_p=0.0, slope_n=0.0, slope_p=0.0, lambda_n=0.0, lambda_p=0.0)
    values.update(changes)
    return dataclasses.replace(corner, **values)


def fourier(polynomial, ratio):
    """Harmonics of the exact waveform by FFT, in the spectrum's convention."""
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    bins = np.fft.rfft(cft.exact(polynomial, ratio * np.sin(phase))) / POINTS
    return np.array([bins[0].real] + [2 * (bins[h].real if h % 2 == 0 else -bins[h].imag) for h in range(1, 11)])


def zero(expression):
    return sp.simplify(expression) == 0


# Equations of the paper

def test_residual_has_no_signal_term_and_is_equation_5():
    coefficients = cft.compensated_series(4)
    for power in range(1, 5):
        assert zero(coefficients[power]), f"x^{power}: {coefficients[power]}"

    equation_5 = sp.Rational(1, 2) * (cft.K_p * cft.dV_p**2 - cft.K_n * cft.dV_n**2)
    assert zero(coefficients[0].subs({cft.n: 2, cft.n_p: 2}) - equation_5)


def test_basic_cell_is_equation_2():
    coefficients = cft.basic_series(4)
    K, dV, I = cft.K_n, cft.dV_n, cft.I
    assert zero(coefficients[0] - (K * dV**2 + 2 * dV * sp.sqrt(K * I)))
    # equation (2) gives three terms; the fourth is the next binomial coefficient of sqrt(1 + x)
    for power, factor in zip(range(1, 5), (sp.Rational(1, 2), -sp.Rational(1, 8), sp.Rational(1, 16), -sp.Rational(5, 128))):
        assert zero(coefficients[power] - 2 * dV * sp.sqrt(K * I) * factor), f"x^{power}"


def test_general_n_keeps_the_cancellation():
    result = cft.general_n()
    assert zero(result["gain"] - (cft.n - 1))
    assert zero(result["offset"] - (cft.n - cft.n_p) * cft.I)
    memory = cft.K_n * cft.dV_n**2 * (1 / cft.n - 1)
    sampler = cft.K_p * cft.dV_p**2 * (1 / cft.n_p - 1)
    assert zero(result["residual"] - (memory - sampler))
    assert all(zero(term) for term in result["higher"])


def test_general_n_at_one_and_a_half(tt):
    half = cft.general_n_values(tt, 1.5)
    assert half["gain"] == pytest.approx(0.5)
    assert half["offset"] == pytest.approx(-0.5 * tt.bias)
    expected = tt.k_n * tt.step_n**2 * (1 / 1.5 - 1) - tt.k_p * tt.step_p**2 * (1 / 2 - 1)
    assert half["residual"] == pytest.approx(expected)

    nominal = cft.general_n_values(tt, 2)
    assert nominal["gain"] == pytest.approx(1.0)
    assert nominal["offset"] == pytest.approx(0.0, abs=1e-15)
    assert nominal["residual"] != pytest.approx(half["residual"])


@pytest.mark.parametrize("units", [1.5, 2.0, 3.0])
def test_constant_steps_give_no_harmonic_at_any_unit_count(tt, units):
    corner = quiet(tt, step_n=tt.step_n, step_p=tt.step_p)
    harmonics = cft.spectrum(cft.polynomial(corner, "compensated", units_n=units), corner.ratio)
    assert np.all(np.abs(harmonics[2:]) < 1e-15)
    assert harmonics[1] == pytest.approx((units - 1) * corner.amplitude)


# Model against the square law written out

def test_both_cells_follow_the_square_law(tt):
    signal = np.linspace(-0.45, 0.45, 7)
    overdrive_n = np.sqrt(tt.bias * (1 + signal) / tt.k_n)
    change = overdrive_n - math.sqrt(tt.bias / tt.k_n)
    step_n = tt.step_n + tt.slope_n * change
    step_p = tt.step_p + tt.slope_p * change
    overdrive_p = math.sqrt(tt.bias / tt.k_p)

    def copy(device, lam):
        c0, c1, c2 = tt.drain[device]
        return 1 + lam * (c0 + c1 * signal + c2 * signal**2)

    basic = tt.k_n * (step_n + overdrive_n) ** 2 * copy("basic_mn1", tt.lambda_n) - tt.bias * copy("basic_mp1", tt.lambda_p)
    mn1 = tt.k_n * (step_n + overdrive_n) ** 2 * copy("mn1", tt.lambda_n)
    mn2 = 2 * tt.k_n * (step_n / 2 + overdrive_n) ** 2 * copy("mn2", tt.lambda_n)
    mp1 = tt.k_p * (step_p - overdrive_p) ** 2 * copy("mp1", tt.lambda_p)
    mp2 = 2 * tt.k_p * (step_p / 2 - overdrive_p) ** 2 * copy("mp2", tt.lambda_p)
    compensated = mn2 - mp2 - mn1 * copy("inverter_p", tt.lambda_p) + mp1 * copy("inverter_n", tt.lambda_n)

    assert cft.exact(cft.polynomial(tt, "basic"), signal) == pytest.approx(basic, rel=1e-12, abs=1e-15)
    assert cft.exact(cft.polynomial(tt, "compensated"), signal) == pytest.approx(compensated, rel=1e-12, abs=1e-15)


# Harmonics against a numeric FFT

FFT_CASES = [
    pytest.param("basic", {}, 10.0, id="basic"),
    pytest.param("compensated", {}, 10.0, id="compensated"),
    pytest.param("compensated", {"units_n": 1.5}, 10.0, id="ratio_1p5"),
    pytest.param("basic", {}, 18.0, id="basic-x0.9"),
]


@pytest.mark.parametrize("cell, setting, amplitude_ua", FFT_CASES)
def test_harmonics_match_fft(tt, cell, setting, amplitude_ua):
    corner = dataclasses.replace(tt, amplitude=amplitude_ua * 1e-6)
    polynomial = cft.polynomial(corner, cell, **setting)
    series = cft.spectrum(polynomial, corner.ratio)
    numeric = fourier(polynomial, corner.ratio)

    for harmonic in (1, 2, 3):
        assert np.sign(series[harmonic]) == np.sign(numeric[harmonic]), f"harmonic {harmonic}"
    for harmonic in (2, 3):
        series_dbc = cft.dbc(series[harmonic], series[1])
        numeric_dbc = cft.dbc(numeric[harmonic], numeric[1])
        assert abs(series_dbc - numeric_dbc) < 0.1, f"HD{harmonic}: {series_dbc:.3f} against {numeric_dbc:.3f} dBc"


def test_feedthrough_part_matches_fft_of_the_step_term(tt):
    """With a signal-dependent step the residual K_n dV(i)^2 (1/n - 1) carries the harmonics."""
    corner = quiet(tt, step_n=tt.step_n, slope_n=0.3)
    part = cft.polynomial(corner, "compensated") - cft.polynomial(corner, "compensated", steps=False)
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    signal = corner.ratio * np.sin(phase)
    step = corner.step_n + corner.slope_n * math.sqrt(corner.bias / corner.k_n) * (np.sqrt(1 + signal) - 1)
    bins = np.fft.rfft(-0.5 * corner.k_n * step**2) / POINTS
    series = cft.spectrum(part, corner.ratio)
    assert series[2] == pytest.approx(2 * bins[2].real, rel=1e-6)
    assert series[3] == pytest.approx(-2 * bins[3].imag, rel=1e-6)


def test_conductance_harmonics_in_closed_form(tt):
    _, c1, c2 = cft.DRAIN["basic_mn1"]
    _, _, source_c2 = cft.DRAIN["basic_mp1"]
    terms = cft.conductance_harmonics("basic")
    assert zero(terms[2] + (cft.lambda_n * (c1 + c2) - cft.lambda_p * source_c2) * cft.I * cft.a**2 / 2)
    assert zero(terms[3] + cft.lambda_n * cft.I * c2 * cft.a**3 / 4)

    values = {cft.I: tt.bias, cft.a: tt.ratio, cft.lambda_n: tt.lambda_n, cft.lambda_p: tt.lambda_p,
              c1: tt.drain["basic_mn1"][1], c2: tt.drain["basic_mn1"][2], source_c2: tt.drain["basic_mp1"][2]}
    result = cft.predict(tt, "basic")
    fundamental = cft.spectrum(cft.polynomial(tt, "basic"), tt.ratio)[1]
    assert cft.dbc(float(terms[2].subs(values)), fundamental) == pytest.approx(result["hd2_conductance_dbc"], abs=1e-6)
    assert cft.dbc(float(terms[3].subs(values)), fundamental) == pytest.approx(result["hd3_conductance_dbc"], abs=1e-6)


# Limits of the series

def test_ratio_at_one_is_refused():
    with pytest.raises(ValueError, match="not below 1"):
        cft.check_ratio(1.0)
    cft.check_ratio(0.999)
    with pytest.raises(ValueError, match="positive"):
        cft.check_ratio(0.0)


def test_ratio_near_one_that_does_not_settle_is_refused(tt):
    with pytest.raises(ValueError, match="does not settle"):
        cft.spectrum(cft.polynomial(tt, "basic"), 0.99)


def test_amplitude_at_the_bias_is_refused(tmp_path, capsys):
    text = INPUTS.read_text().replace("amplitude_ua = 10.0", "amplitude_ua = 20.0")
    assert run_main(tmp_path, text) != 0
    assert "amplitude_ua=20 is not below bias_ua=20" in capsys.readouterr().err


# Worst corner

@pytest.mark.parametrize("order", [["ff", "tt", "ss"], ["tt", "ss", "ff"]], ids=["worst-first", "worst-last"])
def test_worst_picks_the_extreme_in_either_order(order):
    table = {"tt": 1.0, "ss": 2.0, "ff": 3.0}
    values = {name: table[name] for name in order}
    assert cft.worst(values, greatest=True) == ("ff", 3.0)
    assert cft.worst(values, greatest=False) == ("tt", 1.0)


def test_worst_refuses_an_undecided_value():
    with pytest.raises(ValueError, match="no value"):
        cft.worst({"tt": 1.0, "ff": math.nan})
    with pytest.raises(ValueError, match="no corner"):
        cft.worst({})


def test_report_names_the_same_worst_corner_in_either_order(corners, limits):
    def worst_lines(order):
        return [line for line in cft.report(order, limits).splitlines() if line.startswith("worst.")]

    ordered = list(corners.values())
    forward = worst_lines(ordered)
    assert forward == worst_lines(ordered[::-1])
    assert 'worst.compensated.hd2_below_basic_db.corner = "ff"' in forward


# Rows and faults

@pytest.mark.parametrize(
    "figure, value, tripped",
    [
        ("offset", 0.4, False), ("offset", 0.41, True), ("offset", -0.41, True),
        ("thd", -46.0, False), ("thd", -45.9, True),
        ("hd2_below_basic", 8.0, False), ("hd2_below_basic", 7.9, True),
        ("pattern", 0.5, False), ("pattern", 0.51, True),
    ],
)
def test_rows_trip_just_past_their_limits(limits, figure, value, tripped):
    figures = {"thd_db": -60.0, "hd2_below_basic_db": 20.0, "dc_error_ua": 0.0, "pattern_error_ua": 0.0}
    key = {"offset": "dc_error_ua", "thd": "thd_db", "hd2_below_basic": "hd2_below_basic_db", "pattern": "pattern_error_ua"}[figure]
    figures[key] = value
    past = cft.excess(figures, limits)
    assert (past[figure] > 1e-9) == tripped
    assert all(past[row] < 0 for row in past if row != figure)


def test_ratio_1p5_trips_offset_and_pattern_only(tt, limits):
    result = cft.predict_fault(tt, "ratio_1p5", limits)
    assert result["gain"] == pytest.approx(0.5, rel=0.01)
    assert result["offset_ua"] == pytest.approx(-10.0, abs=0.1)
    assert result["excess"]["offset"] > 9
    assert result["excess"]["pattern"] > 14
    assert result["excess"]["hd2_below_basic"] < 0
    assert result["excess"]["thd"] < 0


def test_reversed_inverters_without_errors(tt, limits):
    corner = quiet(tt)
    pmos = cft.predict_fault(corner, "inverter_reversed", limits)
    threshold_p = tt.vsg_p - math.sqrt(tt.bias / tt.k_p)
    fixed_p = tt.k_p * (tt.vdd - tt.load - threshold_p) ** 2
    assert pmos["gain"] == pytest.approx(2.0)
    assert pmos["offset_ua"] == pytest.approx((tt.bias - fixed_p) * 1e6)

    nmos = cft.predict_fault(corner, "inverter_reversed_nmos", limits)
    threshold_n = tt.vgs_n - math.sqrt(tt.bias / tt.k_n)
    assert nmos["gain"] == pytest.approx(1.0)
    assert nmos["offset_ua"] == pytest.approx((tt.k_n * (tt.load - threshold_n) ** 2 - tt.bias) * 1e6)


def test_reversed_inverter_loses_the_cancellation(tt, limits):
    """Cell 1's memory no longer reaches the output, so cell 2's feedthrough HD2 is left over
    against twice the fundamental, 6 dB under the basic cell's."""
    corner = dataclasses.replace(tt, lambda_n=0.0, lambda_p=0.0)
    result = cft.predict_fault(corner, "inverter_reversed", limits)
    assert result["hd2_below_basic_db"] == pytest.approx(6.0, abs=0.5)
    assert result["excess"]["hd2_below_basic"] > 0


def test_cell_that_passes_no_signal_is_refused(tt):
    with pytest.raises(ValueError, match="passes no signal"):
        cft.predict(tt, "compensated", units_n=1.0)
    assert cft.predict(tt, "compensated", units_n=1.05)["gain"] == pytest.approx(0.05, rel=0.05)


def test_unknown_fault_is_refused(tt):
    with pytest.raises(ValueError, match="unknown fault"):
        cft.fault_setting(tt, "ratio_2p5")


# Fitting the step's slope

def test_slope_is_fitted_from_steps(tt):
    levels = np.array([-10e-6, -5e-6, 0.0, 5e-6, 10e-6])
    change = math.sqrt(tt.bias / tt.k_n) * (np.sqrt(1 + levels / tt.bias) - 1)
    steps = -12.6e-3 + 0.026 * change
    step, slope = cft.fit_step_slope(levels, steps, tt.k_n, tt.bias)
    assert step == pytest.approx(-12.6e-3)
    assert slope == pytest.approx(0.026)


@pytest.mark.parametrize(
    "levels, steps, words",
    [
        ([5e-6, 5e-6], [-0.012, -0.013], "two or more input levels"),
        ([0.0, 5e-6], [-0.012], "do not pair up"),
        ([-20e-6, 5e-6], [-0.012, -0.013], "leaves no current"),
        ([0.0, math.nan], [-0.012, -0.013], "not a finite number"),
    ],
)
def test_slope_fit_refuses_bad_steps(tt, levels, steps, words):
    with pytest.raises(ValueError, match=words):
        cft.fit_step_slope(levels, steps, tt.k_n, tt.bias)


# Threshold mismatch

def mismatch_second(corner, cell, offsets):
    """Second harmonic (A) that the offsets add to a cell, with its steps and conductance as they are."""
    return cft.spectrum(cft.polynomial(corner, cell, offsets=offsets) - cft.polynomial(corner, cell), corner.ratio)[2]


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_threshold_offset_gives_gm_dvt_over_64(tt, offset):
    """S1's figure is the a^2 term of gm dVt sqrt(1 + a sin wt). The a^4 and a^6 terms add
    5 a^2 / 16 + 315 a^4 / 2048, 9 % at a = 1/2, and vanish at a small amplitude."""
    gm = 2 * math.sqrt(tt.k_n * tt.bias)
    corner = quiet(tt)
    a = corner.ratio
    second = mismatch_second(corner, "basic", {"basic_mn1": offset})
    assert a == 0.5
    assert np.sign(second) == -np.sign(offset)
    assert abs(second) / (gm * abs(offset) / 64) == pytest.approx(1 + 5 * a**2 / 16 + 315 * a**4 / 2048, abs=2e-3)

    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    bins = np.fft.rfft(-gm * offset * np.sqrt(1 + corner.ratio * np.sin(phase))) / POINTS
    assert second == pytest.approx(2 * bins[2].real, rel=1e-9)

    small = dataclasses.replace(corner, amplitude=1e-6)
    second = mismatch_second(small, "basic", {"basic_mn1": offset})
    assert abs(second) / (gm * abs(offset) * small.ratio**2 / 16) == pytest.approx(1.0, abs=1e-3)


def test_offset_acts_like_a_step_on_the_basic_cell(tt):
    corner = quiet(tt, step_n=tt.step_n)
    shifted = dataclasses.replace(corner, step_n=tt.step_n - 1e-3)
    offset = cft.polynomial(corner, "basic", offsets={"basic_mn1": 1e-3})
    assert offset == pytest.approx(cft.polynomial(shifted, "basic"), rel=1e-12, abs=1e-18)


def test_offset_weights_in_closed_form(tt):
    slope, ratio = 0.03, 1.02
    corner = quiet(tt, step_n=tt.step_n, slope_n=slope, ratio_n2=ratio)
    weights = cft.offset_weights(corner, "compensated")
    assert weights["mn1"] == 1.0
    assert weights["mn2"] == pytest.approx(-(2 + ratio * slope) / (1 + slope), rel=1e-6)
    assert weights["inverter_p"] == pytest.approx(math.sqrt(tt.k_p / tt.k_n), rel=1e-6)
    for device in ("mp1", "mp2", "inverter_n"):
        assert abs(weights[device]) < 1e-6, device
    basic = cft.offset_weights(corner, "basic")
    assert basic["basic_mn1"] == 1.0 and abs(basic["basic_mp1"]) < 1e-6


def test_equivalent_sigma_in_closed_form(tt):
    """Without a slope the compensated cell sees M0 + Mn1 - 2 Mn2 + sqrt(K_p/K_n) of the inverter pair."""
    corner = quiet(tt)
    sigma_n, sigma_p = 1.2, 1.5
    assert cft.equivalent_sigma(corner, "basic", sigma_n, sigma_p) == pytest.approx(sigma_n * 1e-3, rel=1e-6)
    expected = math.sqrt(2 * sigma_n**2 + tt.k_p / tt.k_n * sigma_p**2) * 1e-3
    assert cft.equivalent_sigma(corner, "compensated", sigma_n, sigma_p) == pytest.approx(expected, rel=1e-6)


def test_offsets_add_to_the_harmonic_through_their_weights(tt):
    sample = cft.draw_offsets(1, 1.144, 1.324, seed=3)[0]
    per_volt = cft.offset_sensitivity(tt, "compensated", "mn1")
    expected = per_volt * cft.equivalent_offset(tt, "compensated", sample)
    assert mismatch_second(tt, "compensated", sample) == pytest.approx(expected, rel=1e-4)


def test_unequal_mn2_step_leaves_its_share_of_the_basic_harmonic(tt):
    corner = quiet(tt, step_n=tt.step_n, ratio_n2=1.03)
    compensated = cft.spectrum(cft.polynomial(corner, "compensated"), corner.ratio)[2]
    basic = cft.spectrum(cft.polynomial(corner, "basic"), corner.ratio)[2]
    assert compensated == pytest.approx(0.03 * basic, rel=1e-6)


def test_basic_step_of_its_own_moves_the_basic_cell_only(tt):
    assert cft.predict(dataclasses.replace(tt, basic_step_n=-9e-3, basic_slope_n=0.05), "compensated") == cft.predict(tt, "compensated")

    corner = quiet(tt, step_n=tt.step_n)
    own = dataclasses.replace(corner, basic_step_n=tt.step_n * 1.1, basic_slope_n=0.0)
    second = cft.spectrum(cft.polynomial(own, "basic"), corner.ratio)[2]
    assert second == pytest.approx(1.1 * cft.spectrum(cft.polynomial(corner, "basic"), corner.ratio)[2], rel=1e-9)


def test_zero_offsets_give_the_nominal_figures(tt, limits):
    nominal = cft.predict_corner(tt, limits)
    figures = cft.hd2_with_offsets(tt, dict.fromkeys(cft.REFERENCES, 0.0))
    assert figures["basic_hd2_dbc"] == nominal["basic"]["hd2_dbc"]
    assert figures["compensated_hd2_dbc"] == nominal["compensated"]["hd2_dbc"]
    assert figures["hd2_below_basic_db"] == nominal["compensated"]["hd2_below_basic_db"]


def test_sigma_of_zero_gives_the_nominal_improvement(tt, limits):
    least, index, sample = cft.predicted_least_improvement(tt, 5, 0.0, 0.0, seed=11)
    assert least == cft.predict_corner(tt, limits)["compensated"]["hd2_below_basic_db"]
    assert index == 0
    assert all(value == 0 for value in sample.values())


@pytest.mark.parametrize("order", ["least-first", "least-last"])
def test_least_improvement_in_either_order(tt, order):
    samples = [{"mn1": -2e-3, "inverter_p": 1e-3}, {"mn2": 0.5e-3}, {"mn1": 3e-3, "mn2": -1e-3}]
    values = [cft.hd2_with_offsets(tt, sample)["hd2_below_basic_db"] for sample in samples]
    assert len(set(values)) == 3
    ranked = sorted(range(3), key=values.__getitem__)
    samples = [samples[k] for k in (ranked if order == "least-first" else ranked[::-1])]
    least, index, sample = cft.least_improvement(tt, samples)
    assert least == min(values)
    assert index == (0 if order == "least-first" else 2)
    assert sample is samples[index]


def test_fixed_seed_gives_the_same_answer_twice(tt):
    first = cft.predicted_least_improvement(tt, 40, 1.144, 1.324, seed=7)
    second = cft.predicted_least_improvement(tt, 40, 1.144, 1.324, seed=7)
    assert first == second
    assert cft.draw_offsets(3, 1.144, 1.324, seed=8) != cft.draw_offsets(3, 1.144, 1.324, seed=7)


def test_draws_scale_with_half_units():
    samples = cft.draw_offsets(4000, 1.0, 2.0, seed=5)
    spread = {device: np.std([sample[device] for sample in samples]) * 1e3 for device in cft.REFERENCES}
    assert spread["mn1"] == pytest.approx(1.0, rel=0.05)
    assert spread["mn2"] == pytest.approx(math.sqrt(0.75), rel=0.05)
    assert spread["inverter_p"] == pytest.approx(2.0, rel=0.05)
    assert spread["mp2"] == pytest.approx(2.0 * math.sqrt(0.75), rel=0.05)


@pytest.mark.parametrize(
    "call, words",
    [
        (lambda tt: cft.draw_offsets(4, -0.001, 1.0, seed=1), "sigma_n_mv=-0.001 must not be negative"),
        (lambda tt: cft.draw_offsets(4, 1.0, math.nan, seed=1), "sigma_p_mv=nan is not a number"),
        (lambda tt: cft.draw_offsets(0, 1.0, 1.0, seed=1), "at least 1"),
        (lambda tt: cft.least_improvement(tt, []), "no mismatch sample"),
        (lambda tt: cft.hd2_with_offsets(tt, {"mn3": 1e-3}), "unknown device mn3"),
        (lambda tt: cft.predict_mismatch(dataclasses.replace(tt, sigma_vt_n=None), None), "no threshold sigma"),
    ],
    ids=["negative-sigma", "nan-sigma", "no-samples", "empty-set", "unknown-device", "no-sigma"],
)
def test_mismatch_refuses_bad_input(tt, call, words):
    with pytest.raises(ValueError, match=words):
        call(tt)


def test_sizing_inputs_are_read(limits):
    corners = {corner.name: corner for corner in cft.read_inputs(SIZING, limits["corners"])}
    tt = corners["tt"]
    assert tt.step_basic != tt.step_n and tt.ratio_n2 > 1
    assert tt.sigma_vt_n == pytest.approx(1.144e-3)


# Command line

def run_main(tmp_path, text, limits=None):
    path = tmp_path / "cft_inputs.toml"
    path.write_text(text)
    arguments = [str(path)] + (["--limits", str(limits)] if limits else [])
    return cft.main(arguments)


def test_command_prints_table_and_figures():
    run = subprocess.run([sys.executable, str(SCRIPT), str(INPUTS)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr

    figures = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M))
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for cell in ("basic", "compensated"):
            for name in ("dc_error_ua", "hd2_dbc", "hd3_dbc", "hd2_feedthrough_dbc", "hd2_conductance_dbc",
                         "hd3_feedthrough_dbc", "hd3_conductance_dbc", "dc_error_feedthrough_ua", "dc_error_conductance_ua"):
                assert math.isfinite(float(figures[f"{corner}.{cell}.{name}"])), f"{corner}.{cell}.{name}"
            for name in ("sigma_mv", "hd2_mismatch_dbc", "offset_mv"):
                assert math.isfinite(float(figures[f"{corner}.mismatch.{cell}_{name}"])), f"{corner}.mismatch.{cell}_{name}"
        for fault in ("ratio_1p5", "inverter_reversed"):
            assert f"{corner}.{fault}.offset_ua" in figures
        least = float(figures[f"{corner}.mismatch.least_hd2_below_basic_db"])
        assert least < float(figures[f"{corner}.compensated.hd2_below_basic_db"])
        assert 1 <= int(figures[f"{corner}.mismatch.least_sample"]) <= cft.MISMATCH_SAMPLES
    assert run.stdout.startswith("corner  cell")

    # Threshold offsets of zero leave every figure of the report before them
    lines = set(run.stdout.splitlines())
    missing = [line for line in NOMINAL_REPORT.read_text().splitlines() if line not in lines]
    assert not missing, missing[:5]


BROKEN_INPUTS = [
    pytest.param(lambda text: text.replace("dv_n_mv = -11.8\n", ""), "corner ss: missing key dv_n_mv", id="missing-key"),
    pytest.param(lambda text: text.replace("dv_p_mv = 9.0", 'dv_p_mv = "9 mV"'), "dv_p_mv='9 mV' is not a number", id="text"),
    pytest.param(lambda text: text.replace("dv_p_slope = 0.0\nvgs_n_v = 0.44", "dv_p_slope = true\nvgs_n_v = 0.44"),
                 "dv_p_slope=True is not a number", id="boolean"),
    pytest.param(lambda text: text.replace("[corner.sf]", "[corner.sff]"), "corner sff is not a corner", id="unknown-corner"),
    pytest.param(lambda text: text.split("[corner.fs]")[0], "corner fs is missing", id="missing-corner"),
    pytest.param(lambda text: text.replace("gm_id_n = 9.0", "gm_id_n = 9.0\nk_n_ua_per_v2 = 400.0"), "exactly one of", id="both-k-and-gm"),
    pytest.param(lambda text: text.replace("mp2 = [2.0, 0.0, 0.0]", "mp2 = [2.0, 0.0]"), "drain_mv.mp2", id="short-drain"),
    pytest.param(lambda text: text.replace("mp2 = [2.0, 0.0, 0.0]\n", ""), "drain_mv has no entry mp2", id="missing-drain"),
    pytest.param(lambda text: text.replace("lambda_n = 0.08", "lambda_n = -0.08"), "must not be negative", id="negative-lambda"),
    pytest.param(lambda text: text.replace("gm_id_p = 5.5", "gm_id_p = 0.0"), "must be above zero", id="zero-gm"),
    pytest.param(lambda text: text.replace("load_v = 0.6", "load_v = 1.2"), "not below vdd_v", id="load-at-vdd"),
    pytest.param(lambda text: text.replace("vdd_v = 1.2", "vdd_v = 1.2\nvdd_volts = 1.2"), "unknown key vdd_volts", id="unknown-key"),
    pytest.param(lambda text: text.replace("[common]", "[comon]"), "unknown table comon", id="unknown-table"),
    pytest.param(lambda text: text.replace("[common.drain_mv]", "[common.drain]"), "unknown key drain", id="unknown-subtable"),
    pytest.param(lambda text: text.replace("[corner.fs]\n", "[corner.fs]\ndrain_mv = 3\n"), "drain_mv is not a table", id="drain-not-table"),
    pytest.param(lambda text: text.replace("[corner.tt]", "[corner.tt\n"), "is not TOML", id="garbled"),
    pytest.param(lambda text: "", "no [corner.NAME] tables", id="empty"),
    pytest.param(lambda text: text.replace("sigma_vt_n_mv = 1.144", "sigma_vt_n_mv = -1.144"),
                 "sigma_vt_n_mv=-1.144 must not be negative", id="negative-sigma"),
    pytest.param(lambda text: text.replace("sigma_vt_p_mv = 1.324\n", ""), "missing key sigma_vt_p_mv", id="missing-sigma"),
    pytest.param(lambda text: text.replace("sigma_vt_p_mv = 1.324", 'sigma_vt_p_mv = "1.3 mV"'),
                 "sigma_vt_p_mv='1.3 mV' is not a number", id="text-sigma"),
    pytest.param(lambda text: text.replace("[corner.tt]", "[corner.tt]\nbasic_dv_n_mv = -12.0"),
                 "give both basic_dv_n_mv and basic_dv_n_slope", id="basic-step-alone"),
    pytest.param(lambda text: text.replace("[corner.tt]", "[corner.tt]\ndv_n2_ratio = 0.0"), "must be above zero", id="zero-ratio"),
]


@pytest.mark.parametrize("change, words", BROKEN_INPUTS)
def test_broken_input_fails(tmp_path, capsys, change, words):
    assert run_main(tmp_path, change(INPUTS.read_text())) != 0
    assert words in capsys.readouterr().err


def test_inputs_on_their_limits_are_read(tmp_path, limits):
    text = INPUTS.read_text().replace("lambda_n = 0.08", "lambda_n = 0.0").replace("load_v = 0.6", "load_v = 1.195")
    path = tmp_path / "cft_inputs.toml"
    path.write_text(text)
    corners = cft.read_inputs(path, limits["corners"])
    assert [corner.name for corner in corners] == limits["corners"]
    assert corners[0].lambda_n == 0.0
    assert corners[0].load == 1.195


def test_missing_input_file_fails(tmp_path, capsys):
    assert cft.main([str(tmp_path / "nothing.toml")]) != 0
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "is missing"),
        ('[[corner]]\nname = "tt"\n[[spec]]\nname = "thd"\nmax = -46\n', "no min for row hd2_below_basic"),
        ('[[spec]]\nname = "thd"\nmax = -46\n', "names no corners"),
    ],
    ids=["missing", "no-row", "no-corner"],
)
def test_broken_limits_fail(tmp_path, capsys, text, words):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    assert run_main(tmp_path, INPUTS.read_text(), limits) != 0
    assert words in capsys.readouterr().err



@pytest.mark.parametrize("predicted, simulated, agrees", [
    (0.063, 0.045, True), (-0.03, -0.074, True), (0.234, -0.109, False), (-0.109, 0.234, False),
    (1e-9, -1e-9, False), (-1e-9, 1e-9, False),
], ids=["both-positive", "both-negative", "flipped", "flipped-other-order", "just-past-zero", "just-past-zero-other-order"])
def test_same_sign(predicted, simulated, agrees):
    assert cft.same_sign(predicted, simulated) is agrees


@pytest.mark.parametrize("predicted, simulated, words", [
    (0.0, 0.1, "predicted offset is exactly zero"), (0.1, 0.0, "simulated offset is exactly zero"),
    (math.nan, 0.1, "predicted offset nan is not a number"), (0.1, None, "simulated offset None is not a number"),
    (0.1, "0.1 uA", "is not a number"),
], ids=["zero-predicted", "zero-simulated", "nan", "missing", "text"])
def test_same_sign_refuses_what_has_no_sign(predicted, simulated, words):
    with pytest.raises(ValueError, match=words):
        cft.same_sign(predicted, simulated)


def test_mp2_ratio_and_reference_error_by_hand(tt):
    # Without conductance, a ratio r on Mp2's step moves Mp2's current by about 2 gm_p (r - 1) dV_p / 2, which
    # the output loses, and e_R takes I e_R off the output, since the samplers source I (1 + e_R) net
    corner = cft.Corner(**dict(tt.__dict__, lambda_n=0.0, lambda_p=0.0))
    base = cft.predict(corner, "compensated")["dc_error_ua"]
    ratio = cft.predict(cft.Corner(**dict(corner.__dict__, ratio_p2=1.04)), "compensated")["dc_error_ua"]
    gm_p = 2 * math.sqrt(corner.k_p * corner.bias)
    step = corner.step_p / 2
    change = -(2 * gm_p * (-1.04 * step) + 2 * corner.k_p * (1.04 * step) ** 2) + (2 * gm_p * (-step) + 2 * corner.k_p * step**2)
    assert ratio - base == pytest.approx(change * 1e6, rel=1e-9)
    assert (ratio - base) * corner.step_p > 0

    reference = cft.predict(cft.Corner(**dict(corner.__dict__, reference_error=0.002)), "compensated")["dc_error_ua"]
    assert reference - base == pytest.approx(-0.002 * corner.bias * 1e6, rel=0.02)
