import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from fft import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "noise_header_tt.spice"
SCHEMATIC = ROOT / "build" / "xschem" / "sicell.spice"
STEP = 0.3e-9

# A white level and a 1/f level with a corner of 200 kHz, as in the cell's devices
WHITE = 5e-24
FLICKER = 1e-18
FREQUENCY = np.logspace(2, 8, 61)

PERIOD = 1e-6
LEAD = 1
SAMPLES = noise.HELD_SAMPLES
# Held outputs in nA about a mean of -80 nA, whose spread is exactly SPREAD_NA
SPREAD_NA = 40.0
MEAN_NA = -80.0

# One device's source against its .noise density, where the density is white. The bound lies
# halfway between agreement and a factor of 2 in power on a log scale.
DEVICE = "xmn0"
DEVICE_BAND = (5e6, 30e6)
DEVICE_BOUND = 2 ** 0.5
DEVICE_RECORD = 20e-6
SEED = 5


def script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def figures(*arguments):
    result = script(*arguments)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert list(found) == ["out_noise_na", "out_mean_na"]
    return {name: float(value) for name, value in found.items()}


def refused(*arguments, says):
    result = script(*arguments)
    assert result.returncode != 0, result.stdout
    assert "out_noise_na" not in result.stdout
    assert says in result.stderr, result.stderr


# Density fit

@pytest.mark.parametrize("white, flicker", [(WHITE, 0.0), (0.0, FLICKER), (WHITE, FLICKER)], ids=["white", "flicker", "both"])
def test_fit_recovers_a_synthetic_density(white, flicker):
    fit = noise.fit_density(FREQUENCY, white + flicker / FREQUENCY)
    assert fit.white == pytest.approx(white, rel=1e-9, abs=1e-9 * WHITE)
    assert fit.flicker == pytest.approx(flicker, rel=1e-9, abs=1e-9 * FLICKER)
    assert fit.misfit < 1e-9


def bumped(bump, at):
    density = WHITE + FLICKER / FREQUENCY
    density[at] *= 1 + bump
    return density


def misfit_of(bump, at):
    try:
        return noise.fit_density(FREQUENCY, bumped(bump, at)).misfit
    except RecordError:
        return math.inf


@pytest.mark.parametrize("at", [0, -1], ids=["lowest", "highest"])
def test_misfit_is_the_worst_point_at_either_end(at):
    fit = noise.fit_density(FREQUENCY, bumped(0.2, at))
    model = fit.white + fit.flicker / FREQUENCY
    errors = np.abs(model / bumped(0.2, at) - 1)
    assert int(np.argmax(errors)) == (len(FREQUENCY) - 1 if at == -1 else 0)
    assert fit.misfit == pytest.approx(errors.max(), rel=1e-12)


@pytest.mark.parametrize("at", [0, -1], ids=["lowest", "highest"])
def test_misfit_either_side_of_its_bound(at):
    # The bump whose misfit is the bound, by bisection, since the fit moves with the bump
    low, high = 0.0, 10.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if misfit_of(middle, at) < noise.MISFIT else (low, middle)
    assert misfit_of(low * 0.999, at) < noise.MISFIT
    with pytest.raises(RecordError, match=r"misses the density by 5\d\.\d% at (100|1e\+08) Hz, more than 50%"):
        noise.fit_density(FREQUENCY, bumped(high * 1.001, at), "x1")


@pytest.mark.parametrize("change, says", [
    (lambda f, s: (f, np.where(np.arange(len(s)) == 7, np.nan, s)), "not finite"),
    (lambda f, s: (f, np.where(np.arange(len(s)) == 10, -s, s)), "not positive at 1000 Hz"),
    (lambda f, s: (f, np.where(np.arange(len(s)) == 10, 0.0, s)), "not positive at 1000 Hz"),
    (lambda f, s: (f[::-1], s[::-1]), "not positive and rising"),
    (lambda f, s: (f, s[:-1]), "61 frequencies and 60 densities"),
    (lambda f, s: (f[:3], s[:3]), "at least 4 pairs"),
    (lambda f, s: (f, s * (1 + 0.9 * np.sin(np.arange(len(s))))), "misses the density"),
], ids=["nan", "negative", "zero", "falling", "short", "three-points", "ragged"])
def test_garbled_density_fails(change, says):
    frequency, density = change(FREQUENCY, WHITE + FLICKER / FREQUENCY)
    with pytest.raises(RecordError, match=re.escape(says)):
        noise.fit_density(frequency, density)


