"""Device data of sg13_lv_nmos and sg13_lv_pmos for the sizing study, from ngspice runs of the kit models."""

import argparse
import bisect
import math
import re
import statistics
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

# The tree's own lizprim goes first, because an installed one may belong to another clone.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lizprim import spice  # noqa: E402

KIT = "ihp-sg13g2"
OUTPUT = Path(__file__).with_name("devices.toml")
COMMAND = "python3 blocks/sicell/devices.py --work DIR"
WORKERS = 3
TIMEOUT_S = 120.0

# corner name: (model library, temperature in C, supply in V)
CORNERS = {
    "tt": ("mos_tt", 27, 1.2),
    "ss": ("mos_ss", 27, 1.2),
    "ff": ("mos_ff", 27, 1.2),
    "sf": ("mos_sf", 27, 1.2),
    "fs": ("mos_fs", 27, 1.2),
    "ss_m40c_1v08": ("mos_ss", -40, 1.08),
    "ff_125c_1v08": ("mos_ff", 125, 1.08),
}
TYPES = ("nmos", "pmos")
LENGTHS = {"nmos": (0.5, 1.0, 2.0, 3.0, 4.0), "pmos": (0.5, 1.0, 1.5, 2.0, 3.0)}

# The grid is measured on one finger of these widths, and each density list holds the
# unit device at 20 uA (8/3 nmos, 6/3 pmos) as a measured point.
WIDTHS = {"nmos": 8.0, "pmos": 6.0}
DENSITIES = {
    "nmos": (0.25, 0.5, 1.0, 2.0, 20.0 / 8.0, 5.0, 10.0),
    "pmos": (0.25, 0.5, 1.0, 2.0, 20.0 / 6.0, 5.0, 10.0),
}
GDS_MARGIN_V = 0.25

PAIRS = {"nmos": ((8.0, 3.0), (4.0, 2.0), (2.0, 1.0)), "pmos": ((4.0, 2.0), (3.0, 1.5), (6.0, 3.0))}
PAIR_CURRENT_UA = 20.0
SAMPLES = 100
LEAST_SAMPLES = 40
MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"

QUANTITIES = ("vgs", "gm_id", "vdsat", "vth", "gds", "lambda", "cgg", "vds_gds")
LOGARITHMIC = set(QUANTITIES) - {"vth"}
UNITS = {
    "density": "uA/um", "current": "uA", "vgs": "V", "gm_id": "1/V", "vdsat": "V", "vth": "V",
    "gds": "uS/um", "lambda": "1/V", "cgg": "fF/um", "vds_gds": "V",
}
VECTORS = {
    "vgs": "vgs of the diode", "gm_id": "gm/ids of the diode", "vdsat": "vdss of the diode",
    "vth": "vth of the diode", "cgg": "cgg+cgsol+cgdol of the diode per um of width",
    "gds": "gds of the copy per um of width", "lambda": "gds/ids of the copy", "vds_gds": "vds of the copy",
}

# Slack of the cross-checks between the printed vectors and the bias that was applied
CURRENT_SLACK = 1e-3
VOLTAGE_SLACK = 1e-3

NAME_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DevicesError(Exception):
    pass


def exact(value):
    return repr(float(value))


def measured(value):
    return repr(float(f"{value:.6g}"))


# Decks

