"""Hand analysis of clock feedthrough in the basic and the compensated memory cell."""

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

import numpy as np
import sympy as sp

from lizprim.files import read_toml

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "si_memory.limits.toml"

CELLS = ("basic", "compensated")
DRAINS = {
    "basic": ("basic_mn1", "basic_mp1"),
    "compensated": ("mn1", "mn2", "mp1", "mp2", "inverter_p", "inverter_n"),
}
FAULTS = ("ratio_1p5", "inverter_reversed", "inverter_reversed_nmos")
ROWS = {"thd": "max", "hd2_below_basic": "min", "offset": "max", "pattern": "max"}

# THD over harmonics 2 to 10, as the fft bench takes it
HIGHEST_HARMONIC = 10
FIRST_ORDER = 16
LAST_ORDER = 512
TOLERANCE = 1e-13
PATTERN_POINTS = 201

# Symbols
I = sp.Symbol("I", positive=True)
x = sp.Symbol("x", real=True)
s = sp.Symbol("s", positive=True)
a = sp.Symbol("a", positive=True)
K_n, K_p = sp.symbols("K_n K_p", positive=True)
dV_n, dV_p = sp.symbols("dV_n dV_p", real=True)
slope_n, slope_p = sp.symbols("dV_n1 dV_p1", real=True)
n, n_p = sp.symbols("n n_p", positive=True)
lambda_n, lambda_p = sp.symbols("lambda_n lambda_p", real=True)
inverter_p_on, inverter_n_on, fixed_current = sp.symbols("g_p g_n F", real=True)
DRAIN = {
    device: sp.symbols(f"c0_{device} c1_{device} c2_{device}", real=True)
    for devices in DRAINS.values()
    for device in devices
}
PARAMETERS = [
    I, K_n, K_p, dV_n, slope_n, dV_p, slope_p, lambda_n, lambda_p,
    n, n_p, inverter_p_on, inverter_n_on, fixed_current,
    *(symbol for device in DRAIN for symbol in DRAIN[device]),
]


# Error voltages and drain offsets

def gate_change():
    """M0's gate voltage against its zero-input value, v_gs(i) - v_gs(0), in the square law."""
    return sp.sqrt(I / K_n) * (sp.sqrt(1 + x) - 1)


def step_n():
    """Error voltage of the NMOS memory. The switch's channel charge follows its overdrive,
    which falls as the sampled gate voltage rises, so the step moves with M0's gate voltage."""
    return dV_n + slope_n * gate_change()


def step_p():
    return dV_p + slope_p * gate_change()


def drain_factor(device, modulation):
    """Channel-length modulation of a copy whose drain sits c0 + c1 x + c2 x^2 from its reference's."""
    c0, c1, c2 = DRAIN[device]
    return 1 + modulation * (c0 + c1 * x + c2 * x**2)


# Equations (1) and (3) of the paper, with units times the reference's width

def nmos_memory(units=1, step=None):
    """Drain current of an NMOS memory of `units` times M0. Equal switch charge lands on
    `units` times the gate capacitance, so its error voltage is step / units."""
    step = dV_n if step is None else step
    return units * K_n * (step / units + sp.sqrt(I * (1 + x) / K_n)) ** 2


def pmos_sampler(units=1, step=None):
    step = dV_p if step is None else step
    return units * K_p * (step / units - sp.sqrt(I / K_p)) ** 2


def basic_error():
    """Equation (1): the feedthrough error of the basic cell."""
    return nmos_memory() - I * (1 + x)


def cell_errors():
    """Equation (4): the errors of cell 1 (one unit) and cell 2 (n NMOS and n_p PMOS units)."""
    error_1 = (nmos_memory() - pmos_sampler()) - I * x
    error_2 = (nmos_memory(n) - pmos_sampler(n_p)) - (n * I * (1 + x) - n_p * I)
    return error_1, error_2


def compensated_error():
    """Output error of the compensated cell: cell 2 minus cell 1 through the current inverter."""
    error_1, error_2 = cell_errors()
    return error_2 - error_1


# Output currents with every effect, sink into iout positive

def basic_output():
    memory = nmos_memory(1, step_n()) * drain_factor("basic_mn1", lambda_n)
    source = I * drain_factor("basic_mp1", lambda_p)
    return memory - source


