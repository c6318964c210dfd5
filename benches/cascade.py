"""Distortion and offset of two compensated memory cells in cascade from the cascade bench's wrdata record."""

import argparse
import math
import sys

from fft import RecordError, check_columns, check_held, distortion, harmonic_bins, held_options, print_figures, read_record, sampling_instants

# fft.py limits numpy's BLAS to one thread before numpy is first imported, so numpy comes after it.
import numpy as np


def measure(arguments):
    bins = harmonic_bins(arguments.cycles, arguments.samples)
    record = read_record(arguments.record)
    check_columns(record, {"--column": arguments.column})
    time = record[:, 0]
    instants = sampling_instants(time, arguments)

    # Held samples of the second cell, sink positive
    held = -np.interp(instants, time, record[:, arguments.column - 1])
    harmonics = distortion(held, bins, arguments.floor, f"cascade output in column {arguments.column}")
    offset = float(np.mean(held)) * 1e6

    figures = {
        "cascade_thd_db": harmonics["thd_db"],
        "cascade_hd2_dbc": harmonics["hd2_dbc"],
        "cascade_offset_ua": offset,
        "cascade_offset_abs_ua": abs(offset),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite, a harmonic is exactly zero")
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the second cell's output current")
    # The second cell holds through phi1, so it is read at the end of phi1, one period later
    held_options(parser, samples=64, instant_ns=440.0, lead_periods=1, cycles=7)
    parser.add_argument("--column", type=int, default=2, help="1-based value column of the second cell's output")
    arguments = parser.parse_args(argv)
    check_held(parser, arguments)
    return arguments


def main(argv=None):
    return print_figures("cascade", measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
