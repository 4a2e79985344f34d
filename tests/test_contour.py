import math
import os
import subprocess
import sys

import numpy as np
import pytest

DESIGN = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "design")
sys.path.insert(0, DESIGN)

import contour  # noqa: E402

OMEGA = 2 * math.pi * 1575.42e6
RS = 50.0


def synthetic_characterisation(rows=81, broken=None, thermal=0.02585):
    """Deck output of a square-law device with velocity saturation, smoothed into weak inversion."""
    width, slope, vth, theta = 2e-6, 1.4, 0.7, 1.5
    vgs = np.linspace(0.4, 1.2, rows)
    overdrive = 2 * slope * thermal * np.log1p(np.exp((vgs - vth) / (2 * slope * thermal)))
    current = 1.3e-4 * width / 0.15e-6 * overdrive ** 2 / (1 + theta * overdrive)
    gm = np.gradient(current, vgs)
    kt = contour.BOLTZMANN * 300.15
    lines = [
        "f0 = 1575.42e6", "temp = 27", "vds = 0.6", "w_finger = 2e-6", "l = 0.15e-6",
        "toxe = 4.148e-09", "cox = 0.00832481", "r_unit = 1199.12",
        "columns = " + " ".join(contour.COLUMNS),
    ]
    for index, gate in enumerate(vgs):
        gd0 = gm[index] / 0.9
        row = [gate, vth, -current[index], gm[index], 0.2 * gm[index], 0.05 * gm[index], gd0,
               2.2e-15, 1.5e-15, 0.45e-15, 1.5e-15, 1.0e-15, 4 * kt * 1.3 * gd0]
        lines.append("row " + " ".join(f"{value:.6g}" for value in row))
    lines.append("end = 1")
    text = "\n".join(lines) + "\n"
    if broken == "missing":
        text = text.replace("cox = 0.00832481\n", "")
    elif broken == "garbled":
        text = text.replace("r_unit = 1199.12", "r_unit = 1.19912e+O3")
    elif broken == "short":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("row ")
                         or line.split()[1].startswith("0.4")) + "\n"
    elif broken == "ragged":
        text = text.replace("row 0.5 ", "row 0.5 oops ", 1)
    return text


# noise optimisation

def test_power_constrained_width():
    width = contour.power_constrained_width(OMEGA, 0.15e-6, 8.325e-3, RS)
    assert width == pytest.approx(1 / (3 * OMEGA * 0.15e-6 * 8.325e-3 * RS), rel=1e-12)
    assert width == pytest.approx(539e-6, rel=0.01)


def test_noise_q_textbook_values():
    # alpha 0.85, gamma 4/3, delta 8/3, c j0.4 give Q of about 4
    assert contour.noise_q(4 / 3, 8 / 3, 0.4) == pytest.approx(3.933, abs=0.005)


def test_optimum_noise_figure_textbook_example():
    # omega_T / omega = 12 gives about 0.54 dB
    factor = contour.optimum_noise_factor(1.0, 12.0, 0.85, 4 / 3, 8 / 3, 0.4, 5.0)
    assert 10 * math.log10(factor) == pytest.approx(0.543, abs=0.005)


def test_optimum_gm_minimises_the_noise_factor():
    alpha, gamma, delta, c, kappa, ratio = 0.85, 4 / 3, 8 / 3, 0.4, 5.0, 1 / 12

    def factor(gm):
        # equation 8-114
        product = gm * RS
        return (1 + gamma / alpha * ratio ** 2 * (math.sqrt(product) + 1 / (kappa * math.sqrt(product))) ** 2
                + alpha * delta * (1 - c ** 2) / (kappa * product))

    best = contour.optimum_gm(RS, 1.0, 12.0, alpha, gamma, delta, c, kappa)
    assert factor(best) < factor(0.8 * best) and factor(best) < factor(1.25 * best)
    assert factor(best) == pytest.approx(contour.optimum_noise_factor(1.0, 12.0, alpha, gamma, delta, c, kappa),
                                         rel=1e-9)


def test_noise_terms_by_hand():
    terms = contour.noise_terms(omega=1.0, omega_t=10.0, omega_c=5.0, gm=0.05, rs_eq=100.0, m=1.2,
                                miller=1.0, pvc=1e4, alpha=1.0, gamma=2.0, delta=4.0, c=0.5, kappa=5.0)
    assert terms["drain"] == pytest.approx(2 * 0.01 * (5 + 0.4) * 1.44, rel=1e-9)
    assert terms["gate"] == pytest.approx(4 * 0.75 / (5 * 0.05 * 100), rel=1e-9)
    assert terms["cascode"] == pytest.approx(8 * 0.04 * 0.01 * 5 * 1.44 * 1.04, rel=1e-9)
    assert terms["load"] == pytest.approx(4 * 0.1 * 0.1 * 1.2 * math.sqrt(1.04), rel=1e-9)


