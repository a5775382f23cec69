# ==============================================================================
# test_noise.py  ·  output noise from device equations against hand answers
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
import noise_params  # noqa: E402
from model import noise  # noqa: E402

NMOS, PMOS = noise_params.NMOS, noise_params.PMOS
LOW = 0          # index of 100 Hz, where the loop gain is large
TEMP = 27.0


def hand_device(model, gm, w, l, freq):
    """One device's drain current noise by hand: 4kT·γ·gm + K0/f·gm²/(W·L)."""
    energy = 4 * 1.380649e-23 * (TEMP + 273.15)
    return math.sqrt(energy * noise_params.GAMMA[model] * gm
                     + noise_params.K0[model] / freq * gm ** 2 / (w * l))


def contributors(params):
    freq, total, entries = noise.predict(params)
    return freq, total, {entry["key"]: entry for entry in entries}


def at_fb_to_vout(params):
    """vout per volt at fb, below the loop's crossover: 1/beta."""
    return 1 / params["beta"]


def gate_to_vout(params):
    """vout per ampere into the gate at low frequency: 1/(g_ea·beta)."""
    return 1 / (params["loads"][10e-3]["g_ea"] * params["beta"])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_resistor_voltage_noise_of_10_kohm():
    # sqrt(4·1.380649e-23·300.15·1e4) = 12.875 nV/√Hz at 27 C
    params = noise_params.design()
    coefficients = noise.Coefficients(params, noise_params.network_params.NOISE_FREQ)
    assert math.sqrt(coefficients.resistor_voltage(10e3)) == pytest.approx(12.875e-9, rel=1e-3)
    assert math.sqrt(coefficients.resistor_current(10e3)) == pytest.approx(1.2875e-12, rel=1e-3)


def test_reference_resistor_reaches_vout_over_beta():
    params = noise_params.design()
    freq, _, entries = contributors(params)
    assert freq[LOW] == 100.0
    expected = 12.875e-9 * at_fb_to_vout(params)
    assert entries["vref"]["density"][LOW] == pytest.approx(expected, rel=1e-2)


def test_divider_resistors_at_fb():
    # each unit's current 4kT/R into R1 || R2, then over beta
    params = noise_params.design()
    _, _, entries = contributors(params)
    top, bottom = params["r_fb1"], params["r_fb2"]
    parallel = top * bottom / (top + bottom)
    for key, resistance in (("divider_top", top), ("divider_bottom", bottom)):
        expected = 12.875e-9 / math.sqrt(10e3 * resistance) * parallel * at_fb_to_vout(params)
        assert entries[key]["density"][LOW] == pytest.approx(expected, rel=1e-2)


def test_stage_2_pull_up_through_g_ea():
    params = noise_params.design()
    freq, _, entries = contributors(params)
    current = hand_device(PMOS, 100e-6, 16e-6, 0.5e-6, freq[LOW])
    expected = current * gate_to_vout(params)
    assert entries["pullup"]["density"][LOW] == pytest.approx(expected, rel=2e-2)


def test_branch_b_mirror_diode_at_the_mirror_gain():
    params = noise_params.design()
    freq, _, entries = contributors(params)
    current = hand_device(NMOS, 40e-6, 4e-6, 0.5e-6, freq[LOW])
    expected = params["k_b"] * current * gate_to_vout(params)
    assert entries["b_mirror_in"]["density"][LOW] == pytest.approx(expected, rel=2e-2)


def test_stage_2_sink_diode_at_the_sink_ratio():
    # the sink's output units over its diode: 160 uS / 40 uS
    params = noise_params.design()
    freq, _, entries = contributors(params)
    current = hand_device(NMOS, 40e-6, 4e-6, 0.5e-6, freq[LOW])
    expected = 4 * current * gate_to_vout(params)
    assert entries["sink_diode"]["density"][LOW] == pytest.approx(expected, rel=2e-2)


def test_branch_a_resistor_through_the_transconductor():
    # 4kT·RC at M7's gate, times k_a·gm7 into the gate
    params = noise_params.design()
    _, _, entries = contributors(params)
    voltage = 12.875e-9 * math.sqrt(params["r_c_a"] / 10e3)
    expected = params["k_a"] * params["gm7"] * voltage * gate_to_vout(params)
    assert entries["rc_a"]["density"][LOW] == pytest.approx(expected, rel=2e-2)


def test_stage_1_load_directly_over_gm1():
    params = noise_params.design()
    freq, _, entries = contributors(params)
    current = hand_device(PMOS, 25e-6, 4e-6, 0.5e-6, freq[LOW])
    expected = current / params["loads"][10e-3]["gm1"] * at_fb_to_vout(params)
    assert entries["load_n1"]["density"][LOW] == pytest.approx(expected, rel=2e-2)