def compensated_output():
    """The output node sums Mn2, Mp2 and the two inverters. g_p and g_n switch an inverter
    off and F adds a fixed current, so that a turned-round inverter can be modelled."""
    mn1 = nmos_memory(1, step_n()) * drain_factor("mn1", lambda_n)
    mn2 = nmos_memory(n, step_n()) * drain_factor("mn2", lambda_n)
    mp1 = pmos_sampler(1, step_p()) * drain_factor("mp1", lambda_p)
    mp2 = pmos_sampler(n_p, step_p()) * drain_factor("mp2", lambda_p)
    inverter_p = inverter_p_on * mn1 * drain_factor("inverter_p", lambda_p)
    inverter_n = inverter_n_on * mp1 * drain_factor("inverter_n", lambda_n)
    return mn2 - mp2 - inverter_p + inverter_n + fixed_current


def output(cell):
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell} (cells: {', '.join(CELLS)})")
    return basic_output() if cell == "basic" else compensated_output()


# Series in x = i/I

def series_coefficients(expression, order=4):
    """Coefficients of x^0 to x^order of an expression's series about zero input."""
    series = sp.series(sp.expand(expression), x, 0, order + 1).removeO()
    series = sp.expand(series)
    return [sp.simplify(series.coeff(x, power)) for power in range(order + 1)]


@lru_cache(maxsize=None)
def basic_series(order=4):
    return tuple(series_coefficients(basic_error(), order))


@lru_cache(maxsize=None)
def compensated_series(order=4):
    return tuple(series_coefficients(compensated_error(), order))


@lru_cache(maxsize=None)
def general_n():
    """Gain, bias offset and feedthrough residual of the compensated cell with n and n_p units
    in cell 2. The signal term cancels for any n, so only the gain and the offset move."""
    error_1, error_2 = cell_errors()
    current = sp.expand((n * I * (1 + x) - n_p * I) - I * x + error_2 - error_1)
    coefficients = series_coefficients(current, 4)
    offset = sp.simplify(coefficients[0].subs({dV_n: 0, dV_p: 0}))
    return {
        "gain": sp.simplify(coefficients[1] / I),
        "offset": offset,
        "residual": sp.simplify(coefficients[0] - offset),
        "higher": tuple(coefficients[2:]),
    }


def general_n_values(corner, units_n, units_p=2):
    """Gain, bias offset and residual (A) of the compensated cell at one corner for n and n_p units."""
    values = {I: corner.bias, K_n: corner.k_n, K_p: corner.k_p, dV_n: corner.step_n, dV_p: corner.step_p,
              n: units_n, n_p: units_p}
    return {name: float(general_n()[name].subs(values)) for name in ("gain", "offset", "residual")}


# Harmonics of a power series at x = a sin(wt)

def sine_power_weight(power, harmonic):
    """Weight of cos(h t) for even h, or of sin(h t) for odd h, in sin(t)^m, as a fraction."""
    if harmonic > power or (power - harmonic) % 2:
        return Fraction(0)
    below = (power - harmonic) // 2
    sign = -1 if (below + power // 2) % 2 else 1
    pair = 1 if harmonic == 0 else 2
    return Fraction(sign * pair * math.comb(power, below), 2**power)


@lru_cache(maxsize=None)
def sine_power_weights(order, highest=HIGHEST_HARMONIC):
    """The weights as a matrix, rows m, columns h."""
    weights = np.zeros((order + 1, highest + 1))
    for power in range(order + 1):
        for harmonic in range(highest + 1):
            weights[power, harmonic] = float(sine_power_weight(power, harmonic))
    return weights


def harmonic_terms(series, highest=3):
    """Harmonics of a polynomial in x at x = a sin(wt), symbolic: cos(h wt) terms for even h,
    sin(h wt) terms for odd h."""
    coefficients = sp.Poly(sp.expand(series), x).all_coeffs()[::-1]
    terms = {}
    for harmonic in range(highest + 1):
        total = 0
        for power, coefficient in enumerate(coefficients):
            weight = sine_power_weight(power, harmonic)
            total += coefficient * a**power * sp.Rational(weight.numerator, weight.denominator)
        terms[harmonic] = sp.simplify(total)
    return terms


@lru_cache(maxsize=None)
def conductance_harmonics(cell):
    """Second and third harmonic (A) that channel-length modulation adds to a cell's output,
    with a = A/I. With no error voltage every current is a polynomial in x, so these are exact."""
    current = output(cell).subs({dV_n: 0, dV_p: 0, slope_n: 0, slope_p: 0, n: 2, n_p: 2,
                                 inverter_p_on: 1, inverter_n_on: 1, fixed_current: 0})
    terms = harmonic_terms(sp.expand(current - I * x))
    return {2: terms[2], 3: terms[3]}


def power_series(polynomial, order):
    """Coefficients of x^0 to x^order of sum p_k (1 + x)^(k/2), from the coefficients p_k in s."""
    result = np.zeros(order + 1)
    for power, coefficient in enumerate(polynomial):
        if coefficient == 0:
            continue
        term = 1.0
        for index in range(order + 1):
            result[index] += coefficient * term
            term *= (power / 2 - index) / (index + 1)
    return result


def check_ratio(ratio):
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"x = i/I = {ratio:g} must be a positive number")
    if ratio >= 1:
        raise ValueError(f"x = i/I = {ratio:g} is not below 1: the series in i/I does not converge there "
                         "and the memory current reaches zero at the negative peak")