def grid_deck(device_type, corner, l, w, densities):
    library, temperature, supply = CORNERS[corner]
    model = f"sg13_lv_{device_type}"
    lines = [f"{device_type} l={l} w={w} at {corner}", f".lib cornerMOSlv.lib {library}", f".temp {temperature}",
             f"Vdd vdd 0 {supply}"]
    for index, density in enumerate(densities, 1):
        current = density * w
        if device_type == "nmos":
            lines += [f"I{index} vdd g{index} {current!r}u",
                      f"Xd{index} g{index} g{index} 0 0 {model} w={w}u l={l}u ng=1",
                      f"Xc{index} d{index} g{index} 0 0 {model} w={w}u l={l}u ng=1"]
        else:
            lines += [f"I{index} g{index} 0 {current!r}u",
                      f"Xd{index} g{index} g{index} vdd vdd {model} w={w}u l={l}u ng=1",
                      f"Xc{index} d{index} g{index} vdd vdd {model} w={w}u l={l}u ng=1"]
        lines.append(f"V{index} d{index} 0 {supply / 2}")

    # Diode figures first, then each copy's drain is moved to Vdsat plus the margin
    # (from its rail) and a second operating point gives its output conductance.
    control = [".control", "op"]
    for index in range(1, len(densities) + 1):
        diode = f"@n.xd{index}.n{model}"
        drive = f"v(g{index})" if device_type == "nmos" else f"v(vdd)-v(g{index})"
        drain = (f"{diode}[vdss]+{GDS_MARGIN_V}" if device_type == "nmos"
                 else f"v(vdd)-{diode}[vdss]-{GDS_MARGIN_V}")
        control += [f"let vgs_{index} = {diode}[vgs]", f"let drive_{index} = {drive}",
                    f"let ids_{index} = {diode}[ids]", f"let gm_{index} = {diode}[gm]",
                    f"let vdsat_{index} = {diode}[vdss]", f"let vth_{index} = {diode}[vth]",
                    f"let cgg_{index} = {diode}[cgg]+{diode}[cgsol]+{diode}[cgdol]",
                    f"print vgs_{index} drive_{index} ids_{index} gm_{index} vdsat_{index} vth_{index} cgg_{index}",
                    f"let drain_{index} = {drain}", f"alter v{index} dc = drain_{index}"]
    control.append("op")
    for index in range(1, len(densities) + 1):
        copy = f"@n.xc{index}.n{model}"
        control += [f"let gds_{index} = {copy}[gds]", f"let idc_{index} = {copy}[ids]",
                    f"let vds_{index} = {copy}[vds]", f"print gds_{index} idc_{index} vds_{index}"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def grid_names(count):
    names = []
    for index in range(1, count + 1):
        names += [f"{name}_{index}" for name in ("vgs", "drive", "ids", "gm", "vdsat", "vth", "cgg", "gds", "idc", "vds")]
    return names


def pair_deck(device_type, w, l, seed):
    model = f"sg13_lv_{device_type}"
    size = f"w={w}u l={l}u ng=1"
    # The kit draws its agauss values while the deck is read, so the seed goes into the
    # deck as an option. With `set rndseed` in .spiceinit the draws changed from run to run.
    lines = [f"{device_type} pair w={w} l={l} seed {seed}", ".lib cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={seed}", ".temp 27", "Vdd vdd 0 1.2"]

    # The reference diode has mismatch off (mm_ok=0) and sets the gate. The pair's
    # drains follow the gate through Ed, so each device carries 20 uA nominally.
    if device_type == "nmos":
        lines += [f"Iref vdd g {PAIR_CURRENT_UA}u", f"Xref g g 0 0 {model} {size} mm_ok=0",
                  f"Xa da g 0 0 {model} {size}", f"Xb db g 0 0 {model} {size}",
                  "Va d da 0", "Vb d db 0"]
    else:
        lines += [f"Iref g 0 {PAIR_CURRENT_UA}u", f"Xref g g vdd vdd {model} {size} mm_ok=0",
                  f"Xa da g vdd vdd {model} {size}", f"Xb db g vdd vdd {model} {size}",
                  "Va da d 0", "Vb db d 0"]
    lines.append("Ed d 0 g 0 1")
    control = [".control", "op", "let ia = i(va)", "let ib = i(vb)", "let di = i(va)-i(vb)",
               f"let gm = @n.xref.n{model}[gm]", f"let id = @n.xref.n{model}[ids]",
               "print ia ib di gm id", ".endc", ".end", ""]
    return "\n".join(lines + control)


PAIR_NAMES = ("ia", "ib", "di", "gm", "id")


# Runs

def kit_models():
    try:
        return spice.kit_spiceinit().parent
    except spice.SpiceError as error:
        raise DevicesError(str(error)) from None


def parse(text, names):
    """The values of the wanted `name = value` lines, or DevicesError naming what is missing or garbled."""
    found = {}
    for line in text.splitlines():
        match = NAME_VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise DevicesError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise DevicesError(f"{name} = {word} is not a finite number")
        if name in found and found[name] != value:
            raise DevicesError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise DevicesError(f"no line for {shown}")
    return found


def run_deck(folder, deck, names, timeout_s=TIMEOUT_S):
    """Run one deck in its own folder and return its printed values."""
    folder = Path(folder)
    try:
        spice.prepare(folder)
        (folder / "deck.sp").write_text(deck)
        output = spice.run(folder, "deck.sp", timeout_s)
    except spice.SpiceError as error:
        raise DevicesError(f"{folder.name}: {error}") from None
    try:
        return parse(output, names)
    except DevicesError as error:
        raise DevicesError(f"{folder.name}: {error}") from None


def grid_values(values, device_type, l, w, densities):
    """Per-point figures of one grid run, after the cross-checks of its bias."""
    table = {"density": list(densities), "current": [density * w for density in densities]}
    table.update({name: [] for name in QUANTITIES})
    for index, density in enumerate(densities, 1):
        point = {name: values[f"{name}_{index}"] for name in ("vgs", "drive", "ids", "gm", "vdsat", "vth",
                                                               "cgg", "gds", "idc", "vds")}
        where = f"{device_type} l={l} at {density:g} uA/um"
        current = density * w * 1e-6
        if abs(point["ids"] - current) > CURRENT_SLACK * current:
            raise DevicesError(f"{where}: the diode carries {point['ids']:.4g} A, not {current:.4g} A")
        if abs(point["vgs"] - point["drive"]) > VOLTAGE_SLACK:
            raise DevicesError(f"{where}: the model's vgs {point['vgs']:.4f} V differs from the node voltage "
                               f"{point['drive']:.4f} V")
        if abs(point["vds"] - point["vdsat"] - GDS_MARGIN_V) > VOLTAGE_SLACK:
            raise DevicesError(f"{where}: the copy's drain sits at {point['vds']:.4f} V, not Vdsat plus "
                               f"{GDS_MARGIN_V} V")
        for name in ("vgs", "gm", "vdsat", "cgg", "gds", "idc"):
            if point[name] <= 0:
                raise DevicesError(f"{where}: {name} = {point[name]:g} is not positive")
        table["vgs"].append(point["vgs"])
        table["gm_id"].append(point["gm"] / point["ids"])
        table["vdsat"].append(point["vdsat"])
        table["vth"].append(point["vth"])
        table["gds"].append(point["gds"] * 1e6 / w)
        table["lambda"].append(point["gds"] / point["idc"])
        table["cgg"].append(point["cgg"] * 1e15 / w)
        table["vds_gds"].append(point["vds"])
    return table


def characterize(folder, device_type, corner, l, w, densities, timeout_s=TIMEOUT_S):
    """One grid run: the diode figures of one device at each density (uA/um)."""
    deck = grid_deck(device_type, corner, l, w, densities)
    values = run_deck(folder, deck, grid_names(len(densities)), timeout_s)
    return grid_values(values, device_type, l, w, densities)


def pair_sample(folder, device_type, w, l, seed, timeout_s=TIMEOUT_S):
    values = run_deck(folder, pair_deck(device_type, w, l, seed), PAIR_NAMES, timeout_s)
    where = f"{device_type} pair {w}/{l} seed {seed}"
    nominal = PAIR_CURRENT_UA * 1e-6
    for name in ("ia", "ib", "id"):
        if not 0.5 * nominal < values[name] < 1.5 * nominal:
            raise DevicesError(f"{where}: {name} = {values[name]:g} A is far from {nominal:g} A")
    if abs(values["di"] - (values["ia"] - values["ib"])) > 1e-4 * nominal:
        raise DevicesError(f"{where}: di = {values['di']:g} A is not ia - ib")
    if values["gm"] <= 0:
        raise DevicesError(f"{where}: gm = {values['gm']:g} is not positive")
    return values


def run_all(jobs, workers=WORKERS):
    """Run (key, function, arguments) jobs in a pool and return their results by key. The first failure ends all."""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in jobs}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in pending:
                future.cancel()
            error = failed[0].exception()
            if isinstance(error, DevicesError):
                raise error
            raise DevicesError(f"{futures[failed[0]]}: {error!r}") from error
        for future, key in futures.items():
            results[key] = future.result()
    return results


