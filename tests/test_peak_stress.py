"""Peak-stress scan tests"""

import csv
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


def run_scan(*args, env=None, table=None):
    """Run the script, with its table in the given file or else in the run folder."""
    extra = ["--csv", table] if table else []
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args), *map(str, extra)], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    print(result.stdout, result.stderr)
    return result


def read_table(path):
    with open(path, newline="") as handle:
        return {row["device"]: row for row in csv.DictReader(handle)}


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
    return peak_stress.scan(CASES / "pair.lst", raws, "vddo")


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
    result = peak_stress.scan(CASES / "hier.lst", [CASES / raw], "vddo")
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


def test_hierarchy_printed_figures(tmp_path):
    result = run_scan("--listing", CASES / "hier.lst", CASES / "hier_ascii.raw", table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout) == {"mos_peak_v": 2.6, "junction_ratio": 1.0303}
    assert "worst drain-source 2.6000 V on x1.xinner.xp in hier_ascii.raw at 3.0000 ns" in result.stdout
    assert "mapped 2 MOS and 2 diodes" in result.stdout


def test_signoff_dir_default(tmp_path):
    shutil.copy(CASES / "hier.lst", tmp_path / "expanded.lst")
    shutil.copy(CASES / "hier_binary.raw", tmp_path / "b.raw")
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert figures(result.stdout)["mos_peak_v"] == 2.6
    assert set(read_table(tmp_path / "peak_stress.csv")) == {"x1.xn", "x1.xinner.xp"}


# Check the table

def test_table_known_answer(tmp_path):
    table = tmp_path / "table.csv"
    result = run_scan("--listing", CASES / "hier.lst", CASES / "hier_ascii.raw", table=table)
    assert result.returncode == 0
    rows = read_table(table)
    assert list(rows) == ["x1.xinner.xp", "x1.xn"]

    # check every value, file and time
    expected = {
        "x1.xn": ("nfet", 1.6, {"gate_source": (1.5, 2.0), "gate_drain": (0.8, 2.0),
                                "drain_source": (0.9, 1.0), "gate_body": (1.6, 2.0)}),
        "x1.xinner.xp": ("pfet", 2.6, {"gate_source": (1.8, 2.0), "gate_drain": (2.4, 3.0),
                                       "drain_source": (2.6, 3.0), "gate_body": (1.85, 2.0)}),
    }
    for device, (kind, peak, columns) in expected.items():
        row = rows[device]
        assert row["type"] == kind
        assert float(row["peak_v"]) == pytest.approx(peak, abs=1e-6), device
        for column, (value, time) in columns.items():
            assert float(row[f"{column}_v"]) == pytest.approx(value, abs=1e-6), (device, column)
            assert float(row[f"{column}_time_ns"]) == pytest.approx(time, abs=1e-6), (device, column)
            assert row[f"{column}_raw"] == "hier_ascii.raw"


