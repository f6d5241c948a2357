# ------------------------------------------------------------------------------
# test_budget.py    loop analysis, noise integration and cycle model
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model_bench"
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
import cycle  # noqa: E402

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("damping, ratio", [(1 / math.sqrt(2), 1.0), (1.0, math.sqrt(math.sqrt(2) - 1))])
def test_bandwidth_of_a_second_order_response(damping, ratio):
    fn = 2e6
    wn = 2 * math.pi * fn

    def response(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return wn ** 2 / (s ** 2 + 2 * damping * wn * s + wn ** 2)

    assert budget.bandwidth(response) == pytest.approx(ratio * fn, rel=2e-3)


def test_phase_margin_of_an_integrator_with_a_pole():
    wp = 2 * math.pi * 1e6

    def gain(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return wp * math.sqrt(2) / (s * (1 + s / wp))

    assert budget.crossover(gain) == pytest.approx(1e6, rel=1e-6)
    assert budget.phase_margin(gain) == pytest.approx(45.0, abs=0.05)


def test_design_loop_of_the_architecture():
    gain = lambda f: budget.open_loop(f, 50e-6, 288e6, 19, 11e3, 44e-12, 3e-12)  # noqa: E731
    assert budget.crossover(gain) == pytest.approx(1.3e6, rel=0.1)
    assert 58 < budget.phase_margin(gain) < 63
    closed = lambda f: gain(f) / (1 + gain(f))  # noqa: E731
    assert 1.7e6 < budget.bandwidth(closed) < 2.4e6
    # twice the pump current moves the crossover up by about a factor 2
    doubled = lambda f: budget.open_loop(f, 100e-6, 288e6, 19, 11e3, 44e-12, 3e-12)  # noqa: E731
    assert budget.crossover(doubled) / budget.crossover(gain) == pytest.approx(2.0, rel=0.25)


def test_crossover_needs_a_crossing():
    with pytest.raises(ValueError):
        budget.crossover(lambda f: 0.5 * np.ones_like(np.asarray(f, dtype=float)))


def test_kvco_at_picks_the_local_segment():
    params = {f"vco_vctrl_v{j}": 0.5 + 0.2 * j for j in range(5)}
    params.update({f"vco_mhz_b0_v{j}": m for j, m in enumerate([600, 620, 640, 700, 760])})
    assert budget.kvco_at(params, 0, 610e6) == pytest.approx(100e6)
    assert budget.kvco_at(params, 0, 750e6) == pytest.approx(300e6)
    # a first point that reads high is passed over for the rising segments
    params["vco_mhz_b0_v0"] = 630
    assert budget.kvco_at(params, 0, 750e6) == pytest.approx(300e6)
    for j in range(5):
        params[f"vco_mhz_b0_v{j}"] = 700 - j
    with pytest.raises(ValueError):
        budget.kvco_at(params, 0, 700e6)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_vco_density_reads_the_measured_ring():
    grid = np.logspace(3, 10, 100)
    params = {"f_ref_hz": 40e6, "isf_mean_s_per_c": 2e-9, "_ring_spectrum": (grid, 1e-22 * (1 + 1e6 / grid))}
    params.update({f"isf_c{n}_s_per_c": (5e-9 if n == 1 else 0.0) for n in range(1, 10)})
    f = np.array([1e5, 1e6])
    expected = budget.ring_density(f, 40e6 * budget.N_LOCK, 2e-9, [5e-9], params["_ring_spectrum"])
    assert budget.vco_density(params, f) == pytest.approx(expected, rel=1e-9)
    del params["_ring_spectrum"]
    with pytest.raises(KeyError):
        budget.vco_density(params, f)


def test_integration_of_a_flat_density():
    f = np.logspace(4, math.log10(20e6), 3000)
    density = np.full_like(f, 1e-12)
    expected = 1e12 * math.sqrt(1e-12 * (20e6 - 1e4)) / (2 * math.pi * 760e6)
    assert budget.jitter_ps(f, density, 760e6) == pytest.approx(expected, rel=1e-3)


def test_integration_of_a_falling_density():
    f = np.logspace(4, math.log10(20e6), 20000)
    density = 1e-2 / f ** 2
    expected = 1e12 * math.sqrt(1e-2 * (1 / 1e4 - 1 / 20e6)) / (2 * math.pi * 760e6)
    assert budget.jitter_ps(f, density, 760e6) == pytest.approx(expected, rel=1e-3)


def test_ring_density_of_white_noise_against_the_impulse_formula():
    # Gamma = 0.5 + 0.6 cos(2 pi x), q_max = 100 fC, 1e-22 A^2/Hz, one node, f0 = 760 MHz
    f0, q_max, white = 760e6, 100e-15, 1e-22
    scale = 1 / (q_max * 2 * math.pi * f0)
    spectrum = (np.logspace(3, 10, 50), np.full(50, white))
    gamma_rms2 = 0.5 ** 2 + 0.6 ** 2 / 2
    expected = gamma_rms2 * white / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2)
    found = budget.ring_density(1e6, f0, 0.5 * scale, [0.6 * scale] + [0] * 9, spectrum, nodes=1) / 2
    assert found == pytest.approx(expected, rel=1e-3)
    assert budget.ring_density(1e6, f0, 0.5 * scale, [0.6 * scale], spectrum, nodes=6) == pytest.approx(12 * found, rel=1e-6)


def test_ring_density_takes_flicker_through_the_mean_only():
    f0, white, corner = 760e6, 1e-22, 1e6
    grid = np.logspace(3, 10, 200)
    spectrum = (grid, white * (1 + corner / grid))
    h = 1e-9
    # a mean alone follows the spectrum at the offset: 1/f^3 below the corner
    low = budget.ring_density(1e4, f0, h, [0.0], spectrum, nodes=1)
    assert low == pytest.approx((f0 / 1e4) ** 2 * h ** 2 * white * (1 + corner / 1e4), rel=0.02)
    # a harmonic alone sees the flat level at f0, so no 1/f^3 part
    ratio = (budget.ring_density(1e4, f0, 0.0, [h], spectrum, nodes=1)
             / budget.ring_density(1e5, f0, 0.0, [h], spectrum, nodes=1))
    assert ratio == pytest.approx(100, rel=1e-6)
    summary = budget.ring_summary(f0, h, [0.0], spectrum, nodes=1)
    assert summary["corner_hz"] == pytest.approx(corner, rel=0.1)
    # a larger rest moves the corner down, in proportion
    assert budget.ring_summary(f0, h, [2 * h], spectrum, nodes=1)["corner_hz"] == pytest.approx(corner / 3, rel=0.1)


def test_spectrum_outside_its_span_fails():
    spectrum = (np.array([1e3, 1e6, 1e9]), np.array([1.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        budget.spectrum_at(spectrum, 2e9)


@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "1 2\n2 -1\n3 1\n", "3 1\n2 1\n1 1\n"])
def test_spectrum_file_fails_on_bad_input(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        budget.spectrum_file(path)
    with pytest.raises(ValueError):
        budget.spectrum_file(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Bands the loop can use
# ------------------------------------------------------------------------------

def band_params(curves_mhz, codes_ua=None):
    """Parameters of a loop with the given five-point curves (MHz) over 0.5 to 1.3 V."""
    params = {"f_ref_hz": 40e6, "r_ohm": 11e3, "c1_f": 44e-12, "c2_f": 3e-12}
    params.update({f"vco_vctrl_v{j}": 0.5 + 0.2 * j for j in range(5)})
    for band in range(16):
        mhz = curves_mhz.get(band, [300 + 10 * band + 5 * j for j in range(5)])
        params.update({f"vco_mhz_b{band}_v{j}": m for j, m in enumerate(mhz)})
    for code in range(16):
        params[f"icp_up_ua_c{code}"] = params[f"icp_dn_ua_c{code}"] = (codes_ua or {}).get(code, 50.0)
    return params


def test_usable_bands_and_where_they_lock():
    params = band_params({
        3: [500, 560, 600, 650, 700],      # middle 600 below the range: locks at 640
        5: [700, 720, 740, 760, 780],      # middle inside: locks there
        7: [790, 820, 845, 870, 900],      # middle above: locks at 800
        9: [810, 830, 850, 870, 890],      # above the range
        11: [560, 580, 600, 620, 639],     # just below it
    })
    assert budget.lock_frequency(params, 3) == pytest.approx(640e6)
    assert budget.lock_frequency(params, 5) == pytest.approx(740e6)
    assert budget.lock_frequency(params, 7) == pytest.approx(800e6)
    assert [row["band"] for row in budget.band_figures(params, [0] * 16)] == [3, 5, 7]
    left = budget.left_out(params)
    assert [b for b, _, _ in left] == [b for b in range(16) if b not in (3, 5, 7)]
    assert dict((b, high) for b, _, high in left)[11] == pytest.approx(639e6)
    with pytest.raises(ValueError):
        budget.lock_frequency(params, 9)


@pytest.mark.parametrize("low_band, high_band", [(4, 6), (6, 4)])
def test_band_bandwidth_follows_n_and_local_kvco(low_band, high_band):
    # same Kvco (250 MHz/V) and Icp, one locking at 640 MHz (N 16), one at 800 MHz (N 20)
    params = band_params({low_band: [440 + 250 * 0.2 * j for j in range(5)],
                          high_band: [700 + 250 * 0.2 * j for j in range(5)]})
    rows = {row["band"]: row for row in budget.band_figures(params, [0] * 16)}
    assert rows[low_band]["n"] == pytest.approx(16) and rows[high_band]["n"] == pytest.approx(20)
    assert rows[low_band]["kvco"] == pytest.approx(250e6) and rows[high_band]["kvco"] == pytest.approx(250e6)
    assert rows[low_band]["crossover"] / rows[high_band]["crossover"] == pytest.approx(20 / 16, rel=0.05)
    # a band locking on a flat segment has a lower gain
    params.update({f"vco_mhz_b{high_band}_v{j}": m for j, m in enumerate([770, 780, 790, 800, 900])})
    flat = {row["band"]: row for row in budget.band_figures(params, [0] * 16)}[high_band]
    assert flat["kvco"] == pytest.approx(50e6, rel=0.01)
    assert flat["bandwidth"] < 0.5 * rows[high_band]["bandwidth"]


def test_no_usable_band_fails():
    params = band_params({})
    with pytest.raises(ValueError):
        budget.band_figures(params, [0] * 16)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_icp_table_reads_unequal_codes():
    assert budget.read_icp_table(CASES / "icp_table_good.svh") == list(range(1, 16)) + [0]


@pytest.mark.parametrize("name", ["icp_table_short.svh", "icp_table_garbled.svh", "empty.txt", "missing.svh"])
def test_icp_table_fails_on_bad_input(name):
    with pytest.raises(ValueError):
        budget.read_icp_table(CASES / name)


@pytest.mark.parametrize("name", ["params_garbled.txt", "params_missing.txt", "empty.txt", "missing.txt"])
def test_params_fail_on_bad_input(name):
    with pytest.raises(ValueError):
        budget.read_params(CASES / name)


def test_params_read_comments_and_values():
    values = budget.read_params(CASES / "params_missing.txt", required=["vdd_v", "f_ref_hz"])
    assert values == {"vdd_v": 1.8, "f_ref_hz": 4e7}


# ------------------------------------------------------------------------------
# Cycle model
# ------------------------------------------------------------------------------

def test_modulator_mean_ratio_is_the_fraction():
    fraction = round(0.3719 * cycle.ONE)
    d, d_mash, p = cycle.modulator(fraction, 40000, dither=True)
    assert np.abs(d_mash).max() <= 2 * cycle.ONE
    assert set(np.unique(p)) <= {0, 1}
    # D stays bounded, so the mean ratio offset equals the fraction
    assert abs(d[-1]) < 3 * cycle.ONE


def test_codes_of_a_constant_half_cycle_and_a_quarter_step():
    half = np.full(64, cycle.ONE // 2)
    assert (cycle.dac_codes(half) == 0).all()
    quarter = half + cycle.DAC_UNIT // 4
    codes = cycle.dac_codes(quarter)
    assert codes.mean() == pytest.approx(0.25, abs=0.03)
    assert set(np.unique(codes)) == {0, 1}
    assert (cycle.dac_codes(np.full(8, 3 * cycle.ONE)) == 48).all()
    assert (cycle.dac_codes(np.full(8, -2 * cycle.ONE)) == -48).all()


def test_line_amplitude_and_density_level():
    n = np.arange(1024 * 8)
    values = 3e-12 * np.cos(2 * np.pi * n / 1024 + 0.4)
    assert abs(cycle.line(values, 1024)) == pytest.approx(3e-12, rel=1e-9)
    with pytest.raises(ValueError):
        cycle.line(values[:1000], 1024)
    rng = np.random.default_rng(7)
    white = rng.normal(0, 1e-12, 1 << 16)
    f, power = cycle.density(white, 40e6)
    assert np.median(power[10:-10]) == pytest.approx(2 * 1e-24 / 40e6, rel=0.1)

