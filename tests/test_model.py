# ==============================================================================
# test_model.py  ·  the paper's equations and the model's extractors
# ==============================================================================

import copy
import math
import os
import sys

import control
import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import measure  # noqa: E402
from known import two_pole_answer  # noqa: E402
import model_params  # noqa: E402
from model import equations  # noqa: E402

LOADS = (0.0, 1e-3, 10e-3, 50e-3)


def point(iload):
    return equations.operating_point(model_params.design(), iload)


# ------------------------------------------------------------------------------
# Known systems
# ------------------------------------------------------------------------------

def two_pole(gain, f1, f2, points_per_decade=100):
    """A two-pole loop gain on a log grid, evaluated as the model does."""
    transfer = control.TransferFunction([gain], np.polymul([1 / (2 * math.pi * f1), 1],
                                                           [1 / (2 * math.pi * f2), 1]))
    freq = np.logspace(0, 10, 10 * points_per_decade + 1)
    return freq, transfer(2j * math.pi * freq)


def first_order_supply(h0, fz, points_per_decade=100):
    """Supply gain h0·(1 + s/wz) from 10 Hz to 100 MHz."""
    freq = np.logspace(1, 8, 7 * points_per_decade + 1)
    return freq, h0 * (1 + 1j * freq / fz)


def resonant_supply(h0, f0, q, points_per_decade=1000):
    freq = np.logspace(3, 7, 4 * points_per_decade + 1)
    x = freq / f0
    return freq, h0 / (1 - x * x + 1j * x / q)


def two_dips(first, second):
    """Rejection with dips of the given depths at 10^4.3 and 10^5.5 Hz, both on the grid."""
    freq = np.logspace(2, 7, 2001)
    knots = [2, 4.3, 4.9, 5.5, 7]
    decibel = np.interp(np.log10(freq), knots, [60, first, 45, second, 40])
    return freq, 10 ** (-decibel / 20) * np.exp(1j * np.radians(60))


# ------------------------------------------------------------------------------
# Phase-margin extractor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, f1, f2", [(1000, 1e3, 3e6), (1000, 1e3, 0.5e6), (300, 1e4, 20e6)])
def test_two_pole_margin_known(gain, f1, f2):
    margin, ugf, _ = measure.loop_figures(*two_pole(gain, f1, f2))
    expect_margin, expect_ugf = two_pole_answer(gain, f1, f2)
    assert margin == pytest.approx(expect_margin, abs=0.05)
    assert ugf == pytest.approx(expect_ugf, rel=1e-3, abs=0)


def test_margin_follows_factor_of_two_in_gain():
    freq, t = two_pole(1000, 1e3, 0.5e6)
    margin, ugf, _ = measure.loop_figures(freq, 2 * t)
    expect_margin, expect_ugf = two_pole_answer(2000, 1e3, 0.5e6)
    single_margin, _ = two_pole_answer(1000, 1e3, 0.5e6)
    assert single_margin - expect_margin > 5
    assert margin == pytest.approx(expect_margin, abs=0.05)
    assert ugf == pytest.approx(expect_ugf, rel=1e-3, abs=0)


def test_margin_refuses_sign_and_swapped_arguments():
    freq, t = two_pole(1000, 1e3, 3e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, -t)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(t, freq)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(np.abs(t), freq.astype(complex))

    # a loop phase of the wrong sign reads as a lead, far from the answer
    margin, _, _ = measure.loop_figures(freq, np.conj(t))
    assert margin - two_pole_answer(1000, 1e3, 3e6)[0] > 90


def recrossing(first, second):
    """A loop gain through unity thrice, with margins `first` and `second` where it falls."""
    freq = np.logspace(0, 9, 4501)
    logf = np.log10(freq)
    bump = np.interp(logf, np.log10([1, 1.1e6, 1.6e6, 3e6, 1e9]), [0, 0, 12, 0, 0])
    decibel = 79.99 - 20 * np.maximum(logf - 2, 0) + bump
    knots = np.log10([1, 1e2, 5e5, 1.05e6, 1.12e6, 1.2e6, 2e6, 2.5e6, 1e9])
    phase = np.interp(logf, knots, [0, -90, first - 180, first - 180, -100, -100,
                                    second - 180, second - 180, -170])
    return freq, 10 ** (decibel / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(40, 60), (60, 40)])
