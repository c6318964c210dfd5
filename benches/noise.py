"""Output noise of the compensated memory cell from trnoise sources sized against .noise."""

import argparse
import math
import os
import re
import shutil
import sys
import time
from collections import namedtuple
from pathlib import Path

from fft import NUMBER, RecordError, check_columns, check_held, held_options, print_figures, read_record, sampling_instants

# fft.py limits numpy's BLAS to one thread before numpy is first imported, so numpy comes after it.
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# The tree's own lizprim goes first, because an installed one may belong to another clone.
sys.path.insert(0, str(ROOT))

from lizprim import spice  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
CELL = "sicell"
LONGEST_STEP_NS = 0.3
BAND_HZ = (1e2, 1e8)
POINTS_PER_DECADE = 10

# A density may stray this far from its fit at any point of the band. PSP's induced gate noise lifts
# the drain current's density toward 100 MHz, by a third in the extracted 6 um bias fingers, and the
# sources stay white, so the bound only catches a density of the wrong shape or scale.
MISFIT = 0.5

# CI's record is short and its figure scatters by a fifth from run to run, which the printed-only
# row allows. 12 held samples should take 4 to 6 min on one core, scaled from 65-period runs.
HELD_SAMPLES = 12

# The whole-cell comparison of make noise-check reads the tracking cell every 20 ns, far apart
# against the 4 ns filter, from 100 ns on. BOUND, the fourth root of 2, lies halfway between
# agreement and a factor of 2 in power on a log scale.
CHECK_STOP_NS = 10000.0
CHECK_FIRST_NS = 100.0
CHECK_SPACING_NS = 20.0
LEAST_CHECK_SAMPLES = 50
BOUND = 2 ** 0.25

# On the sources' step the noise-free cell's held outputs spread by 0.9 nA, because the steps fall
# on the clock alike only every third period. A spread under 5 nA means that no source reached the output.
LEAST_SPREAD_NA = 5.0

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CLOCKS = ("phi1",)

Device = namedtuple("Device", "name nets model parameters")
Cell = namedtuple("Cell", "name ports parameters devices")
Fit = namedtuple("Fit", "white flicker misfit")


# Netlists

def logical_lines(text):
    """Lines with their continuations joined, and without comments or blank lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise RecordError(f"a continuation line opens the netlist: {stripped[:60]!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name=CELL):
    """Ports, .param lines and MOS devices of one subcircuit, refusing any element whose noise no source stands for."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise RecordError(f"the netlist holds {len(starts)} subcircuits {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().split()[0] == ".ends"]
    if not ends:
        raise RecordError(f"subcircuit {name} has no .ends")
    ports = [port.lower() for port in lines[start].split()[2:]]

    # Devices and parameters
    parameters, devices = [], []
    for line in lines[start + 1:ends[0]]:
        fields = line.split()
        kind = fields[0][0].lower()
        if fields[0].lower() == ".param":
            parameters.append(line)
        elif kind == "c":
            continue
        elif kind == "x" and len(fields) >= 6 and fields[5].lower() in MOS_MODELS:
            if any("=" in net for net in fields[1:5]):
                raise RecordError(f"{fields[0]}: fewer than four nets ahead of the model {fields[5]}")
            nets = tuple(net.lower() for net in fields[1:5])
            devices.append(Device(fields[0].lower(), nets, fields[5].lower(), " ".join(fields[6:])))
        else:
            raise RecordError(f"{fields[0]} in {name} is no MOS of the kit and no capacitor, and the bench has no noise source for it")
    if not devices:
        raise RecordError(f"subcircuit {name} holds no MOS")
    return Cell(name, ports, parameters, devices)


def instance(text, cell):
    """Name and nets of the deck's one instance of the cell."""
    found = [line.split() for line in logical_lines(text) if line[0] in "xX" and line.split()[-1].lower() == cell.name]
    if len(found) != 1:
        raise RecordError(f"the deck holds {len(found)} instances of {cell.name}, not one")
    fields = found[0]
    nets = [net.lower() for net in fields[1:-1]]
    if len(nets) != len(cell.ports):
        raise RecordError(f"{fields[0]} connects {len(nets)} nets to the {len(cell.ports)} ports of {cell.name}")
    return fields[0].lower(), dict(zip(cell.ports, nets))


