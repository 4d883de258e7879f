#!/usr/bin/env python3
"""Wilstack model bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "wilstack.osdi"
RANGES = {0: "low", 1: "high"}

# ngspice start-up, as signoff sets it for its own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def say(message):
    print(f"model: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Run one deck

def run_deck(template, run_dir, name, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise FitError(f"{template}: no value for {', '.join(sorted(set(leftover)))}")
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    say(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    output = log.read_text()
    errors = [line for line in output.split("\n") if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors or f"{name} done" not in output:
        detail = errors[0].strip() if errors else f"status {result.returncode}"
        raise FitError(f"{deck.name} failed ({detail}); see {log}")
    return output


def parse_lines(output, word, fields):
    rows = []
    for line in output.split("\n"):
        if line.startswith(word + " "):
            values = line[len(word):].split()
            if len(values) != fields:
                raise FitError(f"unreadable line '{line.strip()}'")
            try:
                rows.append([float(value) for value in values])
            except ValueError:
                raise FitError(f"unreadable line '{line.strip()}'")
    return rows


# Fit the model at this corner

def fit_corner(run_dir, header, netlist, vdd, vddo):
    common = {"ROOT": ROOT, "HEADER": header, "NETLIST": netlist}

    # transistors, small signal
    output = run_deck("transistors_ac.sp", run_dir, "transistors_ac", common)
    codes = re.findall(r"^trim_code = (\d+)$", output, re.M)
    if len(codes) != 1:
        raise FitError("transistors_ac printed no trim code")
    trim = int(codes[0])
    points = {int(row[0]): row[1:] for row in parse_lines(output, "operating point", 6)}
    if sorted(points) != [0, 1]:
        raise FitError("transistors_ac printed no operating point for each range")
    for number, (_, _, _, run_vdd, run_vddo) in points.items():
        if abs(run_vdd - vdd) > 1e-3 or abs(run_vddo - vddo) > 1e-3:
            raise FitError(f"range {number} ran at vdd {run_vdd:.4g} V and vddo {run_vddo:.4g} V, "
                           f"not at the corner's {vdd:.4g} V and {vddo:.4g} V")

    responses, impedances = {}, {}
    for number in RANGES:
        frequency, responses[number] = model_fit.read_complex(run_dir / f"transistors_r{number}.txt", "h")
        impedance_frequency, impedances[number] = model_fit.read_complex(run_dir / f"output_r{number}.txt", "z")
        if not np.array_equal(frequency, impedance_frequency):
            raise FitError("gain and output sweeps differ")

    # output sinks and supplies, from the high range
    outputs = [model_fit.fit_output(frequency, impedances[number]) for number in RANGES]
    gout = float(np.mean([pair[0] for pair in outputs]))
    cout = float(np.mean([pair[1] for pair in outputs]))
    iside, idd, iddo = points[1][:3]
    if iddo < 0:
        raise FitError(f"vddo supplies {iddo * 1e3:.3g} mA less than the load draws")
    params = {"gout": gout, "cout": cout, "idd": idd, "iddo": iddo,
              "ibias": iside - gout * (vddo - model_fit.LOAD_OHMS * iside)}

    # gain, coupling corner and pole pair of each range
    ranges = {}
    for number, name in RANGES.items():
        ranges[name] = model_fit.fit_range(frequency, responses[number], impedances[number], gout, cout, name)
        say(f"{name} range fitted: " + ", ".join(f"{key} {value:.4g}" for key, value in ranges[name].items()))
        params[f"gm_{name}"] = ranges[name]["gm"]
        params[f"f0_{name}"] = ranges[name]["f0"]
        params[f"q_{name}"] = ranges[name]["q"]
    polarities = {fit["polarity"] for fit in ranges.values()}
    if len(polarities) != 1:
        raise FitError("the two ranges have opposite polarity")
    params["polarity"] = polarities.pop()
    params["f_hp"] = float(np.mean([fit["f_hp"] for fit in ranges.values()]))

    # transistors, large signal at 200 MHz
    output = run_deck("transistors_compression.sp", run_dir, "transistors_compression", {**common, "TRIM": trim})
    levels = parse_lines(output, "amplitude", 4)
    limits = {}
    for number, name in RANGES.items():
        rows = [row for row in levels if int(row[0]) == number]
        small, load = model_fit.stage_at(params, name)
        limit, residual = model_fit.fit_limit(small, [row[2] for row in rows], [row[3] for row in rows])
        say(f"{name} range compression: limit {limit * 1e3:.3f} mA, rms error {residual:.3f} dB over {len(rows)} levels")
        params[f"ilim_{name}"] = limit
        limits[name] = model_fit.output_p1db(small, limit, load)

    # model, small signal
    card = run_dir / "wilstack_fit.mod"
    card.write_text(model_fit.model_card("wilstack_fit", params))
    run_deck("model_ac.sp", run_dir, "model_ac", {"ROOT": ROOT, "CARD": card.name, "OSDI": OSDI,
                                                  "VDD": vdd, "VDDO": vddo})
    model = {}
    for number in RANGES:
        model_frequency, model[number] = model_fit.read_complex(run_dir / f"model_r{number}.txt", "h")
        if not np.array_equal(model_frequency, frequency):
            raise FitError("model and transistor sweeps differ")
    return trim, params, frequency, responses, model, limits


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Wilstack model to the transistors at one corner")
    parser.parse_args(argv)
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDO"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise FitError(f"{', '.join(missing)} not set")
        if not OSDI.is_file():
            raise FitError(f"{OSDI} is missing (make builds it)")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        (run_dir / ".spiceinit").write_text(SPICEINIT)
        vdd, vddo = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDO"])
        trim, params, frequency, responses, model, limits = fit_corner(
            run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vddo)

        # compare bandwidths
        figure("trim_code", trim)
        for number, name in RANGES.items():
            transistors_bw = model_fit.bandwidth(frequency, responses[number])
            model_bw = model_fit.bandwidth(frequency, model[number])
            figure(f"transistors_bw_{name}_mhz", transistors_bw / 1e6)
            figure(f"model_bw_{name}_mhz", model_bw / 1e6)
            figure(f"bw_err_{name}_pct", abs(model_bw / transistors_bw - 1) * 100)
            figure(f"shape_err_{name}_db", model_fit.shape_error_db(
                frequency, responses[number], model[number], 2 * transistors_bw))
            figure(f"transistors_gain_{name}_db", model_fit.gain_db(frequency, responses[number]))
            figure(f"model_gain_{name}_db", model_fit.gain_db(frequency, model[number]))

        # fitted parameters
        for name in RANGES.values():
            figure(f"gm_{name}_ms", params[f"gm_{name}"] * 1e3)
            figure(f"f0_{name}_mhz", params[f"f0_{name}"] / 1e6)
            figure(f"q_{name}", params[f"q_{name}"])
            figure(f"ilim_{name}_ma", params[f"ilim_{name}"] * 1e3)
            figure(f"p1db_{name}_vpp", limits[name])
        figure("f_hp_khz", params["f_hp"] / 1e3)
        figure("gout_ms", params["gout"] * 1e3)
        figure("cout_ff", params["cout"] * 1e15)
        figure("ibias_ma", params["ibias"] * 1e3)
        figure("idd_ma", params["idd"] * 1e3)
        figure("iddo_ma", params["iddo"] * 1e3)
        say(f"model card written to {run_dir / 'wilstack_fit.mod'}")
    except FitError as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
