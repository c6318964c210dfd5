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

# Threshold of each device against its reference, as (device, reference) of the
# individual transistors that a mismatch sample draws
REFERENCES = {
    "basic_mn1": ("basic_mn1", "basic_m0"),
    "basic_mp1": ("basic_mp1", "basic_bias_p"),
    "mn1": ("mn1", "m0"),
    "mn2": ("mn2", "m0"),
    "mp1": ("mp1", "mpr"),
    "mp2": ("mp2", "mpr"),
    "inverter_p": ("inverter_p_copy", "inverter_p_diode"),
    "inverter_n": ("inverter_n_copy", "inverter_n_diode"),
}
# Type and half units of each transistor (M0:Mn1:Mn2 = 2:2:4). sizing.toml draws both inverters in
# four half units, and a mirror pair scaled together keeps its current error per sample, so the
# inverters stay at two here.
TRANSISTORS = {
    "m0": ("n", 2), "mn1": ("n", 2), "mn2": ("n", 4),
    "inverter_n_diode": ("n", 2), "inverter_n_copy": ("n", 2),
    "basic_m0": ("n", 2), "basic_mn1": ("n", 2),
    "mpr": ("p", 2), "mp1": ("p", 2), "mp2": ("p", 4),
    "inverter_p_diode": ("p", 2), "inverter_p_copy": ("p", 2),
    "basic_bias_p": ("p", 2), "basic_mp1": ("p", 2),
}
MISMATCH_SAMPLES = 40
MISMATCH_SEED = 1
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
basic_step, basic_slope = sp.symbols("dV_b dV_b1", real=True)
ratio_n2 = sp.Symbol("r_2", positive=True)
ratio_p2 = sp.Symbol("r_p2", positive=True)
reference_error = sp.Symbol("e_R", real=True)
OFFSET = {device: sp.Symbol(f"t_{device}", real=True) for device in REFERENCES}
DRAIN = {
    device: sp.symbols(f"c0_{device} c1_{device} c2_{device}", real=True)
    for devices in DRAINS.values()
    for device in devices
}
PARAMETERS = [
    I, K_n, K_p, dV_n, slope_n, dV_p, slope_p, lambda_n, lambda_p,
    n, n_p, inverter_p_on, inverter_n_on, fixed_current,
    *(symbol for device in DRAIN for symbol in DRAIN[device]),
    basic_step, basic_slope, ratio_n2, ratio_p2, reference_error, *OFFSET.values(),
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


def step_basic():
    """Error voltage of the basic cell's memory. Its switch is the only one on M0's gate, where the
    compensated cell has two, so the step and its slope differ a little from Mn1's."""
    return basic_step + basic_slope * gate_change()


def drain_factor(device, modulation):
    """Channel-length modulation of a copy whose drain sits c0 + c1 x + c2 x^2 from its reference's."""
    c0, c1, c2 = DRAIN[device]
    return 1 + modulation * (c0 + c1 * x + c2 * x**2)


# Equations (1) and (3) of the paper, with units times the reference's width

def nmos_overdrive(units=1, step=None, offset=0):
    """Gate overdrive of an NMOS memory of `units` times M0 whose threshold sits `offset` above M0's.
    Equal switch charge lands on `units` times the gate capacitance, so its error voltage is
    step / units, but the threshold offset is not divided."""
    step = dV_n if step is None else step
    return step / units + sp.sqrt(I * (1 + x) / K_n) - offset


def nmos_memory(units=1, step=None, offset=0):
    """Drain current of an NMOS memory of `units` times M0."""
    return units * K_n * nmos_overdrive(units, step, offset) ** 2


def pmos_overdrive(units=1, step=None, offset=0, reference=I):
    """Gate overdrive of a PMOS sampler whose threshold magnitude sits `offset` above MpR's, where MpR
    carries `reference`. A positive step lowers its source-gate voltage."""
    step = dV_p if step is None else step
    return sp.sqrt(reference / K_p) - step / units - offset


def pmos_sampler(units=1, step=None, offset=0, reference=I):
    return units * K_p * pmos_overdrive(units, step, offset, reference) ** 2


def mirror_copy(current, root, factor, offset):
    """Copy of a 1:1 mirror of transconductance factor `factor` whose diode carries `current`, of
    square root `root`, and whose copy's threshold magnitude sits `offset` above the diode's."""
    return current - 2 * offset * sp.sqrt(factor) * root + factor * offset**2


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
    memory = nmos_memory(1, step_basic(), OFFSET["basic_mn1"]) * drain_factor("basic_mn1", lambda_n)
    source = mirror_copy(I, sp.sqrt(I), K_p, OFFSET["basic_mp1"]) * drain_factor("basic_mp1", lambda_p)
    return memory - source


def compensated_output():
    """The output node sums Mn2, Mp2 and the two inverters. g_p and g_n switch an inverter
    off and F adds a fixed current, so that a turned-round inverter can be modelled.

    MpR carries I (1 + e_R), because its sink copies the bias through another mirror than M0's feed,
    and the output loses I e_R of it. Mp2's step is r_p2 times half of Mp1's. The samplers' steps
    are more than twice the memories', so a few per cent of r_p2 moves the offset by a tenth of a uA."""
    reference = I * (1 + reference_error)
    overdrive_n1 = nmos_overdrive(1, step_n(), OFFSET["mn1"])
    overdrive_p1 = pmos_overdrive(1, step_p(), OFFSET["mp1"], reference)
    mn1 = K_n * overdrive_n1**2 * drain_factor("mn1", lambda_n)
    mn2 = nmos_memory(n, ratio_n2 * step_n(), OFFSET["mn2"]) * drain_factor("mn2", lambda_n)
    mp1 = K_p * overdrive_p1**2 * drain_factor("mp1", lambda_p)
    mp2 = pmos_sampler(n_p, ratio_p2 * step_p(), OFFSET["mp2"], reference) * drain_factor("mp2", lambda_p)

    # The offset terms of the inverters leave out the input's channel-length modulation,
    # whose square root is no polynomial in s. It moves them by a few parts in 1e4.
    inverter_p = inverter_p_on * mirror_copy(mn1, sp.sqrt(K_n) * overdrive_n1, K_p, OFFSET["inverter_p"]) \
        * drain_factor("inverter_p", lambda_p)
    inverter_n = inverter_n_on * mirror_copy(mp1, sp.sqrt(K_p) * overdrive_p1, K_n, OFFSET["inverter_n"]) \
        * drain_factor("inverter_n", lambda_n)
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
    quiet = {dV_n: 0, dV_p: 0, slope_n: 0, slope_p: 0, basic_step: 0, basic_slope: 0, ratio_n2: 1, ratio_p2: 1,
             reference_error: 0,
             n: 2, n_p: 2, inverter_p_on: 1, inverter_n_on: 1, fixed_current: 0}
    quiet.update({symbol: 0 for symbol in OFFSET.values()})
    current = output(cell).subs(quiet)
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
    is (c0, c1, c2) in V of copy drain minus reference drain, as c0 + c1 x + c2 x^2. The basic
    cell's step follows Mn1's unless it is given, ratio_n2 is Mn2's step over half of Mn1's,
    ratio_p2 is Mp2's over half of Mp1's, reference_error is MpR's current over M0's at zero input
    less one, and the threshold sigmas are those of one half unit."""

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
    basic_step_n: float = None
    basic_slope_n: float = None
    ratio_n2: float = 1.0
    ratio_p2: float = 1.0
    reference_error: float = 0.0
    sigma_vt_n: float = None
    sigma_vt_p: float = None

    @property
    def ratio(self):
        return self.amplitude / self.bias

    @property
    def step_basic(self):
        return self.step_n if self.basic_step_n is None else self.basic_step_n

    @property
    def slope_basic(self):
        return self.slope_n if self.basic_slope_n is None else self.basic_slope_n


@lru_cache(maxsize=None)
def model(cell):
    """Coefficients of the output current as a polynomial in s = sqrt(1 + x), as one function of
    PARAMETERS. Every term of both cells is a polynomial in s, so the series and the exact
    waveform both come from these few coefficients."""
    # Terms are sorted into powers of s one at a time, because Poly and collect take several times
    # as long on the thousand-odd terms that the threshold offsets bring
    groups = {}
    for term in sp.Add.make_args(sp.expand(output(cell).subs(x, s**2 - 1))):
        coefficient, power = term.as_independent(s, as_Add=False)
        base, degree = power.as_base_exp()
        if power != 1 and (base != s or not degree.is_Integer or degree < 1):
            raise ValueError(f"the {cell} cell's output is no polynomial in s: {term}")
        groups.setdefault(0 if power == 1 else int(degree), []).append(coefficient)
    coefficients = [sp.Add(*groups.get(degree, [])) for degree in range(max(groups) + 1)]
    return sp.lambdify(PARAMETERS, coefficients, "math")


def polynomial(corner, cell, steps=True, conductance=True, units_n=2.0, units_p=2.0,
               inverter_p=1.0, inverter_n=1.0, fixed=0.0, offsets=None):
    offsets = offsets or {}
    for device in offsets:
        if device not in REFERENCES:
            raise ValueError(f"unknown device {device} in the threshold offsets (devices: {', '.join(REFERENCES)})")
    values = {
        I: corner.bias, K_n: corner.k_n, K_p: corner.k_p,
        dV_n: corner.step_n if steps else 0.0, slope_n: corner.slope_n if steps else 0.0,
        dV_p: corner.step_p if steps else 0.0, slope_p: corner.slope_p if steps else 0.0,
        basic_step: corner.step_basic if steps else 0.0, basic_slope: corner.slope_basic if steps else 0.0,
        ratio_n2: corner.ratio_n2, ratio_p2: corner.ratio_p2, reference_error: corner.reference_error,
        lambda_n: corner.lambda_n if conductance else 0.0,
        lambda_p: corner.lambda_p if conductance else 0.0,
        n: units_n, n_p: units_p, inverter_p_on: inverter_p, inverter_n_on: inverter_n, fixed_current: fixed,
    }
    for device, symbols in DRAIN.items():
        for symbol, value in zip(symbols, corner.drain.get(device, (0.0, 0.0, 0.0))):
            values[symbol] = value
    for device, symbol in OFFSET.items():
        values[symbol] = offsets.get(device, 0.0)
    return np.array(model(cell)(*(values[symbol] for symbol in PARAMETERS)), dtype=float)


def predict(corner, cell, offsets=None, **setting):
    """DC error, harmonics and gain of one cell at one corner, split into the feedthrough term
    (no channel-length modulation) and the conductance term (no error voltage). Threshold
    offsets enter the totals only."""
    whole = polynomial(corner, cell, True, True, offsets=offsets, **setting)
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


# Threshold mismatch

WEIGHT_STEP = 1e-3
REFERENCE_DEVICE = {"basic": "basic_mn1", "compensated": "mn1"}


def check_sigma(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name}={value!r} is not a number")
    if value < 0:
        raise ValueError(f"{name}={value:g} must not be negative")
    return float(value)


def harmonics_with_offsets(corner, cell, offsets):
    """Fundamental and second harmonic (A) of one cell with threshold offsets (V) against each device's reference."""
    harmonics = spectrum(polynomial(corner, cell, offsets=offsets), corner.ratio)
    if abs(harmonics[1]) <= 1e-9 * corner.amplitude:
        raise ValueError(f"corner {corner.name}: the {cell} cell passes no signal, so no harmonic has a dBc figure")
    return harmonics[1], harmonics[2]


def hd2_with_offsets(corner, offsets):
    """HD2 (dBc) of both cells at one corner, and the compensated cell's below the basic cell's, for offsets in V."""
    figures = {}
    for cell in CELLS:
        fundamental, second = harmonics_with_offsets(corner, cell, offsets)
        figures[f"{cell}_hd2_dbc"] = dbc(second, fundamental)
    figures["hd2_below_basic_db"] = difference(figures["basic_hd2_dbc"], figures["compensated_hd2_dbc"])
    return figures


def offset_sensitivity(corner, cell, device):
    """Second harmonic (A) per volt of one device's threshold offset, by a central difference,
    which cancels the offset's square exactly."""
    high = harmonics_with_offsets(corner, cell, {device: WEIGHT_STEP})[1]
    low = harmonics_with_offsets(corner, cell, {device: -WEIGHT_STEP})[1]
    return (high - low) / (2 * WEIGHT_STEP)


def offset_weights(corner, cell):
    """Weight of each device's threshold offset in a cell's second harmonic, against its own Mn1's.

    An offset t on a copy acts like a gate step of -t, but it is not divided by the copy's units,
    so the compensation does not cancel it. In the square law the basic cell's signal term is
    2 K_n ov(x) (dV - t), and ov(x) = ov sqrt(1 + x) gives a second harmonic of
    gm (dV - t) a^2 / 16 (1 + 5 a^2 / 16 + ...), which is gm dVt / 64 at a = 1/2 (S1).
    In the compensated cell Mn2 gives 2 K_n ov(x) (r_2 dV - 2 t_mn2) and the PMOS inverter takes
    away 2 K_n ov(x) (dV - t_mn1) - 2 sqrt(K_n K_p) ov(x) t_inverter_p, so the offsets reach the
    output as t_mn1 - 2 t_mn2 + sqrt(K_p / K_n) t_inverter_p. A step slope s makes these weights
    1 + s, -(2 + r_2 s) and sqrt(K_p / K_n) (1 + s) against Mn1's 1 + s. The PMOS samplers and the
    NMOS inverter carry no signal unless dV_p has a slope, so their weights are near zero.
    """
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell} (cells: {', '.join(CELLS)})")
    devices = DRAINS[cell]
    sensitivities = {device: offset_sensitivity(corner, cell, device) for device in devices}
    reference = sensitivities[REFERENCE_DEVICE[cell]]
    return {device: sensitivity / reference for device, sensitivity in sensitivities.items()}


