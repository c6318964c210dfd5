"""Sizing of both memory cells: rules on the kit's device data, then schematic-level runs at every corner."""

import argparse
import importlib.util
import json
import math
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# The tree's own lizprim goes first, because an installed one may belong to another clone.
sys.path[:0] = [str(HERE), str(ROOT)]

import netlist  # noqa: E402
import plan  # noqa: E402
from lizprim import spice  # noqa: E402
from lizprim.files import read_toml  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
# Each condition: the model library, the temperature and the supply
CONDITIONS = {corner: (f"mos_{corner}", 27, 1.2) for corner in CORNERS}
CONDITIONS["ss_cold"] = ("mos_ss", -40, 1.08)
CONDITIONS["ff_hot"] = ("mos_ff", 125, 1.08)
CONDITIONS["tt_mismatch"] = ("mos_tt_mismatch", 27, 1.2)
CROSSINGS = ["ss_cold", "ff_hot"]
# The output window is where the held output stays within this of its value at the load
WINDOW_TOLERANCE_UA = 0.1
BIAS_UA = 20.0
AMPLITUDE_UA = 10.0

# The predicted offset sigma reads 12 to 19 % under the simulated one (0.360 against 0.429 uA on
# the schematic, 0.384 against 0.430 uA on our extraction, design review W1), and a sigma read from
# 40 samples scatters by 11 % (R2). So we size for 0.39 uA, about 0.45 uA simulated.
SIGMA_TARGET_UA = 0.39
# The bias devices are four units in area at the units' current density. They reach the output
# with unit weight, and at one unit's area they gave 0.24 uA of the 0.48 uA in 40 samples.
BIAS_AREA = 4
NMOS_LENGTH_UM = 3.0
PMOS_UNIT_UM = (6.0, 1.5)
WIDTH_STEP_UM = 0.5
# Cascodes are four memories wide at 1 um (T4)
CASCODE_WIDTH_RATIO = 4
CASCODE_LENGTH_UM = 1.0
# M0's drain, set by the cascode bias at tt. At 0.26 V M0's cascode kept 16 mV at 10 uA and
# 125 C, and M0's copies gained 0.29 uA there (design review W1)
DRAIN_TARGET_V = 0.24
# The smallest constant step that kept all 40 samples at 8 dB was 11.5 mV on 8/3 um units (S1)
LEAST_STEP_MV = 12.5
# Narrower memory switches than 6 um left the static HD2 improvement under 8 dB at 125 C and
# 1.08 V on our extraction, because the basic cell's feedthrough term falls with heat while the
# compensated cell's copy errors grow (design review W1)
SWITCH_WIDTHS_UM = [6.0, 7.0, 9.0]
SWITCH_LENGTH_UM = 0.13
# The PMOS samplers hold a constant current, so their switches set only a constant offset. Before
# the memory gates' loads were balanced, switches of the memory switches' width gave -0.55 uA at
# 1.32 V and -40 C and half the width was drawn. With balanced loads the full width keeps the
# offset within 0.38 uA over the points of design review W2, and half the width left 0.48 uA.
SAMPLER_SWITCH_RATIO = 1.0
MEMORY_SWITCH = "nmos"
MEMORY_SWITCH_RULE = "a transmission gate's PMOS half stays off at M0's gate voltage and only lowers the step"
# The common-gate input device holds iin near the load, its gate on vss and its bulk on vdd (S2, T2)
COMMON_GATE_UM = (30.0, 0.5)
# The PMOS inverter carries I + i, up to 30 uA at +10 uA. In two half units it sits at its knee
# there and pulls Mn1's cascode down at ff, 125 C and 1.08 V, so it is drawn in four.
INVERTER_P_UNITS = 4
# The NMOS inverter carries Mp1's constant 20 uA. In four half units it ran at 10 uA a unit, its
# input cascode kept 17 mV at 125 C, and its output copied 0.54 uA too much (design review W1)
INVERTER_N_UNITS = 2
# Least mean supply of a run whose bias has started. The compensated cell draws about 190 uA and
# the basic cell about 90 uA, and a cell whose bias loop stayed off drew about 55 uA.
ALIVE_UA = {"idd_mean_ua": 150.0, "basic_idd_mean_ua": 70.0}
# The widest finger the area estimate draws
FINGER_UM = 12.0

SAMPLES = 128
PERIOD_NS = 1000
LEAD_PERIODS = 8
SEEDS = list(range(1, 41))
TIMEOUT_S = 600


class SizingError(Exception):
    pass


def read_limits(path=ROOT / "signoff" / "si_memory.limits.toml"):
    """The bound of each specification row by name, from the locked limits."""
    rows = read_toml(path, "limits file").get("spec", [])
    bounds = {row["name"]: row.get("max", row.get("min")) for row in rows if "name" in row}
    for name in ("thd", "hd2_below_basic", "offset", "offset_sigma", "supply_current", "pattern", "settling"):
        if bounds.get(name) is None:
            raise SizingError(f"limits {path} have no bound for {name}")
    return bounds


def load_module(source, name):
    specification = importlib.util.spec_from_file_location(name, source)
    module = importlib.util.module_from_spec(specification)
    sys.modules[name] = module
    specification.loader.exec_module(module)
    return module


def load_devices():
    return load_module(HERE / "devices.py", "sicell_devices")


# Rules

def relative_sigma(entry, area_um2):
    """One device's current sigma (fraction) at another gate area, from a measured pair."""
    return entry["sigma_di_i"] / math.sqrt(2) * math.sqrt(entry["w"] * entry["l"] / area_um2)


def mismatch_terms(inverter_half_units):
    """Unit variances of one device type at the output at zero input. Mn2, Mn1 and M0 (4, 2 and 2
    half units) enter as 2 Mn2 - Mn1 - M0, which is four unit variances, and the inverter's pair
    of k half units adds 4 / k."""
    return 4 + 4 / inverter_half_units


def predicted_sigma_ua(sigma_n, sigma_p, sigma_bias_n=0.0, sigma_bias_p=0.0):
    """Offset sigma at zero input from the current sigma of one NMOS and one PMOS unit and of the
    bias devices. The bias reaches the output through the NMOS pair that feeds MpR and the two PMOS
    pairs that feed M0 and that NMOS pair, each pair with twice a device's variance."""
    signal = mismatch_terms(INVERTER_N_UNITS) * sigma_n ** 2 + mismatch_terms(INVERTER_P_UNITS) * sigma_p ** 2
    bias = 2 * sigma_bias_n ** 2 + 2 * 2 * sigma_bias_p ** 2
    return BIAS_UA * math.sqrt(signal + bias)


def unit_sigma_ua(nmos_entry, pmos_entry, width):
    """The predicted offset sigma with an NMOS unit of the given width and the bias devices that go with it."""
    bias_n, bias_p = bias_sizes(width)
    return predicted_sigma_ua(relative_sigma(nmos_entry, width * NMOS_LENGTH_UM), relative_sigma(pmos_entry, PMOS_UNIT_UM[0] * PMOS_UNIT_UM[1]),
                              relative_sigma(nmos_entry, bias_n[0] * bias_n[1]), relative_sigma(pmos_entry, bias_p[0] * bias_p[1]))


def bias_sizes(unit_width):
    """The NMOS and PMOS bias devices, at the units' current density and BIAS_AREA times their area."""
    scale = math.sqrt(BIAS_AREA)
    return (unit_width * scale, NMOS_LENGTH_UM * scale), (PMOS_UNIT_UM[0] * scale, PMOS_UNIT_UM[1] * scale)


def nmos_unit_width(nmos_entry, pmos_entry, target_ua=SIGMA_TARGET_UA):
    """The narrowest NMOS unit on the width step whose predicted offset sigma meets the target."""
    floor = unit_sigma_ua(dict(nmos_entry, sigma_di_i=0.0), pmos_entry, 1.0)
    if floor >= target_ua:
        raise SizingError(f"the PMOS units alone give {floor:.3f} uA, over {target_ua} uA")
    width = WIDTH_STEP_UM
    while unit_sigma_ua(nmos_entry, pmos_entry, width) > target_ua:
        width += WIDTH_STEP_UM
        if width > 200:
            raise SizingError("no NMOS unit up to 200 um wide meets the offset sigma target")
    return round(width, 3)


