#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# step.py    loop model's response to a phase or frequency step
# ------------------------------------------------------------------------------
"""Residual of the linear loop model after a reference phase step, or from a start off lock.

The loop bench compares its settling run, which starts with the reference
early and the control voltage 50 mV high, with settle_residual through
settle_error_pct (last section).

The step run of earlier rounds stepped the reference phase and compared the
residual at each fb edge after the step with this model's. The measured
response is the step run's residual less that of its twin, the same deck
without the step, so that what the start and the modulator leave in the
residual drops out. The step run's residual is taken against the twin's
reference edges plus the step:

    loop = step.read_loop("build/model/loop/tt/params.txt", band=10)
    reference = step.stepped_reference(twin_reference, reference, 100e-12, first)
    measured = step.twin_response(times, residual, twin_times, twin_residual, start)
    model = step.step_residual(measured["times"], 100e-12, loop)
    error = step.step_error_pct(measured["times"], measured["response"], model, 100e-12)

The model is sampled. Each fb edge k leaves a time error e_k = s - a_k
between the stepped reference and fb, and the pump delivers Icp e_k as a
short pulse at that edge. a_k is the delay of fb edge k that the charges of
the earlier edges have built up through the filter and the oscillator,

    a_k = sum over j < k of e_j g(t_k - t_j - delay),

where g is the impulse response of T_ref G(s), G the open-loop gain of
model/budget.py and T_ref the reference period. The residual that the bench
measures, fb against ref less D tVCO, is r_k = -e_k. Times are in seconds.

g comes from budget.open_loop itself: s^2 G(s) is fitted on the j omega axis
by a rational function of the lowest order that reproduces it within 1e-7,
and T_ref G(s) is expanded in partial fractions, a / s^2 + b / s + sum of
r_i / (s - p_i), so g(t) = T_ref (a t + b + sum of r_i exp(p_i t)).
"""

import math
import pathlib
import sys

import numpy as np

MODEL = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(MODEL))
import budget  # noqa: E402

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

N_LOCK      = budget.N_LOCK             # 19 + 1/1024, the settling run's word
SPAN        = 1e-6                      # step_error_pct window after the step
TWIN_EDGE   = 1e-12                     # twins' fb edges before the step, s
TWIN_LEVEL  = 1e-12                     # twins' residuals before the step, s
TWIN_LEAST  = 4                         # edges before the step that show the twins agree
TWIN_REF    = 10e-12                    # step run's reference edges against the twin's plus the step, s
FIT_ORDERS  = range(1, 5)               # rational orders tried for s^2 G(s)
FIT_LIMIT   = 1e-7                      # relative misfit a fit must reach
FIT_GRID    = (1e2, 1e11, 240)          # fit frequencies, Hz: low, high, points
LOOP_KEYS   = ("icp", "kvco", "n", "r", "c1", "c2", "f_ref")


# ------------------------------------------------------------------------------
# Loop parameters
# ------------------------------------------------------------------------------

def read_loop(path, band, code=None, n=N_LOCK, table_path=None):
    """Loop parameters of one band from a model bench parameter file.

    path is params.txt of a model bench run, whole or from --loop-only. The
    pump code is the band's ICP_TABLE entry unless given. Kvco is the band's
    local slope where it gives n f_ref, which the band must reach inside the
    control window. Returns icp (A), kvco (Hz/V), n, r (Ohm), c1 and c2 (F),
    f_ref (Hz), and band, code, f0 (Hz) and vctrl (V) for the record.
    """
    band = int(band)
    if not 0 <= band < 16:
        raise ValueError(f"band {band} is not 0 to 15")
    if code is None:
        table = budget.read_icp_table(table_path or MODEL.parent / "rtl/icp_table.svh")
        code = table[band]
    code = int(code)
    if not 0 <= code < 16:
        raise ValueError(f"pump code {code} is not 0 to 15")
    required = (["f_ref_hz", "r_ohm", "c1_f", "c2_f"] + [f"vco_vctrl_v{j}" for j in range(5)]
                + [f"vco_mhz_b{band}_v{j}" for j in range(5)] + [f"icp_up_ua_c{code}", f"icp_dn_ua_c{code}"])
    params = budget.read_params(path, required)
    f0 = n * params["f_ref_hz"]
    low, high = budget.band_span(params, band)
    if not low <= f0 <= high:
        raise ValueError(f"{path}: band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz and never "
                         f"gives {f0 / 1e6:.2f} MHz inside the control window")
    loop = {"icp": budget.icp_of(params, code), "kvco": budget.kvco_at(params, band, f0), "n": float(n),
            "r": params["r_ohm"], "c1": params["c1_f"], "c2": params["c2_f"], "f_ref": params["f_ref_hz"],
            "band": band, "code": code, "f0": f0, "vctrl": budget.control_at(params, band, f0)}
    check_loop(loop)
    return loop


