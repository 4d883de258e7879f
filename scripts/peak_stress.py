#!/usr/bin/env python3
"""Peak-stress scan"""

import argparse
import array
import math
import os
import re
import sys
from pathlib import Path

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}
DIODE_MODELS = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "sky130_fd_pr__model__parasitic__diode_ps2dn",
}
PASSIVE_PREFIXES = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_")
GROUND = {"0", "gnd"}
STRESS_KINDS = ("gate-source", "gate-drain", "drain-source", "gate-body")
MAX_DEPTH = 50

PROJECT_ROOT = Path(__file__).resolve().parent.parent


class ScanError(Exception):
    pass


def say(message):
    print(f"peak_stress: {message}", flush=True)


# Read the netlist

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    line = re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]
    return line.strip()


def tokenize(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = ""
    depth = 0
    quote = False
    for char in line:
        if char == "'":
            quote = not quote
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth <= 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def pdk_file(path):
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        try:
            path.resolve().relative_to(Path(pdk_root).resolve())
            return True
        except ValueError:
            pass
    return "libs.tech" in path.parts


def resolve_include(name, including_dir, run_dir):
    name = name.strip("\"'")
    path = Path(os.path.expandvars(name))
    if path.is_absolute():
        return path
    for base in (including_dir, run_dir, PROJECT_ROOT, Path.cwd()):
        candidate = base / path
        if candidate.is_file():
            return candidate
    raise ScanError(f"cannot find included file {name} (from {including_dir})")


def logical_lines(path, run_dir, is_top, seen):
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise ScanError(f"cannot read netlist {path}: {error}") from None
    if path.resolve() in seen:
        raise ScanError(f"{path} includes itself")
    seen = seen | {path.resolve()}

    # join continuation lines
    joined = []
    raw_lines = text.splitlines()
    if is_top and raw_lines:
        raw_lines = raw_lines[1:]
    for raw in raw_lines:
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ScanError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + strip_comment(stripped[1:])
            continue
        joined.append(strip_comment(raw))

    in_control = False
    for line in joined:
        if not line:
            continue
        lower = line.lower()
        word = lower.split()[0]
        if word == ".control":
            in_control = True
            continue
        if word == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if word == ".end":
            return
        if word in (".include", ".inc"):
            # keep the file name's case, since only the netlist is case-insensitive
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise ScanError(f"{path}: .include without a file")
            included = resolve_include(parts[1].strip(), path.parent, run_dir)
            if pdk_file(included):
                continue
            yield from logical_lines(included, run_dir, False, seen)
            continue
        yield lower, path


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = []
        self.models = {}
        self.globals = set()


def read_netlist(path, run_dir):
    netlist = Netlist()
    current = None
    for line, source in logical_lines(Path(path), Path(run_dir), True, frozenset()):
        tokens = tokenize(line)
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise ScanError(f"{source}: nested .subckt {tokens[1]} is not supported")
            if len(tokens) < 2:
                raise ScanError(f"{source}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            current = (tokens[1], ports, [])
            continue
        if word == ".ends":
            if current is None:
                raise ScanError(f"{source}: .ends without .subckt")
            netlist.subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if word == ".model" and len(tokens) >= 3:
            netlist.models[tokens[1]] = tokens[2].split("(")[0]
            continue
        if word == ".global":
            netlist.globals.update(tokens[1:])
            continue
        if word.startswith("."):
            continue
        (current[2] if current is not None else netlist.top).append((tokens, source))
    if current is not None:
        raise ScanError(f"subcircuit {current[0]} has no .ends")
    return netlist


# Flatten the hierarchy

class Device:
    def __init__(self, name, kind, nodes):
        self.name = name
        self.kind = kind
        self.nodes = nodes


def mos_polarity(model, netlist):
    kind = netlist.models.get(model, "")
    if kind in ("nmos", "pmos"):
        return "nfet" if kind == "nmos" else "pfet"
    if "nfet" in model or "nmos" in model:
        return "nfet"
    if "pfet" in model or "pmos" in model:
        return "pfet"
    return None


def flatten(netlist):
    devices = []

    def net_name(local, prefix, port_map):
        if local in GROUND:
            return "0"
        if local in port_map:
            return port_map[local]
        if local in netlist.globals or not prefix:
            return local
        return f"{prefix}.{local}"

    def walk(lines, prefix, port_map, depth):
        if depth > MAX_DEPTH:
            raise ScanError(f"hierarchy deeper than {MAX_DEPTH} levels at {prefix}")
        for tokens, source in lines:
            name = tokens[0]
            full = f"{prefix}.{name}" if prefix else name
            if name[0] == "m":
                if len(tokens) < 6:
                    raise ScanError(f"{source}: cannot map MOS {full}")
                kind = mos_polarity(tokens[5], netlist)
                if kind is None:
                    raise ScanError(f"{source}: cannot tell whether {full} ({tokens[5]}) is n or p")
                nodes = [net_name(node, prefix, port_map) for node in tokens[1:5]]
                devices.append(Device(full, kind, dict(zip("dgsb", nodes))))
                continue
            if name[0] != "x":
                continue

            # split nodes from the cell name
            positional = []
            for token in tokens[1:]:
                if "=" in token or token == "params:":
                    break
                positional.append(token)
            if len(positional) < 1:
                raise ScanError(f"{source}: cannot map instance {full}")
            cell = positional[-1]
            nodes = [net_name(node, prefix, port_map) for node in positional[:-1]]

            if cell in MOS_MODELS:
                if len(nodes) != 4:
                    raise ScanError(f"{source}: {full} ({cell}) needs 4 nodes, has {len(nodes)}")
                devices.append(Device(full, MOS_MODELS[cell], dict(zip("dgsb", nodes))))
            elif cell in DIODE_MODELS:
                if len(nodes) != 2:
                    raise ScanError(f"{source}: {full} ({cell}) needs 2 nodes, has {len(nodes)}")
                devices.append(Device(full, "diode", dict(zip("ac", nodes))))
            elif cell.startswith(PASSIVE_PREFIXES):
                continue
            elif cell in netlist.subckts:
                ports, body = netlist.subckts[cell]
                if len(ports) != len(nodes):
                    raise ScanError(f"{source}: {full} has {len(nodes)} nodes, "
                                    f"but {cell} has {len(ports)} ports")
                walk(body, full, dict(zip(ports, nodes)), depth + 1)
            else:
                raise ScanError(f"{source}: cannot map instance {full}, "
                                f"subcircuit {cell} is defined nowhere")

    walk(netlist.top, "", {}, 0)
    return devices


# Read raw files

class Plot:
    def __init__(self, name, variables, columns):
        self.name = name
        self.variables = variables
        self.columns = columns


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
    position = 0
    while True:
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
        if position >= len(data):
            break
        plot, position = read_plot(path, data, position)
        plots.append(plot)
    return plots


def next_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise ScanError(f"raw file {path} is truncated in its header")
    try:
        return data[position:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise ScanError(f"raw file {path} is garbled (binary text in its header)") from None


def read_plot(path, data, position):
    header = {}
    line, position = next_line(path, data, position)
    if not line.startswith("Title:"):
        raise ScanError(f"raw file {path} is garbled (a plot does not start with Title:)")

    # read the header
    while True:
        line, position = next_line(path, data, position)
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if not separator or not key or len(header) > 40:
            raise ScanError(f"raw file {path} is garbled (header line '{line[:60]}')")
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ScanError(f"raw file {path} is garbled (no variable or point count)") from None
    if count < 1 or points < 0:
        raise ScanError(f"raw file {path} is garbled (bad variable or point count)")
    flags = header.get("flags", "real").lower().split()
    width = 2 if "complex" in flags else 1

    # read the variable list
    variables = []
    for index in range(count):
        line, position = next_line(path, data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise ScanError(f"raw file {path} is garbled (variable line '{line[:60]}')")
        variables.append(vector_key(fields[1]))
    line, position = next_line(path, data, position)
    mode = line.strip().lower()

    # read the values
    total = points * count * width
    if mode == "binary:":
        end = position + 8 * total
        if end > len(data):
            raise ScanError(f"raw file {path} is truncated ({points} points announced, "
                            f"{(len(data) - position) // (8 * count * width)} present)")
        values = array.array("d")
        values.frombytes(data[position:end])
        if sys.byteorder != "little":
            values.byteswap()
        position = end
    elif mode == "values:":
        values, position = read_ascii_values(path, data, position, points, count, width)
    else:
        raise ScanError(f"raw file {path} is garbled (expected Binary: or Values:, "
                        f"found '{line[:60]}')")

    if not all(math.isfinite(value) for value in values):
        raise ScanError(f"raw file {path} is garbled (values that are not finite)")
    stride = count * width
    columns = {}
    for index, name in enumerate(variables):
        columns.setdefault(name, values[index * width::stride])
    return Plot(header.get("plotname", ""), variables, columns), position


def read_ascii_values(path, data, position, points, count, width):
    values = array.array("d")
    tokens = []
    for point_index in range(points):
        while len(tokens) < count + 1:
            if position >= len(data):
                raise ScanError(f"raw file {path} is truncated ({points} points announced)")
            line, position = next_line_or_end(path, data, position)
            if line.startswith("Title:"):
                raise ScanError(f"raw file {path} is truncated ({points} points announced)")
            tokens.extend(line.split())
        point = tokens[:count + 1]
        del tokens[:count + 1]
        if point[0] != str(point_index):
            raise ScanError(f"raw file {path} is garbled (point {point_index} is numbered {point[0]})")
        for token in point[1:]:
            parts = token.split(",")
            try:
                if len(parts) != width:
                    raise ValueError(token)
                values.extend(float(part) for part in parts)
            except ValueError:
                raise ScanError(f"raw file {path} is garbled (value {token} at point {point_index})") from None
    if tokens:
        raise ScanError(f"raw file {path} is garbled (more values than announced)")
    return values, position


def next_line_or_end(path, data, position):
    if data.find(b"\n", position) < 0:
        data = data + b"\n"
    return next_line(path, data, position)


# Find the peaks

def peak_abs(first, second):
    differences = [a - b for a, b in zip(first, second)]
    high = max(differences)
    low = min(differences)
    if high >= -low:
        return high, differences.index(high)
    return -low, differences.index(low)


def peak_signed(first, second):
    differences = [a - b for a, b in zip(first, second)]
    high = max(differences)
    return high, differences.index(high)


class Peak:
    def __init__(self, value, device, raw, time):
        self.value = value
        self.device = device
        self.raw = raw
        self.time = time


def better(old, new):
    return new if old is None or new.value > old.value else old


def scan(netlist_path, raw_paths, supply, run_dir, supply_volts=None):
    say(f"reading netlist {netlist_path}")
    devices = flatten(read_netlist(netlist_path, run_dir))
    mos = [device for device in devices if device.kind in ("nfet", "pfet")]
    diodes = [device for device in devices if device.kind == "diode"]
    say(f"mapped {len(mos)} MOS and {len(diodes)} well diodes")
    if not mos:
        raise ScanError(f"no MOS found in {netlist_path}")

    supply = vector_key(supply)
    result = {
        "stress": {kind: None for kind in STRESS_KINDS},
        "junction": None,
        "ratio": None,
        "devices": {},
    }
    for raw_path in raw_paths:
        raw_name = Path(raw_path).name
        plots = read_raw(raw_path)
        transient = [plot for plot in plots if "transient" in plot.name.lower()]
        say(f"reading {raw_path} ({len(transient)} of {len(plots)} plots transient)")
        if not transient:
            raise ScanError(f"raw file {raw_path} has no transient plot")

        supply_peak = None
        file_junction = None
        for plot in transient:
            scan_plot(plot, raw_path, raw_name, mos + diodes, result)
            if supply_volts is not None:
                supply_peak = supply_volts
            elif supply not in plot.columns:
                raise ScanError(f"supply node {supply} is missing from {raw_path}")
            elif len(plot.columns[supply]):
                peak = max(plot.columns[supply])
                supply_peak = peak if supply_peak is None else max(supply_peak, peak)
            file_junction = better(file_junction, plot_junction(plot, raw_name, mos + diodes, result))

        if supply_peak is None or supply_peak <= 0:
            raise ScanError(f"supply node {supply} never rises above 0 V in {raw_path}")
        if file_junction is not None:
            ratio = file_junction.value / supply_peak
            if result["ratio"] is None or ratio > result["ratio"]:
                result["ratio"] = ratio
                result["junction"] = file_junction
                result["supply_peak"] = supply_peak

    return result


def node_vector(plot, node, device, raw_path, points):
    if node == "0":
        return array.array("d", bytes(8 * points))
    if node not in plot.columns:
        raise ScanError(f"node {node} of {device.name} is missing from {raw_path}")
    return plot.columns[node]


def scan_plot(plot, raw_path, raw_name, devices, result):
    time = plot.columns.get(plot.variables[0])
    points = len(time)
    if points == 0:
        raise ScanError(f"raw file {raw_path} has a transient plot with no points")
    for device in devices:
        voltages = {terminal: node_vector(plot, node, device, raw_path, points)
                    for terminal, node in device.nodes.items()}
        record = result["devices"].setdefault(device.name, {"kind": device.kind})
        if device.kind == "diode":
            continue
        pairs = {
            "gate-source": ("g", "s"),
            "gate-drain": ("g", "d"),
            "drain-source": ("d", "s"),
            "gate-body": ("g", "b"),
        }
        for kind, (first, second) in pairs.items():
            value, index = peak_abs(voltages[first], voltages[second])
            peak = Peak(value, device.name, raw_name, time[index])
            record[kind] = better(record.get(kind), peak)
            result["stress"][kind] = better(result["stress"][kind], peak)


def plot_junction(plot, raw_name, devices, result):
    time = plot.columns[plot.variables[0]]
    worst = None
    for device in devices:
        voltages = {terminal: node_vector(plot, node, device, raw_name, len(time))
                    for terminal, node in device.nodes.items()}
        if device.kind == "nfet":
            sides = [(voltages["d"], voltages["b"]), (voltages["s"], voltages["b"])]
        elif device.kind == "pfet":
            sides = [(voltages["b"], voltages["d"]), (voltages["b"], voltages["s"])]
        else:
            sides = [(voltages["c"], voltages["a"])]
        for first, second in sides:
            value, index = peak_signed(first, second)
            peak = Peak(value, device.name, raw_name, time[index])
            record = result["devices"][device.name]
            record["junction"] = better(record.get("junction"), peak)
            worst = better(worst, peak)
    return worst


# Print the results

def describe(peak):
    return f"{peak.value:.4f} V on {peak.device} in {peak.raw} at {peak.time * 1e9:.4f} ns"


def report(result):
    for kind in STRESS_KINDS:
        print(f"worst {kind} {describe(result['stress'][kind])}")
    junction = result["junction"]
    print(f"worst junction reverse bias {describe(junction)}, "
          f"against a supply peak of {result['supply_peak']:.4f} V")
    mos_peak = max(peak.value for peak in result["stress"].values())
    print(f"mos_peak_v = {mos_peak:.4f}")
    print(f"junction_ratio = {result['ratio']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak terminal voltages of every MOS and junction")
    parser.add_argument("raw", nargs="*", help="raw files (default: every *.raw in $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="simulated netlist (default: $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--supply", default="vddo", help="node that scales the junction ratio")
    parser.add_argument("--supply-volts", type=float,
                        help="fixed supply for the junction ratio, for runs where a rail is off")
    parser.add_argument("--expect", type=int, default=0, help="number of raw files that must be there")
    options = parser.parse_args(argv)

    try:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        if options.netlist:
            netlist = Path(options.netlist)
        elif signoff_dir:
            netlist = Path(signoff_dir) / "run.sp"
        else:
            raise ScanError("no netlist: give --netlist or set SIGNOFF_DIR")
        run_dir = Path(signoff_dir) if signoff_dir else netlist.parent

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

        report(scan(netlist, raws, options.supply, run_dir, options.supply_volts))
    except ScanError as error:
        print(f"peak_stress: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
