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


# Run the transistors

def whole_driver(run_dir, common, vdd, vddo):
    """Trim code and each range's gain of the whole driver, the run the model is judged against."""
    output = run_deck("transistors_ac.sp", run_dir, "transistors_ac", common)
    codes = re.findall(r"^trim_code = (\d+)$", output, re.M)
    if len(codes) != 1:
        raise FitError("transistors_ac printed no trim code")
    points = {int(row[0]): row[1:] for row in parse_lines(output, "operating point", 3)}
    if sorted(points) != [0, 1]:
        raise FitError("transistors_ac printed no operating point for each range")
    for number, (run_vdd, run_vddo) in points.items():
        check_supplies(f"range {number}", run_vdd, run_vddo, vdd, vddo)
    frequency, low = model_fit.read_complex(run_dir / "transistors_r0.txt", "h")
    high = read_sweep(run_dir / "transistors_r1.txt", "h", frequency)
    return int(codes[0]), frequency, {0: low, 1: high}


def check_supplies(what, run_vdd, run_vddo, vdd, vddo):
    if abs(run_vdd - vdd) > 1e-3 or abs(run_vddo - vddo) > 1e-3:
        raise FitError(f"{what} ran at vdd {run_vdd:.4g} V and vddo {run_vddo:.4g} V, "
                       f"not at the corner's {vdd:.4g} V and {vddo:.4g} V")


def read_sweep(path, name, frequency):
    sweep, values = model_fit.read_complex(path, name)
    if not np.array_equal(sweep, frequency):
        raise FitError(f"{path.name} is not on the whole driver's sweep")
    return values


def amplitude_rows(output, fields, key=None):
    rows = parse_lines(output, "amplitude", fields)
    if key is not None:
        rows = [row[1:] for row in rows if int(row[0]) == key]
    return [row[1] for row in rows], [row[2] for row in rows]


# Fit the model from the block runs

def fit_blocks(run_dir, common, trim, frequency, vdd, vddo):
    params = {}

    # output stack: gain, output admittance, compression
    output = run_deck("stack.sp", run_dir, "stack", common)
    rows = parse_lines(output, "operating point", 4)
    if len(rows) != 1:
        raise FitError("stack printed no operating point")
    iside, iddo, run_vdd, run_vddo = rows[0]
    check_supplies("the stack", run_vdd, run_vddo, vdd, vddo)
    if iddo < 0:
        raise FitError(f"vddo supplies {iddo * 1e3:.3g} mA less than the load draws")
    cgate = parse_lines(output, "lower gate", 1)
    if len(cgate) != 1 or not cgate[0][0] > 0:
        raise FitError("stack printed no lower-gate capacitance")
    z_side = read_sweep(run_dir / "stack_output.txt", "z", frequency)
    gout, cout = model_fit.fit_output(frequency, z_side)
    stack = model_fit.fit_block(frequency, -read_sweep(run_dir / "stack_gain.txt", "h", frequency) / z_side)
    say_fit("stack", stack)
    params.update({"gout": gout, "cout": cout, "iddo": iddo, "gm_s": stack["gain"], "f0_s": stack["f0"],
                   "q_s": stack["q"], "fz_s": stack["fz"],
                   "ibias": iside - gout * (vddo - model_fit.LOAD_OHMS * iside)})
    inputs, outputs = amplitude_rows(output, 3)
    small = params["gm_s"] * abs(model_fit.block_shape(
        np.array([model_fit.COMPRESSION_HZ]), stack["f0"], stack["q"], stack["fz"])[0])
    params["ilim"], params["n_s"], residual = model_fit.fit_limit(small, inputs, outputs)
    say(f"stack compression: limit {params['ilim'] * 1e3:.3f} mA, sharpness {params['n_s']:.2f}, "
        f"rms error {residual:.3f} dB over {len(inputs)} levels")

    # followers with their coupling
    run_deck("follower.sp", run_dir, "follower", common)
    follower = model_fit.fit_block(frequency, read_sweep(run_dir / "follower_gain.txt", "h", frequency),
                                   coupled=True)
    say_fit("follower", follower)
    params.update({"a_f": follower["gain"], "f_hp": follower["f_hp"], "f0_f": follower["f0"],
                   "q_f": follower["q"], "fz_f": follower["fz"]})

    # input pair at the test code, loaded by the followers
    output = run_deck("pair.sp", run_dir, "pair", {**common, "TRIM": trim, "CGATE": f"{cgate[0][0]:.6g}"})
    supplies = parse_lines(output, "operating point", 2)
    if len(supplies) != 2:
        raise FitError("pair printed no operating point for each range")
    params["idd"] = supplies[-1][1]
    signs = set()
    for number, name in RANGES.items():
        pair = model_fit.fit_block(frequency, read_sweep(run_dir / f"pair_r{number}.txt", "h", frequency))
        say_fit(f"pair, {name} range", pair)
        params.update({f"a_{name}": pair["gain"], f"f0_{name}": pair["f0"], f"q_{name}": pair["q"],
                       f"fz_{name}": pair["fz"]})
        signs.add(pair["sign"] * follower["sign"] * stack["sign"])
        inputs, outputs = amplitude_rows(output, 4, number)
        small, _, _ = model_fit.stage_gains(params, name)
        params[f"vlim_{name}"], params[f"n_{name}"], residual = model_fit.fit_limit(small, inputs, outputs)
        say(f"pair, {name} range compression: limit {params[f'vlim_{name}']:.4f} V, sharpness "
            f"{params[f'n_{name}']:.2f}, rms error {residual:.3f} dB over {len(inputs)} levels")
    if len(signs) != 1:
        raise FitError("the two ranges' pairs have opposite polarity")
    params["polarity"] = signs.pop()
    return params


