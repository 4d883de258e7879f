#!/usr/bin/env python3
"""PRBS eye height, eye width and bit check"""

import argparse
import sys
import warnings
from dataclasses import dataclass

import numpy as np

UNIT_INTERVAL = 800e-12


class EyeError(Exception):
    pass


@dataclass
class Eye:
    bits: int
    errors: int
    latency: float
    first_centre: float
    swing: float
    height: float
    height_share: float
    width: float
    width_ui: float
    left: float
    right: float


# Read the inputs

def read_waveform(path):
    """Return time, input and output arrays of an ngspice wrdata file.

    Both layouts of wrdata are read: time, input, output with wr_singlescale,
    and time, input, time, output without it. A header line of vector names
    is skipped."""
    try:
        with open(path) as handle:
            header = handle.readline()
            fields = header.split()
            if fields and _is_number(fields[0]):
                handle.seek(0)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise EyeError(f"{path}: cannot read ({error.strerror})")
    except ValueError as error:
        raise EyeError(f"{path}: unreadable waveform ({error})")
    if table.shape[0] < 2:
        raise EyeError(f"{path}: no waveform")
    if table.shape[1] == 4:
        if not np.array_equal(table[:, 0], table[:, 2]):
            raise EyeError(f"{path}: the two time columns differ")
        table = table[:, [0, 1, 3]]
    elif table.shape[1] != 3:
        raise EyeError(f"{path}: expected time, input and output columns, found {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise EyeError(f"{path}: the waveform holds a value that is not finite")
    times, inputs, outputs = table.T
    if np.any(np.diff(times) <= 0):
        row = int(np.argmax(np.diff(times) <= 0)) + 2
        raise EyeError(f"{path}: time does not increase at data row {row}")
    return times, inputs, outputs


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_bits(path):
    """Return the sent bits listed in the '* bits:' lines of a generated source."""
    try:
        with open(path) as handle:
            text = "".join(line[len("* bits:"):].strip() for line in handle if line.startswith("* bits:"))
    except OSError as error:
        raise EyeError(f"{path}: cannot read ({error.strerror})")
    if not text or set(text) - {"0", "1"}:
        raise EyeError(f"{path}: no '* bits:' lines of 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


# Sample and fold

def sample(times, values, when):
    if np.min(when) < times[0] or np.max(when) > times[-1]:
        raise EyeError("a sample lies outside the waveform")
    return np.interp(when, times, values)


def fold(times, values, first_centre, unit_interval=UNIT_INTERVAL, skip=0, count=None,
         span=2.0, points=160):
    """Cut a waveform into eye traces, one a bit, centred on each bit's eye centre.

    Returns the offsets from the eye centre in seconds (span unit intervals
    wide, points a unit interval) and an array of traces, one row a bit. The
    first_centre and count come from measure()."""
    offsets = (np.arange(int(round(span * points)) + 1) / points - span / 2) * unit_interval
    last = int((times[-1] - first_centre - offsets[-1]) // unit_interval)
    earliest = int(np.ceil((times[0] - first_centre - offsets[0]) / unit_interval))
    start = max(skip, earliest)
    stop = last + 1 if count is None else min(last + 1, count)
    if stop - start < 1:
        raise EyeError("no whole trace fits in the waveform")
    centres = first_centre + np.arange(start, stop) * unit_interval
    traces = np.interp(centres[:, None] + offsets[None, :], times, values)
    return offsets, traces


def fold_file(path, source=None, skip=64, **options):
    """Measure a wrdata file and fold its output into traces for an eye plot.

    Returns the offsets, the traces and the measured Eye; the options go to
    measure()."""
    reference = read_bits(source) if source else None
    times, inputs, outputs = read_waveform(path)
    measured = measure(times, inputs, outputs, skip=skip, reference=reference, **options)
    offsets, traces = fold(times, outputs, measured.first_centre,
                           options.get("unit_interval", UNIT_INTERVAL), skip, skip + measured.bits)
    return offsets, traces, measured


# Measure the eye

def sent_bits(times, inputs, unit_interval=UNIT_INTERVAL, reference=None):
    """Decide the input at each bit centre and, given the source's bits, check them."""
    count = int((times[-1] - times[0]) / unit_interval)
    if reference is not None:
        count = min(count, len(reference))
    if count < 32:
        raise EyeError(f"only {count} bits fit in the waveform")
    centres = times[0] + (np.arange(count) + 0.5) * unit_interval
    bits = (sample(times, inputs, centres) > 0).astype(np.uint8)
    if bits.all() or not bits.any():
        raise EyeError("the input holds one level over the whole record")
    if reference is not None:
        wrong = np.flatnonzero(bits != reference[:count])
        if wrong.size:
            raise EyeError(f"the input differs from the source's bits at {wrong.size} bits, "
                           f"first at bit {wrong[0]}")
    return bits


def _open_edge(offsets, margins):
    """Offset where the margin first falls to zero, by linear interpolation."""
    closed = np.flatnonzero(margins <= 0)
    if closed.size == 0:
        return offsets[-1]
    index = closed[0]
    before, after = margins[index - 1], margins[index]
    return offsets[index - 1] + (offsets[index] - offsets[index - 1]) * before / (before - after)


def measure(times, inputs, outputs, unit_interval=UNIT_INTERVAL, skip=64, max_latency=4e-9,
            threshold=0.0, reference=None, resolution=2e-12):
    """Bit check, eye height at the eye centre and eye width at the threshold.

    The sent bits are the input's sign at each bit centre. The eye centre is
    first put in the middle of the widest gap between the output's threshold
    crossings, folded into one unit interval, and the latency adds the whole
    number of bits at which the decisions match the sent bits best. The eye
    is open where every bit's trace lies on its own side of the threshold,
    and the width is the open span around that centre. The centre then moves
    to the middle of the span, and the height is the lowest one minus the
    highest zero there, against a swing of the mean one minus the mean zero.
    A closed eye has zero width, and its height is taken at the first centre."""
    times = np.asarray(times, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    bits = sent_bits(times, inputs, unit_interval, reference)
    start = times[0]

    # fold the output crossings into one unit interval
    late = times >= start + skip * unit_interval
    above = outputs[late] > threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size < 16:
        raise EyeError(f"the output crosses the threshold {edges.size} times after bit {skip}")
    first = np.flatnonzero(late)[0]
    before, after = first + edges, first + edges + 1
    share = (threshold - outputs[before]) / (outputs[after] - outputs[before])
    crossings = times[before] + share * (times[after] - times[before])
    phases = np.sort(np.mod(crossings - start, unit_interval))
    gaps = np.diff(np.append(phases, phases[0] + unit_interval))
    widest = int(np.argmax(gaps))
    centre_phase = np.mod(phases[widest] + gaps[widest] / 2, unit_interval)

    # pick the whole-bit latency whose decisions match the bits best, either way
    # An inverted output matches no latency, and picking the most right
    # decisions would settle on a wrong latency at half errors instead.
    best = None
    for whole in range(int(max_latency / unit_interval) + 2):
        latency = centre_phase - unit_interval / 2 + whole * unit_interval
        if latency < 0 or latency > max_latency:
            continue
        last = min(len(bits), int((times[-1] - start - latency) / unit_interval - 1.5))
        if last - skip < 16:
            continue
        index = np.arange(skip, last)
        centres = start + (index + 0.5) * unit_interval + latency
        decided = sample(times, outputs, centres) > threshold
        agreement = 2 * np.count_nonzero(decided == bits[index].astype(bool)) / index.size - 1
        if best is None or abs(agreement) > abs(best[0]):
            best = (agreement, latency, index, centres)
    if best is None:
        raise EyeError("no latency up to the limit leaves 16 bits in the record")
    agreement, latency, index, centres = best
    if agreement < 0:
        raise EyeError(f"the output does not follow the input (inverted, {latency * 1e12:.0f} ps late)")
    expected = bits[index].astype(bool)
    sign = np.where(expected, 1.0, -1.0)

    # open span at the threshold around the first centre
    steps = int(np.ceil(unit_interval / resolution))
    offsets = np.arange(-steps, steps + 1) * (unit_interval / steps)
    margins = np.empty_like(offsets)
    for chunk in range(0, offsets.size, 64):
        part = offsets[chunk:chunk + 64]
        levels = np.interp(centres[:, None] + part[None, :], times, outputs)
        margins[chunk:chunk + 64] = np.min(sign[:, None] * (levels - threshold), axis=0)
    middle = steps
    if margins[middle] > 0:
        right_edge = _open_edge(offsets[middle:], margins[middle:])
        left_edge = -_open_edge(-offsets[middle::-1], margins[middle::-1])
        width = right_edge - left_edge
        shift = (left_edge + right_edge) / 2
    else:
        left_edge = right_edge = width = shift = 0.0

    # height, swing and errors at the centre
    levels = sample(times, outputs, centres + shift)
    ones, zeros = levels[expected], levels[~expected]
    if ones.size == 0 or zeros.size == 0:
        raise EyeError("the checked bits hold one level")
    swing = float(np.mean(ones) - np.mean(zeros))
    if swing <= 0:
        raise EyeError("the output does not follow the input (no positive swing at any latency)")
    height = float(np.min(ones) - np.max(zeros))
    errors = int(np.count_nonzero((levels > threshold) != expected))
    return Eye(bits=int(index.size), errors=errors, latency=float(latency + shift),
               first_centre=float(start + 0.5 * unit_interval + latency + shift),
               swing=swing, height=height, height_share=height / swing,
               width=float(width), width_ui=float(width / unit_interval),
               left=float(left_edge - shift), right=float(right_edge - shift))


def report(name, eye):
    return (f"{name}: {eye.errors} errors in {eye.bits} bits, eye height {eye.height * 1e3:.1f} mV "
            f"({100 * eye.height_share:.1f}% of {eye.swing * 1e3:.1f} mV), eye width "
            f"{eye.width * 1e12:.1f} ps ({eye.width_ui:.3f} UI), latency {eye.latency * 1e12:.0f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of time, input and output")
    parser.add_argument("--bits", help="generated PRBS source whose '* bits:' lines the input must carry")
    parser.add_argument("--unit-interval", type=float, default=UNIT_INTERVAL)
    parser.add_argument("--skip", type=int, default=64, help="bits left out at the start")
    parser.add_argument("--max-latency", type=float, default=4e-9)
    parser.add_argument("--threshold", type=float, default=0.0, help="decision level in volts")
    arguments = parser.parse_args(argv)
    try:
        reference = read_bits(arguments.bits) if arguments.bits else None
        print(f"eye: reading {arguments.waveform}", flush=True)
        times, inputs, outputs = read_waveform(arguments.waveform)
        eye = measure(times, inputs, outputs, arguments.unit_interval, arguments.skip,
                      arguments.max_latency, arguments.threshold, reference)
    except EyeError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 1
    print(report(f"eye: {arguments.waveform}", eye), flush=True)
    print(f"bit_errors = {eye.errors}")
    print(f"height_mv = {eye.height * 1e3:.2f}")
    print(f"height_pct = {100 * eye.height_share:.2f}")
    print(f"width_ps = {eye.width * 1e12:.2f}")
    print(f"width_ui = {eye.width_ui:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