def test_nbias_paths_subtract():
    # nbias drives branch A through the pbias leg and branch B directly, into
    # the gate with opposite signs: |A - B|, not A + B
    params = noise_params.design()
    freq, _, entries = contributors(params)
    g_a = params["k_a"] * params["gm7"] / params["gm_da"]
    g_b = params["k_b"] * params["gm9"] / params["gm_db"]
    branch_a = 20e-6 * 20e-6 / 20e-6 * g_a        # XMn1, xpa_src over XMp1
    branch_b = 15e-6 * g_b                          # xnb_src
    current = hand_device(NMOS, 20e-6, 4e-6, 2e-6, freq[LOW]) / 20e-6    # volts on nbias
    expected = abs(branch_a - branch_b) * current * gate_to_vout(params)
    assert branch_a + branch_b > 5 * abs(branch_a - branch_b)
    assert entries["bias_n0"]["density"][LOW] == pytest.approx(expected, rel=2e-2)


def test_total_is_the_root_sum_of_squares():
    freq, total, entries = noise.predict(noise_params.design())
    power = sum(entry["density"] ** 2 for entry in entries)
    assert np.allclose(total ** 2, power, rtol=1e-12)
    groups = noise.group_densities(entries)
    assert set(groups) == set(noise.GROUPS)
    assert np.allclose(sum(g ** 2 for g in groups.values()), power, rtol=1e-12)


def test_idle_devices_make_no_noise():
    _, _, entries = contributors(noise_params.design())
    assert np.all(entries["idle_core"]["density"] == 0)
    assert np.all(entries["idle_bias"]["density"] == 0)


# ------------------------------------------------------------------------------
# The largest contributor, whatever the order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("largest, key", [("m9", "m9"), ("mbi", "b_mirror_in")])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_contributor_is_first_in_both_orders(largest, key, reverse):
    params = noise_params.design()
    noise_params.find(params, largest)["gm"] *= 20
    if reverse:
        params["noise_devices"].reverse()
    freq, _, entries = noise.predict(params)
    index = int(np.argmin(np.abs(freq - 1e4)))
    assert entries[0]["key"] == key
    densities = [entry["density"][index] for entry in entries]
    assert densities == sorted(densities, reverse=True)
    assert densities[0] > 2 * densities[1]


def test_ranking_does_not_depend_on_the_order():
    forward = noise.predict(noise_params.design())[2]
    params = noise_params.design()
    params["noise_devices"].reverse()
    backward = noise.predict(params)[2]
    assert [e["key"] for e in forward] == [e["key"] for e in backward]
    for one, other in zip(forward, backward):
        assert np.allclose(one["density"], other["density"], rtol=1e-12)


# ------------------------------------------------------------------------------
# Missing and garbled operating points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["gm", "gds", "ids", "w", "l", "drain"])
def test_missing_operating_point_fails(key):
    params = noise_params.design()
    del noise_params.find(params, "m3")[key]
    with pytest.raises(noise.NoiseError, match="m3"):
        noise.predict(params)


@pytest.mark.parametrize("key, value", [("gm", "1e-4x"), ("gm", float("nan")), ("gm", -1e-6),
                                        ("gds", float("inf")), ("w", 0.0), ("l", -1e-6),
                                        ("gm", None)])
def test_garbled_operating_point_fails(key, value):
    params = noise_params.design()
    noise_params.find(params, "m3")[key] = value
    with pytest.raises(noise.NoiseError, match="m3"):
        noise.predict(params)


def test_device_missing_from_a_path_fails():
    # without the sink's mirror diode the sink's gain is unknown
    params = noise_params.design()
    params["noise_devices"] = [d for d in params["noise_devices"] if d["name"] != "msn"]
    with pytest.raises(noise.NoiseError, match="xea_sdd"):
        noise.predict(params)


def test_current_into_an_unknown_net_fails():
    params = noise_params.design()
    noise_params.find(params, "mao")["drain"] = "xea_nowhere"
    with pytest.raises(noise.NoiseError, match="xea_nowhere"):
        noise.predict(params)


def test_busy_device_without_a_role_fails():
    params = noise_params.design()
    noise_params.find(params, "mao")["gate"] = "vref"
    with pytest.raises(noise.NoiseError, match="no role"):
        noise.predict(params)


def test_missing_unit_device_fails():
    params = noise_params.design()
    del params["unit_noise"][PMOS]
    with pytest.raises(noise.NoiseError, match=PMOS):
        noise.predict(params)


def test_unit_sweep_of_another_length_fails():
    params = noise_params.design()
    params["unit_noise"][NMOS]["flicker"] = params["unit_noise"][NMOS]["flicker"][:-1]
    with pytest.raises(noise.NoiseError, match="flicker"):
        noise.predict(params)


def test_missing_resistor_chain_fails():
    params = noise_params.design()
    del params["noise_resistors"]["rc_a"]
    with pytest.raises(noise.NoiseError, match="rc_a"):
        noise.predict(params)


def test_missing_resistance_fails():
    params = noise_params.design()
    del params["r_load_n2"]
    with pytest.raises(noise.NoiseError, match="r_load_n2"):
        noise.predict(params)
