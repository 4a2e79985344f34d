import math

import numpy as np
import pytest

from gpslna.tables import MeasurementError
from gpslna.top import measure_top, tone_amplitude

OMEGA = 2 * math.pi * 1575.42e6


def uneven_time(stop=260e-9, smallest=3e-12, largest=30e-12, seed=7):
    """Time points with random steps, as a transient's step control leaves them."""
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(stop / smallest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_top(folder, time, emf, out, names=("time", "emf", "out")):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(time, emf, out)]
    (folder / "top.dat").write_text("\n".join(lines) + "\n")


TIME = uneven_time()
EMF = 0.02 + 1e5 * TIME + 0.1 * np.sin(OMEGA * TIME + 0.4)
OUT = 0.9 - 2e5 * TIME + 0.35 * np.cos(OMEGA * TIME + 1.1)


# known amplitudes

def test_amplitude_on_offset_and_drift():
    assert tone_amplitude(TIME, EMF) == pytest.approx(0.1, rel=1e-4)
    assert tone_amplitude(TIME, OUT) == pytest.approx(0.35, rel=1e-4)


def test_gain_of_a_known_ratio(tmp_path):
    write_top(tmp_path, TIME, EMF, OUT)
    figures = measure_top(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.5), abs=1e-3)
    assert figures["emf_mv"] == pytest.approx(100, rel=1e-4)
    assert figures["out_mv"] == pytest.approx(350, rel=1e-4)


def test_loss_has_a_negative_gain(tmp_path):
    write_top(tmp_path, TIME, OUT, EMF)
    assert measure_top(str(tmp_path))["gain_db"] == pytest.approx(-20 * math.log10(3.5), abs=1e-3)


def test_only_the_last_200_ns_count():
    # three times the amplitude until 5 ns before the window
    early = TIME < TIME[-1] - 205e-9
    signal = np.where(early, 3.0, 1.0) * 0.1 * np.sin(OMEGA * TIME)
    assert tone_amplitude(TIME, signal) == pytest.approx(0.1, rel=1e-4)


def test_second_tone_barely_leaks_in():
    signal = 0.1 * np.sin(OMEGA * TIME) + 0.2 * np.sin(1.3 * OMEGA * TIME)
    assert tone_amplitude(TIME, signal) == pytest.approx(0.1, abs=2e-3)


# records the fit cannot use

def test_record_shorter_than_the_window_fails():
    short = TIME >= TIME[-1] - 150e-9
    with pytest.raises(MeasurementError, match="needs the last 200 ns"):
        tone_amplitude(TIME[short], EMF[short])


def test_coarse_steps_fail():
    time = uneven_time(smallest=60e-12, largest=90e-12)
    with pytest.raises(MeasurementError, match="step"):
        tone_amplitude(time, 0.1 * np.sin(OMEGA * time))


def test_flat_output_fails(tmp_path):
    write_top(tmp_path, TIME, EMF, np.zeros(TIME.size))
    with pytest.raises(MeasurementError, match="no tone"):
        measure_top(str(tmp_path))


def test_missing_top_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="top.dat is missing"):
        measure_top(str(tmp_path))


@pytest.mark.parametrize("names", [("time", "v(emf)", "v(out)"), ("time", "out", "emf")])
def test_other_columns_fail(tmp_path, names):
    write_top(tmp_path, TIME, EMF, OUT, names)
    with pytest.raises(MeasurementError, match="expected time emf out"):
        measure_top(str(tmp_path))


def test_garbled_top_file_fails(tmp_path):
    write_top(tmp_path, TIME, EMF, OUT)
    path = tmp_path / "top.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 501"):
        measure_top(str(tmp_path))
