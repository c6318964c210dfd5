"""Offset of the compensated memory cell from the offset bench's wrdata record."""

import argparse
import sys

from fft import RecordError, check_columns, check_held, held_options, print_figures, read_record, sampling_instants

# fft.py limits numpy's BLAS to one thread before numpy is first imported, so numpy comes after it.
import numpy as np


def measure(arguments):
    record = read_record(arguments.record)
    check_columns(record, {"--column": arguments.column})
    time = record[:, 0]
    instants = sampling_instants(time, arguments)

    # Held samples, sink positive
    held = -np.interp(instants, time, record[:, arguments.column - 1]) * 1e6
    if not np.any(held):
        raise RecordError(f"the output in column {arguments.column} is exactly zero at every held sample, so no cell drives it")
    offset = float(np.mean(held))
    return {"offset_ua": offset, "offset_abs_ua": abs(offset)}


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the output current")
    held_options(parser, samples=4, instant_ns=940.0, lead_periods=0, spectrum=False)
    parser.add_argument("--column", type=int, default=2, help="1-based value column of the output")
    arguments = parser.parse_args(argv)
    check_held(parser, arguments)
    return arguments


def main(argv=None):
    return print_figures("offset", measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
