# ==============================================================================
# network.py  ·  lumped small-signal network of the regulator
# ==============================================================================

import math
import os
import sys

import numpy as np

from model.blocks import (LOADS, LOW_FREQ, NOISE_GROUPS, NOISE_LOAD, SUPPLY_RANGE, VOUT_TARGET,
                          branch_transfer, first_stage)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

PSRR_FREQS   = {"psrr_100k_db": 100e3, "psrr_1k_db": 1e3}

TOP_KEYS  = ("beta", "r_fb1", "r_fb2", "c_l", "r_c_a", "r_c_b", "c_c_a", "c_c_b",
             "gm_da", "gm_db", "c_i1", "c_i2")
LOAD_KEYS = ("g_ea", "lag_zero", "lag_pole", "n1_pole", "r_g", "c_o2", "g_dd", "c_dd",
             "gm8", "gm10", "gm_p", "gds_p", "c_gs_p", "c_gd_p", "c_db_p", "g_out")
NOISE_KEYS = ("freq", "ea_core", "ea_bias", "ea_vref", "divider", "pass")


class NetworkError(ValueError):
    pass


def element_values(params, load):
    """The scalar elements of the network at one load, from the mapping."""
    figures = None
    for key, values in params.get("loads", {}).items():
        if math.isclose(float(key), load, rel_tol=1e-9, abs_tol=1e-12):
            figures = values
    if figures is None:
        raise NetworkError(f"the mapping holds no load of {load * 1e3:g} mA")
    values = {}
    for source, keys in ((params, TOP_KEYS), (figures, LOAD_KEYS)):
        for key in keys:
            if key not in source:
                raise NetworkError(f"the mapping lacks {key}")
            value = float(source[key])
            if not math.isfinite(value):
                raise NetworkError(f"{key} = {value!r} is not finite")
            values[key] = value
    return values


# ------------------------------------------------------------------------------
# Two-node network
# ------------------------------------------------------------------------------
# Unknowns are the gate and vout voltages, with fb = beta·vout + v_in, where
# v_in is a source in series with the error amplifier's input (its noise, the
# divider's, or the drive of the broken loop). Branch A's differentiator sits
# on ground and branch B's on vdd, so B sees vout - vdd.