# input match

def pad_real_and_lg(gm, cgs, c_shunt, ls):
    z_gate = (gm / cgs * ls + 1j * (OMEGA * ls - 1 / (OMEGA * cgs)))
    z_pad = 1 / (1 / z_gate + 1j * OMEGA * c_shunt)
    return z_gate.real, z_pad.real, -z_pad.imag / OMEGA


def test_match_without_pad_is_centred_at_the_gate():
    gm, cgs = 55e-3, 0.55e-12
    rs_eq, ls, lg = contour.match(RS, OMEGA, gm, cgs, 0.0, 1.0)
    assert rs_eq == pytest.approx(RS, rel=1e-6)
    assert ls == pytest.approx(RS * cgs / gm, rel=1e-6)
    assert lg == pytest.approx(1 / (OMEGA ** 2 * cgs) - ls, rel=1e-6)
    assert contour.rs_eq_book(RS, OMEGA, gm / cgs, cgs, 0.0, 1.0) == pytest.approx(RS, rel=1e-12)


def test_match_with_pad_is_centred_at_the_pad():
    gm, cgs, pad = 55e-3, 0.55e-12, 200e-15
    rs_eq, ls, lg = contour.match(RS, OMEGA, gm, cgs, pad, 1.0)
    gate, at_pad, lg_check = pad_real_and_lg(gm, cgs, pad, ls)
    assert gate == pytest.approx(rs_eq, rel=1e-6)
    assert gate > 80
    assert at_pad == pytest.approx(RS, rel=0.01)
    assert lg_check == pytest.approx(lg, rel=0.01)
    assert lg > 0 and ls > 0


def test_match_reference_point():
    # 0.26 pF at the pad, gm 55 mS, Cgs 0.55 pF: about 108 ohm at the gate, Lg 13.1 nH
    rs_eq, ls, lg = contour.match(RS, OMEGA, 55e-3, 0.55e-12, 0.26e-12, 1.0)
    assert rs_eq == pytest.approx(108.3, rel=0.01)
    assert ls == pytest.approx(1.083e-9, rel=0.01)
    assert lg == pytest.approx(13.07e-9, rel=0.01)


def test_miller_factor_and_series_resistance_enter_the_match():
    gm, cgs, pad, m, r_series = 55e-3, 0.55e-12, 200e-15, 1.3, 2.0
    rs_eq, ls, lg = contour.match(RS, OMEGA, gm, cgs, pad, m, r_series)
    z_gate = contour.gate_impedance(OMEGA, gm, cgs, m, ls, r_series)
    assert z_gate.real == pytest.approx(rs_eq, rel=1e-6)
    z_pad = contour.pad_impedance(OMEGA, z_gate, pad)
    assert z_pad.real == pytest.approx(RS, rel=0.01)
    assert -z_pad.imag / OMEGA == pytest.approx(lg, rel=0.01)


def test_book_rs_eq_follows_the_exact_match():
    gm, cgs, pad, m = 55e-3, 0.55e-12, 200e-15, 1.3
    exact, _, _ = contour.match(RS, OMEGA, gm, cgs, pad, m)
    book = contour.rs_eq_book(RS, OMEGA, gm / cgs, cgs, pad, m)
    assert book == pytest.approx(exact, rel=0.03)


def test_no_match_beyond_rs_max():
    gm, cgs, m = 55e-3, 0.55e-12, 1.0
    for pad, expected in [(0.2e-12, True), (0.6e-12, False)]:
        limit = contour.rs_max(OMEGA, cgs, pad, m)
        assert (limit > RS) == expected
        rs_eq, _, _ = contour.match(RS, OMEGA, gm, cgs, pad, m)
        assert np.isfinite(rs_eq) == expected


def test_rs_max_by_hand():
    limit = contour.rs_max(1e9, 1e-12, 0.5e-12, 1.0)
    assert limit == pytest.approx(1 / (2 * 1e9 * 0.5e-12 * 1.5), rel=1e-12)


# load and gain

def test_load_resistance_by_hand_and_round_trip():
    pvc = 4 * RS * 10 ** 1.6
    rp = contour.load_resistance(1.0, 10.0, pvc, 110.0, 1.3, np.inf)
    assert rp == pytest.approx(0.1 * math.sqrt(pvc * 110.0) * 1.3, rel=1e-12)
    assert rp == pytest.approx(121.66, abs=0.05)
    gain = contour.voltage_gain_db(RS, 1.0, 10.0, rp, 110.0, 1.3, np.inf)
    assert gain == pytest.approx(16.0, abs=1e-9)


