import dataclasses
import math
import os
import subprocess
import sys
import types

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
        "f0 = 1575.42e6", "temp = 27", "vds = 0.6", "width = 2e-6", "l = 0.15e-6",
        "toxe = 4.148e-09", "cox = 0.00832481", "r_unit = 1199.12", "r_feed = 20862.2",
        "mim_10 = 2.06045e-13", "mim_40 = 3.22402e-12",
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
    # the default Q is that of equation 8-123 with the textbook's values (3.93), not 4.5
    width = contour.power_constrained_width(OMEGA, 0.15e-6, 8.325e-3, RS)
    assert width == pytest.approx(3 / (2 * OMEGA * 0.15e-6 * 8.325e-3 * RS * 3.933), rel=1e-3)
    assert width == pytest.approx(617e-6, rel=0.01)
    four_and_a_half = contour.power_constrained_width(OMEGA, 0.15e-6, 8.325e-3, RS, 4.5)
    assert four_and_a_half == pytest.approx(1 / (3 * OMEGA * 0.15e-6 * 8.325e-3 * RS), rel=1e-12)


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


def test_match_at_the_board_counts_lg_loss():
    # the board sees RS: Re Z_pad + omega Lg / Q = RS, with omega Lg = -Im Z_pad
    gm, cgs, pad, q_lg = 55e-3, 0.55e-12, 200e-15, 30.0

    def z_pad(ls):
        return contour.pad_impedance(OMEGA, contour.gate_impedance(OMEGA, gm, cgs, 1.0, ls), pad)

    ls, lg = contour.solve_match(RS, OMEGA, z_pad, q_lg)
    z = z_pad(ls)
    assert -z.imag / OMEGA == pytest.approx(lg, rel=1e-9)
    assert z.real + OMEGA * lg / q_lg == pytest.approx(RS, rel=1e-6)
    assert z.real == pytest.approx(RS - OMEGA * lg / q_lg, rel=1e-6)


def test_partial_match_takes_the_peak_of_the_real_part():
    gm, cgs, pad = 55e-3, 0.55e-12, 0.6e-12

    def z_pad(ls):
        return contour.pad_impedance(OMEGA, contour.gate_impedance(OMEGA, gm, cgs, 1.0, ls), pad)

    strict = contour.solve_match(RS, OMEGA, z_pad)
    assert not np.isfinite(strict[0])
    ls, lg = contour.solve_match(RS, OMEGA, z_pad, strict=False)
    peak = z_pad(ls).real
    assert peak < RS
    assert z_pad(0.97 * ls).real < peak and z_pad(1.03 * ls).real < peak
    assert lg == pytest.approx(-z_pad(ls).imag / OMEGA, rel=1e-9)


def test_gate_impedance_against_a_nodal_solution():
    # gate and source nodes with Cgs, gm, gmb, gds to ground, Csb and a lossy Ls
    gm, gmb, gds, cgs, csb, ls, q_ls = 30e-3, 5e-3, 1.5e-3, 0.22e-12, 0.17e-12, 4.5e-9, 8.0
    jw = 1j * OMEGA
    y = np.zeros((2, 2), dtype=complex)
    contour.stamp(y, 0, 1, jw * cgs)
    contour.stamp(y, 1, None, jw * csb + contour.inductor(OMEGA, OMEGA, ls, q_ls))
    contour.stamp_vccs(y, None, 1, 0, 1, gm)
    contour.stamp_vccs(y, None, 1, None, 1, gmb)
    contour.stamp_vccs(y, None, 1, None, 1, gds)
    nodal = np.linalg.solve(y, [1, 0])[0]
    book = contour.gate_impedance(OMEGA, gm, cgs, 1.0, ls, 0.0, q_ls, csb, gmb + gds)
    assert book == pytest.approx(nodal, rel=1e-9)
    # the series loss of Ls turns into a reactance of -omega_T r as well as a resistance
    lossless = contour.gate_impedance(OMEGA, gm, cgs, 1.0, ls)
    lossy = contour.gate_impedance(OMEGA, gm, cgs, 1.0, ls, q_ls=q_ls)
    loss = OMEGA * ls / q_ls
    assert (lossy - lossless).real == pytest.approx(loss, rel=1e-9)
    assert (lossy - lossless).imag == pytest.approx(-gm / cgs / OMEGA * loss, rel=1e-9)


