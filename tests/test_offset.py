import re
from pathlib import Path

import pytest

from post_scripts import PostScript

ROOT = Path(__file__).resolve().parents[1]
DECKS = [ROOT / "benches" / "offset.sp", ROOT / "benches" / "supply.sp"]

PERIOD = 1e-6
LEAD = 0
SAMPLES = 4
SUPPLY_LEAD = 8
# The output tracks this far off in phi1, and the lead-in periods hold this, so that a read of either shows
TRACK_UA = 7.0
LEAD_UA = 5.0
# Unequal held outputs, sink positive, whose mean is 0.25 uA
HELD_UA = [0.25 + 0.01 * ((3 * k) % SAMPLES - (SAMPLES - 1) / 2) for k in range(SAMPLES)]


def write_record(path, outputs, samples=SAMPLES, lead_ua=LEAD_UA, lead=LEAD):
    """A wrdata record of i(vo) of each output, which sink their held value from 500 ns of each period and TRACK_UA in phi1."""
    periods = lead + samples
    lines = []
    for period in range(periods):
        start = period * PERIOD
        for offset, held in ((1e-9 if period else 0.0, False), (450e-9, False), (500e-9, True), (PERIOD, True)):
            columns = []
            for values in outputs:
                sunk = (values[period - lead] if period >= lead else lead_ua) if held else TRACK_UA
                columns += [start + offset, -sunk * 1e-6]
            lines.append("".join(f"{value: .15e} " for value in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def held(samples=SAMPLES, shift=0.0):
    return [HELD_UA[k % SAMPLES] + shift for k in range(samples)]


def record(tmp_path, samples=SAMPLES, shift=0.0, **options):
    return write_record(tmp_path / "record.txt", [held(samples, shift)], samples, **options)


post = PostScript("offset.py", ["offset_ua", "offset_abs_ua"])
figures, refused = post.figures, post.refused


# Known offsets

def test_mean_of_unequal_held_samples(tmp_path):
    assert sum(HELD_UA) / SAMPLES == pytest.approx(0.25)
    measured = figures(record(tmp_path))
    assert measured["offset_ua"] == pytest.approx(0.25, abs=1e-4)
    assert measured["offset_abs_ua"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("shift, expected", [(-0.6, -0.35), (0.1, 0.35)])
def test_sign_is_sink_positive_and_the_magnitude_is_its_own(tmp_path, shift, expected):
    measured = figures(record(tmp_path, shift=shift))
    assert measured["offset_ua"] == pytest.approx(expected, abs=1e-4)
    assert measured["offset_abs_ua"] == pytest.approx(abs(expected), abs=1e-4)


def test_lead_in_and_tracking_values_are_not_read(tmp_path):
    assert figures(record(tmp_path, lead_ua=-40.0, lead=2), "--lead-periods", "2") == figures(record(tmp_path))


@pytest.mark.parametrize("options, column", [([], 0), (["--column", "4"], 1)])
def test_column_picks_the_output_in_either_order(tmp_path, options, column):
    outputs = [held(), held(shift=1.0)]
    measured = figures(write_record(tmp_path / "record.txt", outputs), *options)
    assert measured["offset_ua"] == pytest.approx(0.25 + column, abs=1e-4)
    swapped = figures(write_record(tmp_path / "swapped.txt", outputs[::-1]), *options)
    assert swapped["offset_ua"] == pytest.approx(1.25 - column, abs=1e-4)


def test_samples_option_is_honoured(tmp_path):
    measured = figures(record(tmp_path, samples=40), "--samples", "40")
    assert measured["offset_ua"] == pytest.approx(sum(held(40)) / 40, abs=1e-4)


# Refused records

@pytest.mark.parametrize("samples, says", [
    (SAMPLES - 1, "holds 3 samples after 0 lead-in periods, too short for 4"),
    (SAMPLES + 1, "holds 5 samples after 0 lead-in periods, not 4, so it is the wrong length"),
])
def test_wrong_length_fails(tmp_path, samples, says):
    refused(record(tmp_path, samples=samples), says=says)


@pytest.mark.parametrize("lead, options, says", [
    (1, ["--lead-periods", "0"], "holds 5 samples after 0 lead-in periods"),
    (0, ["--lead-periods", "1"], "holds 3 samples after 1 lead-in periods"),
])
def test_lead_in_option_is_honoured(tmp_path, lead, options, says):
    refused(record(tmp_path, lead=lead), *options, says=says)


def test_record_starting_late_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[4 * LEAD + 3:]) + "\n")
    refused(path, says="after the first sampling instant")


@pytest.mark.parametrize("sunk, passes", [(1e-9, True), (0.0, False)])
def test_output_either_side_of_exactly_zero(tmp_path, sunk, passes):
    path = write_record(tmp_path / "record.txt", [[0.0] * (SAMPLES - 1) + [sunk]], lead_ua=0.0)
    if passes:
        assert figures(path)["offset_ua"] == pytest.approx(0.0, abs=1e-4)
    else:
        refused(path, says="exactly zero at every held sample")


# The decks

@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_deck_keeps_the_header_rules(deck, deck_faults):
    assert deck_faults(deck.read_text()) == []


def test_offset_deck_ends_with_the_last_held_sample():
    text = DECKS[0].read_text()
    assert re.findall(r"^tran 1n (\d+)u 0 2n$", text, re.M) == [f"{LEAD + SAMPLES}"]
    assert re.findall(r"^Iin 0 in (\S+)$", text, re.M) == ["0"]


def test_supply_deck_averages_8_periods_after_the_lead_in():
    text = DECKS[1].read_text()
    assert re.findall(r"^meas tran supply avg i\(vdd\) from=(\d+)u to=(\d+)u$", text, re.M) == [(f"{SUPPLY_LEAD}", f"{2 * SUPPLY_LEAD}")]
    assert re.findall(r"^tran 1n (\d+)u 0 2n$", text, re.M) == [f"{2 * SUPPLY_LEAD}"]
    assert re.findall(r"^Iin 0 in (\S+)$", text, re.M) == ["0"]


# The deck rules themselves

@pytest.mark.parametrize("change, says", [
    (("\n.include", "\n.temp 27\n.include"), "a .temp line"),
    ((".include ../build/xschem/sicell.spice", ".include sicell.spice"), "includes"),
    ((".include ../build/xschem/sicell.spice\n", ""), "includes"),
    (("\nX1 in o ib", "\nX2 in o2 ib 0 0 0 0 sicell_basic\nX1 in o ib"), "includes"),
    (("tran 1n 4u 0 2n", "tran 1n 4u"), "tran lines"),
    (("tran 1n 4u 0 2n", "tran 1n 4u 0 uic"), "tran lines"),
    (("Offset of the compensated memory cell at zero input\n", ""), "no title line"),
    (("Vdd vdd 0 {vdd}", "Vdd vdd 0 1.2"), "the supply written out"),
    (("put a breakpoint at every clock edge", "are clocks"), "no comment on the clock breakpoints"),
], ids=["temp", "local-include", "no-include", "uncovered-cell", "no-max-step", "uic-for-max-step", "no-title", "literal-supply",
        "no-breakpoint-comment"])
def test_deck_rules_catch_a_broken_deck(change, says, deck_faults):
    text = DECKS[0].read_text()
    assert change[0] in text
    found = deck_faults(text.replace(*change))
    assert any(says in fault for fault in found), found