def test_margin_is_least_over_crossings_in_both_orders(first, second):
    freq, t = recrossing(first, second)
    decibel = 20 * np.log10(np.abs(t))
    assert np.count_nonzero(np.diff(np.sign(decibel))) == 3
    margin, ugf, _ = measure.loop_figures(freq, t)
    assert margin == pytest.approx(min(first, second), abs=1e-6)
    assert ugf == pytest.approx(10 ** 5.9995, rel=1e-9, abs=0)


def test_margin_refuses_truncated_record():
    freq, t = two_pole(1000, 1e3, 3e6)
    _, ugf = two_pole_answer(1000, 1e3, 3e6)
    before = freq < 0.5 * ugf
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq[before], t[before])
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq[:2], t[:2])
    damaged = t.copy()
    damaged[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, damaged)


# ------------------------------------------------------------------------------
# PSRR extractor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("at", [1e3, 1e5, 3e6])
def test_rejection_of_first_order_supply_gain(at):
    freq, h = first_order_supply(1e-3, 20e3)
    expect = -20 * math.log10(1e-3 * math.hypot(1, at / 20e3))
    assert measure.rejection_db(freq, h, at) == pytest.approx(expect, abs=0.01)


def test_rejection_catches_factor_of_two_and_sign():
    freq, h = first_order_supply(1e-3, 20e3)
    rejection = measure.rejection_db(freq, h, 1e5)
    assert measure.rejection_db(freq, 2 * h, 1e5) == pytest.approx(rejection - 6.0206, abs=0.01)
    assert measure.rejection_db(freq, 1 / h, 1e5) == pytest.approx(-rejection, abs=0.01)
    assert measure.rejection_db(freq, -h, 1e5) == pytest.approx(rejection, abs=1e-9)


def test_worst_rejection_of_resonant_supply_gain():
    h0, f0, q = 0.01, 200e3, 4.0
    freq, h = resonant_supply(h0, f0, q)
    expect = -20 * math.log10(h0 * q / math.sqrt(1 - 1 / (4 * q * q)))
    expect_freq = f0 * math.sqrt(1 - 1 / (2 * q * q))
    level, where = measure.worst_rejection(freq, h, 10e3, 1e6)
    assert level == pytest.approx(expect, abs=0.01)
    assert where == pytest.approx(expect_freq, rel=0.01, abs=0)


@pytest.mark.parametrize("first, second", [(25, 30), (30, 25)])
def test_worst_rejection_in_both_orders(first, second):
    freq, h = two_dips(first, second)
    level, where = measure.worst_rejection(freq, h, 1e3, 1e6)
    assert level == pytest.approx(min(first, second), abs=1e-6)
    assert where == pytest.approx(10 ** 4.3 if first < second else 10 ** 5.5, rel=1e-9, abs=0)


def test_worst_rejection_keeps_to_the_band():
    freq, h = two_dips(25, 30)
    level, where = measure.worst_rejection(freq, h, 1e5, 1e6)
    assert level == pytest.approx(30, abs=1e-6)
    assert where == pytest.approx(10 ** 5.5, rel=1e-9, abs=0)

    # rejection falls toward the band's upper edge, so the least is there
    level, where = measure.worst_rejection(freq, h, 1e3, 1e4)
    expect = measure.rejection_db(freq, h, 1e4)
    assert level == pytest.approx(expect, abs=1e-9)
    assert where == pytest.approx(1e4, rel=1e-9, abs=0)


def test_rejection_refuses_swapped_arguments():
    freq, h = first_order_supply(1e-3, 20e3)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(h, freq, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(np.abs(h), freq, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.worst_rejection(np.abs(h), freq, 1e3, 1e6)


def test_rejection_refuses_truncated_or_bad_records():
    freq, h = first_order_supply(1e-3, 20e3)
    below = freq < 5e4
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq[below], h[below], 1e5)
    with pytest.raises(measure.MeasureError):
        measure.worst_rejection(freq[below], h[below], 1e3, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq[:2], h[:2], freq[1])
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq[::-1], h[::-1], 1e5)
    with pytest.raises(measure.MeasureError):
        measure.worst_rejection(freq, h, 1e6, 1e3)
    damaged = h.copy()
    damaged[10] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq, damaged, 1e5)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(freq, np.zeros_like(h), 1e5)


