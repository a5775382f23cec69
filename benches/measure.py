#!/usr/bin/env python3
# ==============================================================================
# measure.py  ·  figures from bench waveforms and loop data
# ==============================================================================
# Every function raises MeasureError when its input cannot give the figure,
# so a garbled or truncated record never turns into a number.

import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vectors(*arrays, minimum=3):
    out = [np.asarray(a, dtype=float) for a in arrays]
    length = len(out[0])
    if length < minimum:
        raise MeasureError(f"record has {length} points, needs {minimum}")
    for a in out:
        if a.ndim != 1 or len(a) != length:
            raise MeasureError("vectors differ in length")
        if not np.all(np.isfinite(a)):
            raise MeasureError("record holds a value that is not finite")
    return out


def _rising(x, name):
    if not np.all(np.diff(x) > 0):
        raise MeasureError(f"{name} does not rise monotonically")


# ------------------------------------------------------------------------------
# Loop gain from Middlebrook's double injection
# ------------------------------------------------------------------------------

def return_ratio(tv, ti):
    """Return ratio from the voltage and current loop gains at the break."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_phase(t):
    """Unwrapped phase in degrees, shifted so that the first point lies within ±180."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def loop_record(data):
    """Frequency and return ratio from the loop bench's wrdata columns.

    wrdata pairs each vector with its own scale: f, re(tv), f, im(tv), f, re(ti), f, im(ti).
    """
    tv = data[:, 1] + 1j * data[:, 3]
    ti = data[:, 5] + 1j * data[:, 7]
    return data[:, 0], return_ratio(tv, ti)


def loop_figures(freq, t):
    """Phase margin, unity-gain frequency and gain margin of a return ratio.

    The phase is unwrapped from the lowest frequency, where negative feedback
    gives a phase near 0. The margin is the least over every unity-gain
    crossing; the unity-gain frequency is the first crossing.
    """
    if np.iscomplexobj(freq) or not np.iscomplexobj(t):
        raise MeasureError("frequency must be real and the loop gain complex")
    freq, re, im = _vectors(freq, np.real(t), np.imag(t))
    _rising(freq, "frequency")
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive")
    t = re + 1j * im
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")

    phase = loop_phase(t)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase at the lowest frequency is {phase[0]:.0f} deg, "
                           "so the feedback is not negative there")

    logf = np.log10(freq)
    decibel = 20 * np.log10(np.maximum(magnitude, 1e-300))
    crossings = []
    for k in np.nonzero((decibel[:-1] > 0) != (decibel[1:] > 0))[0]:
        share = decibel[k] / (decibel[k] - decibel[k + 1])
        crossings.append((10 ** (logf[k] + share * (logf[k + 1] - logf[k])),
                          phase[k] + share * (phase[k + 1] - phase[k])))
    if not crossings:
        raise MeasureError("loop gain never falls to unity in the record")

    ugf = crossings[0][0]
    margin = min(180.0 + p for _, p in crossings)

    gain_margin = None
    for k in np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]:
        share = (phase[k] + 180) / (phase[k] - phase[k + 1])
        level = decibel[k] + share * (decibel[k + 1] - decibel[k])
        if level < 0:
            gain_margin = -level if gain_margin is None else min(gain_margin, -level)
    return margin, ugf, gain_margin


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def _rejection_record(freq, h):
    if np.iscomplexobj(freq):
        raise MeasureError("frequency must be real")
    freq, re, im = _vectors(freq, np.real(h), np.imag(h))
    _rising(freq, "frequency")
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive")
    magnitude = np.hypot(re, im)
    if np.any(magnitude == 0):
        raise MeasureError("supply gain is zero, so its rejection is unbounded")
    return np.log10(freq), -20 * np.log10(magnitude)