def spectrum(polynomial, ratio, highest=HIGHEST_HARMONIC):
    """Harmonics 0 to highest (A) of sum p_k (1 + x)^(k/2) at x = ratio sin(wt): the cos(h wt)
    term for even h and the sin(h wt) term for odd h."""
    check_ratio(ratio)
    order = FIRST_ORDER
    while True:
        series = power_series(polynomial, order)
        terms = series * ratio ** np.arange(order + 1)
        largest = np.abs(terms).max()
        if np.abs(terms[-8:]).max() <= TOLERANCE * largest:
            break
        if order >= LAST_ORDER:
            raise ValueError(f"the series in x = i/I does not settle within {LAST_ORDER} terms at x = {ratio:g}")
        order *= 2
    return terms @ sine_power_weights(order, highest)


def exact(polynomial, values):
    """sum p_k (1 + x)^(k/2) at the given x."""
    root = np.sqrt(1 + np.asarray(values, dtype=float))
    return sum(coefficient * root**power for power, coefficient in enumerate(polynomial))


def dbc(amplitude, fundamental):
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(abs(amplitude) / abs(fundamental))


# Corner inputs

@dataclass(frozen=True)
class Corner:
    """One corner's inputs in SI units. Error voltages are signed gate steps (after minus before
    the switch opens), the slopes are per volt of M0's gate voltage change, and each drain entry
    is (c0, c1, c2) in V of copy drain minus reference drain, as c0 + c1 x + c2 x^2."""

    name: str
    bias: float
    amplitude: float
    k_n: float
    k_p: float
    step_n: float
    step_p: float
    slope_n: float
    slope_p: float
    lambda_n: float
    lambda_p: float
    drain: dict
    vdd: float
    load: float
    vgs_n: float
    vsg_p: float

    @property
    def ratio(self):
        return self.amplitude / self.bias


@lru_cache(maxsize=None)
def model(cell):
    """Coefficients of the output current as a polynomial in s = sqrt(1 + x), as one function of
    PARAMETERS. Every term of both cells is a polynomial in s, so the series and the exact
    waveform both come from these few coefficients."""
    polynomial = sp.Poly(sp.expand(output(cell).subs(x, s**2 - 1)), s)
    coefficients = polynomial.all_coeffs()[::-1]
    return sp.lambdify(PARAMETERS, coefficients, "math")


def polynomial(corner, cell, steps=True, conductance=True, units_n=2.0, units_p=2.0,
               inverter_p=1.0, inverter_n=1.0, fixed=0.0):
    values = {
        I: corner.bias, K_n: corner.k_n, K_p: corner.k_p,
        dV_n: corner.step_n if steps else 0.0, slope_n: corner.slope_n if steps else 0.0,
        dV_p: corner.step_p if steps else 0.0, slope_p: corner.slope_p if steps else 0.0,
        lambda_n: corner.lambda_n if conductance else 0.0,
        lambda_p: corner.lambda_p if conductance else 0.0,
        n: units_n, n_p: units_p, inverter_p_on: inverter_p, inverter_n_on: inverter_n, fixed_current: fixed,
    }
    for device, symbols in DRAIN.items():
        for symbol, value in zip(symbols, corner.drain.get(device, (0.0, 0.0, 0.0))):
            values[symbol] = value
    return np.array(model(cell)(*(values[symbol] for symbol in PARAMETERS)), dtype=float)


