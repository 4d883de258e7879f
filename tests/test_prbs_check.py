"""PRBS bit check and eye height"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import prbs_check  # noqa: E402

UNIT = 800e-12
CASES = os.path.join(ROOT, "tests", "cases")


def prbs7(count=127):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def waveform(bits, delay=0.0, gain=1.0, isi=0.0, offset=0.0, step=20e-12, flip=None):
    """Input +-1 per bit; output gain * bit + isi * previous bit, shifted by delay."""
    times, inputs, outputs = [], [], []
    total = len(bits) * UNIT
    index = 0
    while index * step <= total:
        time = index * step
        current = min(int(time / UNIT), len(bits) - 1)
        level = 1.0 if bits[current] else -1.0
        late = time - delay
        out_bit = min(max(int(late / UNIT), 0), len(bits) - 1)
        out_level = 1.0 if bits[out_bit] else -1.0
        if flip is not None and out_bit == flip:
            out_level = -out_level
        previous = 1.0 if bits[max(out_bit - 1, 0)] else -1.0
        times.append(time)
        inputs.append(level)
        outputs.append(gain * out_level + isi * previous + offset)
        index += 1
    return times, inputs, outputs


def write(path, times, inputs, outputs):
    with open(path, "w") as handle:
        for time, vin, vout in zip(times, inputs, outputs):
            handle.write(f" {time:.6e} {vin:.6e} {time:.6e} {vout:.6e}\n")


def test_clean_eye_has_no_errors_and_full_height():
    errors, height, delay, bits = prbs_check.check(*waveform(prbs7(), delay=300e-12, gain=0.6),
                                                   UNIT, 8, 32, 2.4e-9)
    assert errors == 0
    assert height == pytest.approx(100.0, abs=0.5)
    assert delay == pytest.approx(300e-12, abs=UNIT / 2)
    assert bits > 100


def test_isi_closes_the_eye_by_a_known_share():
    # ones sit at 1 +- 0.25 and zeros at -1 +- 0.25: opening 1.5 over a swing of 2
    errors, height, _, _ = prbs_check.check(*waveform(prbs7(), gain=1.0, isi=0.25), UNIT, 8, 32, 2.4e-9)
    assert errors == 0
    assert height == pytest.approx(75.0, abs=1.0)


def test_inverted_output_fails_every_bit_or_no_swing():
    times, inputs, outputs = waveform(prbs7(), gain=-0.6)
    with pytest.raises(prbs_check.CheckError):
        prbs_check.check(times, inputs, outputs, UNIT, 8, 32, 2.4e-9)


def test_one_flipped_bit_is_one_error():
    errors, height, _, _ = prbs_check.check(*waveform(prbs7(), gain=0.6, flip=60), UNIT, 8, 32, 2.4e-9)
    assert errors == 1
    assert height <= 0.5


def test_offset_output_counts_errors_against_zero():
    errors, _, _, _ = prbs_check.check(*waveform(prbs7(), gain=0.5, offset=0.7), UNIT, 8, 32, 2.4e-9)
    zeros_after_skip = sum(1 for bit in prbs7()[8:125] if not bit)
    assert errors >= zeros_after_skip - 3


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_lowest_height_wins_in_either_order(tmp_path, capsys, order):
    shapes = {"wide": 0.0, "narrow": 0.4}
    paths = []
    for index, name in enumerate(order):
        path = tmp_path / f"prbs_range{index}"
        write(path, *waveform(prbs7(), gain=1.0, isi=shapes[name]))
        paths.append(str(path))
    assert prbs_check.main(paths) == 0
    printed = capsys.readouterr().out
    # ones sit at 1 +- 0.4 (opening 1.2); the PRBS7 bit statistics put the swing near 1.96
    height = float(printed.split("height_pct = ")[1].split()[0])
    assert height == pytest.approx(61.3, abs=0.5)
    assert "bit_errors = 0" in printed


@pytest.mark.parametrize("name", ["prbs_garbled.txt", "prbs_empty.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    assert prbs_check.main([os.path.join(CASES, name)]) == 1


def test_no_files_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "prbs_check.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no PRBS waveform" in result.stderr


def test_missing_expected_file_fails(tmp_path):
    path = tmp_path / "prbs_range0"
    write(path, *waveform(prbs7(), gain=0.6))
    assert prbs_check.main([str(path), "--expect", "2"]) == 1