# ------------------------------------------------------------------------------
# Gain, zeros and poles
# ------------------------------------------------------------------------------

def test_divider_and_output_resistance():
    p = point(0.0)
    assert equations.feedback_factor(p) == pytest.approx(0.875, rel=1e-12, abs=0)
    # 0 mA: no load resistance, so r_o,P // (R_FB1 + R_FB2) alone
    assert equations.output_resistance(p) == pytest.approx(1 / (10e-6 + 1 / 120e3), rel=1e-12, abs=0)
    assert equations.output_resistance(point(50e-3)) == pytest.approx(point(50e-3)["r_o"], rel=1e-12, abs=0)


def test_rhp_zero_and_parallel_forms():
    assert equations.rhp_zero(point(0.0)) == pytest.approx(2.5e-3 / 3.5e-12, rel=1e-12, abs=0)
    assert equations.first_stage_resistance(200e3, 200e3, 100e3) == pytest.approx(50e3, rel=1e-12, abs=0)
    assert equations.gate_resistance(3e6, 6e6, 2e-4, 1e5) == pytest.approx(1e6, rel=1e-12, abs=0)


def test_zeros_sit_one_to_four():
    p = point(10e-3)
    z1, z2 = equations.lhp_zeros(p)
    assert z1 == pytest.approx(-1 / (1e-12 * (165e3 + 22e3)), rel=1e-12, abs=0)
    assert z2 / z1 == pytest.approx(4.0, rel=1e-12, abs=0)


def test_drawn_zeros_of_both_branches():
    p = point(10e-3)
    zero_a, zero_b = equations.drawn_zeros(p)
    assert zero_a == pytest.approx(equations.lhp_zeros(p)[0], rel=1e-12, abs=0)
    assert zero_b == pytest.approx(-1 / (1e-12 * (17e3 + 25e3)), rel=1e-12, abs=0)
    assert zero_b / zero_a == pytest.approx(187 / 42, rel=1e-9, abs=0)


def test_coefficients_by_hand():
    # RC·CC = 0.2 us, R_G·C_G,P = 10 us, R_O·(C_O + C_C,tot + C_gd,P) = 5 us,
    # C_i1/gm7 + C_i2/gm9 = 2 ns, Miller term 0.2 mS·0.2 us + 1 pF = 41 pF
    p = dict(point(0.0), c_c_a=1e-12, c_c_b=1e-12, r_c_a=150e3, gm_da=1 / 50e3,
             r_g=1e6, c_g=9e-12, c_gd_p=1e-12, c_gs_p=5e-12, r_fb1=50e3, r_fb2=50e3,
             gds_p=1e-5, g_out=0.0, r_l=math.inf, c_l=96e-12, c_db_p=1e-12,
             gm_p=1e-3, gm8=1.2e-4, gm10=0.8e-4, c_i1=1e-13, gm7=1e-4, c_i2=1e-13, gm9=1e-4)
    a1, a2, a3, a4 = equations.coefficients(p)
    assert a1 == pytest.approx(1e6 * 1e-3 * 50e3 * 41e-12 / 4, rel=1e-12, abs=0)
    assert a2 == pytest.approx(1e-14 + 5e-11 + 1e-7 * 15e-6, rel=1e-12, abs=0)
    assert a3 == pytest.approx(1e-14 * 15e-6 + 5e-11 * 1e-7, rel=1e-12, abs=0)
    assert a4 == pytest.approx(1e-14 * (2e-9 * 10e-6 + 2e-9 * 5e-6 + 5e-11), rel=1e-12, abs=0)

    # beta 0.5, gm1·gm3 = 7.5e-9 S^2, R_O1,EA = 100 kOhm, C_O1,EA = 0.2 pF
    assert equations.dc_gain(p) == pytest.approx(-0.5 * 7.5e-9 * 1e-3 * 100e3 * 1e6 * 50e3, rel=1e-12, abs=0)
    assert equations.first_stage_pole(p) == pytest.approx(-1 / (100e3 * 0.2e-12), rel=1e-12, abs=0)


