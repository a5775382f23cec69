#!/usr/bin/env python3
# ==============================================================================
# bench.py  ·  command bench of the Python model
# ==============================================================================

import json
import math
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import blocks, composition, equations, network, noise  # noqa: E402
from model.blocks import LOADS, NOISE_LOAD  # noqa: E402
import measure  # noqa: E402

# contributors printed with ngspice's figure beside each
TOP = 5


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise blocks.BlockError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.6g}")


def milliamps(load):
    return f"{load * 1e3:g}ma"


# ------------------------------------------------------------------------------
# Static budget
# ------------------------------------------------------------------------------

def print_budget(measurement, with_line):
    for name, value in network.static_budget(measurement, with_line).items():
        figure(name, value)
    # the whole regulator in ngspice at the same four loads, for comparison
    worst = max(abs(level["vout"] - blocks.VOUT_TARGET) for level in measurement.levels.values())
    figure("vout_error_ngspice_pct", worst / blocks.VOUT_TARGET * 100)


# ------------------------------------------------------------------------------
# Loop, rejection and noise
# ------------------------------------------------------------------------------

def print_margins(figures, tag, source):
    for load, (margin, ugf, gain_margin) in figures.items():
        figure(f"pm{tag}_deg_{milliamps(load)}", margin)
        figure(f"ugf{tag}_{milliamps(load)}_mhz", ugf / 1e6)
        if gain_margin is None:
            raise blocks.BlockError(f"{source} loop at {milliamps(load)} never reaches -180 deg "
                                    "below unity gain")
        figure(f"gain_margin{tag}_{milliamps(load)}_db", gain_margin)


def print_loop(measurement):
    print_margins(network.loop_figures(measurement.params, measurement.freq), "", "lumped")

    # the composed block records, a check of the block decks
    print_margins(composition.loop_figures(measurement), "_blocks", "composed")


def print_psrr(measurement):
    freq, params = measurement.freq, measurement.params
    for name, value in network.psrr_figures(params, freq).items():
        figure(name, value)
    for name, value in network.psrr_figures(params, freq, branch_feed=False).items():
        head, _, tail = name.partition("_")
        figure(f"{head}_no_branch_feed_{tail}", value)
    composed = composition.Composition(measurement, NOISE_LOAD).psrr()
    for name, at in network.PSRR_FREQS.items():
        head, _, tail = name.partition("_")
        figure(f"{head}_blocks_{tail}", measure.rejection_db(freq, composed, at))

    gains = network.supply_gains(params, freq)
    rejection = {load: -20 * np.log10(np.abs(gain)) for load, gain in gains.items()}
    path = os.path.join(measurement.setting.folder, "psrr.csv")
    columns = ["freq_hz"] + [f"psrr_{milliamps(load)}_db" for load in LOADS]
    table = np.column_stack([freq] + [rejection[load] for load in LOADS])
    np.savetxt(path, table, delimiter=",", header=",".join(columns), comments="", fmt="%.6g")


def ngspice_density(devices, names):
    """ngspice's output noise of some devices of the whole regulator's run."""
    missing = [name for name in names if name not in devices]
    if missing:
        raise blocks.BlockError(f"the regulator's noise run lists no {missing[0]}")
    return np.sqrt(sum(devices[name] ** 2 for name in names))