def top_net(net, name, connections):
    """A net of the cell as the top level names it."""
    return connections[net] if net in connections else f"{name}.{net}"


# Simulations

def run_ngspice(folder, deck, timeout):
    """Run one deck in batch mode and give its time in s, refusing a run that ends badly or whose log names an error."""
    started = time.monotonic()
    try:
        spice.run(folder, deck, timeout)
    except spice.SpiceError as error:
        raise RecordError(str(error)) from None
    return time.monotonic() - started


def prepare(folder, header, netlist, clocked=True):
    """The run folder's .spiceinit and the include of the kit, the cell and the clocks."""
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise RecordError(f"the {what} {path} is not a file")
    try:
        spice.prepare(folder)
    except spice.SpiceError as error:
        raise RecordError(str(error)) from None
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", f".param clocked={int(clocked)}"]
    (folder / "noise_cells.spice").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, sources, control, timeout):
    """benches/noise.sp in the run folder under a name of its own, with its sources and analysis."""
    (folder / "noise_sources.spice").write_text(sources)
    (folder / "noise_control.spice").write_text(".control\noption numdgt=15\n" + control.strip() + "\n.endc\n")
    shutil.copy(DECK, folder / f"{name}.sp")
    return run_ngspice(folder, f"{name}.sp", timeout)