def predict(corner, cell, **setting):
    """DC error, harmonics and gain of one cell at one corner, split into the feedthrough term
    (no channel-length modulation) and the conductance term (no error voltage)."""
    whole = polynomial(corner, cell, True, True, **setting)
    ideal = polynomial(corner, cell, False, False, **setting)
    parts = {
        "feedthrough": polynomial(corner, cell, True, False, **setting) - ideal,
        "conductance": polynomial(corner, cell, False, True, **setting) - ideal,
    }
    if abs(spectrum(ideal, corner.ratio)[1]) <= 1e-9 * corner.amplitude:
        raise ValueError(f"corner {corner.name}: the {cell} cell passes no signal, so no harmonic has a dBc figure")
    harmonics = spectrum(whole, corner.ratio)
    fundamental = harmonics[1]

    result = {
        "dc_error_ua": exact(whole, 0.0) * 1e6,
        "dc_error_feedthrough_ua": exact(parts["feedthrough"], 0.0) * 1e6,
        "dc_error_conductance_ua": exact(parts["conductance"], 0.0) * 1e6,
    }
    part_harmonics = {name: spectrum(part, corner.ratio) for name, part in parts.items()}
    for harmonic in (2, 3):
        result[f"hd{harmonic}_dbc"] = dbc(harmonics[harmonic], fundamental)
        for name in parts:
            result[f"hd{harmonic}_{name}_dbc"] = dbc(part_harmonics[name][harmonic], fundamental)
    distortion = math.sqrt(float(np.sum(harmonics[2:] ** 2)))
    result["thd_db"] = dbc(distortion, fundamental)
    result["gain"] = fundamental / corner.amplitude

    signal = np.linspace(-corner.ratio, corner.ratio, PATTERN_POINTS)
    error = exact(whole, signal) - corner.bias * signal
    result["pattern_error_ua"] = float(np.abs(error).max()) * 1e6
    return result


def difference(first, second):
    if first == second:
        return 0.0
    return first - second


def predict_corner(corner, limits):
    """Both cells at one corner, with the compensated cell's HD2 below the basic cell's, the basic
    cell's feedthrough lead over its conductance term (R1), and the margins of the rows."""
    basic = predict(corner, "basic")
    basic["feedthrough_lead_db"] = difference(basic["hd2_feedthrough_dbc"], basic["hd2_conductance_dbc"])
    compensated = predict(corner, "compensated")
    compensated["hd2_below_basic_db"] = difference(basic["hd2_dbc"], compensated["hd2_dbc"])
    compensated["excess"] = excess(compensated, limits)
    return {"basic": basic, "compensated": compensated}


# Planted faults

def reversed_current(corner, kind):
    """Current of an inverter mirror whose diode connection sits at iout. The load holds iout,
    so the gate sits at the load voltage and the current follows from the square law, whatever
    the memory carries. The input device then fights its memory, and that node goes to a rail."""
    if kind == "pmos":
        overdrive = corner.vdd - corner.load - (corner.vsg_p - math.sqrt(corner.bias / corner.k_p))
        return corner.k_p * max(overdrive, 0.0) ** 2
    overdrive = corner.load - (corner.vgs_n - math.sqrt(corner.bias / corner.k_n))
    return corner.k_n * max(overdrive, 0.0) ** 2


def fault_setting(corner, fault):
    """Model settings of a planted fault: ratio_1p5 draws Mn2 with 3 half units on a cell 1 of
    2 (R4), inverter_reversed drives the PMOS inverter of Mn1 from iout (R5), and
    inverter_reversed_nmos does the same to the NMOS inverter of Mp1."""
    if fault == "ratio_1p5":
        return {"units_n": 1.5}
    if fault == "inverter_reversed":
        return {"inverter_p": 0.0, "fixed": -reversed_current(corner, "pmos")}
    if fault == "inverter_reversed_nmos":
        return {"inverter_n": 0.0, "fixed": reversed_current(corner, "nmos")}
    raise ValueError(f"unknown fault {fault} (faults: {', '.join(FAULTS)})")


