"""Eye measurement and PRBS sources"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import eye  # noqa: E402
import long_eyes  # noqa: E402

UNIT = 800e-12
CASES = os.path.join(ROOT, "tests", "cases")
GENERATOR = os.path.join(ROOT, "scripts", "prbs.tcl")


def lfsr(order, tap, count):
    state, mask, bits = (1 << order) - 1, (1 << order) - 1, []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return np.array(bits, dtype=np.uint8)


def waveform(bits, delay=0.0, gain=0.5, isi=0.0, rise_shift=0.0, fall_shift=0.0, edge=100e-12,
             step=10e-12, flip=None, offset=0.0):
    """Input of +-1 a bit; output of gain * bit + isi * previous bit, with linear edges.

    Every output edge is centred on its bit boundary plus delay, and rising and
    falling edges move by their own shifts."""
    signs = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    count = len(signs)
    times = np.arange(int(round((count + 8) * UNIT / step)) + 1) * step
    inputs = np.interp(times, *_corners(signs, np.arange(count) * UNIT, edge))
    sent = signs.copy()
    if flip is not None:
        sent[flip] = -sent[flip]
    levels = gain * sent + isi * np.concatenate(([sent[0]], sent[:-1])) + offset
    rising = np.concatenate(([False], levels[1:] > levels[:-1]))
    boundaries = np.arange(count) * UNIT + delay + np.where(rising, rise_shift, fall_shift)
    outputs = np.interp(times, *_corners(levels, boundaries, edge))
    return times, inputs, outputs


def _corners(levels, boundaries, edge):
    points, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [boundaries[index] - edge / 2, boundaries[index] + edge / 2]
            values += [levels[index - 1], levels[index]]
    return np.array(points), np.array(values)


def write(path, times, inputs, outputs, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" time            vin             vout\n")
        for row in zip(times, inputs, outputs):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


PRBS9 = lfsr(9, 5, 1000)


# Known answers

def test_clean_eye_is_fully_open_at_the_delay():
    print("measuring a clean eye of 0.5 V per side, 1.3 UI late")
    measured = eye.measure(*waveform(PRBS9, delay=1040e-12), skip=16)
    assert measured.errors == 0
    assert measured.height == pytest.approx(1.0, abs=0.002)
    assert measured.height_share == pytest.approx(1.0, abs=0.002)
    assert measured.width == pytest.approx(UNIT, abs=2e-12)
    assert measured.latency == pytest.approx(1040e-12, abs=2e-12)
    assert measured.bits > 900


def test_edge_shifts_set_the_width_and_move_the_centre():
    # crossings at +60 ps and 0 ps leave 740 ps, centred 30 ps late
    print("measuring an eye whose rising edges come 60 ps late")
    measured = eye.measure(*waveform(PRBS9, delay=400e-12, rise_shift=60e-12), skip=16)
    assert measured.width == pytest.approx(740e-12, abs=2e-12)
    assert measured.width_ui == pytest.approx(0.925, abs=0.003)
    assert measured.latency == pytest.approx(430e-12, abs=2e-12)
    assert measured.left == pytest.approx(-370e-12, abs=2e-12)
    assert measured.right == pytest.approx(370e-12, abs=2e-12)
    assert measured.errors == 0


def test_falling_edge_shift_moves_the_centre_the_other_way():
    print("measuring an eye whose falling edges come 60 ps late")
    measured = eye.measure(*waveform(PRBS9, delay=400e-12, fall_shift=60e-12), skip=16)
    assert measured.width == pytest.approx(740e-12, abs=2e-12)
    assert measured.latency == pytest.approx(430e-12, abs=2e-12)


def test_isi_closes_the_eye_by_a_known_height():
    # ones at 0.3 +- 0.075 V: 450 mV open of a 600 mV swing
    print("measuring an eye with a quarter of the bit's level as ISI")
    measured = eye.measure(*waveform(PRBS9, delay=200e-12, gain=0.3, isi=0.075, edge=20e-12), skip=16)
    assert measured.errors == 0
    assert measured.height == pytest.approx(0.450, abs=0.002)
    assert measured.swing == pytest.approx(0.600, abs=0.01)
    assert measured.height_share == pytest.approx(0.75, abs=0.015)


def test_fold_puts_each_bit_at_the_centre():
    print("folding a clean eye into traces")
    times, inputs, outputs = waveform(PRBS9, delay=1040e-12)
    measured = eye.measure(times, inputs, outputs, skip=16, reference=PRBS9)
    offsets, traces = eye.fold(times, outputs, measured.first_centre, skip=16, count=measured.bits + 16)
    assert traces.shape == (measured.bits, offsets.size)
    assert offsets[0] == pytest.approx(-UNIT) and offsets[-1] == pytest.approx(UNIT)
    centre = traces[:, offsets.size // 2]
    expected = np.where(PRBS9[16:16 + measured.bits] > 0, 0.5, -0.5)
    assert np.allclose(centre, expected, atol=1e-3)


# Faults that the check must report

def test_one_flipped_bit_is_one_error_and_a_closed_eye():
    print("measuring an eye with one bit flipped")
    measured = eye.measure(*waveform(PRBS9, delay=300e-12, flip=500), skip=16)
    assert measured.errors == 1
    assert measured.width == 0.0
    assert measured.height == pytest.approx(0.0, abs=0.002)


def test_inverted_output_fails():
    print("measuring an inverted output")
    with pytest.raises(eye.EyeError, match="follow"):
        eye.measure(*waveform(PRBS9, delay=300e-12, gain=-0.5), skip=16)


def test_output_on_one_side_fails():
    print("measuring an output that never crosses the threshold")
    with pytest.raises(eye.EyeError, match="crosses"):
        eye.measure(*waveform(PRBS9, offset=0.7), skip=16)


def test_input_that_differs_from_the_source_fails():
    print("checking the input against other bits than it carries")
    times, inputs, outputs = waveform(PRBS9, delay=300e-12)
    reference = PRBS9.copy()
    reference[123] ^= 1
    with pytest.raises(eye.EyeError, match="bit 123"):
        eye.measure(times, inputs, outputs, skip=16, reference=reference)


def test_file_round_trip_and_figures(tmp_path, capsys):
    print("measuring a written waveform through the command line")
    path = write(tmp_path / "eye.txt", *waveform(PRBS9, delay=400e-12, rise_shift=60e-12))
    assert eye.main([path, "--skip", "16"]) == 0
    printed = capsys.readouterr().out
    assert "bit_errors = 0" in printed
    assert "height_mv = 1000.0" in printed
    assert "width_ps = 740.0" in printed
    offsets, traces, measured = eye.fold_file(path, skip=16)
    assert traces.shape == (measured.bits, offsets.size)
    assert measured.latency == pytest.approx(430e-12, abs=2e-12)


def test_four_column_layout_reads(tmp_path):
    print("reading wrdata without a single scale")
    times, inputs, outputs = waveform(PRBS9[:100])
    path = tmp_path / "eye.txt"
    with open(path, "w") as handle:
        for row in zip(times, inputs, times, outputs):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    read = eye.read_waveform(path)
    assert np.allclose(read[2], outputs, atol=1e-8)


@pytest.mark.parametrize("name", ["prbs_garbled.txt", "prbs_empty.txt", "no_such_file.txt"])
def test_bad_file_fails(name):
    assert eye.main([os.path.join(CASES, name)]) == 1


@pytest.mark.parametrize("fault", ["nan", "backwards", "two_columns", "header_only"])
def test_damaged_waveform_fails(tmp_path, fault):
    times, inputs, outputs = waveform(PRBS9[:200])
    if fault == "nan":
        outputs[500] = np.nan
    elif fault == "backwards":
        times[700] = times[600]
    elif fault == "two_columns":
        inputs = None
    path = tmp_path / "eye.txt"
    if fault == "two_columns":
        np.savetxt(path, np.column_stack([times, outputs]))
    elif fault == "header_only":
        path.write_text(" time vin vout\n")
    else:
        write(path, times, inputs, outputs)
    assert eye.main([str(path), "--skip", "16"]) == 1


def test_source_without_bits_fails(tmp_path):
    path = tmp_path / "source.inc"
    path.write_text("* no bits here\n")
    with pytest.raises(eye.EyeError):
        eye.read_bits(path)


# Sources

def tcl(*arguments):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed, so the PRBS sources cannot be checked")
    return subprocess.run(["tclsh", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_prbs7_source_regenerates_unchanged():
    print("regenerating benches/prbs7.inc")
    result = tcl("scripts/prbs7.tcl")
    assert result.returncode == 0, result.stderr
    with open(os.path.join(ROOT, "benches", "prbs7.inc")) as handle:
        assert result.stdout == handle.read()


@pytest.mark.parametrize("order, tap, count", [(15, 14, 32767), (31, 28, 4000)])
def test_long_source_carries_its_polynomial(tmp_path, order, tap, count):
    print(f"generating PRBS{order}, {count} bits")
    result = tcl(GENERATOR, str(order), str(tap), str(count))
    assert result.returncode == 0, result.stderr
    path = tmp_path / "source.inc"
    path.write_text(result.stdout)
    bits = eye.read_bits(path)
    assert np.array_equal(bits, lfsr(order, tap, count))

    # edges on the 50 ps grid, up to the last bit
    edges = [float(line.split()[1].rstrip("n")) for line in result.stdout.split("\n")
             if line.startswith("+ ") and line.split()[1].endswith("n")]
    assert all(abs(value * 20 - round(value * 20)) < 1e-6 for value in edges)
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    assert edges[-1] == pytest.approx(changes[-1] * 0.8 + 0.05)


def test_prbs15_period_is_balanced():
    bits = lfsr(15, 14, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384


@pytest.mark.parametrize("arguments", [[], ["15", "14"], ["15", "15", "100"], ["15", "x", "100"]])
def test_generator_refuses_bad_arguments(arguments):
    result = tcl(GENERATOR, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


# Runner

def test_runner_reports_a_missing_fit_as_not_run(tmp_path, capsys):
    print("running the long eyes against an empty fit folder")
    sources = tmp_path / "sources"
    sources.mkdir()
    for pattern in long_eyes.PATTERNS:
        (sources / f"{pattern}.inc").write_text("* bits: 0101\n")
    status = long_eyes.main(["--fit", str(tmp_path / "fit"), "--sources", str(sources),
                             "--out", str(tmp_path / "eyes"), "--corners", "tt", "-j", "1"])
    assert status == 1
    rows = (tmp_path / "eyes" / "eyes.csv").read_text().strip().split("\n")
    assert len(rows) == 1 + 4
    assert all(",failed," in row for row in rows[1:])
    assert "0 of 4 runs measured" in capsys.readouterr().out


def test_runner_knows_every_corner():
    supplies = long_eyes.corner_supplies(long_eyes.CORNERS)
    assert supplies == {"tt": (1.8, 3.3), "ss_hot": (1.62, 3.0), "ff_cold": (1.98, 3.45)}
