# ==============================================================================
# equations.py  ·  the reference paper's loop equations, Eqs. 4 to 29
# ==============================================================================
# Equation numbers are those of "A Dual Frequency Compensation Technique to
# Improve Stability and Transient Response for a Three Stage Low-Drop-Out Linear
# Regulator", section 3.2. Poles and zeros are s-plane locations in rad/s.

import math
from functools import reduce

import control
import numpy as np
from scipy import optimize

# SG13G2 Process Specification, section 2.5 (HV-PMOS), CMILLERPHV, in F/m
MILLER_HV_PMOS = {
    "low":     0.32e-9,
    "typical": 0.35e-9,
    "high":    0.38e-9,
}


class EquationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameter mapping
# ------------------------------------------------------------------------------

def operating_point(params, iload):
    """Top-level figures merged with those of one load."""
    for key, figures in params["loads"].items():
        if math.isclose(float(key), iload, rel_tol=1e-9, abs_tol=1e-12):
            merged = {name: value for name, value in params.items() if name != "loads"}
            merged.update(figures)
            return merged
    raise EquationError(f"the mapping holds no load of {iload * 1e3:g} mA")


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


def _positive(p, *names):
    for name in names:
        if not p[name] > 0:
            raise EquationError(f"{name} = {p[name]!r} must be positive")


# ------------------------------------------------------------------------------
# Gain, resistances and capacitances
# ------------------------------------------------------------------------------

def feedback_factor(p):
    return p["r_fb2"] / (p["r_fb1"] + p["r_fb2"])                           # Eq. 4


def first_stage_resistance(r_o1, r_o2, r_cmfb):
    """R_O1,EA from its three parts; the mapping's r_o1 is this whole."""
    return parallel(r_o1, r_o2, r_cmfb)                                      # Eq. 5


def output_resistance(p):
    """R_O, with the pass block's other conductance (bleeder, replica) in r_o,P."""
    r_o_pass = 1.0 / (p["gds_p"] + p["g_out"])
    return parallel(r_o_pass, p["r_fb1"] + p["r_fb2"], p["r_l"])            # Eq. 6


def rhp_zero(p):
    return p["gm_p"] / p["c_gd_p"]                                           # Eq. 7


def output_capacitance(p):
    return p["c_l"] + p["c_db_p"]                                            # C_O below Eq. 10


def gate_capacitance(p):
    """C_G,P, with the mapping's c_g (core, Cgs,P and wiring) as C_O2,EA."""
    return p["c_g"] + p["c_gd_p"]                                            # C_G,P below Eq. 10


def dc_gain(p):
    """H_0,c, negative as the paper writes it for v_fb/v_ref."""
    return -(feedback_factor(p) * p["gm1"] * p["gm3"] * p["gm_p"]
             * p["r_o1"] * p["r_g"] * output_resistance(p))                  # Eq. 12


def gate_resistance(r_o6, r_o10, gm8, r_o8):
    """R_G,P from its three parts; the mapping's r_g is this whole, measured."""
    return parallel(r_o6, r_o10, gm8 * r_o8 ** 2)                            # Eq. 13


# ------------------------------------------------------------------------------
# Compensation zeros and poles
# ------------------------------------------------------------------------------

def branch_time_constants(p):
    """CC·(RC + 1/gm_d) of branches A and B, the bias diode in series with RC."""
    tau_a = p["c_c_a"] * (p["r_c_a"] + 1.0 / p["gm_da"])
    tau_b = p["c_c_b"] * (p["r_c_b"] + 1.0 / p["gm_db"])
    return tau_a, tau_b


def time_constant(p):
    """RC·CC of the paper's forms."""
    # The paper takes RC1 = RC2 and CC1 = CC2; this design draws two branches
    # near 4:1 instead, so the paper's RC·CC is branch A's, and drawn_zeros
    # gives the two zeros the branches actually place.
    return branch_time_constants(p)[0]


def lhp_zeros(p):
    rc_cc = time_constant(p)
    z1 = -1.0 / rc_cc                                                        # Eq. 14
    z2 = -4.0 / rc_cc                                                        # Eq. 15
    return z1, z2


def drawn_zeros(p):
    """The zeros of branches A and B, -1/(CC·(RC + 1/gm_d)) each."""
    tau_a, tau_b = branch_time_constants(p)
    return -1.0 / tau_a, -1.0 / tau_b


def _miller(p):
    return (p["gm10"] + p["gm8"]) * time_constant(p) + p["c_gd_p"]


def dominant_pole(p):
    return -4.0 / (p["r_g"] * p["gm_p"] * output_resistance(p) * _miller(p))  # Eq. 16


