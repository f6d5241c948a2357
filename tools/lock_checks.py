#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_checks.py    fb count and correction sign of the lock run
# ------------------------------------------------------------------------------

import numpy as np

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SIGN_FLOOR      = 30e-12   # errors below this are not judged for sign, s
PULSE_CLEARANCE = 8e-9     # filter charge read this far before and after ref, s


def _array(name, values, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: not a number in the data")
    return values


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def count_errors(fb_edges, tap_edges, ratios):
    """Intervals between fb edges whose tap-edge count differs from the ratio.

    ratios[k] is the ratio logged at fb edge k, which sets the interval from
    fb edge k to k + 1. Returns (errors, intervals judged).
    """
    fb_edges = _array("fb edges", fb_edges, 2)
    tap_edges = _array("tap edges", tap_edges, 2)
    ratios = _array("ratios", ratios, 1)
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(tap_edges) <= 0):
        raise ValueError("edges must rise in time")
    intervals = min(len(fb_edges) - 1, len(ratios))
    if tap_edges[0] > fb_edges[0] or tap_edges[-1] < fb_edges[intervals]:
        raise ValueError("tap edges do not span the fb intervals")
    # An fb edge follows its tap edge by the divider's delay, so each interval
    # owns the tap edges after its first fb edge, up to and including the last.
    errors = 0
    for k in range(intervals):
        inside = np.count_nonzero((tap_edges > fb_edges[k]) & (tap_edges <= fb_edges[k + 1]))
        errors += int(inside != ratios[k])
    return errors, intervals


def first_count(fb_edges, tap_edges):
    """Tap edges in the first fb interval of a run, counted as count_errors does.

    fb_edges are every fb edge from the run's start, so this is the count
    that the divider makes from the state it starts in.
    """
    fb_edges = _array("fb edges", fb_edges, 2)
    tap_edges = _array("tap edges", tap_edges, 2)
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(tap_edges) <= 0):
        raise ValueError("edges must rise in time")
    if tap_edges[0] > fb_edges[0] or tap_edges[-1] < fb_edges[1]:
        raise ValueError("tap edges do not span the first fb interval")
    return int(np.count_nonzero((tap_edges > fb_edges[0]) & (tap_edges <= fb_edges[1])))


# ------------------------------------------------------------------------------
# Sign of each correction
# ------------------------------------------------------------------------------

def filter_charge(time, c1_volts, c2_volts, c1_farads, c2_farads):
    """Charge on both loop filter capacitors over time."""
    return c1_farads * np.asarray(c1_volts) + c2_farads * np.asarray(c2_volts)


def static_offset(errors, charges, floor=SIGN_FLOOR):
    """Gain and static charge offset of the loop's corrections.

    A cycle's net filter charge is taken as gain * error + offset, fitted by
    least squares. The offset is the charge that the loop delivers at zero
    error (leakage, pump and DAC imbalance, and the static phase offset that
    they set), so a correction is judged against it rather than against zero.
    The errors must span at least twice floor, or the two cannot be told apart.
    """
    errors = _array("fit errors", errors, 3)
    charges = _array("fit charges", charges, len(errors))
    if len(charges) != len(errors):
        raise ValueError("fit errors and charges differ in length")
    if np.ptp(errors) < 2 * floor:
        raise ValueError(f"errors span {np.ptp(errors) * 1e12:.1f} ps, too little to "
                         "separate the static charge offset from the gain")
    gain, offset = np.polyfit(errors, charges, 1)
    return gain, offset


def sign_errors(edge_times, errors, ref_edges, time, charge, floor=SIGN_FLOOR):
    """Reference cycles whose correction has the wrong sign.

    errors[k] is the phase error that the pump and DAC act on at fb edge k,
    positive when fb is late, which must add charge. The charge is read
    PULSE_CLEARANCE before and after the nearest reference edge. A cycle is
    used only when this fb edge and the one before it each lie within
    PULSE_CLEARANCE of their reference edges, so that no pulse of a slipped
    cycle crosses the window; the first edge has no edge before it. Every
    used cycle enters the fit of the static charge offset (static_offset), and
    a cycle is judged when its error is at least floor: it is wrong when its
    charge less the offset does not have the sign of its error, so a loop
    whose fitted gain is not positive gets every judged cycle wrong.
    Returns (wrong, judged).
    """
    edge_times = _array("edge times", edge_times, 1)
    errors = _array("errors", errors, len(edge_times))
    ref_edges = _array("ref edges", ref_edges, 1)
    time = _array("time", time, 2)
    charge = _array("charge", charge, len(time))
    if len(errors) != len(edge_times):
        raise ValueError("edge times and errors differ in length")
    nearest = ref_edges[np.argmin(np.abs(ref_edges[None, :] - edge_times[:, None]), axis=1)]
    paired = np.abs(edge_times - nearest) < PULSE_CLEARANCE

    # net charge of each usable cycle
    used, steps = [], []
    for k in range(1, len(errors)):
        reference = nearest[k]
        if not (paired[k] and paired[k - 1]):
            continue
        if reference - PULSE_CLEARANCE < time[0] or reference + PULSE_CLEARANCE > time[-1]:
            continue
        before = np.interp(reference - PULSE_CLEARANCE, time, charge)
        after = np.interp(reference + PULSE_CLEARANCE, time, charge)
        used.append(k)
        steps.append(after - before)
    used = np.array(used, dtype=int)
    steps = np.array(steps)
    judged = np.abs(errors[used]) >= floor if used.size else np.array([], dtype=bool)
    if not judged.any():
        raise ValueError("no cycle with an error large enough to judge its sign")

    gain, offset = static_offset(errors[used], steps, floor)
    if gain <= 0:
        return int(judged.sum()), int(judged.sum())
    wrong = np.sign(steps[judged] - offset) != np.sign(errors[used][judged])
    return int(wrong.sum()), int(judged.sum())