def test_gain_counts_the_pad():
    # the same Rp gives 10 log(110/50) less gain behind a 110 ohm RS,eq than behind 50 ohm
    with_pad = contour.voltage_gain_db(RS, 1.0, 10.0, 100.0, 110.0, 1.0, np.inf)
    without = contour.voltage_gain_db(RS, 1.0, 10.0, 100.0, 50.0, 1.0, np.inf)
    assert without - with_pad == pytest.approx(10 * math.log10(110 / 50), rel=1e-9)


def test_cascode_pole_slows_the_gain():
    fast = contour.voltage_gain_db(RS, 1.0, 10.0, 100.0, 110.0, 1.3, np.inf)
    slow = contour.voltage_gain_db(RS, 1.0, 10.0, 100.0, 110.0, 1.3, 1.0)
    assert fast - slow == pytest.approx(10 * math.log10(2), rel=1e-9)


# linearity

def test_iip3_by_hand():
    assert contour.iip3_dbm(0.1, 1.0, 0.01 / 1.3, 1.3, 200.0) == pytest.approx(1.25, abs=1e-9)


def test_theta_law_factor_is_g1_over_g3():
    theta, overdrive, step = 1.3, 0.2, 1e-3
    law = lambda v: v ** 2 / (1 + theta * v)
    points = overdrive + step * np.arange(-2, 3)
    g1 = (law(points[3]) - law(points[1])) / (2 * step)
    g3 = (law(points[4]) - 2 * law(points[3]) + 2 * law(points[1]) - law(points[0])) / (2 * step ** 3) / 6
    assert contour.transistor_x_book(overdrive, theta, 0.0, 0.0) == pytest.approx(g1 / abs(g3), rel=1e-3)


# selection

@pytest.mark.parametrize("order", [1, -1])
def test_least_current_in_both_orders(order):
    ids = np.array([3e-3, 1e-3, 2e-3, 4e-3])[::order]
    feasible = np.array([True, False, True, True])[::order]
    best = contour.least_current(ids, feasible)
    assert ids[best] == 2e-3


@pytest.mark.parametrize("order", [1, -1])
def test_least_current_tie_takes_least_nf(order):
    ids = np.array([2e-3, 2e-3, 3e-3])[::order]
    nf = np.array([2.4, 1.9, 1.0])[::order]
    best = contour.least_current(ids, np.ones(3, dtype=bool), tie=nf)
    assert nf[best] == 1.9


def test_least_current_with_nothing_feasible():
    with pytest.raises(ValueError):
        contour.least_current([1e-3, 2e-3], [False, False])


# parameter file

@pytest.mark.parametrize("broken", ["missing", "garbled", "short", "ragged"])
def test_bad_parameters_raise(broken):
    with pytest.raises(ValueError):
        contour.Process(*contour.parse_characterisation(synthetic_characterisation(broken=broken)))


@pytest.mark.parametrize("broken", ["garbled", "absent", "empty"])
def test_script_fails_on_bad_parameter_file(tmp_path, broken):
    path = tmp_path / "params.txt"
    if broken == "garbled":
        path.write_text(synthetic_characterisation(broken="garbled"))
    elif broken == "empty":
        path.write_text("")
    result = subprocess.run([sys.executable, os.path.join(DESIGN, "contour.py"), "--params", str(path),
                             "--plot", "none"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "Chosen point" not in result.stdout


def test_process_parameters_from_synthetic_device():
    # a sharp weak-inversion corner leaves the law of equation 8-83 alone in the fit window
    process = contour.Process(*contour.parse_characterisation(synthetic_characterisation(thermal=0.002)))
    assert process.alpha(0.2) == pytest.approx(0.9, rel=1e-3)
    assert process.gamma(0.2) == pytest.approx(1.3, rel=1e-3)
    assert process.theta == pytest.approx(1.5, rel=0.03)
    assert process.vt_fit == pytest.approx(0.7, abs=0.003)
    assert process.k_prime == pytest.approx(1.3e-4, rel=0.03)


def test_script_designs_from_a_parameter_file(tmp_path, capsys):
    path = tmp_path / "params.txt"
    path.write_text(synthetic_characterisation())
    figure = tmp_path / "contour.png"
    assert contour.main(["--params", str(path), "--plot", str(figure)]) == 0
    text = capsys.readouterr().out
    assert "Chosen point" in text and "res_high_po units" in text
    assert 0 < figure.stat().st_size < 150_000


def test_characterisation_deck():
    process = contour.Process(*contour.parse_characterisation(contour.run_characterisation()))
    assert process.cox == pytest.approx(8.3e-3, rel=0.02)
    assert 1000 < process.r_unit < 1400
    assert 0.3 < process.gamma(0.1) / process.alpha(0.1) < 3
