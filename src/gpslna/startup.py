"""Settling time of the supply-ramp currents."""

import os
import re

import numpy as np

from .constants import FINAL_FRACTION, FINAL_MIN_SAMPLES, SETTLE_TOLERANCE, SETTLED_SHARE
from .tables import MeasurementError, check_scale, check_values, read_table


def _final_window(time):
    """First index of the last 1% of the record, widened to the least sample count."""
    start = time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    first = int(np.searchsorted(time, start, side="left"))
    return min(first, time.size - FINAL_MIN_SAMPLES)


def final_value(time, current):
    """Mean over the last 1% of the record, and at least the last five samples."""
    time = check_scale(time, "start-up time")
    current = check_values(current, time.size, "start-up current")
    if time.size <= FINAL_MIN_SAMPLES:
        raise MeasurementError(f"start-up record has {time.size} samples, too short for a final value")
    return float(np.mean(current[_final_window(time):]))


def settle_time(time, current, tolerance=SETTLE_TOLERANCE):
    """Time after which the current stays within tolerance of its final value, in seconds."""
    final = final_value(time, current)
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if final == 0:
        raise MeasurementError("start-up current ends at zero, so it has no band to settle into")

    band = tolerance * abs(final)
    error = current - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return float(time[0])

    # crossing of the band edge between the last sample outside and the next one
    last = int(outside[-1])
    if last == time.size - 1:
        raise MeasurementError("start-up current is outside its band at the end of the record")
    edge = np.copysign(band, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])

    # A record that ends while the current still drifts looks settled just before its end, so the
    # current must hold its band over the last third of the record and the whole final window.
    latest = min(time[-1] - SETTLED_SHARE * (time[-1] - time[0]), time[_final_window(time)])
    if settled > latest:
        raise MeasurementError(
            f"start-up current settles at {settled * 1e6:.6g} us, later than {latest * 1e6:.6g} us, "
            f"so the record is too short to show that it stays settled")
    return float(settled)


def measure_startup(folder):
    path = os.path.join(folder, "startup.dat")
    names, data = read_table(path)
    if names[0] != "time":
        raise MeasurementError(f"startup.dat starts with column {names[0]}, expected time")

    figures = {}
    for index, name in enumerate(names[1:], 1):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise MeasurementError(f"startup.dat column {name} is not a plain name for a figure")
        try:
            figures[f"settle_{name}_us"] = 1e6 * settle_time(data[:, 0], data[:, index])
        except MeasurementError as error:
            raise MeasurementError(f"startup.dat column {name}: {error}") from None
    return {"settle_us": max(figures.values()), **figures}