def check_loop(loop):
    missing = [k for k in LOOP_KEYS if k not in loop]
    if missing:
        raise ValueError(f"loop parameters lack {', '.join(missing)}")
    for key in LOOP_KEYS:
        value = loop[key]
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"loop parameter {key} = {value!r} is not a positive number")


def open_loop(loop):
    """G(f) of budget.py with this loop's parameters."""
    check_loop(loop)
    return lambda f: budget.open_loop(f, loop["icp"], loop["kvco"], loop["n"], loop["r"], loop["c1"], loop["c2"])


# ------------------------------------------------------------------------------
# Impulse response
# ------------------------------------------------------------------------------

def _fit(h, w, scale, order):
    """Real P / Q, degrees order and order with Q(0) = 1, through h at s = j w (s scaled)."""
    level = np.abs(h[0])
    h = h / level
    x = 1j * w / scale
    powers = x[:, None] ** np.arange(order + 1)[None, :]
    # P(x) - h (Q(x) - 1) = h, weighted by 1 / |h| so every decade counts
    rows = np.hstack([powers, -h[:, None] * powers[:, 1:]]) / np.abs(h)[:, None]
    rhs = h / np.abs(h)
    matrix = np.vstack([rows.real, rows.imag])
    vector = np.concatenate([rhs.real, rhs.imag])
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    p = solution[:order + 1] * level
    q = np.concatenate([[1.0], solution[order + 1:]])
    return p, q


def impulse_terms(loop):
    """a, b and the poles and residues of T_ref G(s) = a / s^2 + b / s + sum r_i / (s - p_i)."""
    gain = open_loop(loop)
    f = np.logspace(math.log10(FIT_GRID[0]), math.log10(FIT_GRID[1]), FIT_GRID[2])
    check = np.sqrt(f[1:] * f[:-1])
    w, w_check = 2 * math.pi * f, 2 * math.pi * check
    h = -(w ** 2) * gain(f)                       # s^2 G(s)
    h_check = -(w_check ** 2) * gain(check)
    if not np.isfinite(h).all() or (np.abs(h) == 0).any():
        raise ValueError("the loop's open-loop gain is not finite on the fit grid")
    scale = 2 * math.pi * loop["f_ref"]
    for order in FIT_ORDERS:
        p, q = _fit(h, w, scale, order)
        x = 1j * w_check / scale
        fitted = np.polyval(p[::-1], x) / np.polyval(q[::-1], x)
        if np.max(np.abs(fitted / h_check - 1)) < FIT_LIMIT:
            break
    else:
        raise ValueError(f"s^2 G(s) fits no rational function of order {FIT_ORDERS[-1]} or less within {FIT_LIMIT:g}")
    # coefficients in s
    p_s = p / scale ** np.arange(p.size)
    q_s = q / scale ** np.arange(q.size)
    poles = np.roots(q_s[::-1])
    if (poles.real >= 0).any():
        raise ValueError("the loop filter has a pole that is not in the left half plane")
    if np.min(np.abs(poles[:, None] - poles[None, :]) + np.eye(poles.size) * 1e300) < 1e-6 * np.max(np.abs(poles)):
        raise ValueError("the fitted filter has a repeated pole")
    period = 1 / loop["f_ref"]
    dq = np.polyder(q_s[::-1])
    residues = period * np.polyval(p_s[::-1], poles) / (poles ** 2 * np.polyval(dq, poles))
    a = period * p_s[0]
    b = period * (p_s[1] - p_s[0] * q_s[1])
    return a, b, poles, residues