def read_raw(path):
    """The vectors of the one real plot in an ASCII raw file, by lower-case name. PSP names two of its
    generators alike, so a name that stands twice is left out rather than read for the other."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise RecordError(f"{path} has no Values section, so it is no ASCII raw file")

    # Header
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", head, re.M))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path} does not give its numbers of variables and points") from None
    if fields.get("Flags", "").strip() != "real":
        raise RecordError(f"{path} holds a plot flagged {fields.get('Flags', 'nothing')!r}, where a real one is read")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2], re.M)
    if len(names) != count:
        raise RecordError(f"{path} names {len(names)} variables where its header gives {count}")

    # Values, each point led by its index
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise RecordError(f"{path} holds {len(tokens)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    if not all(re.fullmatch(NUMBER, token, re.I) for token in tokens):
        raise RecordError(f"{path} holds a value that is not a number")
    values = np.array(tokens, dtype=float).reshape(points, count + 1)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path} holds a value that is not finite")
    names = [name.lower() for name in names]
    return {name: values[:, index + 1] for index, name in enumerate(names) if names.count(name) == 1}


def operating_point(folder, timeout):
    """Node voltages of the deck at its operating point, which is the track phase."""
    run_deck(folder, "noise_op", "", "op\nset filetype=ascii\nwrite noise_op.raw", timeout)
    vectors = read_raw(folder / "noise_op.raw")
    voltages = {name[2:-1]: float(value[0]) for name, value in vectors.items() if name.startswith("v(") and name.endswith(")")}
    voltages["0"] = 0.0
    return voltages


def devices_deck(cell, name, connections, voltages, header):
    """Each device alone with its terminals held at the operating point, its drain current copied into out."""
    lines = [f"Drain-current noise of each device of {cell.name} at its operating point", f".include {Path(header).resolve()}"]
    lines += cell.parameters
    for index, device in enumerate(cell.devices):
        lines.append(f"* {device.name} with drain on {device.nets[0]}")
        for terminal, net in zip("dgsb", device.nets):
            node = top_net(net, name, connections)
            if node not in voltages:
                raise RecordError(f"{device.name}: the operating point gives no voltage of {node}")

            # .noise asks for an input with an AC value, and the first gate serves.
            alternating = " AC 1" if (index, terminal) == (0, "g") else ""
            lines.append(f"V{terminal}{index} {terminal}{index} 0 DC {voltages[node]:.9g}{alternating}")
        lines.append(f"{device.name} d{index} g{index} s{index} b{index} {device.model} {device.parameters}")
        lines.append(f"F{index} 0 out Vd{index} 1")

    # The load is a VCCS, which carries no noise, so that v(out) in V is each drain current in A.
    lines.append("Gout out 0 out 0 1")
    start, stop = BAND_HZ
    lines += [
        ".control",
        "option numdgt=15",
        f"noise v(out) Vg0 dec {POINTS_PER_DECADE} {start:g} {stop:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise_devices.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_spectra(folder, cell, name, connections, voltages, header, timeout):
    """One-sided drain-current density of each device that has a source, in A^2/Hz, with the frequencies."""
    (folder / "noise_devices.sp").write_text(devices_deck(cell, name, connections, voltages, header))
    run_ngspice(folder, "noise_devices.sp", timeout)
    vectors = read_raw(folder / "noise_devices.raw")
    if "frequency" not in vectors:
        raise RecordError("noise_devices.raw holds no frequency")
    spectra = {}
    for device in cell.devices:
        key = f"onoise_n.{device.name}.n{device.model}"
        if key not in vectors:
            raise RecordError(f"noise_devices.raw holds no density of {device.name} ({key})")
        spectra[device.name] = vectors[key] ** 2
    return vectors["frequency"], spectra


# Densities

def fit_density(frequency, density, name="density"):
    """White and 1/f parts of a one-sided density, least squares in relative error.
    The kit's PSP cards set the flicker exponent EF to 1, so the fit and the sources use 1/f."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 4:
        raise RecordError(f"{name}: {frequency.size} frequencies and {density.size} densities, where at least 4 pairs are fitted")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise RecordError(f"{name}: a frequency or density is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{name}: the frequencies are not positive and rising")
    if np.any(density <= 0):
        raise RecordError(f"{name}: the density is not positive at {frequency[np.argmax(density <= 0)]:.4g} Hz")

    # Both parts, or the one part alone where the other comes out negative
    columns = np.stack([1 / density, 1 / (frequency * density)], axis=1)
    candidates = []
    for kept in ([0, 1], [0], [1]):
        solution, *_ = np.linalg.lstsq(columns[:, kept], np.ones(len(density)), rcond=None)
        if np.all(solution >= 0):
            parts = np.zeros(2)
            parts[kept] = solution
            model = parts[0] + parts[1] / frequency
            candidates.append((np.abs(model / density - 1), parts))
    errors, (white, flicker) = min(candidates, key=lambda candidate: candidate[0].max())

    misfit = float(errors.max())
    worst = int(np.argmax(errors))
    if misfit > MISFIT:
        raise RecordError(f"{name}: white plus 1/f misses the density by {misfit:.1%} at {frequency[worst]:.4g} Hz, "
                          f"more than {MISFIT:.0%}")
    return Fit(float(white), float(flicker), misfit)


def trnoise_amplitudes(fit, step):
    """NA and NAMP of a trnoise source of that density at step NT in s. Samples of rms NA at step NT,
    joined linearly, have the one-sided density 2 NA^2 NT, and NAMP with NALPHA = 1 gives NAMP^2 / (pi f)."""
    return math.sqrt(fit.white / (2 * step)), math.sqrt(math.pi * fit.flicker)


def source_lines(cell, name, connections, fits, step):
    """A trnoise source from drain to source of each device, gated by the clock on a switch's gate.
    A switch's noise is a current source's, read across a 1 S VCCS, because ngspice places a trnoise
    voltage source's steps a few fs off those of a current source. Each such pair of breakpoints
    restarts the step from the least, and the run takes five times as long."""
    lines = []
    for device in cell.devices:
        if device.name not in fits:
            continue
        drain, gate, source = (top_net(net, name, connections) for net in device.nets[:3])
        white, flicker = trnoise_amplitudes(fits[device.name], step)
        noise = f"TRNOISE({white:.6g} {step:.6g} 1 {flicker:.6g})"
        label = device.name.replace(".", "_")
        if gate in CLOCKS:
            lines.append(f"Inoise_{label} 0 noise_{label} DC 0 {noise}")
            lines.append(f"Gnoise_{label} noise_{label} 0 noise_{label} 0 1")
            lines.append(f"Bnoise_{label} {drain} {source} I=v(noise_{label})*v({gate})/v(vdd)")
        else:
            lines.append(f"Inoise_{label} {drain} {source} DC 0 {noise}")
    return "\n".join(lines) + "\n"


