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

# The hierarchy case ties its pfet's n-well and its p-well's deep n-well to x1.deep
HIER_RAILS = ["--rail", "vddo", "--rail", "x1.deep", "--core-rail", "vddo"]

# Well case at rest: every MOS junction at 0 V, the p-wells at 0.5 V (vdd) and 1.0 V (vddo)
WELL_NODES = {
    "vdd": 1.8, "vddo": 3.3,
    "xdut.cd": 0.5, "xdut.cg": 0.5, "xdut.cw": 0.5,
    "xdut.od": 1.0, "xdut.og": 1.0, "xdut.ow": 1.0,
    "xdut.pd": 1.8, "xdut.pg": 1.8,
    "xdut.sd": 0.0, "xdut.sg": 0.0, "xdut.bd": 0.0, "xdut.md": 0.0, "xdut.bg": 0.0,
}
WELL_REST = 1.3 / 1.8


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
    """Return the pair case's nodes at 0 V, vdd at 1.8 V and vddo at 3.3 V, with some waveforms changed."""
    names = ["da", "ga", "sa", "db", "gb", "sb", "bb"]
    nodes = {name: [0.0] * len(TIME) for name in names}
    nodes["vdd"] = [1.8] * len(TIME)
    nodes["vddo"] = [3.3] * len(TIME)
    nodes.update(changes)
    return nodes


def pair_scan(*raws):
    return peak_stress.scan(CASES / "pair.lst", raws)


def hier_scan(*raws, **options):
    return peak_stress.scan(CASES / "hier.lst", raws, rails=("vddo", "x1.deep"), core_rail="vddo", **options)


def well_nodes(changes=None):
    """Return the well case's nodes at rest, with some held at other levels or given waveforms."""
    nodes = {name: [value] * len(TIME) for name, value in WELL_NODES.items()}
    for name, value in (changes or {}).items():
        nodes[name] = list(value) if isinstance(value, list) else [value] * len(TIME)
    return nodes


def pulse(base, top):
    return [base, top, base, base]


def well_raw(tmp_path, changes=None, name="a.raw"):
    return write_raw(tmp_path / name, well_nodes(changes))


def well_scan(*raws, **options):
    return peak_stress.scan(CASES / "wells.lst", raws, **options)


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
    result = hier_scan(CASES / raw)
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

    # check the rails, with the ps2dn diode tied rail to rail and left out of the figure
    rails = {name: record["rail"] for name, record in devices.items()}
    assert rails == {"x1.xn": "vddo", "x1.xinner.xp": "x1.deep", "x1.xinner.xd": "x1.deep",
                     "x1.xinner.xs": "x1.deep"}
    assert list(result["tied"]) == ["x1.xinner.xs"]
    assert result["tied"]["x1.xinner.xs"].value == pytest.approx(1.0, abs=1e-9)
    assert result["junction"].peak.device == "x1.xinner.xd"
    assert result["junction"].rail == "x1.deep"
    assert result["ratio"] == pytest.approx(3.35 / 3.4, abs=1e-9)
    assert result["rails"]["vddo"].value == pytest.approx(1.0 / 3.3, abs=1e-9)


def test_hierarchy_printed_figures(tmp_path):
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, CASES / "hier_ascii.raw",
                      table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout) == {"mos_peak_v": 2.6, "junction_ratio": 0.9853}
    assert "worst drain-source 2.6000 V on x1.xinner.xp in hier_ascii.raw at 3.0000 ns" in result.stdout
    assert "mapped 2 MOS and 2 diodes" in result.stdout


def test_signoff_dir_default(tmp_path):
    shutil.copy(CASES / "hier.lst", tmp_path / "expanded.lst")
    shutil.copy(CASES / "hier_binary.raw", tmp_path / "b.raw")
    result = run_scan(*HIER_RAILS, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0
    assert figures(result.stdout)["mos_peak_v"] == 2.6
    assert set(read_table(tmp_path / "peak_stress.csv")) == {"x1.xn", "x1.xinner.xp"}


# Check the table

def test_table_known_answer(tmp_path):
    table = tmp_path / "table.csv"
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, CASES / "hier_ascii.raw", table=table)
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
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, CASES / "hier_ascii.raw",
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


