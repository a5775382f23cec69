# ==============================================================================
# test_measure.py  ·  bench measurements against known answers
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from known import two_pole_answer  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


# ------------------------------------------------------------------------------
# Known systems
# ------------------------------------------------------------------------------

def two_pole(gain, f1, f2, points=4000):
    freq = np.logspace(0, 10, points)
    t = gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))
    return freq, t


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, f1, f2", [(1000, 1e3, 3e6), (1000, 1e3, 0.5e6), (300, 1e4, 20e6)])
def test_two_pole_margin(gain, f1, f2):
    freq, t = two_pole(gain, f1, f2)
    margin, ugf, gain_margin = measure.loop_figures(freq, t)
    expect_margin, expect_ugf = two_pole_answer(gain, f1, f2)
    assert margin == pytest.approx(expect_margin, abs=0.3)
    assert ugf == pytest.approx(expect_ugf, rel=0.01)
    assert gain_margin is None


def test_third_pole_gives_gain_margin():
    freq, t = two_pole(1000, 1e3, 3e6)
    t = t / (1 + 1j * freq / 10e6)
    _, _, gain_margin = measure.loop_figures(freq, t)
    # phase -180 where atan(f/3M) + atan(f/10M) = 90, so f = sqrt(30e12)
    f180 = math.sqrt(3e6 * 10e6)
    expect = -20 * math.log10(abs(1000 / ((1 + 1j * f180 / 1e3) * (1 + 1j * f180 / 3e6)
                                           * (1 + 1j * f180 / 10e6))))
    assert gain_margin == pytest.approx(expect, abs=0.2)


