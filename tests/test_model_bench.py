# ------------------------------------------------------------------------------
# test_model_bench.py    measurements of the model bench on known signals
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/model"))

import decks  # noqa: E402
import measure  # noqa: E402


def square(frequency, stop, high=1.8, points_per_cycle=50, delay=0.0):
    t = np.arange(0, stop, 1 / frequency / points_per_cycle)
    v = np.where(((t - delay) * frequency) % 1.0 < 0.5, high, 0.0)
    return t, v


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp():
    t = np.linspace(0, 4e-9, 401)
    v = np.clip((t - 1e-9) * 1e9, 0, 1) * 1.8
    assert measure.crossings(t, v, 0.9)[0] == pytest.approx(1.5e-9, abs=1e-13)
    assert measure.crossings(t, v, 0.9, rising=False).size == 0


def test_frequency_of_a_known_clock():
    t, v = square(700e6, 20e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(700e6, rel=1e-3)


def test_frequency_needs_enough_edges():
    t, v = square(700e6, 5e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9)


def test_frequency_fails_on_a_stopped_clock():
    t = np.linspace(0, 20e-9, 1000)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), 0.9)


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def test_slope_of_a_line():
    v = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    assert measure.slope_at(v, 600e6 + 300e6 * v, 0.95) == pytest.approx(300e6)


def test_slope_follows_the_segment_in_both_orders():
    v = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    rising = np.array([600, 620, 640, 700, 760]) * 1e6      # 100 then 300 MHz/V
    falling_gain = np.array([600, 660, 720, 740, 760]) * 1e6  # 300 then 100 MHz/V
    assert measure.slope_at(v, rising, 0.6) == pytest.approx(100e6)
    assert measure.slope_at(v, rising, 1.2) == pytest.approx(300e6)
    assert measure.slope_at(v, falling_gain, 0.6) == pytest.approx(300e6)
    assert measure.slope_at(v, falling_gain, 1.2) == pytest.approx(100e6)


def test_control_for_a_frequency():
    v = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    f = 600e6 + 300e6 * v
    assert measure.control_for(f, v, 840e6) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        measure.control_for(f, v, 1e9)
    with pytest.raises(ValueError):
        measure.control_for(f[::-1], v, 840e6)


def test_used_frequency():
    assert measure.used_frequency(700e6, 900e6) == pytest.approx(750e6)
    assert measure.used_frequency(400e6, 500e6) == pytest.approx(450e6)
    with pytest.raises(ValueError):
        measure.used_frequency(900e6, 700e6)


# ------------------------------------------------------------------------------
# Currents and charges
# ------------------------------------------------------------------------------

