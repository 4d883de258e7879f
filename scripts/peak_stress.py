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
GROUND = "0"
RAILS = ("vdd", "vddo")
CORE_RAIL = "vdd"

# The output stack and the bias tree's replicas of it sit on the substrate but
# work from vddo. Every other substrate device is judged against the core rail.
DOMAINS = {
    "xdut.xstack": "vddo",
    "xdut.xbias.xmrs": "vddo",
    "xdut.xbias.xmsh": "vddo",
}

Device = namedtuple("Device", "name kind nodes")
Peak = namedtuple("Peak", "value device raw time")
Share = namedtuple("Share", "value peak rail volts")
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


# Place every junction under a rail

def domain_rail(name, domains, core_rail):
    best = None
    for prefix, rail in domains.items():
        if name == prefix or name.startswith(prefix + "."):
            if best is None or len(prefix) > len(best):
                best = prefix
    return core_rail if best is None else domains[best]


def place_junctions(devices, rails, domains, core_rail):
    """Return the rail of each device's well and the diodes tied rail to rail."""
    # map each p-well to the rail of its deep n-well
    wells = {}
    tied = set()
    for device in devices:
        if device.kind != "diode":
            continue
        anode, cathode = device.nodes["a"], device.nodes["c"]
        if cathode not in rails:
            raise ScanError(f"diode {device.name} has its cathode on {cathode}, "
                            f"which is not a rail ({', '.join(rails)})")
        if anode in rails or anode == GROUND:
            tied.add(device.name)
        elif wells.setdefault(anode, (cathode, device.name))[0] != cathode:
            raise ScanError(f"p-well {anode} sits on {wells[anode][0]} through {wells[anode][1]} "
                            f"and on {cathode} through {device.name}")

    # find the rail of each MOS body
    placed = {}
    for device in devices:
        if device.kind == "diode":
            placed[device.name] = device.nodes["c"]
            continue
        body = device.nodes["b"]
        if body in rails:
            rail = body
        elif body in wells:
            rail = wells[body][0]
        elif body == GROUND:
            rail = domain_rail(device.name, domains, core_rail)
            if rail not in rails:
                raise ScanError(f"{device.name} is in the domain of {rail}, which is not a rail")
        else:
            raise ScanError(f"cannot place the junctions of {device.name}: its body {body} is not a rail, "
                            "not a p-well with a diode to a rail and not ground")
        placed[device.name] = rail

    if devices and len(tied) == len(devices):
        raise ScanError(f"every junction is tied rail to rail ({', '.join(sorted(tied))}), "
                        "so none can set junction_ratio")
    return placed, tied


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
    if node == GROUND:
        return np.zeros(len(plot.columns[plot.variables[0]]))
    if node not in plot.columns:
        raise ScanError(f"node {node} of {device.name} is missing from {raw_path}")
    return plot.columns[node]


def scan(listing_path, raw_paths, rails=RAILS, rail_volts=None, domains=None, core_rail=CORE_RAIL):
    say(f"reading listing {listing_path}")
    devices = read_listing(listing_path)
    mos = [device for device in devices if device.kind != "diode"]
    say(f"mapped {len(mos)} MOS and {len(devices) - len(mos)} diodes")

    rails = [vector_key(rail) for rail in rails]
    fixed = {vector_key(rail): volts for rail, volts in (rail_volts or {}).items()}
    domains = DOMAINS if domains is None else domains
    placed, tied = place_junctions(devices, rails, domains, vector_key(core_rail))
    if not mos:
        raise ScanError(f"no MOS found in {listing_path}")
    for rail in rails:
        count = sum(1 for name, where in placed.items() if where == rail and name not in tied)
        say(f"judging {count} devices against {rail}")
    say(f"found {len(tied)} diodes tied rail to rail")

    result = {
        "stress": dict.fromkeys(STRESS_KINDS),
        "junction": None,
        "ratio": None,
        "rails": {},
        "tied": {},
        "devices": {device.name: {"kind": device.kind, "rail": placed[device.name]} for device in devices},
    }
    needed = sorted(set(placed.values()) - set(fixed))
    for raw_path in raw_paths:
        raw_name = Path(raw_path).name
        plots = read_raw(raw_path)
        transient = [plot for plot in plots if "transient" in plot.name.lower()]
        say(f"reading {raw_path} ({len(transient)} of {len(plots)} plots transient)")
        if not transient:
            raise ScanError(f"raw file {raw_path} has no transient plot")

        file_peaks = {}
        rail_peaks = {}
        for plot in transient:
            time = plot.columns[plot.variables[0]]
            if len(time) == 0:
                raise ScanError(f"raw file {raw_path} has a transient plot with no points")

            for device in devices:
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
                    file_peaks[device.name] = better(file_peaks.get(device.name), peak)

            # measure the rails
            for rail in needed:
                if rail not in plot.columns:
                    raise ScanError(f"rail node {rail} is missing from {raw_path}")
                rail_peaks[rail] = max(rail_peaks.get(rail, -np.inf), float(plot.columns[rail].max()))

        rail_values = {**rail_peaks, **fixed}
        for rail in needed:
            if rail_values[rail] <= 0:
                raise ScanError(f"rail {rail} never rises above 0 V in {raw_path}")

        # divide each junction by the rail of its own well
        for device in devices:
            peak = file_peaks[device.name]
            rail = placed[device.name]
            share = Share(peak.value / rail_values[rail], peak, rail, rail_values[rail])
            record = result["devices"][device.name]
            record["junction"] = better(record.get("junction"), peak)
            record["share"] = better(record.get("share"), share)
            if device.name in tied:
                result["tied"][device.name] = better(result["tied"].get(device.name), share)
            else:
                result["rails"][rail] = better(result["rails"].get(rail), share)
                result["junction"] = better(result["junction"], share)

    result["ratio"] = result["junction"].value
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
    worst = result["junction"]
    print(f"worst junction reverse bias {describe(worst.peak)}, "
          f"against its well's rail {worst.rail} at {worst.volts:.4f} V")
    for rail, share in sorted(result["rails"].items()):
        print(f"worst share of {rail} {share.value:.4f}, {describe(share.peak)} against {share.volts:.4f} V")
    for name, share in result["tied"].items():
        print(f"diode {name} tied rail to rail, not counted: share of {share.rail} {share.value:.4f}, "
              f"{describe(share.peak)} against {share.volts:.4f} V")
    mos_peak = max(peak.value for peak in result["stress"].values())
    print(f"mos_peak_v = {mos_peak:.4f}")
    print(f"junction_ratio = {result['ratio']:.4f}")


