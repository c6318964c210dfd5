import math
from pathlib import Path

import numpy as np
import pytest

from post_scripts import PostScript

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "step.sp"

NAMES = ["settle_ns", "track_settle_ns", "hold_settle_ns", "basic_settle_ns"]
STEP_NS = 3000.0
FALL_NS = STEP_NS + 450
READ_NS = STEP_NS + 940
END_NS = 4000.0
START_UA = -10.0
TRACKED_UA = 10.0
BAND_UA = 0.1

# Each cell as (tracking tau, hold tau, hold drop), in ns and uA
CELL = (4.0, 3.0, 2.0)
BASIC = (1.5, 0.5, -3.0)


def response(times, tau_track, tau_hold, drop):
    """A single-pole step from START_UA to TRACKED_UA at the step, and a single-pole drop of the held value from the fall."""
    output = np.full_like(times, START_UA)
    tracking = times >= STEP_NS
    output[tracking] = TRACKED_UA + (START_UA - TRACKED_UA) * np.exp(-(times[tracking] - STEP_NS) / tau_track)
    holding = times >= FALL_NS
    start = TRACKED_UA + (START_UA - TRACKED_UA) * math.exp(-(FALL_NS - STEP_NS) / tau_track)
    output[holding] = start - drop + drop * np.exp(-(times[holding] - FALL_NS) / tau_hold)
    return output


def sample_times(spacing_ns=0.1, end_ns=END_NS):
    lead = np.arange(0.0, STEP_NS, 10.0)
    return np.concatenate((lead, STEP_NS + spacing_ns * np.arange(round((end_ns - STEP_NS) / spacing_ns) + 1)))


def write_record(path, times, outputs):
    """A wrdata record of -i(vo) for each output, as the cells sink current."""
    columns = []
    for output in outputs:
        columns += [times * 1e-9, -output * 1e-6]
    np.savetxt(path, np.column_stack(columns), fmt="% .12e")
    return path


def record(tmp_path, cell=CELL, basic=BASIC, **options):
    times = sample_times(**options)
    return write_record(tmp_path / "record.txt", times, [response(times, *cell), response(times, *basic)])


post = PostScript("step.py", NAMES)
run, figures, refused = post.run, post.figures, post.refused


def settling(tau, deviation_ua):
    return tau * math.log(abs(deviation_ua) / BAND_UA)


# Known single-pole answers

@pytest.mark.parametrize("cell", [(4.0, 3.0, 2.0), (2.0, 10.0, -2.0)])
def test_single_pole_settling(tmp_path, cell):
    measured = figures(record(tmp_path, cell=cell))
    track = settling(cell[0], TRACKED_UA - START_UA)
    hold = settling(cell[1], cell[2])

    assert track == pytest.approx(cell[0] * math.log(200))
    assert measured["track_settle_ns"] == pytest.approx(track, abs=0.02)
    assert measured["hold_settle_ns"] == pytest.approx(hold, abs=0.02)
    assert measured["settle_ns"] == pytest.approx(max(track, hold), abs=0.02)


@pytest.mark.parametrize("basic", [(1.5, 0.5, -3.0), (0.5, 4.0, -3.0)])
def test_basic_cell_settling_is_its_own(tmp_path, basic):
    measured = figures(record(tmp_path, basic=basic))
    expected = max(settling(basic[0], TRACKED_UA - START_UA), settling(basic[1], basic[2]))
    assert measured["basic_settle_ns"] == pytest.approx(expected, abs=0.02)


def test_hold_settling_counts_from_the_switches_opening(tmp_path):
    # 30 ns of hold settling from 450 ns would be none at all from phi2's rising edge at 500 ns (R8)
    measured = figures(record(tmp_path, cell=(2.0, 10.0, 2.0)))
    assert measured["hold_settle_ns"] == pytest.approx(10.0 * math.log(20), abs=0.02)


