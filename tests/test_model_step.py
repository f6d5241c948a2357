# ------------------------------------------------------------------------------
# test_model_step.py    loop model's reference phase step and its agreement
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model_step"
sys.path.insert(0, str(ROOT / "model"))

import step  # noqa: E402

LOOP = {"icp": 50e-6, "kvco": 280e6, "n": step.N_LOCK, "r": 11e3, "c1": 44e-12, "c2": 3e-12, "f_ref": 40e6}
STEP = 100e-12
T_REF = 25e-9


def rk4_step(matrix, v, dt):
    """One fourth-order Runge-Kutta step of dv/dt = matrix v."""
    k1 = matrix @ v
    k2 = matrix @ (v + dt / 2 * k1)
    k3 = matrix @ (v + dt / 2 * k2)
    k4 = matrix @ (v + dt * k3)
    return v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)


def node_equations(loop, count, size, substeps=400):
    """Residuals from the filter's node equations by Runge-Kutta, charge on each edge."""
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    matrix = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    dt = T_REF / substeps
    v = np.zeros(2)
    delay = 0.0
    out = []
    for _ in range(count):
        error = size - delay
        out.append(-error)
        v[0] += loop["icp"] * error / c2
        for _ in range(substeps):
            following = rk4_step(matrix, v, dt)
            # Simpson on vctrl; fb is delayed by T_ref Kvco / N times its integral
            middle = (v[0] + following[0]) / 2
            delay += T_REF * loop["kvco"] / loop["n"] * dt * (v[0] + 4 * middle + following[0]) / 6
            v = following
    return np.array(out)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def test_step_matches_the_filter_node_equations():
    times = step.uniform_times(40, LOOP)
    model = step.step_residual(times, STEP, LOOP)
    assert np.max(np.abs(model - node_equations(LOOP, 40, STEP))) < 1e-15


def test_first_two_edges_by_hand():
    # the first edge carries the whole step; the second sees its charge on C2
    # decaying towards C1 + C2 with tau_p = R C1 C2 / (C1 + C2)
    model = step.step_residual(step.uniform_times(3, LOOP), STEP, LOOP)
    r, c1, c2 = LOOP["r"], LOOP["c1"], LOOP["c2"]
    tau = r * c1 * c2 / (c1 + c2)
    area = T_REF / (c1 + c2) + (1 / c2 - 1 / (c1 + c2)) * tau * (1 - math.exp(-T_REF / tau))
    drawn = T_REF * LOOP["kvco"] / LOOP["n"] * LOOP["icp"] * area
    assert model[0] == pytest.approx(-STEP, rel=1e-12)
    assert model[1] == pytest.approx(-STEP * (1 - drawn), rel=1e-9)


def test_type_two_loop_returns_with_no_net_charge():
    model = step.step_residual(step.uniform_times(600, LOOP), STEP, LOOP)
    assert abs(model[-1]) < 1e-6 * STEP
    # the frequency after the step equals that before, so the charge sums to zero
    assert abs(model.sum()) < 1e-6 * STEP
    assert model.max() > 0.05 * STEP


def test_step_size_and_sign_scale_the_response():
    times = step.uniform_times(50, LOOP)
    base = step.step_residual(times, STEP, LOOP)
    assert np.allclose(step.step_residual(times, 2 * STEP, LOOP), 2 * base, rtol=0, atol=1e-18)
    assert np.allclose(step.step_residual(times, -STEP, LOOP), -base, rtol=0, atol=1e-18)


def test_twice_the_pump_current_draws_twice_as_far_on_the_second_edge():
    times = step.uniform_times(3, LOOP)
    base = step.step_residual(times, STEP, LOOP)
    doubled = step.step_residual(times, STEP, {**LOOP, "icp": 2 * LOOP["icp"]})
    assert (STEP + doubled[1]) == pytest.approx(2 * (STEP + base[1]), rel=1e-9)


def test_an_edge_later_in_its_cycle_is_drawn_further():
    times = step.uniform_times(4, LOOP)
    later = times.copy()
    later[1] += 2e-9
    base = step.step_residual(times, STEP, LOOP)
    moved = step.step_residual(later, STEP, LOOP)
    assert moved[0] == base[0]
    assert moved[1] > base[1]