def impulse_response(t, terms):
    """g(t) of impulse_terms, zero at and before t = 0."""
    a, b, poles, residues = terms
    t = np.asarray(t, dtype=float)
    later = np.clip(t, 0, None)
    value = a * later + b + np.real(np.exp(np.multiply.outer(later, poles)) @ residues)
    return np.where(t > 0, value, 0.0)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def edge_times(times, name="fb edge times", least=2):
    values = np.asarray(times, dtype=float) if times is not None else np.array([])
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name}: need at least {least} values, got {values.size}")
    if not np.isfinite(values).all():
        raise ValueError(f"{name}: a value is not finite")
    if (np.diff(values) <= 0).any():
        raise ValueError(f"{name}: times must rise")
    return values


def step_residual(times, step, loop, delay=0.0):
    """Model residual (s) at each fb edge after a reference phase step of step seconds.

    times are the fb edges from the first one whose reference edge carries
    the step, in seconds. A positive step delays the reference, so the first
    residual is -step and the loop then draws fb after it. delay places each
    edge's charge that long after the edge; 0 puts it on the edge. The
    pfd's reset delay adds none, because up and down both flow during it and
    cancel when matched, and their mismatch only shifts the residual's mean.
    """
    times = edge_times(times)
    if not np.isfinite(step):
        raise ValueError(f"step {step} is not finite")
    if not np.isfinite(delay) or not 0 <= delay < 1 / loop["f_ref"]:
        raise ValueError(f"delay {delay} is not 0 to one reference period")
    terms = impulse_terms(loop)
    # g of every later edge from every earlier one
    response = impulse_response(times[:, None] - times[None, :] - delay, terms)
    error = np.empty(times.size)
    for k in range(times.size):
        error[k] = step - response[k, :k] @ error[:k]
    return -error


def uniform_times(count, loop, first=0.0):
    """fb edges one reference period apart, for a model alone."""
    return first + np.arange(count) / loop["f_ref"]


# ------------------------------------------------------------------------------
# Measured response
# ------------------------------------------------------------------------------

def stepped_reference(twin_edges, edges, step, first, tolerance=TWIN_REF):
    """The step run's reference edges as the twin's plus the step from first on (s).

    The two runs' reference sources differ by the step alone and their
    buffers carry the same load, so this is exact, whereas edges read from
    the saved waveform scatter by a few ps where the simulator's time points
    fall across the edge. The step run's own edges must agree within
    tolerance, which shows that the step is where it is assumed.
    """
    twin_edges = edge_times(twin_edges, "twin reference edges")
    edges = edge_times(edges, "step run reference edges")
    if not np.isfinite(step) or step == 0 or not np.isfinite(first):
        raise ValueError(f"step {step} at {first} is not a nonzero step at a finite time")
    count = min(twin_edges.size, edges.size)
    if abs(twin_edges.size - edges.size) > 1:
        raise ValueError(f"twin has {twin_edges.size} reference edges and the step run {edges.size}")
    period = float(np.median(np.diff(twin_edges)))
    stepped = twin_edges + step * (twin_edges >= first - period / 4)
    if not (twin_edges >= first - period / 4).any():
        raise ValueError(f"no reference edge at or after {first * 1e9:.3f} ns")
    apart = np.max(np.abs(edges[:count] - stepped[:count]))
    if apart > tolerance:
        raise ValueError(f"step run's reference edges lie {apart * 1e12:.1f} ps from the twin's plus the step")
    return stepped