def size_sources(folder, header, netlist, step, timeout):
    """The noise sources of the cell in the run folder, after the operating point and the devices' .noise."""
    text = Path(netlist).read_text(errors="replace")
    cell = subcircuit(text)
    name, connections = instance(DECK.read_text(), cell)
    voltages = operating_point(folder, timeout)
    frequency, spectra = device_spectra(folder, cell, name, connections, voltages, header, timeout)

    # A device whose drain and source share a net drives no current into the cell.
    fits, table = {}, []
    for device in cell.devices:
        if device.nets[0] == device.nets[2]:
            table.append(f"{device.name} {device.model} drain and source on {device.nets[0]}, no source")
            continue
        fit = fit_density(frequency, spectra[device.name], device.name)
        fits[device.name] = fit
        table.append(f"{device.name} {device.model} white {fit.white:.4e} A^2/Hz flicker {fit.flicker:.4e} A^2 misfit {fit.misfit:.3f}")
    (folder / "noise_fits.txt").write_text("\n".join(table) + "\n")
    return source_lines(cell, name, connections, fits, step)


# Held samples

def held_figures(arguments):
    """Spread and mean of the held outputs in nA, from a record of v(read) in uA."""
    record = read_record(arguments.record)
    check_columns(record, {"--column": arguments.column})
    time_points = record[:, 0]
    instants = sampling_instants(time_points, arguments)
    held = np.interp(instants, time_points, record[:, arguments.column - 1]) * 1e3
    spread = float(np.std(held, ddof=1))
    if spread < LEAST_SPREAD_NA:
        raise RecordError(f"the held outputs spread by {spread:.4g} nA, under {LEAST_SPREAD_NA:g} nA, so no noise source reached the output")
    return {"out_noise_na": spread, "out_mean_na": float(np.mean(held))}


def transient(folder, sources, arguments):
    periods = arguments.lead_periods + arguments.samples
    stop_ns = periods * arguments.period_ns
    # The record is cut to the 1 ns grid, on which every sampling instant lies, from about four points a step.
    control = f"tran 1n {stop_ns:g}n 0 1n\nlinearize v(read)\nwrdata noise.txt v(read)"
    return run_deck(folder, "noise_tran", sources, control, arguments.timeout)


def run(arguments):
    folder = Path(arguments.folder)
    prepare(folder, arguments.header, arguments.netlist)
    sources = size_sources(folder, arguments.header, arguments.netlist, arguments.step_ns * 1e-9, arguments.timeout)
    seconds = transient(folder, sources, arguments)
    arguments.record = folder / "noise.txt"
    figures = held_figures(arguments)
    print(f"noise: transient of {arguments.lead_periods + arguments.samples} periods at a step of {arguments.step_ns:g} ns took {seconds:.0f} s")
    return figures


# Whole-cell comparison