def worst(values, greatest=True):
    """The (corner, value) pair with the greatest (or least) value, the first of equals."""
    if not values:
        raise SizingError("no values to pick a worst from")
    pick = max if greatest else min
    best = pick(values.values())
    return next((corner, value) for corner, value in values.items() if value == best)


def switch_sizes(width):
    """The memory switches and the PMOS samplers' switches of a memory switch width."""
    sampler = round(width * SAMPLER_SWITCH_RATIO / 0.005) * 0.005
    return {"switch_n": (width, SWITCH_LENGTH_UM), "switch_p": (width, SWITCH_LENGTH_UM),
            "sampler_switch_n": (sampler, SWITCH_LENGTH_UM), "sampler_switch_p": (sampler, SWITCH_LENGTH_UM)}


def sizes_from(unit_width, switch_width, cascode_bias_n=(1.2, 3.0)):
    half_n = (unit_width / 2, NMOS_LENGTH_UM)
    half_p = (PMOS_UNIT_UM[0] / 2, PMOS_UNIT_UM[1])
    cascode_n = (CASCODE_WIDTH_RATIO * half_n[0], CASCODE_LENGTH_UM)
    cascode_p = (CASCODE_WIDTH_RATIO * half_p[0], CASCODE_LENGTH_UM)
    return {
        "unit_n": half_n, "unit_p": half_p,
        "units_n0": 2, "units_mn1": 2, "units_mn2": 4, "units_pr": 2, "units_mp1": 2, "units_mp2": 4,
        "units_inverter_p": INVERTER_P_UNITS, "units_inverter_n": INVERTER_N_UNITS,
        "bias_p": bias_sizes(unit_width)[1], "bias_n": bias_sizes(unit_width)[0],
        "cascode_n_unit": cascode_n, "cascode_p_unit": cascode_p,
        "cascode_n": (2 * cascode_n[0], CASCODE_LENGTH_UM), "cascode_p": (2 * cascode_p[0], CASCODE_LENGTH_UM),
        "cascode_bias_source_p": (bias_sizes(unit_width)[1][0] / 4, bias_sizes(unit_width)[1][1]),
        "cascode_bias_n": cascode_bias_n, "cascode_bias_p": (1.0, 3.0),
        **switch_sizes(switch_width),
        "pmos_switch": "nmos", "memory_switch": MEMORY_SWITCH, "input_stage": "common_gate",
        "common_gate": COMMON_GATE_UM, "common_gate_bulk": "vdd",
    }


# ngspice

def read_figures(text, names):
    """The `name = value` lines of a run; a missing, repeated or garbled figure is an error."""
    found = {}
    for name, value in re.findall(r"^(\S+) = (\S*)\s*$", text, re.M):
        if name in found:
            raise SizingError(f"{name} is printed twice")
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise SizingError(f"{name} is missing")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise SizingError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise SizingError(f"{name} = {found[name]} is not finite")
    return figures


def simulate(folder, deck, sizes, names=(), timeout_s=TIMEOUT_S):
    folder = Path(folder)

    # The decks drive phi1 alone, so a cell that takes phi1b is refused here and not left to fail on its X lines
    for cell in plan.CELLS:
        if "phi1b" in plan.ports(cell, sizes):
            raise SizingError(f"{folder.name}: {cell} takes phi1b for a PMOS switch half, which no deck of the study drives")
    try:
        spice.prepare(folder)
        (folder / "sicell.spice").write_text(netlist.sicell(sizes))
        (folder / "sicell_basic.spice").write_text(netlist.sicell_basic(sizes))
        (folder / "deck.sp").write_text(deck)
        output = spice.run(folder, "deck.sp", timeout_s, log="ngspice.txt")
    except spice.SpiceError as error:
        raise SizingError(f"{folder.name}: {error}") from None
    return read_figures(output, names)


TESTBENCH = """{title}
.lib cornerMOSlv.lib {library}
.temp {temp}
{options}.include sicell.spice
.include sicell_basic.spice
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Ib1 ib1 0 20u
Ib2 ib2 0 20u
Vo1 o1 0 0.6
Vo2 o2 0 0.6
X1 in1 o1 ib1 phi1 vdd1 0 sicell
X2 in2 o2 ib2 phi1 vdd2 0 sicell_basic
"""

OPERATING_POINT = """Vphi phi1 0 {vdd}
Iin1 0 in1 {level}u
Iin2 0 in2 {level}u
.control
op
let idd = -i(vdd1) * 1e6
let basic_idd = -i(vdd2) * 1e6
echo "idd_ua = $&idd"
echo "basic_idd_ua = $&basic_idd"
{prints}
.endc
.end
"""

NODES = {
    "iin_v": "in1", "m0_drain_v": "x1.n0", "mn1_drain_v": "x1.dmn1", "mn2_drain_v": "x1.dmn2",
    "mpr_drain_v": "x1.pr", "mp1_drain_v": "x1.dmp1", "mp2_drain_v": "x1.dmp2",
    "inverter_p_drain_v": "x1.pi", "inverter_p_copy_drain_v": "x1.pio",
    "inverter_n_drain_v": "x1.ni", "inverter_n_copy_drain_v": "x1.nio",
    "vcn_v": "x1.vcn", "vcp_v": "x1.vcp", "mpr_gate_v": "x1.vpr",
}


# Device figures for the hand analysis: M0's and MpR's transconductance, and the output
# conductance over current of Mn1 and Mp1, which is the analysis's lambda
DEVICE_FIGURES = {
    "m0_gm_s": "@n.x1.xmn0.nsg13_lv_nmos[gm]", "mpr_gm_s": "@n.x1.xmpr.nsg13_lv_pmos[gm]",
    "m0_gate_cap_f": " + ".join(f"@n.x1.{name}.nsg13_lv_nmos[cgg]" for name in ("xmn0", "xmn1", "xmn2")),
    "lambda_n": "@n.x1.xmn1.nsg13_lv_nmos[gds] / @n.x1.xmn1.nsg13_lv_nmos[ids]",
    "lambda_p": "@n.x1.xmp1.nsg13_lv_pmos[gds] / abs(@n.x1.xmp1.nsg13_lv_pmos[ids])",
    "basic_m0_drain_v": "v(x2.n0)", "basic_mn1_drain_v": "v(x2.dmn1)",
    "basic_bias_drain_v": "v(x2.pb)", "basic_mp1_drain_v": "v(x2.dmp1)",
}
# Each mirror copy of the hand analysis with its reference and the copy's units over the reference's
COPIES = {
    "basic_mn1": ("x2.xmn1", "x2.xmn0", 1), "basic_mp1": ("x2.xmp1", "x2.xmpb", 1),
    "mn1": ("x1.xmn1", "x1.xmn0", 1), "mn2": ("x1.xmn2", "x1.xmn0", 2),
    "mp1": ("x1.xmp1", "x1.xmpr", 1), "mp2": ("x1.xmp2", "x1.xmpr", 2),
    "inverter_p": ("x1.xmpio", "x1.xmpi", 1), "inverter_n": ("x1.xmnio", "x1.xmni", 1),
}


def current(instance):
    model = "nsg13_lv_pmos" if instance.split(".")[1].startswith("xmp") else "nsg13_lv_nmos"
    return f"abs(@n.{instance}.{model}[ids])"


DEVICE_FIGURES.update({f"{name}_current_error": f"{current(copy)} / ({units} * {current(reference)}) - 1"
                       for name, (copy, reference, units) in COPIES.items()})

# Saturation margin, |vds| less |vdsat|, of every cascode and every mirror device of the compensated cell
CASCODES = ["xmn0c", "xmn1c", "xmn2c", "xmnic", "xmnioc", "xmpfc", "xmprc", "xmp1c", "xmp2c", "xmpic", "xmpioc"]
MIRRORS = ["xmn0", "xmn1", "xmn2", "xmni", "xmnio", "xmpr", "xmp1", "xmp2", "xmpi", "xmpio"]


