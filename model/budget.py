#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py    linear loop analysis and noise budget of coufrac
# ------------------------------------------------------------------------------
"""Loop gain, bandwidth, phase margin, jitter by source, spur and cancellation.

Reads the parameter file that benches/model.py measures at a corner:

    python3 model/budget.py build/model-bench/ss --plot out.png

Phases are output phases in radians unless named otherwise. Densities are
one-sided.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cycle  # noqa: E402

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BOLTZMANN         = 1.380649e-23
N_INT             = 19
FRACTION          = 1 << 14                 # 1/1024 in units of 2^-24
N_LOCK            = N_INT + FRACTION / 2**24
SPAN              = (10e3, 20e6)            # jitter integration, Hz
OUTPUT_RANGE      = (640e6, 800e6)
REFERENCE_DBC     = -150.0                  # crystal floor, assumed
CYCLES            = 1 << 17                 # reference cycles of the cycle model
SPUR_PERIOD       = 1024                    # cycles a period of the 39.06 kHz line
CANCEL_BAND       = (8e6, 12e6)             # around the 10 MHz offset
RING_NODES        = 6                       # rp, rn and the a and b rails of two stages
ISF_HARMONICS     = 9                       # what 20 kicks a cycle resolve in full
SEARCH_CYCLES     = (32, 32, 32, 64, 64)    # reference cycles counted at each band search step
SEARCH_STEP       = 1e6                     # grid of lock frequencies figured, Hz
PHASE_SPREAD      = 1.5                     # fb edge from its mean during BAND, VCO cycles
NOMINAL_BANDWIDTH = 2.0e6                   # the specification's loop bandwidth
RESIDUE_CODES     = (8, 24, 48)             # code magnitudes of the DAC residue cases
RESIDUE_POINTS    = 3                       # control voltages of the DAC residue cases
HALVES            = ("sink", "source")      # sink cancels up pulses (code above 0), source down

PARAMETERS = (["vdd_v", "f_ref_hz", "r_ohm", "c1_f", "c2_f", "vmid_v"]
              + [f"vco_vctrl_v{j}" for j in range(5)]
              + [f"vco_mhz_b{k}_v{j}" for k in range(16) for j in range(5)]
              + [f"icp_up_ua_c{c}" for c in range(16)] + [f"icp_dn_ua_c{c}" for c in range(16)]
              + ["dac_unit_ratio", "trim_step_pct", "pfd_reset_ps", "pfd_min_pulse_ps",
                 "div_fb_delay_ps", "div_pre_delay_ps", "window_cycles", "window_centre_cycles",
                 "early_offset_ps", "vco_noise_dbc_1mhz", "vco_flicker_corner_hz", "icp_noise_a_rthz"])
RESIDUE = ([f"dac_residue_vctrl_v{j}" for j in range(RESIDUE_POINTS)]
           + [f"dac_{half}_k{code}_v{j}_{kind}_fc" for half in HALVES for code in RESIDUE_CODES
              for j in range(RESIDUE_POINTS) for kind in ("pump", "excess")])
MEASURED = (["temp_c", "lock_band", "lock_vctrl_v", "isf_mean_s_per_c"]
            + [f"isf_c{n}_s_per_c" for n in range(1, ISF_HARMONICS + 1)] + RESIDUE)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_params(path, required=PARAMETERS + MEASURED):
    """name = value lines with '#' comments; every required name must be there."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    values = {}
    for number, raw in enumerate(text.splitlines(), 1):
        body = raw.split("#", 1)[0].strip()
        if not body:
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", body)
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match.group(1)} is not finite")
        if match.group(1) in values:
            raise ValueError(f"{path}:{number}: {match.group(1)} given twice")
        values[match.group(1)] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return values