# Mismatch

def kit_mismatch():
    """The kit's local mismatch parameters per device type."""
    path = kit_models() / "models" / MISMATCH_LIBRARY
    if not path.is_file():
        raise DevicesError(f"no {MISMATCH_LIBRARY} under {path.parent}")
    values = dict(re.findall(r"^\.param\s+sg13g2_lv_(\w+?)\s*=\s*(\S+)", path.read_text(), re.M))
    result = {}
    for device_type in TYPES:
        try:
            result[device_type] = {name: float(values[f"{device_type}_{name}_mm"])
                                   for name in ("delvto", "factuo", "dw", "dl")}
        except (KeyError, ValueError):
            raise DevicesError(f"{MISMATCH_LIBRARY} lacks a readable mismatch parameter of {device_type}") from None
    return result


def pair_statistics(device_type, w, l, samples, kit):
    """sigma(dI/I) of the pair and its threshold equivalent, beside the kit parameters' own prediction."""
    ratios = [sample["di"] / ((sample["ia"] + sample["ib"]) / 2) for sample in samples]
    gm_id = statistics.mean(sample["gm"] / sample["id"] for sample in samples)
    sigma = statistics.stdev(ratios)
    area = w * l
    sigma_dvt_mv = sigma / gm_id * 1e3
    avt_pair = sigma_dvt_mv * math.sqrt(area)

    # One device of the kit's model: threshold, mobility, width and length terms, with
    # dI/dL taken as -I/L. The pair's difference is sqrt(2) times that.
    parameters = kit[device_type]
    device = math.hypot(gm_id * parameters["delvto"] / math.sqrt(area), parameters["factuo"] / math.sqrt(area),
                        parameters["dw"] / (w * 1e-6), parameters["dl"] / (l * 1e-6))
    predicted = math.sqrt(2) * device
    return {
        "type": device_type, "w": w, "l": l, "current": PAIR_CURRENT_UA, "samples": len(samples),
        "gm_id": gm_id, "mean_di_i": statistics.mean(ratios), "sigma_di_i": sigma, "sigma_dvt": sigma_dvt_mv,
        "avt_pair": avt_pair, "avt_device": avt_pair / math.sqrt(2), "kit_avt": parameters["delvto"] * 1e3,
        "predicted_sigma_di_i": predicted, "ratio": sigma / predicted,
        "scatter": 1 / math.sqrt(2 * (len(samples) - 1)), "di_i": ratios,
    }


