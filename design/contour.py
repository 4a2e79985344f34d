#!/usr/bin/env python3
"""Sizing of the cascode LNA by the contour method of CMOS radio-frequency
integrated circuit design (Tsinghua University), sections 8.4.5 and 8.5.6 to 8.5.8.

We map noise figure, gain, IIP3 and Q over (IDS, VGS - VT) with the process
parameters of nfet_01v8 from characterise.sp, pick the least current that meets
the targets with the board side of Lg matched to RS, then size RL, the tuning MIM
and the match of that point again on a nodal model of the whole core.
"""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

BOLTZMANN = 1.380649e-23
T0 = 290.0
HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "characterise.sp")
SPICEINIT = os.path.join(HERE, os.pardir, ".spiceinit")
FIGURE = os.path.join(HERE, os.pardir, "doc", "figures", "contour.png")

COLUMNS = ["vgs", "vth", "id", "gm", "gmb", "gds", "gd0", "cgg", "cgs", "cgd", "csb", "cdb", "sid"]
SCALARS = ["f0", "temp", "vds", "width", "l", "cox", "r_unit", "r_feed", "mim_10", "mim_40"]
DEVICE = ["gm", "gmb", "gds", "cgs", "cgd", "cgb", "csb", "cdb", "sid"]


@dataclasses.dataclass
class Spec:
    f0: float = 1575.42e6
    rs: float = 50.0

    # Targets. IIP3 keeps 1 dB over the -12 dBm stretch goal. The gain is aimed 0.5 dB above
    # the 15.5 dB centre: the core at 0.4 V of VDS sat 0.2 dB below this model at tt, and the
    # corners, supply ends and mismatch centre 0.2 dB lower. The drawn gate and output wiring
    # are in the model (product_spec).
    gain_db: float = 16.0
    gain_tolerance_db: float = 0.1
    nf_max_db: float = 2.5
    iip3_min_dbm: float = -11.0
    lg_max: float = 20e-9
    q_max: float = math.inf
    s11_max_db: float = -20.0
    strict_match: bool = False

    # The MIM spread of 11.5 % moves the output resonance by 5.6 %, and may cost 0.25 dB of
    # gain there. That bounds the output Q, not the sum of 8-197.
    mim_shift: float = 0.056
    mim_gain_cost_db: float = 0.25

    # board, pad, ESD diodes and lna_core
    q_lg: float = 30.0
    c_pad: float = 200e-15
    c_esd: float = 0.0
    c_block: float = math.inf
    c_bottom: float = 45e-15
    c_gate: float = 20e-15
    c_gate_ground: float = 0.0
    c_gate_source: float = 0.0
    c_gate_drain: float = 0.0
    rb: float = math.inf
    finger: float = 2e-6
    poly_sheet: float = 48.2
    poly_contact: float = 152.0
    r_gate_series: float = 0.0
    c_mid: float = 20e-15
    c_decouple: float = math.inf
    r_cascode_bias: float = math.inf
    c_out_wiring: float = 30e-15
    c_mixer: float = 150e-15
    c_detector: float = 17e-15
    q_ls: float = 8.0
    l_return: float = 0.0
    q_return: float = 20.0
    q_load: float = 8.0
    l_load_max: float | None = 9.9e-9

    # device and method
    kappa: float = 5.0
    nqs: bool = False
    cascode_ratio: float | None = 0.57
    miller: float | None = None

    @property
    def omega(self):
        return 2 * math.pi * self.f0

    @property
    def c_pad_side(self):
        # everything on rf_in before the DC block: pad, ESD diodes and CB's bottom plate
        return self.c_pad + self.c_esd + self.c_bottom

    def z_return(self, omega):
        # gnd_rf's bond wire, in series with Ls; its loss stays at the f0 value
        return 1j * omega * self.l_return + self.omega * self.l_return / self.q_return

    @property
    def pvc(self):
        # PVC = vout^2 / Pav with Pav = vs^2 / (4 RS), vs the source EMF
        return 4 * self.rs * 10 ** (self.gain_db / 10)

    @property
    def q_out_max(self):
        # a tank of loaded Q detuned by x loses 10 log(1 + (2 Q x)^2)
        return math.sqrt(10 ** (self.mim_gain_cost_db / 10) - 1) / (2 * self.mim_shift)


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
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set; characterise.sp takes the kit from it")

    # ngbehavior must be set before the netlist is read, so the project's .spiceinit goes in
    # the run folder. Without hsa a multi-finger device is binned on its total width.
    with tempfile.TemporaryDirectory(prefix="characterise-") as folder:
        shutil.copyfile(SPICEINIT, os.path.join(folder, ".spiceinit"))
        result = subprocess.run(["ngspice", "-b", os.path.abspath(deck)], capture_output=True,
                                text=True, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
    return result.stdout


class Process:
    """Per-width device data over VGS - VT and the textbook's process parameters."""

    def __init__(self, scalars, columns, delta=8 / 3, c=0.4, iip3_window=0.04):
        self.scalars = scalars
        self.cox = scalars["cox"]
        self.length = scalars["l"]
        self.vds = scalars["vds"]
        self.r_unit = scalars["r_unit"]
        self.r_feed = scalars["r_feed"]
        self.temperature = scalars["temp"] + 273.15
        self.kt = BOLTZMANN * self.temperature
        self.delta = delta
        self.c = c

        # C = area (w + edge)(l + edge), w and l in um, from the 10 um and 40 um squares
        small, large = math.sqrt(scalars["mim_10"]), math.sqrt(scalars["mim_40"])
        slope = (large - small) / 30
        self.mim_area = slope ** 2
        self.mim_edge = small / slope - 10
        if not (1e-15 < self.mim_area < 5e-15 and -1 < self.mim_edge < 1):
            raise ValueError("characterisation: MIM capacitances are out of range")

        width = scalars["width"]
        order = np.argsort(columns["vgs"] - columns["vth"])
        self.vgs = columns["vgs"][order]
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
        g3 = np.gradient(np.gradient(per_width["gm"], self.vgs), self.vgs) / 6
        step = np.median(np.diff(self.vgs))
        half = max(1, int(round(iip3_window / step)))
        worst = np.array([np.max(np.abs(g3[max(0, i - half):i + half + 1]))
                          for i in range(len(g3))])
        self.x_transistor = per_width["gm"] / worst

        self.vth = columns["vth"][order]
        self.theta, self.k_prime, self.vt_fit, self.lam = self._fit_iv()

    def _fit_iv(self, low=0.15, high=0.55):
        # equation 8-83 at fixed VDS in strong inversion, with its own extrapolated VT
        pick = (self.vov >= low) & (self.vov <= high)
        gate = self.vgs[pick]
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

    def gate_voltage(self, vov):
        return np.interp(vov, self.vov, self.vgs)

    def alpha(self, vov):
        return self.at("gm", vov) / self.at("gd0", vov)

    def gamma(self, vov):
        return self.at("sid", vov) / (4 * self.kt * self.at("gd0", vov))

    def mim(self, width, length):
        return self.mim_area * (width + self.mim_edge) * (length + self.mim_edge)

    def mim_side(self, capacitance):
        return math.sqrt(capacitance / self.mim_area) - self.mim_edge


class LawProcess:
    """A device that follows equations 8-83, 8-84 and 8-120 with fixed ratios of its
    capacitances to Cgs, for the textbook's worked example. Widths in m, K in A/V^2."""

    def __init__(self, k_prime, theta, lam, cox, length, alpha, gamma, delta, c,
                 alpha_gd, alpha_db, alpha_sb, temperature=300.15):
        self.k_prime, self.theta, self.lam = k_prime, theta, lam
        self.cox, self.length = cox, length
        self.fixed_alpha, self.fixed_gamma = alpha, gamma
        self.delta, self.c = delta, c
        self.ratios = {"cgd": alpha_gd, "cdb": alpha_db, "csb": alpha_sb}
        self.temperature = temperature
        self.kt = BOLTZMANN * temperature
        self.vov = np.linspace(0.01, 0.5, 50)

    def at(self, name, vov):
        vov = np.asarray(vov, dtype=float)
        scale = self.k_prime / self.length
        soft = 1 + self.theta * vov
        if name == "j":
            return scale * vov ** 2 / soft
        if name == "gm":
            return 2 * scale * vov / soft * (1 + self.theta * vov / 2) / soft
        if name in ("gmb", "gds", "cgb"):
            return np.zeros_like(vov)
        if name == "gd0":
            return self.at("gm", vov) / self.fixed_alpha
        cgs = 2 / 3 * self.length * self.cox * np.ones_like(vov)
        if name == "cgs":
            return cgs
        if name in self.ratios:
            return self.ratios[name] * cgs
        if name == "sid":
            return 4 * self.kt * self.fixed_gamma * self.at("gd0", vov)
        if name == "x_transistor":
            return transistor_x_book(vov, self.theta, 0.0, 0.0)
        raise KeyError(name)

    def vov_at_density(self, j):
        scaled = np.asarray(j, dtype=float) * self.length / self.k_prime
        return (self.theta * scaled + np.sqrt((self.theta * scaled) ** 2 + 4 * scaled)) / 2

    def alpha(self, vov):
        return self.fixed_alpha * np.ones_like(np.asarray(vov, dtype=float))

    def gamma(self, vov):
        return self.fixed_gamma * np.ones_like(np.asarray(vov, dtype=float))


def product_spec(process, **changes):
    """The product's core: DC block of 38 x 38 um, RB of two 0.35 x 20 um feed units,
    cascode gate on a square MIM of at most 15 ohm, biased through one feed unit.

    RGS, the gate resistor that keeps the input's real part positive up to 10 GHz, counts
    with its 8 ohm body and about 5 ohm of poly contacts. The output wiring is the 90 fF
    that the first drawn core gave in extraction. The ESD diodes add 100 fF at the pad, and
    Ls returns through gnd_rf's own bond wire of 0.5 nH. With 345 fF on the pad side the real
    part at the pad peaks near 36 ohm, so S11 cannot reach the -20 dB of a full match and the
    target is -15 dB. The drawn core's gate feed adds 67 fF to ground, 43 fF to src and 30 fF
    to mid on M1's gate (its extraction), which lowers the gain at a given RL, so the RL that
    gives it back raises the output Q, and 0.3 dB of gain is allowed at the MIM's spread."""
    product = dict(r_gate_series=13.0, c_out_wiring=90e-15, c_esd=100e-15, l_return=0.5e-9, s11_max_db=-15.0,
                   c_bottom=27e-15, c_gate=12e-15, c_gate_ground=67e-15, c_gate_source=43e-15, c_gate_drain=30e-15,
                   c_mid=21e-15, mim_gain_cost_db=0.3)
    product.update(changes)
    spec = Spec(f0=process.scalars["f0"], **product)
    side = math.ceil(process.mim_side(1 / (spec.omega * 15.0)) * 10) / 10
    return dataclasses.replace(
        spec, c_block=process.mim(38, 38), rb=2 * process.r_feed,
        c_decouple=process.mim(side, side), r_cascode_bias=process.r_feed, **product)


def gate_resistance(spec, width, length):
    """Fingers contacted at both ends, one poly contact at each end, and any series gate resistor."""
    finger = spec.poly_sheet * spec.finger / (12 * length) + spec.poly_contact / 2
    return finger / (width / spec.finger) + spec.r_gate_series


# section 8.4.5, noise optimisation

def noise_q(gamma=4 / 3, delta=8 / 3, c=0.4):
    """Equation 8-123."""
    c = abs(c)
    return c * np.sqrt(5 * gamma / delta) * (1 + np.sqrt(1 + 3 / c ** 2 * (1 + delta / (5 * gamma))))


def power_constrained_width(omega, length, cox, rs, q=None):
    """Equation 8-122, with the Q of 8-123 for the textbook's gamma, delta and c unless given."""
    if q is None:
        q = noise_q()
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


def gate_impedance(omega, gm, cgs, m, ls, r_series=0.0, q_ls=np.inf, csb=0.0, g_shunt=0.0, g_feed=None,
                   z_return=0.0):
    """Impedance into M1's gate (equation 8-85) divided by its Miller factor
    m = 1 + M alpha_gd (8-184 to 8-186). The source node holds Ls with its loss and its
    return z_return in series, Csb and the conductance g_shunt (gmb and gds of M1); the
    channel feeds it with g_feed vgs (gm less gds M, since the drain swings)."""
    g_feed = gm if g_feed is None else g_feed
    z_ls = 1j * omega * ls + omega * ls / q_ls + z_return
    z_source = 1 / (1 / z_ls + 1j * omega * csb + g_shunt)
    return (r_series + 1 / (1j * omega * cgs) + z_source * (1 + g_feed / (1j * omega * cgs))) / m


def pad_impedance(omega, z_gate, c_shunt):
    return 1 / (1 / z_gate + 1j * omega * c_shunt)


def core_impedance(omega, z_device, c_device, r_gate, c_gate, rb, c_block, c_pad):
    """Impedance at the pad: M1 (z_device) with its own gate capacitance to ground,
    the gate resistance, the gate node with RB, the DC block and the pad."""
    z = r_gate + pad_impedance(omega, z_device, c_device)
    z = 1 / (1 / z + 1j * omega * c_gate + 1 / rb)
    if math.isfinite(c_block):
        z = z + 1 / (1j * omega * c_block)
    return pad_impedance(omega, z, c_pad)


def solve_match(rs, omega, z_pad, q_lg=np.inf, ls_max=12e-9, points=160, strict=True):
    """Ls where the board side of Lg sees RS: Re Z_pad + omega Lg / Q = RS with
    omega Lg = -Im Z_pad. z_pad(ls) is vectorised. The smaller root is taken, as the
    + sign of 8-190. Where RS is out of reach the result is nan, or with strict=False
    the Ls at which the real part peaks (section 8.5.9 accepts a partial match).
    Returns Ls and Lg."""
    def error(ls):
        z = z_pad(ls)
        return z.real - z.imag / q_lg - rs

    grid = np.linspace(ls_max / points, ls_max, points)
    values = np.array([error(ls) for ls in grid])
    crossing = (values[:-1] < 0) & (values[1:] >= 0)
    found = crossing.any(axis=0)
    first = np.argmax(crossing, axis=0)
    low = grid[first]
    high = grid[np.minimum(first + 1, points - 1)]
    for _ in range(48):
        middle = 0.5 * (low + high)
        below = error(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    ls = 0.5 * (low + high)
    if not strict:
        # peak by golden section between the grid neighbours of the largest value
        peak = np.clip(np.nanargmax(np.where(np.isfinite(values), values, -np.inf), axis=0), 1, points - 2)
        low, high = grid[peak - 1], grid[peak + 1]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(40):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            rising = error(left) < error(right)
            low = np.where(rising, left, low)
            high = np.where(rising, high, right)
        ls = np.where(found, ls, 0.5 * (low + high))
        found = np.ones_like(found)
    lg = -z_pad(ls).imag / omega
    ok = found & (lg > 0)
    return np.where(ok, ls, np.nan), np.where(ok, lg, np.nan)


def match(rs, omega, gm, cgs, c_shunt, m, r_series=0.0, q_ls=np.inf):
    """Ls and Lg that present RS at the pad (equations 8-172 to 8-175 with 8-184 to
    8-186), solved without the (omega/omega_T)^2 approximation of 8-190.
    Returns RS,eq (the real part M1 needs at its gate), Ls, Lg; nan where RS > RS,max."""
    def z_pad(ls):
        return pad_impedance(omega, gate_impedance(omega, gm, cgs, m, ls, r_series, q_ls), c_shunt)

    ls, lg = solve_match(rs, omega, z_pad)
    with np.errstate(invalid="ignore"):
        rs_eq = gate_impedance(omega, gm, cgs, m, ls, r_series, q_ls).real
    return rs_eq, ls, lg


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


# nodal stamps, over any leading axes of y

def stamp(y, a, b, admittance):
    for node in (a, b):
        if node is not None:
            y[..., node, node] += admittance
    if a is not None and b is not None:
        y[..., a, b] -= admittance
        y[..., b, a] -= admittance


def stamp_vccs(y, source, sink, plus, minus, g):
    """Current g (v_plus - v_minus) leaving node source and entering node sink."""
    for node, sign in ((source, 1), (sink, -1)):
        if node is None:
            continue
        if plus is not None:
            y[..., node, plus] += sign * g
        if minus is not None:
            y[..., node, minus] -= sign * g


def stamp_transistor(y, drain, gate, source, device, jw):
    """Small-signal nfet with its body on ground."""
    stamp(y, gate, source, jw * device["cgs"])
    stamp(y, gate, drain, jw * device["cgd"])
    stamp(y, gate, None, jw * device["cgb"])
    stamp(y, source, None, jw * device["csb"])
    stamp(y, drain, None, jw * device["cdb"])
    stamp_vccs(y, drain, source, gate, source, device["gm"])
    stamp_vccs(y, drain, source, None, source, device["gmb"])
    stamp_vccs(y, drain, source, drain, source, device["gds"])


def inductor(omega, omega0, inductance, q):
    """Admittance of the lumped model: series loss fixed at omega0 L / Q."""
    return 1 / (1j * omega * inductance + omega0 * inductance / q)


def device(process, width, vov):
    return {name: width * process.at(name, vov) for name in DEVICE}


def output_stage(spec, one, two, y_out):
    """M1's drain, the cascode gate and rf_out on three nodes, with rf_out loaded by y_out
    (the tank without RL). Column 0 is 1 A drawn by M1 from its drain, column 1 is 1 A
    into rf_out."""
    jw = 1j * spec.omega
    shape = np.broadcast(one["gm"], two["gm"], y_out).shape
    y = np.zeros(shape + (3, 3), dtype=complex)
    middle, gate, out = 0, 1, 2
    stamp(y, middle, None, jw * (one["cdb"] + one["cgd"] + spec.c_mid) + one["gds"])
    stamp(y, gate, None, jw * spec.c_decouple + 1 / spec.r_cascode_bias
          if math.isfinite(spec.c_decouple) else 1e6)
    stamp(y, out, None, y_out)
    stamp_transistor(y, out, gate, middle, two, jw)
    drive = np.zeros(shape + (3, 2), dtype=complex)
    drive[..., middle, 0] = -1
    drive[..., out, 1] = 1
    return np.linalg.solve(y, drive)


# design plane

def evaluate(process, ids, vov, spec, width=None, cascode_width=None):
    """Every design figure at (IDS, VGS - VT). With width given, VGS - VT follows from it.
    Points without a match or a load come out as nan."""
    with np.errstate(invalid="ignore", divide="ignore"):
        return _evaluate(process, ids, vov, spec, width, cascode_width)


def _evaluate(process, ids, vov, spec, width, cascode_width):
    ids = np.asarray(ids, dtype=float)
    if width is not None:
        vov = process.vov_at_density(ids / width)
    ids, vov = np.broadcast_arrays(ids, np.asarray(vov, dtype=float))
    omega = spec.omega
    jw = 1j * omega

    out = {"ids": ids, "vov": vov}
    w = ids / process.at("j", vov) if width is None else np.full(ids.shape, float(width))
    one = device(process, w, vov)

    # the drawn gate feed's wiring joins M1's own capacitances
    one["cgs"] = one["cgs"] + spec.c_gate_source
    one["cgd"] = one["cgd"] + spec.c_gate_drain
    one["cgb"] = one["cgb"] + spec.c_gate_ground
    gm, cgs = one["gm"], one["cgs"]
    alpha, gamma = process.alpha(vov), process.gamma(vov)
    kappa = spec.kappa
    alpha_gd, alpha_db, alpha_sb = one["cgd"] / cgs, one["cdb"] / cgs, one["csb"] / cgs
    omega_t = gm / cgs

    # cascode: the worked example's 0.57 W, or 8-201 with no ratio, same current
    if cascode_width is not None:
        w_c = np.full(ids.shape, float(cascode_width))
    elif spec.cascode_ratio is not None:
        w_c = w * spec.cascode_ratio
    else:
        w_c = w * (alpha_db + alpha_gd) / (1 + alpha_sb)
    vov_c = process.vov_at_density(ids / w_c)
    two = device(process, w_c, vov_c)
    if spec.miller is not None:
        two["gm"] = gm / spec.miller - two["gmb"] - two["gds"]
    g_source = two["gm"] + two["gmb"] + two["gds"]
    c_middle = one["cdb"] + one["cgd"] + spec.c_mid + two["csb"] + two["cgs"]
    omega_c = g_source / c_middle
    miller = gm / (g_source + one["gds"]) if spec.miller is None else np.full(ids.shape, spec.miller)

    # output tank: Lload at its largest, the tuning MIM makes up the capacitance
    c_fixed = spec.c_mixer + spec.c_detector + spec.c_out_wiring
    if spec.l_load_max is None:
        c_tank = c_fixed + two["cdb"] + two["cgd"]
        l_load = 1 / (omega ** 2 * c_tank) * (1 + 1 / spec.q_load ** 2) ** -1
    else:
        l_load = np.full(ids.shape, spec.l_load_max)
    y_coil = inductor(omega, omega, l_load, spec.q_load)
    c_tank = -y_coil.imag / omega
    c_tune = c_tank - c_fixed - two["cdb"] - two["cgd"] if spec.l_load_max else np.zeros(ids.shape)
    stage = output_stage(spec, one, two, y_coil + jw * (c_fixed + np.maximum(c_tune, 0)))
    v_open, z_out_open = stage[..., 2, 0], stage[..., 2, 1]
    v_middle_open, z_transfer = stage[..., 0, 0], stage[..., 0, 1]

    r_nqs = 1 / (kappa * gm) if spec.nqs else np.zeros(ids.shape)
    r_gate = gate_resistance(spec, w, process.length)
    c_device = one["cgd"] + one["cgb"]
    source_conductance = one["gmb"] + one["gds"]
    c_shunt_book = spec.c_pad_side + spec.c_gate + c_device

    def drain_side(ls, v_middle):
        """M, the channel's feed into the source node, and M1's drain current over gm vgs.
        The drain current loses what gmb and gds take from the source node and what Cgd
        brings from the gate; M and the feed depend on each other, so iterate."""
        z_ls = 1j * omega * ls + omega * ls / spec.q_ls + spec.z_return(omega)
        z_source = 1 / (1 / z_ls + jw * one["csb"] + source_conductance)
        miller = np.ones(ids.shape, dtype=complex) if spec.miller is None else \
            np.full(ids.shape, spec.miller, dtype=complex)
        for _ in range(4):
            feed = gm - one["gds"] * miller
            v_source = z_source * (jw * cgs + feed)
            share = 1 - source_conductance * v_source / gm - jw * one["cgd"] * (1 + v_source) / gm
            if spec.miller is None:
                miller = -gm * share * v_middle
        return miller, feed, share

    # M follows RL through the cascode and Ls through the drain current, and RL follows
    # the match, so go round three times
    g_load = np.full(ids.shape, 1 / 200)
    for _ in range(3):
        # with RL at rf_out, a current -G v_out joins the drive there
        v_out = v_open / (1 + g_load * z_out_open)
        v_middle = v_middle_open - g_load * v_out * z_transfer

        def z_device(ls):
            miller, feed, _ = drain_side(ls, v_middle)
            return gate_impedance(omega, gm, cgs, 1 + miller * alpha_gd, ls, r_nqs, spec.q_ls,
                                  one["csb"], source_conductance, feed, spec.z_return(omega))

        def z_pad(ls):
            return core_impedance(omega, z_device(ls), c_device, r_gate, spec.c_gate, spec.rb,
                                  spec.c_block, spec.c_pad_side)

        ls, lg = solve_match(spec.rs, omega, z_pad, spec.q_lg, strict=spec.strict_match)
        chain = source_chain(spec, omega, lg, r_gate, c_device)
        zd = z_device(ls)
        zp = z_pad(ls)
        m_miller, _, t1 = drain_side(ls, v_middle)
        m = 1 + m_miller * alpha_gd
        rs_eq = zd.real
        power = np.abs(chain["v_back"]) ** 2 * zd.real / np.abs(chain["z_back"] + zd) ** 2
        efficiency = power * 4 * spec.rs
        pcc = efficiency * np.abs(t1) ** 2 * (omega_t / omega) ** 2 / (np.abs(m) ** 2 * rs_eq)

        # RL for the gain target: |v_out(G)| = |v_open / (1 + G z_out_open)|
        target = np.sqrt(spec.pvc / pcc)
        ratio = np.abs(v_open) / target
        x, magnitude = z_out_open.real, np.abs(z_out_open) ** 2
        g_load = (-x + np.sqrt(x ** 2 - magnitude * (1 - ratio ** 2))) / magnitude
        g_load = np.where(g_load > 0, g_load, np.nan)

    rl = 1 / g_load
    z_board = zp + omega * lg / spec.q_lg + jw * lg
    s11 = 20 * np.log10(np.abs((z_board - spec.rs) / (z_board + spec.rs)))
    rs_eq_approx = rs_eq_book(spec.rs, omega, omega_t, cgs, c_shunt_book, np.abs(m))
    rs_limit = rs_max(omega, cgs, c_shunt_book, np.abs(m))
    z_out = z_out_open / (1 + g_load * z_out_open)
    rp = np.abs(z_out)
    q_in, q_out = q_lna(omega, rs_eq, cgs, np.abs(m), rp, c_tank)

    # noise: the book's device terms behind the available gain of the input network
    terms = noise_terms(omega, omega_t, omega_c, gm, rs_eq, np.abs(m), np.abs(miller), spec.pvc,
                        alpha, gamma, process.delta, process.c, kappa)
    behind = {name: terms[name] / chain["available_g1"] for name in ("drain", "gate", "cascode")}
    behind["ls"] = (omega * ls / spec.q_ls + spec.z_return(omega).real) / (chain["available_g1"] * chain["z_back"].real)
    g_tank = y_coil.real
    terms = {"lg": 1 / chain["available_pad"] - 1,
             "rb": 1 / chain["available_gate"] - 1 / chain["available_pad"],
             "rgate": 1 / chain["available_g1"] - 1 / chain["available_gate"],
             **behind,
             "load": 4 * (g_load + g_tank) * rp ** 2 / spec.pvc}
    terms = {name: value * process.temperature / T0 for name, value in terms.items()}
    nf = 10 * np.log10(1 + sum(terms.values()))

    # The Theta law of 8-196 fails near threshold, so the transistor factor is the
    # characterised g1/|g3|, worst within the VT spread (the sweet spot does not hold over
    # corners), with the drain-swing term of 8-149 applied as a ratio.
    lam = process.lam
    x_worst = process.at("x_transistor", vov) * process.theta / (process.theta + lam * np.abs(miller))
    iip3 = iip3_dbm(x_worst, omega, cgs, np.abs(m), rs_eq) - 10 * np.log10(efficiency)

    feasible = (np.isfinite(ls) & (s11 <= spec.s11_max_db) & (lg <= spec.lg_max) & np.isfinite(rl) & (c_tune >= 0)
                & (nf <= spec.nf_max_db) & (iip3 >= spec.iip3_min_dbm)
                & (q_out <= spec.q_out_max) & (q_in + q_out <= spec.q_max))

    out.update(w=w, one=one, two=two, gm=gm, cgs=cgs, alpha=alpha, gamma=gamma, kappa=kappa,
               alpha_gd=alpha_gd, alpha_db=alpha_db, alpha_sb=alpha_sb, omega_t=omega_t,
               w_c=w_c, vov_c=vov_c, g_source=g_source, miller=miller, omega_c=omega_c,
               m=m, m_miller=m_miller, r_gate=r_gate, r_nqs=r_nqs, rs_eq=rs_eq, ls=ls, lg=lg,
               rs_eq_book=rs_eq_approx, rs_max=rs_limit, efficiency=efficiency, t1=t1, pcc=pcc,
               z_board=z_board, s11=s11,
               l_load=l_load, c_tank=c_tank, c_tune=c_tune, v_open=v_open,
               z_out_open=z_out_open, rl=rl, rp=rp, q_in=q_in, q_out=q_out, terms=terms,
               nf=nf, iip3=iip3, feasible=feasible)
    return out


def source_chain(spec, omega, lg, r_gate, c_device):
    """Thevenin equivalent of the source (1 V EMF) seen from the pad, the gate node and
    M1's gate, with the available gain to each."""
    jw = 1j * omega
    z = spec.rs + omega * lg / spec.q_lg + jw * lg
    v = 1 / z
    z = 1 / (1 / z + jw * spec.c_pad_side)
    v = v * z
    out = {"available_pad": np.abs(v) ** 2 * spec.rs / z.real}
    if math.isfinite(spec.c_block):
        z = z + 1 / (jw * spec.c_block)
    y = 1 / z + jw * spec.c_gate + 1 / spec.rb
    v, z = v / (z * y), 1 / y
    out["available_gate"] = np.abs(v) ** 2 * spec.rs / z.real
    z = z + r_gate
    out["available_g1"] = np.abs(v) ** 2 * spec.rs / z.real
    y = 1 / z + jw * c_device
    out["v_back"], out["z_back"] = v / (z * y), 1 / y
    return out


# nodal model of the core with its board, pad and load

NODES = ["board", "pad", "gate", "g1", "source", "middle", "cascode", "out"]


def network(spec, parts, frequency=None):
    """Nodal matrix at one frequency, without the source resistance, and the noise
    sources as (name, node, node, current PSD). Inductor losses stay at their f0 values,
    as in the lumped model."""
    omega0 = spec.omega
    omega = omega0 if frequency is None else 2 * math.pi * frequency
    jw = 1j * omega
    kt = BOLTZMANN * parts["temperature"]
    board, pad, gate, g1, source, middle, cascode, out = range(len(NODES))
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)
    noise = []

    def coil(name, a, b, inductance, q):
        admittance = inductor(omega, omega0, inductance, q)
        stamp(y, a, b, admittance)
        noise.append((name, a, b, 4 * kt * omega0 * inductance / q * abs(admittance) ** 2))

    def resistor(name, a, b, resistance):
        stamp(y, a, b, 1 / resistance)
        noise.append((name, a, b, 4 * kt / resistance))

    # input
    coil("lg", board, pad, parts["lg"], spec.q_lg)
    stamp(y, pad, None, jw * spec.c_pad_side)
    stamp(y, pad, gate, jw * spec.c_block)
    stamp(y, gate, None, jw * spec.c_gate)
    resistor("rb", gate, None, spec.rb)
    resistor("rgate", gate, g1, parts["r_gate"])

    # M1 and Ls
    stamp_transistor(y, middle, g1, source, parts["one"], jw)
    noise.append(("m1", middle, source, parts["one"]["sid"]))
    # Ls and gnd_rf's bond wire in series, one branch with the noise of both losses
    z_ls = 1 / inductor(omega, omega0, parts["ls"], spec.q_ls) + spec.z_return(omega)
    stamp(y, source, None, 1 / z_ls)
    r_ls = omega0 * parts["ls"] / spec.q_ls + spec.z_return(omega0).real
    noise.append(("ls", source, None, 4 * kt * r_ls / abs(z_ls) ** 2))
    stamp(y, middle, None, jw * spec.c_mid)

    # cascode and its gate
    stamp_transistor(y, out, cascode, middle, parts["two"], jw)
    noise.append(("m2", out, middle, parts["two"]["sid"]))
    stamp(y, cascode, None, jw * spec.c_decouple)
    resistor("cascode bias", cascode, None, spec.r_cascode_bias)

    # load
    resistor("rl", out, None, parts["rl"])
    coil("lload", out, None, parts["l_load"], spec.q_load)
    stamp(y, out, None, jw * (parts["c_tune"] + spec.c_mixer + spec.c_detector + spec.c_out_wiring))
    return y, noise


def analyse(spec, parts, frequency=None, noise=False):
    """Gain from the EMF, impedances into Lg and into the pad, and with noise=True the
    noise figure from the nodal noise sources (no induced gate noise)."""
    omega = spec.omega if frequency is None else 2 * math.pi * frequency
    y, sources = network(spec, parts, frequency)
    board, out = 0, len(NODES) - 1
    unit = np.eye(len(NODES))

    loaded = y.copy()
    loaded[board, board] += 1 / spec.rs
    v = np.linalg.solve(loaded, unit[board] / spec.rs)
    z_board = np.linalg.solve(y, unit[board])[board]
    z_lg = 1j * omega * parts["lg"] + spec.omega * parts["lg"] / spec.q_lg
    gain = 20 * math.log10(abs(v[out])) if abs(v[out]) > 0 else -math.inf
    result = {"gain": gain, "z_board": z_board, "z_pad": z_board - z_lg,
              "s11": 20 * math.log10(abs((z_board - spec.rs) / (z_board + spec.rs))),
              "v_middle": v[5], "v_out": v[out]}
    if noise:
        transfer = np.linalg.solve(loaded.T, unit[out])
        reference = abs(transfer[board]) ** 2 * 4 * BOLTZMANN * T0 / spec.rs
        terms = {}
        for name, a, b, density in sources:
            gain = transfer[a] - (transfer[b] if b is not None else 0)
            terms[name] = terms.get(name, 0.0) + abs(gain) ** 2 * density / reference
        result["noise_terms"] = terms
        result["nf"] = 10 * math.log10(1 + sum(terms.values()))
    return result


def nodal_match(spec, parts, ls_guess):
    """Ls where the board side of Lg sees RS in the nodal model, and the Lg for it."""
    def z_pad(ls):
        return analyse(spec, {**parts, "ls": ls})["z_pad"]

    def error(ls):
        z = z_pad(ls)
        return z.real - z.imag / spec.q_lg - spec.rs

    grid = np.linspace(0.3 * ls_guess, 2.5 * ls_guess, 45)
    values = [error(ls) for ls in grid]
    for index in range(len(grid) - 1):
        if values[index] < 0 <= values[index + 1]:
            ls = brentq(error, grid[index], grid[index + 1], xtol=1e-15)
            return ls, -z_pad(ls).imag / spec.omega
    if spec.strict_match:
        return math.nan, math.nan
    peak = int(np.clip(np.argmax(values), 1, len(grid) - 2))
    ls = minimize_scalar(lambda v: -error(v), bounds=(grid[peak - 1], grid[peak + 1]),
                         method="bounded", options={"xatol": 1e-14}).x
    return ls, -z_pad(ls).imag / spec.omega


def scalar(point):
    out = {}
    for key, value in point.items():
        if isinstance(value, dict):
            out[key] = scalar(value)
        elif isinstance(value, np.ndarray) and value.ndim == 0:
            out[key] = value.item()
        else:
            out[key] = value
    return out


def finish(process, spec, point):
    """Whole RL units and the tuning MIM of the point, sized on the nodal model, with
    the match solved again there."""
    omega = spec.omega
    parts = {"one": point["one"], "two": point["two"], "r_gate": point["r_gate"],
             "l_load": point["l_load"], "temperature": process.temperature,
             "ls": point["ls"], "lg": point["lg"], "rl": point["rl"], "c_tune": point["c_tune"]}
    at_formula = analyse(spec, parts)

    def settle(parts):
        for _ in range(2):
            ls, lg = nodal_match(spec, parts, parts["ls"])
            if not math.isfinite(ls):
                return None
            parts = {**parts, "ls": ls, "lg": lg}
            low, high = 0.6 * parts["c_tune"], 1.4 * parts["c_tune"] + 50e-15
            best = minimize_scalar(lambda c: -analyse(spec, {**parts, "c_tune": c})["gain"],
                                   bounds=(low, high), method="bounded", options={"xatol": 1e-17})
            parts = {**parts, "c_tune": best.x}
        side = round(process.mim_side(parts["c_tune"]), 1)
        parts = {**parts, "c_tune": process.mim(side, side), "tune_side": side}
        ls, lg = nodal_match(spec, parts, parts["ls"])
        return {**parts, "ls": ls, "lg": lg} if math.isfinite(ls) else None

    # whole units in parallel, alone or beside one series string of two to four units
    exact = process.r_unit / point["rl"]
    options = []
    for parallel in range(max(1, math.floor(exact) - 1), math.ceil(exact) + 2):
        for string in (0, 2, 3, 4):
            settled = settle({**parts, "rl": load_resistance_of(process, parallel, string)})
            if settled is None:
                continue
            gain = analyse(spec, settled)["gain"]
            options.append((abs(gain - spec.gain_db), parallel + string, (parallel, string), settled))
    if not options:
        return {"ok": False}
    _, _, load, parts = min(options, key=lambda option: option[:2])
    units = sum(load)

    result = analyse(spec, parts, noise=True)
    band = [analyse(spec, parts, frequency)["s11"] for frequency in np.linspace(1555e6, 1595e6, 9)]
    y_coil = inductor(omega, omega, parts["l_load"], spec.q_load)
    y, _ = network(spec, parts)
    z_out = np.linalg.inv(y + np.diag([1 / spec.rs] + [0] * (len(NODES) - 1)))[-1, -1]
    q_out = abs(z_out) * -y_coil.imag

    # the formula's gain with these RL units, from v_out(G) = v_open / (1 + G z_out_open)
    g_load = 1 / parts["rl"]
    v_out = point["v_open"] / (1 + g_load * point["z_out_open"])
    gain_formula = 10 * math.log10(point["pcc"] * abs(v_out) ** 2 / (4 * spec.rs))

    ok = (abs(result["gain"] - spec.gain_db) <= spec.gain_tolerance_db and parts["lg"] <= spec.lg_max
          and result["s11"] <= spec.s11_max_db
          and point["nf"] <= spec.nf_max_db and point["iip3"] >= spec.iip3_min_dbm
          and q_out <= spec.q_out_max and point["q_in"] + q_out <= spec.q_max)
    return dict(ok=ok, units=units, load=load, parts=parts, nodal=result, s11_band=max(band), q_out=q_out,
                gain_at_formula=at_formula["gain"], gain_formula=gain_formula)


def load_resistance_of(process, parallel, string=0):
    """RL of whole res_high_po units: parallel ones, and a series string of units beside them."""
    conductance = parallel / process.r_unit + (1 / (string * process.r_unit) if string else 0.0)
    return 1 / conductance


def describe_load(load):
    parallel, string = load
    text = f"{parallel} res_high_po units in parallel"
    return text + (f" with a string of {string} beside them" if string else "")


def design(process, spec, ids=None, vov=None, current=None, fingers=None):
    """The least current that meets the targets once M1 and M2 are whole fingers and RL
    whole resistor units. With current given, the least NF at that current instead, and with
    fingers given as well, M1 of exactly that many fingers at that current."""
    if fingers is not None:
        return fixed_point(process, spec, current, fingers)
    if ids is None:
        ids = np.arange(0.5e-3, 8.0001e-3, 0.05e-3)
    if vov is None:
        vov = np.linspace(max(process.vov[0], -0.15), min(process.vov[-1], 0.3), 151)
    grid_ids, grid_vov = np.meshgrid(ids, vov)
    plane = evaluate(process, grid_ids, grid_vov, spec)
    feasible = plane["feasible"].copy()
    if current is not None:
        feasible &= np.isclose(plane["ids"], plane["ids"].flat[np.argmin(np.abs(ids - current))])

    while feasible.any():
        best = least_current(plane["ids"], feasible, tie=plane["nf"])
        feasible[best] = False
        current_here = float(plane["ids"][best])
        fingers = max(1, round(float(plane["w"][best]) / spec.finger))
        fingers_c = max(1, round(float(plane["w_c"][best]) / spec.finger))
        point = scalar(evaluate(process, np.array(current_here), None, spec,
                                width=fingers * spec.finger, cascode_width=fingers_c * spec.finger))
        if not point["feasible"]:
            continue
        result = finish(process, spec, point)
        if result["ok"]:
            return plane, point, result
    raise ValueError("no point meets the targets")


def fixed_point(process, spec, current, fingers):
    """The match, RL and tuning MIM of M1 held at a drawn width, with its cascode at the
    worked example's ratio. Fails if the point misses a target."""
    if current is None:
        raise ValueError("a fixed number of fingers needs a current")
    fingers_c = max(1, round(fingers * spec.cascode_ratio))
    point = scalar(evaluate(process, np.array(current), None, spec,
                            width=fingers * spec.finger, cascode_width=fingers_c * spec.finger))
    result = finish(process, spec, point)
    if not result["ok"]:
        raise ValueError(f"M1 of {fingers} fingers at {current * 1e3:.3g} mA misses a target")
    plane = evaluate(process, *np.meshgrid(np.arange(0.5e-3, 8.0001e-3, 0.05e-3),
                                           np.linspace(max(process.vov[0], -0.15), min(process.vov[-1], 0.3), 151)),
                     spec)
    return plane, point, result


# report, point file and figure

def report(process, spec, point, result):
    omega = spec.omega
    p = point
    parts = result["parts"]
    nodal = result["nodal"]
    vov = p["vov"]
    q_book = noise_q()
    w_book = power_constrained_width(omega, process.length, process.cox, spec.rs)
    q_here = noise_q(process.gamma(vov), process.delta, process.c)
    w_here = power_constrained_width(omega, process.length, process.cox, spec.rs, q_here)

    # the Theta law counts overdrive from its own VT
    vth = float(np.interp(vov, process.vov, process.vth))
    x_law = transistor_x_book(vov + vth - process.vt_fit, process.theta, process.lam, abs(p["miller"]))
    iip3_law = iip3_dbm(x_law, omega, p["cgs"], abs(p["m"]), p["rs_eq"]) - 10 * math.log10(p["efficiency"])

    fingers = round(p["w"] / spec.finger)
    fingers_c = round(p["w_c"] / spec.finger)
    block = math.sqrt(spec.c_block / process.mim_area) - process.mim_edge
    decouple = math.sqrt(spec.c_decouple / process.mim_area) - process.mim_edge
    terms = ", ".join(f"{name} {value:.3f}" for name, value in p["terms"].items())
    nodal_terms = ", ".join(f"{name} {value:.3f}" for name, value in nodal["noise_terms"].items())
    vgs = float(process.gate_voltage(vov))

    lines = [
        f"Process (tt, 27 C, VDS {process.vds:.2f} V, at the chosen VGS - VT)",
        f"  Cox                    {process.cox * 1e3:9.3f} fF/um^2",
        f"  Theta                  {process.theta:9.3f} 1/V (8-83, VT {process.vt_fit:.3f} V, "
        f"K {process.k_prime * 1e6:.0f} uA/V^2)",
        f"  Lambda                 {process.lam:9.3f} 1/V",
        f"  alpha = gm/gd0         {p['alpha']:9.3f}",
        f"  gamma                  {p['gamma']:9.3f}",
        f"  kappa                  {p['kappa']:9.3f} (table 8-1)",
        f"  delta, |c|             {process.delta:9.3f}  {process.c:.2f} (textbook short-channel values)",
        f"  alpha_gd, _db, _sb     {p['alpha_gd']:9.3f}  {p['alpha_db']:.3f}  {p['alpha_sb']:.3f}",
        f"  fT                     {p['omega_t'] / 2 / math.pi / 1e9:9.2f} GHz",
        f"  res_high_po units      {process.r_unit:9.1f} ohm (W 1.41 L 4 um), {process.r_feed:.0f} ohm "
        f"(W 0.35 L 20 um)",
        f"  MIM                    {process.mim_area * 1e15:9.3f} fF/um^2, edge {process.mim_edge:.2f} um",
        f"  W of 8-122             {w_book * 1e6:9.0f} um (Q {q_book:.2f} of 8-123; here gamma gives "
        f"Q {q_here:.2f}, W {w_here * 1e6:.0f} um)",
        "",
        "Chosen point",
        f"  IDS                    {p['ids'] * 1e3:9.3f} mA",
        f"  VGS - VT, VGS          {vov * 1e3:9.1f} mV  {vgs:.3f} V (VSB 0, VDS {process.vds:.2f} V)",
        f"  M1                     {p['w'] * 1e6:9.1f} um ({fingers} fingers of {spec.finger * 1e6:.0f} um, "
        f"L {process.length * 1e6:.2f} um)",
        f"  M2                     {p['w_c'] * 1e6:9.1f} um ({fingers_c} fingers, VGS - VT "
        f"{p['vov_c'] * 1e3:.0f} mV)",
        f"  gate resistance        {p['r_gate']:9.2f} ohm (fingers contacted at both ends, "
        f"{spec.poly_sheet:.1f} ohm/sq, {spec.poly_contact:.0f} ohm a contact)",
        f"  Cgs, Cgd, Cgb          {p['cgs'] * 1e15:9.1f}  {p['one']['cgd'] * 1e15:.1f}  "
        f"{p['one']['cgb'] * 1e15:.1f} fF",
        f"  gm                     {p['gm'] * 1e3:9.2f} mS",
        f"  M, 1 + M alpha_gd      {abs(p['m_miller']):9.3f}  {abs(p['m']):.3f}",
        f"  Ls                     {parts['ls'] * 1e9:9.3f} nH (formula {p['ls'] * 1e9:.3f} nH)",
        f"  Lg                     {parts['lg'] * 1e9:9.3f} nH (formula {p['lg'] * 1e9:.3f} nH)",
        f"  CB                     {spec.c_block * 1e12:9.3f} pF (cap_mim_m3_1 {block:.1f} x {block:.1f} um)",
        f"  RB                     {spec.rb / 1e3:9.1f} kohm (two res_high_po W 0.35 L 20 um in series)",
        f"  cascode gate MIM       {spec.c_decouple * 1e12:9.3f} pF ({decouple:.1f} x {decouple:.1f} um, "
        f"{1 / (omega * spec.c_decouple):.1f} ohm)",
        f"  RL                     {describe_load(result['load'])} "
        f"({parts['rl']:.1f} ohm; formula {p['rl']:.1f} ohm)",
        f"  Lload                  {parts['l_load'] * 1e9:9.2f} nH",
        f"  tuning MIM             {parts['c_tune'] * 1e15:9.1f} fF ({parts['tune_side']:.1f} x "
        f"{parts['tune_side']:.1f} um; formula {p['c_tune'] * 1e15:.1f} fF)",
        f"  RS,eq                  {p['rs_eq']:9.1f} ohm (8-190 gives {p['rs_eq_book']:.1f}, "
        f"RS,max {p['rs_max']:.1f})",
        f"  Z at the pad           {nodal['z_pad'].real:9.1f} {nodal['z_pad'].imag:+.1f}j ohm",
        f"  S11                    {nodal['s11']:9.1f} dB (worst {result['s11_band']:.1f} dB, 1555 to 1595 MHz)",
        f"  Q in, out              {p['q_in']:9.2f}  {result['q_out']:.2f} (output bound {spec.q_out_max:.2f})",
        f"  gain from EMF          {nodal['gain']:9.2f} dB (formula {result['gain_formula']:.2f} dB "
        f"with these units)",
        f"  NF                     {p['nf']:9.2f} dB (nodal, no induced gate noise, {nodal['nf']:.2f} dB)",
        f"  IIP3                   {p['iip3']:9.2f} dBm (Theta law {iip3_law:.2f} dBm)",
        f"  F - 1                  {terms}",
        f"  F - 1, nodal           {nodal_terms}",
        f"  formula against nodal  the nodal model gives {result['gain_at_formula']:.2f} dB with the "
        f"formula's Ls, Lg, RL and MIM (target {spec.gain_db:.2f} dB)",
    ]
    return "\n".join(lines)


def write_point(path, process, spec, point, result):
    parts = result["parts"]
    block = math.sqrt(spec.c_block / process.mim_area) - process.mim_edge
    decouple = math.sqrt(spec.c_decouple / process.mim_area) - process.mim_edge
    values = {
        "ids": point["ids"], "vds1": process.vds,
        "w1": round(point["w"] * 1e6, 3), "nf1": round(point["w"] / spec.finger),
        "w2": round(point["w_c"] * 1e6, 3), "nf2": round(point["w_c"] / spec.finger),
        "rg": round(point["r_gate"], 4), "cb_side": round(block, 2), "cdec_side": round(decouple, 2),
        "tune_side": parts["tune_side"], "ls": parts["ls"], "lg": parts["lg"], "lload": parts["l_load"],
        "c_gate": spec.c_gate, "c_mid": spec.c_mid, "c_out": spec.c_out_wiring,
        "c_esd": spec.c_esd, "l_return": spec.l_return, "c_g1": spec.c_gate_ground,
        "c_g1_source": spec.c_gate_source, "c_g1_drain": spec.c_gate_drain, "c_bottom": spec.c_bottom,
        "gain_script": round(result["nodal"]["gain"], 3), "nf_script": round(point["nf"], 3),
    }
    lines = ["* Contour point from design/contour.py, included by design/contour_check.sp"]
    lines += [f".param {name} = {value:.6g}" for name, value in values.items()]
    lines += [f".csparam {name} = {{{name}}}" for name in ("ids", "vds1", "gain_script", "nf_script")]
    parallel, string = result["load"]
    nodes = ["top"] + [f"string{index}" for index in range(1, string)] + ["bottom"]
    lines += ["", ".subckt load_bank top bottom body"]
    lines += [f"xr{index} top bottom body sky130_fd_pr__res_high_po w=1.41 l=4"
              for index in range(1, parallel + 1)]
    lines += [f"xs{index} {nodes[index - 1]} {nodes[index]} body sky130_fd_pr__res_high_po w=1.41 l=4"
              for index in range(1, string + 1)]
    lines += [".ends", ""]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def plot(path, plane, point, result, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ids = plane["ids"] * 1e3
    vov = plane["vov"] * 1e3
    figure, axes = plt.subplots(1, 2, figsize=(11, 5.0), sharey=True)

    def labelled(axis, values, levels, colour, fmt):
        with np.errstate(invalid="ignore"):
            lines = axis.contour(ids, vov, values, levels=levels, colors=colour, linewidths=1)
        axis.clabel(lines, fmt=fmt, fontsize=7)

    left, right = axes
    left.contourf(ids, vov, ~plane["feasible"], levels=[0.5, 1.5], colors="0.88")
    labelled(left, plane["nf"], [1.0, 1.5, 2.0, 2.5, 3.0], "tab:blue", "%.2g dB")
    labelled(left, plane["iip3"], [-14, -12, -11, -10, -8], "tab:red", "%.0f dBm")
    units = result["units"]
    with np.errstate(invalid="ignore", divide="ignore"):
        v_out = plane["v_open"] / (1 + plane["z_out_open"] / result["parts"]["rl"])
        gain = 10 * np.log10(plane["pcc"] * np.abs(v_out) ** 2 / (4 * spec.rs))
    labelled(left, gain, [14, 15.5, 17], "tab:green", "%.1f dB")
    left.set_title(f"NF (blue), IIP3 (red), gain with RL of {units} units (green); grey: a target missed",
                   fontsize=8)

    with np.errstate(invalid="ignore"):
        unmatched = ~(plane["s11"] <= spec.s11_max_db)
    right.contourf(ids, vov, unmatched, levels=[0.5, 1.5], colors="0.88")
    labelled(right, plane["rl"], [150, 200, 300, 500], "tab:green", "RL %.0f")
    labelled(right, plane["lg"] * 1e9, [10, 15, 20, 25], "tab:purple", "Lg %.0f nH")
    labelled(right, plane["rs_eq"], [150, 250, 400], "tab:brown", "RS,eq %.0f")
    labelled(right, plane["q_out"], [spec.q_out_max], "tab:orange", "Qout %.2f")
    right.set_title(f"RL for {spec.gain_db:.1f} dB, Lg, RS,eq, output Q; grey: S11 above {spec.s11_max_db:.0f} dB",
                    fontsize=8)

    for axis in axes:
        axis.plot(point["ids"] * 1e3, point["vov"] * 1e3, "k*", markersize=11)
        axis.set_xlabel("IDS (mA)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VGS - VT (mV)")
    figure.suptitle("design/contour.py: the contour method's equations on the nfet_01v8 characterisation "
                    "(tt, 27 C), not a circuit simulation", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="saved output of characterise.sp (default: run the deck)")
    parser.add_argument("--gain", type=float, default=Spec.gain_db, help="voltage gain from the source EMF, dB")
    parser.add_argument("--nf", type=float, default=2.5, help="noise figure limit, dB")
    parser.add_argument("--iip3", type=float, default=-11.0, help="IIP3 limit, dBm")
    parser.add_argument("--ids", type=float, help="design at this current, A, instead of the least")
    parser.add_argument("--fingers", type=int, help="with --ids, hold M1 at this many 2 um fingers")
    parser.add_argument("--plot", default=FIGURE, help="figure path, or 'none'")
    parser.add_argument("--point", help="write the point's .param file for contour_check.sp here")
    args = parser.parse_args(argv)

    if args.params:
        with open(args.params) as handle:
            text = handle.read()
    else:
        text = run_characterisation()
    process = Process(*parse_characterisation(text))

    spec = product_spec(process, gain_db=args.gain, nf_max_db=args.nf, iip3_min_dbm=args.iip3)
    plane, point, result = design(process, spec, current=args.ids, fingers=args.fingers)
    print(report(process, spec, point, result))
    if args.point:
        write_point(args.point, process, spec, point, result)
        print(f"point: {os.path.relpath(args.point)}")
    if args.plot and args.plot != "none":
        plot(args.plot, plane, point, result, spec)
        print(f"figure: {os.path.relpath(args.plot)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
