# ==============================================================================
# network_params.py  ·  made-up mapping for the lumped network tests
# ==============================================================================
# Every figure here is made up for the tests, at the magnitudes this design
# expects; none comes from a simulation. It adds the lumped network's keys to
# the made-up mapping of model_params.py.

import math

import model_params

# first-stage lag zero, lag pole and n1 pole in rad/s
FIRST_STAGE = (2 * math.pi * 3e6, 2 * math.pi * 1.4e6, 2 * math.pi * 40e6)

NOISE_FREQ = [100.0, 1e3, 1e4, 1e5, 1e6]


def design():
    """A fresh copy of the made-up mapping with every network key."""
    params = model_params.design()
    lag_zero, lag_pole, n1_pole = FIRST_STAGE
    for figures in params["loads"].values():
        figures.update({
            "lag_zero": lag_zero,
            "lag_pole": lag_pole,
            "n1_pole":  n1_pole,
            "g_dd":     0.9 / figures["r_g"],
            "c_dd":     0.5e-12,
        })
    count = len(NOISE_FREQ)
    params["noise"] = {
        "freq":    list(NOISE_FREQ),
        "ea_core": [170e-9] * count,
        "ea_bias": [25e-9] * count,
        "ea_vref": [13e-9] * count,
        "divider": [23e-9] * count,
        "pass":    [0.5e-9] * count,
    }
    return params


def reduced():
    """The mapping without compensation branches, Cgd or first-stage lag."""
    params = design()
    params["c_c_a"] = params["c_c_b"] = 0.0
    for figures in params["loads"].values():
        figures["gm8"] = figures["gm10"] = 0.0
        figures["c_gd_p"] = 0.0
        figures["lag_zero"] = figures["lag_pole"]
    return params