def margin(instance):
    model = "nsg13_lv_pmos" if instance.startswith("xmp") else "nsg13_lv_nmos"
    return f"abs(@n.x1.{instance}.{model}[vds]) - abs(@n.x1.{instance}.{model}[vdss])"


DEVICE_FIGURES.update({f"{instance}_margin_v": margin(instance) for instance in CASCODES + MIRRORS})


def nodes(sizes):
    """Every node the operating point reads, with M0's gate below the common-gate device where there is one."""
    return dict(NODES, m0_gate_v="x1.g0" if sizes["input_stage"] == "common_gate" else "in1")


def bench(title, condition, options=""):
    library, temp, vdd = CONDITIONS[condition]
    return TESTBENCH.format(title=title, library=library, temp=temp, vdd=vdd, options=options)


def operating_point(folder, sizes, corner, level=0.0):
    """The operating point with the switches closed and both inputs at level (uA)."""
    vdd = CONDITIONS[corner][2]
    read = nodes(sizes)
    expressions = dict({name: f"v({node})" for name, node in read.items()}, **overdrives(vdd, read), **DEVICE_FIGURES)
    prints = "\n".join(f"let {name} = {expression}\necho \"{name} = ${'&'}{name}\"" for name, expression in expressions.items())
    deck = bench("operating point", corner) + OPERATING_POINT.format(prints=prints, vdd=vdd, level=level)
    return simulate(folder, deck, sizes, ["idd_ua", "basic_idd_ua", *expressions])


def overdrives(vdd, read):
    """Gate overdrive of each closed sampling switch's nmos device: its gate-source voltage less its threshold."""
    return {
        "nmos_switch_overdrive_v": f"{vdd} - v({read['m0_gate_v']}) - @n.x1.xmsmn1n.nsg13_lv_nmos[vth]",
        "pmos_sampler_switch_overdrive_v": f"{vdd} - v(x1.vpr) - @n.x1.xmsmp1n.nsg13_lv_nmos[vth]",
    }


def tune_cascode_bias(work, sizes, target_v=DRAIN_TARGET_V, steps=14):
    """Size the NMOS cascode bias diode so that M0's drain sits at the target at tt."""
    length = sizes["cascode_bias_n"][1]
    low, high = 0.3, 20.0
    for step in range(steps):
        width = math.sqrt(low * high)
        trial = dict(sizes, cascode_bias_n=(round(width, 3), length))
        drain = operating_point(Path(work) / f"tune_{step}", trial, "tt")["m0_drain_v"]
        if drain > target_v:
            low = width
        else:
            high = width
    width = round(math.sqrt(low * high) / 0.005) * 0.005
    return dict(sizes, cascode_bias_n=(round(width, 3), length))


DV = """Vphi phi1 0 PULSE({vdd} 0 450n 100p 100p 1u 2u)
Iin1 0 in1 {level}
Iin2 0 in2 {level}
.options reltol=1e-6 vntol=1n abstol=1f method=gear
.control
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
meas tran vn1_track find v(x1.gmn1) at=440n
meas tran vn1_hold find v(x1.gmn1) at=650n
meas tran vn2_track find v(x1.gmn2) at=440n
meas tran vn2_hold find v(x1.gmn2) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
let dv_n1 = (vn1_hold - vn1_track) * 1000
let dv_n2 = (vn2_hold - vn2_track) * 1000
echo "dv_n_mv = $&dv_n"
echo "dv_p_mv = $&dv_p"
echo "cell_dv_n1_mv = $&dv_n1"
echo "cell_dv_n2_mv = $&dv_n2"
.endc
.end
"""


def steps(folder, sizes, corner, level_ua):
    deck = bench("gate steps", corner) + DV.format(level=f"{level_ua}u", vdd=CONDITIONS[corner][2])
    return simulate(folder, deck, sizes, ["dv_n_mv", "dv_p_mv", "cell_dv_n1_mv", "cell_dv_n2_mv"])


def choose_switch(work, sizes, pool):
    """The narrowest switch whose NMOS gate step is at least LEAST_STEP_MV at every input level and corner."""
    points = [(corner, level) for corner in CORNERS for level in (-AMPLITUDE_UA, AMPLITUDE_UA)]
    for width in SWITCH_WIDTHS_UM:
        trial = dict(sizes, **switch_sizes(width))
        found = pool.map(lambda point: steps(Path(work) / f"switch_{width}_{point[0]}_{point[1]:g}", trial, *point)["dv_n_mv"], points)
        smallest = min(abs(step) for step in found)
        if smallest >= LEAST_STEP_MV:
            return trial, smallest
    raise SizingError(f"no switch up to {SWITCH_WIDTHS_UM[-1]} um gives a step of {LEAST_STEP_MV} mV")


FFT_NAMES = ["thd_db", "hd2_dbc", "hd3_dbc", "basic_thd_db", "basic_hd2_dbc", "basic_hd3_dbc", "hd2_below_basic_db"]
# The clock sources of benches/fft.sp, and what the closed run puts in their place
CLOCKS = {
    "Vphi phi1 0 PULSE({vdd} 0 450n 100p 100p 549.9n 1u)": "Vphi phi1 0 {vdd}",
}


def fft_run(folder, sizes, condition, options="", closed=False):
    """The fft short form of both cells; with closed, the switches never open, which leaves the conductance terms alone."""
    deck = at_condition((ROOT / "benches" / "fft.sp").read_text(), condition, options)
    if closed:
        lines = deck.splitlines()
        for line, replacement in CLOCKS.items():
            if lines.count(line) != 1:
                raise SizingError(f"benches/fft.sp does not hold the clock source {line!r} exactly once")
            lines[lines.index(line)] = replacement
        deck = "\n".join(lines) + "\n"
    check_alive(simulate(folder, deck, sizes, ["idd_mean_ua", "basic_idd_mean_ua"]), Path(folder).name)
    return held_figures(folder)


def check_alive(supplies, where):
    """Refuse a run whose bias never started: the cells then draw a fraction of their supply."""
    for name, least in ALIVE_UA.items():
        if supplies[name] < least:
            raise SizingError(f"{where}: {name} is {supplies[name]:.1f} uA, under {least} uA, so the bias never started")


def held_figures(folder, instant_ns=940, lead=LEAD_PERIODS):
    """fft.py's figures and the held mean of a run's record, which is then removed."""
    record = Path(folder) / "fft.txt"
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "fft.py"), str(record), "--samples", str(SAMPLES),
                           "--instant-ns", str(instant_ns), "--lead-periods", str(lead)], capture_output=True, text=True, timeout=TIMEOUT_S)
    if post.returncode != 0:
        raise SizingError(f"{Path(folder).name}: fft.py failed: {post.stderr.strip()}")
    figures = read_figures(post.stdout, FFT_NAMES)
    figures["offset_ua"] = held_mean_ua(record, instant_ns, lead)
    record.unlink()
    return figures


WINDOW = """Vphi phi1 0 {vdd}
Iin1 0 in1 {level}u
Iin2 0 in2 0
.control
dc Vo1 0 {vdd} 0.01
wrdata window.txt i(vo1) v(in1)
.endc
.end
"""


def output_window(folder, sizes, condition):
    """The load voltages over which the output at both signal peaks stays within WINDOW_TOLERANCE_UA
    of its value at 0.6 V, the next cell's iin range, and the largest output error over that range."""
    low, high = 0.0, CONDITIONS[condition][2]
    inputs, sweeps = [], []
    for level in (-AMPLITUDE_UA, AMPLITUDE_UA):
        run_folder = Path(folder) / f"level_{level:g}"
        simulate(run_folder, bench("output window", condition) + WINDOW.format(vdd=CONDITIONS[condition][2], level=level), sizes)
        rows = [[float(word) for word in line.split()] for line in (run_folder / "window.txt").read_text().splitlines() if line.strip()]
        if len(rows) < 3:
            raise SizingError(f"{run_folder.name}: the window sweep wrote {len(rows)} rows")
        inputs.append(rows[0][3])
        voltages, currents = [row[0] for row in rows], [row[1] for row in rows]
        sweeps.append((voltages, currents))
        first, last = window_around(voltages, currents)
        low, high = max(low, first), min(high, last)
    next_low, next_high = min(inputs), max(inputs)
    return low, high, next_low, next_high, output_error_ua(sweeps, next_low, next_high)