def raw_text(names, rows, flags="real"):
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_raw_file_reads_its_vectors_and_leaves_out_a_doubled_name(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(raw_text(["frequency", "onoise_n.x1.nsg13_lv_nmos", "flicker", "flicker"], [[1.0, 2.0, 3.0, 4.0], [10.0, 5.0, 6.0, 7.0]]))
    vectors = noise.read_raw(path)
    assert sorted(vectors) == ["frequency", "onoise_n.x1.nsg13_lv_nmos"]
    assert list(vectors["onoise_n.x1.nsg13_lv_nmos"]) == [2.0, 5.0]


@pytest.mark.parametrize("text, says", [
    (raw_text(["frequency", "a"], [[1.0, 2.0], [10.0, 3.0]]).replace("No. Points: 2", "No. Points: 3"), "holds 6 numbers where 3 points of 2 variables need 9"),
    (raw_text(["frequency", "a"], [[1.0, 2.0], [10.0, 3.0]]).replace("\t3.0", "\tthree"), "not a number"),
    (raw_text(["frequency", "a"], [[1.0, 2.0], [10.0, float("nan")]]), "not finite"),
    (raw_text(["frequency", "a"], [[1.0, 2.0]], flags="complex"), "flagged 'complex'"),
    (raw_text(["frequency", "a"], [[1.0, 2.0]]).replace("Values:\n", ""), "no Values section"),
    (raw_text(["frequency", "a"], [[1.0, 2.0]]).replace("No. Variables: 2", "No. Variables: 3"), "names 2 variables where its header gives 3"),
], ids=["short", "word", "nan", "complex", "no-values", "count"])
def test_garbled_raw_file_fails(tmp_path, text, says):
    path = tmp_path / "case.raw"
    path.write_text(text)
    with pytest.raises(RecordError, match=re.escape(says)):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        noise.read_raw(tmp_path / "none.raw")


# trnoise mapping, measured on a source into a 1 S VCCS

@pytest.fixture(scope="module")
def trnoise_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapping")
    white = noise.trnoise_amplitudes(noise.Fit(WHITE, 0.0, 0.0), STEP)
    flicker = noise.trnoise_amplitudes(noise.Fit(0.0, FLICKER, 0.0), STEP)
    deck = "\n".join([
        "trnoise into a noiseless load",
        f"Iwhite 0 white DC 0 TRNOISE({white[0]:.6g} {STEP:g} 0 0)",
        "Gwhite white 0 white 0 1",
        f"Iflicker 0 flicker DC 0 TRNOISE(0 {STEP:g} 1 {flicker[1]:.6g})",
        "Gflicker flicker 0 flicker 0 1",
        ".control",
        "option numdgt=15",
        "tran 1n 65u 0 1n",
        "wrdata mapping.txt v(white) v(flicker)",
        ".endc",
        ".end",
    ])
    (folder / "mapping.sp").write_text(deck + "\n")
    noise.run_ngspice(folder, "mapping.sp", 120)
    return np.loadtxt(folder / "mapping.txt")


def one_sided(values, segment=4096):
    """Averaged periodogram with a Hann window of samples at STEP, in unit^2/Hz."""
    count = len(values) // segment
    blocks = values[:count * segment].reshape(count, segment)
    blocks = blocks - blocks.mean(axis=1, keepdims=True)
    window = np.hanning(segment)
    power = (np.abs(np.fft.rfft(blocks * window, axis=1)) ** 2).mean(axis=0)
    return np.fft.rfftfreq(segment, STEP), power * 2 * STEP / np.sum(window ** 2)


def grid(record, column):
    """The source's own samples, at each multiple of its step, where ngspice puts a breakpoint."""
    time = record[:, 0]
    instants = np.arange(1, int(time[-1] / STEP)) * STEP
    return np.interp(instants, time, record[:, column])


def test_white_amplitude_gives_the_density_asked_for(trnoise_record):
    frequency, density = one_sided(grid(trnoise_record, 1))
    band = (frequency > 1e6) & (frequency < 5e8)
    assert np.mean(density[band]) == pytest.approx(WHITE, rel=0.05)


def test_flicker_amplitude_gives_the_density_asked_for(trnoise_record):
    frequency, density = one_sided(grid(trnoise_record, 3))
    band = (frequency > 1e6) & (frequency < 3e7)
    assert np.mean(density[band] * frequency[band]) == pytest.approx(FLICKER, rel=0.15)


# Held samples

def write_record(path, held_na, lead=LEAD, step=5e-9):
    """A record of v(read) in uA at a fixed step, which holds each value from 500 ns of its period and sits at 0 before."""
    periods = lead + len(held_na)
    time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = time - np.floor(time / PERIOD + 1e-9) * PERIOD
    index = np.minimum(np.floor(time / PERIOD + 1e-9).astype(int), periods - 1) - lead
    values = np.where((phase >= 500e-9) & (index >= 0), np.array(held_na)[np.clip(index, 0, None)] * 1e-3, 0.0)
    path.write_text("".join(f"{t:.15e} {v:.15e}\n" for t, v in zip(time, values)))
    return path


def held(spread=SPREAD_NA, samples=SAMPLES):
    # Alternate signs about the mean, so that the spread with one degree of freedom taken is exactly known
    signs = np.array([1.0 if k % 2 else -1.0 for k in range(samples)])
    scale = spread * math.sqrt((samples - 1) / samples)
    return MEAN_NA + scale * signs


def test_held_samples_give_their_spread_and_mean(tmp_path):
    measured = figures("held", write_record(tmp_path / "record.txt", held()))
    assert measured["out_noise_na"] == pytest.approx(SPREAD_NA, abs=1e-3)
    assert measured["out_mean_na"] == pytest.approx(MEAN_NA, abs=1e-3)


@pytest.mark.parametrize("first", [1.0, -1.0], ids=["high-first", "low-first"])
def test_unequal_held_samples_in_either_order(tmp_path, first):
    values = MEAN_NA + first * np.array([30.0, -10.0, 5.0, -25.0] * (SAMPLES // 4))
    measured = figures("held", write_record(tmp_path / "record.txt", values))
    assert measured["out_noise_na"] == pytest.approx(np.std(values, ddof=1), abs=1e-3)
    assert measured["out_mean_na"] == pytest.approx(np.mean(values), abs=1e-3)


def test_lead_in_is_not_read(tmp_path):
    values = held()
    path = write_record(tmp_path / "record.txt", np.concatenate(([5000.0], values)), lead=0)
    assert figures("held", path) == figures("held", write_record(tmp_path / "plain.txt", values))


@pytest.mark.parametrize("spread, passes", [(noise.LEAST_SPREAD_NA * 1.01, True), (noise.LEAST_SPREAD_NA * 0.99, False)])
def test_spread_either_side_of_the_least(tmp_path, spread, passes):
    path = write_record(tmp_path / "record.txt", held(spread))
    if passes:
        assert figures("held", path)["out_noise_na"] == pytest.approx(spread, rel=1e-4)
    else:
        refused("held", path, says="so no noise source reached the output")


@pytest.mark.parametrize("samples, says", [
    (SAMPLES - 1, f"holds {SAMPLES - 1} samples after 1 lead-in periods, too short for {SAMPLES}"),
    (SAMPLES + 1, f"holds {SAMPLES + 1} samples after 1 lead-in periods, not {SAMPLES}"),
])
def test_record_of_the_wrong_length_fails(tmp_path, samples, says):
    refused("held", write_record(tmp_path / "record.txt", held(samples=samples)), says=says)


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[:5] + ["0.1 nan"] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + ["garbled"] + lines[6:], "not a line of numbers"),
    (lambda lines: [], "is empty"),
], ids=["nan", "garbled", "empty"])
def test_garbled_record_fails(tmp_path, change, says):
    path = write_record(tmp_path / "record.txt", held())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    refused("held", path, says=says)


