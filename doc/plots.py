#!/usr/bin/env python3
# ==============================================================================
# plots.py  ·  datasheet plots from the benches
# ==============================================================================
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from model import records  # noqa: E402

CONFIG = "signoff/ldo.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOADS = {"0.0": "0 mA", "0.001": "1 mA", "0.05": "50 mA"}
STYLES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
DPI = 90


class PlotError(RuntimeError):
    pass


def simulate(bench, corner, options, extra=()):
    """Run one bench at one corner into its own folder; returns the bench's run folders."""
    out = os.path.join(options.runs, "plots", f"{bench}-{corner}")
    command, status = records.simulate(options, bench, out, [corner], ("--samples", "0", *extra))

    # signoff sim also exits non-zero for a row that is missed, such as a pending stretch row, so the
    # status is reported and each run's data file is what must be present
    if status != 0:
        print(f"plots.py: {command} exited {status}, see {out}.log", file=sys.stderr)
    return os.path.join(out, "spec", bench)


def load(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if data.shape[1] < columns or len(data) < 3:
        raise PlotError(f"{path} holds {data.shape} values, needs {columns} columns")
    return data


def finish(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", name), dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(options):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    colours = dict(zip(LOADS, ["tab:blue", "tab:orange", "tab:green"]))
    for corner in CORNERS:
        folder = simulate("loop", corner, options, ["--at", "iload=" + ",".join(LOADS)])
        for level, label in LOADS.items():
            data = load(os.path.join(folder, f"{corner}_iload_{level}", "loop.dat"), 8)
            freq, t = measure.loop_record(data)
            phase = measure.loop_phase(t)
            name = f"{corner}, {label}"
            top.semilogx(freq, 20 * np.log10(np.abs(t)), STYLES[corner], color=colours[level], label=name)
            bottom.semilogx(freq, phase, STYLES[corner], color=colours[level])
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
    finish(figure, "loop_gain.png")


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

def load_step(options):
    figure, axes = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(7, 5))
    levels = {"0.0": "0", "0.001": "1"}
    for corner in CORNERS:
        folder = simulate("load_step", corner, options, ["--at", "ilow=" + ",".join(levels)])
        for (rise, fall), level in zip(axes, levels):
            data = load(os.path.join(folder, f"{corner}_ilow_{level}", "load_step.dat"), 6)
            time = data[:, 0] * 1e6
            vout = data[:, 1]
            rise.plot(time - 20, vout, STYLES[corner], linewidth=1, label=corner)
            fall.plot(time - 50, vout, STYLES[corner], linewidth=1, label=corner)
    for (rise, fall), label in zip(axes, levels.values()):
        rise.set_title(f"{label} to 50 mA, 1 us edge", fontsize=8)
        fall.set_title(f"50 to {label} mA, 1 us edge", fontsize=8)
        rise.set_ylabel("vout (V)", fontsize=8)
    for axis in axes.flat:
        axis.set_xlim(-1, 4)
        axis.axhspan(1.08, 1.32, color="grey", alpha=0.08)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time from edge (us)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("Load step from 0 and from 1 mA, extracted core, load_step bench", fontsize=10)
    finish(figure, "load_step.png")


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def noise(options):
    folder = simulate("model", "tt", options)
    path = os.path.join(folder, "tt", "noise.csv")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, comments="#")
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    names = table.dtype.names or ()
    needed = ("freq_hz", "model_v_rthz", "ngspice_v_rthz")
    if any(name not in names for name in needed) or len(table) < 3:
        raise PlotError(f"{path} has columns {names}, needs {needed}")
    figure, axis = plt.subplots(figsize=(7, 4))
    freq = table["freq_hz"]
    for name in names:
        if name not in needed:
            axis.loglog(freq, table[name] * 1e9, linewidth=0.7, alpha=0.7, label=name.removesuffix("_v_rthz"))
    axis.loglog(freq, table["ngspice_v_rthz"] * 1e9, "k-", linewidth=2, label="ngspice .noise")
    axis.loglog(freq, table["model_v_rthz"] * 1e9, "r--", linewidth=1.5, label="model, device equations")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise (nV/rtHz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Output noise density at 10 mA, tt: the model's prediction from device equations, its groups\n"
                   "and the block spectra (blocks) against ngspice .noise of the regulator, extracted core, model bench",
                   fontsize=8)
    finish(figure, "noise.png")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PLOTS = {"loop_gain": loop_gain, "load_step": load_step, "noise": noise}


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "runs"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv[1:])
    options.runs = os.path.abspath(options.runs)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plots {', '.join(unknown)}")

    # Every plot is tried, so that one failure leaves the others drawn, and any failure fails the command.
    failures = 0
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](options)
        except (PlotError, measure.MeasureError) as error:
            print(f"plots.py {name}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