def coefficients(p):
    """a1 to a4 of Eq. 11's denominator after the dominant pole."""
    rc_cc = time_constant(p)
    gate = p["r_g"] * gate_capacitance(p)
    load = output_resistance(p) * (output_capacitance(p) + p["c_c_a"] + p["c_c_b"]
                                   + p["c_gd_p"])
    inputs = p["c_i1"] / p["gm7"] + p["c_i2"] / p["gm9"]

    a1 = p["r_g"] * p["gm_p"] * output_resistance(p) * _miller(p) / 4     # Eq. 17
    a2 = rc_cc ** 2 / 4 + gate * load + rc_cc / 2 * (gate + load)           # Eq. 18
    a3 = rc_cc ** 2 / 4 * (gate + load) + gate * load * rc_cc / 2           # Eq. 19
    a4 = (rc_cc ** 2 / 4 * inputs * gate
          + rc_cc ** 2 / 4 * inputs * load
          + rc_cc ** 2 / 4 * gate * load)                                    # Eq. 20
    return a1, a2, a3, a4


def first_stage_pole(p):
    return -1.0 / (p["r_o1"] * p["c_o1"])                                    # Eq. 21


def complex_pair(a1, a2, a3):
    """p2, p3, omega_0, zeta, Q and omega_r of the quadratic factor of Eq. 11.

    omega_r is None when zeta >= 1/sqrt(2), where the pair has no resonant peak.
    """
    if not (a1 > 0 and a3 > 0):
        raise EquationError("a1 and a3 must be positive for a corner frequency")
    omega_0 = math.sqrt(a1 / a3)                                             # Eq. 23
    zeta = a2 * omega_0 / (2 * a1)                                           # Eq. 24

    # Eq. 22 prints -zeta·omega; the real part is -zeta·omega_0
    spread = omega_0 * np.sqrt(complex(1 - zeta ** 2))
    p2 = -zeta * omega_0 + 1j * spread                                       # Eq. 22
    p3 = -zeta * omega_0 - 1j * spread                                       # Eq. 22

    omega_r = omega_0 * math.sqrt(1 - 2 * zeta ** 2) if zeta ** 2 < 0.5 else None  # Eq. 25
    quality = 1 / (2 * zeta) if zeta else math.inf
    return {"p2": p2, "p3": p3, "omega_0": omega_0, "zeta": zeta, "q": quality,
            "omega_r": omega_r}


def fourth_pole(a3, a4):
    return -a3 / a4                                                          # p4 below Eq. 25


def poles_and_zeros(p):
    """Every pole, zero and coefficient of Eq. 11 at one operating point."""
    _positive(p, "r_g", "gm_p", "c_gd_p", "r_o1", "c_o1")
    a1, a2, a3, a4 = coefficients(p)
    z1, z2 = lhp_zeros(p)
    figures = {"z_rhp": rhp_zero(p), "z1": z1, "z2": z2, "p_d": dominant_pole(p),
               "p4": fourth_pole(a3, a4), "p5": first_stage_pole(p),
               "a1": a1, "a2": a2, "a3": a3, "a4": a4}
    figures.update(complex_pair(a1, a2, a3))
    return figures


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def loop_gain(p):
    """Eq. 11 as a control.TransferFunction, with |H_0,c| as its DC gain."""
    f = poles_and_zeros(p)

    # Eq. 11 prints 1 + s/z_RHP, but z_RHP = gm_P/C_gd,P is a right half-plane
    # zero that Eq. 28 counts as a lag, so its factor is 1 - s/z_RHP
    numerator = [
        [-1 / f["z_rhp"], 1],
        [-1 / f["z1"], 1],
        [-1 / f["z2"], 1],
    ]
    denominator = [
        [-1 / f["p_d"], 1],
        [f["a3"] / f["a1"], f["a2"] / f["a1"], 1],
        [f["a4"] / f["a3"], 1],
        [-1 / f["p5"], 1],
    ]

    # the loop gain is -H_0,c, so negative feedback reads 0 degrees at DC
    gain = abs(dc_gain(p))                                                   # Eq. 11
    return control.TransferFunction(gain * reduce(np.polymul, numerator),
                                    reduce(np.polymul, denominator))


def unity_gain_frequency(p, points_per_decade=50):
    """omega_UGF of Eq. 11 in rad/s, where |T| first falls through unity."""
    transfer = loop_gain(p)
    f = poles_and_zeros(p)
    if abs(dc_gain(p)) <= 1:
        raise EquationError("DC loop gain is not above unity")

    # coarse scan, then the first fall refined
    corners = [abs(f[name]) for name in ("z_rhp", "z1", "z2", "p_d", "p4", "p5", "omega_0")]
    low, high = abs(f["p_d"]) / 10, 1e3 * max(corners)
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    omega = np.geomspace(low, high, count)
    level = np.log(np.abs(transfer(1j * omega)))

    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(falls) == 0:
        raise EquationError("loop gain never falls through unity")
    k = falls[0]
    return optimize.brentq(lambda w: math.log(abs(transfer(1j * w))),
                           omega[k], omega[k + 1], rtol=1e-12, maxiter=200)


