# ------------------------------------------------------------------------------
# test_lock_checks.py    fb count and correction sign of the lock run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import lock_checks  # noqa: E402

T_VCO = 1.3e-9
DELAY = 0.4e-9


def divider_edges(ratios, start=10e-9):
    """Tap edges every T_VCO and fb edges DELAY after every ratio-th tap edge."""
    taps = start + T_VCO * np.arange(sum(ratios) + 40)
    fb, index = [], 3
    for ratio in ratios:
        fb.append(taps[index] + DELAY)
        index += ratio
    fb.append(taps[index] + DELAY)
    return np.array(fb), taps


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def test_count_matches_known_ratios():
    ratios = [19, 20, 18, 21, 17, 19]
    fb, taps = divider_edges(ratios)
    assert lock_checks.count_errors(fb, taps, ratios) == (0, 6)


def test_count_catches_one_slipped_interval():
    ratios = [19, 20, 18, 21, 17, 19]
    fb, taps = divider_edges(ratios)
    logged = list(ratios)
    logged[2] = 19
    assert lock_checks.count_errors(fb, taps, logged) == (1, 6)


def test_count_catches_ratios_one_edge_off():
    ratios = [19, 23, 14, 21, 17, 22]
    fb, taps = divider_edges(ratios)
    errors, _ = lock_checks.count_errors(fb, taps, ratios[1:] + ratios[:1])
    assert errors >= 5


def test_count_catches_half_rate_tap():
    ratios = [19, 20, 18]
    fb, taps = divider_edges(ratios)
    errors, _ = lock_checks.count_errors(fb, taps[::2], ratios)
    assert errors == 3


def test_count_refuses_short_or_bad_input():
    fb, taps = divider_edges([19, 20])
    with pytest.raises(ValueError):
        lock_checks.count_errors(fb[:1], taps, [19])
    with pytest.raises(ValueError):
        lock_checks.count_errors(fb[::-1], taps, [19, 20])
    with pytest.raises(ValueError):
        lock_checks.count_errors(fb, taps[:10], [19, 20])
    bad = taps.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        lock_checks.count_errors(fb, bad, [19, 20])


def test_first_count_is_the_ratio():
    fb, taps = divider_edges([19, 18, 20])
    assert lock_checks.first_count(fb, taps) == 19


def test_first_count_of_a_swallowed_start():
    # a start lost after two early edges: 10 + 19 tap cycles to the next fb
    fb, taps = divider_edges([29, 19])
    assert lock_checks.first_count(fb, taps) == 29
    fb, taps = divider_edges([18, 29])
    assert lock_checks.first_count(fb, taps) == 18


def test_first_count_refuses_short_or_bad_input():
    fb, taps = divider_edges([19, 19])
    for fb_edges, tap_edges in [(fb[:1], taps), (fb, taps[:1]), (fb[::-1], taps), (fb, taps[::-1]),
                                (fb, taps[taps > fb[0] + 1e-9]), (fb, taps[taps < fb[1] - 1e-9]),
                                (np.where(fb > fb[0], np.nan, fb), taps), (None, taps)]:
        with pytest.raises((ValueError, TypeError)):
            lock_checks.first_count(fb_edges, tap_edges)


# ------------------------------------------------------------------------------
# Sign
# ------------------------------------------------------------------------------

def charge_record(ref_edges, kicks, pulse=2e-9):
    """Filter charge that steps by kicks[k] just after ref edge k."""
    time = np.linspace(0, ref_edges[-1] + 20e-9, 20001)
    charge = np.zeros_like(time)
    for ref, kick in zip(ref_edges, kicks):
        charge += kick * np.clip((time - ref) / pulse, 0, 1)
    return time, charge


def test_sign_right_when_charge_follows_error():
    refs = 25e-9 * np.arange(1, 9)
    errors = np.array([200, -150, 80, -60, 500, -400, 40, -35]) * 1e-12
    time, charge = charge_record(refs, errors * 1e-4 / 1e-12 * 1e-15)
    assert lock_checks.sign_errors(refs + 0.3e-9, errors, refs, time, charge) == (0, 7)