def three_crossings(phases):
    # magnitude falls through unity, rises through it again and falls once more
    freq = np.logspace(0, 10, 5001)
    logf = np.log10(freq)
    knots = np.log10([1, 1e6, 2e6, 3e6, 4e6, 5e6, 1e10])
    decibel = np.interp(logf, knots, [60, 0, -6, 0, 3, 0, -100])
    phase = np.interp(logf, np.log10([1, 1e6, 3e6, 5e6, 1e10]), [0, *phases, -170])
    return freq, 10 ** (decibel / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases", [(-130, -100, -140), (-140, -100, -130)])
def test_margin_is_least_over_crossings(phases):
    freq, t = three_crossings(phases)
    margin, ugf, _ = measure.loop_figures(freq, t)
    assert margin == pytest.approx(40, abs=0.2)
    assert ugf == pytest.approx(1e6, rel=0.01)


def test_margin_catches_factor_of_two():
    freq, t = two_pole(1000, 1e3, 3e6)
    margin, ugf, _ = measure.loop_figures(freq, t)
    margin2, ugf2, _ = measure.loop_figures(freq, 2 * t)
    assert ugf2 == pytest.approx(2 * ugf, rel=0.1)
    assert margin - margin2 > 5


def test_positive_feedback_is_refused():
    freq, t = two_pole(1000, 1e3, 3e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq, -t)


def test_swapped_arguments_fail():
    freq, t = two_pole(1000, 1e3, 3e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(t, freq)


def test_truncated_loop_record_fails():
    freq, t = two_pole(1000, 1e3, 3e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq[:1000], t[:1000])
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(freq[:2], t[:2])


def test_double_injection_recovers_return_ratio():
    freq, t = two_pole(1000, 1e3, 3e6)
    # a bilateral break with impedance ratio Zx/Zy: Tv and Ti differ from T and from each other
    ratio = 0.25 * (1 + 1j * freq / 1e6)
    tv = t * (1 + ratio) + ratio
    ti = t * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(measure.return_ratio(tv, ti), t, rtol=1e-9)
    assert not np.allclose(measure.return_ratio(ti, 2 * tv), t, rtol=1e-3)


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

def first_order(tau, start=2e-6, final=1.2, stop=40e-6, points=40001):
    time = np.linspace(0, stop, points)
    v = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, v


def test_settling_of_first_order():
    tau = 1e-6
    time, v = first_order(tau)
    settle, overshoot = measure.settling(time, v, 2e-6, 2.0)
    assert settle == pytest.approx(tau * math.log(50), rel=0.01)
    assert overshoot == pytest.approx(0.0, abs=1e-6)


def test_settling_catches_factor_of_two():
    time, v = first_order(1e-6)
    time2, v2 = first_order(2e-6)
    settle, _ = measure.settling(time, v, 2e-6, 2.0)
    settle2, _ = measure.settling(time2, v2, 2e-6, 2.0)
    assert settle2 == pytest.approx(2 * settle, rel=0.02)


def test_overshoot_of_ringing_response():
    time = np.linspace(0, 40e-6, 40001)
    rise = time >= 2e-6
    v = np.where(rise, 1.2 * (1 - np.exp(-(time - 2e-6) / 2e-6) * np.cos(2 * np.pi * 0.2e6 * (time - 2e-6))), 0)
    _, overshoot = measure.settling(time, v, 2e-6, 2.0)
    peak = (np.max(v) - v[-1]) / v[-1] * 100
    assert overshoot == pytest.approx(peak, rel=1e-9)
    assert overshoot > 5


def test_settling_refuses_bad_records():
    time, v = first_order(1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, v, 50e-6, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.settling(v, time, 2e-6, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.settling(time[:3000], v[:3000], 2e-6, 2.0)


def load_step_wave(drop, lift):
    time = np.linspace(0, 80e-6, 80001)
    v = np.full_like(time, 1.2)
    after_rise = (time >= 20e-6) & (time < 50e-6)
    after_fall = time >= 50e-6
    v[after_rise] -= drop * np.exp(-(time[after_rise] - 20.5e-6) ** 2 / 1e-13) + 0.003
    v[after_fall] += lift * np.exp(-(time[after_fall] - 50.5e-6) ** 2 / 1e-13) - 0.003
    return time, v


@pytest.mark.parametrize("drop, lift", [(0.08, 0.05), (0.05, 0.08)])
def test_step_deviation_both_orders(drop, lift):
    time, v = load_step_wave(drop, lift)
    under, _ = measure.step_deviation(time, v, 20e-6, 50e-6)
    _, over = measure.step_deviation(time, v, 50e-6, 80e-6)
    assert under == pytest.approx(drop + 0.003, abs=1e-4)
    assert over == pytest.approx(lift, abs=1e-4)


def test_step_deviation_refuses_window_outside():
    time, v = load_step_wave(0.08, 0.05)
    with pytest.raises(measure.MeasureError):
        measure.step_deviation(time, v, 50e-6, 90e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_deviation(time, v, 50e-6, 20e-6)


def damped_ring(ratio, start=20e-6, stop=50e-6, frequency=5e6, amplitude=0.05, points=60001):
    """A ring after an edge whose same-polarity swings shrink by `ratio` each cycle."""
    time = np.linspace(0, stop + 10e-6, points)
    tau = 1 / (frequency * math.log(1 / ratio))
    after = np.clip(time - start - 1e-7, 0, None)
    v = 1.2 - amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)
    return time, v


@pytest.mark.parametrize("ratio", [0.6, 0.3, 0.1])
def test_ring_ratio_of_damped_cosine(ratio):
    time, v = damped_ring(ratio)
    assert measure.ring_ratio(time, v, 20e-6, 50e-6) == pytest.approx(ratio, rel=0.02)


def test_ring_ratio_catches_square_of_decay():
    time, v = damped_ring(0.5)
    time2, v2 = damped_ring(0.25)
    assert measure.ring_ratio(time2, v2, 20e-6, 50e-6) == pytest.approx(
        measure.ring_ratio(time, v, 20e-6, 50e-6) ** 2, rel=0.03)


def test_ring_ratio_of_record_without_ring():
    time = np.linspace(0, 60e-6, 60001)
    v = 1.2 - 0.08 * np.exp(-np.clip(time - 20e-6, 0, None) / 1e-6) * (time > 20e-6)
    assert measure.ring_ratio(time, v, 20e-6, 50e-6) == 0.0


def test_ring_ratio_ignores_offset_ahead_of_edge():
    time, v = damped_ring(0.3)
    v = v + 0.002 * (time < 20.1e-6)
    assert measure.ring_ratio(time, v, 20e-6, 50e-6) == pytest.approx(0.3, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_ring_ratio_picks_worst_in_both_orders(first, second):
    # a fast ring that dies first and a slower one that decays less, and the reverse
    time = np.linspace(0, 60e-6, 240001)
    after = np.clip(time - 20e-6, 0, None)
    edge = time > 20e-6
    fast = 0.05 * np.exp(-after * 8e6 * math.log(1 / first)) * np.cos(2 * np.pi * 8e6 * after)
    slow = 0.004 * np.exp(-after * 1e6 * math.log(1 / second)) * np.cos(2 * np.pi * 1e6 * after)
    ratio = measure.ring_ratio(time, 1.2 + edge * (fast + slow), 20e-6, 50e-6)
    assert ratio >= max(first, second) * 0.9
    assert ratio <= 1


def test_ring_ratio_refuses_truncated_record():
    time, v = damped_ring(0.99)
    with pytest.raises(measure.MeasureError):
        measure.ring_ratio(time[:25000], v[:25000], 20e-6, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.ring_ratio(time, v, 20e-6, 50e-6)
    with pytest.raises(measure.MeasureError):
        measure.ring_ratio(v, time, 20e-6, 50e-6)


def staircase(ring_decay, steps=6, ringing_steps=None):
    time = np.linspace(0, 5e-6 + steps * 8e-6, 200001)
    load = np.zeros_like(time)
    v = np.full_like(time, 1.2)
    for k in range(steps):
        edge = 5e-6 + k * 8e-6
        load += 100e-6 * np.clip((time - edge) / 1e-6, 0, 1)
        if ringing_steps is not None and k not in ringing_steps:
            continue
        after = time >= edge
        v[after] += 0.004 * np.exp(-(time[after] - edge) / ring_decay) * np.sin(2 * np.pi * 3e6 * (time[after] - edge))
    return time, v, load


def test_ripple_of_settled_steps_is_small():
    ripple, count = measure.plateau_ripple(*staircase(0.3e-6))
    assert count == 7
    assert ripple < 1e-6


def test_ripple_catches_sustained_ringing():
    ripple, _ = measure.plateau_ripple(*staircase(1.0, ringing_steps=[0]))
    assert ripple == pytest.approx(0.008, rel=0.01)


def burst(time, start, amplitude):
    window = (time >= start) & (time < start + 1e-6)
    return np.where(window, amplitude * np.sin(2 * np.pi * 3e6 * (time - start)), 0)


@pytest.mark.parametrize("first, second", [(0.002, 0.001), (0.001, 0.002)])
def test_ripple_picks_worst_plateau_in_both_orders(first, second):
    time, v, load = staircase(0.3e-6)
    v = v + burst(time, 5e-6 + 6.5e-6, first) + burst(time, 5e-6 + 3 * 8e-6 + 6.5e-6, second)
    ripple, _ = measure.plateau_ripple(time, v, load)
    assert ripple == pytest.approx(2 * max(first, second), rel=0.01)


def test_ripple_refuses_flat_or_truncated_load():
    time, v, load = staircase(0.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.plateau_ripple(time, v, np.zeros_like(load))
    with pytest.raises(measure.MeasureError):
        measure.plateau_ripple(time[:1000], v[:1000], load[:1000])


# ------------------------------------------------------------------------------
# Bleeder slope
# ------------------------------------------------------------------------------

def bleeder_supply(slopes, knee=0.4e-3, idle=50e-6, divider=4.7e-6):
    """Supply current over a 0.1 mA load grid for a bleeder that fades in two pieces."""
    passing = np.linspace(0, 3e-3, 30001)
    first, second = slopes
    bleed = np.where(passing < knee, 100e-6 - first * passing,
                     100e-6 - first * knee - second * (passing - knee))
    bleed = np.maximum(bleed, 0)
    load = passing - bleed - divider
    grid = np.arange(0, 2.01e-3, 0.1e-3)
    return grid, np.interp(grid, load, passing) + idle


@pytest.mark.parametrize("slopes", [(0.16, 0.08), (0.08, 0.16)])
def test_bleeder_slope_known_in_both_orders(slopes):
    load, supply = bleeder_supply(slopes)
    assert measure.bleeder_slope(load, supply) == pytest.approx(max(slopes), abs=0.01)


def test_bleeder_slope_catches_factor_of_two():
    load, supply = bleeder_supply((0.1, 0.1))
    load2, supply2 = bleeder_supply((0.2, 0.2))
    assert measure.bleeder_slope(load2, supply2) == pytest.approx(2 * measure.bleeder_slope(load, supply), rel=0.05)


def test_bleeder_slope_refuses_bad_records():
    load, supply = bleeder_supply((0.16, 0.08))
    with pytest.raises(measure.MeasureError):
        measure.bleeder_slope(load[:2], supply[:2])
    with pytest.raises(measure.MeasureError):
        measure.bleeder_slope(load, supply[::-1])
    with pytest.raises(measure.MeasureError):
        measure.bleeder_slope(supply, load)


# ------------------------------------------------------------------------------
# Dropout
# ------------------------------------------------------------------------------

def test_dropout_of_known_curve():
    vin = np.linspace(1.8, 1.0, 161)
    vout = np.minimum(1.2, vin - 0.1)
    assert measure.dropout(vin, vout) == pytest.approx(0.1, abs=1e-6)
    assert measure.dropout(vin[::-1], vout[::-1]) == pytest.approx(0.1, abs=1e-6)


def test_dropout_catches_factor_of_two():
    vin = np.linspace(1.8, 1.0, 161)
    assert measure.dropout(vin, np.minimum(1.2, vin - 0.2)) == pytest.approx(0.2, abs=1e-6)


def test_dropout_refuses_short_sweep():
    vin = np.linspace(1.8, 1.3, 101)
    with pytest.raises(measure.MeasureError):
        measure.dropout(vin, np.minimum(1.2, vin - 0.1))
    with pytest.raises(measure.MeasureError):
        measure.dropout(vin[50:], np.minimum(1.2, vin[50:] - 0.1))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_bench(name, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), name],
                          capture_output=True, text=True, env=env)


def write_loop(folder, freq, t):
    tv, ti = t, np.full_like(t, 1e12)
    rows = np.column_stack([freq, tv.real, freq, tv.imag, freq, ti.real, freq, ti.imag])
    np.savetxt(folder / "loop.dat", rows)


def test_command_prints_loop_figures(tmp_path):
    freq, t = two_pole(1000, 1e3, 3e6)
    write_loop(tmp_path, freq, t / (1 + 1j * freq / 1e9))
    result = run_bench("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    expect_margin, _ = two_pole_answer(1000, 1e3, 3e6)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(expect_margin, abs=0.5)
    assert float(figures["gm_db"]) > 30


def test_command_fails_when_phase_never_reaches_180(tmp_path):
    write_loop(tmp_path, *two_pole(1000, 1e3, 3e6))
    result = run_bench("loop", tmp_path)
    assert result.returncode != 0
    assert "-180" in result.stderr


def test_command_fails_on_missing_or_garbled_file(tmp_path):
    assert run_bench("loop", tmp_path).returncode != 0
    (tmp_path / "startup.dat").write_text("0 0 0\n1e-6 garbled 1e-6\n")
    assert run_bench("startup", tmp_path).returncode != 0
    assert run_bench("nonsense", tmp_path).returncode != 0
