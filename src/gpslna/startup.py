"""Settling time of the supply-ramp currents, each judged against its expected band.

Every current column of startup.dat needs a band, the least and greatest final value at which
its circuit has reached its operating point. A current whose final value lies outside its band
has not started (or is stuck) within the record, so we report its settle time as the record's
end and print in_band_NAME = 0. The bench records at least 30 us, so such a column misses the
20 us row by its figure. A column with no band, or a band with no column, is an error.

The overshoot of a column inside its band is its largest magnitude over the record divided by
its final value (peak_ratio_NAME). A column outside its band prints no peak ratio, so a row on
it fails for want of a figure rather than reading a ratio of two leakage currents.
"""

import math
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


def peak_ratio(time, current):
    """Largest magnitude of the current over the record, over its final value."""
    final = final_value(time, current)
    if final == 0:
        raise MeasurementError("start-up current ends at zero, so it has no peak ratio")
    return float(np.max(np.abs(np.asarray(current, dtype=float))) / abs(final))


def parse_bands(texts):
    """Bands given as NAME=LEAST:GREATEST in amperes, both of one sign, as a dict of (least, greatest)."""
    bands = {}
    for text in texts:
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=([^:]+):([^:]+)", text.strip())
        if not match:
            raise MeasurementError(f"band '{text}' is not NAME=LEAST:GREATEST")
        name = match[1]
        try:
            least, greatest = float(match[2]), float(match[3])
        except ValueError:
            raise MeasurementError(f"band '{text}' has an edge that is not a number") from None
        if not (math.isfinite(least) and math.isfinite(greatest)):
            raise MeasurementError(f"band '{text}' has an edge that is not finite")
        if not least < greatest:
            raise MeasurementError(f"band '{text}' has its least value at or above its greatest")

        # a band that reaches zero would let a dead bias through
        if least <= 0 <= greatest:
            raise MeasurementError(f"band '{text}' reaches zero, so it cannot tell a dead current")
        if name in bands:
            raise MeasurementError(f"band for {name} is given twice")
        bands[name] = (least, greatest)
    return bands


def measure_startup(folder, bands):
    path = os.path.join(folder, "startup.dat")
    names, data = read_table(path)
    if names[0] != "time":
        raise MeasurementError(f"startup.dat starts with column {names[0]}, expected time")
    columns = names[1:]
    for name in columns:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise MeasurementError(f"startup.dat column {name} is not a plain name for a figure")

    # every column judged, every band used
    unbanded = [name for name in columns if name not in bands]
    if unbanded:
        raise MeasurementError(f"startup.dat column {', '.join(unbanded)} has no expected band")
    unused = [name for name in bands if name not in columns]
    if unused:
        raise MeasurementError(f"band for {', '.join(unused)} names no column of startup.dat")

    time = data[:, 0]
    settled, flags, finals, peaks = {}, {}, {}, {}
    for index, name in enumerate(columns, 1):
        least, greatest = bands[name]
        try:
            final = final_value(time, data[:, index])
            inside = least <= final <= greatest
            settled[name] = settle_time(time, data[:, index]) if inside else float(time[-1])
            if inside:
                peaks[name] = peak_ratio(time, data[:, index])
        except MeasurementError as error:
            raise MeasurementError(f"startup.dat column {name}: {error}") from None
        flags[name], finals[name] = int(inside), final

    figures = {"settle_us": 1e6 * max(settled.values())}
    for name in columns:
        figures[f"settle_{name}_us"] = 1e6 * settled[name]
        figures[f"in_band_{name}"] = flags[name]
        figures[f"final_{name}_ua"] = 1e6 * finals[name]
        if name in peaks:
            figures[f"peak_ratio_{name}"] = peaks[name]
    return figures
