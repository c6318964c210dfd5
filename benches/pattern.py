"""Write-and-read errors and static HD2 of both memory cells from the pattern bench's wrdata record."""

import argparse
import math
import sys

from fft import RecordError, check_columns, print_figures, read_record

# fft.py limits numpy's BLAS to one thread before numpy is first imported, so numpy comes after it.
import numpy as np

# A level counts as held for its period when the input moves by less than this
HELD_TOLERANCE_UA = 0.001
# The largest written level may miss the amplitude by this fraction
AMPLITUDE_TOLERANCE = 0.01
FIT_ORDER = 3


def instants(time, arguments):
    """Write and read instants of every level, after the record's length is checked against the sequence."""
    period = arguments.period_ns * 1e-9
    starts = (arguments.lead_periods + np.arange(arguments.levels)) * period
    writes = starts + arguments.write_ns * 1e-9
    reads = starts + arguments.read_ns * 1e-9
    if time[0] > writes[0]:
        raise RecordError(f"the record starts at {time[0] * 1e6:.6g} us, after the first write instant at {writes[0] * 1e6:.6g} us")

    # Periods are counted from the record's end with a little slack for its printed digits.
    held = math.floor((time[-1] - reads[0]) / period + 1e-6) + 1
    if held < arguments.levels:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.6g} us and holds {max(held, 0)} levels after "
                          f"{arguments.lead_periods} lead-in periods, too short for {arguments.levels}")
    if held > arguments.levels:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.6g} us and holds {held} levels after "
                          f"{arguments.lead_periods} lead-in periods, not {arguments.levels}, so it is the wrong length")
    return writes, reads


def written_levels(time, current, writes, reads, arguments):
    """The input at each write instant, refused where it moves before the level is read."""
    written = np.interp(writes, time, current) * 1e6
    later = np.interp(reads, time, current) * 1e6
    moved = np.flatnonzero(np.abs(later - written) >= HELD_TOLERANCE_UA)
    if len(moved):
        index = moved[0]
        raise RecordError(f"level {index + 1} moves from {written[index]:.4f} uA at {arguments.write_ns:g} ns to "
                          f"{later[index]:.4f} uA at {arguments.read_ns:g} ns, so it is not held for its period")

    # The cubic fit is used out to the amplitude, so the written levels must reach it and no further.
    largest = float(np.max(np.abs(written)))
    if abs(largest - arguments.amplitude_ua) > AMPLITUDE_TOLERANCE * arguments.amplitude_ua:
        raise RecordError(f"the written levels reach {largest:.4f} uA, not the amplitude of {arguments.amplitude_ua:g} uA")
    distinct = len(np.unique(np.round(written / HELD_TOLERANCE_UA)))
    if distinct <= FIT_ORDER:
        raise RecordError(f"{distinct} distinct written levels, and a cubic fit needs at least {FIT_ORDER + 1}")
    return written


def static_hd2_dbc(written, read, amplitude, name):
    """HD2 of a sine of the given amplitude through the cubic fit of read against written."""
    c0, c1, c2, c3 = np.polynomial.polynomial.polyfit(written, read, FIT_ORDER)

    # x^3 of a sine carries 3/4 of its amplitude cubed into the fundamental, so c3 is counted there.
    fundamental = c1 + 0.75 * c3 * amplitude ** 2
    if not fundamental > 0:
        raise RecordError(f"{name}: the fitted gain is {fundamental:.4g}, so the read values do not follow the written ones "
                          f"(the output is read sink positive, as -i(vo))")
    second = abs(c2) * amplitude / 2
    if second == 0:
        raise RecordError(f"{name}: the fitted c2 is exactly zero, so HD2 is not finite")
    return 20 * math.log10(second / fundamental)


def measure(arguments):
    record = read_record(arguments.record)
    columns = {"--input-column": arguments.input_column, "--cell-column": arguments.cell_column, "--basic-column": arguments.basic_column}
    check_columns(record, columns)
    time = record[:, 0]
    writes, reads = instants(time, arguments)
    written = written_levels(time, record[:, arguments.input_column - 1], writes, reads, arguments)

    # Read values of both cells, sink positive
    held = {}
    for name, column in (("compensated", arguments.cell_column), ("basic", arguments.basic_column)):
        read = -np.interp(reads, time, record[:, column - 1]) * 1e6
        label = f"{name} cell in column {column}"
        held[name] = (float(np.max(np.abs(read - written))), static_hd2_dbc(written, read, arguments.amplitude_ua, label))
    (error, hd2), (basic_error, basic_hd2) = held["compensated"], held["basic"]

    return {
        "max_error_ua": error,
        "basic_max_error_ua": basic_error,
        "static_hd2_dbc": hd2,
        "basic_static_hd2_dbc": basic_hd2,
        "static_hd2_below_basic_db": basic_hd2 - hd2,
    }


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the input current and the two output currents")
    parser.add_argument("--levels", type=int, default=16, help="written levels after the lead-in")
    parser.add_argument("--lead-periods", type=int, default=2, help="periods before the first level")
    parser.add_argument("--period-ns", type=float, default=1000.0, help="clock period")
    parser.add_argument("--write-ns", type=float, default=449.0, help="write instant within each period, just before phi1 falls")
    parser.add_argument("--read-ns", type=float, default=940.0, help="read instant within each period, at the end of phi2")
    parser.add_argument("--amplitude-ua", type=float, default=10.0, help="sine amplitude of the static HD2, and the largest written level")
    parser.add_argument("--input-column", type=int, default=2, help="1-based value column of the input current")
    parser.add_argument("--cell-column", type=int, default=4, help="1-based value column of the compensated cell")
    parser.add_argument("--basic-column", type=int, default=6, help="1-based value column of the basic cell")
    arguments = parser.parse_args(argv)

    if arguments.levels <= FIT_ORDER or arguments.lead_periods < 0:
        parser.error(f"--levels must be at least {FIT_ORDER + 1} and --lead-periods at least 0")
    if not arguments.period_ns > 0 or not 0 <= arguments.write_ns < arguments.read_ns < arguments.period_ns:
        parser.error("--write-ns must come before --read-ns within one positive --period-ns")
    if not arguments.amplitude_ua > 0:
        parser.error("--amplitude-ua must be positive")
    if len({arguments.input_column, arguments.cell_column, arguments.basic_column}) < 3:
        parser.error("--input-column, --cell-column and --basic-column must name three different columns")
    return arguments


def main(argv=None):
    return print_figures("pattern", measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