def parse_pairs(option, values):
    pairs = []
    for value in values or []:
        name, equals, setting = value.partition("=")
        name, setting = name.strip().lower(), setting.strip().lower()
        if not equals or not name or not setting:
            raise ScanError(f"bad {option} '{value}': expected NAME=VALUE")
        pairs.append((name, setting, value))
    return pairs


def parse_options(options):
    rails = [rail.strip().lower() for rail in options.rail or RAILS]
    for rail in rails:
        if not rail or rail == GROUND:
            raise ScanError(f"bad --rail '{rail}': a rail must be a named net, not ground")
    listed = ", ".join(rails)
    core_rail = options.core_rail.strip().lower()
    if core_rail not in rails:
        raise ScanError(f"core rail {core_rail} is not a rail ({listed})")

    # read the fixed rail values
    rail_volts = {}
    for name, setting, value in parse_pairs("--rail-volts", options.rail_volts):
        if name not in rails:
            raise ScanError(f"bad --rail-volts '{value}': {name} is not a rail ({listed})")
        try:
            volts = float(setting)
        except ValueError:
            raise ScanError(f"bad --rail-volts '{value}': {setting} is not a number") from None
        if not np.isfinite(volts) or volts <= 0:
            raise ScanError(f"bad --rail-volts '{value}': the rail must be above 0 V")
        rail_volts[name] = volts

    # add the domain prefixes to the table
    domains = dict(DOMAINS)
    for prefix, rail, value in parse_pairs("--domain", options.domain):
        prefix = prefix.rstrip(".")
        if not prefix or rail not in rails:
            raise ScanError(f"bad --domain '{value}': expected PREFIX=RAIL with RAIL one of {listed}")
        domains[prefix] = rail
    return rails, rail_volts, domains, core_rail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak terminal voltages of every MOS and junction")
    parser.add_argument("raw", nargs="*", help="raw files (default: every *.raw in $SIGNOFF_DIR)")
    parser.add_argument("--listing", help=f"ngspice's expanded listing (default: $SIGNOFF_DIR/{LISTING_NAME})")
    parser.add_argument("--csv", help=f"per-device table (default: {CSV_NAME} beside the listing)")
    parser.add_argument("--rail", action="append", metavar="NAME",
                        help=f"supply net that ties wells, repeatable (default: {' and '.join(RAILS)})")
    parser.add_argument("--rail-volts", action="append", metavar="NAME=VOLTS",
                        help="fixed value of a rail instead of its peak, for runs where a rail is off")
    parser.add_argument("--domain", action="append", metavar="PREFIX=RAIL",
                        help="rail of the substrate devices under an instance, added to the built-in table")
    parser.add_argument("--core-rail", default=CORE_RAIL,
                        help=f"rail of substrate devices under no domain prefix (default: {CORE_RAIL})")
    parser.add_argument("--expect", type=int, default=0, help="number of raw files that must be there")
    options = parser.parse_args(argv)

    try:
        rails, rail_volts, domains, core_rail = parse_options(options)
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

        result = scan(listing, raws, rails, rail_volts, domains, core_rail)
        write_table(result, table)
        report(result)
    except ScanError as error:
        print(f"peak_stress: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