def test_average_of_a_step():
    t = np.linspace(0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, 10e-6, 30e-6)
    assert measure.average(t, i, 0.25e-6, 0.75e-6) == pytest.approx(20e-6, rel=1e-3)
    with pytest.raises(ValueError):
        measure.average(t, i, 0.5e-6, 2e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_charge_width_and_centre(sign):
    t = np.linspace(0, 20e-9, 20001)
    i = 1e-6 + sign * np.where((t > 8e-9) & (t < 13e-9), 30e-6, 0.0)
    shot = measure.pulse(t, i, 2e-9, 18e-9)
    assert shot["charge"] == pytest.approx(sign * 150e-15, rel=1e-2)
    assert shot["width"] == pytest.approx(5e-9, rel=1e-3)
    assert shot["centre"] == pytest.approx(10.5e-9, abs=5e-12)


def test_pulse_with_spikes_at_its_edges():
    t = np.linspace(0, 20e-9, 20001)
    i = np.where((t > 8e-9) & (t < 13e-9), -30e-6, 0.0)
    i += np.where((t > 13.02e-9) & (t < 13.05e-9), -25e-6, 0.0)   # a spike after the fall
    shot = measure.pulse(t, i, 2e-9, 18e-9)
    assert shot["width"] == pytest.approx(5.05e-9, rel=2e-3)
    assert shot["charge"] == pytest.approx(-150e-15 - 0.75e-15, rel=1e-2)


def test_pulse_rejects_two_pulses():
    t = np.linspace(0, 20e-9, 20001)
    i = np.where(((t > 4e-9) & (t < 6e-9)) | ((t > 12e-9) & (t < 14e-9)), 30e-6, 0.0)
    with pytest.raises(ValueError):
        measure.pulse(t, i, 0, 20e-9)


def test_launch_delay():
    clock = np.arange(10) * 1.3e-9
    assert measure.launch_delay(clock, clock[3:6] + 0.45e-9, 1.3e-9) == pytest.approx(0.45e-9)
    with pytest.raises(ValueError):
        measure.launch_delay(clock, np.array([clock[3] + 0.1e-9, clock[5] + 0.9e-9]), 1.3e-9)


# ------------------------------------------------------------------------------
# PFD and early/late
# ------------------------------------------------------------------------------

def test_pulse_widths():
    t = np.linspace(0, 30e-9, 30001)
    v = np.where(((t > 5e-9) & (t < 5.2e-9)) | ((t > 20e-9) & (t < 21e-9)), 1.8, 0.0)
    widths = measure.pulse_widths(t, v, 0.9)
    assert measure.width_near(widths, 5e-9, 7e-9) == pytest.approx(0.2e-9, abs=2e-12)
    assert measure.width_near(widths, 20e-9, 7e-9) == pytest.approx(1e-9, abs=2e-12)
    with pytest.raises(ValueError):
        measure.width_near(widths, 12e-9, 2e-9)


def test_decision_offset_with_a_positive_and_a_negative_offset():
    skews = np.array([-10, 10, -6, 6, -2, 2, -4, 4, 0, 8]) * 1e-12
    assert measure.decision_offset(skews, (skews < 3e-12).astype(int)) == pytest.approx(3e-12)
    assert measure.decision_offset(skews, (skews < -5e-12).astype(int)) == pytest.approx(-5e-12)


def test_decision_offset_fails_when_reversed_or_constant():
    skews = np.array([-10, 10, -2, 2]) * 1e-12
    with pytest.raises(ValueError):
        measure.decision_offset(skews, (skews > 0).astype(int))
    with pytest.raises(ValueError):
        measure.decision_offset(skews, np.ones(4, dtype=int))
    with pytest.raises(ValueError):
        measure.decision_offset(skews, np.array([0, 1, 2, 0]))


# ------------------------------------------------------------------------------
# Loop filter and noise
# ------------------------------------------------------------------------------

def test_filter_elements_of_the_design():
    f = np.logspace(3, 10, 71)
    w = 2 * np.pi * f
    y = 1j * w * 3e-12 + 1j * w * 44e-12 / (1 + 1j * w * 11e3 * 44e-12)
    r, c1, c2, misfit = measure.filter_elements(f, y.real, y.imag)
    assert r == pytest.approx(11e3, rel=1e-3)
    assert c1 == pytest.approx(44e-12, rel=1e-2)
    assert c2 == pytest.approx(3e-12, rel=1e-2)
    assert misfit < 0.02


def test_white_level_and_corner():
    f = np.logspace(3, 9, 61)
    white = 4e-24
    for corner in (30e3, 300e3):
        level, found = measure.white_and_corner(f, np.sqrt(white * (1 + corner / f)))
        assert level == pytest.approx(white, rel=0.02)
        assert found == pytest.approx(corner, rel=0.05)


def test_noise_must_be_positive():
    f = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        measure.white_and_corner(f, np.zeros_like(f))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kicked_edges(period, charge, kicks, sensitivity, drift=0.0):
    """Rising edges of an oscillator whose phase each kick shifts by sensitivity times charge.

    Its period grows by `drift` over the first 200 cycles and then holds.
    """
    edges, lag, t, n = [], 0.0, 0.0, 0
    pending = list(kicks)
    while t < kicks[-1] + 8 * period:
        while pending and pending[0] < t:
            kick = pending.pop(0)
            lag += sensitivity(((kick - edges[-1]) / period) % 1.0) * charge
        edges.append(t + lag)
        n += 1
        t += period * (1 + drift * min(n, 200) / 200)
    return np.array(edges)


def test_impulse_sensitivity_of_a_known_oscillator():
    period, charge = 1.3e-9, 2e-15
    kicks = np.array(decks.isf_kick_times(period)) + 0.37 * period
    sensitivity = lambda phase: 1e3 * (0.2 + np.sin(2 * np.pi * phase))  # noqa: E731 s/C
    edges = kicked_edges(period, charge, kicks, sensitivity)
    phases, shifts, found = measure.impulse_sensitivity(edges, kicks, charge)
    assert found == pytest.approx(period, rel=1e-9)
    assert np.allclose(shifts, sensitivity(phases), atol=1e-3)
    mean, rms = measure.circular_moments(phases, shifts)
    assert mean == pytest.approx(200, rel=0.05)
    assert rms == pytest.approx(1e3 * np.sqrt(0.04 + 0.5), rel=0.05)


def test_impulse_sensitivity_takes_out_a_drifting_period():
    # The ring's period still drifts by 3 parts in 10^4 over the run; the
    # kicks' own shifts must come out as they are, with no common offset.
    period, charge = 1.3e-9, 2e-15
    kicks = np.array(decks.isf_kick_times(period)) + 0.37 * period
    sensitivity = lambda phase: 1e3 * (0.2 + np.sin(2 * np.pi * phase))  # noqa: E731 s/C
    edges = kicked_edges(period, charge, kicks, sensitivity, drift=3e-4)
    phases, shifts, _ = measure.impulse_sensitivity(edges, kicks, charge)
    assert np.allclose(shifts, sensitivity(phases), atol=30)
    mean, _ = measure.circular_moments(phases, shifts)
    assert mean == pytest.approx(200, abs=20)


def test_impulse_sensitivity_needs_quiet_edges():
    with pytest.raises(ValueError):
        measure.impulse_sensitivity(np.arange(20) * 1e-9, np.array([1.5e-9, 9.5e-9]), 1e-15)


def test_circular_harmonics_of_a_known_function():
    phases = (np.arange(20) + 0.3) / 20
    values = 1.0 + 0.5 * np.cos(2 * np.pi * phases + 0.4) + 0.2 * np.sin(4 * np.pi * phases)
    mean, harmonics = measure.circular_harmonics(phases[::-1], values[::-1], 9)
    assert mean == pytest.approx(1.0, abs=0.01)
    assert harmonics[0] == pytest.approx(0.5, rel=0.03)
    assert harmonics[1] == pytest.approx(0.2, rel=0.05)
    assert harmonics[2] == pytest.approx(0.0, abs=0.02)
    with pytest.raises(ValueError):
        measure.circular_harmonics(phases, values, 10)
    with pytest.raises(ValueError):
        measure.circular_harmonics(phases, values[:-1], 4)