def test_sign_catches_swapped_pump():
    refs = 25e-9 * np.arange(1, 9)
    errors = np.array([200, -150, 80, -60, 500, -400, 40, -35]) * 1e-12
    time, charge = charge_record(refs, -errors * 1e-4 / 1e-12 * 1e-15)
    assert lock_checks.sign_errors(refs + 0.3e-9, errors, refs, time, charge) == (7, 7)


def test_sign_counts_each_wrong_cycle_in_either_order():
    refs = 25e-9 * np.arange(1, 8)
    errors = np.array([100, 100, -100, 100, -100, 100, -100]) * 1e-12
    kicks = np.array([0, 1, -1, 1, -1, 1, 1]) * 1e-15
    time, charge = charge_record(refs, kicks)
    assert lock_checks.sign_errors(refs, errors, refs, time, charge) == (1, 6)
    time, charge = charge_record(refs, kicks[::-1])
    assert lock_checks.sign_errors(refs, errors, refs, time, charge) == (0, 6)


def test_sign_allows_for_static_offset():
    refs = 25e-9 * np.arange(1, 8)
    errors = np.array([0, 200, -50, 80, -40, 300, -60]) * 1e-12
    gain = 1e-17 / 1e-12
    time, charge = charge_record(refs, gain * errors + 0.5e-15)
    assert lock_checks.sign_errors(refs, errors, refs, time, charge) == (0, 6)
    gain_fit, offset = lock_checks.static_offset(errors[1:], gain * errors[1:] + 0.5e-15)
    assert gain_fit == pytest.approx(gain, rel=1e-6)
    assert offset == pytest.approx(0.5e-15, rel=1e-6)


def test_sign_offset_does_not_hide_swapped_pump():
    refs = 25e-9 * np.arange(1, 8)
    errors = np.array([0, 200, -50, 80, -40, 300, -60]) * 1e-12
    time, charge = charge_record(refs, -1e-17 / 1e-12 * errors + 0.5e-15)
    assert lock_checks.sign_errors(refs, errors, refs, time, charge) == (6, 6)


def test_sign_constant_charge_is_no_correction():
    refs = 25e-9 * np.arange(1, 8)
    errors = np.array([0, 200, -150, 80, -60, 300, -90]) * 1e-12
    time, charge = charge_record(refs, [1e-15] * 7)
    assert lock_checks.sign_errors(refs, errors, refs, time, charge) == (6, 6)


def test_offset_needs_spread_errors():
    with pytest.raises(ValueError):
        lock_checks.static_offset(np.array([100, 101, 99]) * 1e-12, [1e-15, 2e-15, 0.5e-15])
    with pytest.raises(ValueError):
        lock_checks.static_offset(np.array([100, -100]) * 1e-12, [1e-15, -1e-15])


def test_sign_skips_small_errors_and_needs_one():
    refs = 25e-9 * np.arange(1, 6)
    errors = np.array([100, 10, -10, 100, 5]) * 1e-12
    time, charge = charge_record(refs, [1e-15, -1e-15, 1e-15, 1e-15, -1e-15])
    assert lock_checks.sign_errors(refs, errors, refs, time, charge) == (0, 1)
    with pytest.raises(ValueError):
        lock_checks.sign_errors(refs, errors / 100, refs, time, charge)


def test_sign_skips_cycles_after_a_slip():
    refs = 25e-9 * np.arange(1, 7)
    fb = refs + np.array([0.3, 0.3, 12.0, 0.3, 0.3, 0.3]) * 1e-9
    errors = np.array([100, 150, 100, 200, 120, 180]) * 1e-12
    time, charge = charge_record(refs, [-1e-15] * 6)
    assert lock_checks.sign_errors(fb, errors, refs, time, charge) == (3, 3)


def test_sign_refuses_garbled_input():
    refs = 25e-9 * np.arange(1, 5)
    errors = np.array([100, -100, 100, -100]) * 1e-12
    time, charge = charge_record(refs, [1e-15, -1e-15, 1e-15, -1e-15])
    with pytest.raises(ValueError):
        lock_checks.sign_errors(refs, errors[:2], refs, time, charge)
    bad = charge.copy()
    bad[100] = np.inf
    with pytest.raises(ValueError):
        lock_checks.sign_errors(refs, errors, refs, time, bad)
    with pytest.raises(ValueError):
        lock_checks.sign_errors(refs, errors, refs, time, charge[:-1])