def test_core_impedance_by_hand():
    z_device = 400 - 300j
    z = contour.core_impedance(OMEGA, z_device, 0.1e-12, 1.0, 20e-15, 40e3, 3e-12, 245e-15)
    jw = 1j * OMEGA
    step = 1.0 + 1 / (1 / z_device + jw * 0.1e-12)
    step = 1 / (1 / step + jw * 20e-15 + 1 / 40e3) + 1 / (jw * 3e-12)
    assert z == pytest.approx(1 / (1 / step + jw * 245e-15), rel=1e-12)
    assert contour.core_impedance(OMEGA, z_device, 0.0, 0.0, 0.0, np.inf, np.inf, 0.0) == pytest.approx(z_device)


def test_source_chain_of_a_lossless_network():
    spec = contour.Spec(q_lg=np.inf, rb=np.inf, c_block=3e-12)
    chain = contour.source_chain(spec, OMEGA, 15e-9, 0.0, 0.1e-12)
    for name in ("available_pad", "available_gate", "available_g1"):
        assert chain[name] == pytest.approx(1.0, rel=1e-9)


def test_source_chain_loss_of_lg():
    # behind Lg alone the available gain is RS / (RS + r)
    spec = contour.Spec(q_lg=30.0, rb=np.inf, c_pad=0.0, c_bottom=0.0)
    lg = 18e-9
    chain = contour.source_chain(spec, OMEGA, lg, 0.0, 0.0)
    assert chain["available_pad"] == pytest.approx(RS / (RS + OMEGA * lg / 30), rel=1e-9)


def test_gate_resistance_by_hand():
    spec = contour.Spec()
    finger = 48.2 * 2 / (12 * 0.15) + 152 / 2
    assert contour.gate_resistance(spec, 300e-6, 0.15e-6) == pytest.approx(finger / 150, rel=1e-9)
    assert contour.gate_resistance(spec, 512e-6, 0.15e-6) == pytest.approx(0.506, abs=0.005)

    # a series gate resistor adds in full, whatever the finger count
    resistor = dataclasses.replace(spec, r_gate_series=13.0)
    assert contour.gate_resistance(resistor, 300e-6, 0.15e-6) == pytest.approx(finger / 150 + 13.0, rel=1e-9)


def test_output_q_bound_costs_the_stated_gain():
    spec = contour.Spec()
    q = spec.q_out_max
    assert q == pytest.approx(2.173, abs=0.002)
    assert 10 * math.log10(1 + (2 * q * spec.mim_shift) ** 2) == pytest.approx(spec.mim_gain_cost_db, rel=1e-9)
    # a parallel tank of that Q at its old centre, its whole capacitance 11.5 % high
    admittance = 1 + 1j * q * (1.115 - 1)
    assert 20 * math.log10(abs(admittance)) == pytest.approx(0.25, abs=0.02)


# nodal model

def bare_parts(**changes):
    """A core with every device conductance and capacitance at zero."""
    zero = {name: 0.0 for name in contour.DEVICE}
    parts = {"one": dict(zero), "two": dict(zero), "r_gate": 1.0, "l_load": 9.9e-9, "temperature": 300.15,
             "ls": 4e-9, "lg": 18e-9, "rl": 300.0, "c_tune": 0.7e-12}
    parts.update(changes)
    return parts


def test_nodal_input_matches_the_chain():
    spec = contour.Spec(c_block=2.9e-12, rb=41.7e3, c_decouple=6.7e-12, r_cascode_bias=20e3)
    one = {name: 0.0 for name in contour.DEVICE}
    one.update(cgs=0.22e-12, cgb=0.07e-12, csb=0.17e-12)
    parts = bare_parts(one=one)
    nodal = contour.analyse(spec, parts)["z_pad"]
    device = contour.gate_impedance(OMEGA, 0.0, one["cgs"], 1.0, parts["ls"], q_ls=spec.q_ls, csb=one["csb"])
    chain = contour.core_impedance(OMEGA, device, one["cgb"], parts["r_gate"], spec.c_gate, spec.rb,
                                   spec.c_block, spec.c_pad + spec.c_bottom)
    assert nodal == pytest.approx(chain, rel=1e-9)


