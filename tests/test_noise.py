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
SAMPLES = 64
# Held outputs in nA about a mean of -80 nA, whose spread is exactly SPREAD_NA
SPREAD_NA = 40.0
MEAN_NA = -80.0

# The one-point comparison reads the static cell every 20 ns, far apart against the 4 ns filter,
# from 100 ns to 10 us. Its rms must lie within a factor of BOUND of the .noise integral (see the test).
STATIC_STOP = 10e-6
STATIC_FIRST = 100e-9
STATIC_SPACING = 20e-9
BOUND = 2 ** 0.25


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
    (SAMPLES - 1, "holds 63 samples after 1 lead-in periods, too short for 64"),
    (SAMPLES + 1, "holds 65 samples after 1 lead-in periods, not 64"),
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


# One point: the static cell's sampled rms against the .noise of the same deck

def test_static_rms_agrees_with_the_noise_integral(tmp_path):
    """With phi1 held high, samples 20 ns apart are independent (the 4 ns filter and the cell's loop
    decorrelate them), so the rms of N of them spreads by 1 / sqrt(2 N), 3.2 % for 495. BOUND, the
    fourth root of 2, lies halfway between agreement and a factor of 2 in power on a log scale,
    5.4 sigma from each. trnoise takes no seed, so this is the margin that keeps the case steady."""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: make netlists"
    noise.prepare(tmp_path, HEADER, SCHEMATIC, clocked=False)
    sources = noise.size_sources(tmp_path, HEADER, SCHEMATIC, STEP, 600)
    noise.run_deck(tmp_path, "static_tran", sources, f"tran 1n {STATIC_STOP:g} 0 1n\nwrdata static.txt v(read)", 600)
    record = np.loadtxt(tmp_path / "static.txt")
    instants = np.arange(STATIC_FIRST, STATIC_STOP, STATIC_SPACING)
    sampled = np.std(np.interp(instants, record[:, 0], record[:, 1]), ddof=1) * 1e3

    # The integral starts at the record's own lowest frequency, since its mean is removed.
    low = 1 / (STATIC_STOP - STATIC_FIRST)
    noise.run_deck(tmp_path, "static_noise", "", f"noise v(read) Iin dec 20 {low:.6g} 10G\nprint onoise_total", 120)
    found = re.findall(rf"^onoise_total = ({noise.NUMBER})$", (tmp_path / "static_noise.log").read_text(), re.M)
    assert len(found) == 1, "the .noise run printed no onoise_total"
    integrated = float(found[0]) * 1e3

    print(f"sampled rms {sampled:.2f} nA from {len(instants)} samples, .noise integral {integrated:.2f} nA")
    assert 1 / BOUND < sampled / integrated < BOUND, (sampled, integrated)
