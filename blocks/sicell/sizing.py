"""Sizing of both memory cells: rules on the kit's device data, then schematic-level runs at every corner."""

import argparse
import importlib.util
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import netlist  # noqa: E402
from lizprim.files import read_toml  # noqa: E402

KIT = "ihp-sg13g2"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
# Each condition: the model library, the temperature and the supply
CONDITIONS = {corner: (f"mos_{corner}", 27, 1.2) for corner in CORNERS}
CONDITIONS["ss_cold"] = ("mos_ss", -40, 1.08)
CONDITIONS["ff_hot"] = ("mos_ff", 125, 1.08)
CONDITIONS["tt_mismatch"] = ("mos_tt_mismatch", 27, 1.2)
CROSSINGS = ["ss_cold", "ff_hot"]
# iin sits lowest at ff, 125 C (T2), so the cascade runs there
CASCADE_CONDITION = "ff_hot"
# The output window is where the held output stays within this of its value at the load
WINDOW_TOLERANCE_UA = 0.1
BIAS_UA = 20.0
AMPLITUDE_UA = 10.0

# Offset sigma is sized for 0.40 uA, because a sigma read from 40 samples scatters by 11 % (R2)
SIGMA_TARGET_UA = 0.40
# Ten to twelve unit ratio errors reach the output with unit weight, six of each type (R2)
MISMATCH_TERMS = 6
NMOS_LENGTH_UM = 3.0
PMOS_UNIT_UM = (6.0, 1.5)
WIDTH_STEP_UM = 0.5
# Cascodes are four memories wide at 1 um (T4)
CASCODE_WIDTH_RATIO = 4
CASCODE_LENGTH_UM = 1.0
# M0's drain, set by the cascode bias at tt
DRAIN_TARGET_V = 0.26
# The smallest constant step that kept all 40 samples at 8 dB was 11.5 mV on 8/3 um units (S1)
LEAST_STEP_MV = 12.5
SWITCH_WIDTHS_UM = [2.8, 3.5, 4.5, 5.5, 7.0]
SWITCH_LENGTH_UM = 0.13

SAMPLES = 128
CYCLES = 13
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
    for name in ("thd", "hd2_below_basic", "offset", "offset_sigma", "supply_current"):
        if bounds.get(name) is None:
            raise SizingError(f"limits {path} have no bound for {name}")
    return bounds


def load_devices():
    source = HERE / "devices.py"
    specification = importlib.util.spec_from_file_location("sicell_devices", source)
    module = importlib.util.module_from_spec(specification)
    sys.modules["sicell_devices"] = module
    specification.loader.exec_module(module)
    return module


# Rules

def relative_sigma(entry, area_um2):
    """One device's current sigma (fraction) at another gate area, from a measured pair."""
    return entry["sigma_di_i"] / math.sqrt(2) * math.sqrt(entry["w"] * entry["l"] / area_um2)


def predicted_sigma_ua(sigma_n, sigma_p):
    return BIAS_UA * math.sqrt(MISMATCH_TERMS * sigma_n ** 2 + MISMATCH_TERMS * sigma_p ** 2)


def nmos_unit_width(nmos_entry, pmos_entry, target_ua=SIGMA_TARGET_UA):
    """The narrowest NMOS unit on the width step whose predicted offset sigma meets the target."""
    sigma_p = relative_sigma(pmos_entry, PMOS_UNIT_UM[0] * PMOS_UNIT_UM[1])
    if predicted_sigma_ua(0.0, sigma_p) >= target_ua:
        raise SizingError(f"the PMOS units alone give {predicted_sigma_ua(0.0, sigma_p):.3f} uA, over {target_ua} uA")
    width = WIDTH_STEP_UM
    while predicted_sigma_ua(relative_sigma(nmos_entry, width * NMOS_LENGTH_UM), sigma_p) > target_ua:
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


