#!/usr/bin/env python3
"""PRBS bit check and eye height"""

import argparse
import glob
import os
import sys

from eye import EyeError, read_waveform, sample


class CheckError(Exception):
    pass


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
            times, inputs, outputs = read_waveform(path)
            errors, height, delay, bits = check(times, inputs, outputs, arguments.unit_interval,
                                                arguments.skip, arguments.phases, arguments.max_latency)
            print(f"prbs_check: {os.path.basename(path)}: {errors} errors in {bits} bits, "
                  f"eye height {height:.1f}% of the swing at {delay * 1e12:.0f} ps delay", flush=True)
            total_errors += errors
            lowest_height = height if lowest_height is None else min(lowest_height, height)
    except (CheckError, EyeError) as error:
        print(f"prbs_check: error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {total_errors}")
    print(f"height_pct = {lowest_height:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
