#!/usr/bin/env python3
# ==============================================================================
# records.py  ·  long records of PSRR and output error
# ==============================================================================
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT   = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/ldo.toml"
LIMITS = "signoff/ldo.limits.toml"

CORNERS  = ["tt", "slow_cold", "fast_hot"]
LOADS_MA = [0, 0.1, 0.3, 1, 3, 10, 20, 30, 50]
SUPPLIES = [1.55, 1.8, 1.95]
GRID_HZ  = 10 ** np.linspace(1, 8, 36)
SOURCES  = ["transistors", "model"]
STYLES   = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
LABELS   = {"transistors": "extracted core", "model": "model"}
BENCHES  = {"psrr":     {"transistors": "psrr", "model": "model"},
            "mismatch": {"transistors": "dc",   "model": "model"}}

PSRR_CSV         = "doc/psrr_record.csv"
PSRR_PNG         = "doc/psrr_record.png"
MISMATCH_CSV     = "doc/mismatch_record.csv"
MISMATCH_PNG     = "doc/mismatch_record.png"
PSRR_COLUMNS     = ["source", "netlist", "corner", "iload_ma", "freq_hz", "psrr_db", "note"]
MISMATCH_COLUMNS = ["source", "netlist", "corner", "vdd", "sample", "vout_error_pct", "note"]


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration and limits
# ------------------------------------------------------------------------------

def read_toml(name):
    with open(os.path.join(ROOT, name), "rb") as handle:
        return tomllib.load(handle)


def limit(row, bound):
    """The specification's bound of a locked row, from the limits file."""
    for spec in read_toml(LIMITS).get("spec", []):
        if spec["name"] == row:
            return float(spec[bound])
    raise RecordError(f"{LIMITS} has no row {row}")


def has_bench(config, name):
    return any(bench["name"] == name for bench in read_toml(config).get("bench", []))


def missing_model(args, columns, rows, failures, lines):
    """A record's row, failure and header line for a configuration without the model bench."""
    reason = f"{args.config} has no model bench"
    row = dict.fromkeys(columns, "")
    row.update(source="model", netlist="model", note=f"not run: {reason}")
    rows.append(row)
    failures.append(f"model: {reason}")
    lines.append(f"model: not run, {reason}")


# ------------------------------------------------------------------------------
# Running signoff sim
# ------------------------------------------------------------------------------

def simulate(args, bench, out, corners, extra=()):
    """Run one signoff sim into out, its log beside it; returns the command and exit status."""
    command = ["signoff", "sim", args.config, bench, "--corner", ",".join(corners),
               "-j", str(args.jobs), "--out", out, *extra]
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out + ".log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return " ".join(command), status


def sim_reason(out):
    """The first row that signoff sim did not report as met, from its log."""
    try:
        with open(out + ".log") as handle:
            rows = [line.strip() for line in handle if line.startswith("row ") and ", met " not in line]
    except OSError:
        return "no log"
    return rows[0][:200] if rows else "no row reported unmet"


def netlist_of(folder):
    """Which netlist a run simulated, from the cell list that signoff wrote for it."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            head = handle.read(4000)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    return "extracted core" if "ldo_core, extracted" in head else "schematic"


def run_failure(folder, log="run.log"):
    """The reason a run gave no record, from its log."""
    if not os.path.isdir(folder):
        return f"no run folder {os.path.basename(folder)}"
    path = os.path.join(folder, log)
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError:
        return f"run folder without {log}"
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or [f"empty {log}"])[-1][:160]


def printed(folder, name, log="run.log"):
    """A figure printed as 'name = number' in a run's log."""
    path = os.path.join(folder, log)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise RecordError(f"{os.path.basename(folder)} printed no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise RecordError(f"{os.path.basename(folder)} printed {name} = {found[-1]}")
    return value


def read_table(path):
    """Columns of a CSV with one header line, as float arrays by name."""
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise RecordError(f"{path} holds {len(lines)} lines")
    names = [name.strip() for name in lines[0].split(",")]
    data = np.array([[float(v) for v in line.split(",")] for line in lines[1:]])
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} has rows that do not match its header or are not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

def stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_csv(name, header, columns, rows):
    with open(os.path.join(ROOT, name), "w", newline="") as handle:
        handle.write(f"# {name}  ·  generated by model/records.py, do not edit\n")
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def titles(sources, record):
    return " and ".join(f"{LABELS[s]} ({BENCHES[record][s]} bench)" for s in sources) or "no source"


