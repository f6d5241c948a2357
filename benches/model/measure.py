# ------------------------------------------------------------------------------
# measure.py    measurements of the model bench's waveforms
# ------------------------------------------------------------------------------
"""Each function takes arrays and returns figures, or raises ValueError."""

import re

import numpy as np

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _array(values, name, minimum=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got {values.size}")
    if not np.isfinite(values).all():
        raise ValueError(f"{name}: values that are not finite")
    return values


def crossings(t, v, threshold, rising=True, name="signal"):
    """Times at which v crosses threshold in one direction, interpolated."""
    t = _array(t, f"{name} time")
    v = _array(v, name)
    if t.size != v.size:
        raise ValueError(f"{name}: {t.size} times for {v.size} values")
    if (np.diff(t) < 0).any():
        raise ValueError(f"{name}: time runs backwards")
    above = v > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, threshold, skip=3, least=5, name="tap"):
    """Mean frequency of the rising edges after the first skip periods."""
    edges = crossings(t, v, threshold, True, name)
    if edges.size < skip + least + 1:
        raise ValueError(f"{name}: {edges.size} rising edges, need {skip + least + 1}")
    edges = edges[skip:]
    periods = np.diff(edges)
    if periods.max() > 1.2 * periods.min():
        raise ValueError(f"{name}: periods spread from {periods.min():.4g} to {periods.max():.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def slope_at(x_points, y_points, x):
    """Slope of a piecewise-linear curve at x, averaged over the two nearest segments."""
    x_points = _array(x_points, "curve x", 2)
    y_points = _array(y_points, "curve y", 2)
    if x_points.size != y_points.size or (np.diff(x_points) <= 0).any():
        raise ValueError("curve: x must rise and match y in length")
    slopes = np.diff(y_points) / np.diff(x_points)
    centres = (x_points[:-1] + x_points[1:]) / 2
    return float(np.interp(x, centres, slopes))


def control_for(frequency_points, control_points, target):
    """Control voltage at which a rising tuning curve reaches target."""
    f = _array(frequency_points, "curve frequency")
    v = _array(control_points, "curve control")
    if (np.diff(f) <= 0).any():
        raise ValueError("curve: frequency does not rise with control voltage")
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"curve: {target:.4g} outside {f[0]:.4g} to {f[-1]:.4g}")
    return float(np.interp(target, f, v))


def used_frequency(f_low, f_high, span=(640e6, 800e6)):
    """Where a band serves the output range: centre of its overlap, or its own centre."""
    if f_high <= f_low:
        raise ValueError("band: highest frequency not above lowest")
    low, high = max(f_low, span[0]), min(f_high, span[1])
    if high > low:
        return (low + high) / 2
    return (f_low + f_high) / 2


# ------------------------------------------------------------------------------
# Currents and charges
# ------------------------------------------------------------------------------

def average(t, i, start, stop, name="current"):
    """Time average of i between start and stop."""
    t = _array(t, f"{name} time")
    i = _array(i, name)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"{name}: window {start:.4g} to {stop:.4g} s outside the run")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    ii = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.trapezoid(ii, tt) / (stop - start))


