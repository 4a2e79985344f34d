"""Input match from the S11 table of an .ac run, and stability from the Touchstone file that wrs2p writes."""

import math
import os
import warnings

import numpy as np
import skrf

from .constants import BAND_HZ, FREQUENCY_SLACK, SOURCE_OHMS, STABILITY_SPAN_HZ
from .tables import MeasurementError, check_scale, read_table

OPTIONS = ["HZ", "S", "RI", "R"]
REFLECTION_COLUMNS = ("frequency", "s11_real", "s11_imag")


def _check_touchstone(path, label):
    """Check the layout wrs2p writes and return the frequencies it lists."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{label} is missing from {os.path.dirname(path) or '.'}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{label} cannot be read: {error}") from None

    options = None
    frequency = []
    for number, line in enumerate(lines, 1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            fields = text[1:].upper().split()
            if options is not None or fields[:4] != OPTIONS or len(fields) != 5:
                raise MeasurementError(f"{label} line {number} is not the option line '# Hz S RI R 50'")
            try:
                options = float(fields[4])
            except ValueError:
                raise MeasurementError(f"{label} line {number} gives no reference resistance") from None
            if options != SOURCE_OHMS:
                raise MeasurementError(f"{label} is referred to {options:g} ohm, not {SOURCE_OHMS:g} ohm")
            continue
        if options is None:
            raise MeasurementError(f"{label} line {number} comes before the option line")
        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(f"{label} line {number} has {len(fields)} fields, expected 9")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{label} line {number} does not parse: {text}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{label} line {number} holds a value that is not finite")
        frequency.append(values[0])

    if options is None:
        raise MeasurementError(f"{label} has no option line")
    return check_scale(frequency, f"{label} frequency")


def read_touchstone(path):
    """Read a two-port Touchstone file from wrs2p into a scikit-rf network."""
    label = os.path.basename(path)

    # scikit-rf quietly drops out-of-order points and accepts a missing option line, so the layout is checked first
    frequency = _check_touchstone(path, label)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise MeasurementError(f"{label} is not a Touchstone file scikit-rf can read: {error}") from None

    if network.nports != 2:
        raise MeasurementError(f"{label} holds {network.nports} ports, expected 2")
    if network.f.size != frequency.size or not np.allclose(network.f, frequency, rtol=1e-9, atol=0):
        raise MeasurementError(f"{label} frequencies read by scikit-rf differ from the file")
    return network


def edwards_sinsky_mu(s):
    """Edwards-Sinsky mu of each 2 by 2 S matrix in s (shape points, 2, 2), looking into port 1."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters have shape {s.shape}, expected (points, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters hold a value that is not finite")

    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def _over_span(frequency, values, span, what):
    """Values at the points inside span and at both of its ends, interpolated."""
    low, high = span
    if frequency[0] > low * (1 + FREQUENCY_SLACK) or frequency[-1] < high * (1 - FREQUENCY_SLACK):
        raise MeasurementError(
            f"{what} needs {low / 1e6:.6g} to {high / 1e6:.6g} MHz, the data covers "
            f"{frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz")

    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    ends = np.interp([low, high], frequency, values)
    return np.concatenate([values[inside], ends])


def read_reflection(path):
    """Frequency and complex S11 of the table that the S11 run writes with wrdata."""
    _, data = read_table(path, REFLECTION_COLUMNS)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def worst_s11_db(frequency, s11, band=BAND_HZ):
    """Highest |S11| in dB over the band."""
    frequency = check_scale(frequency, "S11 frequency")
    s11 = np.asarray(s11, dtype=complex)
    if s11.shape != frequency.shape:
        raise MeasurementError(f"S11 has {s11.size} points where its frequency scale has {frequency.size}")
    magnitude = np.abs(s11)
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("S11 holds a value that is not finite")

    worst = np.max(_over_span(frequency, magnitude, band, "S11"))
    if worst <= 0:
        raise MeasurementError("S11 is exactly zero over the band, so it has no value in dB")
    return 20 * math.log10(worst)


def least_mu(network, span=STABILITY_SPAN_HZ):
    """Least Edwards-Sinsky mu over the span."""
    frequency = check_scale(network.f, "mu frequency")
    return float(np.min(_over_span(frequency, edwards_sinsky_mu(network.s), span, "mu")))


def measure_sparam(folder):
    frequency, s11 = read_reflection(os.path.join(folder, "s11.dat"))
    core = read_touchstone(os.path.join(folder, "core.s2p"))
    return {"s11_db": worst_s11_db(frequency, s11), "mu_min": least_mu(core)}