def _atan(ratio):
    return math.degrees(math.atan(ratio))


def pair_phase(omega, omega_0, zeta):
    """Phase in degrees of 1/(1 + 2·zeta·s/omega_0 + s^2/omega_0^2) at s = j·omega."""
    # atan2 on the factor itself runs continuously from 0 to -180 degrees, and
    # to +180 when zeta < 0 (pair in the right half-plane)
    x = omega / omega_0
    return -math.degrees(math.atan2(2 * zeta * x, 1 - x * x))


def phase_margin_eq28(p, omega_ugf=None):
    """Eq. 28 in degrees at omega_ugf (rad/s), by default Eq. 11's own."""
    if omega_ugf is None:
        omega_ugf = unity_gain_frequency(p)
    f = poles_and_zeros(p)
    w = omega_ugf

    # Eq. 28's pair term atan(Q·(w/w0 - w0/w)) is the pair's lag less 90
    # degrees; it is taken from pair_phase, since the bare atan jumps by 180
    # degrees at DC when zeta < 0
    pair = -pair_phase(w, f["omega_0"], f["zeta"]) - 90

    return (90.0
            - _atan(w / f["z_rhp"])
            + _atan(w / -f["z1"])
            + _atan(w / -f["z2"])
            - _atan(w / -f["p_d"])
            - pair
            - _atan(w / -f["p4"])
            - _atan(w / -f["p5"]))                                           # Eq. 28


def phase_margin_eq29(p, omega_ugf=None):
    """Eq. 29 in degrees, which drops the dominant pole's 90 degrees."""
    if omega_ugf is None:
        omega_ugf = unity_gain_frequency(p)
    f_ugf = omega_ugf / (2 * math.pi)
    rc_cc = time_constant(p)
    return (90.0
            + _atan(2 * math.pi * f_ugf * rc_cc)
            + _atan(math.pi * f_ugf * rc_cc / 2))                            # Eq. 29


def least_margin_eq28(params):
    """Least Eq. 28 phase margin over the mapping's loads, and that load."""
    margins = [(phase_margin_eq28(operating_point(params, float(iload))), float(iload))
               for iload in params["loads"]]
    if not margins:
        raise EquationError("the mapping holds no load")
    return min(margins)


# ------------------------------------------------------------------------------
# Pass width: Eq. 26 closed form
# ------------------------------------------------------------------------------

def width_bound(c_o, c_c_tot, c_gs_ov, c_gd_ov):
    """Least pass width in m from overlap capacitances per width in F/m."""
    denominator = 20 * c_gs_ov - c_gd_ov
    if not denominator > 0:
        raise EquationError("20·C_gs,ov - C_gd,ov is not positive, so Eq. 26 gives no bound")
    return (c_o + c_c_tot) / denominator                                     # Eq. 26


def width_bound_process(p, figure="typical"):
    """Eq. 26 with the Process Specification's HV-PMOS Miller figure."""
    # one Miller figure for both sides, as the paper sets C_gd,ov = C_gs,ov
    miller = MILLER_HV_PMOS[figure]
    return width_bound(output_capacitance(p), p["c_c_a"] + p["c_c_b"], miller, miller)


def width_bound_model(p):
    """Eq. 26 with the compact model's overlap per width at the corner."""
    return width_bound(output_capacitance(p), p["c_c_a"] + p["c_c_b"],
                       p["c_ov_gs"], p["c_ov_gd"])


# ------------------------------------------------------------------------------
# Pass width: the cubic behind Eq. 26
# ------------------------------------------------------------------------------