def output_error_ua(sweeps, low, high, load_v=0.6):
    """The largest change of the output from its value at the load, at either end of a voltage range, over
    every sweep of (voltages, currents). A range outside a sweep is refused rather than clamped."""
    if not sweeps:
        raise SizingError("no window sweep to read the output error from")
    error = 0.0
    for voltages, currents in sweeps:
        if len(voltages) != len(currents) or len(voltages) < 2:
            raise SizingError("a window sweep has no matching voltages and currents")
        if not (voltages[0] <= min(low, load_v) and max(high, load_v) <= voltages[-1]):
            raise SizingError(f"the range {low:.3f} to {high:.3f} V lies outside the sweep")
        at_load = float(np.interp(load_v, voltages, currents))
        error = max(error, *(abs(float(np.interp(voltage, voltages, currents)) - at_load) for voltage in (low, high)))
    return error * 1e6


def window_around(voltages, currents, load_v=0.6, tolerance_a=WINDOW_TOLERANCE_UA * 1e-6):
    """The unbroken run of swept voltages around the load where the current stays within tolerance of the load's."""
    if len(voltages) != len(currents) or not voltages:
        raise SizingError("the window sweep has no matching voltages and currents")
    centre = min(range(len(voltages)), key=lambda k: abs(voltages[k] - load_v))
    first = last = centre
    while first > 0 and abs(currents[first - 1] - currents[centre]) <= tolerance_a:
        first -= 1
    while last < len(voltages) - 1 and abs(currents[last + 1] - currents[centre]) <= tolerance_a:
        last += 1
    return voltages[first], voltages[last]


def cascade_run(folder, sizes, condition):
    """Cell B samples cell A's held output in phi2 and is read at the end of its own hold, in phi1."""
    figures = bench_run(folder, sizes, condition, "cascade")
    return {"thd_db": figures["cascade_thd_db"], "hd2_dbc": figures["cascade_hd2_dbc"], "offset_ua": figures["cascade_offset_ua"]}


BENCH_FIGURES = {
    "pattern": ["max_error_ua", "basic_max_error_ua", "static_hd2_dbc", "basic_static_hd2_dbc", "static_hd2_below_basic_db"],
    "step": ["settle_ns", "track_settle_ns", "hold_settle_ns", "basic_settle_ns"],
    "cascade": ["cascade_thd_db", "cascade_hd2_dbc", "cascade_offset_ua", "cascade_offset_abs_ua"],
}
# Each bench deck includes the schematics' netlists, and a run includes the copies in its own folder
INCLUDES = {f".include ../build/xschem/{cell}.spice": f".include {cell}.spice" for cell in ("sicell", "sicell_basic")}


def at_condition(deck, condition, options=""):
    """A bench deck written for tt, moved to another condition and onto the netlists in the run folder.

    A bench deck holds no .temp line, because signoff puts its own ahead of the deck and ngspice
    keeps the last one. The temperature and any options therefore go in after the model line."""
    library, temp, vdd = CONDITIONS[condition]
    lines = deck.splitlines()
    for line in (".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2"):
        if lines.count(line) != 1:
            raise SizingError(f"the deck does not hold the line {line!r} exactly once")
    temperatures = [line for line in lines if re.match(r"\s*\.temp\b", line, re.I)]
    if temperatures:
        raise SizingError(f"the deck holds its own temperature line {temperatures[0]!r}, which would override {temp} C")
    found = [line for line in lines if line in INCLUDES]
    if not found or len(found) != len(set(found)):
        raise SizingError(f"the deck does not include each of its cells once from ../build/xschem, as {next(iter(INCLUDES))!r}")

    # Lines rewritten
    moved = []
    for line in lines:
        if line == ".lib cornerMOSlv.lib mos_tt":
            moved += [f".lib cornerMOSlv.lib {library}", f".temp {temp}", *options.splitlines()]
        elif line == ".param vdd=1.2":
            moved.append(f".param vdd={vdd}")
        else:
            moved.append(INCLUDES.get(line, line))
    return "\n".join(moved) + "\n"


def bench_run(folder, sizes, condition, name):
    """One of the benches' decks and its post script at one condition."""
    deck = at_condition((ROOT / "benches" / f"{name}.sp").read_text(), condition)
    simulate(folder, deck, sizes)
    record = Path(folder) / f"{name}.txt"
    post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), str(record)], capture_output=True, text=True, timeout=TIMEOUT_S)
    if post.returncode != 0:
        raise SizingError(f"{Path(folder).name}: {name}.py failed: {post.stderr.strip()}")
    record.unlink()
    return read_figures(post.stdout, BENCH_FIGURES[name])


def held_mean_ua(path, instant_ns=940, lead=LEAD_PERIODS):
    """The mean of the compensated cell's held samples, sink positive, which is its offset over whole cycles."""
    times, values = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if words:
            times.append(float(words[0]))
            values.append(-float(words[1]))
    total = 0.0
    for k in range(SAMPLES):
        instant = (lead + k) * PERIOD_NS * 1e-9 + instant_ns * 1e-9
        index = next(i for i in range(1, len(times)) if times[i] >= instant)
        fraction = (instant - times[index - 1]) / (times[index] - times[index - 1])
        total += values[index - 1] + fraction * (values[index] - values[index - 1])
    return total / SAMPLES * 1e6


# Hand analysis

PMOS_COPIES = {"basic_mp1", "mp1", "mp2", "inverter_p"}
# The planted faults of the cell that the report predicts
FAULTS = ("ratio_1p5", "inverter_reversed")
LEVELS = (-AMPLITUDE_UA, 0.0, AMPLITUDE_UA)


def load_analysis():
    return load_module(ROOT / "analysis" / "cft.py", "cft")


def half_unit_sigma_mv(entry, size):
    """Threshold sigma (mV) of one device of a half unit, from a simulated pair's threshold-equivalent sigma."""
    return entry["sigma_dvt"] / math.sqrt(2) * math.sqrt(entry["w"] * entry["l"] / (size[0] * size[1]))


def quadratic(low, middle, high, x):
    """c0, c1 and c2 of c0 + c1 x + c2 x^2 through the values at -x, 0 and +x."""
    return middle, (high - low) / (2 * x), (high + low - 2 * middle) / (2 * x * x)


def analysis_corner(analysis, name, points, gate_steps, sigmas):
    """The hand analysis's inputs at one condition, from the operating points and gate steps at -A, 0 and +A.

    Each drain entry is the copy's current error against its reference over lambda, with the switches
    closed, so that the knee of a device near its saturation edge is folded into c1 and c2. The analysis
    draws every mirror in two half units. A mirror of more half units has a higher gm and a lower
    threshold sigma in the same proportion, so its current error per sample is the same."""
    missing = [level for level in LEVELS if level not in points or level not in gate_steps]
    if missing:
        raise SizingError(f"{name}: no operating point or gate step at {missing[0]:g} uA")
    zero = points[0.0]
    bias, ratio = BIAS_UA * 1e-6, AMPLITUDE_UA / BIAS_UA
    if zero["lambda_n"] <= 0 or zero["lambda_p"] <= 0:
        raise SizingError(f"{name}: a memory's output conductance is not positive")
    drain = {}
    for device in COPIES:
        modulation = zero["lambda_p"] if device in PMOS_COPIES else zero["lambda_n"]
        drain[device] = quadratic(*(points[level][f"{device}_current_error"] / modulation for level in LEVELS), ratio)
    k_n = zero["m0_gm_s"] ** 2 / (4 * bias)
    k_p = zero["mpr_gm_s"] ** 2 / (4 * bias)

    def fit(key):
        return analysis.fit_step_slope([level * 1e-6 for level in LEVELS], [gate_steps[level][key] * 1e-3 for level in LEVELS], k_n, bias)

    step_n, slope_n = fit("cell_dv_n1_mv")
    basic_step, basic_slope = fit("dv_n_mv")
    step_p, slope_p = fit("dv_p_mv")
    return analysis.Corner(
        name=name, bias=bias, amplitude=AMPLITUDE_UA * 1e-6, k_n=k_n, k_p=k_p, step_n=step_n, step_p=step_p,
        slope_n=slope_n, slope_p=slope_p, lambda_n=zero["lambda_n"], lambda_p=zero["lambda_p"], drain=drain,
        vdd=CONDITIONS[name][2], load=0.6, vgs_n=zero["m0_gate_v"], vsg_p=CONDITIONS[name][2] - zero["mpr_gate_v"],
        basic_step_n=basic_step, basic_slope_n=basic_slope,
        ratio_n2=gate_steps[0.0]["cell_dv_n2_mv"] / (gate_steps[0.0]["cell_dv_n1_mv"] / 2),
        sigma_vt_n=sigmas[0] * 1e-3, sigma_vt_p=sigmas[1] * 1e-3)