def rejection_db(freq, h, at):
    """PSRR in dB, -20·log10|h| of the supply gain h, at frequency `at`.

    Interpolated linearly in dB over log frequency.
    """
    logf, decibel = _rejection_record(freq, h)
    if not at > 0 or not logf[0] <= np.log10(at) <= logf[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the record")
    return float(np.interp(np.log10(at), logf, decibel))


def worst_rejection(freq, h, low, high):
    """Least PSRR in dB over the band from low to high, and its frequency.

    Between points the rejection is linear in log frequency, so its least
    lies on a point of the record or on an edge of the band.
    """
    logf, decibel = _rejection_record(freq, h)
    if not 0 < low < high or not logf[0] <= np.log10(low) or not np.log10(high) <= logf[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the record")
    inside = (logf > np.log10(low)) & (logf < np.log10(high))
    candidates = np.concatenate([[np.log10(low)], logf[inside], [np.log10(high)]])
    levels = np.interp(candidates, logf, decibel)
    k = int(np.argmin(levels))
    return float(levels[k]), float(10 ** candidates[k])


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

def settling(time, v, start, band_pct):
    """Time from start until v stays within band_pct of its final value, and overshoot in %."""
    time, v = _vectors(time, v)
    _rising(time, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    after = time >= start
    final = v[-1]
    if final <= 0:
        raise MeasureError("final value is not positive")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.max(np.abs(v[tail] - final)) > band_pct / 400 * final:
        raise MeasureError("record ends before the output settles")
    outside = np.nonzero(after & (np.abs(v - final) > band_pct / 100 * final))[0]
    if len(outside) == 0:
        settle = 0.0
    else:
        last = outside[-1]
        settle = time[last + 1] - start
    overshoot = (np.max(v[after]) - final) / final * 100
    return settle, overshoot


def step_deviation(time, v, edge, until, before=2e-6):
    """Deviation of v after an edge from its mean over `before` seconds ahead of it.

    Returns (largest drop, largest rise), both positive when they occur.
    """
    time, v = _vectors(time, v)
    _rising(time, "time")
    if not time[0] <= edge - before or until > time[-1] or until <= edge:
        raise MeasureError("step window lies outside the record")
    ahead = (time >= edge - before) & (time < edge)
    window = (time >= edge) & (time <= until)
    if ahead.sum() < 2 or window.sum() < 2:
        raise MeasureError("too few points around the step")
    level = np.mean(v[ahead])
    return level - np.min(v[window]), np.max(v[window]) - level


def ring_ratio(time, v, start, stop, floor_share=0.01, floor=50e-6):
    """Largest ratio of successive same-polarity swings of v about its settled level.

    The settled level is the mean over the last 20% of [start, stop], and the
    count starts at the largest deviation, so a small offset ahead of the edge
    is no lobe. From there the record is cut into lobes where it crosses the
    level, each taken at its extreme. Swings under floor_share of the largest,
    or under floor volts, are no lobe, so a response that never crosses its
    level gives 0.
    """
    time, v = _vectors(time, v)
    _rising(time, "time")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("ring window lies outside the record")
    window = (time >= start) & (time <= stop)
    if window.sum() < 20:
        raise MeasureError("too few points in the ring window")
    t, deviation = time[window], v[window]
    late = t >= stop - 0.2 * (stop - start)
    deviation = deviation - np.mean(deviation[late])

    peak = int(np.argmax(np.abs(deviation)))
    largest = abs(deviation[peak])
    if largest == 0:
        return 0.0
    least = max(floor_share * largest, floor)
    if np.ptp(deviation[late]) > 2 * least:
        raise MeasureError("record ends before the ring dies out")
    deviation = deviation[peak:]

    # lobes between crossings of the settled level, with hysteresis of `least`
    lobes, sign, extreme = [], 0, 0.0
    for value in deviation:
        if sign == 0:
            if abs(value) > least:
                sign, extreme = np.sign(value), value
        elif np.sign(value) == sign or abs(value) <= least:
            if abs(value) > abs(extreme) and np.sign(value) == sign:
                extreme = value
        else:
            lobes.append(extreme)
            sign, extreme = np.sign(value), value
    if sign != 0:
        lobes.append(extreme)

    ratio = 0.0
    for first, second in zip(lobes, lobes[2:]):
        ratio = max(ratio, abs(second) / abs(first))
    return float(ratio)


def plateau_ripple(time, v, load, least=2e-6, tail=0.25):
    """Largest peak-to-peak of v over the last `tail` share of each load plateau.

    A plateau is a stretch of at least `least` seconds over which the load
    stays within 1% of its full swing. Also returns the number of plateaus.
    """
    time, v, load = _vectors(time, v, load)
    _rising(time, "time")
    swing = np.ptp(load)
    if swing <= 0:
        raise MeasureError("load never changes")
    steady = np.abs(np.gradient(load, time)) * least < 0.01 * swing
    worst, count = 0.0, 0
    k = 0
    while k < len(time):
        if not steady[k]:
            k += 1
            continue
        end = k
        while end + 1 < len(time) and steady[end + 1]:
            end += 1
        if time[end] - time[k] >= least:
            late = (time >= time[end] - tail * (time[end] - time[k])) & (time <= time[end])
            worst = max(worst, np.ptp(v[late]))
            count += 1
        k = end + 1
    if count < 2:
        raise MeasureError("fewer than two load plateaus in the record")
    return worst, count


def bleeder_slope(load, supply, upto=1.5e-3):
    """Largest |dI_bleed/dI_pass| over loads up to `upto`, from the supply current.

    With the rest of the idle current constant, d(supply)/d(load) = 1/(1 - slope).
    """
    load, supply = _vectors(load, supply)
    _rising(load, "load")
    if abs(load[0]) > 1e-9:
        raise MeasureError("load sweep does not start at zero")
    keep = load <= upto * (1 + 1e-9)
    if keep.sum() < 3:
        raise MeasureError("too few points below the upper load")
    gain = np.diff(supply[keep]) / np.diff(load[keep])
    if np.any(gain <= 0):
        raise MeasureError("supply current does not rise with the load")
    return float(np.max(np.abs(1 - 1 / gain)))


def dropout(vin, vout, reference=1.8, fall_pct=2.0):
    """VIN - VOUT where VOUT has fallen fall_pct below its value at VIN = reference."""
    vin, vout = _vectors(vin, vout)
    order = np.argsort(vin)[::-1]
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) >= 0):
        raise MeasureError("supply values repeat")
    if not vin[-1] < reference <= vin[0]:
        raise MeasureError("sweep does not include the reference supply")
    level = np.interp(reference, vin[::-1], vout[::-1]) * (1 - fall_pct / 100)
    for k in range(len(vin) - 1):
        if vin[k] > reference:
            continue
        if vout[k] >= level > vout[k + 1]:
            share = (vout[k] - level) / (vout[k] - vout[k + 1])
            supply = vin[k] + share * (vin[k + 1] - vin[k])
            return supply - level
    raise MeasureError("output never falls by the given share within the sweep")


# ------------------------------------------------------------------------------
# Bench commands
# ------------------------------------------------------------------------------

def _read(name, columns):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] < columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns, needs {columns}")
    return data