def print_noise(measurement):
    params = measurement.params
    freq, model, contributors = noise.predict(params)
    regulator = measurement.noise["regulator"]
    ngspice, devices = regulator["total"], regulator["devices"]
    blocks_freq, from_blocks, _ = network.output_noise(params)
    for name, other in (("regulator", regulator["freq"]), ("block", blocks_freq)):
        if len(other) != len(freq) or not np.allclose(other, freq):
            raise blocks.BlockError(f"{name} noise sweep differs from the unit devices' sweep")
    index = noise.noise_index(freq)

    # the prediction from device equations against ngspice .noise of the regulator
    figure("noise_model_nv", model[index] * 1e9)
    figure("noise_ngspice_nv", ngspice[index] * 1e9)
    figure("noise_error_db", abs(20 * math.log10(model[index] / ngspice[index])))
    groups = noise.group_densities(contributors)
    for group, density in groups.items():
        figure(f"noise_{group}_nv", density[index] * 1e9)

    # cross-check: the blocks' own .noise spectra through the same network
    figure("noise_blocks_nv", from_blocks[index] * 1e9)

    # the largest contributors, each beside ngspice's figure for the same devices
    measured = [ngspice_density(devices, entry["names"]) for entry in contributors]
    for rank, (entry, density) in enumerate(zip(contributors[:TOP], measured), 1):
        figure(f"noise_top{rank}_{entry['key']}_nv", entry["density"][index] * 1e9)
        figure(f"noise_top{rank}_{entry['key']}_ngspice_nv", density[index] * 1e9)

    # what ngspice finds in devices the model gives no noise
    modelled = {name for entry in contributors for name in entry["names"]}
    rest = [name for name in devices if name not in modelled]
    if not set(noise.silent_names(params)) <= set(rest):
        raise blocks.BlockError("a resistor without a path is also a contributor")
    figure("noise_unmodelled_ngspice_nv", ngspice_density(devices, rest)[index] * 1e9)

    folder = measurement.setting.folder
    columns = (["freq_hz", "model_v_rthz", "ngspice_v_rthz"]
               + [f"{group}_v_rthz" for group in groups] + ["blocks_v_rthz"])
    table = np.column_stack([freq, model, ngspice] + list(groups.values()) + [from_blocks])
    np.savetxt(os.path.join(folder, "noise.csv"), table, delimiter=",", header=",".join(columns),
               comments="", fmt="%.6g")
    with open(os.path.join(folder, "noise_contributors.csv"), "w") as handle:
        handle.write("rank,key,label,group,model_nv,ngspice_nv,difference_db\n")
        for rank, (entry, density) in enumerate(zip(contributors, measured), 1):
            predicted, simulated = entry["density"][index], density[index]
            difference = (20 * math.log10(predicted / simulated)
                          if predicted > 0 and simulated > 0 else float("nan"))
            handle.write(f"{rank},{entry['key']},\"{entry['label']}\",{entry['group']},"
                         f"{predicted * 1e9:.4g},{simulated * 1e9:.4g},{difference:.3g}\n")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

TOP_UNITS = {
    "beta": ("beta", 1), "r_fb1": ("r_fb1_kohm", 1e-3), "r_fb2": ("r_fb2_kohm", 1e-3),
    "c_l": ("c_l_pf", 1e12), "r_c_a": ("r_c_a_kohm", 1e-3), "r_c_b": ("r_c_b_kohm", 1e-3),
    "c_c_a": ("c_c_a_pf", 1e12), "c_c_b": ("c_c_b_pf", 1e12), "gm7": ("gm7_us", 1e6),
    "gm9": ("gm9_us", 1e6), "gm_da": ("gm_da_us", 1e6), "gm_db": ("gm_db_us", 1e6),
    "k_a": ("k_a", 1), "k_b": ("k_b", 1), "c_i1": ("c_i1_ff", 1e15), "c_i2": ("c_i2_ff", 1e15),
    "w_pass": ("w_pass_mm", 1e3), "c_ov_gs": ("c_ov_gs_pf_per_m", 1e12),
    "c_ov_gd": ("c_ov_gd_pf_per_m", 1e12),
}

# fitted poles and zeros are held in rad/s
MHZ_PER_RAD = 1 / (2e6 * math.pi)