def equivalent_offset(corner, cell, offsets):
    """The offset of a cell's Mn1 alone (V) that gives the same second harmonic as the given offsets."""
    weights = offset_weights(corner, cell)
    return sum(weight * offsets.get(device, 0.0) for device, weight in weights.items())


def transistor_sigmas(sigma_n_mv, sigma_p_mv):
    """Threshold sigma (V) of every transistor from the sigmas (mV) of one NMOS and one PMOS half unit."""
    sigma = {"n": check_sigma("sigma_n_mv", sigma_n_mv) * 1e-3, "p": check_sigma("sigma_p_mv", sigma_p_mv) * 1e-3}
    return {name: sigma[kind] / math.sqrt(units) for name, (kind, units) in TRANSISTORS.items()}


def equivalent_sigma(corner, cell, sigma_n_mv, sigma_p_mv):
    """Sigma (V) of a cell's equivalent offset when each transistor's threshold is drawn alone."""
    sigmas = transistor_sigmas(sigma_n_mv, sigma_p_mv)
    weights = dict.fromkeys(TRANSISTORS, 0.0)
    for device, weight in offset_weights(corner, cell).items():
        copy, reference = REFERENCES[device]
        weights[copy] += weight
        weights[reference] -= weight
    return math.sqrt(sum((weights[name] * sigmas[name]) ** 2 for name in TRANSISTORS))