class Network:
    """The regulator at one load as lumped elements of the parameter mapping."""

    def __init__(self, params, load):
        self.load = load
        self.values = element_values(params, load)

    def solve(self, freq, closed, fb_source=0.0, vdd=0.0, gate_current=0.0, vout_current=0.0,
              branch_feed=True):
        """Gate and vout voltages; closed False breaks the loop at fb.

        branch_feed False leaves out what branch B feeds from vdd into the gate
        and vout, to show the supply rejection that the compensation costs.
        """
        p = self.values
        s = 2j * math.pi * np.asarray(freq, dtype=float)

        # error amplifier and branch transfers
        g_ea = first_stage(s, p["g_ea"], p["lag_zero"], p["lag_pole"], p["n1_pole"])
        branch_a = branch_transfer(s, p["r_c_a"], p["c_c_a"], p["gm_da"], p["c_i1"])
        branch_b = branch_transfer(s, p["r_c_b"], p["c_c_b"], p["gm_db"], p["c_i2"])
        draw_a = s * p["c_c_a"] * (1 - branch_a)
        draw_b = s * p["c_c_b"] * (1 - branch_b)
        beta = p["beta"] if closed else 0.0
        feed = 1.0 if branch_feed else 0.0

        # KCL at the gate, leaving through elements = injected:
        #   (1/r_g + s·(c_o2 + c_gs_p + c_gd_p))·v_g - s·c_gd_p·v_o
        #     = g_ea(s)·fb + gm8·v_ga + gm10·(v_gb - vdd)
        #       + (g_dd + s·c_dd + s·c_gs_p)·vdd + i_gate
        # with v_ga = branch_a·v_o and v_gb - vdd = branch_b·(v_o - vdd)
        gate_gate = 1 / p["r_g"] + s * (p["c_o2"] + p["c_gs_p"] + p["c_gd_p"])
        gate_vout = -s * p["c_gd_p"] - p["gm8"] * branch_a - p["gm10"] * branch_b - g_ea * beta
        gate_free = (g_ea * fb_source
                     + (p["g_dd"] + s * (p["c_dd"] + p["c_gs_p"]) - feed * p["gm10"] * branch_b) * vdd
                     + gate_current)

        # KCL at vout, leaving through elements = injected:
        #   gm_p·v_g + (gds_p + g_out + 1/(r_fb1 + r_fb2))·v_o
        #     + s·(c_l + c_db_p)·v_o + s·c_gd_p·(v_o - v_g)
        #     + s·CC_A·(v_o - v_ga) + s·CC_B·(v_o - v_gb)
        #     = (gm_p + gds_p + s·c_db_p)·vdd + i_vout
        # the load is a current source, so it adds no conductance
        vout_gate = p["gm_p"] - s * p["c_gd_p"]
        vout_vout = (p["gds_p"] + p["g_out"] + 1 / (p["r_fb1"] + p["r_fb2"])
                     + s * (p["c_l"] + p["c_db_p"] + p["c_gd_p"]) + draw_a + draw_b)
        vout_free = (p["gm_p"] + p["gds_p"] + s * p["c_db_p"] + feed * draw_b) * vdd + vout_current

        determinant = gate_gate * vout_vout - gate_vout * vout_gate
        gate = (gate_free * vout_vout - gate_vout * vout_free) / determinant
        vout = (gate_gate * vout_free - vout_gate * gate_free) / determinant
        return gate, vout

    def loop_gain(self, freq):
        """Return ratio broken at fb: a volt at the amplifier's input, back through beta."""
        return -self.values["beta"] * self.solve(freq, closed=False, fb_source=1.0)[1]

    def supply_gain(self, freq, branch_feed=True):
        """vout per volt of vdd, loop closed."""
        return self.solve(freq, closed=True, vdd=1.0, branch_feed=branch_feed)[1]

    def input_gain(self, freq):
        """vout per volt in series with the amplifier's input, loop closed."""
        return self.solve(freq, closed=True, fb_source=1.0)[1]

    def output_impedance(self, freq):
        """vout per ampere into vout, loop closed."""
        return self.solve(freq, closed=True, vout_current=1.0)[1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loop_figures(params, freq):
    """Phase margin, unity-gain frequency and gain margin at every load."""
    return {load: measure.loop_figures(freq, Network(params, load).loop_gain(freq))
            for load in LOADS}


def supply_gains(params, freq):
    return {load: Network(params, load).supply_gain(freq) for load in LOADS}


def psrr_figures(params, freq, branch_feed=True):
    """PSRR at the noise load at each named frequency."""
    gain = Network(params, NOISE_LOAD).supply_gain(freq, branch_feed)
    return {name: measure.rejection_db(freq, gain, at) for name, at in PSRR_FREQS.items()}


def noise_spectra(params):
    spectra = params.get("noise")
    if not isinstance(spectra, dict):
        raise NetworkError("the mapping lacks noise")
    missing = [key for key in NOISE_KEYS if key not in spectra]
    if missing:
        raise NetworkError("the mapping's noise lacks " + ", ".join(missing))
    arrays = {key: np.asarray(spectra[key], dtype=float) for key in NOISE_KEYS}
    if any(len(values) != len(arrays["freq"]) for values in arrays.values()):
        raise NetworkError("the mapping's noise spectra differ in length")
    return arrays


def output_noise(params):
    """Output noise density at the noise load and each block's share."""
    spectra = noise_spectra(params)
    freq = spectra["freq"]
    network = Network(params, NOISE_LOAD)
    series = np.abs(network.input_gain(freq))
    current = np.abs(network.output_impedance(freq))
    shares = {"core":    series * spectra["ea_core"],
              "bias":    series * spectra["ea_bias"],
              "vref":    series * spectra["ea_vref"],
              "divider": series * spectra["divider"],
              "pass":    current * spectra["pass"]}
    total = np.sqrt(sum(share ** 2 for share in shares.values()))
    return freq, total, shares


# ------------------------------------------------------------------------------
# Static error budget
# ------------------------------------------------------------------------------

def static_budget(measurement, with_line=True):
    """Output error from the static decks, and how each part is obtained.

    vout at each load is the fb level at which the core's gate current is zero
    (gate and vout held at the regulator's levels) over the divider's ratio.
    """
    setting, static = measurement.setting, measurement.static
    beta = static["beta"]
    vout = {load: fb / beta for load, fb in static["fb_zero"].items()}
    budget = {
        # input offset at the noise load, referred to vout
        "offset_mv": (static["fb_zero"][NOISE_LOAD] - setting.vref) / beta * 1e3,
        # divider ratio against the specification's output for the reference given
        "divider_mv": (setting.vref / beta - VOUT_TARGET) * 1e3,
        "load_regulation_mv": (vout[LOADS[0]] - vout[LOADS[-1]]) * 1e3,
    }
    for load, value in vout.items():
        budget[f"vout_model_{load * 1e3:g}ma_v"] = value
    budget["vout_error_pct"] = max(abs(v - VOUT_TARGET) for v in vout.values()) / VOUT_TARGET * 100
    if "drift" in static:
        # the core's offset and the divider over -20 to 85 C at the noise load's levels
        levels = [fb / ratio for _, fb, ratio in static["drift"]]
        budget["drift_mv"] = (max(levels) - min(levels)) * 1e3
    if with_line:
        # small-signal rejection of the lumped network over the specification's input range
        gain = Network(measurement.params, NOISE_LOAD).supply_gain(np.array([LOW_FREQ]))
        budget["line_regulation_mv"] = float(abs(gain[0])) * (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) * 1e3
    return budget