def test_dominant_pole_is_reciprocal_of_a1():
    for iload in LOADS:
        p = point(iload)
        a1 = equations.coefficients(p)[0]
        assert equations.dominant_pole(p) == pytest.approx(-1 / a1, rel=1e-12, abs=0)


def test_dc_gain_carries_the_paper_sign():
    p = point(1e-3)
    gain = equations.dc_gain(p)
    assert gain < 0
    assert equations.loop_gain(p).dcgain() == pytest.approx(-gain, rel=1e-12, abs=0)


@pytest.mark.parametrize("a2", [2e-10, 5e-10, 3e-9])
def test_pair_from_eqs_22_to_25(a2):
    a1, a3 = 4e-3, 5e-17
    pair = equations.complex_pair(a1, a2, a3)
    expect = sorted(np.roots([a3, a2, a1]), key=lambda r: (r.real, r.imag))
    got = sorted([pair["p2"], pair["p3"]], key=lambda r: (r.real, r.imag))
    assert np.allclose(got, expect, rtol=1e-9, atol=0)
    assert pair["q"] == pytest.approx(1 / (2 * pair["zeta"]), rel=1e-12, abs=0)

    omega = np.geomspace(pair["omega_0"] / 100, pair["omega_0"] * 100, 200001)
    response = np.abs(1 / (1 + a2 / a1 * 1j * omega - a3 / a1 * omega ** 2))
    if pair["zeta"] ** 2 < 0.5:
        assert pair["omega_r"] == pytest.approx(omega[np.argmax(response)], rel=1e-3, abs=0)
    else:
        assert pair["omega_r"] is None
        assert np.argmax(response) == 0


def test_pair_needs_positive_coefficients():
    with pytest.raises(equations.EquationError):
        equations.complex_pair(4e-3, 5e-10, -5e-17)


def test_missing_load_is_an_error():
    with pytest.raises(equations.EquationError):
        point(20e-3)


# ------------------------------------------------------------------------------
# Cardan's method
# ------------------------------------------------------------------------------

CUBICS = [
    ("one real root",        [-3e6, -1e6 + 1e7j, -1e6 - 1e7j]),
    ("pair in right half",   [-2.4e7, 3e6 + 1.8e7j, 3e6 - 1.8e7j]),
    ("far real root",        [-1e10, -2e6 + 5e6j, -2e6 - 5e6j]),
    ("small real root",      [-1e3, -2e6 + 5e6j, -2e6 - 5e6j]),
    ("three real roots",     [-1e6, -5e6, -2e7]),
    ("spread real roots",    [-1e3, -1e6, -1e9]),
    ("near double root",     [-1e6, -1.001e6, -4e6]),
]


@pytest.mark.parametrize("name, roots", CUBICS, ids=[c[0] for c in CUBICS])
def test_cardan_matches_numpy(name, roots):
    # a leading coefficient of the loop's own magnitude
    coefficients = 4.7e-24 * np.real(np.poly(roots))
    got = equations.cardan_roots(*coefficients)

    # Cardan's shift by b/3 costs accuracy in proportion to the largest root,
    # so every root is held to 1e-12 of that (both solvers err near 1e-14)
    tolerance = 1e-12 * max(abs(r) for r in roots)
    for expect in (np.roots(coefficients), np.array(roots)):
        for root in expect:
            assert np.min(np.abs(got - root)) <= tolerance
        for root in got:
            assert np.min(np.abs(expect - root)) <= tolerance
    real_count = sum(1 for r in roots if np.imag(r) == 0)
    assert sum(1 for r in got if r.imag == 0) == real_count


def test_cardan_of_the_loop_cubic():
    for iload in LOADS:
        a1, a2, a3, a4 = equations.coefficients(point(iload))
        p2, p3, p4 = equations.cubic_poles(point(iload))
        expect = np.roots([a4, a3, a2, a1])
        for root in (p2, p3, p4):
            assert np.min(np.abs(expect - root)) <= 1e-9 * abs(root)
        assert p2 == np.conj(p3)
        assert p4.imag == 0


def test_cardan_refuses_a_quadratic():
    with pytest.raises(equations.EquationError):
        equations.cardan_roots(0.0, 1.0, 2.0, 1.0)


# ------------------------------------------------------------------------------
# Eq. 26 and the least pass width
# ------------------------------------------------------------------------------