# Generation

def generate(work, quick=False, samples=SAMPLES, workers=WORKERS, timeout_s=TIMEOUT_S):
    """Every run of the table, returned as the text of devices.toml."""
    if samples < LEAST_SAMPLES:
        raise DevicesError(f"{samples} mismatch samples are fewer than {LEAST_SAMPLES}")
    work = Path(work)
    corners = ["tt"] if quick else list(CORNERS)
    jobs = []
    for corner in corners:
        for device_type in TYPES:
            for l in LENGTHS[device_type]:
                key = ("grid", corner, device_type, l)
                folder = work / f"{corner}_{device_type}_l{l:g}"
                jobs.append((key, characterize, (folder, device_type, corner, l, WIDTHS[device_type],
                                                 DENSITIES[device_type], timeout_s)))
    if not quick:
        kit = kit_mismatch()
        for device_type in TYPES:
            for w, l in PAIRS[device_type]:
                for seed in range(1, samples + 1):
                    key = ("pair", device_type, w, l, seed)
                    folder = work / f"pair_{device_type}_w{w:g}_l{l:g}_seed{seed}"
                    jobs.append((key, pair_sample, (folder, device_type, w, l, seed, timeout_s)))
    results = run_all(jobs, workers)

    tables = []
    for corner in corners:
        library, temperature, supply = CORNERS[corner]
        for device_type in TYPES:
            for l in LENGTHS[device_type]:
                entry = {"corner": corner, "library": library, "temperature": temperature, "supply": supply,
                         "type": device_type, "l": l, "w": WIDTHS[device_type]}
                entry.update(results[("grid", corner, device_type, l)])
                tables.append(entry)
    pairs = []
    if not quick:
        for device_type in TYPES:
            for w, l in PAIRS[device_type]:
                chosen = [results[("pair", device_type, w, l, seed)] for seed in range(1, samples + 1)]
                pairs.append(pair_statistics(device_type, w, l, chosen, kit))
    return render(tables, pairs, quick, samples)


