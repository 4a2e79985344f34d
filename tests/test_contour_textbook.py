# The worked example of CMOS radio-frequency integrated circuit design, section 8.5.8, run through contour.py
import dataclasses
import math
import os
import sys

import numpy as np
import pytest

DESIGN = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "design")
sys.path.insert(0, DESIGN)

import contour  # noqa: E402

# table 8-1
F0 = 1.84e9
RS = 50.0
ALPHA, KAPPA = 0.85, 5.0
ALPHA_GD, ALPHA_DB, ALPHA_SB = 0.4, 0.4, 0.6
GAMMA, DELTA, C = 2 * 2 / 3, 2 * 4 / 3, 0.4
CP_FIXED, CL = 300e-15, 1e-12
PVC_DB = 20.0
NF_MAX, IP3_MIN, Q_MAX, LG_MAX = 1.8, -4.0, 2.4, 8e-9
CASCODE_RATIO, MILLER = 0.57, 1.0
LENGTH = 0.25e-6

# table 8-2: IDS, VGS - VT, W, NF (dB), IP3 (dBm), Q, Lg. The text gives 0.15 V for (c) and
# "under 0.13 V" for (b), where the table has 0.155 V and "under 0.1 V".
TABLE = {
    "a": (1.3e-3, 0.13, 100e-6, 1.6, -4.0, 3.4, 16e-9),
    "b": (1.5e-3, 0.10, 190e-6, 1.8, -4.0, 3.2, 11e-9),
    "c": (3.5e-3, 0.155, 210e-6, 1.4, 0.0, 2.4, 11e-9),
    "d": (4.8e-3, 0.125, 390e-6, 1.75, 3.0, 2.4, 8e-9),
}

# The book gives no Cox for its 0.25 um process. Section 8.4.5 puts the optimum width of a
# 1.8 GHz LNA with the same alpha, kappa, gamma, delta, c and RS at about 700 um by
# equation 8-121 and about 350 um by 8-122 with the Q of 8-123; solved for Cox they give
# 7.47 and 7.71 fF/um^2, and we take the mean.
OMEGA_845 = 2 * math.pi * 1.8e9
COX_121 = 3 * math.sqrt(ALPHA ** 2 * DELTA * (1 - C ** 2) / (GAMMA * KAPPA)) / (2 * LENGTH * OMEGA_845 * RS * 700e-6)
COX_122 = 3 / (2 * OMEGA_845 * LENGTH * RS * contour.noise_q(GAMMA, DELTA, C) * 350e-6)
COX = (COX_121 + COX_122) / 2

# Theta and Lambda are the values section 8.4.6 uses for figure 8-17. The device follows
# equations 8-83 and 8-84 with Cgs = 2/3 W L Cox (8-120); K is fitted to IDS, VGS - VT and
# W/L of points (a), (c) and (d), which leaves (b), given only as a bound, to check it.
THETA, LAMBDA = 1.3, 0.06
K_PRIME = math.exp(np.mean([math.log(ids / (width / LENGTH * vov ** 2 / (1 + THETA * vov)))
                            for key, (ids, vov, width, *_) in TABLE.items() if key != "b"]))

# PVC has the unit ohm (8-160); 20 dB is taken relative to RS, so 5000 ohm, or 20 dB of
# voltage gain over the matched input. Relative to 1 ohm the load term of 8-195 alone would
# be near 1, far above the table's noise figures.
PVC = RS * 10 ** (PVC_DB / 10)


def book_process():
    # noise factors at T0, as the book's ratios assume
    return contour.LawProcess(K_PRIME, THETA, LAMBDA, COX, LENGTH, ALPHA, GAMMA, DELTA, C,
                              ALPHA_GD, ALPHA_DB, ALPHA_SB, temperature=contour.T0)


def book_spec(**limits):
    """The example's circuit: Cp,fixed at the gate, lossless Lg and Ls, r_g,NQS in the match
    (8-174), an LC load of CL alone, and M = 1 with the cascode at 0.57 W."""
    spec = contour.Spec(
        f0=F0, rs=RS, gain_db=10 * math.log10(PVC / (4 * RS)), nf_max_db=math.inf,
        iip3_min_dbm=-math.inf, lg_max=math.inf, mim_gain_cost_db=math.inf, q_max=math.inf,
        s11_max_db=math.inf, strict_match=True, q_lg=math.inf, c_pad=CP_FIXED, c_block=math.inf,
        c_bottom=0.0, c_gate=0.0, rb=math.inf, poly_sheet=0.0, poly_contact=0.0, c_mid=0.0,
        c_decouple=math.inf, c_out_wiring=0.0, c_mixer=CL, c_detector=0.0, q_ls=math.inf,
        q_load=math.inf, l_load_max=None, kappa=KAPPA, nqs=True, cascode_ratio=CASCODE_RATIO,
        miller=MILLER)
    return dataclasses.replace(spec, **limits)


