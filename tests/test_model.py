import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gpslna.constants import BOLTZMANN, CARRIER_HZ
from gpslna.model import bench, decks, fit, sweep
from gpslna.model.tones import phasors
from gpslna.tables import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BAND = np.linspace(CARRIER_HZ - 40e6, CARRIER_HZ + 40e6, 17)
WIDE = np.linspace(CARRIER_HZ - 100e6, CARRIER_HZ + 100e6, 41)

PARAMETERS = {"r_in": 87.0, "l_in": 2e-9, "c_in": 0.4e-12, "gm": 0.02, "gm3": -0.05,
              "r_out": 10.0, "r_tank": 300.0, "l_tank": 9.9e-9, "c_tank": 0.9e-12, "noise_voltage": 1e-9}


# input and output fits

def test_series_rlc_is_fitted_back():
    impedance = fit.input_impedance(BAND, 87.0, 3.96e-9, 0.35e-12)
    fitted = fit.fit_input(BAND, impedance)
    assert fitted["r_in"] == pytest.approx(87.0, rel=1e-9)
    assert fitted["l_in"] == pytest.approx(3.96e-9, rel=1e-9)
    assert fitted["c_in"] == pytest.approx(0.35e-12, rel=1e-9)


def test_reactance_slower_than_a_capacitor_holds_the_inductance_at_zero():
    omega = 2 * np.pi * BAND
    impedance = 87.0 + 1 / (1j * omega * 0.39e-12) - 1j * omega * 0.3e-9
    fitted = fit.fit_input(BAND, impedance)
    assert fitted["l_in"] == 0
    assert fitted["c_in"] == pytest.approx(0.39e-12, rel=0.05)


def test_tank_is_fitted_back():
    impedance = fit.output_impedance(WIDE, 10.0, 300.0, 9.9e-9, 0.9e-12)
    fitted = fit.fit_output(WIDE, impedance)
    for name, value in zip(fit.OUTPUT_NAMES, (10.0, 300.0, 9.9e-9, 0.9e-12)):
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_input_with_a_negative_real_part_fails():
    with pytest.raises(MeasurementError, match="r_in"):
        fit.fit_input(BAND, fit.input_impedance(BAND, -20.0, 3e-9, 0.35e-12))


def test_input_that_is_no_series_rlc_fails():
    # a parallel tank resonant at the carrier, whose real part no constant resistor follows
    impedance = fit.tank_impedance(BAND, 200.0, 10e-9, 1 / ((2 * np.pi * CARRIER_HZ) ** 2 * 10e-9))
    with pytest.raises(MeasurementError, match="misses its data|not positive"):
        fit.fit_input(BAND, impedance)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_impedance_fails(bad):
    impedance = fit.input_impedance(BAND, 87.0, 3.96e-9, 0.35e-12)
    impedance[4] = bad
    with pytest.raises(MeasurementError, match="not finite"):
        fit.fit_input(BAND, impedance)


def test_output_without_a_real_part_fails():
    with pytest.raises(MeasurementError, match="real part"):
        fit.fit_output(WIDE, 1j * 2 * np.pi * WIDE * 1e-9)


# transconductance, noise and the gain check

def test_transconductance_of_a_known_model():
    fitted = {name: PARAMETERS[name] for name in fit.INPUT_NAMES + fit.OUTPUT_NAMES}
    current = 5e-3 * np.exp(0.3j)
    gate = current / (1j * 2 * math.pi * CARRIER_HZ * fitted["c_in"])
    tank = fit.tank_impedance(CARRIER_HZ, 300.0, 9.9e-9, 0.9e-12)
    short = 0.02 * gate * tank / (tank + 10.0)
    assert fit.transconductance(CARRIER_HZ, fitted, current, short) == pytest.approx(0.02, rel=1e-12)


def test_dead_output_has_no_transconductance():
    fitted = {name: PARAMETERS[name] for name in fit.INPUT_NAMES + fit.OUTPUT_NAMES}
    with pytest.raises(MeasurementError, match="transconductance"):
        fit.transconductance(CARRIER_HZ, fitted, 5e-3, 0.0)