def pulse(t, i, start, stop, name="dac current"):
    """Charge, width and centre of the one current pulse between start and stop.

    The baseline is the median current of the span. Width and centre come from
    the half-height crossings of the pulse, whatever its sign.
    """
    t = _array(t, f"{name} time")
    i = _array(i, name)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise ValueError(f"{name}: fewer than 10 points between {start:.4g} and {stop:.4g} s")
    tt, ii = t[inside], i[inside]
    baseline = float(np.median(ii))
    excess = ii - baseline
    # the pulse's height is read above its spikes, from the 90th percentile
    strongest = excess[np.argmax(np.abs(excess))]
    peak = np.sign(strongest) * np.percentile(np.abs(excess), 90)
    if peak == 0:
        raise ValueError(f"{name}: no pulse")
    shape = excess / peak
    rises = crossings(tt, shape, 0.5, True, name)
    falls = crossings(tt, shape, 0.5, False, name)
    if rises.size == 0 or falls.size == 0 or falls[-1] <= rises[0]:
        raise ValueError(f"{name}: no half-height pulse")
    # Switching spikes can cross half height more than once at each edge, so
    # the pulse runs from the first rise to the last fall and must hold its
    # level between them.
    between = (tt > rises[0]) & (tt < falls[-1])
    level = np.trapezoid(shape[between], tt[between]) / (falls[-1] - rises[0])
    if level < 0.75:
        raise ValueError(f"{name}: more than one pulse (mean level {level:.2f} of the peak between the crossings)")
    rises, falls = rises[:1], falls[-1:]
    charge = float(np.trapezoid(excess, tt))
    return {"charge": charge, "width": falls[0] - rises[0],
            "centre": (falls[0] + rises[0]) / 2, "start": rises[0], "end": falls[0]}


def launch_delay(clock_edges, output_edges, period, name="output"):
    """Delay of each output edge from the latest clock edge before it."""
    clock_edges = _array(clock_edges, "clock edges", 2)
    output_edges = _array(output_edges, f"{name} edges", 1)
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            continue
        delays.append(edge - before[-1])
    if not delays:
        raise ValueError(f"{name}: no edge after a clock edge")
    delays = np.array(delays)
    if delays.max() - delays.min() > 0.1 * period:
        raise ValueError(f"{name}: delays spread from {delays.min():.4g} to {delays.max():.4g} s")
    return float(delays.mean())


# ------------------------------------------------------------------------------
# PFD and early/late
# ------------------------------------------------------------------------------

def pulse_widths(t, v, threshold, name="pulse"):
    rises = crossings(t, v, threshold, True, name)
    falls = crossings(t, v, threshold, False, name)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append((rise, later[0] - rise))
    return widths


def width_near(widths, time, span):
    """Width of the pulse that rises within span after time."""
    found = [w for r, w in widths if time - 0.2 * span <= r <= time + span]
    if len(found) != 1:
        raise ValueError(f"{len(found)} pulses near {time:.4g} s, need one")
    return found[0]


