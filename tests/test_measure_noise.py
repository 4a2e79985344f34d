import math

import numpy as np
import pytest

from gpslna.constants import BOLTZMANN
from gpslna.noise import measure_noise, noise_figure_db
from gpslna.tables import MeasurementError

# input-referred density of the 50 ohm source alone at 290 K
SOURCE_DENSITY = 4 * BOLTZMANN * 290 * 50


def write_noise(folder, frequency, inoise):
    lines = [" frequency       inoise_spectrum"]
    lines += [f" {f:.8e}  {n:.8e} " for f, n in zip(frequency, inoise)]
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")


# known answers

@pytest.mark.parametrize("factor", [2.0, 10.0, 1.5])
def test_noise_figure_of_known_density(factor):
    frequency = np.geomspace(1e9, 2e9, 13)
    inoise = np.full(frequency.size, math.sqrt((factor - 1) * SOURCE_DENSITY))
    assert noise_figure_db(frequency, inoise) == pytest.approx(10 * math.log10(factor), abs=1e-9)


def test_density_is_interpolated_at_the_carrier():
    # noise power rises linearly from F = 2 at 1500 MHz to F = 4 at 1600 MHz
    frequency = np.array([1.4e9, 1.5e9, 1.6e9, 1.7e9])
    power = SOURCE_DENSITY * np.array([0.0, 1.0, 3.0, 9.0])
    expected = 10 * math.log10(1 + 1 + 2 * 0.7542)
    assert noise_figure_db(frequency, np.sqrt(power)) == pytest.approx(expected, abs=1e-9)


def test_noise_figure_from_file(tmp_path):
    frequency = np.geomspace(1e9, 2e9, 21)
    write_noise(tmp_path, frequency, np.full(frequency.size, math.sqrt(SOURCE_DENSITY)))
    assert measure_noise(str(tmp_path)) == {"nf_db": pytest.approx(10 * math.log10(2), abs=1e-6)}


# sweep must hold the carrier

@pytest.mark.parametrize("start, stop", [(1e9, 1.5e9), (1.6e9, 3e9), (1e9, 1575.4e6)])
def test_carrier_outside_sweep_fails(start, stop):
    frequency = np.linspace(start, stop, 11)
    with pytest.raises(MeasurementError, match="outside the noise sweep"):
        noise_figure_db(frequency, np.full(11, 1e-9))


def test_carrier_at_the_sweep_end_is_fine():
    frequency = np.array([1.5e9, 1575.42e6])
    assert noise_figure_db(frequency, np.full(2, math.sqrt(SOURCE_DENSITY))) == pytest.approx(3.0103, abs=1e-4)


# bad input

def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="noise.dat is missing"):
        measure_noise(str(tmp_path))


def test_garbled_noise_file_fails(tmp_path):
    write_noise(tmp_path, [1e9, 1.5e9, 2e9], [1e-9, 1e-9, 1e-9])
    path = tmp_path / "noise.dat"
    path.write_text(path.read_text().replace("1.50000000e+09", "1.5OOOOOOOe+09"))
    with pytest.raises(MeasurementError, match="line 3 does not parse"):
        measure_noise(str(tmp_path))


def test_extra_noise_column_fails(tmp_path):
    (tmp_path / "noise.dat").write_text(" frequency inoise_spectrum onoise_spectrum\n 1e9 1e-9 1e-9\n 2e9 1e-9 1e-9\n")
    with pytest.raises(MeasurementError, match="expected frequency inoise_spectrum"):
        measure_noise(str(tmp_path))


def test_negative_density_fails():
    with pytest.raises(MeasurementError, match="negative"):
        noise_figure_db([1e9, 2e9], [1e-9, -1e-9])