def test_noise_voltage_takes_the_board_out():
    board_ratio, board_ohms, celsius, own = 1.6 - 0.3j, 6.5, 27.0, 1e-9
    board = 4 * BOLTZMANN * (celsius + 273.15) * board_ohms
    inoise = math.sqrt((own / abs(board_ratio)) ** 2 + board)
    assert fit.noise_voltage(inoise, board_ratio, board_ohms, celsius) == pytest.approx(own, rel=1e-9)


def test_noise_below_the_board_alone_fails():
    board = 4 * BOLTZMANN * 300.15 * 6.5
    with pytest.raises(MeasurementError, match="no noise left"):
        fit.noise_voltage(math.sqrt(board), 1.6, 6.5, 27.0)


@pytest.mark.parametrize("gain_db", [-30.0, 0.0 - 1e-6, 45.0, math.nan, -math.inf])
def test_dead_or_broken_gain_fails(gain_db):
    with pytest.raises(MeasurementError, match="dead or broken"):
        fit.check_gain_db(gain_db)


def test_gain_error_is_the_worst_in_both_orders():
    assert fit.worst_gain_error([15.0, 14.8], [15.1, 15.3]) == pytest.approx(0.5)
    assert fit.worst_gain_error([14.8, 15.0], [15.3, 15.1]) == pytest.approx(0.5)
    assert fit.worst_gain_error([15.3, 15.1], [14.8, 15.0]) == pytest.approx(0.5)


# third-order term

def test_cubic_recovers_its_intercept():
    # -2 dBm available is an EMF of 0.5024 V peak
    emf_iip3 = fit.emf_peak(-2.0)
    coefficient = -1 / emf_iip3 ** 2
    emf = np.array([fit.emf_peak(level) for level in bench.LEVELS_DBM])
    gain = 5.9 * (1 + coefficient * emf ** 2)
    small, fitted, fifth = fit.compression(emf, gain)
    assert small == pytest.approx(5.9, rel=1e-12)
    assert fitted == pytest.approx(coefficient, rel=1e-9)
    assert fifth == pytest.approx(0, abs=1e-9)
    assert fit.iip3_from_compression(fitted) == pytest.approx(-2.0, abs=0.01)


def test_compression_gives_a_negative_gm3_and_expansion_a_positive_one():
    gate = 3.1 * np.exp(-1.2j)
    assert fit.third_order_transconductance(0.02, -4.0, gate) == pytest.approx(4 / 3 * 0.02 * -4.0 / 3.1 ** 2)
    assert fit.third_order_transconductance(0.02, 4.0, gate) > 0


def test_fifth_order_term_is_kept_apart():
    emf = np.array([0.025, 0.05, 0.08, 0.11])
    small, coefficient, fifth = fit.compression(emf, 5.9 * (1 - 4 * emf ** 2 - 60 * emf ** 4))
    assert coefficient == pytest.approx(-4, rel=1e-9)
    assert fifth == pytest.approx(-60, rel=1e-6)


def test_level_curve_with_a_kink_fails():
    emf = np.array([0.02, 0.05, 0.08, 0.11])
    gain = 5.9 * (1 - 4 * emf ** 2) * np.array([1, 1, 1.01, 1])
    with pytest.raises(MeasurementError, match="no odd polynomial"):
        fit.compression(emf, gain)


def test_too_few_levels_fail():
    with pytest.raises(MeasurementError, match="four levels"):
        fit.compression([0.02, 0.05, 0.08], [5.9, 5.8, 5.6])


def test_linear_amplifier_has_no_intercept():
    with pytest.raises(MeasurementError, match="no third-order intercept"):
        fit.iip3_from_compression(0.0)


def test_two_tone_takes_the_worse_side_in_both_orders():
    assert fit.two_tone_iip3(-30.0, [1.0, 1.0], [1e-3, 1e-2]) == pytest.approx(-30 + 20)
    assert fit.two_tone_iip3(-30.0, [1.0, 1.0], [1e-2, 1e-3]) == pytest.approx(-30 + 20)