def test_swapped_cells_swap_the_figures(tmp_path):
    times = sample_times()
    path = write_record(tmp_path / "swapped.txt", times, [response(times, *BASIC), response(times, *CELL)])
    straight = figures(record(tmp_path))
    swapped = figures(path)
    assert swapped["settle_ns"] == pytest.approx(straight["basic_settle_ns"], abs=1e-3)
    assert swapped["basic_settle_ns"] == pytest.approx(straight["settle_ns"], abs=1e-3)
    assert figures(path, "--cell-column", "4", "--basic-column", "2") == pytest.approx(straight, abs=1e-3)


# Settling band

@pytest.mark.parametrize("window, late_ns", [("track", STEP_NS + 300), ("hold", FALL_NS + 400)])
@pytest.mark.parametrize("beyond, counts", [(1.01, True), (0.99, False)])
def test_late_excursion_either_side_of_the_band(tmp_path, window, late_ns, beyond, counts):
    times = sample_times()
    output = response(times, *CELL)
    late = int(np.argmin(np.abs(times - late_ns)))
    output[late] += beyond * BAND_UA
    measured = figures(write_record(tmp_path / "record.txt", times, [output, response(times, *BASIC)]))

    start = STEP_NS if window == "track" else FALL_NS
    single = settling(CELL[0], TRACKED_UA - START_UA) if window == "track" else settling(CELL[1], CELL[2])
    expected = late_ns - start if counts else single
    assert measured[f"{window}_settle_ns"] == pytest.approx(expected, abs=0.02)


def test_output_that_never_leaves_the_hold_band_settles_at_once(tmp_path):
    measured = figures(record(tmp_path, cell=(4.0, 3.0, 0.05)))
    assert measured["hold_settle_ns"] == 0.0
    assert measured["settle_ns"] == pytest.approx(settling(4.0, TRACKED_UA - START_UA), abs=0.02)


# Refused records

def test_record_too_short_for_the_hold_fails(tmp_path):
    refused(record(tmp_path, end_ns=READ_NS - 1), says="too short for the read at 3940 ns")


def test_record_starting_after_the_step_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[301:]) + "\n")
    refused(path, says="after the step at 3000 ns")


def test_record_without_a_step_fails(tmp_path):
    times = sample_times()
    flat = np.full_like(times, START_UA)
    refused(write_record(tmp_path / "record.txt", times, [flat, response(times, *BASIC)]), says="holds no step")


@pytest.mark.parametrize("spacing_ns, passes", [(1.0, True), (1.05, False)])
def test_record_either_side_of_the_coarsest_step(tmp_path, spacing_ns, passes):
    path = record(tmp_path, spacing_ns=spacing_ns)
    if passes:
        figures(path)
    else:
        refused(path, says="too coarse to time the settling")


@pytest.mark.parametrize("options, says", [
    (["--basic-column", "2"], "same column"),
    (["--track-ns", "460"], "must follow each other"),
])
def test_inconsistent_options_fail(tmp_path, options, says):
    result = run(record(tmp_path), *options)
    assert result.returncode != 0 and result.stdout == ""
    assert says in result.stderr


# The deck

def test_deck_keeps_the_header_rules(deck_faults):
    assert deck_faults(DECK.read_text()) == []


@pytest.fixture(scope="module")
def deck_figures(tmp_path_factory, run_bench):
    folder = tmp_path_factory.mktemp("step")
    run_bench(folder, DECK.name)
    return figures(folder / "step.txt")


def test_deck_figures_are_plausible(deck_figures):
    # Loose bounds: a 20 uA step takes more than 1 ns to settle, and both cells settle within phi1's 450 ns
    assert 1 < deck_figures["track_settle_ns"] < 450
    assert 0 <= deck_figures["hold_settle_ns"] < 450
    assert 1 < deck_figures["basic_settle_ns"] < 450
    assert deck_figures["settle_ns"] == max(deck_figures["track_settle_ns"], deck_figures["hold_settle_ns"])
