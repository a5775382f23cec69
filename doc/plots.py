#!/usr/bin/env python3
# ==============================================================================
# plots.py  ·  datasheet plots from the loop and load-step benches
# ==============================================================================
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "signoff/ldo.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOADS = {"0.0": "0 mA", "0.001": "1 mA", "0.05": "50 mA"}
STYLES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}


def simulate(bench, corner):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return os.path.join(ROOT, "build", "signoff", f"ldo.sim.{bench}", "spec", bench)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain():
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    colours = dict(zip(LOADS, ["tab:blue", "tab:orange", "tab:green"]))
    for corner in CORNERS:
        folder = simulate("loop", corner)
        for load, label in LOADS.items():
            data = np.loadtxt(os.path.join(folder, f"{corner}_iload_{load}", "loop.dat"))
            freq, t = measure.loop_record(data)
            phase = measure.loop_phase(t)
            name = f"{corner}, {label}"
            top.semilogx(freq, 20 * np.log10(np.abs(t)), STYLES[corner], color=colours[load], label=name)
            bottom.semilogx(freq, phase, STYLES[corner], color=colours[load])
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-60, 120)
    bottom.set_ylim(-270, 0)
    bottom.set_xlim(10, 1e9)
    top.legend(fontsize=7, ncol=3)
    top.set_title("Return ratio at fb, extracted core, loop bench")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "loop_gain.png"), dpi=90)


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

def load_step():
    figure, (rise, fall) = plt.subplots(1, 2, sharey=True, figsize=(7, 3.5))
    for corner in CORNERS:
        folder = simulate("load_step", corner)
        data = np.loadtxt(os.path.join(folder, corner, "load_step.dat"))
        time = data[:, 0] * 1e6
        vout = data[:, 1]
        rise.plot(time - 20, vout, STYLES[corner], label=corner)
        fall.plot(time - 50, vout, STYLES[corner], label=corner)
    rise.set_xlim(-1, 4)
    fall.set_xlim(-1, 4)
    rise.set_title("1 to 50 mA, 1 us edge", fontsize=9)
    fall.set_title("50 to 1 mA, 1 us edge", fontsize=9)
    rise.set_ylabel("vout (V)")
    for axis in (rise, fall):
        axis.set_xlabel("time from edge (us)")
        axis.axhspan(1.08, 1.32, color="grey", alpha=0.08)
        axis.grid(True, alpha=0.3)
    rise.legend(fontsize=7)
    figure.suptitle("Load step, extracted core, load_step bench", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "load_step.png"), dpi=90)


if __name__ == "__main__":
    loop_gain()
    load_step()