def test_two_tone_without_products_fails():
    with pytest.raises(MeasurementError, match="zero"):
        fit.two_tone_iip3(-30.0, [1.0, 1.0], [0.0, 1e-3])


# sweeps

def test_compression_point_is_interpolated():
    levels = np.arange(-20.0, -5.0, 1.0)
    gains = 10 ** (-np.clip(levels + 12, 0, None) * 0.5 / 20)
    assert sweep.compression_point(levels, gains) == pytest.approx(-10.0)


def test_sweep_without_compression_fails():
    with pytest.raises(MeasurementError, match="never by 1 dB"):
        sweep.compression_point([-30.0, -20.0, -10.0], [1.0, 0.99, 0.95])


def test_products_in_the_floor_fail():
    rows = [[1.0, 1.0, 1e-6, 1e-6], [2.0, 2.0, 1.1e-6, 1.1e-6]]
    with pytest.raises(MeasurementError, match="not 3"):
        sweep.intercept([-40.0, -34.0], rows)


@pytest.mark.parametrize("text", [None, "{", '{"corner": "tt", "parameters": {"gm": 1}}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "model.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        sweep.load_record(str(path))


# tables and tones

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        bench.read_complex(str(tmp_path / "small.dat"), ["gain"])


def test_garbled_table_fails():
    with pytest.raises(MeasurementError, match="does not parse"):
        bench.read_complex(os.path.join(CASES, "model_garbled.dat"), ["gain"])


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(1e-12, 6e-12, int(stop / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_tone_phasors_on_uneven_steps():
    time = uneven_time(230e-9)
    low, high = bench.TWO_TONE_HZ
    signal = 0.3 + 0.5 * np.cos(2 * np.pi * low * time + 0.2) + 1e-3 * np.cos(2 * np.pi * (2 * low - high) * time)
    values = phasors(time, signal, [low, 2 * low - high, high], 20e-9, 220e-9)
    assert abs(values[0] - 0.5 * np.exp(1j * (0.2 + 2 * np.pi * low * 20e-9))) < 1e-6
    assert abs(values[1]) == pytest.approx(1e-3, rel=1e-4)
    assert abs(values[2]) < 1e-7


def test_window_off_the_bins_fails():
    time = uneven_time(100e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        phasors(time, np.sin(time), [CARRIER_HZ], 10e-9, 90e-9)


def test_coarse_record_fails():
    time = np.arange(0, 100e-9, 100e-12)
    with pytest.raises(MeasurementError, match="step"):
        phasors(time, np.sin(2 * np.pi * CARRIER_HZ * time), [CARRIER_HZ], 0, 16 / CARRIER_HZ)


# the compiled model against its own equations

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    osdi = tmp_path_factory.mktemp("compiled") / "gps_l1_lna.osdi"
    result = subprocess.run(["openvaf", os.path.join(ROOT, decks.SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    decks.spiceinit(ROOT, str(folder), str(osdi))
    return folder


def direct_deck(sources, analysis, record):
    """The model driven from 50 ohm with no board, into the mixer's 150 fF."""
    return ("Model from a 50 ohm source\n" + decks.model_card(PARAMETERS) + sources +
            "rsource emf rf_in 50\nnlna rf_in rf_out 0 lna\ncmixer rf_out 0 150f\n"
            f".options {decks.MODEL_TOLERANCES}\n.control\n{analysis}\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {record}\n.endc\n.end\n")


def test_compiled_gain_follows_the_equations(compiled):
    analysis = f"ac lin 3 {CARRIER_HZ - 1e6} {CARRIER_HZ + 1e6}\nlet gain_re = real(v(rf_out))\n" \
               "let gain_im = imag(v(rf_out))"
    decks.run(str(compiled), "direct_ac", direct_deck("vemf emf 0 dc 0 ac 1\n", analysis,
                                                      "small.dat gain_re gain_im"))
    frequency, values = bench.read_complex(str(compiled / "small.dat"), ["gain"])
    _, expected = fit.model_response(frequency, PARAMETERS, 1.0, 50.0, bench.load_impedance(frequency))
    assert np.abs(values["gain"]) == pytest.approx(np.abs(expected), rel=1e-6)


def test_compiled_two_tone_meets_the_closed_form(compiled):
    level = -30.0
    amplitude = fit.emf_peak(level)
    low, high = bench.TWO_TONE_HZ
    sources = (f"vemf_low emf emf_mid dc 0 sin(0 {amplitude} {low})\n"
               f"vemf_high emf_mid 0 dc 0 sin(0 {amplitude} {high})\n")
    analysis = f"save v(emf) v(rf_out)\ntran 2p {bench.two_tone_stop()} 0 2p\nlet emf = v(emf)\nlet out = v(rf_out)"
    decks.run(str(compiled), "direct_two_tone", direct_deck(sources, analysis, "two_tone.dat emf out"))
    products = bench.two_tone_products(str(compiled / "two_tone.dat"))

    gate, _ = fit.model_response(CARRIER_HZ, PARAMETERS, 1.0, 50.0, bench.load_impedance(CARRIER_HZ))
    coefficient = 3 / 4 * PARAMETERS["gm3"] / PARAMETERS["gm"] * abs(gate) ** 2
    expected = fit.iip3_from_compression(coefficient)
    assert fit.two_tone_iip3(level, products[:2], products[2:]) == pytest.approx(expected, abs=0.1)


def test_compiled_single_tone_compresses_by_the_cubic(compiled):
    amplitude = fit.emf_peak(-15.0)
    analysis = (f"save v(emf) v(rf_out)\ntran 2p {bench.tone_stop()} 0 2p\n"
                "let emf = v(emf)\nlet out = v(rf_out)")
    deck = direct_deck(f"vemf emf 0 dc 0 sin(0 {amplitude} {CARRIER_HZ})\n", analysis, "tone.dat emf out")
    decks.run(str(compiled), "direct_tone", deck)
    gain, emf = bench.tone_gain(str(compiled / "tone.dat"))

    gate, output = fit.model_response(CARRIER_HZ, PARAMETERS, 1.0, 50.0, bench.load_impedance(CARRIER_HZ))
    expected = abs(output) * (1 + 3 / 4 * PARAMETERS["gm3"] / PARAMETERS["gm"] * abs(gate) ** 2 * emf ** 2)
    assert expected < 0.99 * abs(output)
    assert gain == pytest.approx(expected, rel=1e-3)


def test_compiled_noise_follows_its_density(compiled):
    analysis = f"noise v(rf_out) vemf lin 3 {CARRIER_HZ - 1e6} {CARRIER_HZ + 1e6}\nsetplot noise1"
    deck = direct_deck("vemf emf 0 dc 0 ac 1\n", analysis, "noise.dat inoise_spectrum")
    decks.run(str(compiled), "direct_noise", deck.replace("rsource emf rf_in 50", "rsource emf rf_in 50 noisy=0"))
    _, _, inoise = bench.read_inoise(str(compiled / "noise.dat"))
    assert inoise == pytest.approx(PARAMETERS["noise_voltage"], rel=1e-6)


# failed runs

def test_failed_run_raises(compiled):
    with pytest.raises(decks.SimulationError, match="exited"):
        decks.run(str(compiled), "unknown_model", "Unknown model\nnlna a 0 0 nosuchmodel\n.end\n")


def test_fallback_to_a_transient_operating_point_raises(compiled):
    deck = ("Operating point note\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
            "echo \"Note: Transient op started\"\n.endc\n.end\n")
    with pytest.raises(decks.SimulationError, match="Transient op"):
        decks.run(str(compiled), "fallback", deck)


# the bench outside signoff

def test_bench_without_signoff_gives_no_figure(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "gpslna.model", "bench"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_record_of_the_bench_loads(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": "tt", "parameters": PARAMETERS}))
    assert sweep.load_record(str(path))["parameters"] == PARAMETERS