def predicted_supply_ua(sizes, cell):
    """The supply current at zero input, counted branch by branch from the mirror ratios."""
    def ratio(key):
        w, l = sizes[key]
        return (w / l) / (sizes["bias_p"][0] / sizes["bias_p"][1])

    # ibias's diode, the NMOS reference's feed, both cascode gate branches and M0's feed
    branches = 1 + 1 + 2 * ratio("cascode_bias_source_p") + 1
    if cell == "sicell_basic":
        return BIAS_UA * (branches + 1)
    mn1 = sizes["units_mn1"] / sizes["units_n0"]
    samplers = (sizes["units_mp1"] + sizes["units_mp2"]) / sizes["units_pr"]
    return BIAS_UA * (branches + 1 + samplers + 2 * mn1)


def predicted_settle_ns(point, step_ua=2 * AMPLITUDE_UA, band_ua=0.1):
    """Tracking settling of M0's gate node to the band: ln(step / band) time constants of its
    capacitance, M0, Mn1 and Mn2 with the switches closed, over M0's transconductance."""
    return point["m0_gate_cap_f"] / point["m0_gm_s"] * math.log(step_ua / band_ua) * 1e9


def predictions(analysis, corner, with_mismatch=False):
    """The analysis's figures of one condition, in the report's names."""
    limits = analysis.read_limits()
    cells = analysis.predict_corner(corner, limits)
    figures = {
        "thd_db": cells["compensated"]["thd_db"], "hd2_dbc": cells["compensated"]["hd2_dbc"],
        "basic_hd2_dbc": cells["basic"]["hd2_dbc"], "hd2_below_basic_db": cells["compensated"]["hd2_below_basic_db"],
        "offset_ua": cells["compensated"]["dc_error_ua"], "pattern_ua": cells["compensated"]["pattern_error_ua"],
        "lead_db": cells["basic"]["feedthrough_lead_db"],
    }
    for fault in FAULTS:
        found = analysis.predict_fault(corner, fault, limits, cells)
        figures[f"{fault}_offset_ua"] = found["offset_ua"]
        figures[f"{fault}_pattern_ua"] = found["pattern_error_ua"]
        figures[f"{fault}_hd2_below_basic_db"] = found["hd2_below_basic_db"]
        figures[f"{fault}_tripped"] = [row for row, past in found["excess"].items() if past > 0]
    if with_mismatch:
        mismatch = analysis.predict_mismatch(corner, limits)
        figures["least_hd2_below_basic_db"] = mismatch["least_hd2_below_basic_db"]
        figures["basic_hd2_mismatch_dbc"] = mismatch["basic_hd2_mismatch_dbc"]
        figures["hd2_mismatch_dbc"] = mismatch["compensated_hd2_mismatch_dbc"]
    return figures


def least_margin(points, instances):
    """The device and level (as "MN2C at +10 uA") with the least saturation margin, and that margin."""
    found = {f"{instance[1:].upper()} at {float(level):+g} uA": figures[f"{instance}_margin_v"]
             for level, figures in points.items() for instance in instances}
    return worst(found, greatest=False)


def predict_all(inputs, sigmas):
    """The analysis's figures at every condition of a run, from the inputs that the run saved."""
    analysis = load_analysis()
    predicted = {}
    for name, saved in inputs.items():
        points = {float(level): figures for level, figures in saved["points"].items()}
        gate_steps = {float(level): figures for level, figures in saved["steps"].items()}
        predicted[name] = predictions(analysis, analysis_corner(analysis, name, points, gate_steps, sigmas), with_mismatch=name == "tt")
    return predicted


# Area

def drawn_area_um2(primitive):
    box = primitive.draw().bbox()
    return box.width() * box.height() / 1e6


def primitive_area(sizes, cell):
    """The summed bounding boxes of the library primitives that the cell will be drawn from, each in
    its own guard ring, in um2. Routing and shared rings are left out, so this is not the cell's area."""
    from lizprim.primitives import Centroid, Mirror, Mos, Switch

    def group(kind, size, counts):
        # A centroid unit is two fingers, so half-width fingers in twice the units give the same devices
        if any(count % 2 for count in counts):
            raise SizingError(f"{kind} group {counts} has an odd half-unit count, which the centroid cannot place")
        return Centroid(type=kind, w=size[0] / 2, l=size[1], counts=":".join(str(count) for count in counts))

    def switches(count, choice="memory_switch", size="switch"):
        kinds = {"nmos": ["nmos"], "pmos": ["pmos"], "tgate": ["nmos", "pmos"]}
        found = []
        for kind in kinds[sizes[choice]]:
            w, l = sizes[f"{size}_n" if kind == "nmos" else f"{size}_p"]
            found += [Switch(type=kind, w=w, l=l)] * count
        return found

    def mos(kind, key, units=1):
        # Fingers of at most FINGER_UM, because one wide finger breaks the latch-up reach of LU.a
        w, l = sizes[key]
        fingers = max(units, math.ceil(w * units / FINGER_UM - 1e-9))
        return Mos(type=kind, w=round(w * units / fingers / 0.005) * 0.005, l=l, fingers=fingers)

    bias = [mos("pmos", "bias_p"), mos("pmos", "cascode_p"), mos("nmos", "bias_n"), mos("nmos", "cascode_n"),
            mos("pmos", "cascode_bias_source_p"), mos("nmos", "cascode_bias_n"), mos("nmos", "cascode_bias_n"), mos("pmos", "cascode_bias_p")]
    feed = [mos("pmos", "bias_p"), mos("pmos", "cascode_p")]
    if sizes["input_stage"] == "common_gate":
        feed.append(mos("pmos", "common_gate"))
    if cell == "sicell_basic":
        counts = [sizes["units_n0"], sizes["units_mn1"]]
        parts = bias + feed + [group("nmos", sizes["unit_n"], counts), group("nmos", sizes["cascode_n_unit"], counts)]
        parts += [mos("pmos", "bias_p"), mos("pmos", "cascode_p")]
        parts += switches(1)
    else:
        counts_n = [sizes["units_n0"], sizes["units_mn1"], sizes["units_mn2"]]
        counts_p = [sizes["units_pr"], sizes["units_mp1"], sizes["units_mp2"]]
        parts = bias + feed + [mos("nmos", "bias_n"), mos("nmos", "cascode_n")]
        parts += [group("nmos", sizes["unit_n"], counts_n), group("nmos", sizes["cascode_n_unit"], counts_n)]
        parts += [group("pmos", sizes["unit_p"], counts_p), group("pmos", sizes["cascode_p_unit"], counts_p)]
        parts += [Mirror(type="pmos", w=sizes["unit_p"][0], l=sizes["unit_p"][1], ratio=f"{sizes['units_inverter_p'] // 2}:{sizes['units_inverter_p'] // 2}"),
                  Mirror(type="nmos", w=sizes["unit_n"][0], l=sizes["unit_n"][1], ratio=f"{sizes['units_inverter_n'] // 2}:{sizes['units_inverter_n'] // 2}")]
        parts += [mos("pmos", "cascode_p_unit", sizes["units_inverter_p"])] * 2
        parts += [mos("nmos", "cascode_n_unit", sizes["units_inverter_n"])] * 2
        parts += switches(2) + switches(2, "pmos_switch", "sampler_switch")
    return sum(drawn_area_um2(part) for part in parts)


# Report