def caption(figure, lines):
    wrapped = [part for line in lines for part in textwrap.wrap(line, 150, subsequent_indent="    ")]
    figure.text(0.01, 0.005, "\n".join(wrapped), fontsize=6, va="bottom", ha="left", color="0.3")


# ------------------------------------------------------------------------------
# PSRR record
# ------------------------------------------------------------------------------

def psrr_transistors(args):
    """Rows of the psrr bench at every corner and load, one per frequency point."""
    out = os.path.join(args.runs, "record-psrr", "transistors")
    loads = ",".join(repr(load / 1000) for load in LOADS_MA)
    command, status = simulate(args, "psrr", out, CORNERS, ["--at", f"iload={loads}"])
    rows, failures = [], []
    for corner in CORNERS:
        for load in LOADS_MA:
            folder = os.path.join(out, "spec", "psrr", f"{corner}_iload_{load / 1000!r}")
            base = {"source": "transistors", "corner": corner, "iload_ma": load}
            try:
                data = np.loadtxt(os.path.join(folder, "psrr.dat"), ndmin=2)
                if data.shape[1] < 2 or len(data) < 100 or not np.all(np.isfinite(data[:, :2])):
                    raise RecordError(f"psrr.dat of {corner} at {load} mA is short or not finite")
                netlist = netlist_of(folder)
            except (OSError, ValueError, RecordError) as error:
                reason = run_failure(folder) if not os.path.exists(os.path.join(folder, "psrr.dat")) else str(error)
                rows.append({**base, "netlist": "", "freq_hz": "", "psrr_db": "", "note": f"failed: {reason}"})
                failures.append(f"transistors {corner} {load} mA: {reason}")
                continue
            # every fourth point of the bench's 20 per decade, the record's grid
            for freq, rejection in data[::4, :2]:
                rows.append({**base, "netlist": netlist, "freq_hz": f"{freq:.4g}",
                             "psrr_db": f"{rejection:.2f}", "note": ""})
    notes = [f"transistors: signoff sim exited {status}: {sim_reason(out)}"] if status else []
    return command, notes, rows, failures


def psrr_model(args):
    """Rows of the model bench's psrr.csv at every corner."""
    out = os.path.join(args.runs, "record-psrr", "model")
    command, status = simulate(args, "model", out, CORNERS)
    rows, failures = [], []
    for corner in CORNERS:
        path = os.path.join(out, "spec", "model", corner, "psrr.csv")
        base = {"source": "model", "netlist": "model", "corner": corner}
        try:
            table = read_table(path)
            loads = {name: match for name in table
                     if (match := re.fullmatch(r"psrr_([0-9.]+)ma_db", name))}
            if "freq_hz" not in table or not loads:
                raise RecordError(f"{path} has columns {list(table)}, not freq_hz and psrr_*ma_db")
        except (OSError, ValueError, RecordError) as error:
            reason = str(error) if os.path.exists(path) else run_failure(os.path.dirname(path), "command.log")
            rows.append({**base, "iload_ma": "", "freq_hz": "", "psrr_db": "", "note": f"failed: {reason}"})
            failures.append(f"model {corner}: {reason}")
            continue
        # the model's own sweep is denser, so it is interpolated onto the record's grid
        grid = np.log10(GRID_HZ)
        for name, match in loads.items():
            values = np.interp(grid, np.log10(table["freq_hz"]), table[name], left=np.nan, right=np.nan)
            for freq, rejection in zip(GRID_HZ, values):
                if np.isfinite(rejection):
                    rows.append({**base, "iload_ma": f"{float(match.group(1)):g}", "freq_hz": f"{freq:.4g}",
                                 "psrr_db": f"{rejection:.2f}", "note": ""})
    notes = [f"model: signoff sim exited {status}: {sim_reason(out)}"] if status else []
    return command, notes, rows, failures


def at_frequency(rows, source, corner, load, freq):
    """PSRR at one frequency by log interpolation, or None where the run failed."""
    points = [(float(r["freq_hz"]), float(r["psrr_db"])) for r in rows
              if r["source"] == source and r["corner"] == corner
              and r["freq_hz"] and float(r["iload_ma"]) == load]
    if not points:
        return None
    points.sort()
    freqs, values = np.array(points).T
    return float(np.interp(np.log10(freq), np.log10(freqs), values))