def noise_total(path):
    """onoise_total of a .noise run's log, in the output's unit."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"^onoise_total = ({NUMBER})$", text, re.M | re.I)
    if len(found) != 1:
        raise RecordError(f"{path} prints onoise_total {len(found)} times, not once")
    value = float(found[0])
    if not (math.isfinite(value) and value > 0):
        raise RecordError(f"{path} gives onoise_total = {found[0]}, which is no positive number")
    return value


def compare(sampled, integrated):
    """The ratio of the sampled rms to the .noise integral, refused outside BOUND either way."""
    ratio = sampled / integrated
    if not 1 / BOUND < ratio < BOUND:
        raise RecordError(f"the sampled rms of {sampled:.4g} nA is {ratio:.4f} times the .noise integral of {integrated:.4g} nA, "
                          f"outside {1 / BOUND:.4f} to {BOUND:.4f}")
    return ratio


def check(arguments):
    """The tracking cell's sampled rms against the .noise integral of the same deck."""
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, arguments.header, arguments.netlist, clocked=False)
    sources = size_sources(folder, arguments.header, arguments.netlist, arguments.step_ns * 1e-9, arguments.timeout)
    stop = arguments.stop_ns * 1e-9
    run_deck(folder, "check_tran", sources, f"tran 1n {stop:g} 0 1n\nwrdata check.txt v(read)", arguments.timeout)
    record = read_record(folder / "check.txt")
    instants = np.arange(CHECK_FIRST_NS, arguments.stop_ns, CHECK_SPACING_NS) * 1e-9
    sampled = float(np.std(np.interp(instants, record[:, 0], record[:, 1]), ddof=1)) * 1e3

    # The integral starts at the record's own lowest frequency, since its mean is removed.
    low = 1 / (stop - CHECK_FIRST_NS * 1e-9)
    run_deck(folder, "check_noise", "", f"noise v(read) Iin dec 20 {low:.6g} 10G\nprint onoise_total", arguments.timeout)
    integrated = noise_total(folder / "check_noise.log") * 1e3
    ratio = compare(sampled, integrated)
    return {"sampled_rms_na": sampled, "noise_integral_na": integrated, "ratio": ratio, "samples": float(len(instants))}


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    simulate = commands.add_parser("run", help="size the sources, simulate and print the figures")
    simulate.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    simulate.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default $SIGNOFF_HEADER)")
    simulate.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell (default $SIGNOFF_NETLIST)")
    simulate.add_argument("--step-ns", type=float, default=LONGEST_STEP_NS, help="NT of the noise sources")
    simulate.add_argument("--timeout", type=float, default=3600, help="longest ngspice run, in s")
    read = commands.add_parser("held", help="print the figures of a record of v(read)")
    read.add_argument("record", help="wrdata file of v(read)")
    for command in (simulate, read):
        held_options(command, samples=HELD_SAMPLES, instant_ns=940.0, lead_periods=1, spectrum=False)
        command.add_argument("--column", type=int, default=2, help="1-based value column of v(read)")
    compared = commands.add_parser("check", help="compare the tracking cell's sampled rms with its .noise integral")
    compared.add_argument("--folder", required=True, help="run folder")
    compared.add_argument("--header", required=True, help="models and corner")
    compared.add_argument("--netlist", required=True, help="the cell")
    compared.add_argument("--step-ns", type=float, default=LONGEST_STEP_NS, help="NT of the noise sources")
    compared.add_argument("--stop-ns", type=float, default=CHECK_STOP_NS, help="length of the transient")
    compared.add_argument("--timeout", type=float, default=3600, help="longest ngspice run, in s")
    arguments = parser.parse_args(argv)

    if arguments.command == "check":
        count = len(np.arange(CHECK_FIRST_NS, arguments.stop_ns, CHECK_SPACING_NS))
        if count < LEAST_CHECK_SAMPLES:
            parser.error(f"--stop-ns {arguments.stop_ns:g} gives {count} samples, fewer than {LEAST_CHECK_SAMPLES}")
    else:
        check_held(parser, arguments)
    if arguments.command == "run":
        for option in ("folder", "header", "netlist"):
            if not getattr(arguments, option):
                parser.error(f"--{option} is not given and its signoff variable is not set")
    if arguments.command != "held" and not 0 < arguments.step_ns <= LONGEST_STEP_NS:
        parser.error(f"--step-ns must lie above 0 and at most {LONGEST_STEP_NS:g} ns")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    measure = {"run": run, "held": held_figures, "check": check}[arguments.command]
    return print_figures("noise", measure, arguments)


if __name__ == "__main__":
    sys.exit(main())