def test_step_residual_rejects_bad_input():
    times = step.uniform_times(10, LOOP)
    for bad in (None, [], times[:1], times[::-1], np.where(times > 1e-7, np.nan, times)):
        with pytest.raises(ValueError):
            step.step_residual(bad, STEP, LOOP)
    with pytest.raises(ValueError):
        step.step_residual(times, float("nan"), LOOP)
    for key, value in (("icp", 0.0), ("c2", -3e-12), ("kvco", float("nan"))):
        with pytest.raises(ValueError):
            step.step_residual(times, STEP, {**LOOP, key: value})
    with pytest.raises(ValueError):
        step.step_residual(times, STEP, {k: v for k, v in LOOP.items() if k != "r"})


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_read_loop_of_a_known_file():
    loop = step.read_loop(CASES / "loop.txt", 10)
    assert loop["code"] == 7
    assert loop["icp"] == pytest.approx(50e-6)
    assert loop["kvco"] == pytest.approx(400e6)
    assert loop["f0"] == pytest.approx(40e6 * (19 + 1 / 1024))
    assert loop["vctrl"] == pytest.approx(0.5 + (loop["f0"] - 600e6) / 400e6)
    assert (loop["r"], loop["c1"], loop["c2"]) == (11e3, 44e-12, 3e-12)
    assert step.read_loop(CASES / "loop.txt", 10, code=5)["icp"] == pytest.approx(25e-6)


@pytest.mark.parametrize("name, band", [("loop.txt", 3), ("loop.txt", 11), ("loop.txt", 16),
                                        ("loop_garbled.txt", 10), ("loop_missing.txt", 10),
                                        ("absent.txt", 10)])
def test_read_loop_fails_on_a_bad_file_or_band(name, band):
    with pytest.raises(ValueError):
        step.read_loop(CASES / name, band)


# ------------------------------------------------------------------------------
# Measured response from a step run and its twin
# ------------------------------------------------------------------------------

def twin_pair(count=40, first=12):
    """A twin's residual with a start drift and a modulator pattern, and the step run on top of it."""
    times = step.uniform_times(count, LOOP, first=100e-9) + 0.3e-9 * (np.arange(count) % 3)
    index = np.arange(count)
    twin = -650e-12 + 180e-12 * np.exp(-index / 9) + 6e-12 * (-1.0) ** index
    response = np.zeros(count)
    response[first:] = step.step_residual(times[first:], STEP, LOOP)
    stepped_times = times.copy()
    stepped_times[first + 1:] += 1e-12 * np.arange(1, count - first)      # edges move after the step
    return times, twin, stepped_times, twin + response, response, times[first] - T_REF / 2


def test_twin_response_of_a_known_pair():
    times, twin, stepped_times, stepped, response, start = twin_pair()
    result = step.twin_response(stepped_times, stepped, times, twin, start)
    assert result["before"] == 0.0
    assert np.array_equal(result["times"], stepped_times[12:])
    assert np.max(np.abs(result["response"] - response[12:])) < 1e-18
    assert result["response"][0] == pytest.approx(-STEP)
    model = step.step_residual(result["times"], STEP, LOOP)
    assert step.step_error_pct(result["times"], result["response"], model, STEP, span=0.6e-6) < 0.5


def test_twin_response_with_the_runs_swapped_reads_minus_the_step():
    times, twin, stepped_times, stepped, response, start = twin_pair()
    result = step.twin_response(times, twin, stepped_times, stepped, start)
    assert result["response"][0] == pytest.approx(STEP)
    model = step.step_residual(result["times"], STEP, LOOP)
    assert step.step_error_pct(result["times"], result["response"], model, STEP, span=0.6e-6) == pytest.approx(200, rel=1e-3)


def test_twin_response_keeps_what_the_step_moved_and_nothing_else():
    # the mean before the step would leave the start drift in; the twin takes it out
    times, twin, stepped_times, stepped, response, start = twin_pair()
    before = times < start
    old_style = stepped - stepped[before][-4:].mean()
    model = step.step_residual(stepped_times[~before], STEP, LOOP)
    assert step.step_error_pct(stepped_times[~before], old_style[~before], model, STEP, span=0.6e-6) > 10


