#!/usr/bin/env python3
"""PRBS bit check and eye height"""

import argparse
import glob
import os
import sys


class CheckError(Exception):
    pass


def read_wrdata(path):
    """Return time, input and output columns of an ngspice wrdata file."""
    times, inputs, outputs = [], [], []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) == 4 and values[0] == values[2]:
            time, vin, vout = values[0], values[1], values[3]
        elif len(values) == 3:
            time, vin, vout = values
        else:
            raise CheckError(f"{path}:{number}: expected time, input and output columns")
        if times and time <= times[-1]:
            raise CheckError(f"{path}:{number}: time does not increase")
        times.append(time)
        inputs.append(vin)
        outputs.append(vout)
    if len(times) < 2:
        raise CheckError(f"{path}: no waveform")
    return times, inputs, outputs


def sample(times, values, when):
    """Linear interpolation of a waveform at one time."""
    low, high = 0, len(times) - 1
    if when < times[0] or when > times[-1]:
        raise CheckError(f"sample at {when:.4g} s lies outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def check(times, inputs, outputs, unit_interval, skip, phases, max_latency):
    """Find the sampling delay with the widest eye, then count bit errors there.

    The expected bit is the sign of the input at each bit centre; the output
    is sampled one delay later. Returns (errors, height_pct, delay, bits)."""
    count = int((times[-1] - times[0] - max_latency) / unit_interval)
    centres = [times[0] + (index + 0.5) * unit_interval for index in range(skip, count)]
    if len(centres) < 16:
        raise CheckError(f"only {len(centres)} bits fit in the waveform")
    expected = [sample(times, inputs, centre) > 0 for centre in centres]
    if all(expected) or not any(expected):
        raise CheckError("the input holds one level over the whole record")

    best = None
    for step in range(phases * int(round(max_latency / unit_interval))):
        delay = step * unit_interval / phases
        levels = [sample(times, outputs, centre + delay) for centre in centres]
        ones = [level for level, bit in zip(levels, expected) if bit]
        zeros = [level for level, bit in zip(levels, expected) if not bit]
        opening = min(ones) - max(zeros)
        if best is None or opening > best[0]:
            best = (opening, delay, levels, ones, zeros)

    opening, delay, levels, ones, zeros = best
    swing = sum(ones) / len(ones) - sum(zeros) / len(zeros)
    if swing <= 0:
        raise CheckError("the output does not follow the input (no positive swing at any delay)")
    errors = sum(1 for level, bit in zip(levels, expected) if (level > 0) != bit)
    return errors, 100.0 * opening / swing, delay, len(centres)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", help="wrdata files (default: $SIGNOFF_DIR/prbs_range*)")
    parser.add_argument("--unit-interval", type=float, default=800e-12)
    parser.add_argument("--skip", type=int, default=8, help="bits left out at the start")
    parser.add_argument("--phases", type=int, default=32, help="delays tried per bit")
    parser.add_argument("--max-latency", type=float, default=2.4e-9)
    parser.add_argument("--expect", type=int, default=0, help="number of files that must be there")
    arguments = parser.parse_args(argv)

    files = arguments.files
    if not files:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        files = sorted(glob.glob(os.path.join(folder, "prbs_range*")))
    try:
        if not files:
            raise CheckError("no PRBS waveform files found")
        if arguments.expect and len(files) != arguments.expect:
            raise CheckError(f"{len(files)} waveform files, expected {arguments.expect}")
        total_errors, lowest_height = 0, None
        for path in files:
            print(f"prbs_check: reading {path}", flush=True)
            times, inputs, outputs = read_wrdata(path)
            errors, height, delay, bits = check(times, inputs, outputs, arguments.unit_interval,
                                                arguments.skip, arguments.phases, arguments.max_latency)
            print(f"prbs_check: {os.path.basename(path)}: {errors} errors in {bits} bits, "
                  f"eye height {height:.1f}% of the swing at {delay * 1e12:.0f} ps delay", flush=True)
            total_errors += errors
            lowest_height = height if lowest_height is None else min(lowest_height, height)
    except CheckError as error:
        print(f"prbs_check: error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {total_errors}")
    print(f"height_pct = {lowest_height:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