def test_eq26_paper_example():
    # the paper's own figures: C_gd,ov = C_gs,ov = 330 pF/m, C_L = 100 pF, C_C = 1 pF
    as_written = equations.width_bound(100e-12, 2e-12, 330e-12, 330e-12)
    as_printed = equations.width_bound(100e-12, 4e-12, 330e-12, 330e-12)
    assert as_written == pytest.approx(16268.0e-6, abs=0.1e-6)
    assert as_printed == pytest.approx(16586.9e-6, abs=0.1e-6)


def test_eq26_plan_figure():
    assert equations.width_bound(100e-12, 2e-12, 0.35e-9, 0.35e-9) == pytest.approx(15.3e-3, abs=0.05e-3)


def test_eq26_on_the_mapping():
    p = point(0.0)
    numerator = 100e-12 + 3.6e-12 + 2e-12
    assert equations.width_bound_process(p) == pytest.approx(numerator / (19 * 0.35e-9), rel=1e-12, abs=0)
    assert equations.width_bound_process(p, "low") == pytest.approx(numerator / (19 * 0.32e-9), rel=1e-12, abs=0)
    assert equations.width_bound_process(p, "high") < equations.width_bound_process(p)
    assert equations.width_bound_model(p) == pytest.approx(numerator / (19 * 0.17e-9), rel=1e-12, abs=0)


def test_eq26_without_a_bound_is_an_error():
    with pytest.raises(equations.EquationError):
        equations.width_bound(100e-12, 2e-12, 0.1e-9, 2e-9)


def test_scaling_to_the_drawn_width_changes_nothing():
    p = point(1e-3)
    assert equations.scaled_to_width(p, p["w_pass"]) == p
    doubled = equations.scaled_to_width(p, 2 * p["w_pass"])
    assert doubled["c_g"] == pytest.approx(p["c_g"] + p["c_gs_p"], rel=1e-12, abs=0)
    assert doubled["c_o"] == pytest.approx(p["c_o"] + p["c_db_p"], rel=1e-12, abs=0)
    assert doubled["gm_p"] == p["gm_p"]


@pytest.mark.parametrize("iload", [0.0, 1e-3])
def test_least_width_from_cardan_and_routh(iload):
    p = point(iload)
    width = equations.least_pass_width(p)
    assert width == pytest.approx(equations.least_pass_width_routh(p), rel=1e-8, abs=0)

    # independent check with numpy: pair in the right half-plane just below, left just above
    for factor, sign in ((0.99, 1), (1.01, -1)):
        a1, a2, a3, a4 = equations.coefficients(equations.scaled_to_width(p, factor * width))
        assert sign * np.max(np.roots([a4, a3, a2, a1]).real) > 0


def test_least_width_is_none_when_always_stable():
    assert equations.least_pass_width(point(50e-3)) is None


def test_least_width_refuses_a_range_that_never_settles():
    p = point(1e-3)
    with pytest.raises(equations.EquationError):
        equations.least_pass_width(p, low=1e-3, high=50e-3)


def swapped_loads(first, second):
    """The mapping with two loads only, given the figures of `first` and `second`."""
    params = model_params.design()
    loads = params["loads"]
    params["loads"] = {0.0: copy.deepcopy(loads[first]), 1e-3: copy.deepcopy(loads[second])}
    return params


@pytest.mark.parametrize("first, second", [(0.0, 1e-3), (1e-3, 0.0)])
def test_widest_bound_in_both_orders(first, second):
    params = swapped_loads(first, second)
    widths = {iload: equations.least_pass_width(equations.operating_point(params, iload))
              for iload in (0.0, 1e-3)}
    assert widths[0.0] != pytest.approx(widths[1e-3], rel=0.1, abs=0)
    width, iload = equations.widest_bound(params)
    assert width == max(widths.values())
    assert iload == max(widths, key=widths.get)


@pytest.mark.parametrize("first, second", [(0.0, 1e-3), (1e-3, 0.0)])
def test_least_eq28_margin_in_both_orders(first, second):
    params = swapped_loads(first, second)
    margins = {iload: equations.phase_margin_eq28(equations.operating_point(params, iload))
               for iload in (0.0, 1e-3)}
    assert abs(margins[0.0] - margins[1e-3]) > 5
    margin, iload = equations.least_margin_eq28(params)
    assert margin == min(margins.values())
    assert iload == min(margins, key=margins.get)


