"""Parameters of the behavioural model from block quantities of the transistor circuit."""

import math

import numpy as np
from scipy.optimize import least_squares

from ..constants import BOLTZMANN, SOURCE_OHMS
from ..tables import MeasurementError, check_scale

INPUT_NAMES = ("r_in", "l_in", "c_in")
OUTPUT_NAMES = ("r_out", "r_tank", "l_tank", "c_tank")
PARAMETER_NAMES = INPUT_NAMES + ("gm", "gm3") + OUTPUT_NAMES + ("noise_voltage",)

# largest miss of an impedance fit at any point, as a share of |Z|
FIT_TOLERANCE = 0.02
SEARCH_POINTS = 400

# a gain from the EMF outside this range is a dead or broken circuit, not this amplifier
GAIN_RANGE_DB = (0.0, 40.0)

# largest miss of the compression fit at any level, as a share of the gain (0.009 dB)
COMPRESSION_TOLERANCE = 1e-3

ZERO_CELSIUS = 273.15


def emf_peak(available_dbm, source_ohms=SOURCE_OHMS):
    """Peak EMF of a source whose available power is available_dbm."""
    return math.sqrt(8 * source_ohms * 1e-3 * 10 ** (available_dbm / 10))


def available_dbm(emf, source_ohms=SOURCE_OHMS):
    """Available power in dBm of a source of peak EMF emf."""
    if not emf > 0:
        raise MeasurementError(f"an EMF of {emf!r} V has no available power in dBm")
    return 10 * math.log10(emf ** 2 / (8 * source_ohms) / 1e-3)


def check_gain_db(gain_db, what="transistor gain"):
    low, high = GAIN_RANGE_DB
    if not math.isfinite(gain_db) or not low <= gain_db <= high:
        raise MeasurementError(
            f"{what} of {gain_db:.4g} dB at the carrier lies outside {low:g} to {high:g} dB, "
            f"so the circuit is dead or broken and no model is fitted")
    return gain_db