def excess(figures, limits):
    """How far each row's figure lies past its limit, in the row's unit; above zero trips the row."""
    values = {
        "thd": figures["thd_db"],
        "hd2_below_basic": figures["hd2_below_basic_db"],
        "offset": abs(figures["dc_error_ua"]),
        "pattern": figures["pattern_error_ua"],
    }
    result = {}
    for row, (bound, limit) in limits["rows"].items():
        result[row] = values[row] - limit if bound == "max" else limit - values[row]
    return result


def predict_fault(corner, fault, limits, nominal=None):
    """Offset, gain and HD2 change that a planted fault gives the compensated cell at one corner,
    and how far each specification row is then past its limit."""
    nominal = nominal or predict_corner(corner, limits)
    faulty = predict(corner, "compensated", **fault_setting(corner, fault))
    faulty["hd2_below_basic_db"] = difference(nominal["basic"]["hd2_dbc"], faulty["hd2_dbc"])
    return {
        "offset_ua": faulty["dc_error_ua"],
        "gain": faulty["gain"],
        "hd2_dbc": faulty["hd2_dbc"],
        "hd2_change_db": difference(faulty["hd2_dbc"], nominal["compensated"]["hd2_dbc"]),
        "hd2_below_basic_db": faulty["hd2_below_basic_db"],
        "thd_db": faulty["thd_db"],
        "pattern_error_ua": faulty["pattern_error_ua"],
        "excess": excess(faulty, limits),
    }


def worst(values, greatest=True):
    """The corner with the greatest (or least) value of a {corner: value} table."""
    if not values:
        raise ValueError("no corner to pick a worst from")
    for name, value in values.items():
        if math.isnan(value):
            raise ValueError(f"corner {name} has no value to compare")
    pick = max if greatest else min
    name = pick(values, key=values.get)
    return name, values[name]


def fit_step_slope(levels, steps, k_n, bias):
    """Zero-input step and its slope against M0's gate voltage change, fitted to the dv bench's
    steps at several input levels (SI units)."""
    levels = np.asarray(levels, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if levels.shape != steps.shape or levels.ndim != 1:
        raise ValueError(f"{levels.size} input levels and {steps.size} steps do not pair up")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(steps))):
        raise ValueError("an input level or a step is not a finite number")
    if np.unique(levels).size < 2:
        raise ValueError("a slope needs steps at two or more input levels")
    if np.any(levels <= -bias):
        raise ValueError(f"an input level of {levels.min() * 1e6:g} uA leaves no current in M0 (bias {bias * 1e6:g} uA)")
    change = math.sqrt(bias / k_n) * (np.sqrt(1 + levels / bias) - 1)
    slope, step = np.polyfit(change, steps, 1)
    return float(step), float(slope)


# Input files

SCALES = {
    "bias_ua": 1e-6, "amplitude_ua": 1e-6, "vdd_v": 1.0, "load_v": 1.0,
    "dv_n_mv": 1e-3, "dv_p_mv": 1e-3, "dv_n_slope": 1.0, "dv_p_slope": 1.0,
    "lambda_n": 1.0, "lambda_p": 1.0, "vgs_n_v": 1.0, "vsg_p_v": 1.0,
    "k_n_ua_per_v2": 1e-6, "k_p_ua_per_v2": 1e-6, "gm_id_n": 1.0, "gm_id_p": 1.0,
}
POSITIVE = {"bias_ua", "amplitude_ua", "vdd_v", "load_v", "vgs_n_v", "vsg_p_v",
            "k_n_ua_per_v2", "k_p_ua_per_v2", "gm_id_n", "gm_id_p"}
NOT_NEGATIVE = {"lambda_n", "lambda_p"}
DEVICES = DRAINS["basic"] + DRAINS["compensated"]


def read_limits(path=LIMITS):
    """Corner names and the limits of the rows that a fault may trip, from the specification."""
    data = read_toml(path, "limits file")
    corners = [entry.get("name") for entry in data.get("corner", []) if isinstance(entry, dict)]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise ValueError(f"limits file {path} names no corners")
    specs = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    rows = {}
    for row, bound in ROWS.items():
        limit = specs.get(row, {}).get(bound)
        if not isinstance(limit, (int, float)) or isinstance(limit, bool):
            raise ValueError(f"limits file {path} has no {bound} for row {row}")
        rows[row] = (bound, float(limit))
    return {"corners": corners, "rows": rows}