# ------------------------------------------------------------------------------
# Eq. 11, Eq. 28 and Eq. 29
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("iload", LOADS)
def test_unity_gain_frequency_of_eq11(iload):
    p = point(iload)
    omega = equations.unity_gain_frequency(p)
    assert abs(equations.loop_gain(p)(1j * omega)) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_unity_gain_frequency_needs_gain():
    p = point(1e-3)
    p["gm1"] = 1e-9
    with pytest.raises(equations.EquationError):
        equations.unity_gain_frequency(p)


@pytest.mark.parametrize("iload", LOADS)
def test_eq28_against_direct_phase(iload):
    # Eq. 28 is the phase of Eq. 11's own pole-zero set at omega_UGF, so the
    # two agree to rounding once the pair's phase is taken without a branch cut
    p = point(iload)
    omega = equations.unity_gain_frequency(p)
    grid = np.geomspace(1.0, omega, 20001)
    phase = np.degrees(np.unwrap(np.angle(equations.loop_gain(p)(1j * grid))))
    assert equations.phase_margin_eq28(p, omega) == pytest.approx(180 + phase[-1], abs=1e-6)


@pytest.mark.parametrize("zeta", [0.05, 0.6, 2.0, -0.3])
def test_pair_phase_runs_without_a_jump(zeta):
    omega_0 = 2e7
    omega = np.geomspace(omega_0 / 1e3, omega_0 * 1e3, 6001)
    phase = np.array([equations.pair_phase(w, omega_0, zeta) for w in omega])
    x = omega / omega_0
    direct = np.degrees(np.unwrap(np.angle(1 / (1 - x * x + 2j * zeta * x))))
    assert np.allclose(phase, direct, atol=1e-9)
    assert phase[-1] == pytest.approx(-180 * math.copysign(1, zeta), abs=0.5)
    assert equations.pair_phase(omega_0, omega_0, zeta) == pytest.approx(-90 * math.copysign(1, zeta))
    if zeta > 0:
        # Eq. 28's own form of the same lag
        q = 1 / (2 * zeta)
        assert np.allclose(-phase - 90, np.degrees(np.arctan(q * (x - 1 / x))), atol=1e-9)


@pytest.mark.parametrize("iload", LOADS)
def test_eq28_against_loop_figures(iload):
    # Both read the phase of the same Eq. 11 function at the same crossover;
    # loop_figures interpolates dB and phase linearly over log frequency, which
    # at 100 points per decade errs by under 0.005 degrees here. 0.05 degrees
    # keeps margin for that and is far below the smallest term of Eq. 28 that
    # a slip would drop (the RHP zero's, over a degree at 0 mA).
    p = point(iload)
    freq = np.logspace(0, 10, 1001)
    margin, ugf, _ = measure.loop_figures(freq, equations.loop_gain(p)(2j * math.pi * freq))
    omega = equations.unity_gain_frequency(p)
    assert ugf == pytest.approx(omega / (2 * math.pi), rel=1e-3, abs=0)
    assert margin == pytest.approx(equations.phase_margin_eq28(p), abs=0.05)


def test_eq29_hand_figure():
    # f_UGF = 1 MHz with the first zero at 1.5 f_UGF: 90 + atan(1/1.5) + atan(1/6)
    p = dict(point(10e-3), r_c_a=1 / (2 * math.pi * 1.5e6 * 1e-12) - 22e3)
    expect = 90 + math.degrees(math.atan(1 / 1.5) + math.atan(1 / 6))
    assert equations.phase_margin_eq29(p, 2 * math.pi * 1e6) == pytest.approx(expect, abs=1e-9)
    assert expect == pytest.approx(133.15, abs=0.01)


def test_eq29_reads_above_eq28():
    # on this set the crossover lies above omega_0, so every term that Eq. 29
    # drops is a lag, the dominant pole's 90 degrees among them
    for iload in LOADS:
        p = point(iload)
        omega = equations.unity_gain_frequency(p)
        assert equations.phase_margin_eq29(p, omega) - equations.phase_margin_eq28(p, omega) > 90
