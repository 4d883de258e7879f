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
# A lower Q only pushes the second pole toward THz, where it makes a
# transient stiff.
Q_FLOOR = 0.2

# sharpness of a limiter, from softer than tanh to nearly a hard clip
SHARPNESS_RANGE = (1.5, 8.0)

# highest zero, which stands for none
ZERO_CEILING_HZ = 1e12

# band of each block's shape fit
# The fit stops where the block has fallen by 6 dB, or at 10 GHz, about three
# times the fastest range's bandwidth. Above that the blocks fall through
# further poles that a pole pair cannot follow, and they would pull the fit
# away from the band that sets the driver's bandwidth.
SHAPE_FROM_HZ = 20e6
SHAPE_TO_HZ = 10e9
SHAPE_DEPTH_DB = -6.0

# gain reference and start of the flat band, as the ac testbench takes them
REFERENCE_HZ = 100e6
FLAT_FROM_HZ = 1e6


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


def block_shape(frequency, f0, q, fz):
    """A pole pair with one real zero, 1 at DC."""
    return pole_pair(frequency, f0, q) * (1 + 1j * frequency / fz)


def load_impedance(frequency, gout, cout):
    omega = 2 * math.pi * frequency
    return 1.0 / (1.0 / LOAD_OHMS + gout + 1j * omega * (LOAD_FARADS + cout))


def block_response(frequency, params, block):
    """Small-signal gain of one block of the model, its sign left out."""
    shape = block_shape(frequency, params[f"f0_{block}"], params[f"q_{block}"], params[f"fz_{block}"])
    if block == "f":
        shape = shape * high_pass(frequency, params["f_hp"])
    gain = params["gm_s"] if block == "s" else params[f"a_{block}"]
    return gain * shape


def model_response(frequency, params, range_name):
    """Differential voltage gain of the model into the standard load."""
    chain = block_response(frequency, params, range_name) * block_response(frequency, params, "f") \
        * block_response(frequency, params, "s")
    return -params["polarity"] * chain * load_impedance(frequency, params["gout"], params["cout"])


# Bandwidth as the ac testbench measures it

def interpolate_log(frequency, values, at):
    if at < frequency[0] or at > frequency[-1]:
        raise FitError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(math.log(at), np.log(frequency), values))


def bandwidth(frequency, response):
    """Last frequency where |H| falls through 0.7071 of its highest value from 1 MHz up."""
    band = frequency >= FLAT_FROM_HZ
    if np.count_nonzero(band) < 2:
        raise FitError(f"the sweep ends below {FLAT_FROM_HZ:g} Hz")
    magnitude = np.abs(response[band])
    frequency = frequency[band]
    if magnitude.max() <= 0:
        raise FitError("no gain from 1 MHz up")
    normalized = magnitude / magnitude.max() - 1 / math.sqrt(2)
    crossings = np.nonzero((normalized[:-1] >= 0) & (normalized[1:] < 0))[0]
    if len(crossings) == 0:
        raise FitError("the response never falls 3 dB below its highest value")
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


# Blocks

