"""Gain of the top-level transient from one tone."""

import math
import os

import numpy as np
from scipy.interpolate import CubicSpline

from .constants import CARRIER_HZ, GRID_POINTS_PER_PERIOD, MIN_STEPS_PER_PERIOD, TONE_WINDOW_S
from .tables import MeasurementError, check_scale, check_steps, check_values, read_table


def tone_amplitude(time, signal, frequency=CARRIER_HZ, window=TONE_WINDOW_S):
    """Peak amplitude of the tone over the last window of the record.

    The samples are splined onto a uniform grid and fitted with an offset, a slope, a cosine
    and a sine, so a settling bias under the tone does not leak into its amplitude.
    """
    time = check_scale(time, "tone time")
    signal = check_values(signal, time.size, "tone signal")
    end = time[-1]
    start = end - window
    if time[0] > start:
        raise MeasurementError(
            f"tone record covers {(end - time[0]) * 1e9:.6g} ns, the fit needs the last {window * 1e9:.6g} ns")

    # the sample at or before the window start keeps the spline inside the data
    first = int(np.searchsorted(time, start, side="right")) - 1
    time, signal = time[first:], signal[first:]
    check_steps(time, 1 / frequency, MIN_STEPS_PER_PERIOD)

    count = math.ceil(window * frequency * GRID_POINTS_PER_PERIOD) + 1
    grid = np.linspace(start, end, count)
    values = CubicSpline(time, signal)(grid)

    phase = 2 * math.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones(count), (grid - start) / window, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def measure_top(folder):
    _, data = read_table(os.path.join(folder, "top.dat"), ("time", "emf", "out"))
    emf = tone_amplitude(data[:, 0], data[:, 1])
    out = tone_amplitude(data[:, 0], data[:, 2])
    if emf <= 0 or out <= 0:
        raise MeasurementError(f"top.dat has no tone to compare (emf {emf:.3g} V, out {out:.3g} V)")
    return {"gain_db": 20 * math.log10(out / emf), "emf_mv": 1e3 * emf, "out_mv": 1e3 * out}
