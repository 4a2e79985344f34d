#!/usr/bin/env python3
"""Sizing of the cascode LNA by the contour method of CMOS radio-frequency
integrated circuit design (Tsinghua University), sections 8.4.5 and 8.5.6 to 8.5.8.

We map noise figure, gain and IIP3 over (IDS, VGS - VT) with the process
parameters of one nfet_01v8 finger from characterise.sp, and pick the least
current that meets the targets with the input real part centred on RS at the pad.
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "characterise.sp")
FIGURE = os.path.join(HERE, os.pardir, "doc", "figures", "contour.png")

COLUMNS = ["vgs", "vth", "id", "gm", "gmb", "gds", "gd0", "cgg", "cgs", "cgd", "csb", "cdb", "sid"]
SCALARS = ["f0", "temp", "vds", "w_finger", "l", "cox", "r_unit"]


@dataclasses.dataclass
class Spec:
    f0: float = 1575.42e6
    rs: float = 50.0
    cp_fixed: float = 260e-15
    gain_db: float = 16.0
    gain_tolerance_db: float = 0.5
    nf_max_db: float = 2.5
    iip3_min_dbm: float = -12.0
    lg_max: float = 20e-9
    q_out_max: float = 0.5
    c_load: float = 150e-15
    q_lg: float = 30.0
    q_ls: float = 8.0
    q_load: float = 8.0
    rb: float = 40e3
    r_gate: float = 0.5
    finger: float = 2e-6

    @property
    def omega(self):
        return 2 * math.pi * self.f0

    @property
    def pvc(self):
        # PVC = vout^2 / Pav with Pav = vs^2 / (4 RS), vs the source EMF
        return 4 * self.rs * 10 ** (self.gain_db / 10)


# characterisation data

def parse_characterisation(text):
    scalars = {}
    rows = []
    columns = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("row "):
            rows.append(line.split()[1:])
            continue
        match = re.fullmatch(r"(\w+) = (.+)", line)
        if not match:
            continue
        name, value = match.groups()
        if name == "columns":
            columns = value.split()
        else:
            try:
                scalars[name] = float(value)
            except ValueError:
                raise ValueError(f"characterisation: {name} is not a number: {value!r}")

    if columns != COLUMNS:
        raise ValueError(f"characterisation: columns {columns} differ from {COLUMNS}")
    missing = [name for name in SCALARS + ["end"] if name not in scalars]
    if missing:
        raise ValueError(f"characterisation: missing {', '.join(missing)}")
    if len(rows) < 20:
        raise ValueError(f"characterisation: {len(rows)} rows, expected at least 20")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError("characterisation: a row is not numeric or is short")
    if table.shape[1] != len(COLUMNS) or not np.all(np.isfinite(table)):
        raise ValueError("characterisation: rows are ragged or not finite")
    for name in SCALARS:
        if not (math.isfinite(scalars[name]) and scalars[name] > 0):
            raise ValueError(f"characterisation: {name} = {scalars[name]} is not positive")
    return scalars, {name: table[:, index] for index, name in enumerate(COLUMNS)}


def run_characterisation(deck=DECK):
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                            cwd=os.path.dirname(deck))
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
    return result.stdout


class Process:
    """Per-width device data over VGS - VT and the textbook's process parameters."""

    def __init__(self, scalars, columns, delta=8 / 3, c=0.35, iip3_window=0.04):
        self.scalars = scalars
        self.cox = scalars["cox"]
        self.length = scalars["l"]
        self.vds = scalars["vds"]
        self.r_unit = scalars["r_unit"]
        self.kt = BOLTZMANN * (scalars["temp"] + 273.15)
        self.delta = delta
        self.c = c

        width = scalars["w_finger"]
        order = np.argsort(columns["vgs"] - columns["vth"])
        vgs = columns["vgs"][order]
        self.vov = (columns["vgs"] - columns["vth"])[order]
        if np.any(np.diff(self.vov) <= 0):
            raise ValueError("characterisation: VGS - VT is not monotonic")
        per_width = {name: columns[name][order] / width for name in
                     ["gm", "gmb", "gds", "gd0", "cgg", "cgs", "cgd", "csb", "cdb", "sid"]}
        per_width["j"] = np.abs(columns["id"][order]) / width
        per_width["cgb"] = per_width["cgg"] - per_width["cgs"] - per_width["cgd"]
        if np.any(per_width["j"] <= 0) or np.any(np.diff(per_width["j"]) <= 0):
            raise ValueError("characterisation: drain current is not rising with VGS")
        self.per_width = per_width

        # third-order coefficient, worst value within the VT spread of the corners
        g3 = np.gradient(np.gradient(per_width["gm"], vgs), vgs) / 6
        step = np.median(np.diff(vgs))
        half = max(1, int(round(iip3_window / step)))
        worst = np.array([np.max(np.abs(g3[max(0, i - half):i + half + 1]))
                          for i in range(len(g3))])
        self.x_transistor = per_width["gm"] / worst

        self.vth = columns["vth"][order]
        self.theta, self.k_prime, self.vt_fit, self.lam = self._fit_iv(vgs)

    def _fit_iv(self, vgs, low=0.15, high=0.55):
        # equation 8-83 at fixed VDS in strong inversion, with its own extrapolated VT
        pick = (self.vov >= low) & (self.vov <= high)
        gate = vgs[pick]
        j = self.per_width["j"][pick]

        def residual(p):
            overdrive = np.maximum(gate - p[1], 1e-6)
            return np.log(p[0] * overdrive ** 2 / (1 + p[2] * overdrive)) - np.log(j)

        start = [j[-1] / (gate[-1] - gate[0]) ** 2, gate[0] - 0.1, 1.0]
        fit = least_squares(residual, start, bounds=([0, 0, 0], [np.inf, gate[0], 20]))
        if np.max(np.abs(fit.fun)) > 0.1:
            raise ValueError("characterisation: equation 8-83 does not fit the drain current")
        ratio = self.per_width["gds"][pick] / j
        lam = float(np.median(ratio / (1 + ratio * self.vds)))
        return float(fit.x[2]), float(fit.x[0] * self.length), float(fit.x[1]), lam

    def at(self, name, vov):
        if name == "x_transistor":
            return np.interp(vov, self.vov, self.x_transistor)
        return np.interp(vov, self.vov, self.per_width[name])

    def vov_at_density(self, j):
        return np.interp(np.log(j), np.log(self.per_width["j"]), self.vov)

    def alpha(self, vov):
        return self.at("gm", vov) / self.at("gd0", vov)

    def gamma(self, vov):
        return self.at("sid", vov) / (4 * self.kt * self.at("gd0", vov))


