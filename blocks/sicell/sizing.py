"""Sizing of both memory cells: rules on the kit's device data, then schematic-level runs at every corner."""

import argparse
import importlib.util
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

KIT = "ihp-sg13g2"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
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
{options}.include sicell.spice
.include sicell_basic.spice
Vdd1 vdd1 0 1.2
Vdd2 vdd2 0 1.2
Ib1 ib1 0 20u
Ib2 ib2 0 20u
Vo1 o1 0 0.6
Vo2 o2 0 0.6
X1 in1 o1 ib1 phi1 phi1b vdd1 0 sicell
X2 in2 o2 ib2 phi1 phi1b vdd2 0 sicell_basic
"""

OPERATING_POINT = """Vphi phi1 0 1.2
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


def operating_point(folder, sizes, corner):
    prints = "\n".join(f"let {name} = v({node})\necho \"{name} = ${'&'}{name}\"" for name, node in NODES.items())
    deck = TESTBENCH.format(title="operating point", library=f"mos_{corner}", options="") + OPERATING_POINT.format(prints=prints)
    return simulate(folder, deck, sizes, ["idd_ua", "basic_idd_ua", *NODES])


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


DV = """Vphi phi1 0 PULSE(1.2 0 450n 100p 100p 1u 2u)
Vphib phi1b 0 PULSE(0 1.2 450n 100p 100p 1u 2u)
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
    deck = TESTBENCH.format(title="gate steps", library=f"mos_{corner}", options="") + DV.format(level=f"{level_ua}u")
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


FFT = """Vphi phi1 0 PULSE(0 1.2 0 100p 100p 450n 1u)
Vphib phi1b 0 PULSE(1.2 0 0 100p 100p 450n 1u)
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


def fft_run(folder, sizes, library, options=""):
    frequency = f"{CYCLES / (SAMPLES * PERIOD_NS * 1e-9):.10g}"
    stop = (LEAD_PERIODS + SAMPLES) * PERIOD_NS
    deck = TESTBENCH.format(title="fft short form", library=library, options=options) + FFT.format(frequency=frequency, stop=stop)
    simulate(folder, deck, sizes)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "fft.py"), str(Path(folder) / "fft.txt"), "--samples", str(SAMPLES)],
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    if post.returncode != 0:
        raise SizingError(f"{Path(folder).name}: fft.py failed: {post.stderr.strip()}")
    figures = read_figures(post.stdout, FFT_NAMES)
    figures["offset_ua"] = held_mean_ua(Path(folder) / "fft.txt")
    (Path(folder) / "fft.txt").unlink()
    return figures


