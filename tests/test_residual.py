# ------------------------------------------------------------------------------
# test_residual.py    residual measurement against known sequences
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
TOOL  = ROOT / "tools" / "residual.py"
CASES = ROOT / "tests" / "cases" / "residual"

_spec = importlib.util.spec_from_file_location("residual_tool", TOOL)
tool = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tool)

# ------------------------------------------------------------------------------
# Synthetic loop
# ------------------------------------------------------------------------------

VDD        = 1.8
REF_PERIOD = 25e-9
REF_START  = 3e-9
EDGES      = 160                               # 4000 ns run
RUN_LENGTH = 4000e-9
STEP_TIME  = 2800e-9
PATTERN    = (19, 20, 18, 19, 20, 19, 18, 20)  # mean 19.125
N_FRAC     = 19.125
D_START    = 0.3
AMPLITUDE  = 500e-12
DECAY      = 300e-9
OFFSET     = 40e-12
RIPPLE     = np.array([-20, -10, 0, 10, 30]) * 1e-12   # 2 ps mean, 50 ps pp
STEP       = -100e-12


def synthetic(step=False):
    """Edges, log and true residual of a loop settling from 500 ps.

    fb = ref + D * tVCO + error, with the tap period solved edge by edge
    so that every fb interval holds exactly its ratio of tap cycles.
    """
    k = np.arange(EDGES)
    ref = REF_START + REF_PERIOD * k
    ratios = np.resize(PATTERN, EDGES)
    predicted = D_START + np.concatenate(([0.0], np.cumsum(ratios[:-1] - N_FRAC)))
    error = AMPLITUDE * np.exp(-REF_PERIOD * k / DECAY) + OFFSET + RIPPLE[k % 5]
    if step:
        error[ref > STEP_TIME] += STEP

    tap = np.empty(EDGES)
    fb = np.empty(EDGES)
    tap[0] = REF_PERIOD / N_FRAC
    fb[0] = ref[0] + predicted[0] * tap[0] + error[0]
    for i in range(1, EDGES):
        tap[i] = ((REF_PERIOD - predicted[i - 1] * tap[i - 1] + error[i] - error[i - 1])
                  / (ratios[i - 1] - predicted[i]))
        fb[i] = fb[i - 1] + ratios[i - 1] * tap[i]

    # logged D is the prediction for the next edge
    logged = np.append(predicted[1:], predicted[-1] + ratios[-1] - N_FRAC)
    return ref, fb, ratios, logged, error, tap


def pulses(edges, widths):
    """Corner times and voltages of pulses with 100 ps edges."""
    times, volts = [], []
    for edge, width in zip(edges, widths):
        times += [edge - 50e-12, edge + 50e-12,
                  edge + width - 50e-12, edge + width + 50e-12]
        volts += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(volts)