def say_fit(name, fit):
    say(f"{name} fitted: gain {fit['gain']:.5g}, f0 {fit['f0'] / 1e6:.1f} MHz, Q {fit['q']:.3f}, "
        f"zero {fit['fz'] / 1e6:.1f} MHz, shape rms {fit['rms_db']:.3f} dB up to {fit['top'] / 1e6:.0f} MHz")


def run_model(run_dir, params, frequency, vdd, vddo):
    card = run_dir / "wilstack_fit.mod"
    card.write_text(model_fit.model_card("wilstack_fit", params))
    run_deck("model_ac.sp", run_dir, "model_ac", {"ROOT": ROOT, "CARD": card.name, "OSDI": OSDI,
                                                  "VDD": vdd, "VDDO": vddo})
    return {number: read_sweep(run_dir / f"model_r{number}.txt", "h", frequency) for number in RANGES}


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
        common = {"ROOT": ROOT, "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"]}
        trim, frequency, responses = whole_driver(run_dir, common, vdd, vddo)
        params = fit_blocks(run_dir, common, trim, frequency, vdd, vddo)
        model = run_model(run_dir, params, frequency, vdd, vddo)

        # compare with the whole driver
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
            figure(f"a_{name}", params[f"a_{name}"])
            figure(f"f0_{name}_mhz", params[f"f0_{name}"] / 1e6)
            figure(f"q_{name}", params[f"q_{name}"])
            figure(f"fz_{name}_mhz", params[f"fz_{name}"] / 1e6)
            figure(f"vlim_{name}_v", params[f"vlim_{name}"])
            figure(f"n_{name}", params[f"n_{name}"])
            figure(f"p1db_{name}_vpp", model_fit.model_p1db(params, name))
        figure("a_f", params["a_f"])
        figure("f_hp_khz", params["f_hp"] / 1e3)
        figure("f0_f_mhz", params["f0_f"] / 1e6)
        figure("q_f", params["q_f"])
        figure("fz_f_mhz", params["fz_f"] / 1e6)
        figure("gm_s_ms", params["gm_s"] * 1e3)
        figure("f0_s_mhz", params["f0_s"] / 1e6)
        figure("q_s", params["q_s"])
        figure("fz_s_mhz", params["fz_s"] / 1e6)
        figure("ilim_ma", params["ilim"] * 1e3)
        figure("n_s", params["n_s"])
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
