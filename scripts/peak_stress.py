#!/usr/bin/env python3
"""Peak-stress scan"""

import argparse
import csv
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

STRESS_KINDS = {
    "gate-source": ("g", "s"),
    "gate-drain": ("g", "d"),
    "drain-source": ("d", "s"),
    "gate-body": ("g", "b"),
}
POLARITY = {"nmos": "nfet", "pmos": "pfet"}
LISTING_NAME = "expanded.lst"
CSV_NAME = "peak_stress.csv"
LISTING_LINE = re.compile(r"\s*\d+ : (\S.*)")
KIT_CARD = re.compile(r"[a-z]sky130_fd_pr__\w+")
BIN_SUFFIX = re.compile(r"\.\d+$")
BLANKS = re.compile(rb"\s*")

Device = namedtuple("Device", "name kind nodes")
Peak = namedtuple("Peak", "value device raw time")
Plot = namedtuple("Plot", "name variables columns")


class ScanError(Exception):
    pass


def say(message):
    print(f"peak_stress: {message}", flush=True)


# Read the expanded listing

def readable_name(card):
    # Flattened cards are named like m.xdut.xstack.xup.msky130_fd_pr__nfet_01v8,
    # so drop the type letter and the card inside the kit's wrapper.
    parts = card.split(".")
    if len(parts) > 1:
        parts = parts[1:]
    if len(parts) > 1 and KIT_CARD.fullmatch(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def read_listing(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ScanError(f"cannot read listing {path}: {error}") from None
    if not lines:
        raise ScanError(f"listing {path} is empty")

    # split the numbered cards, after the title
    cards = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        match = LISTING_LINE.fullmatch(line)
        if not match:
            raise ScanError(f"{path}:{number}: not a line of an ngspice listing: '{line[:60]}'")
        cards.append((number, match.group(1).split()))
    if not cards or cards[-1][1] != [".end"]:
        raise ScanError(f"listing {path} does not end in .end, so it is cut short")

    # collect the model types, binned models also under their base name
    models = {}
    for number, tokens in cards:
        if tokens[0] == ".model" and len(tokens) >= 3:
            kind = tokens[2].split("(")[0]
            models[tokens[1]] = kind
            models.setdefault(BIN_SUFFIX.sub("", tokens[1]), kind)

    # map the MOS and diode cards
    devices = []
    for number, tokens in cards:
        word = tokens[0]
        if word[0] == "x" or word == ".subckt":
            raise ScanError(f"{path}:{number}: {word} is not flattened, "
                            "so the listing was not written with 'listing e'")
        if word[0] == "m":
            if len(tokens) < 6:
                raise ScanError(f"{path}:{number}: cannot map MOS {word}")
            kind = POLARITY.get(models.get(tokens[5]))
            if kind is None:
                raise ScanError(f"{path}:{number}: cannot tell whether {word} ({tokens[5]}) is n or p")
            devices.append(Device(readable_name(word), kind, dict(zip("dgsb", tokens[1:5]))))
        elif word[0] == "d":
            if len(tokens) < 4:
                raise ScanError(f"{path}:{number}: cannot map diode {word}")
            devices.append(Device(readable_name(word), "diode", dict(zip("ac", tokens[1:3]))))

    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise ScanError(f"listing {path} maps two devices to {twice[0]}")
    return devices


# Read raw files

def vector_key(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise ScanError(f"cannot read raw file {path}: {error}") from None
    if not data.strip():
        raise ScanError(f"raw file {path} is empty")

    plots = []
    position = BLANKS.match(data).end()
    while position < len(data):
        plot, position = read_plot(path, data, position)
        plots.append(plot)
        position = BLANKS.match(data, position).end()
    return plots


def read_plot(path, data, position):
    def next_line():
        nonlocal position
        end = data.find(b"\n", position)
        if end < 0:
            raise ScanError(f"raw file {path} is truncated in its header")
        try:
            text = data[position:end].decode("ascii").strip()
        except UnicodeDecodeError:
            raise ScanError(f"raw file {path} is garbled (binary text in its header)") from None
        position = end + 1
        return text

    # read the header
    if not next_line().startswith("Title:"):
        raise ScanError(f"raw file {path} is garbled (a plot does not start with Title:)")
    header = {}
    line = next_line()
    while line.lower() != "variables:":
        key, colon, value = line.partition(":")
        if not colon or not key or len(header) > 40:
            raise ScanError(f"raw file {path} is garbled (header line '{line[:60]}')")
        header[key.strip().lower()] = value.strip()
        line = next_line()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ScanError(f"raw file {path} is garbled (no variable or point count)") from None
    if count < 1 or points < 0:
        raise ScanError(f"raw file {path} is garbled (bad variable or point count)")
    width = 2 if "complex" in header.get("flags", "").lower().split() else 1

    # read the variable list
    variables = []
    for index in range(count):
        line = next_line()
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise ScanError(f"raw file {path} is garbled (variable line '{line[:60]}')")
        variables.append(vector_key(fields[1]))

    # read the values
    mode = next_line().lower()
    size = points * count * width
    if mode == "binary:":
        present = (len(data) - position) // (8 * count * width)
        if present < points:
            raise ScanError(f"raw file {path} is truncated ({points} points announced, {present} present)")
        values = np.frombuffer(data, "<f8", size, position)
        position += 8 * size
    elif mode == "values:":
        end = data.find(b"\nTitle:", position)
        end = len(data) if end < 0 else end + 1
        tokens = data[position:end].replace(b",", b" ").split()
        position = end
        if len(tokens) < points * (1 + count * width):
            raise ScanError(f"raw file {path} is truncated ({points} points announced)")
        if len(tokens) > points * (1 + count * width):
            raise ScanError(f"raw file {path} is garbled (more values than announced)")
        table = np.array(tokens).reshape(points, 1 + count * width)
        try:
            numbers = table[:, 0].astype(int)
            values = table[:, 1:].astype(float)
        except ValueError:
            raise ScanError(f"raw file {path} is garbled (a value that is not a number)") from None
        if not np.array_equal(numbers, np.arange(points)):
            raise ScanError(f"raw file {path} is garbled (points out of order)")
    else:
        raise ScanError(f"raw file {path} is garbled (expected Binary: or Values:, found '{mode[:60]}')")

    # keep the real parts, one column per variable
    values = values.reshape(points, count, width)[:, :, 0]
    if not np.isfinite(values).all():
        raise ScanError(f"raw file {path} is garbled (values that are not finite)")
    columns = {}
    for index, name in enumerate(variables):
        columns.setdefault(name, values[:, index])
    return Plot(header.get("plotname", ""), variables, columns), position


# Find the peaks

def peak_abs(difference):
    high = int(difference.argmax())
    low = int(difference.argmin())
    if difference[high] >= -difference[low]:
        return float(difference[high]), high
    return float(-difference[low]), low


def better(old, new):
    return new if old is None or new.value > old.value else old


def junction_sides(device, volts):
    if device.kind == "nfet":
        return [(volts["d"], volts["b"]), (volts["s"], volts["b"])]
    if device.kind == "pfet":
        return [(volts["b"], volts["d"]), (volts["b"], volts["s"])]
    return [(volts["c"], volts["a"])]


def node_volts(plot, node, device, raw_path):
    if node == "0":
        return np.zeros(len(plot.columns[plot.variables[0]]))
    if node not in plot.columns:
        raise ScanError(f"node {node} of {device.name} is missing from {raw_path}")
    return plot.columns[node]


def scan(listing_path, raw_paths, supply, supply_volts=None):
    say(f"reading listing {listing_path}")
    devices = read_listing(listing_path)
    mos = [device for device in devices if device.kind != "diode"]
    diodes = [device for device in devices if device.kind == "diode"]
    say(f"mapped {len(mos)} MOS and {len(diodes)} diodes")
    if not mos:
        raise ScanError(f"no MOS found in {listing_path}")

    supply = vector_key(supply)
    result = {
        "stress": dict.fromkeys(STRESS_KINDS),
        "junction": None,
        "ratio": None,
        "devices": {device.name: {"kind": device.kind} for device in devices},
    }
    for raw_path in raw_paths:
        raw_name = Path(raw_path).name
        plots = read_raw(raw_path)
        transient = [plot for plot in plots if "transient" in plot.name.lower()]
        say(f"reading {raw_path} ({len(transient)} of {len(plots)} plots transient)")
        if not transient:
            raise ScanError(f"raw file {raw_path} has no transient plot")

        supply_peak = supply_volts
        file_junction = None
        for plot in transient:
            time = plot.columns[plot.variables[0]]
            if len(time) == 0:
                raise ScanError(f"raw file {raw_path} has a transient plot with no points")
            if supply_volts is None:
                if supply not in plot.columns:
                    raise ScanError(f"supply node {supply} is missing from {raw_path}")
                peak = float(plot.columns[supply].max())
                supply_peak = peak if supply_peak is None else max(supply_peak, peak)

            for device in mos + diodes:
                volts = {terminal: node_volts(plot, node, device, raw_path)
                         for terminal, node in device.nodes.items()}
                record = result["devices"][device.name]

                # check the four MOS voltages
                if device.kind != "diode":
                    for kind, (first, second) in STRESS_KINDS.items():
                        value, index = peak_abs(volts[first] - volts[second])
                        peak = Peak(value, device.name, raw_name, float(time[index]))
                        record[kind] = better(record.get(kind), peak)
                        result["stress"][kind] = better(result["stress"][kind], peak)

                # check the reverse bias of each junction
                for first, second in junction_sides(device, volts):
                    difference = first - second
                    index = int(difference.argmax())
                    peak = Peak(float(difference[index]), device.name, raw_name, float(time[index]))
                    record["junction"] = better(record.get("junction"), peak)
                    file_junction = better(file_junction, peak)

        if supply_peak is None or supply_peak <= 0:
            raise ScanError(f"supply node {supply} never rises above 0 V in {raw_path}")
        ratio = file_junction.value / supply_peak
        if result["ratio"] is None or ratio > result["ratio"]:
            result["ratio"] = ratio
            result["junction"] = file_junction
            result["supply_peak"] = supply_peak

    return result


# Write the results

def write_table(result, path):
    header = ["device", "type", "peak_v"]
    for kind in STRESS_KINDS:
        column = kind.replace("-", "_")
        header += [f"{column}_v", f"{column}_raw", f"{column}_time_ns"]
    rows = []
    for name, record in sorted(result["devices"].items()):
        if record["kind"] == "diode":
            continue
        peaks = [record[kind] for kind in STRESS_KINDS]
        row = [name, record["kind"], f"{max(peak.value for peak in peaks):.6f}"]
        for peak in peaks:
            row += [f"{peak.value:.6f}", peak.raw, f"{peak.time * 1e9:.6f}"]
        rows.append(row)
    try:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(rows)
    except OSError as error:
        raise ScanError(f"cannot write {path}: {error}") from None
    say(f"wrote {path} ({len(rows)} MOS)")


def describe(peak):
    return f"{peak.value:.4f} V on {peak.device} in {peak.raw} at {peak.time * 1e9:.4f} ns"


def report(result):
    for kind in STRESS_KINDS:
        print(f"worst {kind} {describe(result['stress'][kind])}")
    print(f"worst junction reverse bias {describe(result['junction'])}, "
          f"against a supply peak of {result['supply_peak']:.4f} V")
    mos_peak = max(peak.value for peak in result["stress"].values())
    print(f"mos_peak_v = {mos_peak:.4f}")
    print(f"junction_ratio = {result['ratio']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak terminal voltages of every MOS and junction")
    parser.add_argument("raw", nargs="*", help="raw files (default: every *.raw in $SIGNOFF_DIR)")
    parser.add_argument("--listing", help=f"ngspice's expanded listing (default: $SIGNOFF_DIR/{LISTING_NAME})")
    parser.add_argument("--csv", help=f"per-device table (default: {CSV_NAME} beside the listing)")
    parser.add_argument("--supply", default="vddo", help="node that scales the junction ratio")
    parser.add_argument("--supply-volts", type=float,
                        help="fixed supply for the junction ratio, for runs where a rail is off")
    parser.add_argument("--expect", type=int, default=0, help="number of raw files that must be there")
    options = parser.parse_args(argv)

    try:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        if options.listing:
            listing = Path(options.listing)
        elif signoff_dir:
            listing = Path(signoff_dir) / LISTING_NAME
        else:
            raise ScanError("no listing: give --listing or set SIGNOFF_DIR")
        table = Path(options.csv) if options.csv else Path(signoff_dir or listing.parent) / CSV_NAME

        if options.raw:
            raws = [Path(raw) for raw in options.raw]
        elif signoff_dir:
            raws = sorted(Path(signoff_dir).glob("*.raw"))
        else:
            raws = []
        if not raws:
            raise ScanError(f"no raw file to scan (looked in {signoff_dir or 'the arguments'})")
        if options.expect and len(raws) != options.expect:
            raise ScanError(f"{len(raws)} raw files, expected {options.expect}: "
                            "a run of the testbench did not finish")
        if options.supply_volts is not None and options.supply_volts <= 0:
            raise ScanError("--supply-volts must be above 0")

        result = scan(listing, raws, options.supply, options.supply_volts)
        write_table(result, table)
        report(result)
    except ScanError as error:
        print(f"peak_stress: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