def load(folder):
    """measured.txt and the pump's noise spectrum of one model bench run."""
    folder = pathlib.Path(folder)
    params = read_params(folder / "measured.txt")
    try:
        data = np.loadtxt(folder / "pump_noise_spectrum.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{folder / 'pump_noise_spectrum.txt'}: cannot read ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 3 or not np.isfinite(data).all():
        raise ValueError(f"{folder / 'pump_noise_spectrum.txt'}: need rows of frequency and density")
    params["_pump_spectrum"] = (data[:, 0], data[:, 1])
    params["_ring_spectrum"] = spectrum_file(folder / "ring_noise_spectrum.txt")
    return params


def spectrum_file(path):
    """Rows of frequency and a positive density, frequency rising."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 3 or not np.isfinite(data).all():
        raise ValueError(f"{path}: need rows of frequency and density")
    if (np.diff(data[:, 0]) <= 0).any() or (data <= 0).any():
        raise ValueError(f"{path}: frequency must rise and every value be positive")
    return data[:, 0], data[:, 1]


def read_icp_table(path):
    """The 16 pump codes of ICP_TABLE in rtl/icp_table.svh."""
    path = pathlib.Path(path)
    try:
        text = re.sub(r"//[^\n]*", "", path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    match = re.search(r"ICP_TABLE\s*\[\s*16\s*\]\s*=\s*'\{([^}]*)\}", text)
    if not match:
        raise ValueError(f"{path}: no ICP_TABLE [16] = '{{...}} found")
    codes = []
    for entry in match.group(1).split(","):
        item = re.fullmatch(r"\s*(?:4'd)?(\d+)\s*", entry)
        if not item:
            raise ValueError(f"{path}: ICP_TABLE entry '{entry.strip()}' is not a 4-bit decimal")
        codes.append(int(item.group(1)))
    if len(codes) != 16 or max(codes) > 15:
        raise ValueError(f"{path}: ICP_TABLE needs 16 codes of 0 to 15, found {codes}")
    return codes


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def filter_impedance(s, r, c1, c2):
    """R in series with C1, C2 in parallel: (1 + sRC1) / (s (C1 + C2) (1 + sR C1 C2 / (C1 + C2)))."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2):
    """G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N, with Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (n * s)


def crossover(gain, low=1e3, high=1e9):
    """Frequency where |G| falls through 1 (G falls monotonically)."""
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError("loop gain does not cross 1 between 1 kHz and 1 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def phase_margin(gain):
    return 180.0 + math.degrees(np.angle(gain(crossover(gain))))


def bandwidth(response, low=1e3, high=1e9, points=4000):
    """Highest frequency where |H / H(0)| is still 1 / sqrt(2)."""
    f = np.logspace(math.log10(low), math.log10(high), points)
    magnitude = np.abs(response(f)) / abs(response(low / 100))
    above = np.flatnonzero(magnitude >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] + 1 >= f.size:
        raise ValueError("response does not fall through -3 dB inside the search range")
    a, b = f[above[-1]], f[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(a * b)
        a, b = (middle, b) if abs(response(middle)) / abs(response(low / 100)) >= 1 / math.sqrt(2) else (a, middle)
    return math.sqrt(a * b)


def curve(params, band):
    controls = np.array([params[f"vco_vctrl_v{j}"] for j in range(5)])
    mhz = np.array([params[f"vco_mhz_b{band}_v{j}"] for j in range(5)])
    return controls, mhz * 1e6


def kvco_at(params, band, frequency):
    """Kvco (Hz/V) of a band where it gives frequency, or at its middle if it never does."""
    controls, f = curve(params, band)
    slopes = np.diff(f) / np.diff(controls)
    if (slopes <= 0).all():
        raise ValueError(f"band {band}: tuning curve does not rise")
    return float(np.interp(control_at(params, band, frequency), (controls[:-1] + controls[1:]) / 2, slopes))


def control_at(params, band, frequency):
    """Control voltage of the first rising segment that holds frequency, or the window's middle."""
    controls, f = curve(params, band)
    for j in range(len(controls) - 1):
        if f[j + 1] > f[j] and f[j] <= frequency <= f[j + 1]:
            return float(controls[j] + (frequency - f[j]) * (controls[j + 1] - controls[j]) / (f[j + 1] - f[j]))
    return float(controls.mean())


def band_span(params, band):
    """Lowest and highest frequency of a band inside the control window."""
    _, f = curve(params, band)
    return float(f.min()), float(f.max())


def usable(params, band):
    """A band can be chosen only if it reaches some frequency of the output range inside the window."""
    low, high = band_span(params, band)
    return high >= OUTPUT_RANGE[0] and low <= OUTPUT_RANGE[1]


def lock_frequency(params, band):
    """Frequency of the output range at which a usable band locks nearest the window's middle."""
    if not usable(params, band):
        raise ValueError(f"band {band} reaches no frequency of the output range")
    controls, f = curve(params, band)
    low, high = band_span(params, band)
    middle = float(np.interp(controls.mean(), controls, f))
    return min(max(middle, low, OUTPUT_RANGE[0]), high, OUTPUT_RANGE[1])


def icp_of(params, code):
    return 0.5e-6 * (params[f"icp_up_ua_c{code}"] + params[f"icp_dn_ua_c{code}"])


def loop_of(params, band, table, frequency, n):
    """Open-loop gain of a band locked at frequency with ratio n."""
    icp = icp_of(params, table[band])
    kvco = kvco_at(params, band, frequency)
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    return lambda f: open_loop(f, icp, kvco, n, r, c1, c2)


def band_figures(params, table):
    """Loop figures of every usable band where it locks nearest mid-window, N = f / f_ref there."""
    rows = [figure(params, band, table, lock_frequency(params, band)) for band in range(16) if usable(params, band)]
    if not rows:
        raise ValueError("no band reaches the output range inside the control window")
    return rows


def left_out(params):
    return [(band, *band_span(params, band)) for band in range(16) if not usable(params, band)]


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def search(counts, windows=SEARCH_CYCLES):
    """Every band in which the BAND state of rtl/sequencer.sv can end.

    counts(band, window) gives each fb count that a window of that many
    reference cycles may read in the band. Steps 0 to 2 start from band 8 and
    keep or clear one bit from the top, as the count falls short of the window
    or not, and set the next. Step 3 measures the odd band left, step 4 the
    band above it if that count was short and the band below if not, and the
    count nearer the window wins, step 3's band on a tie.
    """
    found = set()

    def step(k, trial, best):
        window = windows[k]
        for count in counts(trial, window):
            slow = count < window
            difference = abs(count - window)
            if k < 3:
                bit = 8 >> k
                step(k + 1, (trial if slow else trial & ~bit) | bit >> 1, None)
            elif k == 3:
                step(4, min(trial + 1, 15) if slow else trial - 1, (difference, trial))
            else:
                found.add(trial if difference < best[0] else best[1])

    step(0, 8, None)
    return found


def vmid_frequencies(params):
    """Each band's frequency with vctrl held at vmid, as band search sees it."""
    frequencies = []
    for band in range(16):
        controls, f = curve(params, band)
        frequencies.append(float(np.interp(params["vmid_v"], controls, f)))
    return frequencies


def bands_chosen(vmid, target, f_ref, exact=False):
    """Bands that band search can choose for target, from the bands' frequencies at vmid.

    A window of w reference cycles holds w f / target fb periods. It reads the
    floor or the ceiling of that, and one edge more or fewer where the
    modulator's phase error (PHASE_SPREAD VCO cycles either way) moves an
    edge across its end. exact reads the fraction itself, so band search then
    ends in the band whose frequency at vmid is nearer the target of the
    bracketing two.
    """
    if not target > 0 or len(vmid) != 16 or not all(math.isfinite(f) and f > 0 for f in vmid):
        raise ValueError("band search needs a positive target and 16 positive frequencies at vmid")
    spread = 0.0 if exact else 2 * PHASE_SPREAD * f_ref / target

    def counts(band, window):
        periods = window * vmid[band] / target
        if exact:
            return [periods]
        return range(math.floor(periods - spread), math.ceil(periods + spread) + 1)

    return search(counts)


def reaches(params, band, frequency):
    """True where a rising segment of the band's tuning curve holds frequency."""
    controls, f = curve(params, band)
    return any(f[j + 1] > f[j] and f[j] <= frequency <= f[j + 1] for j in range(len(controls) - 1))


def figure(params, band, table, frequency):
    """Loop figures of a band locked at frequency, N = f / f_ref there."""
    n = frequency / params["f_ref_hz"]
    gain = loop_of(params, band, table, frequency, n)
    closed = lambda f: gain(f) / (1 + gain(f))  # noqa: E731
    return {"band": band, "frequency": frequency, "n": n, "vctrl": control_at(params, band, frequency),
            "kvco": kvco_at(params, band, frequency), "icp": icp_of(params, table[band]),
            "bandwidth": bandwidth(closed), "margin": phase_margin(gain), "crossover": crossover(gain)}


def searched_figures(params, table, step=SEARCH_STEP):
    """Loop figures of every band that band search chooses somewhere in the output range.

    Each band is figured at every frequency of a grid over the range where
    band search can choose it. Its bandwidth is the one farthest from the
    nominal 2 MHz, its margin the least. A band chosen where it cannot lock
    fails.
    """
    grid = np.linspace(OUTPUT_RANGE[0], OUTPUT_RANGE[1], int(round((OUTPUT_RANGE[1] - OUTPUT_RANGE[0]) / step)) + 1)
    vmid = vmid_frequencies(params)
    served = {}
    for frequency in grid:
        for band in bands_chosen(vmid, frequency, params["f_ref_hz"]):
            served.setdefault(band, []).append(float(frequency))
    rows = []
    for band in sorted(served):
        points = []
        for frequency in served[band]:
            if not reaches(params, band, frequency):
                raise ValueError(f"band search can choose band {band} for {frequency / 1e6:.1f} MHz, which the band "
                                 f"reaches nowhere inside the control window")
            points.append(figure(params, band, table, frequency))
        worst = max(points, key=lambda p: abs(p["bandwidth"] - NOMINAL_BANDWIDTH))
        least = min(points, key=lambda p: p["margin"])
        rows.append({"band": band, "low": served[band][0], "high": served[band][-1], "points": points,
                     "icp": worst["icp"], "bandwidth": worst["bandwidth"], "margin": least["margin"],
                     "sampled": min(p["margin"] - math.degrees(math.pi * p["crossover"] / params["f_ref_hz"])
                                    for p in points)})
    return rows


# ------------------------------------------------------------------------------
# Oscillator noise
# ------------------------------------------------------------------------------

def spectrum_at(spectrum, f):
    """Log-log interpolation of a (frequency, density) spectrum at f inside its span."""
    grid, density = spectrum
    f = np.asarray(f, dtype=float)
    if (f < grid[0]).any() or (f > grid[-1]).any():
        raise ValueError(f"spectrum spans {grid[0]:.3g} to {grid[-1]:.3g} Hz, asked at {f.min():.3g} to {f.max():.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(density)))


def ring_density(f, f0, h_mean, harmonics, spectrum, nodes=RING_NODES):
    """S_phi of the free-running ring from one node's impulse sensitivity (s/C) and current noise (A^2/Hz).

    With h(x) = h_mean + sum of c_n cos(2 pi n x + theta_n) over the harmonics
    the kicks resolve, S_phi(f) = nodes (f0 / f)^2 (h_mean^2 S_i(f)
    + sum of c_n^2 / 2 S_i(n f0)). Noise above the last resolved harmonic is
    left out.
    """
    f = np.asarray(f, dtype=float)
    harmonic = sum(c ** 2 / 2 * float(spectrum_at(spectrum, n * f0)) for n, c in enumerate(harmonics, 1))
    return nodes * (f0 / f) ** 2 * (h_mean ** 2 * spectrum_at(spectrum, f) + harmonic)


def ring_summary(f0, h_mean, harmonics, spectrum, nodes=RING_NODES):
    """L(1 MHz) (dBc/Hz) and the 1/f^3 corner of ring_density, for the loop model's two parameters.

    The corner is the highest offset below f0 / 2 at which the mean's share
    of the noise above its level at f0 still equals the rest.
    """
    grid, _ = spectrum
    level = float(ring_density(1e6, f0, h_mean, harmonics, spectrum, nodes)) / 2
    floor = float(spectrum_at(spectrum, f0))
    white = h_mean ** 2 * floor + sum(c ** 2 / 2 * float(spectrum_at(spectrum, n * f0)) for n, c in enumerate(harmonics, 1))
    below = grid[grid < f0 / 2]
    excess = h_mean ** 2 * (spectrum_at(spectrum, below) - floor)
    above = np.flatnonzero(excess >= white)
    if above.size == 0:
        corner = float(below[0])
    elif above[-1] + 1 >= below.size:
        corner = float(below[-1])
    else:
        k = above[-1]
        x0, x1 = math.log(below[k]), math.log(below[k + 1])
        y0, y1 = math.log(excess[k] / white), math.log(max(excess[k + 1] / white, 1e-9))
        corner = math.exp(x0 - y0 * (x1 - x0) / (y1 - y0))
    return {"dbc_1mhz": 10 * math.log10(level), "corner_hz": corner}


def isf_of(params):
    harmonics = [params[f"isf_c{n}_s_per_c"] for n in range(1, ISF_HARMONICS + 1)]
    return params["isf_mean_s_per_c"], harmonics


def vco_density(params, f):
    """S_phi of the free-running oscillator at the lock frequency from the ring's measured noise."""
    h_mean, harmonics = isf_of(params)
    return ring_density(f, params["f_ref_hz"] * N_LOCK, h_mean, harmonics, params["_ring_spectrum"])


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def integrate(f, density):
    return float(np.trapezoid(density, f))


def jitter_ps(f, phase_density, f0):
    return 1e12 * math.sqrt(integrate(f, phase_density)) / (2 * math.pi * f0)


# ------------------------------------------------------------------------------
# DAC residue
# ------------------------------------------------------------------------------

def residue_of(params, half):
    """One half's measured cases: vctrl (V), and pump charge and DAC excess (C) as arrays [code, point]."""
    controls = np.array([params[f"dac_residue_vctrl_v{j}"] for j in range(RESIDUE_POINTS)])
    if (np.diff(controls) <= 0).any():
        raise ValueError("the DAC residue's control voltages must rise")
    shape = (len(RESIDUE_CODES), RESIDUE_POINTS)
    pump, excess = np.empty(shape), np.empty(shape)
    for i, code in enumerate(RESIDUE_CODES):
        for j in range(RESIDUE_POINTS):
            pump[i, j] = params[f"dac_{half}_k{code}_v{j}_pump_fc"] * 1e-15
            excess[i, j] = params[f"dac_{half}_k{code}_v{j}_excess_fc"] * 1e-15
    if (pump <= 0).any():
        raise ValueError(f"{half} half: a pump charge that is not positive")
    return controls, pump, excess


def residue_fit(params, half):
    """Gain error and static charge of one half after its trim, and what remains.

    The DAC's excess over the pump's charge at every case is fitted as
    gain q_pump + static, by least squares over every code and control
    voltage. The remainder is the excess less the fit at each case.
    """
    _, pump, excess = residue_of(params, half)
    design = np.column_stack([pump.ravel(), np.ones(pump.size)])
    (gain, static), *_ = np.linalg.lstsq(design, excess.ravel(), rcond=None)
    remainder = excess - (gain * pump + static)
    return {"gain": float(gain), "static": float(static), "remainder": remainder,
            "remainder_pct": 100 * remainder / pump, "error_pct": 100 * excess / pump}


def residue_at(params, half, vctrl):
    """The half's excess charge as a function of code magnitude at vctrl, in units of one code's pump charge.

    Pump charge and excess are interpolated linearly between the measured
    control voltages and held at the end points outside them. Between the
    measured codes the remainder of the fit is interpolated, and outside them
    it is held, so the function returns each measured case exactly. Code 0
    steers no unit and leaves no excess.
    """
    controls, pump, excess = residue_of(params, half)
    fit = residue_fit(params, half)
    codes = np.array(RESIDUE_CODES, dtype=float)
    pump_v = np.array([np.interp(vctrl, controls, row) for row in pump])
    excess_v = np.array([np.interp(vctrl, controls, row) for row in excess])
    unit = float(np.mean(pump_v / codes))
    remainder = excess_v - (fit["gain"] * pump_v + fit["static"])
    parts = {"gain": lambda k: fit["gain"] * k,
             "static": lambda k: np.where(k > 0, fit["static"] / unit, 0.0),
             "code": lambda k: np.where(k > 0, np.interp(k, codes, remainder) / unit, 0.0)}
    return parts


def dac_residue(params, codes, t_vco, parts=("gain", "static", "code")):
    """Time error each cycle (s) that the DAC leaves after its trim, at the lock point.

    A cycle of code c asks the DAC for the pump's charge of c/32 VCO cycles.
    The acting half (sink for c above 0) delivers its excess on top, which
    leaves the loop -sign(c) excess/Icp; in code units of one code's pump
    charge that is -sign(c) r(|c|) T/32.
    """
    codes = np.asarray(codes)
    magnitude = np.abs(codes).astype(float)
    residue = np.zeros(codes.size)
    for half, acting in (("sink", codes > 0), ("source", codes < 0)):
        functions = residue_at(params, half, params["lock_vctrl_v"])
        excess = sum(functions[part](magnitude) for part in parts)
        residue = np.where(acting, -np.sign(codes) * excess * t_vco / 32, residue)
    return residue


def residue_parts(params, codes, t_vco):
    """The DAC residue split into the gain common to both halves, the halves' gain difference, static and code parts.

    The four add up to dac_residue; each is figured alone to show what it
    carries, so their jitters do not add.
    """
    codes = np.asarray(codes)
    sink, source = (residue_fit(params, half)["gain"] for half in HALVES)
    return {"gain_common": -(sink + source) / 2 * codes * t_vco / 32,
            "gain_difference": -(sink - source) / 2 * np.abs(codes) * t_vco / 32,
            "static": dac_residue(params, codes, t_vco, ("static",)),
            "code": dac_residue(params, codes, t_vco, ("code",))}


def residue_lines(params):
    """'#' lines and figures of the measured DAC residue at the corner."""
    fits = {half: residue_fit(params, half) for half in HALVES}
    controls, _, _ = residue_of(params, "sink")
    out = [f"# DAC charge against the pump's for the same phase error at the trim of matched slope, pump_dac deck "
           f"at this corner (schematic): excess of the DAC over the pump in per cent of the pump's charge at codes "
           f"{', '.join(str(c) for c in RESIDUE_CODES)} and vctrl {', '.join(f'{v:.3f}' for v in controls)} V"]
    for half in HALVES:
        rows = fits[half]["error_pct"]
        out.append(f"# {half:<6} " + "; ".join(
            f"code {code:2d}: " + ", ".join(f"{value:+.2f}" for value in rows[i]) for i, code in enumerate(RESIDUE_CODES)))
    out.append(f"# residue fit per half over the nine cases: excess = gain x pump charge + static charge; the rest "
               f"is the code and vctrl dependence; the budget takes every case at the lock point, "
               f"vctrl {params['lock_vctrl_v']:.3f} V, between the measured points")
    for half in HALVES:
        fit = fits[half]
        out += [f"dac_{half}_gain_error_pct = {100 * fit['gain']:.4f}",
                f"dac_{half}_static_fc = {fit['static'] * 1e15:.4f}",
                f"dac_{half}_code_residue_pct = {np.abs(fit['remainder_pct']).max():.4f}"]
    out.append(f"dac_halves_gain_difference_pct = {100 * (fits['sink']['gain'] - fits['source']['gain']):.4f}")
    worst = max(HALVES, key=lambda h: np.abs(fits[h]["error_pct"]).max())
    out.append(f"# largest excess of a case: {worst} half")
    out.append(f"dac_residue_worst_pct = {np.abs(fits[worst]['error_pct']).max():.4f}")
    return out


def sources(params, table, f):
    """Output phase density of each source at the lock band, and the cycle sequences."""
    f_ref = params["f_ref_hz"]
    f0 = f_ref * N_LOCK
    t_vco = 1 / f0
    band = int(params["lock_band"])
    gain = loop_of(params, band, table, f0, N_LOCK)(f)
    closed = gain / (1 + gain)
    error = 1 / (1 + gain)
    icp = icp_of(params, table[band])
    kvco = kvco_at(params, band, f0)
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    s = 2j * np.pi * f
    temperature = params["temp_c"] + 273.15
    to_phase = (2 * np.pi * f0) ** 2

    seq = cycle.sequences(FRACTION, CYCLES)
    pump_error = (seq["d"] - 0.5) * t_vco
    cancelled = seq["cancelled"] * t_vco
    requantization = pump_error - cancelled
    residue = dac_residue(params, seq["code"], t_vco)
    sep = pump_error / 2 + params["window_centre_cycles"] * t_vco
    kick = kvco * icp * pump_error * sep / (c2 * f0)

    def input_referred(values):
        grid, power = cycle.density(values, f_ref)
        return np.interp(f, grid, power)

    def vco_side(values):
        grid, power = cycle.density(values, f_ref)
        accumulate = np.abs(2 * np.sin(np.pi * f / f_ref)) ** 2
        return np.interp(f, grid, power) / accumulate

    # pump and DAC noise, white part scaled by duty, flicker by duty squared
    white = params["icp_noise_a_rthz"] ** 2
    spectrum = params["_pump_spectrum"]
    flicker = np.clip(np.interp(f, spectrum[0], spectrum[1]) - white, 0, None)
    t_min = params["pfd_min_pulse_ps"] * 1e-12
    duty = (t_min + 0.5 * np.mean(np.abs(pump_error))) * f_ref
    duty_dac = 0.5 * params["dac_unit_ratio"] * np.mean(np.abs(seq["code"])) * params["window_cycles"] * t_vco * f_ref
    pump_noise = white * (duty + duty_dac) + flicker * (duty + duty_dac) ** 2

    divider = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    densities = {
        "vco": vco_density(params, f) * np.abs(error) ** 2,
        "dac_residue": to_phase * input_referred(residue) * np.abs(closed) ** 2,
        "timing_kick": to_phase * vco_side(kick) * np.abs(error) ** 2,
        "requantization": to_phase * input_referred(requantization) * np.abs(closed) ** 2,
        "pump_dac_noise": pump_noise * (2 * np.pi / icp) ** 2 * N_LOCK ** 2 * np.abs(closed) ** 2,
        "filter_resistor": 4 * BOLTZMANN * temperature * r * np.abs(divider) ** 2 * (kvco / f) ** 2 * np.abs(error) ** 2,
        "reference": 2 * 10 ** (REFERENCE_DBC / 10) * N_LOCK ** 2 * np.abs(closed) ** 2,
    }
    sequences_out = {"pump_error": pump_error, "requantization": requantization, "dac_residue": residue,
                     "code": seq["code"], "kick": kick, "uncancelled": seq["d_fraction_mode"] * t_vco}
    return densities, sequences_out


def spur_dbc(params, table, seq):
    """Line at f_ref/1024 of the residue after trim (requantization, measured DAC residue, timing kick)."""
    f_ref = params["f_ref_hz"]
    f0 = f_ref * N_LOCK
    f_spur = f_ref / SPUR_PERIOD
    band = int(params["lock_band"])
    gain = loop_of(params, band, table, f0, N_LOCK)(np.array([f_spur]))[0]
    records = (CYCLES // SPUR_PERIOD) * SPUR_PERIOD
    residue = seq["requantization"] + seq["dac_residue"]
    line_in = cycle.line(residue[:records], SPUR_PERIOD)
    line_kick = cycle.line(seq["kick"][:records], SPUR_PERIOD) / (1 - np.exp(-2j * np.pi * f_spur / f_ref))
    beta = 2 * np.pi * f0 * abs(line_in * gain / (1 + gain) + line_kick / (1 + gain))
    return 20 * math.log10(beta / 2)


def cancellation_db(params, table, f, densities, seq):
    """Drop of modulator noise near 10 MHz: fractional mode without the DAC against cancelled mode."""
    f_ref = params["f_ref_hz"]
    f0 = f_ref * N_LOCK
    band = int(params["lock_band"])
    gain = loop_of(params, band, table, f0, N_LOCK)(f)
    closed = np.abs(gain / (1 + gain)) ** 2
    grid, power = cycle.density(seq["uncancelled"], f_ref)
    off = (2 * np.pi * f0) ** 2 * np.interp(f, grid, power) * closed
    on = sum(densities[k] for k in ("dac_residue", "timing_kick", "requantization"))
    inside = (f >= CANCEL_BAND[0]) & (f <= CANCEL_BAND[1])
    return 10 * math.log10(integrate(f[inside], off[inside]) / integrate(f[inside], on[inside]))


def run(params, table, folder=None):
    """Lines to print: per-band loop figures, jitter by source, spur, cancellation."""
    out = ["# bandwidth and margin of each band that band search chooses for some frequency of 640 to 800 MHz, "
           "figured at every MHz where it can choose that band (the binary steps at vmid, counts of 32 and 64 "
           "cycles, one count either way, the modulator's phase error), with the local Kvco and N = f / f_ref; "
           "the figure printed is the bandwidth farthest from 2 MHz and the least margin (model)"]
    rows = searched_figures(params, table)
    for row in rows:
        points = row["points"]
        out.append(f"# band {row['band']:2d}: chosen for {row['low'] / 1e6:.0f} to {row['high'] / 1e6:.0f} MHz, vctrl "
                   f"{min(p['vctrl'] for p in points):.3f} to {max(p['vctrl'] for p in points):.3f} V, Kvco "
                   f"{min(p['kvco'] for p in points) / 1e6:.1f} to {max(p['kvco'] for p in points) / 1e6:.1f} MHz/V, "
                   f"icp code {table[row['band']]:2d} ({row['icp'] * 1e6:.2f} uA), bandwidth "
                   f"{min(p['bandwidth'] for p in points) / 1e6:.3f} to {max(p['bandwidth'] for p in points) / 1e6:.3f} "
                   f"MHz, margin {row['margin']:.1f} deg or more (model)")
    chosen = {row["band"] for row in rows}
    never = [row for row in band_figures(params, table) if row["band"] not in chosen]
    out.append("# bands that reach 640 to 800 MHz inside the control window but that band search never chooses, "
               "where they would lock nearest mid-window: "
               + (", ".join(f"{r['band']} ({r['frequency'] / 1e6:.1f} MHz at {r['vctrl']:.3f} V, Kvco "
                            f"{r['kvco'] / 1e6:.1f} MHz/V, {r['bandwidth'] / 1e6:.3f} MHz, {r['margin']:.1f} deg)"
                            for r in never) or "none"))
    unused = left_out(params)
    out.append("# bands left out, no frequency of 640 to 800 MHz inside the control window: "
               + (", ".join(f"{b} ({lo / 1e6:.1f} to {hi / 1e6:.1f} MHz)" for b, lo, hi in unused) or "none"))
    out += [f"bandwidth_mhz = {row['bandwidth'] / 1e6:.4f}" for row in rows]
    out += [f"phase_margin_deg = {row['margin']:.3f}" for row in rows]
    f_ref = params["f_ref_hz"]
    sampled = [row["sampled"] for row in rows]
    out.append(f"# phase margin with the half-cycle sampling delay of the pfd: {min(sampled):.1f} to {max(sampled):.1f} deg (model)")

    f = np.logspace(math.log10(SPAN[0]), math.log10(SPAN[1]), 3000)
    densities, seq = sources(params, table, f)
    f0 = f_ref * N_LOCK
    total = math.sqrt(sum(jitter_ps(f, d, f0) ** 2 for d in densities.values()))
    out += residue_lines(params)
    out.append("# jitter 10 kHz to 20 MHz at N = 19 + 1/1024 is an estimate from simulated sensitivities and "
               "device noise (model); jitter_dac_residue_ps is the measured DAC residue above, and the "
               "dac_residue_*_ps lines are its parts, each figured alone, so they do not add")
    out.append(f"jitter_ps = {total:.4f}")
    for name, d in densities.items():
        out.append(f"jitter_{name}_ps = {jitter_ps(f, d, f0):.4f}")
    gain = loop_of(params, int(params["lock_band"]), table, f0, N_LOCK)(f)
    closed = np.abs(gain / (1 + gain)) ** 2
    for name, values in residue_parts(params, seq["code"], 1 / f0).items():
        grid, power = cycle.density(values, f_ref)
        density = (2 * np.pi * f0) ** 2 * np.interp(f, grid, power) * closed
        out.append(f"dac_residue_{name}_ps = {jitter_ps(f, density, f0):.4f}")
    out.append(f"spur_dbc = {spur_dbc(params, table, seq):.3f}")
    out.append(f"cancellation_db = {cancellation_db(params, table, f, densities, seq):.3f}")
    if folder is not None:
        np.savetxt(pathlib.Path(folder) / "phase_noise_by_source.txt",
                   np.column_stack([f] + [densities[k] / 2 for k in densities]),
                   header="frequency (Hz), then L(f) (1/Hz) of " + ", ".join(densities))
    return out


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(params, table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(math.log10(SPAN[0]), math.log10(SPAN[1]), 3000)
    densities, _ = sources(params, table, f)
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    for name, d in densities.items():
        style = dict(linewidth=2.2, color="black") if name == "timing_kick" else dict(linewidth=1.1)
        axes.semilogx(f, 10 * np.log10(np.maximum(d / 2, 1e-30)), label=name.replace("_", " "), **style)
    axes.semilogx(f, 10 * np.log10(sum(densities.values()) / 2), "k--", linewidth=1, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -70)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", type=pathlib.Path, help="folder of a model bench run")
    parser.add_argument("--table", type=pathlib.Path,
                        default=pathlib.Path(__file__).resolve().parent.parent / "rtl/icp_table.svh")
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--title", default="phase noise by source (model estimate)")
    args = parser.parse_args()
    params = load(args.folder)
    table = read_icp_table(args.table)
    if args.plot:
        plot(params, table, args.plot, args.title)
    for line in run(params, table):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