LOAD_UNITS = {
    "gm1": ("gm1_us", 1e6), "r_o1": ("r_o1_kohm", 1e-3), "c_o1": ("c_o1_ff", 1e15),
    "gm3": ("gm3_us", 1e6), "g_ea": ("g_ea_us", 1e6), "r_g": ("r_g_kohm", 1e-3),
    "c_g": ("c_g_pf", 1e12), "gm_p": ("gm_p_ms", 1e3), "gds_p": ("gds_p_us", 1e6),
    "c_gs_p": ("c_gs_p_pf", 1e12), "c_gd_p": ("c_gd_p_pf", 1e12), "c_db_p": ("c_db_p_pf", 1e12),
    "r_o": ("r_o_ohm", 1), "c_o2": ("c_o2_pf", 1e12), "g_dd": ("g_dd_us", 1e6),
    "c_dd": ("c_dd_pf", 1e12), "lag_zero": ("lag_zero_mhz", MHZ_PER_RAD),
    "lag_pole": ("lag_pole_mhz", MHZ_PER_RAD), "n1_pole": ("n1_pole_mhz", MHZ_PER_RAD),
}


def print_params(measurement):
    params = measurement.params
    with open(os.path.join(measurement.setting.folder, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)
    for key, (name, scale) in TOP_UNITS.items():
        figure(name, params[key] * scale)

    # branch gate capacitances from the core's ac response, for comparison
    for key, value in blocks.branch_input_capacitance(measurement, NOISE_LOAD).items():
        figure(f"{key}_ac_ff", value * 1e15)
    for load, values in params["loads"].items():
        for key, (name, scale) in LOAD_UNITS.items():
            head, _, unit = name.rpartition("_")
            figure(f"{head}_{milliamps(load)}_{unit}", values[key] * scale)

        # the same pass device figures from the compact model, for comparison
        for key, value in blocks.pass_osdi(measurement.osdi[load]["pass"]).items():
            head, _, unit = LOAD_UNITS[key][0].rpartition("_")
            figure(f"{head}_osdi_{milliamps(load)}_{unit}", value * LOAD_UNITS[key][1])


# ------------------------------------------------------------------------------
# Paper's equations
# ------------------------------------------------------------------------------

def print_equations(params):
    """Eq. 28 margins, the drawn zeros, and the Eq. 26 bound in closed form and by the cubic."""
    for load in LOADS:
        point = equations.operating_point(params, load)
        figure(f"pm_eq28_deg_{milliamps(load)}", equations.phase_margin_eq28(point))
        figure(f"ugf_eq11_{milliamps(load)}_mhz",
               equations.unity_gain_frequency(point) / (2e6 * math.pi))

    point = equations.operating_point(params, LOADS[0])
    first, second = equations.drawn_zeros(point)
    figure("zero_first_mhz", abs(first) / (2e6 * math.pi))
    figure("zero_second_mhz", abs(second) / (2e6 * math.pi))
    figure("zero_ratio", second / first)

    # closed form, with the Process Specification's figure and the compact model's
    figure("w_eq26_process_mm", equations.width_bound_process(point) * 1e3)
    figure("w_eq26_process_low_mm", equations.width_bound_process(point, "low") * 1e3)
    figure("w_eq26_model_mm", equations.width_bound_model(point) * 1e3)

    # the cubic behind Eq. 26, at 0 and 1 mA
    for load in (0.0, 1e-3):
        point = equations.operating_point(params, load)
        pair = max(equations.cubic_poles(point), key=lambda root: abs(root.imag))
        figure(f"cubic_pair_real_{milliamps(load)}_mhz", pair.real / (2e6 * math.pi))
        figure(f"cubic_pair_imag_{milliamps(load)}_mhz", abs(pair.imag) / (2e6 * math.pi))
        width = equations.least_pass_width(point)
        figure(f"w_cubic_{milliamps(load)}_mm", (width if width is not None else 0.0) * 1e3)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        setting = blocks.setting_from_environment()
        measurement = blocks.measure(setting)
        if setting.static:
            print_budget(measurement, with_line=False)
            return 0
        print_noise(measurement)
        print_loop(measurement)
        print_psrr(measurement)
        print_budget(measurement, with_line=True)
        print_params(measurement)
        print_equations(measurement.params)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_ngspice_s", usage.ru_utime + usage.ru_stime)
    except (blocks.BlockError, ValueError, KeyError, OSError, ZeroDivisionError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