def render(tables, pairs, quick, samples):
    command = COMMAND + (" --quick" if quick else "") + (f" --samples {samples}" if samples != SAMPLES else "")
    lines = [f"# Generated by {command}, from ngspice runs of the kit models. Do not edit.", "",
             "[meta]", f'kit = "{KIT}"', f"quick = {'true' if quick else 'false'}",
             "corners = [" + ", ".join(f'"{corner}"' for corner in dict.fromkeys(t["corner"] for t in tables)) + "]",
             "fingers = 1", f"gds_margin = {exact(GDS_MARGIN_V)}", "", "[meta.units]"]
    lines += [f'{name} = "{unit}"' for name, unit in UNITS.items()]
    lines += ["", "[meta.vectors]"]
    lines += [f'{name} = "{vector}"' for name, vector in VECTORS.items()]
    for table in tables:
        lines += ["", "[[device]]"]
        lines += [f'{name} = "{table[name]}"' for name in ("corner", "library", "type")]
        lines += [f"{name} = {exact(table[name])}" for name in ("temperature", "supply", "l", "w")]
        lines.append("density = [" + ", ".join(exact(value) for value in table["density"]) + "]")
        lines.append("current = [" + ", ".join(exact(value) for value in table["current"]) + "]")
        for name in QUANTITIES:
            lines.append(f"{name} = [" + ", ".join(measured(value) for value in table[name]) + "]")
    for pair in pairs:
        lines += ["", "[[mismatch]]", f'type = "{pair["type"]}"']
        lines += [f"{name} = {exact(pair[name])}" for name in ("w", "l", "current")]
        lines.append(f"samples = {pair['samples']}")
        lines += [f"{name} = {measured(pair[name])}" for name in
                  ("gm_id", "mean_di_i", "sigma_di_i", "sigma_dvt", "avt_pair", "avt_device", "kit_avt",
                   "predicted_sigma_di_i", "ratio", "scatter")]
        lines.append("di_i = [" + ", ".join(measured(value) for value in pair["di_i"]) + "]")
    return "\n".join(lines) + "\n"


# Reading

def load(path=OUTPUT):
    """The tables of devices.toml as {"meta", "device": {(corner, type): {l: table}}, "mismatch": {(type, w, l): entry}}."""
    path = Path(path)
    if not path.is_file():
        raise DevicesError(f"no device table {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DevicesError(f"{path.name} is not TOML ({error})") from None
    meta = data.get("meta")
    if not isinstance(meta, dict) or not data.get("device"):
        raise DevicesError(f"{path.name} has no [meta] or no [[device]] tables")

    devices = {}
    for index, table in enumerate(data["device"], 1):
        where = f"{path.name}: device table {index}"
        for name in ("corner", "type", "l", "w", "density", "current") + QUANTITIES:
            if name not in table:
                raise DevicesError(f"{where} has no {name}")
        size = len(table["density"])
        if size < 2:
            raise DevicesError(f"{where} holds fewer than two densities")
        for name in ("density", "current") + QUANTITIES:
            column = table[name]
            if not isinstance(column, list) or len(column) != size:
                raise DevicesError(f"{where}: {name} does not hold {size} values")
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in column):
                raise DevicesError(f"{where}: {name} holds a value that is not a finite number")
        if any(b <= a for a, b in zip(table["density"], table["density"][1:])) or table["density"][0] <= 0:
            raise DevicesError(f"{where}: the densities are not positive and rising")
        key = (table["corner"], table["type"])
        if table["l"] in devices.setdefault(key, {}):
            raise DevicesError(f"{where} repeats l={table['l']} at {key[0]} {key[1]}")
        devices[key][table["l"]] = table

    mismatch = {}
    for index, entry in enumerate(data.get("mismatch", []), 1):
        for name in ("type", "w", "l", "samples", "sigma_di_i", "sigma_dvt", "gm_id"):
            if name not in entry:
                raise DevicesError(f"{path.name}: mismatch table {index} has no {name}")
        if entry["samples"] < LEAST_SAMPLES:
            raise DevicesError(f"{path.name}: mismatch table {index} holds {entry['samples']} samples, "
                               f"fewer than {LEAST_SAMPLES}")
        mismatch[(entry["type"], entry["w"], entry["l"])] = entry
    if not mismatch and not meta.get("quick"):
        raise DevicesError(f"{path.name} has no [[mismatch]] tables")
    return {"meta": meta, "device": devices, "mismatch": mismatch}


