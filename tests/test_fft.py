import cmath
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from post_scripts import PostScript, thd

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "si_memory.limits.toml"
TRANSISTOR_RECORD = Path(__file__).parent / "fixtures" / "model" / "fft" / "tt" / "fft.txt"

PERIOD = 1e-6
LEAD = 8
CYCLES = 13
AMPLITUDE = 10e-6
BIAS = 20e-6
TRACK = -5e-6
# phi1 falls here in each period, and the cell holds the input it had then
HOLD = 450e-9

# Harmonic levels in dBc, with phases, for the two cells. Harmonics 5 and 10 fold
# past Nyquist in the short form (to bins 63 and 2), so THD also checks the folding.
CELL = {2: (-60.0, 0.7), 3: (-70.0, 2.1), 5: (-80.0, 1.3), 10: (-85.0, 0.2)}
BASIC = {2: (-50.0, 1.9), 3: (-65.0, 0.4), 4: (-75.0, 2.8)}


def held_values(harmonics, periods, samples, cycles=CYCLES, amplitude=AMPLITUDE, bias=BIAS, gain=1.0, shift=0.0):
    """i(vo) of a cell that sinks gain times the input that it held, with harmonics and a phase shift in radians."""
    values = []
    for period in range(periods):
        angle = 2 * math.pi * cycles * (period + HOLD / PERIOD) / samples + shift
        sunk = bias + gain * amplitude * math.sin(angle)
        for order, (dbc, phase) in harmonics.items():
            sunk += gain * amplitude * 10 ** (dbc / 20) * math.sin(order * angle + phase)
        values.append(-sunk)
    return values


def write_record(path, cells, samples=128, periods=None):
    """A wrdata record of outputs that sit at TRACK until 450 ns of each period and hold their value from 500 ns."""
    periods = LEAD + samples if periods is None else periods
    lines = []
    for period in range(periods):
        start = period * PERIOD
        for offset, pick in ((1e-9 if period else 0.0, False), (450e-9, False), (500e-9, True), (PERIOD, True)):
            columns = []
            for values in cells:
                columns += [start + offset, values[period] if pick else TRACK]
            lines.append("".join(f"{value: .8e} " for value in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def record(tmp_path, cell=CELL, basic=BASIC, samples=128, gain=1.0, shift=0.0, **values):
    periods = LEAD + samples
    cells = [held_values(cell, periods, samples, gain=gain, shift=shift, **values), held_values(basic, periods, samples, **values)]
    return write_record(tmp_path / "record.txt", cells, samples)


post = PostScript("fft.py", ["thd_db", "hd2_dbc", "hd3_dbc", "basic_thd_db", "basic_hd2_dbc", "basic_hd3_dbc", "hd2_below_basic_db",
                             "gain_error_pct"])
run, figures, refused = post.run, post.figures, post.refused



def limit(name, bound):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec[bound] for spec in specs if spec["name"] == name)


@pytest.mark.parametrize("samples", [128, 512])
def test_known_harmonics_are_recovered(tmp_path, samples):
    measured = figures(record(tmp_path, samples=samples), "--samples", str(samples))
    expected = {
        "thd_db": thd(CELL), "hd2_dbc": -60.0, "hd3_dbc": -70.0,
        "basic_thd_db": thd(BASIC), "basic_hd2_dbc": -50.0, "basic_hd3_dbc": -65.0,
        "hd2_below_basic_db": 10.0,
    }
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, abs=0.1), name


