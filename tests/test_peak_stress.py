"""Peak-stress scan tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "peak_stress.py"

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402
import peak_stress  # noqa: E402

TIME = [0.0, 1e-9, 2e-9, 3e-9]


def run_scan(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    print(result.stdout, result.stderr)
    return result


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+.\deE]+)$", stdout, re.M)}


def write_raw(path, nodes, time=TIME, binary=False):
    path.write_bytes(make_cases.raw_text([make_cases.transient(nodes, time)], binary))
    return path


def pair_nodes(**changes):
    """Return the pair case's nodes at 0 V and vddo at 3.3 V, with some waveforms changed."""
    names = ["da", "ga", "sa", "db", "gb", "sb", "bb"]
    nodes = {name: [0.0] * len(TIME) for name in names}
    nodes["vddo"] = [3.3] * len(TIME)
    nodes.update(changes)
    return nodes


def pair_scan(*raws):
    return peak_stress.scan(CASES / "pair.sp", raws, "vddo", CASES)


# Check the generated cases

def test_cases_match_generator():
    for name, data in make_cases.cases().items():
        path = CASES / name
        if not path.exists():
            path.write_bytes(data)
        assert path.read_bytes() == data, f"{name} differs from make_cases.py, rerun it"


# Check a known answer

@pytest.mark.parametrize("raw", ["hier_ascii.raw", "hier_binary.raw"])
def test_hierarchy_known_answer(raw):
    result = peak_stress.scan(CASES / "hier.sp", [CASES / raw], "vddo", CASES)
    devices = result["devices"]
    assert set(devices) == {"x1.xn", "x1.xinner.xp", "x1.xinner.xd", "x1.xinner.xs"}

    # check every device's own peaks
    expected = {
        "x1.xn": {"gate-source": (1.5, 2e-9), "gate-drain": (0.8, 2e-9),
                  "drain-source": (0.9, 1e-9), "gate-body": (1.6, 2e-9), "junction": (1.0, 1e-9)},
        "x1.xinner.xp": {"gate-source": (1.8, 2e-9), "gate-drain": (2.4, 3e-9),
                         "drain-source": (2.6, 3e-9), "gate-body": (1.85, 2e-9), "junction": (2.9, 3e-9)},
        "x1.xinner.xd": {"junction": (3.35, 3e-9)},
        "x1.xinner.xs": {"junction": (3.4, 3e-9)},
    }
    for device, peaks in expected.items():
        for kind, (value, time) in peaks.items():
            peak = devices[device][kind]
            assert peak.value == pytest.approx(value, abs=1e-9), (device, kind)
            assert peak.time == pytest.approx(time), (device, kind)

    assert result["junction"].device == "x1.xinner.xs"
    assert result["ratio"] == pytest.approx(3.4 / 3.3, abs=1e-9)


def test_hierarchy_printed_figures():
    result = run_scan("--netlist", CASES / "hier.sp", CASES / "hier_ascii.raw")
    assert result.returncode == 0
    assert figures(result.stdout) == {"mos_peak_v": 2.6, "junction_ratio": 1.0303}
    assert "worst drain-source 2.6000 V on x1.xinner.xp in hier_ascii.raw at 3.0000 ns" in result.stdout
    assert "mapped 2 MOS and 2 well diodes" in result.stdout