def at_table(key):
    ids, _, width, *_ = TABLE[key]
    return contour.scalar(contour.evaluate(book_process(), np.array(ids), None, book_spec(), width=width))


def figures(point):
    return {"NF": point["nf"], "IP3": point["iip3"], "Q": point["q_in"] + point["q_out"], "Lg": point["lg"]}


@pytest.fixture(scope="module")
def plane():
    ids, vov = np.meshgrid(np.arange(0.5e-3, 8.0001e-3, 0.05e-3), np.linspace(0.03, 0.35, 81))
    return contour.evaluate(book_process(), ids, vov, book_spec())


# assumptions

def test_cox_from_section_845():
    assert COX_121 == pytest.approx(7.47e-3, rel=0.01)
    assert COX_122 == pytest.approx(7.71e-3, rel=0.01)
    assert COX_121 == pytest.approx(COX_122, rel=0.05)


def test_device_law_fits_the_table():
    process = book_process()
    assert K_PRIME == pytest.approx(220e-6, rel=0.02)
    for key in "acd":
        ids, vov, width, *_ = TABLE[key]
        assert ids / process.at("j", vov) == pytest.approx(width, rel=0.06)
    # (b): 0.101 V, under the text's 0.13 V and on the table's 0.1 V
    ids, _, width, *_ = TABLE["b"]
    assert process.vov_at_density(ids / width) == pytest.approx(0.1006, abs=0.001)


def test_law_process_by_hand():
    process = book_process()
    vov = 0.13
    scale = K_PRIME / LENGTH
    assert process.at("j", vov) == pytest.approx(scale * vov ** 2 / (1 + THETA * vov), rel=1e-12)
    gm = 2 * scale * vov / (1 + THETA * vov) * (1 + THETA * vov / 2) / (1 + THETA * vov)
    assert process.at("gm", vov) == pytest.approx(gm, rel=1e-12)
    assert process.at("cgs", vov) == pytest.approx(2 / 3 * LENGTH * COX, rel=1e-12)
    assert process.at("cgd", vov) == pytest.approx(0.4 * 2 / 3 * LENGTH * COX, rel=1e-12)
    assert process.vov_at_density(process.at("j", vov)) == pytest.approx(vov, rel=1e-9)


def test_the_example_reduces_to_the_book_equations():
    # lossless input, so the exact match gives RS,eq near 8-190, and Rp is 8-193's
    point = at_table("d")
    m = 1 + MILLER * ALPHA_GD
    assert abs(point["m"]) == pytest.approx(m, rel=1e-12)
    assert point["efficiency"] == pytest.approx(1.0, rel=1e-6)
    assert point["rs_eq"] == pytest.approx(point["rs_eq_book"], rel=0.1)
    rp = contour.load_resistance(2 * math.pi * F0, point["omega_t"], PVC, point["rs_eq"], m, point["omega_c"])
    # the script keeps the current Cgd brings into the drain, which 8-193 drops (section 8.5.5)
    assert abs(point["t1"]) == pytest.approx(1.05, abs=0.02)
    assert point["rl"] == pytest.approx(rp / abs(point["t1"]), rel=0.005)
    omega_c = point["omega_t"] / ((ALPHA_DB + ALPHA_GD) + (1 + ALPHA_SB) * CASCODE_RATIO)
    assert point["omega_c"] == pytest.approx(omega_c, rel=1e-9)


# table 8-2, each figure at the table's IDS and W

TOLERANCE = {"NF": (0.25, "abs"), "IP3": (1.5, "abs"), "Q": (0.15, "rel"), "Lg": (0.15, "rel")}

MISSES = {
    ("a", name): "no match: with Cp,fixed 300 fF and Cgs = 2/3 W L Cox = 127 fF at 100 um, "
                 "8-192 gives RS,max 41 ohm, below RS"
    for name in TOLERANCE
}
MISSES.update({
    ("b", "Q"): "script Q 2.55 (input 0.42, output 2.13) against 3.2",
    ("c", "Q"): "script Q 1.93 (input 0.39, output 1.54) against 2.4",
    ("d", "Q"): "script Q 1.86 (input 0.32, output 1.54) against 2.4",
    ("b", "IP3"): "script IP3 -2.0 dBm against -4 dBm (8-196 with Theta 1.3, RS,eq 307 ohm, Cgs 240 fF)",
})
# The output Q, omega Rp CL with Rp from 8-193, is about 20 % below the book's at (b), (c) and (d).
# A PVC 2 dB higher would close it (Q 3.10, 2.33 and 2.26), so the reading of "PVC 20 dB" is the
# likeliest cause; the noise figures would then fall a further 0.05 to 0.1 dB below the table's.


