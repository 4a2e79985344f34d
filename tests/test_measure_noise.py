import math

import numpy as np
import pytest

from gpslna.constants import BOLTZMANN
from gpslna.noise import gain_and_noise_figure, measure_noise, noise_figure_db, read_noise
from gpslna.tables import MeasurementError

# input-referred density of the 50 ohm source alone at 290 K
SOURCE_DENSITY = 4 * BOLTZMANN * 290 * 50


def write_noise(folder, frequency, inoise, onoise=None):
    onoise = np.full(len(frequency), 1e-8) if onoise is None else onoise
    lines = [" frequency       inoise_spectrum  onoise_spectrum"]
    lines += [f" {f:.8e}  {n:.8e}  {o:.8e} " for f, n, o in zip(frequency, inoise, onoise)]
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


# gain and noise figure over the sweep

def test_sweep_gain_and_noise_figure_of_known_densities(tmp_path):
    # output ten times the input-referred density is 20 dB, F = 3 is 4.77 dB
    frequency = np.linspace(1175.42e6, 1975.42e6, 161)
    inoise = np.full(frequency.size, math.sqrt(2 * SOURCE_DENSITY))
    write_noise(tmp_path, frequency, inoise, 10 * inoise)
    gain, figure = gain_and_noise_figure(*read_noise(str(tmp_path)))
    assert gain == pytest.approx(np.full(frequency.size, 20.0), abs=1e-6)
    assert figure == pytest.approx(np.full(frequency.size, 10 * math.log10(3)), abs=1e-6)


def test_sweep_follows_each_point():
    # gain falls 6.02 dB where the output density halves, and the figure matches the carrier's reader
    frequency = np.array([1.5e9, 1575.42e6, 1.65e9])
    inoise = np.sqrt(SOURCE_DENSITY * np.array([1.0, 3.0, 9.0]))
    onoise = inoise * np.array([8.0, 8.0, 4.0])
    gain, figure = gain_and_noise_figure(frequency, inoise, onoise)
    assert gain == pytest.approx(20 * np.log10([8.0, 8.0, 4.0]), abs=1e-9)
    assert figure[1] == pytest.approx(noise_figure_db(frequency, inoise), abs=1e-9)
    assert figure == pytest.approx(10 * np.log10([2.0, 4.0, 10.0]), abs=1e-9)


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


def test_missing_output_noise_column_fails(tmp_path):
    (tmp_path / "noise.dat").write_text(" frequency inoise_spectrum\n 1e9 1e-9\n 2e9 1e-9\n")
    with pytest.raises(MeasurementError, match="expected frequency inoise_spectrum onoise_spectrum"):
        measure_noise(str(tmp_path))


def test_swapped_noise_columns_fail(tmp_path):
    (tmp_path / "noise.dat").write_text(" frequency onoise_spectrum inoise_spectrum\n 1e9 1e-8 1e-9\n 2e9 1e-8 1e-9\n")
    with pytest.raises(MeasurementError, match="expected frequency inoise_spectrum onoise_spectrum"):
        read_noise(str(tmp_path))


@pytest.mark.parametrize("inoise, onoise", [([1e-9, 0.0], [1e-8, 1e-8]), ([1e-9, 1e-9], [1e-8, -1e-8])])
def test_sweep_without_positive_densities_fails(inoise, onoise):
    with pytest.raises(MeasurementError, match="must be positive"):
        gain_and_noise_figure([1e9, 2e9], inoise, onoise)


def test_negative_density_fails():
    with pytest.raises(MeasurementError, match="negative"):
        noise_figure_db([1e9, 2e9], [1e-9, -1e-9])
