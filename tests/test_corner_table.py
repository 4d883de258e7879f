"""Five-corner results table"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "corner_table.py")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def make_run(folder, values, codes):
    """Write a run folder with spec/values.csv and the ac logs' trim codes."""
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in values:
            handle.write(f"{row},{where},{value},dB,layout\n")
    for corner, code in codes.items():
        log = os.path.join(folder, "spec", "ac", corner)
        os.makedirs(log, exist_ok=True)
        with open(os.path.join(log, "run.log"), "w") as handle:
            handle.write(f"ac: ran\ntrim_code = {code}\n")


def make_config(folder):
    """Write a configuration and the limits file it includes, as signoff/ holds them."""
    os.makedirs(os.path.join(folder, "signoff"), exist_ok=True)
    with open(os.path.join(folder, "signoff", "limits.toml"), "w") as handle:
        handle.write('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 8\nmax = 11\nunit = "dB"\nabout = "Gain"\n')
    config = os.path.join(folder, "signoff", "top.toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/limits.toml"\n\n[[spec]]\nname = "stress"\nfigure = "s.v"\nmax = 1.8\nunit = "V"\nabout = "Stress"\n')
    return config


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_table_by_corner(tmp_path):
    print("corner_table: two rows at five corners")
    config = make_config(str(tmp_path))
    values = [("gain", c, 9.0 + k) for k, c in enumerate(CORNERS)] + [("stress", "ss_cold vdd=1.98 vddo=3.45", 1.75)]
    make_run(str(tmp_path / "run"), values, {c: k for k, c in enumerate(CORNERS)})
    result = run(config, str(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == "| Trim code chosen at test | | | 0 | 1 | 2 | 3 | 4 |"
    assert "| Gain | ≥ 8, ≤ 11 | dB | 9 | 10 | 11 | 12 | 13 |" in lines
    assert "| Stress | ≤ 1.8 | V |  | 1.75 |  |  |  |" in lines


def test_garbled_value_fails(tmp_path):
    print("corner_table: an unparsed value must fail")
    config = make_config(str(tmp_path))
    make_run(str(tmp_path / "run"), [("gain", "tt", "nan-ish")], {c: 1 for c in CORNERS})
    result = run(config, str(tmp_path / "run"))
    assert result.returncode != 0
    assert "unparsed value" in result.stderr


def test_missing_trim_code_fails(tmp_path):
    print("corner_table: a corner with no trim code must fail")
    config = make_config(str(tmp_path))
    make_run(str(tmp_path / "run"), [("gain", "tt", 9.5)], {"tt": 3})
    result = run(config, str(tmp_path / "run"))
    assert result.returncode != 0
    assert "no " in result.stderr