def bench_loop():
    margin, ugf, gain_margin = loop_figures(*loop_record(_read("loop.dat", 8)))
    if gain_margin is None:
        raise MeasureError("loop phase never falls through -180 deg below unity gain within the record")
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_hz = {ugf:.5g}")
    print(f"gm_db = {gain_margin:.2f}")


def bench_startup():
    # time, vout, time, enable edge
    data = _read("startup.dat", 4)
    start = float(data[0, 3])
    settle, overshoot = settling(data[:, 0], data[:, 1], start, 2.0)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"overshoot_pct = {overshoot:.3f}")


def bench_load_step():
    # time, vout, time, rising edge, time, falling edge
    data = _read("load_step.dat", 6)
    time, vout = data[:, 0], data[:, 1]
    rise, fall, end = float(data[0, 3]), float(data[0, 5]), float(data[-1, 0])
    drop, _ = step_deviation(time, vout, rise, fall)
    _, lift = step_deviation(time, vout, fall, end)
    ring_rise = ring_ratio(time, vout, rise, fall)
    ring_fall = ring_ratio(time, vout, fall, end)
    print(f"undershoot_mv = {drop * 1e3:.2f}")
    print(f"overshoot_mv = {lift * 1e3:.2f}")
    print(f"ring_ratio_rise = {ring_rise:.4f}")
    print(f"ring_ratio_fall = {ring_fall:.4f}")
    print(f"ring_ratio = {max(ring_rise, ring_fall):.4f}")


def bench_dc():
    # load, supply current
    data = _read("dc.dat", 2)
    print(f"bleeder_slope = {bleeder_slope(data[:, 0], data[:, 1]):.4f}")


def bench_dropout():
    # supply, vout
    data = _read("dropout.dat", 2)
    print(f"dropout_mv = {dropout(data[:, 0], data[:, 1]) * 1e3:.2f}")


def bench_changeover():
    # time, vout, time, load current
    data = _read("changeover.dat", 4)
    ripple, count = plateau_ripple(data[:, 0], data[:, 1], data[:, 3])
    print(f"ringing_mv = {ripple * 1e3:.4g}")
    print(f"plateaus = {count}")


BENCHES = {
    "loop": bench_loop,
    "startup": bench_startup,
    "load_step": bench_load_step,
    "dropout": bench_dropout,
    "dc": bench_dc,
    "changeover": bench_changeover,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