def test_twin_response_ends_one_edge_apart():
    times, twin, stepped_times, stepped, response, start = twin_pair()
    result = step.twin_response(stepped_times, stepped, times[:-1], twin[:-1], start)
    assert result["times"].size == times.size - 13


def test_twins_that_differ_before_the_step_fail():
    times, twin, stepped_times, stepped, response, start = twin_pair()
    slightly = stepped.copy()
    slightly[3] += 0.5e-12
    assert step.twin_response(stepped_times, slightly, times, twin, start)["before"] == pytest.approx(0.5e-12)
    apart = stepped.copy()
    apart[3] += 2e-12
    with pytest.raises(ValueError):
        step.twin_response(stepped_times, apart, times, twin, start)
    moved = stepped_times.copy()
    moved[5] += 2e-12
    with pytest.raises(ValueError):
        step.twin_response(moved, stepped, times, twin, start)


def test_twin_response_fails_on_missing_or_garbled_input():
    times, twin, stepped_times, stepped, response, start = twin_pair()
    bad_inputs = [
        (None, stepped, times, twin, start),
        (stepped_times, None, times, twin, start),
        (stepped_times, stepped, [], twin, start),
        (stepped_times, stepped, times, twin[:-1], start),
        (stepped_times, stepped, times[:-2], twin[:-2], start),            # two edges apart
        (stepped_times[::-1], stepped, times, twin, start),
        (stepped_times, np.where(times > 300e-9, np.nan, stepped), times, twin, start),
        (stepped_times, stepped, times, twin, float("nan")),
        (stepped_times, stepped, times, twin, times[2]),                    # too few edges before
        (stepped_times, stepped, times, twin, times[-1] + 1e-9),            # none after
    ]
    for arguments in bad_inputs:
        with pytest.raises(ValueError):
            step.twin_response(*arguments)


def test_stepped_reference_of_a_known_pair():
    twin = 17.1e-9 + np.arange(30) * T_REF
    first = twin[8]
    scatter = 3e-12 * np.sin(np.arange(30))                           # read off coarse time points
    measured = twin + STEP * (np.arange(30) >= 8) + scatter
    stepped = step.stepped_reference(twin, measured, STEP, first)
    assert np.array_equal(stepped[:8], twin[:8])
    assert np.allclose(stepped[8:] - twin[8:], STEP, rtol=0, atol=1e-21)
    # a step of the other sign is not the one that was run
    with pytest.raises(ValueError):
        step.stepped_reference(twin, measured, -STEP, first)
    # nor is a step one edge late
    with pytest.raises(ValueError):
        step.stepped_reference(twin, measured, STEP, twin[9])


def test_stepped_reference_fails_on_missing_or_garbled_input():
    twin = 17.1e-9 + np.arange(30) * T_REF
    measured = twin + STEP * (np.arange(30) >= 8)
    bad_inputs = [
        (None, measured, STEP, twin[8]),
        (twin, [], STEP, twin[8]),
        (twin, measured[:-3], STEP, twin[8]),
        (twin[::-1], measured, STEP, twin[8]),
        (twin, np.where(np.arange(30) == 4, np.nan, measured), STEP, twin[8]),
        (twin, measured, 0.0, twin[8]),
        (twin, measured, STEP, float("nan")),
        (twin, measured + STEP, STEP, twin[-1] + T_REF),                # no edge after first
    ]
    for arguments in bad_inputs:
        with pytest.raises(ValueError):
            step.stepped_reference(*arguments)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def model_and_times():
    times = step.uniform_times(60, LOOP, first=2.8e-6)
    return times, step.step_residual(times, STEP, LOOP)


def test_error_of_a_known_difference_in_both_orders():
    times, model = model_and_times()
    measured = model.copy()
    measured[5] += 7e-12
    measured[9] -= 4e-12
    assert step.step_error_pct(times, measured, model, STEP) == pytest.approx(7.0)
    measured = model.copy()
    measured[5] += 4e-12
    measured[9] -= 7e-12
    assert step.step_error_pct(times, measured, model, STEP) == pytest.approx(7.0)
    assert step.step_error_pct(times, model, model, STEP) == 0.0


