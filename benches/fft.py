"""Harmonic distortion of both memory cells from the fft bench's wrdata record."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# numpy's BLAS starts a spinning thread per core at import, which costs several times
# the script's own CPU time on a shared machine, so it gets one unless told otherwise.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

HARMONICS = range(1, 11)

# The gain takes a sign only where the output's fundamental lies within this many degrees of the input's or of its inverse.
PHASE_WINDOW_DEGREES = 45.0

# Python's float() also takes "1_0" and "infinity", so each line is matched first.
NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"
LINE = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*", re.IGNORECASE)


class RecordError(Exception):
    pass


def harmonic_bins(cycles, samples):
    """Bin of each harmonic after folding into 0..samples/2, refused where two harmonics meet."""
    bins = {}
    for order in HARMONICS:
        folded = cycles * order % samples
        folded = min(folded, samples - folded)
        if folded == 0 or 2 * folded == samples:
            where = "the DC bin" if folded == 0 else "the Nyquist bin"
            raise RecordError(f"harmonic {order} of {cycles} cycles in {samples} samples falls on {where}")
        for other, taken in bins.items():
            if taken == folded:
                raise RecordError(f"harmonics {other} and {order} of {cycles} cycles in {samples} samples share bin {folded}")
        bins[order] = folded
    return bins


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    lines = text.rstrip().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")

    # Parse every line
    rows = []
    for number, line in enumerate(lines, 1):
        if not LINE.fullmatch(line):
            hint = " (wrdata writes no header unless wr_vecnames is set, and none is read here)" if number == 1 else ""
            raise RecordError(f"{path}:{number}: not a line of numbers: {line.strip()[:80]!r}{hint}")
        fields = line.split()
        if rows and len(fields) != len(rows[0]):
            raise RecordError(f"{path}:{number}: {len(fields)} columns where line 1 has {len(rows[0])}")
        rows.append(fields)

    record = np.array(rows, dtype=float)
    bad = np.argwhere(~np.isfinite(record))
    if len(bad):
        row, column = bad[0]
        raise RecordError(f"{path}:{row + 1}: column {column + 1} is not finite ({lines[row].split()[column]})")
    return record


def check_columns(record, columns):
    """wrdata writes a time column ahead of each real vector, so value columns are 2, 4 and so on."""
    count = record.shape[1]
    if count % 2:
        raise RecordError(f"{count} columns, where wrdata writes pairs of time and value (no wr_singlescale, no complex vectors)")
    for option, column in columns.items():
        if not 2 <= column <= count or column % 2:
            raise RecordError(f"{option} {column} is no value column of a record of {count} columns (2, 4, ...)")

    # A complex vector adds a third column and moves every later pair, which shows here.
    for scale in range(2, count, 2):
        if not np.array_equal(record[:, scale], record[:, 0]):
            raise RecordError(f"column {scale + 1} is not the time of column 1, so the record is not in time and value pairs")

    # Strictly rising time
    steps = np.diff(record[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise RecordError(f"time does not increase at line {row} ({record[row - 2, 0]!r} then {record[row - 1, 0]!r}), "
                          f"and a step below the printed resolution needs a larger numdgt")


def sampling_instants(time, arguments):
    period = arguments.period_ns * 1e-9
    first = arguments.lead_periods * period + arguments.instant_ns * 1e-9
    if time[0] > first:
        raise RecordError(f"the record starts at {time[0] * 1e6:.6g} us, after the first sampling instant at {first * 1e6:.6g} us")

    # Periods are counted from the record's end with a little slack for its printed digits.
    held = math.floor((time[-1] - first) / period + 1e-6) + 1
    if held < arguments.samples:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.6g} us and holds {max(held, 0)} samples after "
                          f"{arguments.lead_periods} lead-in periods, too short for {arguments.samples}")
    if held > arguments.samples:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.6g} us and holds {held} samples after "
                          f"{arguments.lead_periods} lead-in periods, not {arguments.samples}, so it is the wrong length")
    return first + period * np.arange(arguments.samples)


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def distortion(samples, bins, floor, name):
    """THD, HD2 and HD3 in dB against the fundamental, from a coherent FFT with no window."""
    spectrum = np.fft.rfft(samples)
    power = np.abs(spectrum) ** 2
    fundamental = bins[1]

    # Signal present
    amplitude = 2 * abs(spectrum[fundamental]) / len(samples)
    if amplitude < floor:
        raise RecordError(f"{name}: no signal, the fundamental in bin {fundamental} is {amplitude:.3g}, under the floor of {floor:.3g}")
    strongest = int(np.argmax(power[1:])) + 1
    if power[strongest] > power[fundamental]:
        raise RecordError(f"{name}: bin {strongest} is stronger than the fundamental in bin {fundamental}, "
                          f"so the record holds other cycles or distortion above 0 dBc")

    harmonics = sum(power[bins[order]] for order in HARMONICS if order > 1)
    return {
        "thd_db": decibels(harmonics / power[fundamental]),
        "hd2_dbc": decibels(power[bins[2]] / power[fundamental]),
        "hd3_dbc": decibels(power[bins[3]] / power[fundamental]),
    }


def signed_gain(sunk, bins, arguments, name):
    """Fundamental of the held output over the input's, negative where the output is inverted."""
    period = arguments.period_ns * 1e-9
    frequency = arguments.cycles / (arguments.samples * period)
    holds = arguments.lead_periods * period + arguments.hold_ns * 1e-9 + period * np.arange(arguments.samples)
    source = arguments.input_amplitude * np.sin(2 * math.pi * frequency * holds)

    # Against the input's fundamental at the hold instants
    ratio = np.fft.rfft(sunk)[bins[1]] / np.fft.rfft(source)[bins[1]]
    phase = math.degrees(abs(math.atan2(ratio.imag, ratio.real)))
    if PHASE_WINDOW_DEGREES < phase < 180 - PHASE_WINDOW_DEGREES:
        raise RecordError(f"{name}: the fundamental is {phase:.1f} degrees from the input's phase at the hold instant, "
                          f"so the output neither follows the input nor inverts it")
    return abs(ratio) if phase <= PHASE_WINDOW_DEGREES else -abs(ratio)


