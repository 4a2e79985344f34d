"""Noise figure from the input-referred noise of a .noise run."""

import math
import os

import numpy as np

from .constants import BOLTZMANN, CARRIER_HZ, REFERENCE_KELVIN, SOURCE_OHMS
from .tables import MeasurementError, check_scale, check_values, read_table


def noise_figure_db(frequency, inoise, at=CARRIER_HZ):
    """Noise figure in dB at one frequency, from the input-referred noise density in V/sqrt(Hz).

    The source resistor is noiseless in the run, so its own noise at 290 K is put back here.
    """
    frequency = check_scale(frequency, "noise frequency")
    inoise = check_values(inoise, frequency.size, "input-referred noise")
    if np.any(inoise < 0):
        raise MeasurementError("input-referred noise holds a negative density")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{at / 1e6:.2f} MHz lies outside the noise sweep "
            f"({frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz)")

    density = np.interp(at, frequency, inoise ** 2)
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    return 10 * math.log10(1 + density / source)


def measure_noise(folder):
    _, data = read_table(os.path.join(folder, "noise.dat"), ("frequency", "inoise_spectrum"))
    return {"nf_db": noise_figure_db(data[:, 0], data[:, 1])}
