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
    "gm_low": 0.021, "f0_low": 3.1e9, "q_low": 0.78,
    "gm_high": 0.064, "f0_high": 1.15e9, "q_high": 0.62,
    "f_hp": 4.7e5, "polarity": -1.0, "gout": 2e-4, "cout": 0.45e-12,
    "ilim_low": 0.03, "ilim_high": 0.012, "ibias": 0.012, "idd": 0.02, "iddo": 0.001,
}


def known_response(range_name, params=KNOWN):
    return model_fit.model_response(FREQUENCY, params, range_name)


def known_impedance(params=KNOWN):
    return model_fit.load_impedance(FREQUENCY, params["gout"], params["cout"])


def write_complex(path, name, frequency, values):
    lines = [f"frequency {name} {name}"]
    lines += [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Known answers

@pytest.mark.parametrize("range_name", ["low", "high"])
def test_fit_range_recovers_known_poles(range_name):
    print(f"fitting the {range_name} range of a known response")
    fit = model_fit.fit_range(FREQUENCY, known_response(range_name), known_impedance(),
                              KNOWN["gout"], KNOWN["cout"], range_name)
    assert fit["polarity"] == KNOWN["polarity"]
    assert fit["gm"] == pytest.approx(KNOWN[f"gm_{range_name}"], rel=0.01)
    assert fit["f0"] == pytest.approx(KNOWN[f"f0_{range_name}"], rel=0.03)
    assert fit["q"] == pytest.approx(KNOWN[f"q_{range_name}"], rel=0.03)
    assert fit["f_hp"] == pytest.approx(KNOWN["f_hp"], rel=0.03)


def test_fit_keeps_ranges_apart():
    print("fitting both ranges and checking that each keeps its own poles")
    low = model_fit.fit_range(FREQUENCY, known_response("low"), known_impedance(),
                              KNOWN["gout"], KNOWN["cout"], "low")
    high = model_fit.fit_range(FREQUENCY, known_response("high"), known_impedance(),
                               KNOWN["gout"], KNOWN["cout"], "high")
    assert low["f0"] > 2 * high["f0"]
    assert high["gm"] > 2 * low["gm"]


def test_fit_output_recovers_known_admittance():
    print("fitting a known output admittance")
    gout, cout = model_fit.fit_output(FREQUENCY, known_impedance())
    assert gout == pytest.approx(KNOWN["gout"], rel=0.01)
    assert cout == pytest.approx(KNOWN["cout"], rel=0.01)


def test_bandwidth_of_one_pole():
    print("measuring the -3 dB point of a 1 GHz pole normalised at 100 MHz")
    pole = 1e9
    response = 1 / (1 + 1j * FREQUENCY / pole)
    reference = abs(1 / (1 + 1j * 0.1))
    expected = pole * math.sqrt(2 / reference ** 2 - 1)
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=0.005)


def test_bandwidth_takes_the_last_crossing():
    print("measuring a response that dips, recovers and falls")
    x = FREQUENCY / 5e8
    dip = (1 - x * x + 1j * x / 20) / (1 - x * x + 1j * x / 0.5)
    response = dip / (1 + 1j * FREQUENCY / 4e9)
    assert abs(dip[np.argmin(abs(FREQUENCY - 5e8))]) < 0.1
    assert model_fit.bandwidth(FREQUENCY, response) > 2e9


def test_fit_limit_recovers_known_limit():
    print("fitting the tanh limit of known compression steps")
    small, limit = 0.06, 0.012
    inputs = np.array([0.01, 0.1, 0.2, 0.3, 0.4, 0.5])
    outputs = inputs * small * 10 ** (model_fit.compression_db(small, limit, inputs) / 20)
    fitted, residual = model_fit.fit_limit(small, inputs, outputs)
    assert fitted == pytest.approx(limit, rel=0.01)
    assert residual < 0.01


def test_output_p1db_is_one_db_down():
    print("checking the model's 1 dB point against the tanh fundamental")
    small, limit, load = 0.06, 0.012, 25.0
    vpp = model_fit.output_p1db(small, limit, load)
    drive = np.linspace(0.01, 3, 30000)
    loss = 20 * np.log10(model_fit.tanh_fundamental(drive) / drive)
    x = drive[np.argmin(abs(loss + 1))]
    assert vpp == pytest.approx(2 * model_fit.tanh_fundamental([x])[0] * limit * load, rel=0.002)


def test_tanh_fundamental_small_drive_is_linear():
    assert model_fit.tanh_fundamental([1e-4])[0] == pytest.approx(1e-4, rel=1e-6)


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


def test_flat_response_fails():
    print("fitting a response with no poles")
    flat = np.full(len(FREQUENCY), 1.0 + 0j)
    with pytest.raises(FitError):
        model_fit.fit_range(FREQUENCY, flat * known_impedance(), known_impedance(),
                            KNOWN["gout"], KNOWN["cout"])


def test_uncompressed_steps_fail():
    with pytest.raises(FitError, match="compresses by only"):
        model_fit.fit_limit(0.06, [0.01, 0.02, 0.03], [0.0006, 0.0012, 0.0018])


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
    assert params["f0_high"] == pytest.approx(KNOWN["f0_high"], rel=1e-5)
    assert params["q_low"] == pytest.approx(KNOWN["q_low"], rel=1e-5)


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "fit.mod"
    path.write_text(model_fit.model_card("wilstack_fit", KNOWN).replace("q_low=", "q_low=x"))
    with pytest.raises(FitError, match="q_low"):
        model_fit.read_card(path)


def test_fit_range_past_its_load_pole():
    print("fitting a peaked range whose bandwidth lies past its own load pole")
    params = dict(KNOWN, f0_low=4.0e9, q_low=1.0, gout=6e-4, cout=0.344e-12)
    impedance = known_impedance(params)
    response = known_response("low", params)
    load_pole = 1 / (2 * math.pi * abs(impedance[0]) * (0.5e-12 + params["cout"]))
    assert model_fit.bandwidth(FREQUENCY, response) > load_pole
    fit = model_fit.fit_range(FREQUENCY, response, impedance, params["gout"], params["cout"], "low")
    assert fit["f0"] == pytest.approx(params["f0_low"], rel=0.03)
    assert fit["q"] == pytest.approx(params["q_low"], rel=0.03)