def write_wrdata(path, ref, fb, ratios, tap, layout):
    """The synthetic loop as ngspice would write it with wrdata."""
    ref_times, ref_volts = pulses(ref, np.full(ref.size, REF_PERIOD / 2))

    # fb stays high for half its count, so its falling edges move with the ratio
    fb_times, fb_volts = pulses(fb, ratios // 2 * tap.mean())

    grid = np.unique(np.concatenate(([0.0, RUN_LENGTH], ref_times, fb_times)))
    ref_wave = np.interp(grid, ref_times, ref_volts, left=0.0, right=0.0)
    fb_wave = np.interp(grid, fb_times, fb_volts, left=0.0, right=0.0)

    with open(path, "w") as out:
        if layout == "named":
            out.write(" time            v(ref)          time            v(fb)\n")
        for time, ref_value, fb_value in zip(grid, ref_wave, fb_wave):
            if layout == "single":
                out.write(f" {time:.8e}  {ref_value:.8e}  {fb_value:.8e} \n")
            else:
                out.write(f" {time:.8e}  {ref_value:.8e}  {time:.8e}  {fb_value:.8e} \n")


def write_log(path, ratios, logged):
    with open(path, "w") as out:
        for index, (ratio, value) in enumerate(zip(ratios, logged)):
            out.write(f"fb {index} {ratio} {value:.9f}\n")
            out.write(f"code {index} {round(32 * (value - 0.5))}\n")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

# Edge 24 (600 ns, 67.7 ps of decay on the 30 ps ripple) is the last one
# outside 75 ps. The window holds four whole ripple periods.
SETTLE_EDGE = 24
PP_PS       = 50.0
MEAN_PS     = 42.0


def test_residual_is_the_planted_error():
    ref, fb, ratios, logged, error, _ = synthetic()
    times, residual = tool.residuals(ref, fb, ratios, logged)
    assert np.array_equal(times, fb[1:])
    assert np.allclose(residual, error[1:], rtol=0, atol=1e-15)


def test_known_answer():
    ref, fb, ratios, logged, _, _ = synthetic()
    times, residual = tool.residuals(ref, fb, ratios, logged)
    figures = tool.summary(times, residual, RUN_LENGTH)
    assert figures["settle_ns"] == pytest.approx(fb[SETTLE_EDGE] * 1e9, abs=1e-6)
    assert 602 < figures["settle_ns"] < 605
    assert figures["residual_pp_ps"] == pytest.approx(PP_PS, abs=0.01)
    assert figures["mean_ps"] == pytest.approx(MEAN_PS, abs=0.01)


def test_known_answer_with_step():
    ref, fb, ratios, logged, _, _ = synthetic(step=True)
    times, residual = tool.residuals(ref, fb, ratios, logged)
    figures = tool.summary(times, residual, RUN_LENGTH, STEP_TIME)
    assert figures["settle_ns"] == pytest.approx(fb[SETTLE_EDGE] * 1e9, abs=1e-6)
    assert figures["residual_pp_ps"] == pytest.approx(PP_PS, abs=0.5)
    assert figures["mean_ps"] == pytest.approx(MEAN_PS, abs=0.5)


@pytest.mark.parametrize("layout", ["plain", "named", "single"])
def test_waveform_known_answer(tmp_path, layout):
    ref, fb, ratios, logged, _, tap = synthetic()
    write_wrdata(tmp_path / "loop.txt", ref, fb, ratios, tap, layout)
    wave = tool.read_wrdata(tmp_path / "loop.txt", ("ref", "fb"))
    ref_edges = tool.rising_edges(wave["time"], wave["ref"], VDD / 2)
    fb_edges = tool.rising_edges(wave["time"], wave["fb"], VDD / 2)
    assert np.allclose(ref_edges, ref, rtol=0, atol=0.01e-12)
    assert np.allclose(fb_edges, fb, rtol=0, atol=0.01e-12)

    times, residual = tool.residuals(ref_edges, fb_edges, ratios, logged)
    figures = tool.summary(times, residual, RUN_LENGTH)
    assert figures["settle_ns"] == pytest.approx(fb[SETTLE_EDGE] * 1e9, abs=1e-3)
    assert figures["residual_pp_ps"] == pytest.approx(PP_PS, abs=0.1)
    assert figures["mean_ps"] == pytest.approx(MEAN_PS, abs=0.1)


def test_command_line(tmp_path):
    ref, fb, ratios, logged, _, tap = synthetic(step=True)
    write_wrdata(tmp_path / "loop.txt", ref, fb, ratios, tap, "plain")
    write_log(tmp_path / "logic.log", ratios, logged)
    result = subprocess.run(
        [sys.executable, str(TOOL), "--wrdata", str(tmp_path / "loop.txt"),
         "--log", str(tmp_path / "logic.log"), "--run-ns", "4000",
         "--step-ns", "2800", "--vdd", str(VDD)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["settle_ns", "residual_pp_ps"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(fb[SETTLE_EDGE] * 1e9, abs=2e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(PP_PS, abs=0.5)


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

def sequence(values):
    """Thirty edges, 25 ns apart, residual zero except where given in ps."""
    times = 25e-9 * np.arange(1, 31)
    residual = np.zeros(times.size)
    for index, value in values.items():
        residual[index] = value * 1e-12
    return times, residual


@pytest.mark.parametrize("first, last", [(200, -100), (-100, 200), (100, -200), (-200, 100)])
def test_settle_takes_the_last_excursion(first, last):
    times, residual = sequence({3: first, 6: last})
    figures = tool.summary(times, residual, 1000e-9)
    assert figures["settle_ns"] == pytest.approx(175.0)


@pytest.mark.parametrize("first, last", [(30, -50), (-50, 30)])
def test_peak_to_peak_both_orders(first, last):
    times, residual = sequence({14: first, 27: last})
    figures = tool.summary(times, residual, 1000e-9)
    assert figures["residual_pp_ps"] == pytest.approx(80.0)
    assert figures["mean_ps"] == pytest.approx(-1.0)


def test_unsettled_reports_above_any_limit():
    times, residual = sequence({29: 100})
    assert tool.summary(times, residual, 1000e-9)["settle_ns"] == pytest.approx(10000.0)


def test_unsettled_before_step_reports_above_any_limit():
    times, residual = sequence({24: -100})
    figures = tool.summary(times, residual, 1000e-9, step_time=25.5 * 25e-9)
    assert figures["settle_ns"] == pytest.approx(10000.0)


def test_settled_throughout_reports_zero():
    times, residual = sequence({5: 70, 9: -70})
    assert tool.summary(times, residual, 1000e-9)["settle_ns"] == 0.0


def test_step_excludes_later_edges():
    times, residual = sequence({27: 300, 10: 100})
    figures = tool.summary(times, residual, 1000e-9, step_time=26 * 25e-9)
    assert figures["settle_ns"] == pytest.approx(275.0)


# ------------------------------------------------------------------------------
# Edges and readers
# ------------------------------------------------------------------------------

def test_rising_edge_on_ramp():
    wave = tool.read_wrdata(CASES / "wrdata_plain.txt", ("ref", "fb"))
    ref_edges = tool.rising_edges(wave["time"], wave["ref"], 0.9)
    fb_edges = tool.rising_edges(wave["time"], wave["fb"], 0.9)
    assert ref_edges == pytest.approx([1.5e-9], abs=1e-18)
    assert fb_edges == pytest.approx([2.25e-9], abs=1e-18)


def test_falling_edge_is_not_rising():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    volts = np.array([1.8, 0.0, 0.0, 1.5, 1.8])
    assert tool.rising_edges(time, volts, 0.9) == pytest.approx([2.6e-9], abs=1e-18)


@pytest.mark.parametrize("name", ["wrdata_plain.txt", "wrdata_named.txt",
                                  "wrdata_single.txt", "wrdata_single_named.txt"])
def test_wrdata_layouts(name):
    wave = tool.read_wrdata(CASES / name, ("ref", "fb"))
    assert list(wave) == ["time", "ref", "fb"]
    assert wave["time"] == pytest.approx(np.arange(5) * 1e-9)
    assert wave["ref"] == pytest.approx([0.0, 0.4, 1.4, 1.8, 1.8])
    assert wave["fb"] == pytest.approx([0.0, 0.0, 0.6, 1.8, 1.8])


def test_logic_log():
    indices, ratios, d_values = tool.read_logic_log(CASES / "logic.log")
    assert indices.tolist() == [0, 1, 2, 3]
    assert ratios.tolist() == [19, 20, 18, 19]
    assert d_values == pytest.approx([0.125, 0.25, -0.625, -0.5])


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.txt",         "cannot read"),
    ("empty.txt",          "empty file"),
    ("wrdata_gap.txt",     ":3: empty line"),
    ("wrdata_garbled.txt", ":3: garbled"),
    ("wrdata_short.txt",   ":3: garbled"),
    ("wrdata_nan.txt",     ":3: value is not finite"),
])
def test_bad_wrdata(name, message):
    with pytest.raises(ValueError, match=message):
        tool.read_wrdata(CASES / name, ("ref", "fb"))


@pytest.mark.parametrize("name, message", [
    ("absent.log",            "cannot read"),
    ("logic_empty.log",       "empty file"),
    ("logic_gap.log",         ":3: empty line"),
    ("logic_garbled.log",     ":3: garbled"),
    ("logic_fraction.log",    ":3: garbled"),
    ("logic_truncated.log",   ":4: garbled"),
    ("logic_nan.log",         ":3: D is not finite"),
    ("logic_skip.log",        ":3: fb index 2"),
])
def test_bad_log(name, message):
    with pytest.raises(ValueError, match=message):
        tool.read_logic_log(CASES / name)


def test_counts_within_one():
    ref, fb, ratios, logged, error, _ = synthetic()
    _, residual = tool.residuals(ref, fb, ratios[:-1], logged[:-1])
    assert np.allclose(residual, error[1:-1], rtol=0, atol=1e-15)
    _, residual = tool.residuals(ref, fb[:-1], ratios, logged)
    assert np.allclose(residual, error[1:-1], rtol=0, atol=1e-15)


def test_counts_apart_by_two():
    ref, fb, ratios, logged, _, _ = synthetic()
    with pytest.raises(ValueError, match="must agree within one"):
        tool.residuals(ref, fb, ratios[:-2], logged[:-2])


@pytest.mark.parametrize("shift", [1, -1])
def test_log_shifted_one_edge(shift):
    ref, fb, ratios, logged, _, _ = synthetic()
    if shift > 0:
        ratios, logged = ratios[1:], logged[1:]
    else:
        fb = fb[1:]
    with pytest.raises(ValueError, match="misaligned"):
        tool.residuals(ref, fb, ratios, logged)


def pulling_in(edges=200):
    """fb edges of a loop whose tap period swings 3% as it pulls in, with a
    ratio of 19 that steps to 18 and 20 only every sixteenth edge."""
    k = np.arange(edges)
    ratios = np.full(edges, 19)
    ratios[8::16] = 18
    ratios[9::16] = 20
    tap = REF_PERIOD / 19 * (1 + 0.03 * np.sin(2 * np.pi * k / 60))
    fb = REF_START + np.concatenate(([0.0], np.cumsum(ratios[:-1] * tap[1:])))
    ref = REF_START + REF_PERIOD * np.arange(edges + 2)
    return ref, fb, ratios, np.zeros(edges)


def test_alignment_holds_while_pulling_in():
    ref, fb, ratios, logged = pulling_in()
    times, _ = tool.residuals(ref, fb, ratios, logged)
    assert times.size == fb.size - 1


@pytest.mark.parametrize("shift", [1, -1])
def test_alignment_caught_while_pulling_in(shift):
    ref, fb, ratios, logged = pulling_in()
    if shift > 0:
        ratios, logged = ratios[1:], logged[1:]
    else:
        fb = fb[1:]
    with pytest.raises(ValueError, match="misaligned"):
        tool.residuals(ref, fb, ratios, logged)


def test_missing_reference_edge():
    ref, fb, ratios, logged, _, _ = synthetic()
    with pytest.raises(ValueError, match="reference interval"):
        tool.residuals(np.delete(ref, 80), fb, ratios, logged)


def test_no_edges():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="no rising edge"):
        tool.rising_edges(time, np.full(11, 1.8), 0.9)


def test_nan_waveform():
    time = np.linspace(0, 10e-9, 11)
    volts = np.linspace(0, 1.8, 11)
    volts[4] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        tool.rising_edges(time, volts, 0.9)


def test_nan_residual():
    times, residual = sequence({})
    residual[12] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        tool.summary(times, residual, 1000e-9)


def test_too_few_edges_for_window():
    times, residual = sequence({})
    with pytest.raises(ValueError, match="window needs 20"):
        tool.summary(times, residual, 1000e-9, step_time=19 * 25e-9)


def test_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(TOOL), "--wrdata", str(tmp_path / "absent.txt"),
         "--log", str(CASES / "logic.log"), "--run-ns", "4000", "--vdd", "1.8"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_command_line_fails_on_wrong_run_length(tmp_path):
    ref, fb, ratios, logged, _, tap = synthetic()
    write_wrdata(tmp_path / "loop.txt", ref, fb, ratios, tap, "plain")
    write_log(tmp_path / "logic.log", ratios, logged)
    result = subprocess.run(
        [sys.executable, str(TOOL), "--wrdata", str(tmp_path / "loop.txt"),
         "--log", str(tmp_path / "logic.log"), "--run-ns", "3000", "--vdd", "1.8"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run's length" in result.stderr


# ------------------------------------------------------------------------------
# DAC codes
# ------------------------------------------------------------------------------

def test_dac_codes_follow_their_fb_lines(tmp_path):
    # the settling run logs a code after each fb line, the lock run one before the first
    after = tmp_path / "after.log"
    after.write_text("fb 0 19 -0.0010\ncode 0 -16\nfb 1 20 0.9980\ncode 1 16\nfb 2 18 -0.0029\n")
    assert list(tool.read_dac_codes(after)) == [-16, 16]
    before = tmp_path / "before.log"
    before.write_text("code 0 -16\nfb 0 19 -0.0010\ncode 1 -15\nfb 1 20 0.9980\ncode 2 16\n")
    assert list(tool.read_dac_codes(before)) == [-15, 16]


@pytest.mark.parametrize("text, message", [
    ("fb 0 19 0.1\ncode 0 x\n", "garbled"),
    ("fb 0 19 0.1\ncode 0\n", "garbled"),
    ("fb 0 19 0.1\nfb 1 19 0.1\ncode 0 3\n", "two fb lines"),
    ("fb 0 19 0.1\n", "no code"),
    ("fb 0 19 0.1\nnoise\n", "garbled"),
    ("", "empty"),
])
def test_dac_codes_refuse_a_bad_log(tmp_path, text, message):
    path = tmp_path / "logic.log"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        tool.read_dac_codes(path)