def test_swapped_cells_swap_the_figures(tmp_path):
    periods = LEAD + 128
    cell, basic = held_values(CELL, periods, 128), held_values(BASIC, periods, 128)
    swapped = write_record(tmp_path / "swapped.txt", [basic, cell])

    measured = figures(swapped)
    assert measured["hd2_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert measured["basic_hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert measured["hd2_below_basic_db"] == pytest.approx(-10.0, abs=0.1)

    measured = figures(swapped, "--cell-column", "4", "--basic-column", "2")
    assert measured["hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert measured["hd2_below_basic_db"] == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("margin", [0.05, -0.05])
def test_hd2_improvement_either_side_of_the_limit(tmp_path, margin):
    minimum = limit("hd2_below_basic", "min")
    cell = {2: (BASIC[2][0] - minimum - margin, 0.7), 3: (-70.0, 2.1)}
    measured = figures(record(tmp_path, cell=cell))
    assert measured["hd2_below_basic_db"] == pytest.approx(minimum + margin, abs=0.01)
    assert (measured["hd2_below_basic_db"] >= minimum) == (margin > 0)


@pytest.mark.parametrize("margin", [0.05, -0.05])
def test_thd_either_side_of_the_limit(tmp_path, margin):
    maximum = limit("thd", "max")
    level = maximum + margin
    cell = {2: (level + 10 * math.log10(0.8), 0.7), 3: (level + 10 * math.log10(0.2), 2.1)}
    measured = figures(record(tmp_path, cell=cell))
    assert measured["thd_db"] == pytest.approx(level, abs=0.01)
    assert (measured["thd_db"] <= maximum) == (margin < 0)


def test_hd2_matches_a_direct_dft(tmp_path):
    periods = LEAD + 128
    cell, basic = held_values(CELL, periods, 128), held_values(BASIC, periods, 128)
    measured = figures(write_record(tmp_path / "record.txt", [cell, basic]))

    # Single bins summed directly over the held samples
    held = cell[LEAD:]

    def magnitude(index):
        return abs(sum(value * cmath.exp(-2j * math.pi * index * k / 128) for k, value in enumerate(held)))

    direct = 20 * math.log10(magnitude(2 * CYCLES) / magnitude(CYCLES))
    assert direct == pytest.approx(-60.0, abs=0.01)
    assert measured["hd2_dbc"] == pytest.approx(direct, abs=0.01)


@pytest.mark.parametrize("samples, says", [(127, "too short"), (129, "wrong length")])
def test_wrong_length_fails(tmp_path, samples, says):
    periods = LEAD + samples
    cells = [held_values(CELL, periods, 128), held_values(BASIC, periods, 128)]
    refused(write_record(tmp_path / "record.txt", cells, periods=periods), says=says)


def test_long_record_read_as_short_form_fails(tmp_path):
    refused(record(tmp_path, samples=512), says="wrong length")


def test_single_scale_record_fails(tmp_path):
    path = record(tmp_path)
    lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    refused(path, says="3 columns")


def test_complex_vector_fails(tmp_path):
    path = record(tmp_path)
    lines = [" ".join(line.split()[:2] + ["0.0"] + line.split()[2:] + ["0.0"]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    refused(path, says="not the time of column 1")


def test_time_not_increasing_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    time = lines[300].split()[0]
    lines[301] = " ".join(time if index % 2 == 0 else field for index, field in enumerate(lines[301].split()))
    path.write_text("\n".join(lines) + "\n")
    refused(path, says="time does not increase at line 302")


def test_record_starting_late_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[4 * LEAD + 3:]) + "\n")
    refused(path, says="after the first sampling instant")


@pytest.mark.parametrize("options, says", [
    (["--instant-ns", "300"], "no signal"),
    (["--lead-periods", "7"], "holds 129 samples after 7 lead-in periods"),
    (["--lead-periods", "9"], "holds 127 samples after 9 lead-in periods"),
])
def test_sampling_options_are_honoured(tmp_path, options, says):
    refused(record(tmp_path), *options, says=says)


def test_no_signal_fails(tmp_path):
    refused(record(tmp_path, amplitude=0.0), says="no signal")


@pytest.mark.parametrize("amplitude, passes", [(1.1e-9, True), (0.9e-9, False)])
def test_signal_either_side_of_the_floor(tmp_path, amplitude, passes):
    path = record(tmp_path, amplitude=amplitude)
    if passes:
        assert figures(path)["hd2_dbc"] == pytest.approx(-60.0, abs=0.1)
    else:
        refused(path, says="no signal")


@pytest.mark.parametrize("level, passes", [(-0.1, True), (0.1, False)])
def test_harmonic_either_side_of_the_fundamental(tmp_path, level, passes):
    path = record(tmp_path, cell={2: (level, 0.7)})
    if passes:
        assert figures(path)["hd2_dbc"] == pytest.approx(level, abs=0.01)
    else:
        refused(path, says="stronger than the fundamental")


def test_record_of_other_cycles_fails(tmp_path):
    refused(record(tmp_path, cycles=12.4), says="bin 12 is stronger than the fundamental in bin 13")
    refused(record(tmp_path, cycles=12), says="no signal")


@pytest.mark.parametrize("cycles, samples, says", [
    (2, 15, "harmonics 7 and 8 of 2 cycles in 15 samples share bin 1"),
    (16, 128, "harmonic 4 of 16 cycles in 128 samples falls on the Nyquist bin"),
    (128, 128, "harmonic 1 of 128 cycles in 128 samples falls on the DC bin"),
])
def test_harmonics_sharing_a_bin_fail(tmp_path, cycles, samples, says):
    refused(record(tmp_path), "--cycles", str(cycles), "--samples", str(samples), says=says)


def test_same_column_for_both_cells_fails(tmp_path):
    result = run(record(tmp_path), "--basic-column", "2")
    assert result.returncode != 0 and result.stdout == ""
    assert "same column" in result.stderr


# Gain of the compensated cell

@pytest.mark.parametrize("samples", [128, 512])
@pytest.mark.parametrize("gain", [1.003, 0.995])
def test_known_gain_is_recovered(tmp_path, samples, gain):
    measured = figures(record(tmp_path, samples=samples, gain=gain), "--samples", str(samples))
    assert measured["gain_error_pct"] == pytest.approx((gain - 1) * 100, abs=1e-4)
    assert measured["hd2_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_gain_is_read_from_the_cell_column_in_either_order(tmp_path):
    periods = LEAD + 128
    cell = held_values(CELL, periods, 128, gain=1.003)
    basic = held_values(BASIC, periods, 128, gain=0.95)
    assert figures(write_record(tmp_path / "record.txt", [cell, basic]))["gain_error_pct"] == pytest.approx(0.3, abs=1e-4)

    swapped = write_record(tmp_path / "swapped.txt", [basic, cell])
    assert figures(swapped)["gain_error_pct"] == pytest.approx(-5.0, abs=1e-4)
    assert figures(swapped, "--cell-column", "4", "--basic-column", "2")["gain_error_pct"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("gain, shift", [(-1.0, 0.0), (1.0, math.pi)])
def test_inverted_output_has_a_negative_gain(tmp_path, gain, shift):
    measured = figures(record(tmp_path, gain=gain, shift=shift))
    assert measured["gain_error_pct"] == pytest.approx(-200.0, abs=1e-4)
    assert measured["hd2_dbc"] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("degrees, gain_error_pct", [(44.0, 0.0), (-44.0, 0.0), (136.0, -200.0), (-136.0, -200.0), (46.0, None), (-134.0, None)])
def test_phase_either_side_of_the_window(tmp_path, degrees, gain_error_pct):
    path = record(tmp_path, shift=math.radians(degrees))
    if gain_error_pct is None:
        refused(path, says="neither follows the input nor inverts it")
    else:
        assert figures(path)["gain_error_pct"] == pytest.approx(gain_error_pct, abs=1e-4)


def test_hold_instant_sets_the_input_phase(tmp_path):
    # At 50 cycles in 128 samples the input turns 63.3 degrees in the 450 ns from the period's start to the hold
    path = record(tmp_path, cycles=50)
    assert figures(path, "--cycles", "50")["gain_error_pct"] == pytest.approx(0.0, abs=1e-4)
    refused(path, "--cycles", "50", "--hold-ns", "0", says="63.3 degrees")


def test_input_amplitude_option_is_honoured(tmp_path):
    path = record(tmp_path, amplitude=5e-6)
    assert figures(path)["gain_error_pct"] == pytest.approx(-50.0, abs=1e-4)
    assert figures(path, "--input-amplitude", "5e-6")["gain_error_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("options", [["--input-amplitude", "0"], ["--input-amplitude=-1e-5"], ["--hold-ns", "1000"], ["--hold-ns=-1"]])
def test_hold_options_out_of_range_fail(tmp_path, options):
    result = run(record(tmp_path), *options)
    assert result.returncode != 0 and result.stdout == ""
    assert "must" in result.stderr


def test_gain_of_the_transistor_record_matches_a_straight_line_fit():
    record = np.loadtxt(TRANSISTOR_RECORD)
    periods = np.arange(128)
    sunk = -np.interp((LEAD + periods) * PERIOD + 940e-9, record[:, 0], record[:, 1])
    taken = AMPLITUDE * np.sin(2 * math.pi * CYCLES / (128 * PERIOD) * ((LEAD + periods) * PERIOD + HOLD))
    slope = np.polyfit(taken, sunk, 1)[0]
    assert figures(TRANSISTOR_RECORD)["gain_error_pct"] == pytest.approx((slope - 1) * 100, abs=0.005)


def test_missing_record_fails(tmp_path):
    refused(tmp_path / "none.txt", says="cannot read")


# The decks

DECKS = {"fft.sp": 128, "fft512.sp": 512}


@pytest.mark.parametrize("name", DECKS)
def test_deck_keeps_the_header_rules(name, deck_faults):
    assert deck_faults((ROOT / "benches" / name).read_text()) == []


@pytest.mark.parametrize("name, samples", DECKS.items())
def test_deck_holds_13_cycles_after_the_lead_in(name, samples):
    text = (ROOT / "benches" / name).read_text()
    frequencies = re.findall(r"^Iin[12] 0 in[12] SIN\(0 10u (\S+)\)$", text, re.M)
    assert len(frequencies) == 2 and frequencies[0] == frequencies[1]
    assert re.findall(r"^Vphi phi1 0 PULSE\(\{vdd\} 0 (\d+)n ", text, re.M) == [f"{HOLD * 1e9:.0f}"]
    assert float(frequencies[0]) * samples * PERIOD == pytest.approx(CYCLES)

    # The run ends with the last held sample's period, and the supply is averaged after the lead-in
    stop = (LEAD + samples) * PERIOD
    assert re.findall(r"^tran 1n (\d+)u 0 5n$", text, re.M) == [f"{stop * 1e6:.0f}"]
    assert re.findall(r"from=(\d+)u to=(\d+)u", text) == [(f"{LEAD}", f"{stop * 1e6:.0f}")] * 2