# xa sits on the substrate (vdd), mb in a p-well whose diode reads 3.3 V against vddo
@pytest.mark.parametrize("first, second, device, ratio", [(2.0, 3.5, "xa", 2.0 / 1.8), (1.9, 3.6, "mb", 3.6 / 3.3)])
def test_worst_junction_device(tmp_path, first, second, device, ratio):
    raw = write_raw(tmp_path / "a.raw", pair_nodes(da=[0, first, 0, 0], db=[0, 0, second, 0]))
    result = pair_scan(raw)
    assert result["junction"].peak.device == device
    assert result["ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("reverse", [False, True])
def test_junction_ratio_per_file(tmp_path, reverse):
    # the second file has the lower reverse bias but the higher share of its own rail
    one = write_raw(tmp_path / "one.raw", pair_nodes(da=[2.0] * 4))
    two = write_raw(tmp_path / "two.raw", pair_nodes(da=[1.9] * 4, vdd=[1.0, 1.5, 1.0, 1.0]))
    result = pair_scan(*([two, one] if reverse else [one, two]))
    assert result["junction"].peak.raw == "two.raw"
    assert result["junction"].volts == pytest.approx(1.5)
    assert result["ratio"] == pytest.approx(1.9 / 1.5)


# Judge each junction against its own well's rail

@pytest.mark.parametrize("changes, device, rail, ratio", [
    ({"xdut.cd": pulse(0.5, 3.0)}, "xdut.xnc", "vdd", 2.5 / 1.8),
    ({"xdut.od": pulse(1.0, 3.5)}, "xdut.xno", "vddo", 2.5 / 3.3),
    ({"xdut.pd": pulse(1.8, 0.36)}, "xdut.xpc", "vdd", 1.44 / 1.8),
    ({"xdut.sd": pulse(0.0, 3.0)}, "xdut.xstack.xn", "vddo", 3.0 / 3.3),
    ({"xdut.bd": pulse(0.0, 3.0)}, "xdut.xbias.xmrs", "vddo", 3.0 / 3.3),
    ({"xdut.md": pulse(0.0, 1.5)}, "xdut.xbias.xm0", "vdd", 1.5 / 1.8),
])
def test_well_known_answer(tmp_path, changes, device, rail, ratio):
    result = well_scan(well_raw(tmp_path, changes))
    worst = result["junction"]
    assert worst.peak.device == device
    assert worst.rail == rail
    assert worst.peak.time == pytest.approx(1e-9)
    assert result["ratio"] == pytest.approx(ratio, abs=1e-9)
    assert result["devices"][device]["rail"] == rail


@pytest.mark.parametrize("changes, ratio, line", [
    ({"xdut.cd": pulse(0.5, 3.0)}, 1.3889, "2.5000 V on xdut.xnc in a.raw at 1.0000 ns, "
                                           "against its well's rail vdd at 1.8000 V"),
    ({"xdut.od": pulse(1.0, 3.5)}, 0.7576, "2.5000 V on xdut.xno in a.raw at 1.0000 ns, "
                                           "against its well's rail vddo at 3.3000 V"),
])
def test_well_printed_figures(tmp_path, changes, ratio, line):
    # a core p-well driven past vdd must read above 1, the same bias on a vddo well below it
    result = run_scan("--listing", CASES / "wells.lst", well_raw(tmp_path, changes), table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout) == {"mos_peak_v": 2.5, "junction_ratio": ratio}
    assert f"worst junction reverse bias {line}" in result.stdout


def test_well_rail_lines(tmp_path):
    raw = well_raw(tmp_path, {"xdut.od": pulse(1.0, 3.5)})
    result = run_scan("--listing", CASES / "wells.lst", raw, table=tmp_path / "t.csv")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "worst share of vdd 0.7222, 1.3000 V on xdut.xwc in a.raw at 0.0000 ns against 1.8000 V" in lines
    assert "worst share of vddo 0.7576, 2.5000 V on xdut.xno in a.raw at 1.0000 ns against 3.3000 V" in lines
    assert set(figures(result.stdout)) == {"mos_peak_v", "junction_ratio"}


def test_tied_diode_not_counted(tmp_path):
    # the ps2dn diode reads exactly vddo but the figure stays with the core p-well's diode
    raw = well_raw(tmp_path)
    result = well_scan(raw)
    assert list(result["tied"]) == ["xdut.xdn"]
    assert result["tied"]["xdut.xdn"].value == pytest.approx(1.0)
    assert result["junction"].peak.device == "xdut.xwc"
    assert result["ratio"] == pytest.approx(WELL_REST)
    assert result["rails"]["vddo"].peak.device == "xdut.xwo"

    printed = run_scan("--listing", CASES / "wells.lst", raw, table=tmp_path / "t.csv")
    assert printed.returncode == 0
    assert ("diode xdut.xdn tied rail to rail, not counted: share of vddo 1.0000, "
            "3.3000 V on xdut.xdn in a.raw at 0.0000 ns against 3.3000 V") in printed.stdout
    assert figures(printed.stdout)["junction_ratio"] == 0.7222


def test_only_tied_diodes_fail(tmp_path):
    result = run_scan("--listing", CASES / "wells_tied_only.lst", well_raw(tmp_path), table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "every junction is tied rail to rail (xdut.xdn)" in result.stderr
    assert "junction_ratio" not in result.stdout


@pytest.mark.parametrize("core, output, device, ratio", [
    (1.5, 2.9, "xdut.xno", 2.9 / 3.3),
    (1.7, 2.9, "xdut.xnc", 1.7 / 1.8),
])
def test_worst_rail(tmp_path, core, output, device, ratio):
    raw = well_raw(tmp_path, {"xdut.cd": pulse(0.5, 0.5 + core), "xdut.od": pulse(1.0, 1.0 + output)})
    result = well_scan(raw)
    assert result["junction"].peak.device == device
    assert result["ratio"] == pytest.approx(ratio)
    assert result["rails"]["vdd"].value == pytest.approx(core / 1.8)
    assert result["rails"]["vddo"].value == pytest.approx(output / 3.3)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_rail_file(tmp_path, reverse):
    # the lower core rail of the second file makes its smaller bias the worse one
    one = well_raw(tmp_path, {"xdut.cd": pulse(0.5, 2.0)}, "one.raw")
    two = well_raw(tmp_path, {"xdut.cd": pulse(0.5, 1.9), "vdd": 1.6}, "two.raw")
    result = well_scan(*([two, one] if reverse else [one, two]))
    assert result["junction"].peak.raw == "two.raw"
    assert result["junction"].volts == pytest.approx(1.6)
    assert result["ratio"] == pytest.approx(1.4 / 1.6)


def test_domain_prefix():
    domains = {"xdut.xstack": "vddo", "xdut": "vddo", "xdut.xbias": "vdd"}
    assert peak_stress.domain_rail("xdut.xstack.x5", domains, "vdd") == "vddo"
    assert peak_stress.domain_rail("xdut.xbias.xm0", domains, "vdd") == "vdd"
    assert peak_stress.domain_rail("xdut.xpair.x2", domains, "vdd") == "vddo"
    assert peak_stress.domain_rail("x1.xn", domains, "vdd") == "vdd"
    assert peak_stress.domain_rail("xdut.xbias.xmrsx", peak_stress.DOMAINS, "vdd") == "vdd"
    assert peak_stress.domain_rail("xdut.xbias.xmrs", peak_stress.DOMAINS, "vdd") == "vddo"


@pytest.mark.parametrize("options, ratio", [
    ([], 1.5 / 3.3),
    (["--domain", "xdut.xstack.=vdd"], 1.5 / 1.8),
    (["--domain", "xdut.xstack.xn=vdd", "--domain", "xdut.xstack=vddo"], 1.5 / 1.8),
    (["--core-rail", "vddo", "--domain", "xdut.xstack=vdd"], 1.5 / 1.8),
])
def test_domain_options(tmp_path, options, ratio):
    raw = well_raw(tmp_path, {"xdut.sd": pulse(0.0, 1.5)})
    result = run_scan("--listing", CASES / "wells.lst", *options, raw, table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == round(max(ratio, WELL_REST), 4)


def test_core_rail_option(tmp_path):
    result = well_scan(well_raw(tmp_path, {"xdut.md": pulse(0.0, 1.5)}), core_rail="vddo")
    assert result["devices"]["xdut.xbias.xm0"]["rail"] == "vddo"
    assert result["devices"]["xdut.xbias.xm0"]["share"].value == pytest.approx(1.5 / 3.3)
    assert result["junction"].peak.device == "xdut.xwc"


@pytest.mark.parametrize("listing, options, message", [
    ("wells_unplaced.lst", [], "cannot place the junctions of xdut.xnc: its body xdut.cw is not a rail"),
    ("wells_two_rails.lst", [], "p-well xdut.cw sits on vdd through xdut.xwc and on vddo through xdut.xwo"),
    ("hier.lst", [], "diode x1.xinner.xd has its cathode on x1.deep, which is not a rail (vdd, vddo)"),
    ("wells.lst", ["--rail", "vdd"], "diode xdut.xwo has its cathode on vddo, which is not a rail (vdd)"),
])
def test_unplaced_junction_fails(tmp_path, listing, options, message):
    table = tmp_path / "t.csv"
    result = run_scan("--listing", CASES / listing, *options, well_raw(tmp_path), table=table)
    assert result.returncode != 0
    assert message in result.stderr
    assert not table.exists()


def test_domain_off_the_rails_fails():
    with pytest.raises(peak_stress.ScanError, match="x1.xn is in the domain of vdd, which is not a rail"):
        hier_scan(CASES / "hier_ascii.raw", domains={"x1": "vdd"})


def test_rail_volts_replaces_the_peak(tmp_path):
    raw = well_raw(tmp_path, {"xdut.cd": pulse(0.5, 3.0)})
    result = run_scan("--listing", CASES / "wells.lst", "--rail-volts", "vdd=2", raw, table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == 1.25
    assert "against its well's rail vdd at 2.0000 V" in result.stdout


def test_rail_volts_stands_in_for_a_rail_that_is_off(tmp_path):
    # vdd absent, as in a sequencing run with vddo alone
    raw = well_raw(tmp_path, {"vdd": 0.0, "xdut.pd": 0.0, "xdut.pg": 0.0, "xdut.cd": pulse(0.5, 2.0)})
    result = run_scan("--listing", CASES / "wells.lst", raw, table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "rail vdd never rises above 0 V" in result.stderr

    result = run_scan("--listing", CASES / "wells.lst", "--rail-volts", "vdd=1.98", "--rail-volts", "vddo=3.45",
                      raw, table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == round(1.5 / 1.98, 4)


@pytest.mark.parametrize("options, message", [
    (["--rail-volts", "vdd"], "bad --rail-volts 'vdd'"),
    (["--rail-volts", "vdd="], "bad --rail-volts 'vdd='"),
    (["--rail-volts", "vdd=abc"], "abc is not a number"),
    (["--rail-volts", "vdd=0"], "must be above 0 V"),
    (["--rail-volts", "vdd=-1.8"], "must be above 0 V"),
    (["--rail-volts", "vdd=nan"], "must be above 0 V"),
    (["--rail-volts", "vddx=1.8"], "vddx is not a rail (vdd, vddo)"),
    (["--domain", "xdut.xstack"], "bad --domain 'xdut.xstack'"),
    (["--domain", "=vddo"], "bad --domain '=vddo'"),
    (["--domain", ".=vddo"], "bad --domain '.=vddo'"),
    (["--domain", "xdut.xstack=vddx"], "bad --domain 'xdut.xstack=vddx'"),
    (["--domain", "xdut.xstack="], "bad --domain 'xdut.xstack='"),
    (["--core-rail", "vddx"], "core rail vddx is not a rail"),
    (["--rail", "0"], "bad --rail '0'"),
])
def test_bad_option_fails(tmp_path, options, message):
    table = tmp_path / "t.csv"
    result = run_scan("--listing", CASES / "wells.lst", *options, well_raw(tmp_path), table=table)
    assert result.returncode == 1
    assert message in result.stderr
    assert not table.exists()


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
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, CASES / raw, table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert message in result.stderr


def test_truncated_ascii_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_bytes((CASES / "hier_ascii.raw").read_bytes()[:-60])
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, raw, table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_rail_fails(tmp_path):
    # no device has a terminal on vdd, so only the rail check can miss it
    nodes = pair_nodes()
    del nodes["vdd"]
    raw = write_raw(tmp_path / "a.raw", nodes)
    result = run_scan("--listing", CASES / "pair.lst", raw, table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "rail node vdd is missing from" in result.stderr

    # a fixed value stands in for the missing node
    nodes["da"] = [0.0, 0.9, 0.0, 0.0]
    nodes["bb"] = [2.0] * len(TIME)
    write_raw(raw, nodes)
    result = run_scan("--listing", CASES / "pair.lst", "--rail-volts", "vdd=1.2", raw, table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == 0.75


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
    result = run_scan("--listing", CASES / listing, *HIER_RAILS, CASES / "hier_ascii.raw", table=table)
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
    result = run_scan(*HIER_RAILS, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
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
    assert figures(result.stdout) == pytest.approx({"mos_peak_v": 1.6, "junction_ratio": 1.3 / 1.7}, abs=1e-3)
    assert "worst junction reverse bias 1.3000 V on x1.xp" in result.stdout

    scanned = peak_stress.scan(tmp_path / "expanded.lst", [tmp_path / "stress.raw"], domains={"x1.xn": "vddo"})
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
    assert scanned["rails"]["vdd"].value == pytest.approx(1.3 / 1.7, abs=1e-3)
    assert scanned["rails"]["vddo"].value == pytest.approx(1.2 / 3.3, abs=1e-3)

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
    for deck in make_cases.LISTING_DECKS:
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


def test_fixed_rail_scales_the_ratio(tmp_path):
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, "--rail-volts", "x1.deep=1.7",
                      CASES / "hier_ascii.raw", table=tmp_path / "t.csv")
    assert result.returncode == 0
    assert figures(result.stdout)["junction_ratio"] == 1.9706


@pytest.mark.parametrize("count", ["2", "3"])
def test_missing_expected_raw_fails(tmp_path, count):
    result = run_scan("--listing", CASES / "hier.lst", *HIER_RAILS, "--expect", count, CASES / "hier_ascii.raw",
                      table=tmp_path / "t.csv")
    assert result.returncode != 0
    assert "expected" in result.stderr