def test_missing_record_fails(tmp_path):
    refused("held", tmp_path / "none.txt", says="cannot read")


# Runs that fail

def test_step_either_side_of_the_longest(tmp_path):
    options = ["run", "--folder", tmp_path, "--header", HEADER, "--netlist", SCHEMATIC]
    assert noise.parse([*map(str, options), "--step-ns", "0.3"]).step_ns == 0.3
    refused(*options, "--step-ns", "0.31", says="--step-ns must lie above 0 and at most 0.3 ns")


def test_failed_ngspice_run_fails(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make netlists"
    refused("run", "--folder", tmp_path, "--header", CASES / "noise_header_nokit.spice", "--netlist", SCHEMATIC,
            says="ngspice failed on noise_op.sp")


def test_cell_with_a_resistor_fails(tmp_path):
    refused("run", "--folder", tmp_path, "--header", HEADER, "--netlist", CASES / "noise_resistor.spice",
            says="R1 in sicell is no MOS of the kit and no capacitor")


def test_missing_netlist_fails(tmp_path):
    refused("run", "--folder", tmp_path, "--header", HEADER, "--netlist", tmp_path / "none.spice", says="is not a file")


def test_sources_gate_the_switches_and_leave_out_devices_on_one_net():
    cell = noise.subcircuit(SCHEMATIC.read_text())
    name, connections = noise.instance(noise.DECK.read_text(), cell)
    fits = {device.name: noise.Fit(WHITE, FLICKER, 0.0) for device in cell.devices if device.nets[0] != device.nets[2]}
    lines = noise.source_lines(cell, name, connections, fits, STEP).splitlines()
    assert len([line for line in lines if line.startswith("Inoise_")]) == len(fits)
    assert "Inoise_xmn2c o x1.dmn2 DC 0 TRNOISE" in "\n".join(lines)
    assert "Bnoise_xmsmn1n x1.g0 x1.gmn1 I=v(noise_xmsmn1n)*v(phi1)/v(vdd)" in lines
    assert not [line for line in lines if "xmnadl" in line]


# One device: its source against its .noise density

def agrees(ratio):
    return 1 / DEVICE_BOUND < ratio < DEVICE_BOUND


@pytest.fixture(scope="module")
def device_source(tmp_path_factory):
    """The product's source line for one device, and the device's own .noise density in the band."""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make netlists"
    folder = tmp_path_factory.mktemp("device")
    noise.prepare(folder, HEADER, SCHEMATIC)
    cell = noise.subcircuit(SCHEMATIC.read_text())
    name, connections = noise.instance(noise.DECK.read_text(), cell)
    voltages = noise.operating_point(folder, 120)
    frequency, spectra = noise.device_spectra(folder, cell, name, connections, voltages, HEADER, 120)
    fit = noise.fit_density(frequency, spectra[DEVICE], DEVICE)
    line = noise.source_lines(cell, name, connections, {DEVICE: fit}, STEP).strip()
    found = re.fullmatch(rf"Inoise_{DEVICE} \S+ \S+ DC 0 TRNOISE\(({noise.NUMBER}) ({noise.NUMBER}) 1 ({noise.NUMBER})\)", line)
    assert found, line
    band = (frequency >= DEVICE_BAND[0]) & (frequency <= DEVICE_BAND[1])
    return folder, float(found[1]), float(found[2]), float(np.mean(spectra[DEVICE][band]))


def source_density(folder, amplitude, step, name):
    """Mean density in the band of a white source of that amplitude and step into a noiseless load.
    trrandom repeats under .option seed where trnoise does not, so its white part is drawn with
    trrandom, which holds each value for its step. The samples are read in the middle of each step."""
    deck = "\n".join([
        "One device's white source into a noiseless load",
        f".option seed={SEED}",
        f"Isource 0 out DC 0 TRRANDOM(2 {step:.6g} 0 {amplitude:.6g} 0)",
        "Gload out 0 out 0 1",
        ".control",
        "option numdgt=15",
        f"tran 1n {DEVICE_RECORD:g} 0 {step:.6g}",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
    ])
    (folder / f"{name}.sp").write_text(deck + "\n")
    noise.run_ngspice(folder, f"{name}.sp", 120)
    record = np.loadtxt(folder / f"{name}.txt")
    instants = (np.arange(int(record[-1, 0] / step) - 1) + 0.5) * step
    frequency, density = one_sided(np.interp(instants, record[:, 0], record[:, 1]))
    band = (frequency >= DEVICE_BAND[0]) & (frequency <= DEVICE_BAND[1])
    return float(np.mean(density[band]))


def test_device_source_gives_its_noise_density(device_source):
    folder, white, step, expected = device_source
    assert step == pytest.approx(STEP, rel=1e-6)
    ratio = source_density(folder, white, step, "nominal") / expected
    print(f"{DEVICE}: source {ratio:.4f} times its .noise density of {expected:.4e} A^2/Hz")
    assert agrees(ratio), ratio


@pytest.mark.parametrize("target, passes", [
    (DEVICE_BOUND * 1.01, False), (DEVICE_BOUND / 1.01, True),
    (1 / DEVICE_BOUND / 1.01, False), (1 / DEVICE_BOUND * 1.01, True),
], ids=["above", "inside-above", "below", "inside-below"])
def test_device_source_either_side_of_the_bound(device_source, target, passes):
    """The source is scaled so that its density lands just past or just inside the bound. The same
    seed draws the same values, so the density scales exactly with the square of the amplitude."""
    folder, white, step, expected = device_source
    ratio = source_density(folder, white, step, "nominal") / expected
    scale = math.sqrt(target / ratio)
    scaled = source_density(folder, white * scale, step, f"scaled_{target:.4f}") / expected
    assert scaled == pytest.approx(target, rel=1e-4)
    assert agrees(scaled) is passes


# Whole-cell comparison of make noise-check

@pytest.mark.parametrize("ratio, passes", [
    (noise.BOUND * 1.001, False), (noise.BOUND / 1.001, True),
    (1 / noise.BOUND / 1.001, False), (1 / noise.BOUND * 1.001, True),
], ids=["above", "inside-above", "below", "inside-below"])
def test_cell_ratio_either_side_of_the_bound(ratio, passes):
    if passes:
        assert noise.compare(50.0 * ratio, 50.0) == pytest.approx(ratio)
    else:
        with pytest.raises(RecordError, match="times the .noise integral"):
            noise.compare(50.0 * ratio, 50.0)


@pytest.mark.parametrize("sampled, integrated", [(100.0, 50.0), (50.0, 100.0)], ids=["sampled-high", "sampled-low"])
def test_factor_of_two_either_way_fails(sampled, integrated):
    with pytest.raises(RecordError, match="outside"):
        noise.compare(sampled, integrated)


def test_noise_total_is_read_from_the_log(tmp_path):
    path = tmp_path / "check_noise.log"
    path.write_text("Circuit: case\nonoise_total = 5.137000e-08\nDone\n")
    assert noise.noise_total(path) == pytest.approx(5.137e-8)


@pytest.mark.parametrize("text, says", [
    ("Done\n", "prints onoise_total 0 times"),
    ("onoise_total = 5e-08\nonoise_total = 6e-08\n", "prints onoise_total 2 times"),
    ("onoise_total = five\n", "prints onoise_total 0 times"),
    ("onoise_total = nan\n", "no positive number"),
    ("onoise_total = 0\n", "no positive number"),
], ids=["missing", "twice", "garbled", "nan", "zero"])
def test_garbled_noise_log_fails(tmp_path, text, says):
    path = tmp_path / "check_noise.log"
    path.write_text(text)
    with pytest.raises(RecordError, match=says):
        noise.noise_total(path)


def test_missing_noise_log_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        noise.noise_total(tmp_path / "none.log")


def test_check_samples_either_side_of_the_least(tmp_path):
    options = ["check", "--folder", tmp_path, "--header", HEADER, "--netlist", SCHEMATIC]
    assert noise.parse([*map(str, options), "--stop-ns", "1100"]).stop_ns == 1100
    refused(*options, "--stop-ns", "1080", says="gives 49 samples, fewer than 50")
