"""Wilstack model fit"""

import math
from pathlib import Path

import numpy as np

# standard load, a side
LOAD_OHMS = 50.0
LOAD_FARADS = 0.5e-12

# compression run frequency
COMPRESSION_HZ = 200e6

# least Q of a pole pair
# The high range falls as one pole to several GHz. A lower Q only pushes the
# second pole toward THz, where it makes a transient stiff.
Q_FLOOR = 0.2

# bandwidth reference, as the ac testbench takes it
REFERENCE_HZ = 100e6


class FitError(Exception):
    pass


# Read an ngspice wrdata table

def read_table(path):
    """Return the header and the numbers of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().split("\n") if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{line.strip()}'")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return header, data


def read_complex(path, name):
    """Return the scale and one complex vector (real and imaginary columns) of a wrdata file."""
    header, data = read_table(path)
    if name not in header:
        raise FitError(f"{path}: no column '{name}'")
    first = header.index(name)
    if first + 1 >= len(header) or header[first + 1] != name:
        raise FitError(f"{path}: '{name}' has no imaginary column")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, first] + 1j * data[:, first + 1]


# Response shapes

def high_pass(frequency, f_hp):
    ratio = 1j * frequency / f_hp
    return ratio / (1 + ratio)


def pole_pair(frequency, f0, q):
    x = frequency / f0
    return 1.0 / (1 - x * x + 1j * x / q)


def load_impedance(frequency, gout, cout):
    omega = 2 * math.pi * frequency
    return 1.0 / (1.0 / LOAD_OHMS + gout + 1j * omega * (LOAD_FARADS + cout))


def model_response(frequency, params, range_name):
    """Differential voltage gain of the model into the standard load."""
    gm = params[f"gm_{range_name}"]
    shape = high_pass(frequency, params["f_hp"]) * pole_pair(
        frequency, params[f"f0_{range_name}"], params[f"q_{range_name}"])
    return -params["polarity"] * gm * shape * load_impedance(frequency, params["gout"], params["cout"])


# Bandwidth as the ac testbench measures it

def interpolate_log(frequency, values, at):
    if at < frequency[0] or at > frequency[-1]:
        raise FitError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(math.log(at), np.log(frequency), values))


def bandwidth(frequency, response):
    """Last frequency where |H| crosses 0.7071 of its value at 100 MHz."""
    magnitude = np.abs(response)
    reference = interpolate_log(frequency, magnitude, REFERENCE_HZ)
    if reference <= 0:
        raise FitError("no gain at 100 MHz")
    normalized = magnitude / reference - 1 / math.sqrt(2)
    crossings = np.nonzero((normalized[:-1] >= 0) & (normalized[1:] < 0))[0]
    if len(crossings) == 0:
        raise FitError("the response never falls 3 dB below its 100 MHz value")
    index = crossings[-1]
    low, high = normalized[index], normalized[index + 1]
    return float(frequency[index] + (frequency[index + 1] - frequency[index]) * low / (low - high))


def shape_error_db(frequency, measured, model, top):
    """Rms difference in dB of two responses from the first point up to top."""
    band = frequency <= top
    difference = 20 * np.log10(np.abs(model[band]) / np.abs(measured[band]))
    return float(np.sqrt(np.mean(difference ** 2)))


def gain_db(frequency, response):
    return 20 * math.log10(interpolate_log(frequency, np.abs(response), REFERENCE_HZ))


# Output admittance

def fit_output(frequency, z_side):
    """Fit gout and cout of one side from the loaded output impedance."""
    admittance = 1 / z_side - 1 / LOAD_OHMS - 2j * math.pi * frequency * LOAD_FARADS
    band = (frequency >= 1e6) & (frequency <= 2e9)
    if np.count_nonzero(band) < 5:
        raise FitError("too few points between 1 MHz and 2 GHz for the output admittance")
    gout = float(np.median(admittance.real[band]))
    omega = 2 * math.pi * frequency[band]
    cout = float(np.sum(admittance.imag[band] * omega) / np.sum(omega * omega))
    if gout < 0 or cout < 0:
        raise FitError(f"output admittance not passive: gout {gout:g} S, cout {cout:g} F")
    return gout, cout


# Gain, coupling corner and pole pair

def fit_range(frequency, response, z_side, gout, cout, range_name="high"):
    """Fit polarity, gm, f_hp, f0 and Q of one range from its loaded response.

    The pole pair meets the transistors' -3 dB point exactly, with the
    model's own output admittance, and takes the Q whose shape is nearest in
    dB from 20 MHz down to -6 dB.
    """
    intrinsic = -response / z_side
    magnitude = np.abs(intrinsic)

    # plateau and polarity
    plateau = (frequency >= 5e6) & (frequency <= 50e6)
    if np.count_nonzero(plateau) < 3:
        raise FitError("too few points between 5 and 50 MHz")
    gm = float(np.max(magnitude[plateau]))
    middle = np.argmax(np.where(plateau, magnitude, -1))
    polarity = 1.0 if intrinsic[middle].real >= 0 else -1.0

    # coupling corner from 1 + (f_hp/f)^2 below the plateau
    low = (frequency < 5e6) & (magnitude < 0.99 * gm) & (magnitude > 0.05 * gm)
    if np.count_nonzero(low) < 3:
        raise FitError("too few points below the plateau for the coupling corner")
    excess = (gm / magnitude[low]) ** 2 - 1
    inverse_square = 1 / frequency[low] ** 2
    f_hp = math.sqrt(float(np.sum(excess * inverse_square) / np.sum(inverse_square ** 2)))

    # shape to match, from 20 MHz down to -6 dB
    normalized = magnitude / (gm * np.abs(high_pass(frequency, f_hp)))
    above = frequency >= 20e6
    falling = np.nonzero(above & (normalized < 0.5))[0]
    end = falling[0] if len(falling) else len(frequency)
    band = above & (np.arange(len(frequency)) < end)
    if np.count_nonzero(band) < 5:
        raise FitError("too few points above 20 MHz for the pole pair")
    shape_db = 20 * np.log10(normalized[band])

    # pole pair on the transistors' bandwidth
    target = bandwidth(frequency, response)
    params = {"polarity": polarity, "f_hp": f_hp, "gout": gout, "cout": cout, f"gm_{range_name}": gm}

    # A Q too low to reach the target is left out of the search rather than
    # ending it, because a fast range can outrun its own load pole only with
    # some peaking (the low range at ff_cold).
    def pair_at(q):
        try:
            f0 = pole_pair_for_bandwidth(frequency, params, range_name, q, target)
        except FitError:
            return math.inf, None
        x = frequency[band] / f0
        error = float(np.sum((-10 * np.log10((1 - x * x) ** 2 + (x / q) ** 2) - shape_db) ** 2))
        return error, f0

    log_q = np.linspace(math.log(Q_FLOOR), math.log(5), 161)
    errors = [pair_at(math.exp(value))[0] for value in log_q]
    if not np.isfinite(errors).any():
        raise FitError(f"no pole pair with Q from {Q_FLOOR:.3g} to 5 reaches {target / 1e6:.4g} MHz")
    best = int(np.argmin(errors))
    if best == len(log_q) - 1:
        raise FitError("the best pole pair lies on the edge of the search")

    # refine Q by golden section between the neighbours
    low_q, high_q = log_q[max(best - 1, 0)], log_q[min(best + 1, len(log_q) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left = high_q - ratio * (high_q - low_q)
        right = low_q + ratio * (high_q - low_q)
        if pair_at(math.exp(left))[0] < pair_at(math.exp(right))[0]:
            high_q = right
        else:
            low_q = left
    q = math.exp((low_q + high_q) / 2)
    f0 = pair_at(q)[1]

    # scale gm to the transistors' gain at 100 MHz
    params.update({f"f0_{range_name}": f0, f"q_{range_name}": q})
    reference = np.array([REFERENCE_HZ])
    gm *= interpolate_log(frequency, np.abs(response), REFERENCE_HZ) / abs(
        model_response(reference, params, range_name)[0])
    return {"polarity": polarity, "gm": gm, "f_hp": f_hp, "f0": f0, "q": q}


def pole_pair_for_bandwidth(frequency, params, range_name, q, target):
    """Natural frequency at which the model's -3 dB point lands on target, by bisection."""
    trial = dict(params)
    trial[f"q_{range_name}"] = q

    def model_bandwidth(f0):
        trial[f"f0_{range_name}"] = f0
        try:
            return bandwidth(frequency, model_response(frequency, trial, range_name))
        except FitError:
            return math.inf

    # bracket the lowest f0 that reaches the target
    # With peaking the bandwidth rises past the load pole and falls back to it
    # as f0 grows, so the far end of the range cannot bracket the root.
    grid = np.linspace(math.log(target / 20), math.log(target * 50), 61)
    if model_bandwidth(math.exp(grid[0])) > target:
        raise FitError(f"no pole pair with Q {q:.3g} reaches {target / 1e6:.4g} MHz")
    first = next((index for index, value in enumerate(grid) if model_bandwidth(math.exp(value)) >= target), None)
    if first is None:
        raise FitError(f"no pole pair with Q {q:.3g} reaches {target / 1e6:.4g} MHz")
    low, high = grid[first - 1], grid[first]
    for _ in range(50):
        middle = (low + high) / 2
        if model_bandwidth(math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# Compression

def tanh_fundamental(drive, points=512):
    """Fundamental amplitude of tanh(drive sin(theta)), for each drive."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    return np.mean(np.tanh(drive[:, None] * np.sin(theta)) * np.sin(theta), axis=1) * 2


def compression_db(small_signal, limit, input_amplitude):
    """Gain loss of the tanh stage in dB, for a differential input amplitude."""
    drive = small_signal * np.asarray(input_amplitude) / limit
    return 20 * np.log10(tanh_fundamental(drive) / drive)


def fit_limit(small_signal, input_amplitude, output_amplitude):
    """Fit the current limit of tanh compression to measured amplitude pairs.

    small_signal is the model's |gm H| at the run frequency, in A/V, and the
    first pair must be small enough to give the uncompressed gain.
    """
    inputs = np.asarray(input_amplitude, dtype=float)
    outputs = np.asarray(output_amplitude, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise FitError("compression needs at least three amplitude pairs")
    if np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise FitError("compression amplitudes must be positive and rising")
    measured = 20 * np.log10((outputs / inputs) / (outputs[0] / inputs[0]))
    if measured[-1] > -0.05:
        raise FitError(f"the largest level compresses by only {-measured[-1]:.3f} dB")

    def error(log_limit):
        model = compression_db(small_signal, math.exp(log_limit), inputs)
        return float(np.sum((model - measured) ** 2))

    # golden-section search on log(limit)
    low, high = math.log(small_signal * inputs[0] / 10), math.log(small_signal * inputs[-1] * 100)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    limit = math.exp((low + high) / 2)
    residual = math.sqrt(error(math.log(limit)) / len(inputs))
    return limit, residual


def stage_at(params, range_name, frequency=COMPRESSION_HZ):
    """|g_m H| in front of the tanh and |Z| of the loaded output after it, at one frequency."""
    at = np.array([frequency])
    load = abs(load_impedance(at, params["gout"], params["cout"])[0])
    return abs(model_response(at, params, range_name)[0]) / load, load


def output_p1db(small_signal, limit, load_gain):
    """Output 1 dB compression of the model, differential peak to peak."""
    low, high = 1e-6 * limit / small_signal, 100 * limit / small_signal
    for _ in range(100):
        middle = math.sqrt(low * high)
        if compression_db(small_signal, limit, [middle])[0] > -1:
            low = middle
        else:
            high = middle
    drive = small_signal * low / limit
    return 2 * float(tanh_fundamental([drive])[0]) * limit * load_gain


# Model card

def model_card(name, params):
    """A .model line for the compiled Verilog-A module wilstack."""
    keys = ["gm_low", "gm_high", "f0_low", "q_low", "f0_high", "q_high", "ilim_low", "ilim_high",
            "f_hp", "polarity", "ibias", "gout", "cout", "idd", "iddo"]
    missing = [key for key in keys if key not in params]
    if missing:
        raise FitError(f"model card lacks {', '.join(missing)}")
    fields = " ".join(f"{key}={params[key]:.6g}" for key in keys)
    return f".model {name} wilstack {fields}\n"


def read_card(path):
    """Parameters of a .model card written by model_card."""
    path = Path(path)
    try:
        text = path.read_text().replace("\n+", " ")
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    fields = text.split()
    if len(fields) < 3 or fields[0].lower() != ".model" or fields[2] != "wilstack":
        raise FitError(f"{path}: not a .model card of wilstack")
    params = {}
    for field in fields[3:]:
        name, equals, value = field.partition("=")
        try:
            params[name] = float(value)
        except ValueError:
            raise FitError(f"{path}: unreadable parameter '{field}'")
    return params