@pytest.mark.parametrize("first, second, worst, value", [(1.0, 1.4, "two.raw", 1.4), (1.4, 1.0, "one.raw", 1.4)])
@pytest.mark.parametrize("reverse", [False, True])
def test_table_worst_file(tmp_path, first, second, worst, value, reverse):
    one = write_raw(tmp_path / "one.raw", pair_nodes(da=[0, first, 0, 0]))
    two = write_raw(tmp_path / "two.raw", pair_nodes(da=[0, 0, 0, second]), binary=True)
    table = tmp_path / "table.csv"
    result = run_scan("--listing", CASES / "pair.lst", *([two, one] if reverse else [one, two]), table=table)
    assert result.returncode == 0
    row = read_table(table)["xa"]
    assert row["gate_drain_raw"] == worst
    assert float(row["gate_drain_v"]) == pytest.approx(value, abs=1e-6)
    assert float(row["gate_drain_time_ns"]) == pytest.approx(1.0 if worst == "one.raw" else 3.0, abs=1e-6)
    assert float(row["gate_source_v"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("wave, time", [([0, 0.9, 0, -0.5], 1.0), ([0, -0.5, 0, 0.9], 3.0)])
def test_table_worst_time(tmp_path, wave, time):
    raw = write_raw(tmp_path / "a.raw", pair_nodes(sb=wave))
    table = tmp_path / "table.csv"
    assert run_scan("--listing", CASES / "pair.lst", raw, table=table).returncode == 0
    row = read_table(table)["mb"]
    assert float(row["drain_source_v"]) == pytest.approx(0.9, abs=1e-6)
    assert float(row["drain_source_time_ns"]) == pytest.approx(time, abs=1e-6)
    assert float(row["gate_source_v"]) == pytest.approx(0.9, abs=1e-6)
    assert float(row["gate_drain_v"]) == pytest.approx(0.0, abs=1e-6)


def test_table_unwritable_fails(tmp_path):
    result = run_scan("--listing", CASES / "hier.lst", CASES / "hier_ascii.raw",
                      table=tmp_path / "no_such_folder" / "table.csv")
    assert result.returncode != 0
    assert "cannot write" in result.stderr
    assert "mos_peak_v" not in result.stdout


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
    result = run_scan("--listing", CASES / "pair.lst", raw, table=tmp_path / "t.csv")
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
def test_bad_raw_fails(tmp_path, raw, message):
    result = run_scan("--listing", CASES / "hier.lst", CASES / raw, table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert message in result.stderr


def test_truncated_ascii_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_bytes((CASES / "hier_ascii.raw").read_bytes()[:-60])
    result = run_scan("--listing", CASES / "hier.lst", raw, table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_supply_fails(tmp_path):
    result = run_scan("--listing", CASES / "hier.lst", "--supply", "vddx", CASES / "hier_ascii.raw",
                      table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "supply node vddx is missing" in result.stderr


@pytest.mark.parametrize("listing, message", [
    ("no_such.lst", "cannot read listing"),
    ("empty.lst", "is empty"),
    ("hier_cut.lst", "cut short"),
    ("hier_error_line.lst", "not a line of an ngspice listing"),
    ("hier_not_flat.lst", "x1 is not flattened"),
    ("hier_short_mos.lst", "cannot map MOS m.x1.xn."),
    ("hier_no_model.lst", "cannot tell whether m.x1.xn."),
    ("hier_no_mos.lst", "no MOS found"),
    ("hier_twice.lst", "two devices to x1.xn"),
    ("hier.sp", "not a line of an ngspice listing"),
])
def test_bad_listing_fails(tmp_path, listing, message):
    table = tmp_path / "t.csv"
    result = run_scan("--listing", CASES / listing, CASES / "hier_ascii.raw", table=table)
    assert result.returncode != 0
    assert message in result.stderr
    assert not table.exists()


def test_missing_listing_in_run_folder_fails(tmp_path):
    shutil.copy(CASES / "hier_binary.raw", tmp_path / "b.raw")
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "expanded.lst" in result.stderr


def test_no_raw_file_fails(tmp_path):
    shutil.copy(CASES / "hier.lst", tmp_path / "expanded.lst")
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "no raw file" in result.stderr


# Scan a real simulation

def test_real_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    # simulate
    print("test_real_run: simulating in", tmp_path)
    simulation = make_cases.simulate("real_deck.sp", tmp_path)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert (tmp_path / "stress.raw").exists()

    # scan and compare with the applied sources
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert "mapped 2 MOS and 0 diodes" in result.stdout
    assert figures(result.stdout) == pytest.approx({"mos_peak_v": 1.6, "junction_ratio": 1.3 / 3.3}, abs=1e-3)

    scanned = peak_stress.scan(tmp_path / "expanded.lst", [tmp_path / "stress.raw"], "vddo")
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

    # check the table against the same sources
    rows = read_table(tmp_path / "peak_stress.csv")
    assert set(rows) == set(expected)
    for device, peaks in expected.items():
        for kind, value in peaks.items():
            if kind != "junction":
                column = kind.replace("-", "_") + "_v"
                assert float(rows[device][column]) == pytest.approx(value, abs=1e-3), (device, kind)


def test_case_listings_match_ngspice(tmp_path):
    # the committed listings must still be what ngspice writes for their decks
    for deck in ("hier.sp", "pair.sp"):
        folder = tmp_path / deck
        folder.mkdir()
        simulation = make_cases.simulate(deck, folder)
        assert simulation.returncode == 0, simulation.stdout + simulation.stderr
        fresh = peak_stress.read_listing(folder / "expanded.lst")
        kept = peak_stress.read_listing(CASES / deck.replace(".sp", ".lst"))
        assert fresh == kept, f"{deck}: rerun make_cases.py --listings"


@pytest.mark.parametrize("deck", ["unmappable.sp", "bad_include.sp"])
def test_refused_deck_leaves_no_listing(tmp_path, deck):
    # ngspice refuses the deck, so the scan that follows must fail too
    simulation = make_cases.simulate(deck, tmp_path)
    assert simulation.returncode != 0
    assert not (tmp_path / "expanded.lst").exists()
    write_raw(tmp_path / "a.raw", pair_nodes())
    result = run_scan(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "cannot read listing" in result.stderr


def test_fixed_supply_scales_the_ratio(tmp_path):
    result = run_scan("--listing", CASES / "hier.lst", "--supply-volts", "1.7", CASES / "hier_ascii.raw",
                      table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == 2.0


@pytest.mark.parametrize("count", ["2", "3"])
def test_missing_expected_raw_fails(tmp_path, count):
    result = run_scan("--listing", CASES / "hier.lst", "--expect", count, CASES / "hier_ascii.raw",
                      table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "expected" in result.stderr
