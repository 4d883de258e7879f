"""Model fit tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

FREQUENCY = np.logspace(4, math.log10(20e9), 316)

KNOWN = {
    "a_low": 0.70, "f0_low": 1.86e9, "q_low": 0.35, "fz_low": 6.9e8, "vlim_low": 0.97, "n_low": 6.0,
    "a_high": 2.09, "f0_high": 8.6e8, "q_high": 0.32, "fz_high": 3.2e8, "vlim_high": 1.03, "n_high": 2.8,
    "a_f": 0.90, "f_hp": 5.5e4, "f0_f": 5.1e9, "q_f": 0.44, "fz_f": 3.4e9,
    "gm_s": 0.0326, "f0_s": 1.4e10, "q_s": 0.38, "fz_s": 5.8e9, "ilim": 0.030, "n_s": 4.5,
    "polarity": 1.0, "gout": 7.2e-4, "cout": 0.35e-12, "ibias": 0.012, "idd": 0.0116, "iddo": 0.0005,
}


def known_block(block, sign=1.0, params=KNOWN):
    return sign * model_fit.block_response(FREQUENCY, params, block)


def known_response(range_name, params=KNOWN):
    return model_fit.model_response(FREQUENCY, params, range_name)


def known_impedance(params=KNOWN):
    return model_fit.load_impedance(FREQUENCY, params["gout"], params["cout"])


def write_complex(path, name, frequency, values):
    lines = [f"frequency {name} {name}"]
    lines += [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def one_pole_bandwidth(pole, response):
    """-3 dB point of a single pole against its own highest gain from 1 MHz up."""
    highest = np.abs(response[FREQUENCY >= 1e6]).max()
    return pole * math.sqrt(2 / highest ** 2 - 1)


# Known answers

@pytest.mark.parametrize("block,sign", [("low", -1.0), ("high", -1.0), ("s", 1.0)])
def test_fit_block_recovers_known_poles(block, sign):
    print(f"fitting the known block {block}")
    fit = model_fit.fit_block(FREQUENCY, known_block(block, sign))
    gain = KNOWN["gm_s"] if block == "s" else KNOWN[f"a_{block}"]
    assert fit["sign"] == sign
    assert fit["gain"] == pytest.approx(gain, rel=0.01)
    assert fit["f0"] == pytest.approx(KNOWN[f"f0_{block}"], rel=0.03)
    assert fit["q"] == pytest.approx(KNOWN[f"q_{block}"], rel=0.03)
    assert fit["fz"] == pytest.approx(KNOWN[f"fz_{block}"], rel=0.03)
    assert fit["rms_db"] < 0.01


def test_fit_block_recovers_coupling():
    print("fitting the known follower with its coupling corner")
    fit = model_fit.fit_block(FREQUENCY, known_block("f"), coupled=True)
    assert fit["f_hp"] == pytest.approx(KNOWN["f_hp"], rel=0.03)
    assert fit["gain"] == pytest.approx(KNOWN["a_f"], rel=0.01)
    assert fit["f0"] == pytest.approx(KNOWN["f0_f"], rel=0.03)
    assert fit["q"] == pytest.approx(KNOWN["q_f"], rel=0.03)


def test_fit_block_without_a_zero():
    print("fitting a pole pair with no zero")
    params = dict(KNOWN, fz_high=model_fit.ZERO_CEILING_HZ)
    response = known_block("high", params=params)
    fit = model_fit.fit_block(FREQUENCY, response)

    # Up to -6 dB the far pole of this pair barely shows, so a pair and a zero
    # can stand in for it: the shape must match, not the parameters.
    shape = fit["gain"] * model_fit.block_shape(FREQUENCY, fit["f0"], fit["q"], fit["fz"])
    assert fit["rms_db"] < 0.01
    assert model_fit.shape_error_db(FREQUENCY, response, shape, fit["top"]) < 0.01
    assert model_fit.bandwidth(FREQUENCY, shape) == pytest.approx(
        model_fit.bandwidth(FREQUENCY, response), rel=0.005)


def test_fit_block_keeps_blocks_apart():
    print("fitting the two ranges in both orders")
    low = model_fit.fit_block(FREQUENCY, known_block("low"))
    high = model_fit.fit_block(FREQUENCY, known_block("high"))
    again = model_fit.fit_block(FREQUENCY, known_block("low"))
    assert low["f0"] > 2 * high["f0"]
    assert high["gain"] > 2 * low["gain"]
    assert again["f0"] == pytest.approx(low["f0"], rel=1e-9)


def test_model_response_is_the_chain():
    print("checking the model against the product of its blocks")
    chain = known_block("high") * known_block("f") * known_block("s") * known_impedance()
    assert np.allclose(known_response("high"), -chain, rtol=1e-12)
    flipped = model_fit.model_response(FREQUENCY, dict(KNOWN, polarity=-1.0), "high")
    assert np.allclose(flipped, chain, rtol=1e-12)


def test_fit_output_recovers_known_admittance():
    print("fitting a known output admittance")
    gout, cout = model_fit.fit_output(FREQUENCY, known_impedance())
    assert gout == pytest.approx(KNOWN["gout"], rel=0.01)
    assert cout == pytest.approx(KNOWN["cout"], rel=0.01)


def test_bandwidth_of_one_pole():
    print("measuring the -3 dB point of a 1 GHz pole")
    response = 1 / (1 + 1j * FREQUENCY / 1e9)
    expected = one_pole_bandwidth(1e9, response)
    assert expected == pytest.approx(1e9, rel=1e-5)
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=0.005)
    assert model_fit.bandwidth(FREQUENCY, 0.5 * response) == pytest.approx(expected, rel=0.005)


def test_bandwidth_is_taken_against_the_highest_gain():
    print("measuring a response with a shelf 1 dB above its 100 MHz gain at 5 MHz")
    shelf = (1 + 1j * FREQUENCY / 2e7) / (1 + 1j * FREQUENCY / 1.78e7)
    response = shelf / (1 + 1j * FREQUENCY / 1e9)
    reference = abs(response[np.argmin(abs(FREQUENCY - 1e8))])
    assert np.abs(response[FREQUENCY >= 1e6]).max() > 1.1 * reference
    measured = model_fit.bandwidth(FREQUENCY, response)
    assert abs(response[np.argmin(abs(FREQUENCY - measured))]) == pytest.approx(
        np.abs(response[FREQUENCY >= 1e6]).max() / math.sqrt(2), rel=0.01)


def test_bandwidth_leaves_out_the_gain_below_1_mhz():
    print("measuring a response whose highest gain lies at 10 kHz")
    low_shelf = (1 + 1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 5e4)
    response = low_shelf / (1 + 1j * FREQUENCY / 1e9)
    assert abs(response[0]) > 1.5 * abs(response[FREQUENCY >= 1e6][0])
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(1e9, rel=0.01)


def test_bandwidth_takes_the_last_crossing():
    print("measuring a response that dips, recovers and falls")
    x = FREQUENCY / 5e8
    dip = (1 - x * x + 1j * x / 20) / (1 - x * x + 1j * x / 0.5)
    response = dip / (1 + 1j * FREQUENCY / 4e9)
    assert abs(dip[np.argmin(abs(FREQUENCY - 5e8))]) < 0.1
    assert model_fit.bandwidth(FREQUENCY, response) > 2e9


@pytest.mark.parametrize("limit,sharpness", [(0.012, 3.0), (0.030, 6.0), (0.8, 2.0)])
def test_fit_limit_recovers_known_limit(limit, sharpness):
    print(f"fitting the limit {limit} and sharpness {sharpness} of known compression steps")
    small = 0.06
    inputs = np.array([0.01, 0.1, 0.2, 0.3, 0.4, 0.5]) * limit / 0.012
    outputs = inputs * small * 10 ** (model_fit.compression_db(small, limit, sharpness, inputs) / 20)
    fitted, fitted_sharpness, residual = model_fit.fit_limit(small, inputs, outputs)
    assert fitted == pytest.approx(limit, rel=0.01)
    assert fitted_sharpness == pytest.approx(sharpness, rel=0.02)
    assert residual < 0.01


def test_limiter_known_values():
    assert model_fit.limiter(np.array([1.0]), 1.0, 2.0)[0] == pytest.approx(1 / math.sqrt(2))
    assert model_fit.limiter(np.array([-3.0]), 1.5, 1.5)[0] == pytest.approx(-3 / (1 + 2 ** 1.5) ** (1 / 1.5))
    assert model_fit.limiter(np.array([100.0]), 0.02, 4.0)[0] == pytest.approx(0.02, rel=1e-6)


def test_limiter_fundamental_small_drive_is_linear():
    assert model_fit.limiter_fundamental([1e-4], 3.0)[0] == pytest.approx(1e-4, rel=1e-6)


@pytest.mark.parametrize("first", ["pair", "stack"])
def test_model_p1db_is_one_db_down(first):
    print(f"checking the model's 1 dB point with the {first} compressing first")
    params = dict(KNOWN)
    if first == "pair":
        params["ilim"] = 10.0
    else:
        params["vlim_high"] = 100.0
    pair, stack, load = model_fit.stage_gains(params, "high")
    vpp = model_fit.model_p1db(params, "high")

    # brute force on one stage
    if first == "pair":
        small, limit, sharpness, scale = pair, params["vlim_high"], params["n_high"], stack * load
    else:
        small, limit, sharpness, scale = pair * stack, params["ilim"], params["n_s"], load
    drive = np.linspace(0.01, 3, 30000)
    loss = 20 * np.log10(model_fit.limiter_fundamental(drive, sharpness) / drive)
    x = drive[np.argmin(abs(loss + 1))]
    expected = 2 * model_fit.limiter_fundamental([x], sharpness)[0] * limit * scale
    assert vpp == pytest.approx(expected, rel=0.002)


def test_chain_compresses_more_than_either_stage():
    params = dict(KNOWN)
    amplitude = 0.4
    both = model_fit.chain_fundamental(params, "high", [amplitude])[0]
    pair_only = model_fit.chain_fundamental(dict(params, ilim=10.0), "high", [amplitude])[0]
    stack_only = model_fit.chain_fundamental(dict(params, vlim_high=100.0), "high", [amplitude])[0]
    assert both < pair_only < model_fit.stage_gains(params, "high")[0] * model_fit.stage_gains(params, "high")[1] \
        * amplitude
    assert both < stack_only


# Bad inputs

def test_read_complex_round_trip(tmp_path):
    path = write_complex(tmp_path / "h.txt", "h", FREQUENCY, known_response("high"))
    frequency, values = model_fit.read_complex(path, "h")
    assert np.allclose(values, known_response("high"), rtol=1e-8)
    assert np.allclose(frequency, FREQUENCY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="h.txt"):
        model_fit.read_complex(tmp_path / "h.txt", "h")


def test_garbled_file_fails(tmp_path):
    path = write_complex(tmp_path / "h.txt", "h", FREQUENCY, known_response("high"))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(FitError, match="not a number"):
        model_fit.read_complex(path, "h")


def test_truncated_row_fails(tmp_path):
    path = write_complex(tmp_path / "h.txt", "h", FREQUENCY, known_response("high"))
    path.write_text(path.read_text().rstrip().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(FitError, match="fields"):
        model_fit.read_complex(path, "h")


def test_missing_column_fails(tmp_path):
    path = write_complex(tmp_path / "h.txt", "h", FREQUENCY, known_response("high"))
    with pytest.raises(FitError, match="no column 'z'"):
        model_fit.read_complex(path, "z")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text("frequency h h\n")
    with pytest.raises(FitError, match="no data"):
        model_fit.read_complex(path, "h")


def test_flat_response_has_no_bandwidth():
    print("measuring a response with no poles")
    flat = np.full(len(FREQUENCY), 1.0 + 0j)
    with pytest.raises(FitError, match="never falls"):
        model_fit.bandwidth(FREQUENCY, flat)


def test_block_without_gain_fails():
    with pytest.raises(FitError, match="no gain"):
        model_fit.fit_block(FREQUENCY, np.zeros(len(FREQUENCY), dtype=complex))


def test_block_sweep_ending_low_fails():
    band = FREQUENCY <= 2.5e7
    with pytest.raises(FitError, match="above 20 MHz"):
        model_fit.fit_block(FREQUENCY[band], known_block("high")[band])


def test_coupling_without_a_corner_fails():
    with pytest.raises(FitError, match="coupling corner"):
        model_fit.fit_block(FREQUENCY, known_block("high"), coupled=True)


def test_uncompressed_steps_fail():
    with pytest.raises(FitError, match="compresses by only"):
        model_fit.fit_limit(0.06, [0.01, 0.02, 0.03], [0.0006, 0.0012, 0.0018])


def test_falling_steps_fail():
    with pytest.raises(FitError, match="positive and rising"):
        model_fit.fit_limit(0.06, [0.03, 0.02, 0.01], [0.0015, 0.0012, 0.0006])


def test_model_card_lacks_parameter():
    params = dict(KNOWN)
    del params["q_high"]
    with pytest.raises(FitError, match="q_high"):
        model_fit.model_card("wilstack_fit", params)


def test_bench_without_environment_fails(monkeypatch, capsys):
    print("running the model bench with no signoff environment")
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDO"]:
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_shape_error_of_a_known_offset():
    response = known_response("high")
    assert model_fit.shape_error_db(FREQUENCY, response, response * 10 ** (0.5 / 20), 2e9) \
        == pytest.approx(0.5, rel=1e-6)


def test_card_round_trip(tmp_path):
    path = tmp_path / "fit.mod"
    path.write_text(model_fit.model_card("wilstack_fit", KNOWN))
    params = model_fit.read_card(path)
    assert params == pytest.approx(KNOWN, rel=1e-5)


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "fit.mod"
    path.write_text(model_fit.model_card("wilstack_fit", KNOWN).replace("q_low=", "q_low=x"))
    with pytest.raises(FitError, match="q_low"):
        model_fit.read_card(path)
