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


# ------------------------------------------------------------------------------
# Sign of each correction
# ------------------------------------------------------------------------------

def filter_charge(time, c1_volts, c2_volts, c1_farads, c2_farads):
    """Charge on both loop filter capacitors over time."""
    return c1_farads * np.asarray(c1_volts) + c2_farads * np.asarray(c2_volts)


def sign_errors(edge_times, errors, ref_edges, time, charge, floor=SIGN_FLOOR):
    """Reference cycles whose net filter charge has the wrong sign.

    errors[k] is the phase error that the pump and DAC act on at fb edge k,
    positive when fb is late, which must add charge. The charge is read
    PULSE_CLEARANCE before and after the nearest reference edge. A cycle is
    judged only when this fb edge and the one before it each lie within
    PULSE_CLEARANCE of their reference edges, so that no pulse of a slipped
    cycle crosses the window; the first edge has no edge before it. Cycles
    with a smaller error than floor, or too near the end, are not judged.
    Returns (wrong, judged).
    """
    edge_times = _array("edge times", edge_times, 1)
    errors = _array("errors", errors, len(edge_times))
    ref_edges = _array("ref edges", ref_edges, 1)
    time = _array("time", time, 2)
    charge = _array("charge", charge, len(time))
    if len(errors) != len(edge_times):
        raise ValueError("edge times and errors differ in length")
    wrong = judged = 0
    nearest = ref_edges[np.argmin(np.abs(ref_edges[None, :] - edge_times[:, None]), axis=1)]
    paired = np.abs(edge_times - nearest) < PULSE_CLEARANCE
    for k, error in enumerate(errors):
        if k == 0 or not (paired[k] and paired[k - 1]) or abs(error) < floor:
            continue
        reference = nearest[k]
        if reference - PULSE_CLEARANCE < time[0] or reference + PULSE_CLEARANCE > time[-1]:
            continue
        before = np.interp(reference - PULSE_CLEARANCE, time, charge)
        after = np.interp(reference + PULSE_CLEARANCE, time, charge)
        judged += 1
        wrong += int(np.sign(after - before) != np.sign(error))
    if judged == 0:
        raise ValueError("no cycle with an error large enough to judge its sign")
    return wrong, judged