def mismatch_hd2(corner, cell, sigma_n_mv, sigma_p_mv):
    """HD2 (dBc) of a cell's mismatch term alone at one sigma of its equivalent offset, with that sigma (V)."""
    sigma = equivalent_sigma(corner, cell, sigma_n_mv, sigma_p_mv)
    fundamental = harmonics_with_offsets(corner, cell, None)[0]
    second = offset_sensitivity(corner, cell, REFERENCE_DEVICE[cell]) * sigma
    return dbc(second, fundamental), sigma


def draw_offsets(count, sigma_n_mv, sigma_p_mv, seed):
    """Samples of threshold offsets (V) against each device's reference, from a normal draw of every
    transistor with the half-unit sigma of its type over the root of its half units."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"{count!r} mismatch samples: give a whole number of at least 1")
    sigmas = transistor_sigmas(sigma_n_mv, sigma_p_mv)
    names = list(TRANSISTORS)
    draws = np.random.default_rng(seed).standard_normal((count, len(names))) * np.array([sigmas[name] for name in names])
    samples = []
    for row in draws:
        threshold = dict(zip(names, row.tolist()))
        samples.append({device: threshold[copy] - threshold[reference] for device, (copy, reference) in REFERENCES.items()})
    return samples


def least_improvement(corner, samples):
    """The least HD2 improvement (dB) over the given offset samples, with the index and the offsets of
    the sample that gave it, the first of equals."""
    if not samples:
        raise ValueError("no mismatch sample to pick the least improvement from")
    improvements = [hd2_with_offsets(corner, sample)["hd2_below_basic_db"] for sample in samples]
    for index, value in enumerate(improvements):
        if math.isnan(value):
            raise ValueError(f"corner {corner.name}: mismatch sample {index} has no HD2 improvement to compare")
    index = min(range(len(improvements)), key=improvements.__getitem__)
    return improvements[index], index, samples[index]


def predicted_least_improvement(corner, count, sigma_n_mv, sigma_p_mv, seed):
    """The least HD2 improvement (dB) over `count` samples drawn with default_rng(seed), its index and its offsets.

    Thresholds only. A current-factor error e on a copy scales that copy's whole current, its
    feedthrough term included, so the compensated cell keeps (e_mn2 - e_mn1 - e_inverter_p) times
    the basic cell's feedthrough harmonic. With A_beta of 0.5 % um (NMOS, 27 and 54 um2) and
    0.33 % um (PMOS, 9 um2) that sigma is about 0.2 %, which puts the term near 54 dB under the
    basic cell's HD2, so leaving it out is acceptable. The sigmas that the report takes are
    threshold equivalents of simulated pairs' current sigma, which fold the current factor and
    dw, dl into the threshold and so overstate the mismatch term a little.
    """
    samples = draw_offsets(count, sigma_n_mv, sigma_p_mv, seed)
    return least_improvement(corner, samples)


def predict_mismatch(corner, limits, count=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """The mismatch figures of one corner: each cell's equivalent sigma and HD2 at one sigma, and the
    least improvement over `count` samples with its sample's equivalent offsets."""
    if corner.sigma_vt_n is None or corner.sigma_vt_p is None:
        raise ValueError(f"corner {corner.name} has no threshold sigma")
    sigma_n, sigma_p = corner.sigma_vt_n * 1e3, corner.sigma_vt_p * 1e3
    result = {}
    for cell in CELLS:
        hd2, sigma = mismatch_hd2(corner, cell, sigma_n, sigma_p)
        result[f"{cell}_sigma_mv"] = sigma * 1e3
        result[f"{cell}_hd2_mismatch_dbc"] = hd2
    least, index, sample = predicted_least_improvement(corner, count, sigma_n, sigma_p, seed)
    result["least_hd2_below_basic_db"] = least
    result["least_sample"] = index + 1
    for cell in CELLS:
        result[f"{cell}_offset_mv"] = equivalent_offset(corner, cell, sample) * 1e3
    bound, limit = limits["rows"]["hd2_below_basic"]
    result["excess"] = {"hd2_below_basic": limit - least if bound == "min" else least - limit}
    return result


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