def write_sizes(sizes, path, command):
    lines = [f"# Generated by {command}. Do not edit: change blocks/sicell/sizing.py and run it again.", ""]
    for key in netlist.SIZE_KEYS:
        w, l = sizes[key]
        lines.append(f"{key} = [{w:g}, {l:g}]")
    for key in netlist.COUNT_KEYS:
        lines.append(f"{key} = {sizes[key]}")
    for key in netlist.CHOICES:
        lines.append(f'{key} = "{sizes[key]}"')
    if sizes["input_stage"] == "common_gate":
        w, l = sizes["common_gate"]
        lines.append(f"common_gate = [{w:g}, {l:g}]")
        lines.append(f'common_gate_bulk = "{sizes["common_gate_bulk"]}"')
    Path(path).write_text("\n".join(lines) + "\n")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def input_text(sizes):
    if sizes["input_stage"] != "common_gate":
        return "M0's gate"
    w, l = sizes["common_gate"]
    return f"common-gate PMOS {w:g}/{l:g} um, gate on vss, bulk on {sizes['common_gate_bulk']}"


def verdict(value, limit, greatest):
    return "met" if (value <= limit if greatest else value >= limit) else "not met"


def write_report(results, limits, path, jobs):
    """doc/sizing.rst from one run's results."""
    unit_width, sigma, least_step, sizes = results["unit_width"], results["sigma"], results["least_step"], results["sizes"]
    points, corners, closed = results["points"], results["corners"], results["closed"]
    windows, cascades, samples = results["windows"], results["cascades"], results["samples"]
    patterns, settling = results["patterns"], results["settling"]
    half_sigma = results["half_unit_sigmas_mv"]
    predicted = predict_all(results["analysis_inputs"], half_sigma)
    report = [
        ".. Generated by python3 blocks/sicell/sizing.py. Do not edit: change the script and run it again.",
        "",
        "Sizing of the memory cells",
        "==========================",
        "",
        "The sizes below are chosen by ``blocks/sicell/sizing.py`` from the kit's device data in",
        "``blocks/sicell/devices.toml`` and written to ``blocks/sicell/sizing.toml``. Every figure on",
        "this page comes from the run of the script that wrote it, on the plain ngspice netlists of",
        "``blocks/sicell/netlist.py`` (schematic level, no extraction).",
        "",
        "Choices",
        "-------",
        "",
        table(["item", "value", "rule"], [
            ["NMOS unit", f"{unit_width:g}/{NMOS_LENGTH_UM:g} um in two half units", f"offset sigma {sigma:.3f} uA predicted, sized for {SIGMA_TARGET_UA} uA (R2)"],
            ["PMOS unit", f"{PMOS_UNIT_UM[0]:g}/{PMOS_UNIT_UM[1]:g} um in two half units", "9 um2 at L = 1.5 um (R2)"],
            ["bias devices", f"NMOS {sizes['bias_n'][0]:g}/{sizes['bias_n'][1]:g} um, PMOS {sizes['bias_p'][0]:g}/{sizes['bias_p'][1]:g} um",
             f"{BIAS_AREA} units' area at the units' current density, which takes the bias off the offset sigma"],
            ["cascodes", f"{CASCODE_WIDTH_RATIO}x the memory width, L = {CASCODE_LENGTH_UM:g} um", "T4"],
            ["NMOS cascode bias", f"{sizes['cascode_bias_n'][0]:g}/{sizes['cascode_bias_n'][1]:g} um", f"M0's drain at {DRAIN_TARGET_V} V at tt"],
            ["sampling switches", f"{sizes['switch_n'][0]:g}/{SWITCH_LENGTH_UM:g} um", f"NMOS gate step at least {LEAST_STEP_MV} mV at every corner and input level (S1), least {least_step:.2f} mV"],
            ["PMOS sampler switch", f"{sizes['pmos_switch']} {sizes['sampler_switch_n'][0]:g}/{SWITCH_LENGTH_UM:g} um", "an NMOS switch on phi1 has the overdrive that a PMOS switch lacks on MpR's gate (R10), at the memory switches' width, which sets a constant offset only (W2)"],
            ["NMOS memory switch", sizes["memory_switch"], MEMORY_SWITCH_RULE],
            ["PMOS inverter", f"{sizes['units_inverter_p']} half units a side", "off its knee at +10 uA, which holds Mn1's cascode up at ff, 125 C and 1.08 V"],
            ["NMOS inverter", f"{sizes['units_inverter_n']} half units a side", "at 20 uA a unit, which keeps its input cascode in saturation at 125 C (W1)"],
            ["input stage", input_text(sizes), "holds iin near the 0.6 V load, where a driving cell's output is flat (S2, T2)"],
        ]),
        "",
        "Operating point at zero input",
        "-----------------------------",
        "",
        "The crossings are ss at -40 C and 1.08 V (ss_cold) and ff at 125 C and 1.08 V (ff_hot).",
        "Each overdrive is the closed switch's gate-source voltage less its threshold.",
        "",
        table(["condition", "iin (V)", "M0 drain", "Mn1 drain", "Mn2 drain", "MpR drain", "Mp1 drain", "Mp2 drain",
               "NMOS switch overdrive", "MpR switch overdrive", "supply (uA)"], [
            [name, f"{p['iin_v']:.3f}", f"{p['m0_drain_v']:.3f}", f"{p['mn1_drain_v']:.3f}", f"{p['mn2_drain_v']:.3f}",
             f"{p['mpr_drain_v']:.3f}", f"{p['mp1_drain_v']:.3f}", f"{p['mp2_drain_v']:.3f}",
             f"{p['nmos_switch_overdrive_v']:.3f}", f"{p['pmos_sampler_switch_overdrive_v']:.3f}", f"{p['idd_ua']:.1f}"]
            for name, p in points.items()]),
        "",
        "Each margin below is a device's drain-source voltage less the saturation voltage that the",
        "model reports, at -10, 0 and +10 uA with the switches closed, and the least of the three is",
        "shown. The model's saturation voltage lies past the knee, so a device a few tens of mV short",
        "of it still works as a current source with a lower output resistance.",
        "",
        table(["condition", "M0 cascode at -10 uA (V)", "least cascode margin (V)", "least mirror margin (V)"], [
            [name, f"{float(saved['points'][f'{-AMPLITUDE_UA:g}']['xmn0c_margin_v']):.3f}",
             "{1:.3f} ({0})".format(*least_margin(saved["points"], CASCODES)),
             "{1:.3f} ({0})".format(*least_margin(saved["points"], MIRRORS))]
            for name, saved in results["analysis_inputs"].items()]),
        "",
        "Schematic-level figures",
        "-----------------------",
        "",
        "The fft short form (128 samples of 13 cycles) of both cells in one deck. The offset is the",
        "mean of the compensated cell's held samples over the record. The basic cell is run a second",
        "time with its switches held closed, which leaves its conductance terms alone, and the lead",
        "is how far its HD2 with the switches working stands above that (R1 asks for 10 dB).",
        "",
        table(["condition", "THD (dB)", "HD2 (dBc)", "HD3 (dBc)", "basic HD2", "basic HD2, closed", "lead (dB)",
               "HD2 below basic (dB)", "offset (uA)"], [
            [name, f"{f['thd_db']:.1f}", f"{f['hd2_dbc']:.1f}", f"{f['hd3_dbc']:.1f}", f"{f['basic_hd2_dbc']:.1f}",
             f"{closed[name]['basic_hd2_dbc']:.1f}", f"{f['basic_hd2_dbc'] - closed[name]['basic_hd2_dbc']:.1f}",
             f"{f['hd2_below_basic_db']:.1f}", f"{f['offset_ua']:.3f}"] for name, f in corners.items()]),
        "",
        "Output window and cascade",
        "-------------------------",
        "",
        "A delay line puts the next cell's iin on this cell's output (S2, T2). The cell's input is a",
        "common-gate PMOS device with its gate on vss, which holds iin one source-gate voltage up, near",
        "the 0.6 V load, at the cost of no current. The window is the range of load voltages over which",
        f"the output at both signal peaks stays within {WINDOW_TOLERANCE_UA} uA of its value at the 0.6 V load. The next",
        "cell's input range is iin's voltage at the two peaks, and the last column is the largest change",
        "of this cell's output between the 0.6 V load and either end of that range.",
        "",
        table(["condition", "window low (V)", "window high (V)", "next iin low (V)", "next iin high (V)", "output error at the next iin (uA)"], [
            [name, f"{w[0]:.2f}", f"{w[1]:.2f}", f"{w[2]:.3f}", f"{w[3]:.3f}", f"{w[4]:.3f}"]
            for name, w in windows.items()]),
        "",
        "Two compensated cells on phi1 and phi2, the second read at the end of its hold in phi1, are held",
        "to the THD and offset limits. A two-cell chain is inverting, so no HD2 comparison is made on it (T2).",
        "",
        table(["condition", "THD (dB)", "HD2 (dBc)", "offset (uA)"], [
            [name, f"{f['thd_db']:.1f} ({verdict(f['thd_db'], limits['thd'], True)})", f"{f['hd2_dbc']:.1f}",
             f"{f['offset_ua']:.3f} ({verdict(abs(f['offset_ua']), limits['offset'], True)})"] for name, f in cascades.items()]),
        "",
        "Write-and-read pattern, settling and area",
        "-----------------------------------------",
        "",
        "The pattern bench (``benches/pattern.sp``) writes 16 levels from -10 to +10 uA, with full-scale",
        "jumps and neighbouring levels, and reads each at the end of phi2. Its error is the largest",
        "difference between a read value and its written value, which holds the offset, the gain error",
        "and any settling left from the level before. The static HD2 comes from a cubic fit of read",
        "against written. The basic cell's error is printed only, because it is a reference and not an",
        "offered memory (T3). The step bench (``benches/step.sp``) takes a full-scale step at a phi1",
        "rising edge, and the settling time is the larger of the tracking and the hold settling to",
        "0.1 uA (R8).",
        "",
        table(["condition", "pattern error (uA)", "basic pattern error (uA)", "static HD2 (dBc)", "basic static HD2",
               "static HD2 below basic (dB)", "settling (ns)", "basic settling (ns)"], [
            [name, f"{f['max_error_ua']:.3f} ({verdict(f['max_error_ua'], limits['pattern'], True)})", f"{f['basic_max_error_ua']:.3f}",
             f"{f['static_hd2_dbc']:.1f}", f"{f['basic_static_hd2_dbc']:.1f}", f"{f['static_hd2_below_basic_db']:.1f}",
             f"{settling[name]['settle_ns']:.1f} ({verdict(settling[name]['settle_ns'], limits['settling'], True)})",
             f"{settling[name]['basic_settle_ns']:.1f}"] for name, f in patterns.items()]),
        "",
        "The area below is the sum of the bounding boxes of the library primitives that each cell will",
        "be drawn from, each in its own guard ring, as ``lizprim`` draws them today. Routing is not in",
        "it, and a shared ring would take some of it back, so it is an estimate of the layout's size and",
        "not a figure of the layout.",
        "",
        table(["cell", "primitive area (um2)"], [[cell, f"{area:.0f}"] for cell, area in results["areas"].items()]),
        "",
        "Hand analysis beside the simulation",
        "-----------------------------------",
        "",
        "``analysis/cft.py`` predicts the first five figures from inputs that this run measured at the",
        "same condition: M0's and MpR's transconductance, the gate steps at -10, 0 and +10 uA, Mn1's and",
        "Mp1's output conductance over current, and each mirror copy's current error against its",
        "reference with the switches closed. The supply is counted branch by branch from the mirror",
        "ratios, and the settling is ln(200) time constants of M0's gate node, its capacitance over",
        "M0's transconductance. Each pair below is the prediction and then the simulated figure.",
        "This study does not measure Mp2's gate step or MpR's current against M0's yet, so the analysis",
        "takes Mp2's step as half of Mp1's and both references as equal. That leaves out about -0.15 uA",
        "of the offset at tt, and the predicted offsets below therefore have the opposite sign to the",
        "simulated ones (design review M5).",
        "",
        table(["condition", "THD (dB)", "HD2 below basic (dB)", "offset (uA)", "pattern (uA)", "lead (dB)", "supply (uA)", "settling (ns)"], [
            [name, f"{e['thd_db']:.1f} / {corners[name]['thd_db']:.1f}",
             f"{e['hd2_below_basic_db']:.1f} / {corners[name]['hd2_below_basic_db']:.1f}",
             f"{e['offset_ua']:.3f} / {corners[name]['offset_ua']:.3f}",
             f"{e['pattern_ua']:.3f} / {patterns[name]['max_error_ua']:.3f}",
             f"{e['lead_db']:.1f} / {corners[name]['basic_hd2_dbc'] - closed[name]['basic_hd2_dbc']:.1f}",
             f"{predicted_supply_ua(sizes, 'sicell'):.1f} / {points[name]['idd_ua']:.1f}",
             f"{predicted_settle_ns(results['analysis_inputs'][name]['points']['0']):.1f} / {settling[name]['settle_ns']:.1f}"]
            for name, e in predicted.items()]),
        "",
        "The planted faults of the cell, predicted by the analysis on the same inputs. ratio_1p5 draws",
        "Mn2 with three half units instead of four, and inverter_reversed moves the PMOS inverter's",
        "diode connection to its output device, so that iout drives it (R4, R5).",
        "",
        table(["condition", "fault", "offset (uA)", "pattern (uA)", "HD2 below basic (dB)", "rows tripped"], [
            [name, fault, f"{e[f'{fault}_offset_ua']:.3f}", f"{e[f'{fault}_pattern_ua']:.3f}", f"{e[f'{fault}_hd2_below_basic_db']:.1f}",
             ", ".join(e[f"{fault}_tripped"]) or "none"]
            for name, e in predicted.items() for fault in FAULTS]),
        "",
        "Over 40 mismatch samples at tt",
        "------------------------------",
        "",
        "The simulated samples use the kit's mismatch library with ``.option seed`` 1 to 40. The",
        "analysis draws 40 samples of its own from the threshold sigma of each device, taken from",
        f"the simulated pairs of ``devices.toml`` ({half_sigma[0]:.3f} mV for an NMOS half unit and {half_sigma[1]:.3f} mV",
        "for a PMOS half unit), so the two sets of samples are not the same draws.",
        "",
    ]
    offsets = [f["offset_ua"] for f in samples.values()]
    least_seed, least = worst({seed: f["hd2_below_basic_db"] for seed, f in samples.items()}, greatest=False)
    worst_seed, worst_thd = worst({seed: f["thd_db"] for seed, f in samples.items()})
    nominal = {name: f for name, f in corners.items() if name in CORNERS}
    worst_corner, worst_corner_thd = worst({name: f["thd_db"] for name, f in nominal.items()})
    least_corner, least_corner_gain = worst({name: f["hd2_below_basic_db"] for name, f in nominal.items()}, greatest=False)
    offset_corner, offset_worst = worst({name: abs(f["offset_ua"]) for name, f in nominal.items()})
    supply_corner, supply_worst = worst({name: p["idd_ua"] for name, p in points.items() if name in CORNERS})
    pattern_corner, pattern_worst = worst({name: f["max_error_ua"] for name, f in patterns.items() if name in CORNERS})
    settle_corner, settle_worst = worst({name: f["settle_ns"] for name, f in settling.items() if name in CORNERS})
    cascade_thd_corner, cascade_thd = worst({name: f["thd_db"] for name, f in cascades.items() if name in CORNERS})
    cascade_offset_corner, cascade_offset = worst({name: abs(f["offset_ua"]) for name, f in cascades.items() if name in CORNERS})
    lead_corner, least_lead = worst({name: f["basic_hd2_dbc"] - closed[name]["basic_hd2_dbc"] for name, f in nominal.items()}, greatest=False)

    sigma_offset = statistics.pstdev(offsets)
    report += [
        table(["figure", "value", "limit", "margin"], [
            ["least HD2 below basic (dB)", f"{least:.1f} (seed {least_seed})", f"{limits['hd2_below_basic']:g}", f"{least - limits['hd2_below_basic']:.1f}"],
            ["worst THD (dB)", f"{worst_thd:.1f} (seed {worst_seed})", f"{limits['thd']:g}", f"{limits['thd'] - worst_thd:.1f}"],
            ["offset sigma (uA)", f"{sigma_offset:.3f}", f"{limits['offset_sigma']:g}", f"{limits['offset_sigma'] - sigma_offset:.3f}"],
            ["offset mean (uA)", f"{statistics.fmean(offsets):.3f}", "", ""],
            ["least HD2 below basic, predicted (dB)", f"{predicted['tt']['least_hd2_below_basic_db']:.1f}", f"{limits['hd2_below_basic']:g}",
             f"{predicted['tt']['least_hd2_below_basic_db'] - limits['hd2_below_basic']:.1f}"],
            ["basic HD2 mismatch term at one sigma, predicted (dBc)", f"{predicted['tt']['basic_hd2_mismatch_dbc']:.1f}", "", ""],
            ["HD2 mismatch term at one sigma, predicted (dBc)", f"{predicted['tt']['hd2_mismatch_dbc']:.1f}", "", ""],
        ]),
        "",
        "Summary",
        "-------",
        "",
        "The specification's rows over its five corners, from the tables above:",
        "",
        table(["row", "worst", "where", "limit", "margin"], [
            ["thd (dB)", f"{worst_corner_thd:.1f}", worst_corner, f"{limits['thd']:g}", f"{limits['thd'] - worst_corner_thd:.1f}"],
            ["hd2_below_basic (dB)", f"{least_corner_gain:.1f}", least_corner, f"{limits['hd2_below_basic']:g}", f"{least_corner_gain - limits['hd2_below_basic']:.1f}"],
            ["offset (uA)", f"{offset_worst:.3f}", offset_corner, f"{limits['offset']:g}", f"{limits['offset'] - offset_worst:.3f}"],
            ["supply_current (uA)", f"{supply_worst:.1f}", supply_corner, f"{limits['supply_current']:g}", f"{limits['supply_current'] - supply_worst:.1f}"],
            ["settling (ns)", f"{settle_worst:.1f}", settle_corner, f"{limits['settling']:g}", f"{limits['settling'] - settle_worst:.1f}"],
            ["pattern (uA)", f"{pattern_worst:.3f}", pattern_corner, f"{limits['pattern']:g}", f"{limits['pattern'] - pattern_worst:.3f}"],
        ]),
        "",
        "The cascade, a project row of the design review (S2, T2), held to the same THD and offset limits:",
        "",
        table(["row", "worst", "where", "limit", "margin"], [
            ["cascade thd (dB)", f"{cascade_thd:.1f}", cascade_thd_corner, f"{limits['thd']:g}", f"{limits['thd'] - cascade_thd:.1f}"],
            ["cascade offset (uA)", f"{cascade_offset:.3f}", cascade_offset_corner, f"{limits['offset']:g}", f"{limits['offset'] - cascade_offset:.3f}"],
        ]),
        "",
        f"The least lead of the basic cell's feedthrough HD2 over its conductance HD2 is {least_lead:.1f} dB, at {lead_corner}.",
        "",
        "At the crossings, which are outside the specification's corners:",
        "",
        table(["condition", "THD (dB)", "HD2 below basic (dB)", "offset (uA)", "pattern (uA)", "settling (ns)", "cascade THD (dB)", "cascade offset (uA)"], [
            [name, f"{corners[name]['thd_db']:.1f} ({verdict(corners[name]['thd_db'], limits['thd'], True)})",
             f"{corners[name]['hd2_below_basic_db']:.1f} ({verdict(corners[name]['hd2_below_basic_db'], limits['hd2_below_basic'], False)})",
             f"{corners[name]['offset_ua']:.3f} ({verdict(abs(corners[name]['offset_ua']), limits['offset'], True)})",
             f"{patterns[name]['max_error_ua']:.3f} ({verdict(patterns[name]['max_error_ua'], limits['pattern'], True)})",
             f"{settling[name]['settle_ns']:.1f} ({verdict(settling[name]['settle_ns'], limits['settling'], True)})",
             f"{cascades[name]['thd_db']:.1f} ({verdict(cascades[name]['thd_db'], limits['thd'], True)})",
             f"{cascades[name]['offset_ua']:.3f} ({verdict(abs(cascades[name]['offset_ua']), limits['offset'], True)})"]
            for name in CROSSINGS]),
        "",
        f"The run took {results['seconds']:.0f} s with {jobs} ngspice runs at a time.",
        "",
        "",
    ]
    Path(path).write_text("\n".join(report))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/sicell/sizing.py")
    parser.add_argument("--work", default="build/sizing", help="run folders of every ngspice run")
    parser.add_argument("--sizes", default=str(HERE / "sizing.toml"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "sizing.rst"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--from-results", default=None, help="rewrite the report from a saved results.json without running")
    args = parser.parse_args(argv)
    if args.from_results:
        try:
            results = json.loads(Path(args.from_results).read_text())
            write_report(results, read_limits(), args.report, args.jobs)
        except (OSError, ValueError, KeyError, SizingError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    started = time.monotonic()
    work = Path(args.work)
    try:
        limits = read_limits()
        devices = load_devices()
        data = devices.load(HERE / "devices.toml")
        pairs = data["mismatch"]
        nmos_entry = pairs[("nmos", 8.0, 3.0)]
        pmos_entry = pairs[("pmos", 6.0, 3.0)]
        unit_width = nmos_unit_width(nmos_entry, pmos_entry)
        sigma = unit_sigma_ua(nmos_entry, pmos_entry, unit_width)

        conditions = CORNERS + CROSSINGS
        with ThreadPoolExecutor(args.jobs) as pool:
            sizes = tune_cascode_bias(work, sizes_from(unit_width, SWITCH_WIDTHS_UM[0]))
            sizes, least_step = choose_switch(work, sizes, pool)
            write_sizes(sizes, args.sizes, "python3 blocks/sicell/sizing.py")

            def each(function, prefix, names, **options):
                return dict(zip(names, pool.map(lambda name: function(work / f"{prefix}_{name}", sizes, name, **options), names)))

            points = each(operating_point, "op", conditions)
            pairs = [(name, level) for name in conditions for level in LEVELS]
            level_points = list(pool.map(lambda pair: operating_point(work / f"op_{pair[0]}_{pair[1]:g}", sizes, *pair), pairs))
            level_steps = list(pool.map(lambda pair: steps(work / f"steps_{pair[0]}_{pair[1]:g}", sizes, *pair), pairs))
            corners = each(fft_run, "fft", conditions)
            closed = each(fft_run, "closed", conditions, closed=True)
            windows = each(output_window, "window", conditions)
            cascades = each(cascade_run, "cascade", conditions)
            patterns = each(bench_run, "pattern", conditions, name="pattern")
            settling = each(bench_run, "step", conditions, name="step")
            samples = dict(zip(SEEDS, pool.map(
                lambda seed: fft_run(work / f"fft_seed{seed}", sizes, "tt_mismatch", f".option seed={seed}\n"), SEEDS)))
        sigmas = (half_unit_sigma_mv(nmos_entry, sizes["unit_n"]), half_unit_sigma_mv(pmos_entry, sizes["unit_p"]))
        inputs = {name: {"points": {f"{level:g}": figures for (where, level), figures in zip(pairs, level_points) if where == name},
                         "steps": {f"{level:g}": figures for (where, level), figures in zip(pairs, level_steps) if where == name}}
                  for name in conditions}
        results = {"unit_width": unit_width, "analysis_inputs": inputs, "half_unit_sigmas_mv": sigmas, "sigma": sigma, "least_step": least_step, "sizes": sizes, "points": points,
                   "corners": corners, "closed": closed, "windows": windows, "cascades": cascades,
                   "patterns": patterns, "settling": settling, "areas": {cell: primitive_area(sizes, cell) for cell in ("sicell", "sicell_basic")},
                   "samples": {str(seed): figures for seed, figures in samples.items()}, "seconds": time.monotonic() - started}
        (work / "results.json").write_text(json.dumps(results, indent=1))
    except (SizingError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_report(results, limits, args.report, args.jobs)
    print(f"sizing: wrote {args.sizes} and {args.report} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