def number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {key}={value!r} is not a number")
    return float(value)


def read_corner(where, name, table):
    """One corner's table, merged over [common], checked and turned into SI units."""
    for key in table:
        if key not in SCALES and key != "drain_mv":
            raise ValueError(f"{where}: unknown key {key}")
    values = {}
    for key, value in table.items():
        if key == "drain_mv":
            continue
        values[key] = number(where, key, value)
        if key in POSITIVE and values[key] <= 0:
            raise ValueError(f"{where}: {key}={value} must be above zero")
        if key in NOT_NEGATIVE and values[key] < 0:
            raise ValueError(f"{where}: {key}={value} must not be negative")

    for first, second in (("k_n_ua_per_v2", "gm_id_n"), ("k_p_ua_per_v2", "gm_id_p")):
        if (first in values) == (second in values):
            raise ValueError(f"{where}: give exactly one of {first} and {second}")
    required = [key for key in SCALES if not key.startswith(("k_", "gm_id"))]
    for key in required:
        if key not in values:
            raise ValueError(f"{where}: missing key {key}")
    if values["amplitude_ua"] >= values["bias_ua"]:
        raise ValueError(f"{where}: amplitude_ua={values['amplitude_ua']:g} is not below bias_ua={values['bias_ua']:g}, "
                         "so the series in x = i/I does not converge and the memory current reaches zero")
    if values["load_v"] >= values["vdd_v"]:
        raise ValueError(f"{where}: load_v={values['load_v']:g} is not below vdd_v={values['vdd_v']:g}")

    drains = table.get("drain_mv")
    if not isinstance(drains, dict):
        raise ValueError(f"{where}: missing table drain_mv")
    drain = {}
    for device in drains:
        if device not in DEVICES:
            raise ValueError(f"{where}: drain_mv has an unknown device {device} (devices: {', '.join(DEVICES)})")
    for device in DEVICES:
        entry = drains.get(device)
        if entry is None:
            raise ValueError(f"{where}: drain_mv has no entry {device}")
        if not isinstance(entry, list) or len(entry) != 3:
            raise ValueError(f"{where}: drain_mv.{device}={entry!r} is not a list of three numbers")
        drain[device] = tuple(number(where, f"drain_mv.{device}", value) * 1e-3 for value in entry)

    bias = values["bias_ua"] * 1e-6

    def transconductance_factor(kind):
        if f"k_{kind}_ua_per_v2" in values:
            return values[f"k_{kind}_ua_per_v2"] * 1e-6
        return values[f"gm_id_{kind}"] ** 2 * bias / 4

    return Corner(
        name=name, bias=bias, amplitude=values["amplitude_ua"] * 1e-6,
        k_n=transconductance_factor("n"), k_p=transconductance_factor("p"),
        step_n=values["dv_n_mv"] * 1e-3, step_p=values["dv_p_mv"] * 1e-3,
        slope_n=values["dv_n_slope"], slope_p=values["dv_p_slope"],
        lambda_n=values["lambda_n"], lambda_p=values["lambda_p"], drain=drain,
        vdd=values["vdd_v"], load=values["load_v"], vgs_n=values["vgs_n_v"], vsg_p=values["vsg_p_v"],
    )


def read_inputs(path, corners):
    """The corners of an input file, in the given order. A [common] table holds keys that every
    corner shares, and each [corner.NAME] table holds the rest or overrides them."""
    data = read_toml(path, "input file")
    for key in data:
        if key not in ("common", "corner"):
            raise ValueError(f"input file {path}: unknown table {key}")
    common = data.get("common", {})
    tables = data.get("corner")
    if not isinstance(common, dict) or not isinstance(tables, dict):
        raise ValueError(f"input file {path} has no [corner.NAME] tables")
    for name in tables:
        if name not in corners:
            raise ValueError(f"input file {path}: corner {name} is not a corner of the specification ({', '.join(corners)})")
    result = []
    for name in corners:
        table = tables.get(name)
        if not isinstance(table, dict):
            raise ValueError(f"input file {path}: corner {name} is missing")
        where = f"input file {path}, corner {name}"
        drains = [common.get("drain_mv", {}), table.get("drain_mv", {})]
        if not all(isinstance(entry, dict) for entry in drains):
            raise ValueError(f"{where}: drain_mv is not a table")
        merged = {**common, **table, "drain_mv": {**drains[0], **drains[1]}}
        result.append(read_corner(where, name, merged))
    return result


