# ==============================================================================
# model_params.py  ·  made-up parameter mapping for the model tests
# ==============================================================================
# Every figure here is made up for the tests, at the magnitudes this design
# expects; none comes from a simulation.

import copy
import math

TOP = {
    "corner":  "tt",
    "vdd":     1.8,
    "temp":    27.0,
    "beta":    0.875,
    "r_fb1":   15e3,
    "r_fb2":   105e3,
    "c_l":     100e-12,
    "r_c_a":   165e3,
    "r_c_b":   17e3,
    "c_c_a":   1e-12,
    "c_c_b":   1e-12,
    "gm7":     47e-6,
    "gm9":     40e-6,
    "gm_da":   1 / 22e3,
    "gm_db":   1 / 25e3,
    "k_a":     5.0,
    "k_b":     5.0,
    "c_i1":    0.15e-12,
    "c_i2":    0.15e-12,
    "w_pass":  20e-3,
    "c_ov_gs": 0.17e-9,
    "c_ov_gd": 0.17e-9,
}

# iload: gm_p, gds_p, g_out, c_gs_p, c_gd_p, r_g, vgate
PASS = {
    0.0:   (2.5e-3, 8e-6,    2e-6,   20e-12, 3.5e-12, 1.5e6, 1.45),
    1e-3:  (25e-3,  40e-6,   1e-6,   22e-12, 3.6e-12, 1.5e6, 1.35),
    10e-3: (0.15,   0.25e-3, 0.5e-6, 35e-12, 5e-12,   1.4e6, 1.05),
    50e-3: (0.5,    1.2e-3,  0.5e-6, 40e-12, 7e-12,   1.2e6, 0.65),
}


def load(iload, gm_p, gds_p, g_out, c_gs_p, c_gd_p, r_g, vgate):
    vout = 1.2
    r_l = vout / iload if iload > 0 else math.inf
    r_o = 1 / (gds_p + g_out + 1 / (TOP["r_fb1"] + TOP["r_fb2"]) + 1 / r_l)
    return {
        "iload":  iload,
        "vout":   vout,
        "vgate":  vgate,
        "vfb":    vout * TOP["beta"],
        "gm1":    50e-6,
        "r_o1":   100e3,
        "c_o1":   0.2e-12,
        "gm3":    150e-6,
        "g_ea":   50e-6 * 100e3 * 150e-6,
        "r_g":    r_g,
        "c_o2":   2e-12,
        "c_g":    c_gs_p + 40e-12,
        "gm8":    TOP["k_a"] * TOP["gm7"],
        "gm10":   TOP["k_b"] * TOP["gm9"],
        "gm_p":   gm_p,
        "gds_p":  gds_p,
        "c_gs_p": c_gs_p,
        "c_gd_p": c_gd_p,
        "c_db_p": 3.6e-12,
        "g_out":  g_out,
        "r_l":    r_l,
        "r_o":    r_o,
        "c_o":    TOP["c_l"] + 3.6e-12,
    }


def design():
    """A fresh copy of the made-up mapping, every load included."""
    params = copy.deepcopy(TOP)
    params["loads"] = {iload: load(iload, *figures) for iload, figures in PASS.items()}
    return params
