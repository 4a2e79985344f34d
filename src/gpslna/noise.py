"""Noise figure from the input-referred noise of a .noise run."""

import math
import os

import numpy as np

from .constants import BOLTZMANN, CARRIER_HZ, REFERENCE_KELVIN, SOURCE_OHMS
from .tables import MeasurementError, check_scale, check_values, read_table

COLUMNS = ("frequency", "inoise_spectrum", "onoise_spectrum")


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


def read_noise(folder):
    """Frequency, input-referred and output noise density columns of noise.dat."""
    _, data = read_table(os.path.join(folder, "noise.dat"), COLUMNS)
    return data[:, 0], data[:, 1], data[:, 2]


def measure_noise(folder):
    frequency, inoise, _ = read_noise(folder)
    return {"nf_db": noise_figure_db(frequency, inoise)}


def gain_and_noise_figure(frequency, inoise, onoise):
    """Gain from the input source to the output and noise figure in dB at every point of the sweep.

    ngspice refers the output noise to the input through the gain from the input source, so the
    ratio of the two densities is that gain. The source resistor's noise at 290 K is put back as
    in noise_figure_db.
    """
    frequency = check_scale(frequency, "noise frequency")
    inoise = check_values(inoise, frequency.size, "input-referred noise")
    onoise = check_values(onoise, frequency.size, "output noise")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasurementError("noise densities must be positive to give a gain")

    gain = 20 * np.log10(onoise / inoise)
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    figure = 10 * np.log10(1 + inoise ** 2 / source)
    return gain, figure