def test_nodal_input_with_the_diodes_and_the_return_wire_matches_the_chain():
    # the ESD diodes join the pad's capacitance, gnd_rf's bond wire adds to Ls with its own loss
    spec = contour.Spec(c_block=2.9e-12, rb=41.7e3, c_decouple=6.7e-12, r_cascode_bias=20e3,
                        c_esd=100e-15, l_return=0.5e-9)
    one = {name: 0.0 for name in contour.DEVICE}
    one.update(cgs=0.22e-12, cgb=0.07e-12, csb=0.17e-12)
    parts = bare_parts(one=one, ls=3.2e-9)
    nodal = contour.analyse(spec, parts)["z_pad"]
    device = contour.gate_impedance(OMEGA, 0.0, one["cgs"], 1.0, parts["ls"], q_ls=spec.q_ls, csb=one["csb"],
                                    z_return=1j * OMEGA * 0.5e-9 + OMEGA * 0.5e-9 / 20)
    chain = contour.core_impedance(OMEGA, device, one["cgb"], parts["r_gate"], spec.c_gate, spec.rb,
                                   spec.c_block, 200e-15 + 100e-15 + spec.c_bottom)
    assert nodal == pytest.approx(chain, rel=1e-9)

    # without the diodes and the wire the pad sees less capacitance and a smaller source inductance
    bare = contour.analyse(dataclasses.replace(spec, c_esd=0.0, l_return=0.0), parts)["z_pad"]
    assert abs(bare - nodal) > 1.0


def test_return_wire_counts_in_series_with_ls():
    # a lossless wire of 0.5 nH under 3.5 nH looks exactly like 4 nH
    spec = contour.Spec(q_ls=np.inf, q_return=np.inf, l_return=0.5e-9)
    z = contour.gate_impedance(OMEGA, 30e-3, 0.22e-12, 1.0, 3.5e-9, z_return=spec.z_return(OMEGA))
    assert z == pytest.approx(contour.gate_impedance(OMEGA, 30e-3, 0.22e-12, 1.0, 4e-9), rel=1e-12)

    # its loss is omega0 L / Q at the carrier
    lossy = dataclasses.replace(spec, q_return=20.0)
    assert lossy.z_return(OMEGA).real == pytest.approx(OMEGA * 0.5e-9 / 20, rel=1e-12)


def test_diode_capacitance_joins_the_pad_side():
    spec = contour.Spec(c_pad=200e-15, c_bottom=45e-15, c_esd=100e-15)
    assert spec.c_pad_side == pytest.approx(345e-15, rel=1e-12)


def test_nodal_cascode_passes_the_current_with_the_right_sign():
    # ideal cascode gate, M2 of gm only: rf_out follows M1's drain current through RL
    spec = contour.Spec(c_block=2.9e-12, rb=41.7e3, c_decouple=1.0, r_cascode_bias=20e3, q_load=1e9)
    one = {name: 0.0 for name in contour.DEVICE}
    one.update(gm=30e-3, cgs=0.22e-12)
    two = {name: 0.0 for name in contour.DEVICE}
    two.update(gm=40e-3)
    parts = bare_parts(one=one, two=two, rl=300.0)
    y, _ = contour.network(spec, parts)
    y[0, 0] += 1 / RS
    v = np.linalg.solve(y, np.eye(len(contour.NODES))[0] / RS)
    g1, source, middle, out = 3, 4, 5, 7
    drain_current = one["gm"] * (v[g1] - v[source])
    load = 1 / (1 / 300.0 + contour.inductor(OMEGA, OMEGA, 9.9e-9, 1e9)
                + 1j * OMEGA * (0.7e-12 + spec.c_mixer + spec.c_detector + spec.c_out_wiring))
    division = two["gm"] / (two["gm"] + 1j * OMEGA * spec.c_mid)
    assert v[out] == pytest.approx(-drain_current * division * load, rel=1e-6)
    assert v[middle] == pytest.approx(-drain_current / (two["gm"] + 1j * OMEGA * spec.c_mid), rel=1e-6)