TABLE_CASES = [
    pytest.param(key, name, id=f"{key}-{name}",
                 marks=[pytest.mark.xfail(reason=MISSES[key, name], strict=True)] if (key, name) in MISSES else [])
    for key in TABLE for name in TOLERANCE
]


@pytest.mark.parametrize("key, name", TABLE_CASES)
def test_table_point(key, name):
    book = dict(zip(["NF", "IP3", "Q", "Lg"], TABLE[key][3:]))
    script = figures(at_table(key))
    tolerance, kind = TOLERANCE[name]
    assert np.isfinite(script[name])
    if kind == "abs":
        assert script[name] == pytest.approx(book[name], abs=tolerance)
    else:
        assert script[name] == pytest.approx(book[name], rel=tolerance)


# the least current under each set of limits of section 8.5.8

SEARCHES = {
    "a": dict(nf=True, ip3=True),
    "c": dict(nf=True, ip3=True, q=True),
    "d": dict(nf=True, ip3=True, q=True, lg=True),
}


def least_current_point(plane, nf=False, ip3=False, q=False, lg=False):
    feasible = np.isfinite(plane["ls"]) & np.isfinite(plane["rl"])
    if nf:
        feasible &= plane["nf"] <= NF_MAX
    if ip3:
        feasible &= plane["iip3"] >= IP3_MIN
    if q:
        feasible &= plane["q_in"] + plane["q_out"] <= Q_MAX
    if lg:
        feasible &= plane["lg"] <= LG_MAX
    best = contour.least_current(plane["ids"], feasible, tie=plane["nf"])
    return {name: float(plane[name][best]) for name in ("ids", "vov", "w", "nf", "iip3", "lg", "q_in", "q_out")}


@pytest.mark.parametrize("key", [
    "a",
    pytest.param("c", marks=pytest.mark.xfail(
        reason="script 1.80 mA at 0.114 V and 180 um against 3.5 mA: with its output Q 20 % low, "
               "Q stays under 2.4 down to 1.8 mA", strict=True)),
    pytest.param("d", marks=pytest.mark.xfail(
        reason="no point: where Lg is 8 nH or less the script's NF is 1.86 dB at best (5.05 mA, 506 um), "
               "and at the table's 390 um Lg is 8.8 nH", raises=ValueError, strict=True)),
])
def test_least_current(plane, key):
    point = least_current_point(plane, **SEARCHES[key])
    assert point["ids"] == pytest.approx(TABLE[key][0], rel=0.2)


def test_least_current_under_nf_and_ip3_alone(plane):
    # the book's (a) is at 0.13 V; the script's least current sits lower, where the book puts (b)
    point = least_current_point(plane, nf=True, ip3=True)
    assert point["ids"] == pytest.approx(1.16e-3, abs=0.05e-3)
    assert point["vov"] < 0.13
    assert point["nf"] == pytest.approx(NF_MAX, abs=0.05)


def test_q_bound_is_input_plus_output(plane):
    # equation 8-197 bounds the sum; the product bounds the output alone
    spec = book_spec(q_max=Q_MAX)
    ids, vov = plane["ids"][::4, ::4], plane["vov"][::4, ::4]
    bounded = contour.evaluate(book_process(), ids, vov, spec)
    expected = np.isfinite(bounded["rl"]) & np.isfinite(bounded["ls"]) & (bounded["q_in"] + bounded["q_out"] <= Q_MAX)
    assert np.array_equal(bounded["feasible"], expected)
    assert expected.any() and not expected.all()


def test_product_choices_against_the_example():
    # where the product's script follows the example, and where it differs, with the cause
    product = contour.Spec()
    assert product.kappa == KAPPA
    assert product.cascode_ratio == CASCODE_RATIO
    assert contour.power_constrained_width(1.0, 1.0, 1.0, 1.0) == pytest.approx(1.5 / contour.noise_q())
    # M comes from the circuit, not fixed at 1: the characterised cascode and its load give a
    # complex M (about 1.1 - 0.5j), and its phase moves the real part at the gate
    assert product.miller is None and MILLER == 1.0
    # the kit's nfet_01v8 has no NQS gate resistance (acnqsmod = 0), so the match leaves out 8-174's
    # r_g,NQS; kappa still sets the noise terms of 8-195
    assert not product.nqs
    # the bound is on the output Q alone, from the MIM spread of the tuning capacitor, against the
    # sum of 8-197 in the example; the input resonance is set by the off-chip Lg and the pad
    assert product.q_max == math.inf and product.q_out_max < Q_MAX
    # RS,max sits near 50 ohm for the product's pad, so the match may stop at the peak of the real
    # part (section 8.5.9 accepts a partial match) if S11 stays under -20 dB
    assert not product.strict_match and product.s11_max_db == -20.0