def test_error_catches_a_factor_of_two_and_a_swapped_sign():
    times, model = model_and_times()
    assert step.step_error_pct(times, model, 2 * model, STEP) == pytest.approx(100.0)
    assert step.step_error_pct(times, -model, model, STEP) == pytest.approx(200.0)
    # a step of the wrong sign in the model
    assert step.step_error_pct(times, model, step.step_residual(times, -STEP, LOOP), STEP) == pytest.approx(200.0)


def test_error_looks_one_microsecond_past_the_step():
    times, model = model_and_times()
    measured = model.copy()
    measured[times > times[0] + 1.01e-6] += 50e-12
    assert step.step_error_pct(times, measured, model, STEP) == 0.0
    assert step.step_error_pct(times, measured, model, STEP, span=1.2e-6) == pytest.approx(50.0)


def test_error_fails_on_missing_or_garbled_input():
    times, model = model_and_times()
    bad_inputs = [
        (None, model, model, STEP),
        (times, None, model, STEP),
        (times, model, [], STEP),
        (times, model[:-1], model, STEP),
        (times[::-1], model, model, STEP),
        (times, np.where(times > 3e-6, np.nan, model), model, STEP),
        (times, model, model, 0.0),
        (times, model, model, float("nan")),
        (times[:20], model[:20], model[:20], STEP),          # short of a microsecond
    ]
    for arguments in bad_inputs:
        with pytest.raises(ValueError):
            step.step_error_pct(*arguments)

# ------------------------------------------------------------------------------
# Settling from a phase and frequency step
# ------------------------------------------------------------------------------

FIRST   = 17.2e-9                       # the settling run's first reference edge
EARLY   = -0.5e-9                       # reference 0.5 ns early
OFFSET  = 0.05                          # vctrl 50 mV high on C1 and C2
DAC_ON  = 72.6e-9                       # edges before this carry an uncancelled half cycle


def settle_node_equations(loop, refs, phase, offset, until, substeps=400):
    """Residuals from the filter's node equations from t = 0, with the state the model starts from."""
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    matrix = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    rate = loop["kvco"] / (loop["n"] * loop["f_ref"])
    half = 0.5 / (loop["n"] * loop["f_ref"])
    v = np.array([-offset, -offset])     # a high vctrl draws fb ahead
    delay, now, out = 0.0, 0.0, []
    for edge in refs:
        dt = (edge - now) / substeps
        for _ in range(substeps):
            following = rk4_step(matrix, v, dt)
            delay += rate * dt * (v[0] + 4 * (v[0] + following[0]) / 2 + following[0]) / 6
            v = following
        now = edge
        out.append(delay - phase)
        v[0] += loop["icp"] * (phase - delay + (half if edge < until else 0.0)) / c2
    return np.array(out)


def settle_refs(count=76):
    return FIRST + np.arange(count) * T_REF


def test_settling_matches_the_filter_node_equations():
    refs = settle_refs(30)
    model = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    assert np.max(np.abs(model - settle_node_equations(LOOP, refs, EARLY, OFFSET, DAC_ON))) < 1e-15


def test_settling_first_edge_by_hand():
    # the first edge sees the drift of the offset alone, 12.6 VCO cycles' worth
    model = step.settle_residual(settle_refs(2), EARLY, OFFSET, LOOP)
    drift = LOOP["kvco"] * OFFSET * FIRST / (LOOP["n"] * LOOP["f_ref"])
    assert model[0] == pytest.approx(-drift - EARLY, rel=1e-12)
    # from lock the model stays there
    assert np.all(step.settle_residual(settle_refs(), 0.0, 0.0, LOOP) == 0.0)


def test_settling_phase_and_offset_are_linear_and_signed():
    refs = settle_refs()
    phase_only = step.settle_residual(refs, EARLY, 0.0, LOOP)
    offset_only = step.settle_residual(refs, 0.0, OFFSET, LOOP)
    both = step.settle_residual(refs, EARLY, OFFSET, LOOP)
    assert np.allclose(both, phase_only + offset_only, rtol=0, atol=1e-18)
    assert np.allclose(step.settle_residual(refs, -EARLY, -OFFSET, LOOP), -both, rtol=0, atol=1e-18)
    # a high vctrl draws fb ahead: the residual falls first and returns
    assert offset_only[3] < offset_only[0] < 0
    assert abs(offset_only[-1]) < 0.1 * np.max(np.abs(offset_only))


