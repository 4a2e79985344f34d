"""Tone phasors of a transient record, read from an FFT over a whole number of periods."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from ..constants import MIN_STEPS_PER_PERIOD
from ..tables import MeasurementError, check_scale, check_steps, check_values

GRID_STEP_S = 0.5e-12
CYCLE_SLACK = 1e-6
SPLINE_MARGIN = 16


def phasors(time, signal, frequencies, start, stop, grid_step=GRID_STEP_S):
    """Complex peak amplitude of each frequency over start to stop.

    Every frequency must fit a whole number of periods into the window, so each one falls on an
    FFT bin and no window function is needed. The raw points are splined onto a uniform grid of at
    most grid_step first, because the transient's own steps are uneven.
    """
    time = check_scale(time, "tone time")
    signal = check_values(signal, time.size, "tone signal")
    window = stop - start
    if not window > 0:
        raise MeasurementError("tone window has no length")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"tone window {start * 1e9:.6g} to {stop * 1e9:.6g} ns lies outside the record "
            f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")

    bins = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > CYCLE_SLACK * max(cycles, 1) or round(cycles) < 1:
            raise MeasurementError(
                f"{frequency / 1e6:.6g} MHz makes {cycles:.6g} periods in the window, not a whole number")
        bins.append(int(round(cycles)))

    # the record's steps inside the window must resolve the highest tone
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    check_steps(time[first:last + 1], 1 / max(frequencies), MIN_STEPS_PER_PERIOD)

    count = math.ceil(window / grid_step)
    grid = start + np.arange(count) * (window / count)
    # a few points past each end keep the spline's end conditions out of the window
    low, high = max(first - SPLINE_MARGIN, 0), min(last + SPLINE_MARGIN, time.size - 1)
    values = CubicSpline(time[low:high + 1], signal[low:high + 1])(grid)
    spectrum = np.fft.rfft(values) * 2 / count
    return np.array([spectrum[index] for index in bins])


def last_periods(time, frequency, periods):
    """Start and stop of the last whole periods of a record."""
    time = check_scale(time, "tone time")
    stop = float(time[-1])
    return stop - periods / frequency, stop