def sizes_from(unit_width, switch_width, cascode_bias_n=(1.2, 3.0)):
    half_n = (unit_width / 2, NMOS_LENGTH_UM)
    half_p = (PMOS_UNIT_UM[0] / 2, PMOS_UNIT_UM[1])
    cascode_n = (CASCODE_WIDTH_RATIO * half_n[0], CASCODE_LENGTH_UM)
    cascode_p = (CASCODE_WIDTH_RATIO * half_p[0], CASCODE_LENGTH_UM)
    return {
        "unit_n": half_n, "unit_p": half_p,
        "units_n0": 2, "units_mn1": 2, "units_mn2": 4, "units_pr": 2, "units_mp1": 2, "units_mp2": 4,
        "units_inverter_p": 2, "units_inverter_n": 2,
        "bias_p": PMOS_UNIT_UM, "bias_n": (unit_width, NMOS_LENGTH_UM),
        "cascode_n_unit": cascode_n, "cascode_p_unit": cascode_p,
        "cascode_n": (2 * cascode_n[0], CASCODE_LENGTH_UM), "cascode_p": (2 * cascode_p[0], CASCODE_LENGTH_UM),
        "cascode_bias_source_p": (PMOS_UNIT_UM[0] / 4, PMOS_UNIT_UM[1]),
        "cascode_bias_source_n": (unit_width / 4, NMOS_LENGTH_UM),
        "cascode_bias_n": cascode_bias_n, "cascode_bias_p": (1.0, 3.0),
        "switch_n": (switch_width, SWITCH_LENGTH_UM), "switch_p": (switch_width, SWITCH_LENGTH_UM),
        "pmos_switch": "nmos",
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
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    shutil.copy(Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "sicell.spice").write_text(netlist.sicell(sizes))
    (folder / "sicell_basic.spice").write_text(netlist.sicell_basic(sizes))
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{folder.name}: ngspice timed out after {timeout_s} s") from None
    (folder / "ngspice.txt").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SizingError(f"{folder.name}: ngspice exited with {run.returncode}")
    return read_figures(run.stdout, names)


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
X1 in1 o1 ib1 phi1 phi1b vdd1 0 sicell
X2 in2 o2 ib2 phi1 phi1b vdd2 0 sicell_basic
"""

OPERATING_POINT = """Vphi phi1 0 {vdd}
Vphib phi1b 0 0
Iin1 0 in1 0
Iin2 0 in2 0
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


def bench(title, condition, options=""):
    library, temp, vdd = CONDITIONS[condition]
    return TESTBENCH.format(title=title, library=library, temp=temp, vdd=vdd, options=options)


def operating_point(folder, sizes, corner):
    prints = "\n".join(f"let {name} = v({node})\necho \"{name} = ${'&'}{name}\"" for name, node in NODES.items())
    prints += "\n" + "\n".join(f"let {name} = {expression}\necho \"{name} = ${'&'}{name}\"" for name, expression in overdrives(CONDITIONS[corner][2]).items())
    deck = bench("operating point", corner) + OPERATING_POINT.format(prints=prints, vdd=CONDITIONS[corner][2])
    return simulate(folder, deck, sizes, ["idd_ua", "basic_idd_ua", *NODES, *overdrives(CONDITIONS[corner][2])])


def overdrives(vdd):
    """Gate overdrive of each closed sampling switch: its gate-source voltage less its threshold."""
    return {
        "nmos_switch_overdrive_v": f"{vdd} - v(in1) - @n.x1.xmsmn1n.nsg13_lv_nmos[vth]",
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
Vphib phi1b 0 PULSE(0 {vdd} 450n 100p 100p 1u 2u)
Iin1 0 in1 {level}
Iin2 0 in2 {level}
.options reltol=1e-6 vntol=1n abstol=1f method=gear
.control
tran 0.1n 700n 0 1n
meas tran vn_track find v(x2.gmn1) at=440n
meas tran vn_hold find v(x2.gmn1) at=650n
meas tran vp_track find v(x1.gmp1) at=440n
meas tran vp_hold find v(x1.gmp1) at=650n
let dv_n = (vn_hold - vn_track) * 1000
let dv_p = (vp_hold - vp_track) * 1000
echo "dv_n_mv = $&dv_n"
echo "dv_p_mv = $&dv_p"
.endc
.end
"""


def steps(folder, sizes, corner, level_ua):
    deck = bench("gate steps", corner) + DV.format(level=f"{level_ua}u", vdd=CONDITIONS[corner][2])
    return simulate(folder, deck, sizes, ["dv_n_mv", "dv_p_mv"])


def choose_switch(work, sizes, pool):
    """The narrowest switch whose NMOS gate step is at least LEAST_STEP_MV at every input level and corner."""
    points = [(corner, level) for corner in CORNERS for level in (-AMPLITUDE_UA, AMPLITUDE_UA)]
    for width in SWITCH_WIDTHS_UM:
        trial = dict(sizes, switch_n=(width, SWITCH_LENGTH_UM), switch_p=(width, SWITCH_LENGTH_UM))
        found = pool.map(lambda point: steps(Path(work) / f"switch_{width}_{point[0]}_{point[1]:g}", trial, *point)["dv_n_mv"], points)
        smallest = min(abs(step) for step in found)
        if smallest >= LEAST_STEP_MV:
            return trial, smallest
    raise SizingError(f"no switch up to {SWITCH_WIDTHS_UM[-1]} um gives a step of {LEAST_STEP_MV} mV")


FFT = """Vphi phi1 0 {phi}
Vphib phi1b 0 {phib}
Iin1 0 in1 SIN(0 10u {frequency})
Iin2 0 in2 SIN(0 10u {frequency})
.options reltol=1e-4 method=gear
.control
option numdgt=15
tran 1n {stop}n 0 2n
wrdata fft.txt i(vo1) i(vo2)
.endc
.end
"""

FFT_NAMES = ["thd_db", "hd2_dbc", "hd3_dbc", "basic_thd_db", "basic_hd2_dbc", "basic_hd3_dbc", "hd2_below_basic_db"]


def fft_run(folder, sizes, condition, options="", closed=False):
    """The fft short form of both cells; with closed, the switches never open, which leaves the conductance terms alone."""
    frequency = f"{CYCLES / (SAMPLES * PERIOD_NS * 1e-9):.10g}"
    stop = (LEAD_PERIODS + SAMPLES) * PERIOD_NS
    vdd = CONDITIONS[condition][2]
    if closed:
        phi, phib = f"{vdd}", "0"
    else:
        phi, phib = f"PULSE(0 {vdd} 0 100p 100p 450n 1u)", f"PULSE({vdd} 0 0 100p 100p 450n 1u)"
    deck = bench("fft short form", condition, options) + FFT.format(frequency=frequency, stop=stop, phi=phi, phib=phib)
    simulate(folder, deck, sizes)
    return held_figures(folder)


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
Vphib phi1b 0 0
Iin1 0 in1 {level}u
Iin2 0 in2 0
.control
dc Vo1 0 {vdd} 0.01
wrdata window.txt i(vo1) v(in1)
.endc
.end
"""


def output_window(folder, sizes, condition):
    """The load voltages over which the output at both signal peaks stays within WINDOW_TOLERANCE_UA of its value at 0.6 V."""
    low, high = 0.0, CONDITIONS[condition][2]
    inputs = []
    for level in (-AMPLITUDE_UA, AMPLITUDE_UA):
        run_folder = Path(folder) / f"level_{level:g}"
        simulate(run_folder, bench("output window", condition) + WINDOW.format(vdd=CONDITIONS[condition][2], level=level), sizes)
        rows = [[float(word) for word in line.split()] for line in (run_folder / "window.txt").read_text().splitlines() if line.strip()]
        if len(rows) < 3:
            raise SizingError(f"{run_folder.name}: the window sweep wrote {len(rows)} rows")
        inputs.append(rows[0][3])
        first, last = window_around([row[0] for row in rows], [row[1] for row in rows])
        low, high = max(low, first), min(high, last)
    return low, high, min(inputs), max(inputs)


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


CASCADE = """cascade of two cells
.lib cornerMOSlv.lib {library}
.temp {temp}
.include sicell.spice
Vdd vdd 0 {vdd}
Ib1 ib1 0 20u
Ib2 ib2 0 20u
Vphi1 phi1 0 PULSE(0 {vdd} 0 100p 100p 450n 1u)
Vphi1b phi1b 0 PULSE({vdd} 0 0 100p 100p 450n 1u)
Vphi2 phi2 0 PULSE(0 {vdd} 500n 100p 100p 450n 1u)
Vphi2b phi2b 0 PULSE({vdd} 0 500n 100p 100p 450n 1u)
Iin 0 in SIN(0 10u {frequency})
Vo out 0 0.6
XA in middle ib1 phi1 phi1b vdd 0 sicell
XB middle out ib2 phi2 phi2b vdd 0 sicell
.options reltol=1e-4 method=gear
.control
option numdgt=15
tran 1n {stop}n 0 2n
wrdata fft.txt i(vo) i(vo)
.endc
.end
"""


def cascade_run(folder, sizes, condition):
    """Cell B samples cell A's held output in phi2 and is read at the end of its own hold, in phi1."""
    library, temp, vdd = CONDITIONS[condition]
    frequency = f"{CYCLES / (SAMPLES * PERIOD_NS * 1e-9):.10g}"
    stop = (LEAD_PERIODS + SAMPLES + 1) * PERIOD_NS
    simulate(folder, CASCADE.format(library=library, temp=temp, vdd=vdd, frequency=frequency, stop=stop), sizes)
    return held_figures(folder, instant_ns=440, lead=LEAD_PERIODS + 1)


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


# Report

def write_sizes(sizes, path, command):
    lines = [f"# Generated by {command}. Do not edit: change blocks/sicell/sizing.py and run it again.", ""]
    for key in netlist.SIZE_KEYS:
        w, l = sizes[key]
        lines.append(f"{key} = [{w:g}, {l:g}]")
    for key in netlist.COUNT_KEYS:
        lines.append(f"{key} = {sizes[key]}")
    lines.append(f'pmos_switch = "{sizes["pmos_switch"]}"')
    Path(path).write_text("\n".join(lines) + "\n")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def write_report(results, limits, path, jobs):
    """doc/sizing.rst from one run's results."""
    unit_width, sigma, least_step, sizes = results["unit_width"], results["sigma"], results["least_step"], results["sizes"]
    points, corners, closed = results["points"], results["corners"], results["closed"]
    windows, cascades, samples = results["windows"], results["cascades"], results["samples"]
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
            ["cascodes", f"{CASCODE_WIDTH_RATIO}x the memory width, L = {CASCODE_LENGTH_UM:g} um", "T4"],
            ["NMOS cascode bias", f"{sizes['cascode_bias_n'][0]:g}/{sizes['cascode_bias_n'][1]:g} um", f"M0's drain at {DRAIN_TARGET_V} V at tt"],
            ["sampling switches", f"{sizes['switch_n'][0]:g}/{SWITCH_LENGTH_UM:g} um", f"NMOS gate step at least {LEAST_STEP_MV} mV at every corner and input level (S1), least {least_step:.2f} mV"],
            ["PMOS sampler switch", sizes["pmos_switch"], "an NMOS switch on phi1 has the overdrive that a PMOS switch lacks on MpR's gate (R10)"],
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
        "The window is the range of load voltages over which the output at both signal peaks stays",
        f"within {WINDOW_TOLERANCE_UA} uA of its value at the 0.6 V load. The next cell's input range is",
        "iin's voltage at the two peaks, which a delay line puts on this cell's output (S2, T2).",
        "",
        table(["condition", "window low (V)", "window high (V)", "next iin low (V)", "next iin high (V)", "holds the next input"], [
            [name, f"{w[0]:.2f}", f"{w[1]:.2f}", f"{w[2]:.3f}", f"{w[3]:.3f}", "yes" if w[0] <= w[2] and w[3] <= w[1] else "no"]
            for name, w in windows.items()]),
        "",
        "Two compensated cells on phi1 and phi2, the second read at the end of its hold in phi1.",
        "A two-cell chain is inverting, so no HD2 comparison is made on it (T2).",
        "",
        table(["condition", "THD (dB)", "HD2 (dBc)", "offset (uA)"], [
            [name, f"{f['thd_db']:.1f}", f"{f['hd2_dbc']:.1f}", f"{f['offset_ua']:.3f}"] for name, f in cascades.items()]),
        "",
        "Over 40 mismatch samples at tt",
        "------------------------------",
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
    lead_corner, least_lead = worst({name: f["basic_hd2_dbc"] - closed[name]["basic_hd2_dbc"] for name, f in nominal.items()}, greatest=False)

    def verdict(value, limit, greatest):
        return "met" if (value <= limit if greatest else value >= limit) else "not met"
    sigma_offset = statistics.pstdev(offsets)
    report += [
        table(["figure", "value", "limit", "margin"], [
            ["least HD2 below basic (dB)", f"{least:.1f} (seed {least_seed})", f"{limits['hd2_below_basic']:g}", f"{least - limits['hd2_below_basic']:.1f}"],
            ["worst THD (dB)", f"{worst_thd:.1f} (seed {worst_seed})", f"{limits['thd']:g}", f"{limits['thd'] - worst_thd:.1f}"],
            ["offset sigma (uA)", f"{sigma_offset:.3f}", f"{limits['offset_sigma']:g}", f"{limits['offset_sigma'] - sigma_offset:.3f}"],
            ["offset mean (uA)", f"{statistics.fmean(offsets):.3f}", "", ""],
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
        ]),
        "",
        f"The least lead of the basic cell's feedthrough HD2 over its conductance HD2 is {least_lead:.1f} dB, at {lead_corner}.",
        "",
        "At the crossings, which are outside the specification's corners:",
        "",
        table(["condition", "THD (dB)", "HD2 below basic (dB)", "offset (uA)"], [
            [name, f"{corners[name]['thd_db']:.1f} ({verdict(corners[name]['thd_db'], limits['thd'], True)})",
             f"{corners[name]['hd2_below_basic_db']:.1f} ({verdict(corners[name]['hd2_below_basic_db'], limits['hd2_below_basic'], False)})",
             f"{corners[name]['offset_ua']:.3f} ({verdict(abs(corners[name]['offset_ua']), limits['offset'], True)})"]
            for name in CROSSINGS]),
        "",
        f"The run took {results['seconds']:.0f} s with {jobs} ngspice runs at a time.",
        "",
        "Not covered yet: settling, the write-and-read pattern test, area, and a predicted figure",
        "from ``analysis/cft.py`` beside each simulated one.",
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
        sigma = predicted_sigma_ua(relative_sigma(nmos_entry, unit_width * NMOS_LENGTH_UM),
                                   relative_sigma(pmos_entry, PMOS_UNIT_UM[0] * PMOS_UNIT_UM[1]))

        conditions = CORNERS + CROSSINGS
        with ThreadPoolExecutor(args.jobs) as pool:
            sizes = tune_cascode_bias(work, sizes_from(unit_width, SWITCH_WIDTHS_UM[0]))
            sizes, least_step = choose_switch(work, sizes, pool)
            write_sizes(sizes, args.sizes, "python3 blocks/sicell/sizing.py")

            def each(function, prefix, names, **options):
                return dict(zip(names, pool.map(lambda name: function(work / f"{prefix}_{name}", sizes, name, **options), names)))

            points = each(operating_point, "op", conditions)
            corners = each(fft_run, "fft", conditions)
            closed = each(fft_run, "closed", conditions, closed=True)
            windows = each(output_window, "window", conditions)
            cascades = each(cascade_run, "cascade", ["tt", CASCADE_CONDITION])
            samples = dict(zip(SEEDS, pool.map(
                lambda seed: fft_run(work / f"fft_seed{seed}", sizes, "tt_mismatch", f".option seed={seed}\n"), SEEDS)))
        results = {"unit_width": unit_width, "sigma": sigma, "least_step": least_step, "sizes": sizes, "points": points,
                   "corners": corners, "closed": closed, "windows": windows, "cascades": cascades,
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
