# ==============================================================================
# test_network.py  ·  lumped network against hand-derived limits
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import network_params  # noqa: E402
from model import blocks, network  # noqa: E402

LOADS = (0.0, 1e-3, 10e-3, 50e-3)
FREQ  = np.logspace(1, 10, 901)


def values(params, load):
    return network.element_values(params, load)


# ------------------------------------------------------------------------------
# Loop gain in a known limit
# ------------------------------------------------------------------------------

def hand_loop_gain(p, freq):
    """T = beta·g_ea·gm_p/((1/r_g + s·c_g)·(g_o + s·c_o)) with the n1 pole."""
    s = 2j * math.pi * freq
    g_ea = p["g_ea"] / (1 + s / p["n1_pole"])
    c_g = p["c_o2"] + p["c_gs_p"]
    g_o = p["gds_p"] + p["g_out"] + 1 / (p["r_fb1"] + p["r_fb2"])
    c_o = p["c_l"] + p["c_db_p"]
    return p["beta"] * g_ea * p["gm_p"] / ((1 / p["r_g"] + s * c_g) * (g_o + s * c_o))


@pytest.mark.parametrize("load", LOADS)
def test_loop_gain_reduces_to_two_nodes(load):
    params = network_params.reduced()
    t = network.Network(params, load).loop_gain(FREQ)
    expected = hand_loop_gain(values(params, load), FREQ)
    assert np.max(np.abs(t / expected - 1)) < 1e-9


def test_loop_gain_is_positive_at_low_frequency():
    # below the dominant pole, which sits under 10 Hz at light load
    low = np.array([1e-3, 1e-2])
    for load in LOADS:
        t = network.Network(network_params.design(), load).loop_gain(low)
        assert t[0].real > 1 and abs(t[0].imag) < 0.01 * t[0].real


def test_loop_figures_of_every_load():
    figures = network.loop_figures(network_params.design(), FREQ)
    assert set(figures) == set(LOADS)
    for margin, ugf, _ in figures.values():
        assert 0 < margin < 180 and ugf > 0


def test_branches_add_phase_at_crossover():
    """The branches' zeros lift the margin over the reduced network's."""
    with_branches = network_params.design()
    without = network_params.design()
    without["c_c_a"] = without["c_c_b"] = 0.0
    for figures in without["loads"].values():
        figures["gm8"] = figures["gm10"] = 0.0
    for load in LOADS:
        lifted = network.loop_figures(with_branches, FREQ)[load][0]
        plain = network.loop_figures(without, FREQ)[load][0]
        assert lifted > plain


# ------------------------------------------------------------------------------
# Supply and noise transfers
# ------------------------------------------------------------------------------

def test_supply_gain_with_gate_on_vdd_and_no_loop():
    """With g_ea = 0, g_dd = 1/r_g and no capacitance the gate follows vdd,
    and only gds_p passes the ripple: vout/vdd = gds_p/g_o."""
    params = network_params.reduced()
    params["c_l"] = 0.0
    for figures in params["loads"].values():
        figures["g_ea"] = 0.0
        figures["g_dd"] = 1 / figures["r_g"]
        for key in ("c_o2", "c_dd", "c_gs_p", "c_db_p"):
            figures[key] = 0.0
    for load in LOADS:
        p = values(params, load)
        g_o = p["gds_p"] + p["g_out"] + 1 / (p["r_fb1"] + p["r_fb2"])
        gain = network.Network(params, load).supply_gain(FREQ)
        assert np.max(np.abs(gain / (p["gds_p"] / g_o) - 1)) < 1e-9


@pytest.mark.parametrize("load", LOADS)
def test_input_noise_gain_approaches_one_over_beta(load):
    params = network_params.design()
    p = values(params, load)
    low = np.array([1.0, 10.0])
    gain = np.abs(network.Network(params, load).input_gain(low))
    t = abs(network.Network(params, load).loop_gain(low)[0])
    assert abs(gain[0] * p["beta"] - 1) < 2 / t


def test_output_noise_at_low_frequency():
    params = network_params.design()
    freq, total, shares = network.output_noise(params)
    noise = params["noise"]
    referred = math.sqrt(sum(noise[key][0] ** 2 for key in ("ea_core", "ea_bias", "ea_vref",
                                                            "divider")))
    assert freq[0] == noise["freq"][0]
    assert total[0] == pytest.approx(referred / params["beta"], rel=1e-2)
    assert set(shares) == set(network.NOISE_GROUPS)
    assert total[0] ** 2 == pytest.approx(sum(s[0] ** 2 for s in shares.values()), rel=1e-12)


def test_psrr_figures_at_the_noise_load():
    figures = network.psrr_figures(network_params.design(), FREQ)
    assert set(figures) == set(network.PSRR_FREQS)
    assert figures["psrr_1k_db"] > figures["psrr_100k_db"] > 0


# ------------------------------------------------------------------------------
# Missing and broken mappings
# ------------------------------------------------------------------------------

def test_missing_load_key_fails():
    params = network_params.design()
    del params["loads"][10e-3]["gm_p"]
    with pytest.raises(network.NetworkError, match="gm_p"):
        network.Network(params, 10e-3)


def test_missing_top_key_fails():
    params = network_params.design()
    del params["c_c_a"]
    with pytest.raises(network.NetworkError, match="c_c_a"):
        network.loop_figures(params, FREQ)


def test_missing_load_fails():
    params = network_params.design()
    del params["loads"][1e-3]
    with pytest.raises(network.NetworkError, match="1 mA"):
        network.loop_figures(params, FREQ)


def test_missing_noise_fails():
    params = network_params.design()
    del params["noise"]["ea_vref"]
    with pytest.raises(network.NetworkError, match="ea_vref"):
        network.output_noise(params)


def test_value_that_is_not_finite_fails():
    params = network_params.design()
    params["loads"][0.0]["r_g"] = float("nan")
    with pytest.raises(network.NetworkError, match="r_g"):
        network.Network(params, 0.0)


def test_loads_keyed_as_text_as_in_params_json():
    params = network_params.design()
    params["loads"] = {str(load): figures for load, figures in params["loads"].items()}
    assert network.Network(params, 10e-3).values["gm_p"] == pytest.approx(0.15)


# ------------------------------------------------------------------------------
# First-stage fit
# ------------------------------------------------------------------------------

def synthetic_admittance(freq):
    """-g_ea(s) of the made-up first stage, as the core deck's fb-to-gate record."""
    s = 2j * math.pi * freq
    return -blocks.first_stage(s, 385e-6, *network_params.FIRST_STAGE)


def test_fit_recovers_the_first_stage():
    freq = np.logspace(1, 11, 201)
    fitted = blocks.fit_first_stage(freq, synthetic_admittance(freq), "synthetic")
    for key, expected in zip(("lag_zero", "lag_pole", "n1_pole"), network_params.FIRST_STAGE):
        assert fitted[key] == pytest.approx(expected, rel=1e-4)


def test_fit_fails_on_a_stage_it_cannot_follow():
    freq = np.logspace(1, 11, 201)
    # a resonance at 5 MHz that no pole-zero-pole form follows
    x = freq / 5e6
    record = synthetic_admittance(freq) / (1 - x * x + 1j * x / 5)
    with pytest.raises(blocks.BlockError, match="misses"):
        blocks.fit_first_stage(freq, record, "resonant")