def minimize(function, start, scale, iterations=400):
    """Nelder-Mead simplex search, a fixed number of steps from start."""
    points = [np.asarray(start, dtype=float)]
    points += [points[0] + scale * unit for unit in np.eye(len(start))]
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centroid = np.mean(points[:-1], axis=0)
        reflected = 2 * centroid - points[-1]
        value = function(reflected)
        if value < values[0]:
            expanded = 3 * centroid - 2 * points[-1]
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = (centroid + points[-1]) / 2
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [(points[0] + point) / 2 for point in points[1:]]
                values = [values[0]] + [function(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_coupling(frequency, magnitude, plateau_gain):
    """Coupling corner from 1 + (f_hp/f)^2 below the plateau."""
    low = (frequency < 5e6) & (magnitude < 0.99 * plateau_gain) & (magnitude > 0.05 * plateau_gain)
    if np.count_nonzero(low) < 3:
        raise FitError("too few points below the plateau for the coupling corner")
    excess = (plateau_gain / magnitude[low]) ** 2 - 1
    inverse_square = 1 / frequency[low] ** 2
    return math.sqrt(float(np.sum(excess * inverse_square) / np.sum(inverse_square ** 2)))


def fit_block(frequency, response, coupled=False):
    """Fit one block's gain, sign, pole pair and zero to its own response.

    The shape is fitted in dB from 20 MHz to where the block has fallen by
    6 dB, or to 10 GHz. A coupled block also gets its high-pass corner.
    """
    magnitude = np.abs(response)
    plateau = (frequency >= 5e6) & (frequency <= 50e6)
    if np.count_nonzero(plateau) < 3:
        raise FitError("too few points between 5 and 50 MHz")
    gain = float(np.median(magnitude[plateau]))
    if not gain > 0:
        raise FitError("the block has no gain between 5 and 50 MHz")
    middle = np.argmax(np.where(plateau, magnitude, -1))
    sign = 1.0 if response[middle].real >= 0 else -1.0
    fit = {"sign": sign}
    if coupled:
        fit["f_hp"] = fit_coupling(frequency, magnitude, gain)
        magnitude = magnitude / np.abs(high_pass(frequency, fit["f_hp"]))

    # shape band
    shape_db = 20 * np.log10(magnitude / gain)
    above = frequency >= SHAPE_FROM_HZ
    falling = np.nonzero(above & ((shape_db < SHAPE_DEPTH_DB) | (frequency > SHAPE_TO_HZ)))[0]
    end = falling[0] if len(falling) else len(frequency)
    band = above & (np.arange(len(frequency)) < end)
    if np.count_nonzero(band) < 8:
        raise FitError("too few points above 20 MHz for the pole pair")
    band_frequency, band_db = frequency[band], shape_db[band]

    def error(point):
        f0, q, fz = np.exp(point)
        if q < Q_FLOOR or fz > ZERO_CEILING_HZ:
            return math.inf
        model = 20 * np.log10(np.abs(block_shape(band_frequency, f0, q, fz)))
        return float(np.mean((model - band_db) ** 2))

    # coarse grid, then the simplex from its best point
    grid_f0 = np.linspace(math.log(2e8), math.log(1e11), 36)
    grid_q = np.linspace(math.log(Q_FLOOR), math.log(5), 16)
    grid_fz = np.linspace(math.log(2e8), math.log(ZERO_CEILING_HZ), 20)
    start = min(((a, b, c) for a in grid_f0 for b in grid_q for c in grid_fz), key=error)
    point, value = minimize(error, start, 0.1)
    if not math.isfinite(value):
        raise FitError("no pole pair fits the block")
    f0, q, fz = (float(value) for value in np.exp(point))

    # gain on the block's own value at 100 MHz
    reference = np.array([REFERENCE_HZ])
    model_at = abs(block_shape(reference, f0, q, fz)[0])
    if coupled:
        model_at *= abs(high_pass(reference, fit["f_hp"])[0])
    fit.update({"gain": interpolate_log(frequency, np.abs(response), REFERENCE_HZ) / model_at,
                "f0": f0, "q": q, "fz": fz, "rms_db": math.sqrt(value),
                "top": float(band_frequency[-1])})
    return fit


# Compression

def limiter(x, limit, sharpness):
    """Soft limiter x/(1 + |x/limit|^n)^(1/n): linear for small x, approaching the limit, harder as n grows."""
    return x / (1 + np.abs(x / limit) ** sharpness) ** (1 / sharpness)


def limiter_fundamental(drive, sharpness, points=512):
    """Fundamental amplitude of the unit limiter driven by drive sin(theta), for each drive."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    drive = np.atleast_1d(np.asarray(drive, dtype=float))
    return np.mean(limiter(drive[:, None] * np.sin(theta), 1.0, sharpness) * np.sin(theta), axis=1) * 2


def compression_db(small_signal, limit, sharpness, input_amplitude):
    """Gain loss of one limiting stage in dB, for a differential input amplitude."""
    drive = small_signal * np.asarray(input_amplitude, dtype=float) / limit
    return 20 * np.log10(limiter_fundamental(drive, sharpness) / drive)


def fit_limit(small_signal, input_amplitude, output_amplitude):
    """Fit the limit and sharpness of one stage's compression to measured amplitude pairs.

    small_signal is the stage's |H| at the run frequency, in V/V for the pair
    and A/V for the stack, and the limit comes out in the same unit as
    small_signal times the input. The first pair must be small enough to give
    the uncompressed gain.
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

    def error(point):
        log_limit, sharpness = point
        if not SHARPNESS_RANGE[0] <= sharpness <= SHARPNESS_RANGE[1]:
            return math.inf
        model = compression_db(small_signal, math.exp(log_limit), sharpness, inputs)
        return float(np.mean((model - measured) ** 2))

    # coarse grid, then the simplex from its best point
    top = small_signal * inputs[-1]
    grid_limit = np.linspace(math.log(top / 20), math.log(top * 20), 61)
    grid_sharpness = np.linspace(SHARPNESS_RANGE[0], SHARPNESS_RANGE[1], 15)
    start = min(((a, b) for a in grid_limit for b in grid_sharpness), key=error)
    point, value = minimize(error, start, np.array([0.05, 0.2]))
    return math.exp(point[0]), float(point[1]), math.sqrt(value)


def stage_gains(params, range_name, frequency=COMPRESSION_HZ):
    """|H| of the pair up to its limiter, |g_m H| from there to the stack's limiter, and |Z| of the load."""
    at = np.array([frequency])
    pair = abs(block_response(at, params, range_name)[0])
    stack = abs((block_response(at, params, "f") * block_response(at, params, "s"))[0])
    load = abs(load_impedance(at, params["gout"], params["cout"])[0])
    return pair, stack, load


def chain_fundamental(params, range_name, input_amplitude, points=512):
    """Fundamental of the stack's differential current for sine inputs, through both limiters.

    The phase shifts between the two stages are left out, which holds at
    200 MHz, far below every pole.
    """
    pair, stack, _ = stage_gains(params, range_name)
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    amplitude = np.atleast_1d(np.asarray(input_amplitude, dtype=float))
    pair_out = limiter(pair * amplitude[:, None] * np.sin(theta), params[f"vlim_{range_name}"],
                       params[f"n_{range_name}"])
    current = limiter(stack * pair_out, params["ilim"], params["n_s"])
    return np.mean(current * np.sin(theta), axis=1) * 2


def model_p1db(params, range_name):
    """Output 1 dB compression of the model at 200 MHz, differential peak to peak."""
    pair, stack, load = stage_gains(params, range_name)
    small = pair * stack
    limit = min(params[f"vlim_{range_name}"] / pair, params["ilim"] / small)

    def loss_db(amplitude):
        return 20 * math.log10(chain_fundamental(params, range_name, [amplitude])[0] / (small * amplitude))

    low, high = 1e-6 * limit, 100 * limit
    for _ in range(100):
        middle = math.sqrt(low * high)
        if loss_db(middle) > -1:
            low = middle
        else:
            high = middle
    return 2 * float(chain_fundamental(params, range_name, [low])[0]) * load


# Model card

def model_card(name, params):
    """A .model line for the compiled Verilog-A module wilstack."""
    keys = ["a_low", "f0_low", "q_low", "fz_low", "vlim_low", "n_low", "a_high", "f0_high", "q_high", "fz_high",
            "vlim_high", "n_high", "a_f", "f_hp", "f0_f", "q_f", "fz_f", "gm_s", "f0_s", "q_s", "fz_s", "ilim", "n_s",
            "polarity", "ibias", "gout", "cout", "idd", "iddo"]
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