def decision_offset(skews, decisions):
    """Skew (fb less ref) at which the early decision changes.

    decisions are 1 for early (fb first). The offset is the midpoint between
    the latest skew still read early and the earliest skew read late.
    """
    skews = _array(skews, "skews", 2)
    decisions = np.asarray(decisions)
    if decisions.shape != skews.shape or not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1, one a skew")
    early, late = skews[decisions == 1], skews[decisions == 0]
    if early.size == 0 or late.size == 0:
        raise ValueError("every decision is the same, no offset inside the skews")
    if early.min() > late.max():
        raise ValueError("decisions are reversed: early where fb is late")
    return float((early.max() + late.min()) / 2)


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def filter_elements(f, y_real, y_imag):
    """R, C1 and C2 of R + C1 in parallel with C2 from its admittance."""
    f = _array(f, "frequency", 3)
    y = _array(y_real, "admittance, real", 3) + 1j * _array(y_imag, "admittance, imaginary", 3)
    w = 2 * np.pi * f
    c_total = y[0].imag / w[0]
    r = 1 / y[-1].real
    c2 = y[-1].imag / w[-1]
    c1 = c_total - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ValueError(f"filter: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g} not all positive")
    model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)
    error = np.abs(model - y) / np.abs(y)
    return r, c1, c2, float(error.max())


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def white_and_corner(f, density, white_at=(5e6, 50e6)):
    """White level (mean of the power density over white_at) and 1/f corner."""
    f = _array(f, "noise frequency", 3)
    density = _array(density, "noise density", 3)
    if (density <= 0).any():
        raise ValueError("noise density must be positive")
    power = density ** 2
    band = (f >= white_at[0]) & (f <= white_at[1])
    if not band.any():
        raise ValueError("no noise points in the white band")
    white = float(power[band].mean())
    excess = power / white - 1
    above = np.flatnonzero(excess >= 1)
    if above.size == 0:
        return white, float(f[0])
    last = above[-1]
    if last + 1 >= f.size:
        raise ValueError("noise never falls to twice its white level")
    # log interpolation of the excess between the two points around 1
    x0, x1 = np.log(f[last]), np.log(f[last + 1])
    y0, y1 = np.log(excess[last]), np.log(max(excess[last + 1], 1e-9))
    corner = np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
    return white, float(corner)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def impulse_sensitivity(edges, kick_times, charge, settle=2):
    """Edge shift a coulomb (s/C) and phase of each kick, from one kicked run.

    The period comes from the last six periods before the first kick. Each
    edge's lag behind a clock of that period is fitted over the edges before
    a kick and over those after it, skipping settle periods after every kick,
    with one level on each side and a slope shared by both, and the shift is
    the change of level at the kick. The slope takes out a ring whose period
    still drifts by a few parts in 10^4 while its bias settles, which would
    otherwise add the same shift to every kick.
    """
    edges = _array(edges, "edges", 8)
    kicks = _array(kick_times, "kick times", 2)
    quiet = edges[edges < kicks[0]]
    if quiet.size < 8:
        raise ValueError(f"{quiet.size} edges before the first kick, need 8")
    period = float(np.mean(np.diff(quiet[-7:])))
    lag = edges - quiet[-7] - np.round((edges - quiet[-7]) / period) * period
    phases, shifts = [], []
    for k, kick in enumerate(kicks):
        start = kicks[k - 1] + settle * period if k else kick - 4 * period
        stop = kicks[k + 1] if k + 1 < kicks.size else edges[-1] + period / 2
        before = (edges >= start) & (edges < kick)
        after = (edges >= kick + settle * period) & (edges < stop)
        if before.sum() < 1 or after.sum() < 1 or before.sum() + after.sum() < 3:
            raise ValueError(f"kick {k}: {before.sum()} edges before and {after.sum()} after it")
        side = np.concatenate([np.zeros(before.sum()), np.ones(after.sum())])
        times = np.concatenate([edges[before], edges[after]]) - kick
        design = np.column_stack([1 - side, side, times / period])
        (level_before, level_after, _), *_ = np.linalg.lstsq(design, np.concatenate([lag[before], lag[after]]),
                                                            rcond=None)
        shifts.append((level_after - level_before) / charge)
        last = edges[edges < kick][-1]
        phases.append(((kick - last) / period) % 1.0)
    return np.array(phases), np.array(shifts), period


def circular_moments(phases, values):
    """Mean and rms of a function sampled at phases in [0, 1), trapezoid on the circle."""
    phases = _array(phases, "phases", 2)
    values = _array(values, "values", 2)
    order = np.argsort(phases)
    p = np.concatenate([phases[order], [phases[order][0] + 1]])
    v = np.concatenate([values[order], [values[order][0]]])
    mean = float(np.trapezoid(v, p))
    rms = float(np.sqrt(np.trapezoid(v ** 2, p)))
    return mean, rms


def circular_harmonics(phases, values, count):
    """Mean and the magnitudes of the first count harmonics of a function sampled on [0, 1).

    values = mean + sum of c_n cos(2 pi n x + theta_n); each c_n comes from a
    trapezoid on the circle, so count must stay below half the samples.
    """
    phases = _array(phases, "phases", 2)
    values = _array(values, "values", 2)
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases for {values.size} values")
    if 2 * count >= phases.size:
        raise ValueError(f"{phases.size} samples resolve fewer than {count} harmonics")
    order = np.argsort(phases)
    p = np.concatenate([phases[order], [phases[order][0] + 1]])
    v = np.concatenate([values[order], [values[order][0]]])
    mean = float(np.trapezoid(v, p))
    harmonics = []
    for n in range(1, count + 1):
        a = 2 * np.trapezoid(v * np.cos(2 * np.pi * n * p), p)
        b = 2 * np.trapezoid(v * np.sin(2 * np.pi * n * p), p)
        harmonics.append(float(np.hypot(a, b)))
    return mean, np.array(harmonics)