def test_formula_agrees_with_the_nodal_model(tmp_path):
    process = contour.Process(*contour.parse_characterisation(synthetic_characterisation()))
    spec = contour.product_spec(process)
    ids, vov = np.meshgrid(np.linspace(1e-3, 6e-3, 11), np.linspace(-0.05, 0.2, 11))
    plane = contour.evaluate(process, ids, vov, spec)
    points = np.argwhere(np.isfinite(plane["rl"]) & np.isfinite(plane["ls"]))
    assert len(points) >= 10
    for row, column in points[:: max(1, len(points) // 12)]:
        point = contour.scalar(contour.evaluate(process, np.array(ids[row, column]), None, spec,
                                                width=float(plane["w"][row, column])))
        parts = {"one": point["one"], "two": point["two"], "r_gate": point["r_gate"],
                 "l_load": point["l_load"], "temperature": process.temperature, "ls": point["ls"],
                 "lg": point["lg"], "rl": point["rl"], "c_tune": point["c_tune"]}
        nodal = contour.analyse(spec, parts)
        assert nodal["gain"] == pytest.approx(spec.gain_db, abs=0.02)
        assert nodal["z_board"].real == pytest.approx(point["z_board"].real, abs=1.0)
        assert abs(nodal["z_board"].imag) < 2.0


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


@pytest.fixture(scope="module")
def characterised():
    return contour.Process(*contour.parse_characterisation(contour.run_characterisation()))


def test_characterisation_deck(characterised):
    process = characterised
    assert process.cox == pytest.approx(8.3e-3, rel=0.02)
    assert 1000 < process.r_unit < 1400
    assert 18e3 < process.r_feed < 24e3
    assert process.mim_area == pytest.approx(2e-15, rel=0.02)
    assert 0.3 < process.gamma(0.1) / process.alpha(0.1) < 3

    # per um of gate near threshold; the junctions are a finger's share of shared diffusions
    per_um = {name: process.at(name, 0.005) * 1e9 for name in ("cgs", "cgd", "cgb", "csb", "cdb")}
    assert per_um["cgs"] == pytest.approx(0.711, abs=0.01)
    assert per_um["cgd"] == pytest.approx(0.246, abs=0.01)
    assert per_um["cgb"] == pytest.approx(0.221, abs=0.01)
    assert 0.45 < per_um["csb"] < 0.65
    assert 0.25 < per_um["cdb"] < 0.40


def test_least_current_on_the_characterisation(characterised):
    process = characterised
    spec = contour.product_spec(process)
    _, point, result = contour.design(process, spec)
    assert 1.0e-3 < point["ids"] < 2.3e-3
    assert result["nodal"]["s11"] <= spec.s11_max_db and point["nf"] <= 2.5 and point["iip3"] >= -11


def test_design_on_the_characterisation(characterised, tmp_path):
    # the product's point: M1 held at its drawn 151 fingers and 2.3 mA
    process = characterised
    spec = contour.product_spec(process)
    _, point, result = contour.design(process, spec, current=2.3e-3, fingers=151)
    parts, nodal = result["parts"], result["nodal"]
    assert point["ids"] == pytest.approx(2.3e-3, rel=1e-9)
    assert point["w"] == pytest.approx(302e-6, rel=1e-9)
    assert result["load"] == (3, 2) and result["units"] == 5
    assert parts["rl"] == pytest.approx(1 / (3 / process.r_unit + 1 / (2 * process.r_unit)), rel=1e-12)

    assert 1.0e-3 < point["ids"] <= 3.0e-3
    assert point["w"] / spec.finger == round(point["w"] / spec.finger)
    assert point["w_c"] == pytest.approx(0.57 * point["w"], abs=spec.finger)
    assert parts["lg"] <= 20e-9 and parts["l_load"] <= 10e-9
    assert nodal["gain"] == pytest.approx(spec.gain_db, abs=0.1)
    assert result["gain_formula"] == pytest.approx(nodal["gain"], abs=0.05)
    assert result["gain_at_formula"] == pytest.approx(spec.gain_db, abs=0.05)
    assert point["nf"] <= 2.5 and point["iip3"] >= -11
    assert result["q_out"] <= spec.q_out_max
    assert spec.s11_max_db == -15 and nodal["s11"] <= -15 and result["s11_band"] <= -15
    assert 1 / (spec.omega * spec.c_decouple) <= 15.0

    path = tmp_path / "point.spice"
    contour.write_point(str(path), process, spec, point, result)
    text = path.read_text()
    assert f".param nf1 = {round(point['w'] / spec.finger)}" in text
    assert text.count("sky130_fd_pr__res_high_po w=1.41 l=4") == result["units"]


def test_load_of_parallel_units_and_a_string():
    process = types.SimpleNamespace(r_unit=1200.0)
    assert contour.load_resistance_of(process, 4) == pytest.approx(300.0, rel=1e-12)
    # three units beside a string of two: 1 / (3/1200 + 1/2400) = 342.86 ohm
    assert contour.load_resistance_of(process, 3, 2) == pytest.approx(342.857, abs=0.001)
    assert contour.describe_load((3, 2)) == "3 res_high_po units in parallel with a string of 2 beside them"
    assert contour.describe_load((4, 0)) == "4 res_high_po units in parallel"


def test_fixed_point_needs_a_current(characterised):
    spec = contour.product_spec(characterised)
    with pytest.raises(ValueError):
        contour.design(characterised, spec, fingers=151)