def _check_complex(frequency, values, name):
    frequency = check_scale(frequency, f"{name} frequency")
    values = np.asarray(values, dtype=complex)
    if values.shape != frequency.shape:
        raise MeasurementError(f"{name} has {values.size} points where its frequency scale has {frequency.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if np.any(np.abs(values) == 0):
        raise MeasurementError(f"{name} is zero at a point")
    return frequency, values


def _linear_fit(omega, values, rising=True):
    """a, b and c of a + j(omega b - c / omega) fitted to values, each point weighted by 1/|value|.

    Serves a series R, L, C (a = R, b = L, c = 1/C) and a parallel G, C, L (a = G, b = C, c = 1/L).
    Without rising, b is held at zero.
    """
    centre = math.sqrt(omega[0] * omega[-1])
    weight = 1 / np.abs(values)
    zeros = np.zeros(omega.size)
    real_part = [weight, zeros, zeros]
    imaginary_part = [zeros, weight * omega / centre, -weight * centre / omega]
    keep = (0, 1, 2) if rising else (0, 2)
    matrix = np.vstack([np.column_stack([real_part[index] for index in keep]),
                        np.column_stack([imaginary_part[index] for index in keep])])
    target = np.concatenate([values.real * weight, values.imag * weight])
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    a, b, c = solution if rising else (solution[0], 0.0, solution[1])
    return a, b / centre, c * centre


def _relative_miss(model, data):
    miss = (model - data) / np.abs(data)
    return np.concatenate([miss.real, miss.imag])


def _polish(residual, start, scale, lower):
    """Least squares from start, in units of scale, with each parameter held at or above lower."""
    start = np.maximum(np.asarray(start, dtype=float), lower)
    result = least_squares(lambda x: residual(x * scale), start / scale, bounds=(np.asarray(lower) / scale, np.inf),
                           xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    return result.x * scale


# input: series R, L and C

def input_impedance(frequency, r_in, l_in, c_in):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return r_in + 1j * omega * l_in + 1 / (1j * omega * c_in)


def fit_input(frequency, impedance):
    """r_in, l_in and c_in of the series input, fitted to the impedance seen at rf_in."""
    frequency, impedance = _check_complex(frequency, impedance, "input impedance")
    if frequency.size < 4:
        raise MeasurementError(f"input impedance has {frequency.size} points, the fit of three parameters needs four")
    omega = 2 * np.pi * frequency
    r_in, l_in, inverse_c = _linear_fit(omega, impedance)

    # A reactance that rises more slowly than that of the capacitance alone would need a negative
    # inductance, so the inductance is held at zero and the capacitance takes the slope.
    if l_in < 0:
        r_in, l_in, inverse_c = _linear_fit(omega, impedance, rising=False)
    if not (math.isfinite(inverse_c) and inverse_c > 0):
        raise MeasurementError(f"input impedance fits an inverse capacitance of {inverse_c:.4g} 1/F, not positive")
    fitted = {"r_in": float(r_in), "l_in": float(l_in), "c_in": float(1 / inverse_c)}
    _check_physical(fitted, positive=("r_in", "c_in"), at_least_zero=("l_in",))
    miss = _relative_miss(input_impedance(frequency, **fitted), impedance)
    _check_miss(miss, "input impedance")
    return fitted


# output: series resistor from a parallel R, L, C tank

def tank_impedance(frequency, r_tank, l_tank, c_tank):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / r_tank + 1j * omega * c_tank + 1 / (1j * omega * l_tank))


def output_impedance(frequency, r_out, r_tank, l_tank, c_tank):
    return r_out + tank_impedance(frequency, r_tank, l_tank, c_tank)


def fit_output(frequency, impedance):
    """r_out, r_tank, l_tank and c_tank of the output, fitted to the impedance seen at rf_out.

    Near resonance r_out and the tank share the real part, so r_out is loosely set by the sweep's
    ends. The gain into a load depends only on Z_out and the short-circuit current, not on the split.
    """
    frequency, impedance = _check_complex(frequency, impedance, "output impedance")
    if frequency.size < 5:
        raise MeasurementError(f"output impedance has {frequency.size} points, the fit of four parameters needs five")
    omega = 2 * np.pi * frequency

    def residual(values):
        return _relative_miss(output_impedance(frequency, *values), impedance)

    # grid
    best = None
    least_real = float(np.min(impedance.real))
    if not least_real > 0:
        raise MeasurementError("output impedance has no positive real part at every point, so it holds no tank")
    for r_out in np.linspace(0, least_real, SEARCH_POINTS, endpoint=False):
        conductance, c_tank, inverse_l = _linear_fit(omega, 1 / (impedance - r_out))
        if not (conductance > 0 and c_tank >= 0 and inverse_l > 0):
            continue
        values = (r_out, 1 / conductance, 1 / inverse_l, c_tank)
        cost = float(np.sum(residual(values) ** 2))
        if best is None or cost < best[0]:
            best = (cost, values)
    if best is None:
        raise MeasurementError("output impedance fits no series resistor and parallel R, L, C with positive values")

    # polish
    size = float(np.median(np.abs(impedance)))
    centre = math.sqrt(omega[0] * omega[-1])
    scale = np.array([size, size, size / centre, 1 / (centre * size)])
    values = _polish(residual, best[1], scale, [0.0, 1e-9 * size, 1e-9 * scale[2], 0.0])
    fitted = dict(zip(OUTPUT_NAMES, (float(value) for value in values)))
    _check_physical(fitted, positive=("r_tank", "l_tank"), at_least_zero=("r_out", "c_tank"))
    _check_miss(residual(values), "output impedance")
    return fitted


def _check_physical(fitted, positive=(), at_least_zero=()):
    for name, value in fitted.items():
        if not math.isfinite(value):
            raise MeasurementError(f"fitted {name} is {value}, not a finite number")
    for name in positive:
        if not fitted[name] > 0:
            raise MeasurementError(f"fitted {name} is {fitted[name]:.4g}, not positive")
    for name in at_least_zero:
        if not fitted[name] >= 0:
            raise MeasurementError(f"fitted {name} is {fitted[name]:.4g}, below zero")


def _check_miss(miss, what):
    worst = float(np.max(np.abs(miss)))
    if not worst <= FIT_TOLERANCE:
        raise MeasurementError(
            f"{what} fit misses its data by {100 * worst:.3g}% of |Z| at a point, more than {100 * FIT_TOLERANCE:g}%")


# transconductance and the linear response

def transconductance(frequency, fitted, input_current, short_current):
    """gm that gives the transistors' short-circuit output current from the model's gate voltage.

    The gate voltage is the input current on c_in. The model's current source drives the tank,
    which shares it with r_out into the short.
    """
    values = np.array([input_current, short_current], dtype=complex)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("short-circuit run holds a value that is not finite")
    gate = input_current / (1j * 2 * math.pi * frequency * fitted["c_in"])
    tank = tank_impedance(frequency, fitted["r_tank"], fitted["l_tank"], fitted["c_tank"])
    driven = abs(gate * tank / (tank + fitted["r_out"]))
    if not driven > 0:
        raise MeasurementError("model gate voltage is zero, so no transconductance follows")
    gm = abs(short_current) / driven
    if not (math.isfinite(gm) and gm > 0):
        raise MeasurementError(f"transconductance is {gm!r} S, not a positive number")
    return float(gm)


def model_response(frequency, parameters, board_ratio, board_impedance, load_impedance):
    """Gate voltage and rf_out voltage of the linear model per volt of EMF.

    board_ratio and board_impedance are the open-circuit voltage over the EMF and the impedance
    of the source and board seen from rf_in.
    """
    p = parameters
    current = board_ratio / (board_impedance + input_impedance(frequency, p["r_in"], p["l_in"], p["c_in"]))
    gate = current / (1j * 2 * np.pi * frequency * p["c_in"])
    tank = tank_impedance(frequency, p["r_tank"], p["l_tank"], p["c_tank"])
    output = -p["gm"] * gate * tank * load_impedance / (tank + p["r_out"] + load_impedance)
    return gate, output


def worst_gain_error(model_db, transistor_db):
    """Largest |model - transistor| over comparisons of gains in dB, taken pairwise."""
    model_db = np.asarray(model_db, dtype=float)
    transistor_db = np.asarray(transistor_db, dtype=float)
    if model_db.ndim != 1 or model_db.shape != transistor_db.shape or model_db.size == 0:
        raise MeasurementError("gain comparison needs the same number of model and transistor gains")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(transistor_db))):
        raise MeasurementError("gain comparison holds a gain that is not finite")
    return float(np.max(np.abs(model_db - transistor_db)))


