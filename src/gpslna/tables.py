"""Reader for the tables that ngspice writes with wrdata."""

import math
import os
import re

import numpy as np


class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""


SPICE_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number as ngspice and Magic write it, with an optional scale suffix (100n, 1.4268k, 2e-3)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise MeasurementError(f"value {text!r} is not a number")
    return float(match[1]) * SPICE_SCALE[match[2] or ""]


def check_scale(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name} needs at least two points")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    if np.any(np.diff(values) <= 0):
        index = int(np.argmax(np.diff(values) <= 0)) + 1
        raise MeasurementError(f"{name} does not increase at point {index} ({values[index]:.9g})")
    return values


def check_values(values, length, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (length,):
        raise MeasurementError(f"{name} has {values.size} points where its scale has {length}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def check_steps(time, period, steps_per_period):
    """Fail when a transient record's time steps are too coarse for a tone of the given period."""
    largest = float(np.max(np.diff(time))) if len(time) > 1 else math.inf
    if largest > period / steps_per_period:
        raise MeasurementError(
            f"tone record has a step of {largest * 1e12:.4g} ps, more than a "
            f"{steps_per_period}th of the {period * 1e12:.4g} ps period")


def read_table(path, columns=None):
    """Return the names and the rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    label = os.path.basename(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{label} is missing from {os.path.dirname(path) or '.'}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{label} cannot be read: {error}") from None

    # header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{label} is empty")
    _, names = numbered[0]
    if columns is not None and names != list(columns):
        raise MeasurementError(f"{label} has columns {' '.join(names)}, expected {' '.join(columns)}")
    if len(set(names)) != len(names):
        # complex vectors are written as two columns under one name
        raise MeasurementError(f"{label} repeats a column name ({' '.join(names)}), write real vectors only")
    if len(names) < 2:
        raise MeasurementError(f"{label} has no data column beside its scale")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{label} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{label} line {number} does not parse: {lines[number - 1].strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{label} line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{label} has {len(rows)} data rows, needs at least two")

    data = np.array(rows)
    check_scale(data[:, 0], f"{label} column {names[0]}")
    return names, data