def measure(arguments):
    bins = harmonic_bins(arguments.cycles, arguments.samples)
    record = read_record(arguments.record)
    check_columns(record, {"--cell-column": arguments.cell_column, "--basic-column": arguments.basic_column})
    time = record[:, 0]
    instants = sampling_instants(time, arguments)

    # Held samples of both cells
    held = {}
    samples = {}
    for name, column in (("compensated", arguments.cell_column), ("basic", arguments.basic_column)):
        samples[name] = np.interp(instants, time, record[:, column - 1])
        held[name] = distortion(samples[name], bins, arguments.floor, f"{name} cell in column {column}")
    cell, basic = held["compensated"], held["basic"]

    # Figures in print order
    figures = dict(cell)
    figures.update({f"basic_{name}": value for name, value in basic.items()})
    figures["hd2_below_basic_db"] = basic["hd2_dbc"] - cell["hd2_dbc"]

    # Gain of the compensated cell, sink positive as offset.py reads it
    gain = signed_gain(-samples["compensated"], bins, arguments, f"compensated cell in column {arguments.cell_column}")
    figures["gain_error_pct"] = (gain - 1) * 100

    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite, a harmonic is exactly zero")
    return figures


def held_options(parser, samples, instant_ns, lead_periods, spectrum=True, cycles=13):
    """The options of the held samples, which fft.py, cascade.py and offset.py share."""
    parser.add_argument("--samples", type=int, default=samples, help="held samples")
    if spectrum:
        parser.add_argument("--cycles", type=int, default=cycles, help="signal cycles in the held samples")
    parser.add_argument("--period-ns", type=float, default=1000.0, help="clock period")
    parser.add_argument("--instant-ns", type=float, default=instant_ns, help="sampling instant within each period")
    parser.add_argument("--lead-periods", type=int, default=lead_periods, help="periods before the first held sample")
    if spectrum:
        parser.add_argument("--floor", type=float, default=1e-9, help="least fundamental amplitude, in the record's unit (A)")


def check_held(parser, arguments):
    spectrum = hasattr(arguments, "cycles")
    least = 2 if spectrum else 1
    if arguments.samples < least or (spectrum and arguments.cycles < 1) or arguments.lead_periods < 0:
        parser.error(f"--samples must be at least {least}{', --cycles at least 1' if spectrum else ''} and --lead-periods at least 0")
    if not arguments.period_ns > 0 or not 0 <= arguments.instant_ns < arguments.period_ns:
        parser.error("--instant-ns must lie within one positive --period-ns")
    if spectrum and not arguments.floor > 0:
        parser.error("--floor must be positive")


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the two output currents")
    held_options(parser, samples=128, instant_ns=940.0, lead_periods=8)
    parser.add_argument("--cell-column", type=int, default=2, help="1-based value column of the compensated cell")
    parser.add_argument("--basic-column", type=int, default=4, help="1-based value column of the basic cell")
    parser.add_argument("--input-amplitude", type=float, default=10e-6, help="amplitude of the input sine (A)")
    parser.add_argument("--hold-ns", type=float, default=450.0, help="instant within each period where phi1 falls and the input is held")
    arguments = parser.parse_args(argv)

    check_held(parser, arguments)
    if not arguments.input_amplitude > 0:
        parser.error("--input-amplitude must be positive")
    if not 0 <= arguments.hold_ns < arguments.period_ns:
        parser.error("--hold-ns must lie within one --period-ns")
    if arguments.cell_column == arguments.basic_column:
        parser.error("--cell-column and --basic-column name the same column")
    return arguments


def print_figures(label, measure, arguments):
    """Print a post script's figures as `name = value`, or its record's fault, and give the exit code."""
    try:
        figures = measure(arguments)
    except RecordError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    return print_figures("fft", measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