# Report

CELL_FIGURES = (
    ("dc_error_feedthrough_ua", "dc_error_conductance_ua", "dc_error_ua"),
    ("hd2_feedthrough_dbc", "hd2_conductance_dbc", "hd2_dbc"),
    ("hd3_feedthrough_dbc", "hd3_conductance_dbc", "hd3_dbc"),
)


def formatted(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def digits_of(name):
    if name.endswith("_ua"):
        return 4
    if name == "gain":
        return 5
    return 2


def report(corners, limits):
    predictions = {corner.name: predict_corner(corner, limits) for corner in corners}
    faults = {
        corner.name: {fault: predict_fault(corner, fault, limits, predictions[corner.name]) for fault in FAULTS}
        for corner in corners
    }
    lines = []

    # Cell table
    lines.append(f"{'corner':8}{'cell':13}{'DC error (uA)':>33}{'HD2 (dBc)':>30}{'HD3 (dBc)':>30}")
    lines.append(f"{'':21}" + f"{'feedthrough':>13}{'conductance':>12}{'total':>8}" * 3)
    for name, cells in predictions.items():
        for cell in CELLS:
            figures = cells[cell]
            row = f"{name:8}{cell:13}"
            for group, digits in zip(CELL_FIGURES, (4, 2, 2)):
                row += "".join(f"{formatted(figures[key], digits):>{width}}" for key, width in zip(group, (13, 12, 8)))
            lines.append(row)
    lines.append("")

    # Fault table
    lines.append(f"{'corner':8}{'fault':24}{'offset (uA)':>12}{'gain':>9}{'HD2 (dBc)':>11}"
                 f"{'HD2 change':>12}{'below basic':>13}{'THD (dB)':>10}{'pattern (uA)':>14}  rows past their limits")
    for name, entries in faults.items():
        for fault, figures in entries.items():
            tripped = ", ".join(f"{row} by {formatted(value, 2)}" for row, value in figures["excess"].items() if value > 0)
            lines.append(
                f"{name:8}{fault:24}{formatted(figures['offset_ua'], 3):>12}{formatted(figures['gain'], 4):>9}"
                f"{formatted(figures['hd2_dbc'], 2):>11}{formatted(figures['hd2_change_db'], 2):>12}"
                f"{formatted(figures['hd2_below_basic_db'], 2):>13}{formatted(figures['thd_db'], 2):>10}"
                f"{formatted(figures['pattern_error_ua'], 3):>14}  {tripped or 'none'}"
            )
    lines.append("")

    # Figures by name
    for name, cells in predictions.items():
        for cell in CELLS:
            for key, value in cells[cell].items():
                if key == "excess":
                    for row, past in value.items():
                        lines.append(f"{name}.{cell}.excess.{row} = {formatted(past, 4)}")
                else:
                    lines.append(f"{name}.{cell}.{key} = {formatted(value, digits_of(key))}")
        for fault, figures in faults[name].items():
            for key, value in figures.items():
                if key == "excess":
                    for row, past in value.items():
                        lines.append(f"{name}.{fault}.excess.{row} = {formatted(past, 4)}")
                else:
                    lines.append(f"{name}.{fault}.{key} = {formatted(value, digits_of(key))}")

    # Worst corners
    picks = (
        ("basic", "feedthrough_lead_db", False),
        ("compensated", "hd2_below_basic_db", False),
        ("compensated", "thd_db", True),
        ("compensated", "dc_error_ua", True),
    )
    for cell, key, greatest in picks:
        values = {name: cells[cell][key] for name, cells in predictions.items()}
        if key == "dc_error_ua":
            values = {name: abs(value) for name, value in values.items()}
            key = "dc_error_abs_ua"
        corner, value = worst(values, greatest)
        lines.append(f"worst.{cell}.{key} = {formatted(value, digits_of(key))}")
        lines.append(f"worst.{cell}.{key}.corner = \"{corner}\"")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 analysis/cft.py")
    parser.add_argument("inputs", help="TOML of per-corner inputs")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification's limits file")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        corners = read_inputs(args.inputs, limits["corners"])
        print(report(corners, limits))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