# noise

def noise_voltage(inoise, board_ratio, board_ohms, celsius):
    """Input noise density in series with rf_in that gives the macro's own share of inoise.

    inoise is referred to the EMF of a noiseless source, so the board's series loss resistor,
    which is in series with the EMF, adds exactly 4 k T R to it.
    """
    if not (math.isfinite(inoise) and inoise > 0):
        raise MeasurementError(f"input-referred noise of {inoise!r} V/sqrt(Hz) is not a positive number")
    if not (math.isfinite(board_ohms) and board_ohms >= 0):
        raise MeasurementError(f"board loss of {board_ohms!r} ohm is not a resistance")
    kelvin = celsius + ZERO_CELSIUS
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise MeasurementError(f"temperature of {celsius!r} C is not physical")
    own = inoise ** 2 - 4 * BOLTZMANN * kelvin * board_ohms
    if not own > 0:
        raise MeasurementError("input-referred noise is no more than the board's own, so the macro has no noise left")
    return float(abs(board_ratio) * math.sqrt(own))


# third-order term

def compression(emf, gain):
    """Small-signal gain g0 and coefficients a and b of gain = g0 (1 + a emf^2 + b emf^4), from single tones.

    The fifth-order term b is fitted beside a, so that a is the third-order term alone, which sets
    the products of two weak tones.
    """
    emf = np.asarray(emf, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if emf.ndim != 1 or emf.shape != gain.shape or emf.size < 4:
        raise MeasurementError("compression needs at least four levels, each with one gain")
    if not (np.all(np.isfinite(emf)) and np.all(np.isfinite(gain))):
        raise MeasurementError("compression data holds a value that is not finite")
    if np.any(emf <= 0) or np.any(gain <= 0):
        raise MeasurementError("compression data holds a level or a gain that is not positive")
    if np.unique(emf).size != emf.size:
        raise MeasurementError("compression data repeats a level")

    scale = float(np.max(emf))
    matrix = np.column_stack([np.ones(emf.size), (emf / scale) ** 2, (emf / scale) ** 4])
    solution = np.linalg.lstsq(matrix, gain, rcond=None)[0]
    small = float(solution[0])
    if not small > 0:
        raise MeasurementError(f"compression fit gives a small-signal gain of {small:.4g}")
    miss = float(np.max(np.abs(gain / (matrix @ solution) - 1)))
    if miss > COMPRESSION_TOLERANCE:
        raise MeasurementError(
            f"gain against level is no odd polynomial: the fit misses a level by {miss:.3g}, "
            f"more than {COMPRESSION_TOLERANCE:g}")
    return small, float(solution[1] / small / scale ** 2), float(solution[2] / small / scale ** 4)


def third_order_transconductance(gm, coefficient, gate_per_emf):
    """gm3 that gives the compression coefficient for a gate voltage of gate_per_emf per volt of EMF.

    A tone of amplitude A on c_in gives a fundamental of gm A + 3/4 gm3 A^3.
    """
    return float(4 / 3 * gm * coefficient / abs(gate_per_emf) ** 2)


def iip3_from_compression(coefficient, source_ohms=SOURCE_OHMS):
    """Input IIP3 in dBm of available power per tone of a cubic with gain g0 (1 + a emf^2).

    The third-order products of two tones of EMF E meet the fundamentals where E^2 = 1 / |a|.
    """
    if not (math.isfinite(coefficient) and coefficient != 0):
        raise MeasurementError(f"compression coefficient {coefficient!r} gives no third-order intercept")
    return available_dbm(math.sqrt(1 / abs(coefficient)), source_ohms)


def two_tone_iip3(pin_dbm, fundamentals, products):
    """Worst input IIP3 in dBm of the lower and upper sides of a two-tone run.

    fundamentals are the output amplitudes at f1 and f2, products those at 2 f1 - f2 and 2 f2 - f1,
    and pin_dbm the available power of each tone.
    """
    values = np.abs(np.asarray([*fundamentals, *products], dtype=complex))
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise MeasurementError("two-tone run needs two finite fundamentals and two finite products")
    if np.any(values <= 0):
        raise MeasurementError("two-tone run has a fundamental or a product of zero")
    sides = [pin_dbm + 10 * math.log10(values[side] / values[2 + side]) for side in (0, 1)]
    return float(min(sides))