def bracket(grid, value, what):
    """Index i with grid[i] <= value <= grid[i + 1], refusing a value outside the grid."""
    if not grid[0] <= value <= grid[-1]:
        raise DevicesError(f"{what} = {value:g} lies outside the measured grid {grid[0]:g} to {grid[-1]:g}")
    return min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)


def interpolate(xs, ys, x, logarithmic):
    """Interpolation in log(x) between the neighbours of x, of log(y) where logarithmic is set."""
    index = bracket(xs, x, "value")
    share = (math.log(x) - math.log(xs[index])) / (math.log(xs[index + 1]) - math.log(xs[index]))
    return blend(ys[index], ys[index + 1], share, logarithmic)


def blend(low, high, share, logarithmic):
    if logarithmic:
        if low <= 0 or high <= 0:
            raise DevicesError(f"cannot interpolate the logarithm of {low:g} and {high:g}")
        return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    return low + share * (high - low)


def lookup(tables, device_type, corner, l, current_density):
    """Every quantity at length l (um) and density (uA/um), interpolated within the measured grid.

    The interpolation runs in log l and log density, and on the logarithm of every
    quantity but vth, because Cgg grows about as l and lambda falls about as 1/l.
    """
    key = (corner, device_type)
    if key not in tables["device"]:
        raise DevicesError(f"no table of {device_type} at corner {corner}")
    by_length = tables["device"][key]
    lengths = sorted(by_length)
    index = bracket(lengths, l, f"{device_type} l")
    low, high = by_length[lengths[index]], by_length[lengths[index + 1]]
    for table in (low, high):
        bracket(table["density"], current_density, f"{device_type} density at l={table['l']:g}")
    share = (math.log(l) - math.log(lengths[index])) / (math.log(lengths[index + 1]) - math.log(lengths[index]))
    result = {}
    for name in QUANTITIES:
        logarithmic = name in LOGARITHMIC
        below = interpolate(low["density"], low[name], current_density, logarithmic)
        above = interpolate(high["density"], high[name], current_density, logarithmic)
        result[name] = blend(below, above, share, logarithmic)
    return result


def mismatch(tables, device_type, w, l):
    """The simulated pair entry of one device size."""
    key = (device_type, w, l)
    if key not in tables["mismatch"]:
        raise DevicesError(f"no mismatch pair of {device_type} {w:g}/{l:g} um")
    return tables["mismatch"][key]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Regenerate blocks/sicell/devices.toml from ngspice runs.")
    parser.add_argument("--work", type=Path, default=Path("build/devices"), help="folder for the run folders")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--quick", action="store_true", help="the tt corner only, without the mismatch pairs")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch seeds per pair")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds per ngspice run")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        text = generate(args.work, args.quick, args.samples, timeout_s=args.timeout)
    except DevicesError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    # Write beside the target and rename, so that a failed run leaves the old table whole
    partial = args.output.with_suffix(".toml.partial")
    partial.write_text(text)
    try:
        load(partial)
    except DevicesError as error:
        partial.unlink()
        print(f"devices: the new table does not read back ({error})", file=sys.stderr)
        return 1
    partial.replace(args.output)
    print(f"devices: wrote {args.output} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