def same_sign(predicted, simulated):
    """Whether a predicted offset has the simulated one's sign. Zero has no sign, so it is refused."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} offset {value!r} is not a number")
        if value == 0:
            raise ValueError(f"the {name} offset is exactly zero and has no sign")
    return (predicted > 0) == (simulated > 0)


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
    "sigma_vt_n_mv": 1e-3, "sigma_vt_p_mv": 1e-3,
    "basic_dv_n_mv": 1e-3, "basic_dv_n_slope": 1.0, "dv_n2_ratio": 1.0, "dv_p2_ratio": 1.0,
    "reference_error": 1.0,
}
POSITIVE = {"bias_ua", "amplitude_ua", "vdd_v", "load_v", "vgs_n_v", "vsg_p_v",
            "k_n_ua_per_v2", "k_p_ua_per_v2", "gm_id_n", "gm_id_p", "dv_n2_ratio", "dv_p2_ratio"}
NOT_NEGATIVE = {"lambda_n", "lambda_p", "sigma_vt_n_mv", "sigma_vt_p_mv"}
OPTIONAL = {"basic_dv_n_mv", "basic_dv_n_slope", "dv_n2_ratio", "dv_p2_ratio", "reference_error"}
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
    if ("basic_dv_n_mv" in values) != ("basic_dv_n_slope" in values):
        raise ValueError(f"{where}: give both basic_dv_n_mv and basic_dv_n_slope or neither")
    required = [key for key in SCALES if not key.startswith(("k_", "gm_id")) and key not in OPTIONAL]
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
        basic_step_n=values["basic_dv_n_mv"] * 1e-3 if "basic_dv_n_mv" in values else None,
        basic_slope_n=values.get("basic_dv_n_slope"), ratio_n2=values.get("dv_n2_ratio", 1.0),
        ratio_p2=values.get("dv_p2_ratio", 1.0), reference_error=values.get("reference_error", 0.0),
        sigma_vt_n=values["sigma_vt_n_mv"] * 1e-3, sigma_vt_p=values["sigma_vt_p_mv"] * 1e-3,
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


def report(corners, limits, seed=MISMATCH_SEED):
    predictions = {corner.name: predict_corner(corner, limits) for corner in corners}
    faults = {
        corner.name: {fault: predict_fault(corner, fault, limits, predictions[corner.name]) for fault in FAULTS}
        for corner in corners
    }
    mismatch = {corner.name: predict_mismatch(corner, limits, MISMATCH_SAMPLES, seed) for corner in corners}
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

    # Mismatch table
    lines.append(f"{'corner':8}{'cell':13}{'equivalent sigma (mV)':>23}{'HD2 at one sigma (dBc)':>24}")
    for name, figures in mismatch.items():
        for cell in CELLS:
            lines.append(f"{name:8}{cell:13}{formatted(figures[f'{cell}_sigma_mv'], 3):>23}"
                         f"{formatted(figures[f'{cell}_hd2_mismatch_dbc'], 2):>24}")
    lines.append("")
    lines.append(f"{'corner':8}{'below basic, nominal':>22}{f'least of {MISMATCH_SAMPLES} samples':>22}{'sample':>8}"
                 f"{'basic offset (mV)':>19}{'compensated offset (mV)':>25}  seed {seed}")
    for name, figures in mismatch.items():
        lines.append(f"{name:8}{formatted(predictions[name]['compensated']['hd2_below_basic_db'], 2):>22}"
                     f"{formatted(figures['least_hd2_below_basic_db'], 2):>22}{figures['least_sample']:>8}"
                     f"{formatted(figures['basic_offset_mv'], 3):>19}{formatted(figures['compensated_offset_mv'], 3):>25}")
    lines.append("")

    # Figures by name
    def named(prefix, figures, digits=digits_of):
        for key, value in figures.items():
            if key == "excess":
                lines.extend(f"{prefix}.excess.{row} = {formatted(past, 4)}" for row, past in value.items())
            elif key == "least_sample":
                lines.append(f"{prefix}.{key} = {value}")
            else:
                lines.append(f"{prefix}.{key} = {formatted(value, digits(key))}")

    for name, cells in predictions.items():
        for cell in CELLS:
            named(f"{name}.{cell}", cells[cell])
        for fault, figures in faults[name].items():
            named(f"{name}.{fault}", figures)
        named(f"{name}.mismatch", mismatch[name], lambda key: 3 if key.endswith("_mv") else 2)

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
    corner, value = worst({name: figures["least_hd2_below_basic_db"] for name, figures in mismatch.items()}, False)
    lines.append(f"worst.mismatch.least_hd2_below_basic_db = {formatted(value, 2)}")
    lines.append(f"worst.mismatch.least_hd2_below_basic_db.corner = \"{corner}\"")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 analysis/cft.py")
    parser.add_argument("inputs", help="TOML of per-corner inputs")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification's limits file")
    parser.add_argument("--seed", type=int, default=MISMATCH_SEED, help="seed of the mismatch samples")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        corners = read_inputs(args.inputs, limits["corners"])
        print(report(corners, limits, args.seed))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
