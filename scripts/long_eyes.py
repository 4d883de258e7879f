#!/usr/bin/env python3
"""Long PRBS eyes on the Wilstack model"""

import argparse
import csv
import shutil
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model" / "eye_model.sp"
OSDI = ROOT / "build" / "model" / "wilstack.osdi"
LIMITS = ROOT / "signoff" / "wilstack.limits.toml"

PATTERNS = ("prbs15", "prbs31")
CORNERS = ("tt", "ss_hot", "ff_cold")

# range pin and source amplitude for 1.2 Vpp out, differential volts
RANGES = {"low": (0, 1.2), "high": (1, 0.40)}

# extra bits simulated past the last sent bit, for the latency
TAIL_BITS = 6


COLUMNS = ["run", "pattern", "range", "corner", "status", "bits", "errors", "height_mv", "height_pct",
           "swing_mv", "width_ps", "width_ui", "latency_ps", "run_s"]


class RunError(Exception):
    pass


def say(message):
    print(f"long_eyes: {message}", flush=True)


def corner_supplies(names):
    """Return vdd and vddo of each named corner from the limits file."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    supplies = {}
    for name in names:
        if name not in corners:
            raise RunError(f"corner {name} is not in {LIMITS.name}")
        supplies[name] = (float(corners[name]["vdd"]), float(corners[name]["params"]["vddo"]))
    return supplies


# Run one eye

def run_eye(job):
    pattern, range_name, corner, supplies, fit, sources, out, step = job
    name = f"{pattern}_{range_name}_{corner}"
    row = {"run": name, "pattern": pattern, "range": range_name, "corner": corner, "status": "failed"}
    folder = out / name
    try:
        card = fit / "spec" / "model" / corner / "wilstack_fit.mod"
        source = sources / f"{pattern}.inc"
        for needed in (card, source, OSDI):
            if not needed.is_file():
                raise RunError(f"{needed} is missing")
        reference = eye.read_bits(source)

        # fill the deck into a clean folder
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(model_bench.SPICEINIT)
        shutil.copy(card, folder / "wilstack_fit.mod")
        number, amplitude = RANGES[range_name]
        stop = (len(reference) + TAIL_BITS) * eye.UNIT_INTERVAL
        fields = {"ROOT": ROOT, "CARD": "wilstack_fit.mod", "OSDI": OSDI, "SOURCE": source.resolve(),
                  "PATTERN": pattern, "VDD": supplies[0], "VDDO": supplies[1], "RANGE": number,
                  "AMP": amplitude, "STEP": step, "STOP": f"{stop * 1e9:.6g}n"}

        # run ngspice
        say(f"{name}: running ngspice in {folder}")
        started = time.monotonic()
        model_bench.run_deck(DECK.name, folder, "eye_model", fields)
        row["run_s"] = f"{time.monotonic() - started:.0f}"

        # measure the eye
        times, inputs, outputs = eye.read_waveform(folder / "eye.txt")
        measured = eye.measure(times, inputs, outputs, reference=reference)
        say(eye.report(name, measured))
    except (RunError, eye.EyeError, model_fit.FitError, OSError) as error:
        row["reason"] = str(error)
        say(f"{name}: failed: {error}")
        return row
    row.update({"status": "ok", "bits": measured.bits, "errors": measured.errors,
                "height_mv": f"{measured.height * 1e3:.1f}", "height_pct": f"{100 * measured.height_share:.1f}",
                "swing_mv": f"{measured.swing * 1e3:.1f}", "width_ps": f"{measured.width * 1e12:.1f}",
                "width_ui": f"{measured.width_ui:.3f}", "latency_ps": f"{measured.latency * 1e12:.0f}"})
    return row


# Report the runs

def table(rows):
    heads = ["Pattern", "Range", "Corner", "Bits", "Bit errors", "Height (mV)", "Height (% swing)",
             "Width (ps)", "Width (UI)", "Run (s)"]
    keys = ["pattern", "range", "corner", "bits", "errors", "height_mv", "height_pct",
            "width_ps", "width_ui", "run_s"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in rows:
        if row["status"] == "ok":
            cells = [str(row.get(key, "")) for key in keys]
        else:
            cells = [row["pattern"], row["range"], row["corner"], "failed"] + [""] * 5 + [str(row.get("run_s", ""))]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, required=True, help="model bench output with spec/model/<corner>/wilstack_fit.mod")
    parser.add_argument("--sources", type=Path, required=True, help="folder of prbs15.inc and prbs31.inc")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "eyes")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--patterns", default=",".join(PATTERNS))
    parser.add_argument("--step", default="10p", help="fixed transient step")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)

    corners = [name for name in arguments.corners.split(",") if name]
    patterns = [name for name in arguments.patterns.split(",") if name]
    try:
        supplies = corner_supplies(corners)
    except (RunError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        say(f"error: cannot read the corner supplies: {error}")
        return 1
    jobs = [(pattern, range_name, corner, supplies[corner], arguments.fit.resolve(),
             arguments.sources.resolve(), arguments.out.resolve(), arguments.step)
            for pattern in patterns for range_name in RANGES for corner in corners]
    say(f"{len(jobs)} runs, {arguments.jobs} at a time, in {arguments.out}")
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        rows = list(pool.map(run_eye, jobs))

    # table and csv
    arguments.out.mkdir(parents=True, exist_ok=True)
    with open(arguments.out / "eyes.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS + ["reason"], extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    text = table(rows)
    (arguments.out / "eyes.md").write_text(text)
    print(text, end="")
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        say(f"not run: {row['pattern']}_{row['range']}_{row['corner']}: {row['reason']}")
    say(f"{len(rows) - len(failed)} of {len(rows)} runs measured, results in {arguments.out / 'eyes.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