def test_settling_uncancelled_edges_draw_fb_back():
    refs = settle_refs()
    base = step.settle_residual(refs, EARLY, OFFSET, LOOP)
    kept = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    assert np.all(kept[:1] == base[:1])
    assert kept[3] > base[3]


def measured_settling(loop=LOOP):
    """A settling run made by the model itself: fb edges after the reset, 0.3 ns after their reference edges."""
    refs = settle_refs()
    model = step.settle_residual(refs, EARLY, OFFSET, loop, uncancelled_until=DAC_ON)
    after = refs > 80e-9
    return refs[after] + 0.3e-9, model[after], refs


def test_settling_error_of_a_known_difference_in_both_orders():
    times, measured, refs = measured_settling()
    model = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    excursion = np.max(np.abs(measured - measured[-20:].mean()))
    for first, second in ((30e-12, -10e-12), (10e-12, -30e-12)):
        changed = measured.copy()
        changed[5] += first
        changed[9] += second
        figure, _ = step.settle_error_pct(times, changed, refs, model)
        # the change moves the excursion by up to 30 ps as well
        assert figure == pytest.approx(100 * 30e-12 / excursion, rel=0.03)
    figure, paired = step.settle_error_pct(times, measured, refs, model)
    assert figure == pytest.approx(0.0, abs=1e-9)
    assert np.allclose(paired, measured - measured[-20:].mean(), rtol=0, atol=1e-18)


def test_settling_error_is_blind_to_a_static_offset():
    times, measured, refs = measured_settling()
    model = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    figure, _ = step.settle_error_pct(times, measured - 658e-12, refs, model)
    assert figure == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change, least", [
    ({"icp": 2 * LOOP["icp"]}, 50),
    ({"icp": LOOP["icp"] / 2}, 100),
    ({"kvco": 2 * LOOP["kvco"]}, 40),
    ({"r": 2 * LOOP["r"]}, 50),               # the zero at half its frequency
    ({"r": LOOP["r"] / 2}, 50),
])
def test_settling_error_catches_a_factor_of_two(change, least):
    # the trajectory of the true loop against a model that is wrong by a factor of 2
    times, measured, refs = measured_settling()
    wrong = step.settle_residual(refs, EARLY, OFFSET, {**LOOP, **change}, uncancelled_until=DAC_ON)
    figure, _ = step.settle_error_pct(times, measured, refs, wrong)
    assert figure > least
    # and the other way round
    times, measured, refs = measured_settling({**LOOP, **change})
    right = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    assert step.settle_error_pct(times, measured, refs, right)[0] > 20


def test_settling_error_catches_a_swapped_sign():
    times, measured, refs = measured_settling()
    model = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    assert step.settle_error_pct(times, -measured, refs, model)[0] == pytest.approx(200.0)
    wrong = step.settle_residual(refs, EARLY, -OFFSET, LOOP, uncancelled_until=DAC_ON)
    assert step.settle_error_pct(times, measured, refs, wrong)[0] > 100


def test_settling_error_fails_on_missing_or_garbled_input():
    times, measured, refs = measured_settling()
    model = step.settle_residual(refs, EARLY, OFFSET, LOOP, uncancelled_until=DAC_ON)
    bad_inputs = [
        (None, measured, refs, model),
        (times, None, refs, model),
        (times, measured, refs, model[:-1]),
        (times, measured[:-1], refs, model),
        (times[::-1], measured, refs, model),
        (times, np.where(times > 1e-6, np.nan, measured), refs, model),
        (times[:15], measured[:15], refs, model),                     # shorter than the mean's window
        (times + 8e-9, measured, refs, model),                        # no reference edge near
        (np.sort(np.append(times, times[4] + 1e-9)), np.append(measured, 0.0), refs, model),
        (times, np.zeros_like(measured), refs, model),                # never leaves its mean
    ]
    for arguments in bad_inputs:
        with pytest.raises(ValueError):
            step.settle_error_pct(*arguments)
    for arguments in [([], EARLY, OFFSET, LOOP), (refs, float("nan"), OFFSET, LOOP),
                      (refs, EARLY, float("inf"), LOOP), (refs, EARLY, OFFSET, {**LOOP, "icp": -1.0})]:
        with pytest.raises(ValueError):
            step.settle_residual(*arguments)