# ------------------------------------------------------------------------------
# DAC residue
# ------------------------------------------------------------------------------

RESIDUE_KEYS   = ("half", "code", "vctrl", "q_dac_fc", "q_pump_fc", "err_pct")
RESIDUE_CODES  = (8, 24, 48)
RESIDUE_POINTS = 3
HALF_NAMES     = {"snk": "sink", "sink": "sink", "src": "source", "source": "source"}


def residue_cases(text, codes=RESIDUE_CODES, points=RESIDUE_POINTS):
    """Window charge of each DAC half against the pump's, from the pump_dac deck's case lines.

    A case line holds half (snk or src), code, vctrl, q_dac_fc, q_pump_fc and
    err_pct as key=value pairs, one case a line. The sink half cancels up
    pulses (positive codes) and the source half down pulses (negative codes).
    DAC and pump charge must have opposite signs, and err_pct must be their
    sum, the net charge into vctrl, in per cent of the pump's. Each half must
    give each code magnitude once at each of the same points of vctrl.
    Returns, for each half, vctrl (V) and arrays [code, point] of the pump's
    charge (C, magnitude) and the DAC's excess over it (C, positive when the
    DAC delivers more than the pump).
    """
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        if "q_dac_fc" not in raw:
            continue
        pairs = dict(re.findall(r"(\w+)\s*=\s*([^\s,;]+)", raw))
        missing = [key for key in RESIDUE_KEYS if key not in pairs]
        if missing:
            raise ValueError(f"case line {number}: no {', '.join(missing)}")
        half = HALF_NAMES.get(pairs["half"].lower())
        if half is None:
            raise ValueError(f"case line {number}: half '{pairs['half']}' is neither snk nor src")
        try:
            code = int(pairs["code"])
            values = [float(pairs[key]) for key in RESIDUE_KEYS[2:]]
        except ValueError:
            raise ValueError(f"case line {number}: a value that is not a number") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"case line {number}: a value that is not finite")
        vctrl, q_dac, q_pump, error = values
        if code < 0 and half == "sink" or code > 0 and half == "source":
            raise ValueError(f"case line {number}: code {code} does not belong to the {half} half")
        if abs(code) not in codes:
            raise ValueError(f"case line {number}: code {code} is not one of +-{codes}")
        if q_pump == 0 or q_dac * q_pump >= 0:
            raise ValueError(f"case line {number}: DAC charge {q_dac} fC does not oppose pump charge {q_pump} fC")
        net = 100 * (q_dac + q_pump) / abs(q_pump)
        if abs(net - error) > max(0.02, 0.002 * abs(error)):
            raise ValueError(f"case line {number}: err_pct {error} is not the net charge over the pump's, {net:.4f}%")
        excess = abs(q_dac) - abs(q_pump)
        key = (half, abs(code), round(vctrl, 3))
        if key in found:
            raise ValueError(f"case line {number}: {half} code {abs(code)} at {vctrl} V given twice")
        found[key] = (abs(q_pump) * 1e-15, excess * 1e-15)

    results = {}
    for half in ("sink", "source"):
        controls = sorted({v for h, _, v in found if h == half})
        if len(controls) != points:
            raise ValueError(f"{half} half: cases at {len(controls)} control voltages, need {points}")
        pump = np.full((len(codes), points), np.nan)
        excess = np.full((len(codes), points), np.nan)
        for i, code in enumerate(codes):
            for j, v in enumerate(controls):
                if (half, code, v) not in found:
                    raise ValueError(f"{half} half: no case at code {code} and {v} V")
                pump[i, j], excess[i, j] = found[(half, code, v)]
        results[half] = {"vctrl": np.array(controls), "codes": np.array(codes), "pump": pump, "excess": excess}
    if not np.allclose(results["sink"]["vctrl"], results["source"]["vctrl"]):
        raise ValueError("the halves' cases lie at different control voltages")
    return results
