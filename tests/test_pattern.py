import math
import re
from pathlib import Path

import numpy as np
import pytest

from post_scripts import PostScript

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pattern.sp"

NAMES = ["max_error_ua", "basic_max_error_ua", "static_hd2_dbc", "basic_static_hd2_dbc", "static_hd2_below_basic_db"]
PERIOD = 1e-6
LEAD = 2
AMPLITUDE = 10.0
LEVELS = [-10, 10, -10, -9, -7, -5, -3, -1, 0, 1, 3, 5, 7, 9, 10, -10]
# Tracking values sit this far from the level, so a read in phi1 shows
TRACK_OFFSET = 20.0

# Small bends of both cells, so that no fit is exactly straight
CELL = (0.02, 1.0, 4e-4, 0.0)
BASIC = (-1.8, 0.96, 1.1e-3, 0.0)


def through(coefficients, level):
    return sum(c * level ** power for power, c in enumerate(coefficients))


def write_record(path, levels, cells, periods=None, change_ns=0.0):
    """A wrdata record of the input and two outputs, each output tracking at a wrong value in phi1 and holding its read value from 500 ns."""
    sequence = [0.0] * LEAD + list(levels)
    periods = len(sequence) if periods is None else periods
    sequence += [sequence[-1]] * (periods - len(sequence))
    cells = [list(read) + [read[-1]] * (periods - len(read)) for read in cells]
    lines = []
    for period in range(periods):
        start = period * PERIOD
        previous = sequence[period - 1] if period else 0.0
        for offset in (0.0, 0.1e-9, 300e-9, 449e-9, 450e-9, 500e-9, 700e-9, 940e-9, 999e-9):
            level = sequence[period] if offset > change_ns * 1e-9 else previous
            columns = [start + offset, level * 1e-6]
            for read in cells:
                value = read[period] if offset >= 500e-9 else level + TRACK_OFFSET
                columns += [start + offset, -value * 1e-6]
            lines.append("".join(f"{value: .12e} " for value in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def reads(coefficients, levels=LEVELS, errors=None):
    values = [through(coefficients, 0.0)] * LEAD + [through(coefficients, level) for level in levels]
    for index, error in (errors or {}).items():
        values[LEAD + index] += error
    return values


def record(tmp_path, levels=LEVELS, cell=CELL, basic=BASIC, errors=None, **options):
    return write_record(tmp_path / "record.txt", levels, [reads(cell, levels, errors), reads(basic, levels)], **options)


post = PostScript("pattern.py", NAMES)
run, figures, refused = post.run, post.figures, post.refused


def hd2_of_a_sine(coefficients):
    """HD2 in dBc of a sine of the amplitude through the polynomial, by FFT, apart from the fit."""
    angle = 2 * np.pi * np.arange(256) / 256
    spectrum = np.abs(np.fft.rfft(through(coefficients, AMPLITUDE * np.sin(angle))))
    return 20 * math.log10(spectrum[2] / spectrum[1])


# Read errors

def test_one_wrong_sample_is_the_largest_error(tmp_path):
    measured = figures(record(tmp_path, cell=(0.0, 1.0, 0.0, 0.0), errors={5: -0.37}))
    assert measured["max_error_ua"] == pytest.approx(0.37, abs=1e-4)


@pytest.mark.parametrize("first, last", [(0.5, 0.3), (0.3, 0.5), (-0.5, 0.3), (0.3, -0.5)])
def test_largest_error_is_found_first_or_last(tmp_path, first, last):
    measured = figures(record(tmp_path, cell=(0.0, 1.0, 0.0, 0.0), errors={0: first, len(LEVELS) - 1: last}))
    assert measured["max_error_ua"] == pytest.approx(0.5, abs=1e-4)


def test_basic_error_is_its_own(tmp_path):
    measured = figures(record(tmp_path))
    assert measured["max_error_ua"] == pytest.approx(max(abs(through(CELL, level) - level) for level in LEVELS), abs=1e-4)
    assert measured["basic_max_error_ua"] == pytest.approx(max(abs(through(BASIC, level) - level) for level in LEVELS), abs=1e-4)


# Static HD2

def test_known_c2_over_c1(tmp_path):
    cell = (0.1, 1.0, 1e-3, 0.0)
    basic = (-1.0, 0.5, 1e-3, 0.0)
    measured = figures(record(tmp_path, cell=cell, basic=basic))

    assert measured["static_hd2_dbc"] == pytest.approx(20 * math.log10(1e-3 * AMPLITUDE / 2), abs=1e-3)
    assert measured["basic_static_hd2_dbc"] == pytest.approx(20 * math.log10(1e-3 * AMPLITUDE / 2 / 0.5), abs=1e-3)
    assert measured["static_hd2_below_basic_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_cubic_term_counts_in_the_fundamental(tmp_path):
    # 3/4 c3 A^2 takes 0.3 from the fundamental, which moves HD2 by 3.1 dB
    cell = (0.0, 1.0, 1e-3, -4e-3)
    measured = figures(record(tmp_path, cell=cell))
    assert measured["static_hd2_dbc"] == pytest.approx(20 * math.log10(1e-3 * AMPLITUDE / 2 / 0.7), abs=1e-3)
    assert measured["static_hd2_dbc"] == pytest.approx(hd2_of_a_sine(cell), abs=1e-3)


def test_negative_c2_gives_the_same_hd2(tmp_path):
    positive = figures(record(tmp_path, cell=(0.0, 1.0, 2e-4, 1e-6)))
    negative = figures(record(tmp_path, cell=(0.0, 1.0, -2e-4, 1e-6)))
    assert negative["static_hd2_dbc"] == pytest.approx(positive["static_hd2_dbc"], abs=1e-3)


def test_swapped_cells_swap_the_figures(tmp_path):
    path = write_record(tmp_path / "swapped.txt", LEVELS, [reads(BASIC), reads(CELL)])
    straight = figures(record(tmp_path))
    swapped = figures(path)
    assert swapped["static_hd2_dbc"] == pytest.approx(straight["basic_static_hd2_dbc"], abs=1e-4)
    assert swapped["basic_max_error_ua"] == pytest.approx(straight["max_error_ua"], abs=1e-4)
    assert swapped["static_hd2_below_basic_db"] == pytest.approx(-straight["static_hd2_below_basic_db"], abs=1e-4)

    chosen = figures(path, "--cell-column", "6", "--basic-column", "4")
    assert chosen == pytest.approx(straight, abs=1e-4)


# Refused records

@pytest.mark.parametrize("periods, says", [
    (LEAD + len(LEVELS) - 1, "holds 15 levels after 2 lead-in periods, too short for 16"),
    (LEAD + len(LEVELS) + 1, "holds 17 levels after 2 lead-in periods, not 16, so it is the wrong length"),
])
def test_wrong_length_fails(tmp_path, periods, says):
    refused(record(tmp_path, periods=periods), says=says)


def test_record_starting_late_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[9 * LEAD + 4:]) + "\n")
    refused(path, says="after the first write instant")


def test_level_changed_within_its_period_fails(tmp_path):
    refused(record(tmp_path, change_ns=600), says="level 1 moves from 0.0000 uA at 449 ns to -10.0000 uA at 940 ns")


@pytest.mark.parametrize("scale, passes", [(1.005, True), (1.02, False), (0.98, False)])
def test_levels_either_side_of_the_amplitude(tmp_path, scale, passes):
    path = record(tmp_path, levels=[level * scale for level in LEVELS])
    if passes:
        figures(path)
    else:
        refused(path, says="not the amplitude of 10 uA")


def test_too_few_distinct_levels_fail(tmp_path):
    refused(record(tmp_path, levels=[-10, 10, 0] * 5 + [10]), says="3 distinct written levels")


def test_output_of_the_wrong_sign_fails(tmp_path):
    refused(record(tmp_path, cell=(0.0, -1.0, 1e-4, 0.0)), says="fitted gain is -1")


def test_same_column_twice_fails(tmp_path):
    result = run(record(tmp_path), "--basic-column", "2")
    assert result.returncode != 0 and result.stdout == ""
    assert "three different columns" in result.stderr


# The deck

def test_deck_keeps_the_header_rules(deck_faults):
    assert deck_faults(DECK.read_text()) == []


def test_deck_writes_the_levels_after_the_lead_in_and_ends_with_the_last():
    text = DECK.read_text()
    steps = re.findall(r"^\+ (\d+)u (\S+)u (\d+)\.0001u (\S+)u\)?$", text, re.M)
    assert [int(start) for start, _, _, _ in steps] == [LEAD + k for k in range(len(LEVELS))]
    assert all(start == again for start, _, again, _ in steps)
    assert [float(level) for _, _, _, level in steps] == LEVELS
    assert [float(before) for _, before, _, _ in steps] == [0.0] + LEVELS[:-1]
    assert re.findall(r"^tran 1n (\d+)u 0 3n$", text, re.M) == [f"{LEAD + len(LEVELS)}"]


@pytest.fixture(scope="module")
def deck_figures(tmp_path_factory, run_bench):
    folder = tmp_path_factory.mktemp("pattern")
    run_bench(folder, DECK.name)
    return figures(folder / "pattern.txt")


def test_deck_figures_are_plausible(deck_figures):
    # Loose bounds: both cells store to within 5 uA, and their static HD2 lies between -90 and -30 dBc
    assert deck_figures["max_error_ua"] < 5
    assert deck_figures["basic_max_error_ua"] < 5
    for name in ("static_hd2_dbc", "basic_static_hd2_dbc"):
        assert -90 < deck_figures[name] < -30, name
    difference = deck_figures["basic_static_hd2_dbc"] - deck_figures["static_hd2_dbc"]
    assert deck_figures["static_hd2_below_basic_db"] == pytest.approx(difference, abs=2e-4)