# section 8.4.5, noise optimisation

def noise_q(gamma, delta, c):
    """Equation 8-123."""
    c = abs(c)
    return c * np.sqrt(5 * gamma / delta) * (1 + np.sqrt(1 + 3 / c ** 2 * (1 + delta / (5 * gamma))))


def power_constrained_width(omega, length, cox, rs, q=4.5):
    """Equation 8-122; q = 4.5 gives W = 1 / (3 omega L Cox RS)."""
    return 3 / (2 * omega * length * cox * rs * q)


def optimum_noise_factor(omega, omega_t, alpha, gamma, delta, c, kappa):
    """Equations 8-116 and 8-117."""
    phi = gamma / (alpha * kappa) * (omega / omega_t) ** 2
    gate = alpha * delta * (1 - abs(c) ** 2)
    return 1 + 2 * (phi + np.sqrt(phi * gate + phi ** 2))


def optimum_gm(rs, omega, omega_t, alpha, gamma, delta, c, kappa):
    """Equation 8-115."""
    phi = gamma / (alpha * kappa) * (omega / omega_t) ** 2
    return np.sqrt(1 + alpha * delta * (1 - abs(c) ** 2) / phi) / (kappa * rs)


# section 8.5.6, design equations

def rs_eq_book(rs, omega, omega_t, cgs, c_shunt, m):
    """Equations 8-190 and 8-191. c_shunt is Cp,fixed plus the device's own gate
    capacitance to ground (Cgd, and here Cgb as well)."""
    ratio = 1 + c_shunt / (cgs * m)
    psi = 1 + 2 * c_shunt * rs * omega ** 2 / omega_t * ratio
    root = psi ** 2 - (psi - 1) ** 2 * (omega_t / omega) ** 2
    with np.errstate(invalid="ignore"):
        return np.where(root >= 0, 2 * rs * ratio ** 2 / (psi + np.sqrt(np.abs(root))), np.nan)


def rs_max(omega, cgs, c_shunt, m):
    """Equation 8-192."""
    return 1 / (2 * omega * c_shunt * (1 + c_shunt / (cgs * m)))


