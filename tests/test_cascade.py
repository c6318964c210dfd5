import math
import re
from pathlib import Path

import pytest

from post_scripts import PostScript, thd

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cascade.sp"

NAMES = ["cascade_thd_db", "cascade_hd2_dbc", "cascade_offset_ua", "cascade_offset_abs_ua"]
PERIOD = 1e-6
LEAD = 1
SAMPLES = 64
CYCLES = 7
AMPLITUDE_UA = 10.0
# The second cell tracks the first's held output in phi2, far from its own held value
TRACK_UA = 25.0

# Harmonic levels in dBc, with phases. Harmonic 5 folds past Nyquist to bin 29.
CHAIN = {2: (-70.0, 0.9), 3: (-60.0, 2.4), 5: (-80.0, 1.1)}
OTHER = {2: (-45.0, 0.2), 3: (-50.0, 1.7)}


def held_values(harmonics, offset_ua=0.1, cycles=CYCLES, amplitude_ua=AMPLITUDE_UA, samples=SAMPLES):
    """Held outputs, sink positive, in uA, of the lead-in and sample periods."""
    values = []
    for period in range(LEAD + samples):
        angle = 2 * math.pi * cycles * (period - LEAD) / SAMPLES
        value = offset_ua + amplitude_ua * math.sin(angle + 0.4)
        for order, (dbc, phase) in harmonics.items():
            value += amplitude_ua * 10 ** (dbc / 20) * math.sin(order * angle + phase)
        values.append(value)
    return values


def write_record(path, outputs):
    """A wrdata record of i(vo) of each output, which holds its value through phi1 and tracks in phi2."""
    lines = []
    for period in range(len(outputs[0])):
        start = period * PERIOD
        for offset, held in ((1e-9 if period else 0.0, True), (450e-9, True), (500e-9, False), (PERIOD, False)):
            columns = []
            for values in outputs:
                columns += [start + offset, -(values[period] if held else TRACK_UA) * 1e-6]
            lines.append("".join(f"{value: .15e} " for value in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def record(tmp_path, harmonics=CHAIN, **values):
    return write_record(tmp_path / "record.txt", [held_values(harmonics, **values)])


post = PostScript("cascade.py", NAMES)
figures, refused = post.figures, post.refused



# Known figures

@pytest.mark.parametrize("offset_ua", [0.3, -0.2])
def test_known_harmonics_and_offset_are_recovered(tmp_path, offset_ua):
    measured = figures(record(tmp_path, offset_ua=offset_ua))
    assert measured["cascade_thd_db"] == pytest.approx(thd(CHAIN), abs=0.05)
    assert measured["cascade_hd2_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert measured["cascade_offset_ua"] == pytest.approx(offset_ua, abs=1e-4)
    assert measured["cascade_offset_abs_ua"] == pytest.approx(abs(offset_ua), abs=1e-4)


def test_lead_in_is_not_read(tmp_path):
    values = held_values(CHAIN)
    values[:LEAD] = [40.0] * LEAD
    measured = figures(write_record(tmp_path / "record.txt", [values]))
    assert measured == figures(record(tmp_path))


@pytest.mark.parametrize("options, first", [([], True), (["--column", "4"], False)])
def test_column_picks_the_output_in_either_order(tmp_path, options, first):
    chain, other = held_values(CHAIN), held_values(OTHER, offset_ua=-1.0)
    for outputs, chain_first in (([chain, other], True), ([other, chain], False)):
        measured = figures(write_record(tmp_path / "record.txt", outputs), *options)
        read_chain = chain_first == first
        assert measured["cascade_hd2_dbc"] == pytest.approx(-70.0 if read_chain else -45.0, abs=0.05)
        assert measured["cascade_offset_ua"] == pytest.approx(0.1 if read_chain else -1.0, abs=1e-4)


def test_reading_in_the_tracking_phase_finds_no_signal(tmp_path):
    refused(record(tmp_path), "--instant-ns", "940", says="no signal")


# Limits of the script

@pytest.mark.parametrize("amplitude_ua, passes", [(1.1e-3, True), (0.9e-3, False)])
def test_signal_either_side_of_the_floor(tmp_path, amplitude_ua, passes):
    path = record(tmp_path, amplitude_ua=amplitude_ua)
    if passes:
        assert figures(path)["cascade_hd2_dbc"] == pytest.approx(-70.0, abs=0.1)
    else:
        refused(path, says="no signal")


@pytest.mark.parametrize("level, passes", [(-0.1, True), (0.1, False)])
def test_harmonic_either_side_of_the_fundamental(tmp_path, level, passes):
    path = record(tmp_path, harmonics={3: (level, 0.5)})
    if passes:
        assert figures(path)["cascade_thd_db"] == pytest.approx(level, abs=0.01)
    else:
        refused(path, says="stronger than the fundamental")


@pytest.mark.parametrize("samples, says", [
    (SAMPLES - 1, "holds 63 samples after 1 lead-in periods, too short for 64"),
    (SAMPLES + 1, "holds 65 samples after 1 lead-in periods, not 64, so it is the wrong length"),
])
def test_wrong_length_fails(tmp_path, samples, says):
    refused(record(tmp_path, samples=samples), says=says)


@pytest.mark.parametrize("options, says", [
    (["--lead-periods", "0"], "holds 65 samples after 0 lead-in periods"),
    (["--lead-periods", "2"], "holds 63 samples after 2 lead-in periods"),
])
def test_lead_in_option_is_honoured(tmp_path, options, says):
    refused(record(tmp_path), *options, says=says)


def test_record_starting_late_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[4 * LEAD + 1:]) + "\n")
    refused(path, says="after the first sampling instant")


def test_harmonics_sharing_a_bin_fail(tmp_path):
    refused(record(tmp_path), "--cycles", "8", says="harmonic 4 of 8 cycles in 64 samples falls on the Nyquist bin")


# The deck

def test_deck_keeps_the_header_rules(deck_faults):
    assert deck_faults(DECK.read_text()) == []


def test_deck_ends_with_the_last_held_sample():
    text = DECK.read_text()
    assert float(re.findall(r"^Iin 0 in SIN\(0 10u (\S+)\)$", text, re.M)[0]) * SAMPLES * PERIOD == pytest.approx(CYCLES)
    assert re.findall(r"^tran 1n (\d+)u 0 5n$", text, re.M) == [f"{LEAD + SAMPLES}"]