def twin_response(times, residual, twin_times, twin_residual, start):
    """Step run's residual less its twin's at each fb edge from start on (s).

    The twin is the same deck without the step. Both are identical up to
    the step, so their fb edges are paired by index, and before start they
    must agree within TWIN_EDGE in time and TWIN_LEVEL in residual on at
    least TWIN_LEAST edges. Returns times (from the first edge at or after
    start), response, and before, the largest difference before start.
    """
    times = edge_times(times, "step run times", least=TWIN_LEAST + 1)
    twin_times = edge_times(twin_times, "twin times", least=TWIN_LEAST + 1)
    pairs = {}
    for name, values, size in (("step run", residual, times.size), ("twin", twin_residual, twin_times.size)):
        values = np.asarray(values, dtype=float) if values is not None else np.array([])
        if values.shape != (size,):
            raise ValueError(f"{name}: {size} times and {values.size} residuals")
        if not np.isfinite(values).all():
            raise ValueError(f"{name}: a residual is not finite")
        pairs[name] = values
    if not np.isfinite(start):
        raise ValueError(f"start {start} is not finite")

    # paired by index; the runs may end one edge apart
    count = min(times.size, twin_times.size)
    if abs(times.size - twin_times.size) > 1:
        raise ValueError(f"step run has {times.size} edges and its twin {twin_times.size}")
    times, twin_times = times[:count], twin_times[:count]
    difference = pairs["step run"][:count] - pairs["twin"][:count]
    before = times < start
    if before.sum() < TWIN_LEAST or (~before).sum() < 2:
        raise ValueError(f"{before.sum()} edges before {start * 1e9:.3f} ns and {(~before).sum()} after it")
    skew = np.max(np.abs(times[before] - twin_times[before]))
    if skew > TWIN_EDGE:
        raise ValueError(f"fb edges of the twins differ by {skew * 1e12:.3f} ps before the step")
    level = np.max(np.abs(difference[before]))
    if level > TWIN_LEVEL:
        raise ValueError(f"residuals of the twins differ by {level * 1e12:.3f} ps before the step")
    return {"times": times[~before], "response": difference[~before], "before": float(level)}


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def step_error_pct(measured_times, measured_residual, model_residual, step, span=SPAN):
    """Largest difference of measured and model residual after the step, in percent of the step.

    All three sequences belong to the same fb edges, from the first edge
    whose reference edge carries the step. The difference is taken at every
    edge within span (1 us) of that first edge, and its largest magnitude is
    given as a percentage of |step|. Both residuals are in seconds, the
    measured one from twin_response. The record must cover the
    span to within one and a half edge intervals, and every value must be
    finite.
    """
    times = edge_times(measured_times, "measured times", least=4)
    measured = np.asarray(measured_residual, dtype=float) if measured_residual is not None else np.array([])
    model = np.asarray(model_residual, dtype=float) if model_residual is not None else np.array([])
    if measured.shape != times.shape or model.shape != times.shape:
        raise ValueError(f"{times.size} times, {measured.size} measured and {model.size} model residuals")
    if not np.isfinite(measured).all() or not np.isfinite(model).all():
        raise ValueError("a residual is not finite")
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step {step} is not a nonzero number")
    if not np.isfinite(span) or span <= 0:
        raise ValueError(f"span {span} is not positive")
    interval = float(np.median(np.diff(times)))
    if times[-1] - times[0] < span - 1.5 * interval:
        raise ValueError(f"the edges cover {(times[-1] - times[0]) * 1e9:.1f} ns after the step, "
                         f"short of {span * 1e9:.0f} ns")
    inside = times <= times[0] + span
    return float(100 * np.max(np.abs(measured[inside] - model[inside])) / abs(step))


# ------------------------------------------------------------------------------
# Settling from a phase and frequency step
# ------------------------------------------------------------------------------

SETTLE_PAIR   = 0.25                    # a measured edge lies within this many periods of its reference edge
SETTLE_WINDOW = 20                      # last edges whose mean centres both residuals