def gate_impedance(omega, gm, cgs, m, ls, r_series=0.0, q_ls=np.inf):
    """Input impedance of M1 with its Miller factor m (equations 8-184 to 8-186)."""
    omega_t = gm / cgs
    real = omega_t * ls + omega * ls / q_ls + r_series
    return (real + 1j * (omega * ls - 1 / (omega * cgs))) / m


def pad_impedance(omega, z_gate, c_shunt):
    return 1 / (1 / z_gate + 1j * omega * c_shunt)


def match(rs, omega, gm, cgs, c_shunt, m, r_series=0.0, q_ls=np.inf,
          lg_scan=80e-9, points=400):
    """Ls and Lg that present RS at the pad (equations 8-172 to 8-175 with 8-184 to
    8-186), solved without the (omega/omega_T)^2 approximation of 8-190.
    Returns RS,eq (the real part M1 needs at its gate), Ls, Lg; nan where RS > RS,max."""
    gm, cgs, c_shunt, m, r_series = np.broadcast_arrays(
        *[np.asarray(v, dtype=float) for v in (gm, cgs, c_shunt, m, r_series)])
    slope = gm / cgs + omega / q_ls
    k = omega / slope
    q0 = (omega * r_series / slope + 1 / (omega * cgs)) / m

    def h(x):
        d = rs ** 2 + x ** 2
        g = rs / d
        b = omega * c_shunt - x / d
        return b - k * g + q0 * (g ** 2 + b ** 2)

    grid = np.linspace(0, omega * lg_scan, points)
    values = np.array([h(x) for x in grid])
    crossing = (values[:-1] > 0) & (values[1:] <= 0)
    found = crossing.any(axis=0)
    first = np.argmax(crossing, axis=0)
    low = grid[first]
    high = grid[np.minimum(first + 1, points - 1)]
    for _ in range(50):
        middle = 0.5 * (low + high)
        positive = h(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    x = 0.5 * (low + high)

    d = rs ** 2 + x ** 2
    g = rs / d
    b = omega * c_shunt - x / d
    rs_eq = g / (g ** 2 + b ** 2)
    ls = (m * rs_eq - r_series) / slope
    ok = found & (ls > 0)
    return (np.where(ok, rs_eq, np.nan), np.where(ok, ls, np.nan), np.where(ok, x / omega, np.nan))


def cascode_pole(g_source, cgs, cgs_c, alpha_gd, alpha_db, alpha_sb):
    """Equation 8-198, with gm,c / alpha read as the cascode's source conductance."""
    return g_source / ((alpha_db + alpha_gd) * cgs + (1 + alpha_sb) * cgs_c)


def load_resistance(omega, omega_t, pvc, rs_eq, m, omega_c):
    """Equation 8-193: Rp for a given PVC with an LC load."""
    return omega / omega_t * np.sqrt(pvc * rs_eq) * m * np.sqrt(1 + (omega / omega_c) ** 2)


def voltage_gain_db(rs, omega, omega_t, rp, rs_eq, m, omega_c):
    """Equation 8-193 solved for PVC, as gain from the source EMF."""
    pvc = (omega_t / omega) ** 2 * rp ** 2 / (rs_eq * m ** 2 * (1 + (omega / omega_c) ** 2))
    return 10 * np.log10(pvc / (4 * rs))


def noise_terms(omega, omega_t, omega_c, gm, rs_eq, m, miller, pvc, alpha, gamma, delta, c, kappa):
    """Equation 8-195 for the LC load, term by term (F - 1)."""
    ratio_t = omega / omega_t
    ratio_c = omega / omega_c
    drain = gamma / alpha * ratio_t ** 2 * (gm * rs_eq + 2 / kappa) * m ** 2
    gate = alpha * delta * (1 - abs(c) ** 2) / (kappa * gm * rs_eq)
    cascode = 4 * gamma * ratio_c ** 2 * ratio_t ** 2 * gm * rs_eq * m ** 2 / miller * (1 + ratio_c ** 2)
    load = 4 * ratio_t * np.sqrt(rs_eq / pvc) * m * np.sqrt(1 + ratio_c ** 2)
    return {"drain": drain, "gate": gate, "cascode": cascode, "load": load}


def passive_terms(omega, rs, rs_eq, m, lg, ls, spec):
    """F - 1 of the inductor losses, the bias resistor and the gate resistance."""
    return {
        "lg": omega * lg / spec.q_lg / rs,
        "ls": omega * ls / spec.q_ls / (m ** 2 * rs_eq),
        "rb": (rs ** 2 + (omega * lg) ** 2) / (rs * spec.rb),
        "rgate": spec.r_gate / rs_eq,
    }


def transistor_x_book(vov, theta, lam, miller):
    """The transistor factor of equation 8-196, (4/3) of it being IP3^2 in V^2."""
    return vov / (theta + lam * miller) * (2 + theta * vov) * (1 + theta * vov) ** 2


def iip3_dbm(x_transistor, omega, cgs, m, rs_eq):
    """Equation 8-196. The 50 is the book's constant, not RS."""
    return 11.25 + 10 * np.log10(x_transistor) + 20 * np.log10(omega * cgs * m * np.sqrt(50 * rs_eq))


def q_lna(omega, rs_eq, cgs, m, rp, c_out):
    """Equation 8-197, input and output parts."""
    return 1 / (2 * omega * rs_eq * cgs * m), omega * rp * c_out


def least_current(ids, feasible, tie=None):
    """Index of the least current among feasible points, ties broken by the least tie value."""
    ids = np.asarray(ids, dtype=float)
    feasible = np.asarray(feasible, dtype=bool)
    if not feasible.any():
        raise ValueError("no point meets the targets")
    key = np.where(feasible, ids, np.inf)
    best = key == key.min()
    if tie is not None:
        tie_key = np.where(best, np.asarray(tie, dtype=float), np.inf)
        return np.unravel_index(np.argmin(tie_key), ids.shape)
    return np.unravel_index(np.argmax(best), ids.shape)


# design plane

def evaluate(process, ids, vov, spec, width=None):
    """Every design figure at (IDS, VGS - VT). With width given, VGS - VT follows from it."""
    ids = np.asarray(ids, dtype=float)
    if width is not None:
        vov = process.vov_at_density(ids / width)
    vov = np.asarray(vov, dtype=float)
    omega = spec.omega
    at = process.at

    out = {"ids": ids, "vov": vov}
    w = ids / at("j", vov) if width is None else np.broadcast_to(width, ids.shape).astype(float)
    gm, gds = w * at("gm", vov), w * at("gds", vov)
    cgs, cgd, cgb = w * at("cgs", vov), w * at("cgd", vov), w * at("cgb", vov)
    cdb, csb = w * at("cdb", vov), w * at("csb", vov)
    alpha, gamma = process.alpha(vov), process.gamma(vov)
    kappa = 5 / alpha
    alpha_gd, alpha_db, alpha_sb = cgd / cgs, cdb / cgs, csb / cgs
    omega_t = gm / cgs

    # cascode at the width of equation 8-201, same current
    cgs_c = (alpha_db + alpha_gd) / (1 + alpha_sb) * cgs
    w_c = w * cgs_c / cgs
    vov_c = process.vov_at_density(ids / w_c)
    g_source = w_c * (at("gm", vov_c) + at("gmb", vov_c) + at("gds", vov_c))
    # Equation 8-169 writes the cascode's source conductance as gm,c / alpha. Our alpha
    # runs above 1 in moderate inversion (gd0 is taken at VDS = 0, without DIBL), so we
    # use the conductance itself.
    miller = gm / (g_source + gds)
    omega_c = cascode_pole(g_source, cgs, cgs_c, alpha_gd, alpha_db, alpha_sb)
    m = 1 + miller * alpha_gd

    # input match, centred at the pad; Cgb sees the grounded body, so it joins Cgd in Cp
    c_shunt = spec.cp_fixed + cgd + cgb
    r_nqs = 1 / (kappa * gm)
    rs_eq, ls, lg = match(spec.rs, omega, gm, cgs, c_shunt, m, r_nqs, spec.q_ls)
    rs_eq_approx = rs_eq_book(spec.rs, omega, omega_t, cgs, c_shunt, m)
    rs_limit = rs_max(omega, cgs, c_shunt, m)

    # LC load for the gain target
    rp = load_resistance(omega, omega_t, spec.pvc, rs_eq, m, omega_c)
    c_out = spec.c_load + w_c * (at("cgd", vov_c) + at("cdb", vov_c))
    l_load = 1 / (omega ** 2 * c_out)
    r_tank = spec.q_load * omega * l_load
    rl = np.where(rp < r_tank, 1 / (1 / rp - 1 / r_tank), np.nan)
    q_in, q_out = q_lna(omega, rs_eq, cgs, m, rp, c_out)

    terms = noise_terms(omega, omega_t, omega_c, gm, rs_eq, m, miller, spec.pvc,
                        alpha, gamma, process.delta, process.c, kappa)
    terms.update(passive_terms(omega, spec.rs, rs_eq, m, lg, ls, spec))
    nf = 10 * np.log10(1 + sum(terms.values()))

    # The Theta law of 8-196 fails near threshold, so the transistor factor is the
    # characterised g1/|g3|, worst within the VT spread (the sweet spot does not hold over
    # corners), with the drain-swing term of 8-149 applied as a ratio.
    x_worst = at("x_transistor", vov) * process.theta / (process.theta + process.lam * miller)
    iip3 = iip3_dbm(x_worst, omega, cgs, m, rs_eq)

    feasible = (np.isfinite(rs_eq) & np.isfinite(rl) & (lg <= spec.lg_max)
                & (nf <= spec.nf_max_db) & (iip3 >= spec.iip3_min_dbm) & (q_out < spec.q_out_max))

    out.update(w=w, gm=gm, gds=gds, cgs=cgs, cgd=cgd, cgb=cgb, cdb=cdb, csb=csb, alpha=alpha,
               gamma=gamma, kappa=kappa, alpha_gd=alpha_gd, alpha_db=alpha_db, alpha_sb=alpha_sb,
               omega_t=omega_t, w_c=w_c, vov_c=vov_c, g_source=g_source, miller=miller,
               omega_c=omega_c, m=m, c_shunt=c_shunt, r_nqs=r_nqs, rs_eq=rs_eq, ls=ls, lg=lg,
               rs_eq_book=rs_eq_approx, rs_max=rs_limit, rp=rp, c_out=c_out, l_load=l_load,
               r_tank=r_tank, rl=rl, q_in=q_in, q_out=q_out, terms=terms, nf=nf, iip3=iip3,
               feasible=feasible)
    return out


def network(spec, point, ls, lg, rp):
    """Nodal solution of the small-signal LNA at f0, a check of the Miller and
    cascode approximations. Nodes: pad and gate, source, M1 drain, output,
    gate behind the NQS resistance. Lload tunes the output, so only Rp is left there."""
    omega = spec.omega
    jw = 1j * omega
    gm, g_c = point["gm"], point["g_source"]
    cgs_c = point["cgs"] * (point["alpha_db"] + point["alpha_gd"]) / (1 + point["alpha_sb"])
    y = np.zeros((5, 5), dtype=complex)

    def branch(a, b, admittance):
        for node in (a, b):
            if node is not None:
                y[node, node] += admittance
        if a is not None and b is not None:
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(0, None, jw * (spec.cp_fixed + point["cgb"]))
    branch(0, 4, 1 / point["r_nqs"])
    branch(4, 1, jw * point["cgs"])
    branch(0, 2, jw * point["cgd"])
    branch(1, None, 1 / (jw * ls + omega * ls / spec.q_ls) + jw * point["csb"])
    branch(2, 1, point["gds"])
    branch(2, None, jw * (point["cdb"] + cgs_c))
    branch(3, None, 1 / rp)

    # M1: gm (v4 - v1) from drain to source; cascode: g_c (0 - v2) from output to M1 drain
    y[2, 4] += gm
    y[2, 1] -= gm
    y[1, 4] -= gm
    y[1, 1] += gm
    y[3, 2] -= g_c
    y[2, 2] += g_c

    z = np.linalg.solve(y, np.array([1, 0, 0, 0, 0], dtype=complex))
    z_pad = z[0]
    vout = z[3] / (spec.rs + jw * lg + z_pad)
    return z_pad, 20 * np.log10(abs(vout))


def network_match(spec, point, rp):
    """Ls from Re(Z_pad) = RS in the nodal model, then Lg from Im(Z_pad). Where RS
    is out of reach, Ls is where the real part peaks. Returns Ls, Lg, Re(Z_pad)."""
    def real(ls):
        return network(spec, point, ls, 0.0, rp)[0].real

    grid = np.linspace(0.05e-9, 8e-9, 320)
    values = np.array([real(ls) for ls in grid])
    crossing = np.nonzero((values[:-1] < spec.rs) & (values[1:] >= spec.rs))[0]
    if len(crossing):
        i = crossing[0]
        ls = brentq(lambda v: real(v) - spec.rs, grid[i], grid[i + 1])
    else:
        ls = grid[np.argmax(values)]
    z_pad = network(spec, point, ls, 0.0, rp)[0]
    return ls, -z_pad.imag / spec.omega, z_pad.real


# selection

def scalar(point):
    return {k: (float(v) if isinstance(v, np.ndarray) and v.ndim == 0 else v) for k, v in point.items()}


def finish(process, spec, point):
    """Quantise RL to res_high_po units, nearest to the gain target, and redo gain,
    noise figure and output Q with that RL."""
    omega = spec.omega
    options = []
    exact = process.r_unit / point["rl"]
    for units in sorted({max(1, math.floor(exact)), max(1, math.ceil(exact))}):
        rl = process.r_unit / units
        rp = 1 / (1 / rl + 1 / point["r_tank"])
        gain = float(voltage_gain_db(spec.rs, omega, point["omega_t"], rp, point["rs_eq"],
                                     point["m"], point["omega_c"]))
        q_out = omega * rp * point["c_out"]
        options.append((q_out >= spec.q_out_max, abs(gain - spec.gain_db), units, rl, rp, gain, q_out))
    _, _, units, rl, rp, gain, q_out = min(options)

    pvc = 4 * spec.rs * 10 ** (gain / 10)
    terms = noise_terms(omega, point["omega_t"], point["omega_c"], point["gm"], point["rs_eq"],
                        point["m"], point["miller"], pvc, point["alpha"], point["gamma"],
                        process.delta, process.c, point["kappa"])
    terms.update(passive_terms(omega, spec.rs, point["rs_eq"], point["m"], point["lg"], point["ls"], spec))
    terms = {k: float(v) for k, v in terms.items()}
    nf = 10 * math.log10(1 + sum(terms.values()))

    z_device = gate_impedance(omega, point["gm"], point["cgs"], point["m"], point["ls"],
                              point["r_nqs"], spec.q_ls)
    z_gate = pad_impedance(omega, z_device, point["cgd"] + point["cgb"])
    z_pad = pad_impedance(omega, z_device, point["c_shunt"])
    z_net, gain_net = network(spec, point, point["ls"], point["lg"], rp)
    ls_net, lg_net, real_net = network_match(spec, point, rp)
    ok = (nf <= spec.nf_max_db and q_out < spec.q_out_max
          and abs(gain - spec.gain_db) <= spec.gain_tolerance_db)
    return dict(units=units, rl_quantised=rl, rp_quantised=rp, gain=gain, nf=nf, terms=terms,
                q_out=q_out, z_gate=z_gate, z_pad=z_pad, z_net=z_net, gain_net=float(gain_net),
                ls_net=ls_net, lg_net=lg_net, real_net=real_net, ok=ok)


def design(process, spec, ids=None, vov=None, current=None):
    """The least current that meets the targets once W is whole fingers and RL whole
    resistor units. With current given, the least NF at that current instead."""
    if ids is None:
        ids = np.linspace(0.5e-3, 10e-3, 191)
    if vov is None:
        vov = np.linspace(max(process.vov[0], -0.15), min(process.vov[-1], 0.3), 181)
    grid_ids, grid_vov = np.meshgrid(ids, vov)
    plane = evaluate(process, grid_ids, grid_vov, spec)
    feasible = plane["feasible"].copy()
    if current is not None:
        feasible &= np.isclose(plane["ids"], plane["ids"].flat[np.argmin(np.abs(ids - current))])

    while feasible.any():
        best = least_current(plane["ids"], feasible, tie=plane["nf"])
        feasible[best] = False
        raw = float(plane["w"][best]) / spec.finger
        for count in sorted({math.floor(raw), math.ceil(raw)}, key=lambda n: abs(n - raw)):
            if count < 1:
                continue
            point = scalar(evaluate(process, np.array(float(plane["ids"][best])), None, spec,
                                    width=count * spec.finger))
            if not point["feasible"]:
                continue
            result = finish(process, spec, point)
            if result["ok"]:
                return plane, point, result
    raise ValueError("no point meets the targets")


# report and figure

def report(process, spec, point, result):
    omega = spec.omega
    p = point
    vov = p["vov"]
    w_pc = power_constrained_width(omega, process.length, process.cox, spec.rs)
    q = noise_q(process.gamma(vov), process.delta, process.c)
    w_q = power_constrained_width(omega, process.length, process.cox, spec.rs, q)

    # the Theta law counts overdrive from its own VT
    vth = float(np.interp(vov, process.vov, process.vth))
    vov_law = vov + vth - process.vt_fit
    x_law = transistor_x_book(vov_law, process.theta, process.lam, p["miller"])
    iip3_law = iip3_dbm(x_law, omega, p["cgs"], p["m"], p["rs_eq"])

    if abs(result["real_net"] - spec.rs) < 0.01 * spec.rs:
        nodal = f"nodal model: Ls {result['ls_net'] * 1e9:.2f} nH, Lg {result['lg_net'] * 1e9:.2f} nH"
    else:
        nodal = (f"nodal model reaches only {result['real_net']:.1f} ohm, "
                 f"at Ls {result['ls_net'] * 1e9:.2f} nH, Lg {result['lg_net'] * 1e9:.2f} nH")
    terms = ", ".join(f"{name} {value:.3f}" for name, value in result["terms"].items())
    fingers = round(p["w"] / spec.finger)

    lines = [
        f"Process (tt, 27 C, VDS {process.vds:.2f} V, at the chosen VGS - VT)",
        f"  Cox                    {process.cox * 1e3:9.3f} fF/um^2",
        f"  Theta                  {process.theta:9.3f} 1/V (8-83, VT {process.vt_fit:.3f} V, "
        f"K {process.k_prime * 1e6:.0f} uA/V^2)",
        f"  Lambda                 {process.lam:9.3f} 1/V",
        f"  alpha = gm/gd0         {p['alpha']:9.3f}",
        f"  gamma                  {p['gamma']:9.3f}",
        f"  kappa = 5/alpha        {p['kappa']:9.3f}",
        f"  delta, |c|             {process.delta:9.3f}  {process.c:.2f} (textbook short-channel values)",
        f"  alpha_gd, _db, _sb     {p['alpha_gd']:9.3f}  {p['alpha_db']:.3f}  {p['alpha_sb']:.3f}",
        f"  fT                     {p['omega_t'] / 2 / math.pi / 1e9:9.2f} GHz",
        f"  res_high_po unit       {process.r_unit:9.1f} ohm (W 1.41 um, L 4 um)",
        f"  W = 1/(3 w L Cox RS)   {w_pc * 1e6:9.0f} um (8-123 gives Q {q:.2f}, W {w_q * 1e6:.0f} um)",
        "",
        f"Chosen point (Cp,fixed {spec.cp_fixed * 1e15:.0f} fF)",
        f"  IDS                    {p['ids'] * 1e3:9.3f} mA",
        f"  VGS - VT               {vov * 1e3:9.1f} mV",
        f"  W                      {p['w'] * 1e6:9.1f} um ({fingers} fingers of {spec.finger * 1e6:.0f} um)",
        f"  Cgs, Cgd, Cgb          {p['cgs'] * 1e15:9.1f}  {p['cgd'] * 1e15:.1f}  {p['cgb'] * 1e15:.1f} fF",
        f"  gm                     {p['gm'] * 1e3:9.2f} mS",
        f"  cascode W, M           {p['w_c'] * 1e6:9.1f} um, M {p['miller']:.2f}, 1 + M alpha_gd {p['m']:.3f}",
        f"  Ls                     {p['ls'] * 1e9:9.3f} nH",
        f"  Lg                     {p['lg'] * 1e9:9.3f} nH",
        f"  RS,eq                  {p['rs_eq']:9.1f} ohm (8-190 gives {p['rs_eq_book']:.1f}, RS,max {p['rs_max']:.1f})",
        f"  Re Zin at the gate     {result['z_gate'].real:9.1f} ohm (M1 with its Cgd and Cgb)",
        f"  Re Zin at the pad      {result['z_pad'].real:9.1f} ohm (nodal model {result['z_net'].real:.1f})",
        f"  Rp for {spec.gain_db:.0f} dB           {p['rp']:9.1f} ohm (8-193)",
        f"  RL                     {p['rl']:9.1f} ohm, {result['units']} res_high_po units give "
        f"{result['rl_quantised']:.1f} ohm",
        f"  Lload, Cout, tank loss {p['l_load'] * 1e9:9.2f} nH  {p['c_out'] * 1e15:.0f} fF  {p['r_tank']:.0f} ohm",
        f"  loaded Q out, in       {result['q_out']:9.2f}  {p['q_in']:.2f}",
        f"  gain from EMF          {result['gain']:9.2f} dB (nodal model {result['gain_net']:.2f} dB)",
        f"  NF                     {result['nf']:9.2f} dB",
        f"  IIP3                   {p['iip3']:9.2f} dBm (Theta law {iip3_law:.2f} dBm)",
        f"  F - 1                  {terms}",
        f"  {nodal}",
    ]
    return "\n".join(lines)


def plot(path, plane, point, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ids = plane["ids"] * 1e3
    vov = plane["vov"] * 1e3
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.6), sharey=True)

    def labelled(axis, values, levels, colour, fmt):
        lines = axis.contour(ids, vov, values, levels=levels, colors=colour, linewidths=1)
        axis.clabel(lines, fmt=fmt, fontsize=7)

    left, right = axes
    left.contourf(ids, vov, ~plane["feasible"], levels=[0.5, 1.5], colors="0.88")
    labelled(left, plane["nf"], [1.0, 1.25, 1.5, 2.0, 2.5], "tab:blue", "%.2g dB")
    labelled(left, plane["iip3"], [-14, -12, -10, -8, -6], "tab:red", "%.0f dBm")
    rp = 1 / (1 / point["rl"] + 1 / plane["r_tank"])
    gain = voltage_gain_db(spec.rs, spec.omega, plane["omega_t"], rp, plane["rs_eq"], plane["m"], plane["omega_c"])
    labelled(left, gain, [14, 16, 18], "tab:green", "%.0f dB")
    left.set_title(f"NF (blue), IIP3 (red), gain with RL {point['rl']:.0f} ohm (green); grey: a target missed",
                   fontsize=8)

    right.contourf(ids, vov, ~np.isfinite(plane["rs_eq"]), levels=[0.5, 1.5], colors="0.88")
    labelled(right, plane["rl"], [70, 90, 110, 150, 200, 300], "tab:green", "RL %.0f")
    labelled(right, plane["lg"] * 1e9, [12, 15, 20, 25], "tab:purple", "Lg %.0f nH")
    labelled(right, plane["rs_eq"], [150, 250, 400], "tab:brown", "RS,eq %.0f")
    labelled(right, plane["q_out"], [0.5], "tab:orange", "Qout %.1f")
    right.set_title(f"RL for {spec.gain_db:.0f} dB, Lg, RS,eq, output Q; grey: RS > RS,max", fontsize=8)

    for axis in axes:
        axis.plot(point["ids"] * 1e3, point["vov"] * 1e3, "k*", markersize=11)
        axis.set_xlabel("IDS (mA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VGS - VT (mV)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="saved output of characterise.sp (default: run the deck)")
    parser.add_argument("--cp-pad", type=float, default=200e-15, help="pad capacitance, F")
    parser.add_argument("--cp-gate-node", type=float, default=60e-15,
                        help="estimated gate-node capacitance (DC block bottom plate, RB, wiring), F")
    parser.add_argument("--cp-fixed", type=float, help="total Cp,fixed, F (overrides the two above)")
    parser.add_argument("--gain", type=float, default=16.0, help="voltage gain from the source EMF, dB")
    parser.add_argument("--nf", type=float, default=2.5, help="noise figure limit, dB")
    parser.add_argument("--iip3", type=float, default=-12.0, help="IIP3 limit, dBm")
    parser.add_argument("--ids", type=float, help="design at this current, A, instead of the least")
    parser.add_argument("--plot", default=FIGURE, help="figure path, or 'none'")
    args = parser.parse_args(argv)

    if args.params:
        with open(args.params) as handle:
            text = handle.read()
    else:
        text = run_characterisation()
    process = Process(*parse_characterisation(text))

    cp_fixed = args.cp_fixed if args.cp_fixed is not None else args.cp_pad + args.cp_gate_node
    spec = Spec(f0=process.scalars["f0"], cp_fixed=cp_fixed, gain_db=args.gain,
                nf_max_db=args.nf, iip3_min_dbm=args.iip3)
    plane, point, result = design(process, spec, current=args.ids)
    print(report(process, spec, point, result))
    if args.plot and args.plot != "none":
        plot(args.plot, plane, point, spec)
        print(f"figure: {os.path.relpath(args.plot)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