def psrr_plot(rows, header, verdicts, minimum, stretch, sources):
    figure, axes = plt.subplots(2, 2, figsize=(7, 5.2))
    panels = dict(zip(CORNERS, [axes[0, 0], axes[0, 1], axes[1, 0]]))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(LOADS_MA)))
    for corner, axis in panels.items():
        for load, colour in zip(LOADS_MA, colours):
            for source, style in (("transistors", "-"), ("model", "--")):
                points = [(float(r["freq_hz"]), float(r["psrr_db"])) for r in rows
                          if r["source"] == source and r["corner"] == corner
                          and r["freq_hz"] and float(r["iload_ma"]) == load]
                if points:
                    freq, value = np.array(points).T
                    label = f"{load:g} mA" if source == "transistors" else None
                    axis.semilogx(freq, value, style, color=colour, linewidth=1, label=label)
        axis.plot(1e5, minimum, "rv", markersize=5)
        axis.set_title(corner, fontsize=8)
        axis.set_xlim(10, 1e8)
        axis.set_ylabel("PSRR (dB)", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(True, alpha=0.3)
    panels["tt"].legend(fontsize=5, ncol=3)
    panels["slow_cold"].text(0.02, 0.03, "solid: extracted core, dashed: model", fontsize=6,
                             transform=panels["slow_cold"].transAxes)

    summary = axes[1, 1]
    for corner, colour in zip(CORNERS, ["tab:blue", "tab:orange", "tab:green"]):
        for source, style, marker in (("transistors", "-", "o"), ("model", "--", "s")):
            points = [(load, at_frequency(rows, source, corner, load, 1e5)) for load in LOADS_MA]
            points = [(max(load, 0.03), value) for load, value in points if value is not None]
            if points:
                load, value = np.array(points).T
                summary.semilogx(load, value, style, color=colour, marker=marker, markersize=3,
                                 markerfacecolor="none" if source == "model" else colour,
                                 linewidth=1, label=f"{corner}, {LABELS[source]}")
    summary.axhline(minimum, color="red", linewidth=0.8)
    summary.axhline(stretch, color="red", linewidth=0.8, linestyle=":")
    summary.set_title("at 100 kHz; 0 mA drawn at 0.03 mA", fontsize=8)
    summary.set_xlabel("load (mA)", fontsize=7)
    summary.tick_params(labelsize=6)
    summary.grid(True, alpha=0.3)
    summary.legend(fontsize=5)
    for axis in (axes[1, 0],):
        axis.set_xlabel("frequency (Hz)", fontsize=7)

    misses = [v for v in verdicts if "missed" in v]
    if misses:
        summary.text(0.02, 0.03, "missed at 10 mA:\n" + "\n".join(misses),
                     transform=summary.transAxes, fontsize=5.5, color="red")

    figure.suptitle(f"PSRR record: {titles(sources, 'psrr')}, {header[1][len('date: '):]}", fontsize=8)
    caption(figure, header[:1] + header[2:4])
    figure.tight_layout(rect=(0, 0.09, 1, 0.97))
    figure.savefig(os.path.join(ROOT, PSRR_PNG), dpi=90)
    plt.close(figure)


def record_psrr(args):
    minimum, stretch = limit("psrr", "min"), limit("psrr_stretch", "min")
    rows, failures, lines, commands, notes = [], [], [], [], []

    if "transistors" in args.sources:
        command, noted, part, failed = psrr_transistors(args)
        rows += part
        failures += failed
        notes += noted
        netlists = sorted({r["netlist"] for r in part if r["netlist"]})
        lines.append(f"transistors: psrr bench at every corner and load, 5 points a decade; "
                     f"ldo_core {', '.join(netlists) or 'not run'}, other cells schematic")
        commands.append(command)
    else:
        lines.append("transistors: not requested")

    if "model" not in args.sources:
        lines.append("model: not requested")
    elif not has_bench(args.config, "model"):
        missing_model(args, PSRR_COLUMNS, rows, failures, lines)
    else:
        command, noted, part, failed = psrr_model(args)
        rows += part
        failures += failed
        notes += noted
        lines.append("model: model bench's psrr.csv at every corner, interpolated in log frequency onto 5 points a decade")
        commands.append(command)

    # the specification's limit holds at 100 kHz and 10 mA only
    verdicts = []
    for corner in CORNERS:
        for source in SOURCES:
            value = at_frequency(rows, source, corner, 10, 1e5)
            if value is None:
                continue
            state = ("missed" if value < minimum else
                     "met, stretch missed" if value < stretch else "met with stretch")
            verdicts.append(f"{source} {corner} {value:.2f} dB {state}")

    header = [f"made by: {args.made_by}",
              f"date: {stamp()}",
              *lines,
              *(f"command: {command}" for command in commands),
              f"limit: the specification's {minimum:g} dB at 100 kHz and 10 mA, stretch {stretch:g} dB; "
              + ("; ".join(verdicts) if verdicts else "no figure at 10 mA"),
              *(f"note: {note}" for note in notes),
              *(f"failed: {failure}" for failure in failures)]
    write_csv(PSRR_CSV, header, PSRR_COLUMNS, rows)
    sources = [s for s in SOURCES if any(r["source"] == s and r["psrr_db"] for r in rows)]
    psrr_plot(rows, header, verdicts, minimum, stretch, sources)
    return failures


# ------------------------------------------------------------------------------
# Mismatch record
# ------------------------------------------------------------------------------

def mismatch_source(args, source, bench, settings, extra, log):
    """Per-sample output error of one source at every corner and setting.

    settings maps the vdd column's entry to the run folders' tag, such as
    1.8 to vdd_1.8. The exit status of signoff sim is noted, not judged: it
    also reflects other rows of the bench, while every sample's figure is
    checked for itself.
    """
    rows, failures, commands, notes = [], [], [], []
    for corner in CORNERS:
        out = os.path.join(args.runs, "record-mismatch", source, corner)
        command, status = simulate(args, bench, out, [corner], ["--samples", str(args.samples), *extra])
        commands.append(command)
        if status != 0:
            notes.append(f"{source} {corner}: signoff sim exited {status}: {sim_reason(out)}")
        for supply, tag in settings.items():
            for k in range(1, args.samples + 1):
                folder = os.path.join(out, "spec", bench, f"{corner}_{tag}_sample_{k}")
                base = {"source": source, "corner": corner, "vdd": supply, "sample": k}
                try:
                    value = printed(folder, "vout_error_pct", log)
                    netlist = netlist_of(folder) if source == "transistors" else "model"
                except RecordError as error:
                    reason = run_failure(folder, log) if not os.path.isdir(folder) else str(error)
                    rows.append({**base, "netlist": "", "vout_error_pct": "", "note": f"failed: {reason}"})
                    failures.append(f"{source} {corner} {supply} sample {k}: {reason}")
                    continue
                rows.append({**base, "netlist": netlist, "vout_error_pct": f"{value:.5f}", "note": ""})
    return commands, notes, rows, failures


def statistics(values, maximum):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        return None
    return {"count": len(values), "mean": values.mean(), "sigma": values.std(ddof=1),
            "worst": values.max(), "beyond": int(np.sum(values > maximum))}


def worst_per_sample(rows, source, corner):
    """Each sample's worst error over the supplies, where every supply gave one."""
    by_sample = {}
    for r in rows:
        if r["source"] == source and r["corner"] == corner:
            by_sample.setdefault(r["sample"], []).append(r["vout_error_pct"])
    return [max(float(v) for v in values) for values in by_sample.values() if all(values)]


def summary_lines(rows, maximum, sources):
    lines = []
    for source in sources:
        for corner in CORNERS:
            groups = sorted({r["vdd"] for r in rows if r["source"] == source and r["corner"] == corner},
                            key=str)
            for supply in groups:
                values = [float(r["vout_error_pct"]) for r in rows if r["source"] == source
                          and r["corner"] == corner and r["vdd"] == supply and r["vout_error_pct"]]
                failed = sum(1 for r in rows if r["source"] == source and r["corner"] == corner
                             and r["vdd"] == supply and not r["vout_error_pct"])
                where = f"{supply} V" if supply != "" else "corner supply"
                lines.append(describe(source, corner, where, statistics(values, maximum), failed, maximum))
            if len(groups) > 1:
                values = worst_per_sample(rows, source, corner)
                lines.append(describe(source, corner, "worst of the supplies",
                                      statistics(values, maximum), None, maximum))
    return lines


def describe(source, corner, where, stats, failed, maximum):
    if stats is None:
        return f"summary: {source} {corner} {where}: fewer than two samples"
    state = "missed" if stats["beyond"] else "met"
    text = (f"summary: {source} {corner} {where}: count {stats['count']}, mean {stats['mean']:.4f} %, "
            f"sigma {stats['sigma']:.4f} %, worst {stats['worst']:.4f} %, "
            f"{stats['beyond']} beyond the specification's {maximum:g} % ({state})")
    return text + (f", {failed} runs failed" if failed else "")


def mismatch_plot(rows, header, maximum, sources):
    figure, axes = plt.subplots(1, 3, figsize=(7, 4), sharey=True)
    largest = max([maximum] + [v for s in SOURCES for c in CORNERS for v in worst_per_sample(rows, s, c)])
    bins = np.linspace(0, 1.05 * largest, 31)
    for axis, corner in zip(axes, CORNERS):
        for source, colour, where in (("transistors", "tab:blue", "worst of the supplies"),
                                      ("model", "tab:orange", "corner supply")):
            values = worst_per_sample(rows, source, corner)
            if not values:
                continue
            stats = statistics(values, maximum)
            axis.hist(values, bins=bins, color=colour, alpha=0.6, label=LABELS[source])
            if stats:
                axis.text(0.98, 0.97 if source == "transistors" else 0.80,
                          f"{LABELS[source]}, {where}\nn {stats['count']}, mean {stats['mean']:.3f} %\n"
                          f"sigma {stats['sigma']:.3f} %, worst {stats['worst']:.3f} %\n"
                          f"beyond {maximum:g} %: {stats['beyond']}",
                          transform=axis.transAxes, fontsize=5.5, ha="right", va="top")
        axis.axvline(maximum, color="red", linewidth=0.8)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("worst |VOUT - 1.2 V|, 0 to 50 mA (%)", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("samples", fontsize=7)
    figure.suptitle(f"Output error over mismatch: {titles(sources, 'mismatch')}, "
                    f"{header[1][len('date: '):]}", fontsize=8)
    caption(figure, header[:1] + header[2:4])
    figure.tight_layout(rect=(0, 0.1, 1, 0.95))
    figure.savefig(os.path.join(ROOT, MISMATCH_PNG), dpi=90)
    plt.close(figure)


def record_mismatch(args):
    maximum = limit("output_accuracy", "max")
    rows, failures, lines, commands, notes = [], [], [], [], []

    if "transistors" in args.sources:
        supplies = {supply: f"vdd_{supply!r}" for supply in SUPPLIES}
        at = ["--at", "vdd=" + ",".join(repr(supply) for supply in SUPPLIES)]
        ran, noted, part, failed = mismatch_source(args, "transistors", "dc", supplies, at, "run.log")
        rows += part
        failures += failed
        commands += ran
        notes += noted
        netlists = sorted({r["netlist"] for r in part if r["netlist"]})
        lines.append(f"transistors: dc bench, {args.samples} samples at each corner and supply; "
                     f"ldo_core {', '.join(netlists) or 'not run'}, other cells schematic")
    else:
        lines.append("transistors: not requested")

    if "model" not in args.sources:
        lines.append("model: not requested")
    elif not has_bench(args.config, "model"):
        missing_model(args, MISMATCH_COLUMNS, rows, failures, lines)
    else:
        ran, noted, part, failed = mismatch_source(args, "model", "model", {"": "static_1.0"},
                                                   ["--at", "static=1"], "command.log")
        rows += part
        failures += failed
        commands += ran
        notes += noted
        lines.append(f"model: model bench's static error, {args.samples} samples at each corner and its supply")

    sources = [s for s in SOURCES if any(r["source"] == s and r["vout_error_pct"] for r in rows)]
    header = [f"made by: {args.made_by}",
              f"date: {stamp()}",
              *lines,
              *(f"command: {command}" for command in commands),
              f"limit: the specification's {maximum:g} % on every sample (output_accuracy row)",
              *summary_lines(rows, maximum, sources),
              *(f"note: {note}" for note in notes),
              *(f"failed: {failure}" for failure in failures[:50]),
              *([f"failed: {len(failures) - 50} more"] if len(failures) > 50 else [])]
    write_csv(MISMATCH_CSV, header, MISMATCH_COLUMNS, rows)
    mismatch_plot(rows, header, maximum, sources)
    return failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="long records of PSRR and output error")
    parser.add_argument("record", choices=["psrr", "mismatch"])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "runs"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--sources", nargs="+", choices=SOURCES, default=SOURCES)
    parser.add_argument("--made-by", default=None, help="command to name in the record")
    args = parser.parse_args(argv[1:])
    args.runs = os.path.abspath(args.runs)
    if args.made_by is None:
        args.made_by = "python3 model/records.py " + " ".join(argv[1:])
    if args.samples < 100 and args.record == "mismatch":
        parser.error("the mismatch record needs at least 100 samples")

    try:
        failures = (record_psrr if args.record == "psrr" else record_mismatch)(args)
    except RecordError as error:
        print(f"records.py {args.record}: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"records.py {args.record}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