def held_mean_ua(path):
    """The mean of the compensated cell's held samples, sink positive, which is its offset over whole cycles."""
    times, values = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if words:
            times.append(float(words[0]))
            values.append(-float(words[1]))
    total = 0.0
    for k in range(SAMPLES):
        instant = (LEAD_PERIODS + k) * PERIOD_NS * 1e-9 + 940e-9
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/sicell/sizing.py")
    parser.add_argument("--work", default="build/sizing", help="run folders of every ngspice run")
    parser.add_argument("--sizes", default=str(HERE / "sizing.toml"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "sizing.rst"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    started = time.monotonic()
    work = Path(args.work)
    try:
        devices = load_devices()
        data = devices.load(HERE / "devices.toml")
        pairs = data["mismatch"]
        nmos_entry = pairs[("nmos", 8.0, 3.0)]
        pmos_entry = pairs[("pmos", 6.0, 3.0)]
        unit_width = nmos_unit_width(nmos_entry, pmos_entry)
        sigma = predicted_sigma_ua(relative_sigma(nmos_entry, unit_width * NMOS_LENGTH_UM),
                                   relative_sigma(pmos_entry, PMOS_UNIT_UM[0] * PMOS_UNIT_UM[1]))

        with ThreadPoolExecutor(args.jobs) as pool:
            sizes = tune_cascode_bias(work, sizes_from(unit_width, SWITCH_WIDTHS_UM[0]))
            sizes, least_step = choose_switch(work, sizes, pool)
            write_sizes(sizes, args.sizes, "python3 blocks/sicell/sizing.py")
            points = dict(zip(CORNERS, pool.map(lambda corner: operating_point(work / f"op_{corner}", sizes, corner), CORNERS)))
            corners = dict(zip(CORNERS, pool.map(lambda corner: fft_run(work / f"fft_{corner}", sizes, f"mos_{corner}"), CORNERS)))
            samples = dict(zip(SEEDS, pool.map(
                lambda seed: fft_run(work / f"fft_seed{seed}", sizes, "mos_tt_mismatch", f".option seed={seed}\n"), SEEDS)))
    except (SizingError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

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
        table(["corner", "iin (V)", "M0 drain", "Mn1 drain", "Mn2 drain", "MpR drain", "Mp1 drain", "Mp2 drain", "supply (uA)"], [
            [corner, f"{p['iin_v']:.3f}", f"{p['m0_drain_v']:.3f}", f"{p['mn1_drain_v']:.3f}", f"{p['mn2_drain_v']:.3f}",
             f"{p['mpr_drain_v']:.3f}", f"{p['mp1_drain_v']:.3f}", f"{p['mp2_drain_v']:.3f}", f"{p['idd_ua']:.1f}"]
            for corner, p in points.items()]),
        "",
        "Schematic-level figures at the five corners",
        "-------------------------------------------",
        "",
        "The fft short form (128 samples of 13 cycles) of both cells in one deck. The offset is the",
        "mean of the compensated cell's held samples over the record.",
        "",
        table(["corner", "THD (dB)", "HD2 (dBc)", "HD3 (dBc)", "basic HD2", "HD2 below basic (dB)", "offset (uA)"], [
            [corner, f"{f['thd_db']:.1f}", f"{f['hd2_dbc']:.1f}", f"{f['hd3_dbc']:.1f}", f"{f['basic_hd2_dbc']:.1f}",
             f"{f['hd2_below_basic_db']:.1f}", f"{f['offset_ua']:.3f}"] for corner, f in corners.items()]),
        "",
        "Over 40 mismatch samples",
        "------------------------",
        "",
    ]
    offsets = [f["offset_ua"] for f in samples.values()]
    least_seed, least = worst({seed: f["hd2_below_basic_db"] for seed, f in samples.items()}, greatest=False)
    worst_seed, worst_thd = worst({seed: f["thd_db"] for seed, f in samples.items()})
    worst_corner, worst_corner_thd = worst({corner: f["thd_db"] for corner, f in corners.items()})
    least_corner, least_corner_gain = worst({corner: f["hd2_below_basic_db"] for corner, f in corners.items()}, greatest=False)
    report += [
        table(["figure", "value", "limit", "margin"], [
            ["least HD2 below basic (dB)", f"{least:.1f} (seed {least_seed})", "8", f"{least - 8:.1f}"],
            ["worst THD (dB)", f"{worst_thd:.1f} (seed {worst_seed})", "-46", f"{-46 - worst_thd:.1f}"],
            ["offset sigma (uA)", f"{statistics.pstdev(offsets):.3f}", "0.5", f"{0.5 - statistics.pstdev(offsets):.3f}"],
            ["offset mean (uA)", f"{statistics.fmean(offsets):.3f}", "", ""],
        ]),
        "",
        "Summary",
        "-------",
        "",
        f"The worst corner for THD is {worst_corner} at {worst_corner_thd:.1f} dB, and the least HD2",
        f"improvement over the corners is {least_corner_gain:.1f} dB at {least_corner}. The run took",
        f"{time.monotonic() - started:.0f} s with {args.jobs} ngspice runs at a time.",
        "",
        "Not covered yet: the crossings (ss at -40 C and 1.08 V, ff at 125 C and 1.08 V), the",
        "output compliance window and the cascade of two cells (S2, T2), the settling and the",
        "pattern test, and the predicted column of every row from ``analysis/cft.py``.",
        "",
    ]
    Path(args.report).write_text("\n".join(report))
    print(f"sizing: wrote {args.sizes} and {args.report} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
