"""Tracking and hold settling of both memory cells from the step bench's wrdata record."""

import argparse
import sys

from fft import RecordError, check_columns, print_figures, read_record

# fft.py limits numpy's BLAS to one thread before numpy is first imported, so numpy comes after it.
import numpy as np


def settling_ns(time, values, start, end, arguments, name):
    """Time from start to the last instant at which the output lies outside the band around its value at end."""
    final = float(np.interp(end, time, values))
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    output = np.concatenate(([np.interp(start, time, values)], values[inside], [final]))

    # Dense enough to time, with a little slack for the record's printed digits
    steps = np.diff(times)
    coarsest = int(np.argmax(steps))
    if steps[coarsest] > arguments.max_step_ns * 1e-9 * (1 + 1e-6):
        raise RecordError(f"{name}: the record steps by {steps[coarsest] * 1e9:.4g} ns at {times[coarsest] * 1e9:.6g} ns, "
                          f"more than {arguments.max_step_ns:g} ns, which is too coarse to time the settling")

    # The crossing is interpolated on the segment that leaves the band for the last time.
    band = arguments.band_ua * 1e-6
    outside = np.flatnonzero(np.abs(output - final) > band)
    if not len(outside):
        return 0.0, final
    last = outside[-1]
    edge = final + np.copysign(band, output[last] - final)
    fraction = (output[last] - edge) / (output[last] - output[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return (crossing - start) * 1e9, final


def cell_settling(time, values, arguments, name):
    step = arguments.step_ns * 1e-9
    fall = step + arguments.fall_ns * 1e-9
    track, tracked = settling_ns(time, values, step, step + arguments.track_ns * 1e-9, arguments, f"{name}, tracking")
    hold, _ = settling_ns(time, values, fall, step + arguments.read_ns * 1e-9, arguments, f"{name}, hold")

    # Step present at the output
    moved = abs(tracked - np.interp(step, time, values)) * 1e6
    if moved < arguments.step_ua / 2:
        raise RecordError(f"{name}: the output moves by {moved:.4g} uA from the step to the end of tracking, "
                          f"less than half of the {arguments.step_ua:g} uA step, so the record holds no step")
    return track, hold


def measure(arguments):
    record = read_record(arguments.record)
    check_columns(record, {"--cell-column": arguments.cell_column, "--basic-column": arguments.basic_column})
    time = record[:, 0]

    # Record spans the step and the hold
    step = arguments.step_ns * 1e-9
    end = step + arguments.read_ns * 1e-9
    if time[0] > step:
        raise RecordError(f"the record starts at {time[0] * 1e9:.6g} ns, after the step at {arguments.step_ns:g} ns")
    if time[-1] < end * (1 - 1e-9):
        raise RecordError(f"the record ends at {time[-1] * 1e9:.6g} ns, too short for the read at {end * 1e9:.6g} ns")

    track, hold = cell_settling(time, -record[:, arguments.cell_column - 1], arguments, f"compensated cell in column {arguments.cell_column}")
    basic = cell_settling(time, -record[:, arguments.basic_column - 1], arguments, f"basic cell in column {arguments.basic_column}")
    return {
        "settle_ns": max(track, hold),
        "track_settle_ns": track,
        "hold_settle_ns": hold,
        "basic_settle_ns": max(basic),
    }


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the two output currents")
    parser.add_argument("--step-ns", type=float, default=3000.0, help="input step, at a phi1 rising edge")
    parser.add_argument("--fall-ns", type=float, default=450.0, help="phi1 falling edge after the step, where the switches open")
    parser.add_argument("--track-ns", type=float, default=449.0, help="end of tracking after the step, just before phi1 falls")
    parser.add_argument("--read-ns", type=float, default=940.0, help="end of the hold after the step, at the end of phi2")
    parser.add_argument("--band-ua", type=float, default=0.1, help="settling band around each final value")
    parser.add_argument("--step-ua", type=float, default=20.0, help="input step, of which the output must show at least half")
    parser.add_argument("--max-step-ns", type=float, default=1.0, help="largest time step of the record in a measured window")
    parser.add_argument("--cell-column", type=int, default=2, help="1-based value column of the compensated cell")
    parser.add_argument("--basic-column", type=int, default=4, help="1-based value column of the basic cell")
    arguments = parser.parse_args(argv)

    if not 0 < arguments.track_ns <= arguments.fall_ns < arguments.read_ns:
        parser.error("the instants must follow each other as 0 < --track-ns <= --fall-ns < --read-ns")
    if not arguments.step_ns >= 0:
        parser.error("--step-ns must be at least 0")
    if not (arguments.band_ua > 0 and arguments.step_ua > 0 and arguments.max_step_ns > 0):
        parser.error("--band-ua, --step-ua and --max-step-ns must be positive")
    if arguments.cell_column == arguments.basic_column:
        parser.error("--cell-column and --basic-column name the same column")
    return arguments


def main(argv=None):
    return print_figures("step", measure, parse(argv))


if __name__ == "__main__":
    sys.exit(main())