def settle_residual(ref_times, phase, offset, loop, uncancelled_until=None):
    """Model residual (s) at each reference edge of a run started off lock.

    The oscillator starts at t = 0 at its lock phase with the control voltage
    offset volts above its lock value on C1 and C2, and the reference comes
    phase seconds late against lock (negative when early). The offset alone
    draws fb ahead by Kvco offset t / f0, a frequency step, and the phase is
    a phase step. Each reference edge k then leaves a time error

        e_k = phase - a_k + u_k,
        a_k = -Kvco offset t_k / f0 + sum over j < k of e_j g(t_k - t_j),

    where u_k is half a VCO cycle for an edge before uncancelled_until (the
    DAC has no code yet and the pump's half cycle goes uncancelled) and zero
    after it. The residual less its lock value is a_k - phase.
    """
    times = edge_times(ref_times, "reference edge times")
    for name, value in (("phase", phase), ("offset", offset)):
        if not np.isfinite(value):
            raise ValueError(f"{name} {value} is not finite")
    check_loop(loop)
    if uncancelled_until is not None and not np.isfinite(uncancelled_until):
        raise ValueError(f"uncancelled_until {uncancelled_until} is not finite")
    until = -np.inf if uncancelled_until is None else uncancelled_until
    f0 = loop["n"] * loop["f_ref"]
    half = 0.5 / f0
    terms = impulse_terms(loop)
    response = impulse_response(times[:, None] - times[None, :], terms)
    drift = -loop["kvco"] * offset * times / f0
    delay = np.empty(times.size)
    error = np.empty(times.size)
    for k in range(times.size):
        delay[k] = drift[k] + response[k, :k] @ error[:k]
        error[k] = phase - delay[k] + (half if times[k] < until else 0.0)
    return delay - phase


def settle_error_pct(measured_times, measured_residual, ref_times, model_residual, window=SETTLE_WINDOW):
    """Largest difference of measured and model residual, in percent of the run's excursion.

    measured_times and measured_residual are the settling run's fb edges and
    residuals (s), ref_times and model_residual the model's reference edges
    and residuals (settle_residual). Each measured edge is paired with the
    nearest reference edge, within a quarter period. Both residuals are
    taken less their mean over the last window measured edges, as the
    settling figures are, and the largest magnitude of their difference over
    every measured edge is given in percent of the largest magnitude of the
    measured one. Returns the figure and the model residual at the measured
    edges, centred.
    """
    times = edge_times(measured_times, "measured times", least=window + 1)
    refs = edge_times(ref_times, "reference edge times", least=2)
    measured = np.asarray(measured_residual, dtype=float) if measured_residual is not None else np.array([])
    model = np.asarray(model_residual, dtype=float) if model_residual is not None else np.array([])
    if measured.shape != times.shape or model.shape != refs.shape:
        raise ValueError(f"{times.size} measured times for {measured.size} residuals, "
                         f"{refs.size} reference edges for {model.size} model residuals")
    if not np.isfinite(measured).all() or not np.isfinite(model).all():
        raise ValueError("a residual is not finite")
    period = float(np.median(np.diff(refs)))
    index = np.clip(np.rint((times - refs[0]) / period).astype(int), 0, refs.size - 1)
    apart = np.abs(times - refs[index])
    if apart.max() > SETTLE_PAIR * period:
        at = int(np.argmax(apart))
        raise ValueError(f"fb edge at {times[at] * 1e9:.3f} ns has no reference edge within "
                         f"{SETTLE_PAIR * period * 1e9:.2f} ns")
    if np.unique(index).size != index.size:
        raise ValueError("two measured edges pair with one reference edge")
    measured = measured - measured[-window:].mean()
    paired = model[index] - model[index][-window:].mean()
    excursion = np.max(np.abs(measured))
    if excursion == 0:
        raise ValueError("the measured residual never leaves its mean")
    return float(100 * np.max(np.abs(measured - paired)) / excursion), paired