def test_signoff_dir_default(tmp_path):
    shutil.copy(CASES / "hier.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "hier_cells.spice", tmp_path)
    shutil.copy(CASES / "hier_binary.raw", tmp_path / "b.raw")
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert figures(result.stdout)["mos_peak_v"] == 2.6


# Pick the worst

@pytest.mark.parametrize("first, second, device", [(1.0, 0.5, "xa"), (0.5, 1.0, "mb")])
def test_worst_device(tmp_path, first, second, device):
    raw = write_raw(tmp_path / "a.raw", pair_nodes(ga=[0, first, 0, 0], gb=[0, second, 0, 0]))
    result = pair_scan(raw)
    assert result["stress"]["gate-source"].device == device
    assert result["stress"]["gate-source"].value == pytest.approx(1.0)


@pytest.mark.parametrize("first, second, worst", [(1.0, 1.2, "two.raw"), (1.2, 1.0, "one.raw")])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_file(tmp_path, first, second, worst, reverse):
    one = write_raw(tmp_path / "one.raw", pair_nodes(ga=[0, first, 0, 0]))
    two = write_raw(tmp_path / "two.raw", pair_nodes(ga=[0, second, 0, 0]), binary=True)
    raws = [two, one] if reverse else [one, two]
    peak = pair_scan(*raws)["stress"]["gate-source"]
    assert peak.raw == worst
    assert peak.value == pytest.approx(1.2)


@pytest.mark.parametrize("wave, time", [([0, 1.0, 0, 0.7], 1e-9), ([0, 0.7, 0, 1.0], 3e-9)])
def test_worst_time(tmp_path, wave, time):
    raw = write_raw(tmp_path / "a.raw", pair_nodes(ga=wave))
    peak = pair_scan(raw)["stress"]["gate-body"]
    assert peak.time == pytest.approx(time)
    assert peak.value == pytest.approx(1.0)


@pytest.mark.parametrize("changes, kind", [
    ({"gb": [0.6] * 4, "sb": [-0.6] * 4}, "gate-source"),
    ({"gb": [0.6] * 4, "db": [-0.6] * 4}, "gate-drain"),
    ({"db": [0.6] * 4, "sb": [-0.6] * 4}, "drain-source"),
    ({"gb": [0.6] * 4, "bb": [-0.6] * 4}, "gate-body"),
])
def test_worst_kind(tmp_path, changes, kind):
    raw = write_raw(tmp_path / "a.raw", pair_nodes(**changes))
    result = run_scan("--netlist", CASES / "pair.sp", raw)
    assert result.returncode == 0
    assert figures(result.stdout)["mos_peak_v"] == 1.2
    assert f"worst {kind} 1.2000 V on mb" in result.stdout
    for other in peak_stress.STRESS_KINDS:
        if other != kind:
            value = re.search(rf"worst {other} ([\d.]+) V", result.stdout).group(1)
            assert float(value) <= 0.6


@pytest.mark.parametrize("first, second, device", [(1.0, 1.5, "mb"), (1.5, 1.0, "xa")])
def test_worst_junction_device(tmp_path, first, second, device):
    raw = write_raw(tmp_path / "a.raw", pair_nodes(da=[0, first, 0, 0], db=[0, 0, second, 0]))
    result = pair_scan(raw)
    assert result["junction"].device == device
    assert result["ratio"] == pytest.approx(1.5 / 3.3)


@pytest.mark.parametrize("reverse", [False, True])
def test_junction_ratio_per_file(tmp_path, reverse):
    # the second file has the lower reverse bias but the higher share of its own supply
    one = write_raw(tmp_path / "one.raw", pair_nodes(da=[1.0] * 4))
    two = write_raw(tmp_path / "two.raw", pair_nodes(da=[0.9] * 4, vddo=[1.0, 2.0, 1.0, 1.0]))
    result = pair_scan(*([two, one] if reverse else [one, two]))
    assert result["junction"].raw == "two.raw"
    assert result["ratio"] == pytest.approx(0.45)


# Fail on bad input

@pytest.mark.parametrize("raw, message", [
    ("no_such.raw", "cannot read raw file"),
    ("empty.raw", "is empty"),
    ("hier_truncated.raw", "is truncated"),
    ("hier_garbled.raw", "is garbled"),
    ("hier_op_only.raw", "no transient plot"),
    ("hier_no_deep.raw", "node x1.deep of x1.xinner.xp is missing"),
    ("hier_supply_off.raw", "never rises above 0 V"),
])
def test_bad_raw_fails(raw, message):
    result = run_scan("--netlist", CASES / "hier.sp", CASES / raw)
    assert result.returncode != 0
    assert message in result.stderr


def test_truncated_ascii_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_bytes((CASES / "hier_ascii.raw").read_bytes()[:-60])
    result = run_scan("--netlist", CASES / "hier.sp", raw)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_supply_fails():
    result = run_scan("--netlist", CASES / "hier.sp", "--supply", "vddx", CASES / "hier_ascii.raw")
    assert result.returncode != 0
    assert "supply node vddx is missing" in result.stderr


@pytest.mark.parametrize("netlist, message", [
    ("unmappable.sp", "cannot map instance x2"),
    ("bad_include.sp", "cannot find included file"),
    ("no_such.sp", "cannot read netlist"),
])
def test_bad_netlist_fails(netlist, message):
    result = run_scan("--netlist", CASES / netlist, CASES / "hier_ascii.raw")
    assert result.returncode != 0
    assert message in result.stderr


def test_no_raw_file_fails(tmp_path):
    shutil.copy(CASES / "hier.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "hier_cells.spice", tmp_path)
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "no raw file" in result.stderr


# Scan a real simulation

def kit_header(models):
    """Return the tt model lines of a run folder, placed under the title."""
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {models}/continuous/{part}.spice")
    lines += [
        f".include {models}/corners/tt.spice",
        f".include {models}/corners/tt/specialized_cells.spice",
        f".include {models}/rescap/res_typical__cap_typical.spice",
        f".include {models}/rescap/res_typical__cap_typical__lin.spice",
        ".temp 27",
        ".param vdd=1.8",
        ".param vddo=3.3",
    ]
    return lines


def test_real_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"

    # write a run folder with the kit header
    deck = (CASES / "real_deck.sp").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([deck[0], *kit_header(models), *deck[1:]]) + "\n")
    shutil.copy(CASES / "real_cells.spice", tmp_path / "cells.spice")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # simulate
    print("test_real_run: simulating in", tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert (tmp_path / "stress.raw").exists()

    # scan and compare with the applied sources
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert "mapped 2 MOS and 0 well diodes" in result.stdout
    assert figures(result.stdout) == pytest.approx({"mos_peak_v": 1.6, "junction_ratio": 1.3 / 3.3}, abs=1e-3)

    scanned = peak_stress.scan(tmp_path / "run.sp", [tmp_path / "stress.raw"], "vddo", tmp_path)
    expected = {
        "x1.xn": {"gate-source": 1.2, "gate-drain": 0.3, "drain-source": 0.9, "gate-body": 1.5,
                  "junction": 1.2},
        "x1.xp": {"gate-source": 1.5, "gate-drain": 0.3, "drain-source": 1.2, "gate-body": 1.6,
                  "junction": 1.3},
    }
    for device, peaks in expected.items():
        for kind, value in peaks.items():
            assert scanned["devices"][device][kind].value == pytest.approx(value, abs=1e-3), (device, kind)
    assert scanned["stress"]["gate-body"].time == pytest.approx(1.5e-9, abs=1e-11)


def test_fixed_supply_scales_the_ratio():
    result = run_scan("--netlist", CASES / "hier.sp", "--supply-volts", "1.7", CASES / "hier_ascii.raw")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == 2.0


@pytest.mark.parametrize("count", ["2", "3"])
def test_missing_expected_raw_fails(count):
    result = run_scan("--netlist", CASES / "hier.sp", "--expect", count, CASES / "hier_ascii.raw")
    assert result.returncode != 0
    assert "expected" in result.stderr