def cardan_roots(a, b, c, d):
    """Roots of a·s^3 + b·s^2 + c·s + d by Cardan's method, real roots first."""
    if a == 0:
        raise EquationError("leading coefficient is zero, so this is no cubic")

    # monic form
    b, c, d = b / a, c / a, d / a

    # the loop's coefficients span some thirty decades, so s = scale·x first
    scale = max(abs(b), math.sqrt(abs(c)), abs(d) ** (1 / 3))
    if scale == 0:
        return np.zeros(3, dtype=complex)
    b, c, d = b / scale, c / scale ** 2, d / scale ** 3

    # depressed cubic t^3 + P·t + Q with x = t - b/3
    shift = b / 3
    depressed_p = c - b * b / 3
    depressed_q = 2 * b ** 3 / 27 - b * c / 3 + d
    discriminant = (depressed_q / 2) ** 2 + (depressed_p / 3) ** 3

    # one real root and a complex pair
    if discriminant > 0:
        # u takes the sign of -Q, so that u and v do not cancel
        u = np.cbrt(-depressed_q / 2 - math.copysign(math.sqrt(discriminant), depressed_q))
        v = -depressed_p / (3 * u)
        pair = complex(-(u + v) / 2, math.sqrt(3) / 2 * abs(u - v))
        roots = [u + v, pair, pair.conjugate()]
    elif discriminant < 0:
        # three real roots: trigonometric form
        radius = 2 * math.sqrt(-depressed_p / 3)
        cosine = 3 * depressed_q / (depressed_p * radius)
        angle = math.acos(min(1.0, max(-1.0, cosine))) / 3
        roots = sorted((radius * math.cos(angle - 2 * math.pi * k / 3) for k in range(3)),
                       key=lambda t: abs(t - shift))
    elif depressed_p == 0:
        roots = [0.0, 0.0, 0.0]
    else:
        roots = [3 * depressed_q / depressed_p] + 2 * [-3 * depressed_q / (2 * depressed_p)]

    return scale * (np.array(roots, dtype=complex) - shift)


def cubic_poles(p):
    """p2, p3 and p4 as roots of a4·s^3 + a3·s^2 + a2·s + a1, by Cardan's method.

    With one real root it is p4 and p2, p3 the pair; with three real roots
    p4 is the one of largest magnitude.
    """
    a1, a2, a3, a4 = coefficients(p)
    roots = cardan_roots(a4, a3, a2, a1)
    if abs(roots[1].imag) > 0:
        return roots[1], roots[2], roots[0]
    roots = sorted(roots, key=abs)
    return roots[0], roots[1], roots[2]


def routh_margin(a1, a2, a3, a4):
    """1 - a1·a4/(a2·a3), positive when every root lies in the left half-plane."""
    if not all(a > 0 for a in (a1, a2, a3, a4)):
        return -math.inf
    return 1 - a1 * a4 / (a2 * a3)                                           # Routh-Hurwitz


def scaled_to_width(p, width):
    """The mapping with the pass device's capacitances scaled to a width."""
    # gm_p and gds_p stay as at the drawn width: at 0 and 1 mA, where the bound
    # binds, the pass device is in weak inversion, and gm_p = I/(n·VT) there
    # does not depend on W
    if not p["c_g"] >= p["c_gs_p"]:
        raise EquationError("c_g must hold the pass device's c_gs_p")
    ratio = width / p["w_pass"]
    scaled = dict(p)
    scaled["w_pass"] = width
    for name in ("c_gs_p", "c_gd_p", "c_db_p"):
        scaled[name] = p[name] * ratio
    scaled["c_g"] = p["c_g"] + p["c_gs_p"] * (ratio - 1)
    if "c_o" in p:
        scaled["c_o"] = p["c_o"] + p["c_db_p"] * (ratio - 1)
    return scaled


def _pair_margin(p):
    roots = cubic_poles(p)
    return -max(root.real for root in roots) / max(abs(root) for root in roots)


def _routh_margin(p):
    return routh_margin(*coefficients(p))


def _least_width(p, margin, low, high, points):
    low = p["w_pass"] / 100 if low is None else low
    high = p["w_pass"] * 100 if high is None else high

    # margin over a grid of widths
    widths = np.geomspace(low, high, points)
    margins = np.array([margin(scaled_to_width(p, w)) for w in widths])

    # last crossing into the left half-plane
    if margins[-1] <= 0:
        raise EquationError(f"complex pair is not in the left half-plane at {high * 1e3:g} mm")
    unstable = np.nonzero(margins <= 0)[0]
    if len(unstable) == 0:
        return None
    k = unstable[-1]
    return optimize.brentq(lambda w: margin(scaled_to_width(p, w)),
                           widths[k], widths[k + 1], rtol=1e-10, maxiter=200)


def least_pass_width(p, low=None, high=None, points=241):
    """Least pass width in m above which the cubic's complex pair stays in the left half-plane.

    Searched from low to high (by default the drawn width over and times 100);
    None when the pair is in the left half-plane across the whole range.
    """
    return _least_width(p, _pair_margin, low, high, points)


def least_pass_width_routh(p, low=None, high=None, points=241):
    """The same width from the Routh-Hurwitz condition a2·a3 > a1·a4."""
    return _least_width(p, _routh_margin, low, high, points)


def widest_bound(params, loads=(0.0, 1e-3)):
    """Largest least_pass_width over the given loads, and that load."""
    bounds = [(least_pass_width(operating_point(params, iload)), iload) for iload in loads]
    bounds = [(width, iload) for width, iload in bounds if width is not None]
    return max(bounds) if bounds else (None, None)
