# ------------------------------------------------------------------------------
# test_loop_presets.py    edge and delay measurement of the preset fits
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "loop_presets.py"

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("loop_presets_tool", TOOL)
tool = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tool)

# ------------------------------------------------------------------------------
# Synthetic core
# ------------------------------------------------------------------------------

VDD       = 1.8
TAP       = 1 / 760e6
EDGE      = 40e-12                   # 0 to 100 % rise and fall
RUN       = 70e-9
RATIO     = 19
FB_DELAY  = 530e-12
PRE_DELAY = 410e-12
FB_HIGH   = 6                        # tap cycles
STEP      = 5e-12


def square(t, rises, falls):
    """Rail-to-rail wave with linear edges, low before its first rise."""
    v = np.zeros_like(t)
    for start, level in sorted([(r, 1.0) for r in rises] + [(f, 0.0) for f in falls]):
        ramp = np.clip((t - start) / EDGE, 0.0, 1.0)
        v = np.where(t >= start, v + (level - v) * ramp, v)
    return v * VDD


def core_waves(fb_delay=FB_DELAY, pre_delay=PRE_DELAY):
    """tap, fb and pre as the core makes them: fb every RATIO taps, pre three taps ahead."""
    t = np.arange(0.0, RUN, STEP)
    tap_rises = np.arange(0.3e-9, RUN - TAP, TAP)
    tap = square(t, tap_rises, tap_rises + TAP / 2)
    launches = tap_rises[3 + RATIO // 2::RATIO]
    fb_rises = launches + fb_delay
    fb = square(t, fb_rises, fb_rises + FB_HIGH * TAP + 100e-12)
    pre_rises = launches - 3 * TAP + pre_delay
    pre = square(t, pre_rises, pre_rises + TAP)
    return t, {"tap": tap, "fb": fb, "pre": pre}


def write_waves(folder, t, columns, order=("tap", "fb", "pre")):
    folder.mkdir(parents=True, exist_ok=True)
    names = " ".join(f"v(xcore.{name})" for name in order)
    rows = [f"{a:.6e} " + " ".join(f"{columns[name][i]:.6e}" for name in order)
            for i, a in enumerate(t)]
    (folder / "waves.txt").write_text(f"time {names}\n" + "\n".join(rows) + "\n")
    return folder

# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_frequency_and_delays(tmp_path):
    frequency, fb_delay, pre_delay = tool.measure(write_waves(tmp_path, *core_waves()), VDD)
    assert frequency == pytest.approx(760e6, rel=1e-4)
    assert fb_delay == pytest.approx(FB_DELAY, abs=1e-12)
    assert pre_delay == pytest.approx(PRE_DELAY, abs=1e-12)


def test_delays_in_both_orders(tmp_path):
    # fb later than pre, then earlier: each delay follows its own signal
    _, late_fb, early_pre = tool.measure(write_waves(tmp_path / "a", *core_waves(700e-12, 300e-12)), VDD)
    _, early_fb, late_pre = tool.measure(write_waves(tmp_path / "b", *core_waves(300e-12, 700e-12)), VDD)
    assert (late_fb, early_pre) == pytest.approx((700e-12, 300e-12), abs=1e-12)
    assert (early_fb, late_pre) == pytest.approx((300e-12, 700e-12), abs=1e-12)


def test_falling_edges_are_not_taken(tmp_path):
    # An fb of inverted sense rises where the core's falls: the delay must move.
    t, columns = core_waves()
    columns["fb"] = VDD - columns["fb"]
    _, fb_delay, _ = tool.measure(write_waves(tmp_path, t, columns), VDD)
    assert abs(fb_delay - FB_DELAY) > 50e-12


def test_supply_sets_threshold(tmp_path):
    # Half of a supply well above the waves' own lies over every level.
    with pytest.raises(ValueError, match="no rising edge"):
        tool.measure(write_waves(tmp_path, *core_waves()), 2.2 * VDD)

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        tool.measure(tmp_path, VDD)


def test_missing_column(tmp_path):
    t, columns = core_waves()
    with pytest.raises(ValueError, match="columns"):
        tool.measure(write_waves(tmp_path, t, columns, order=("tap", "fb")), VDD)


def test_fb_never_rises(tmp_path):
    t, columns = core_waves()
    columns["fb"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="fb"):
        tool.measure(write_waves(tmp_path, t, columns), VDD)


def test_ring_stopped_early(tmp_path):
    t, columns = core_waves()
    columns["tap"] = np.where(t < 25e-9, columns["tap"], 0.0)
    with pytest.raises(ValueError, match="tap edges"):
        tool.measure(write_waves(tmp_path, t, columns), VDD)


def test_garbled_line(tmp_path):
    folder = write_waves(tmp_path, *core_waves())
    lines = (folder / "waves.txt").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        tool.measure(folder, VDD)

# ------------------------------------------------------------------------------
# Corner sections
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, process, res, cap", [
    ("tt", "tt", "nom", "nom"),
    ("ss", "ss", "high", "high"),
    ("ff", "ff", "low", "low"),
])
def test_model_sections(corner, process, res, cap):
    header = "\n".join(tool.model_header(corner))
    assert f"parameters_fet_{process}.spice" in header
    assert f"parameters_res_{res}.spice" in header
    assert f"parameters_cap_{cap}.spice" in header
    assert f"corners/{process}.spice" in header
    rescap = "typical" if res == "nom" else res
    assert f"rescap/res_{rescap}__cap_{rescap}.spice" in header
    assert ".lib" not in header


def test_unknown_corner():
    with pytest.raises(KeyError):
        tool.model_header("nokit")

# ------------------------------------------------------------------------------
# Tap edges
# ------------------------------------------------------------------------------

def edge_waves(rise, fall):
    """tap with linear edges of its own 0 to 100% rise and fall."""
    t = np.arange(0.0, RUN, 1e-12)
    starts = np.arange(0.3e-9, RUN - TAP, TAP)
    v = np.zeros_like(t)
    for start in starts:
        v = np.where((t >= start) & (t < start + rise), (t - start) / rise, v)
        v = np.where((t >= start + rise) & (t < start + TAP / 2), 1.0, v)
        v = np.where((t >= start + TAP / 2) & (t < start + TAP / 2 + fall),
                     1.0 - (t - start - TAP / 2) / fall, v)
    return t, {"tap": v * VDD, "fb": np.zeros_like(t), "pre": np.zeros_like(t)}


def test_tap_edges_known_answer(tmp_path):
    # 10 to 90% of a linear edge is 0.8 of it
    rise, fall = tool.tap_edges(write_waves(tmp_path, *edge_waves(200e-12, 100e-12)), VDD)
    assert rise == pytest.approx(160e-12, abs=2e-12)
    assert fall == pytest.approx(80e-12, abs=2e-12)


def test_tap_edges_in_both_orders(tmp_path):
    rise, fall = tool.tap_edges(write_waves(tmp_path, *edge_waves(100e-12, 200e-12)), VDD)
    assert (rise, fall) == pytest.approx((80e-12, 160e-12), abs=2e-12)


def test_tap_edges_need_a_running_tap(tmp_path):
    t, columns = edge_waves(200e-12, 100e-12)
    columns["tap"] = np.where(t < 10e-9, columns["tap"], 0.0)
    with pytest.raises(ValueError, match="whole tap"):
        tool.tap_edges(write_waves(tmp_path, t, columns), VDD)


def test_tap_edges_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        tool.tap_edges(tmp_path, VDD)

# ------------------------------------------------------------------------------
# The bench's tap stand-in
# ------------------------------------------------------------------------------

import loop  # noqa: E402

PRESET = {"band": 10, "vctrl_lock": 0.936, "icp_code": 7, "trim_src": 49, "trim_snk": 25,
          "vco_vctrl": [0.5, 1.3], "vco_mhz": [665.5, 862.2], "fb_delay_ps": 530,
          "pre_delay_ps": 527, "tap_rise_ps": 160, "tap_fall_ps": 80}


def test_stand_in_tap_takes_the_core_edges():
    lines, _ = loop.development_body(1.8, PRESET, {"vco", "divider"}, controller=False)
    model = [line for line in lines if line.startswith(".model from_tap")]
    assert len(model) == 1 and "t_rise=200p t_fall=100p" in model[0]
    assert "atap_out [tap_d] [tap] from_tap" in lines


def test_fb_pre_and_reference_follow_the_tap_edge():
    # A 200 ps ramp crosses mid-rail 75 ps after a 50 ps bridge edge would.
    run = loop.form("settle")
    assert loop.tap_lag_ps(run, PRESET) == pytest.approx(75.0)
    assert loop.logic_delays_ps(run, PRESET) == (605, 602)
    swapped = dict(PRESET, tap_rise_ps=80, tap_fall_ps=160)
    assert loop.tap_lag_ps(run, swapped) == pytest.approx(25.0)
    moved = loop.first_ref_ns(run, PRESET) - loop.first_ref_ns(run, dict(PRESET, tap_rise_ps=40))
    assert moved == pytest.approx(0.075, abs=1e-9)


def test_transistor_oscillator_gets_no_tap_lag():
    assert loop.tap_lag_ps(loop.form("lock"), PRESET) == 0.0


def test_presets_need_the_tap_edges(tmp_path, monkeypatch):
    text = (ROOT / "benches/loop_presets.toml").read_text()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/loop_presets.toml").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("tap_fall_ps")) + "\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.BenchError, match="tap_fall_ps"):
        loop.presets("tt")


def test_lock_run_reference_starts_where_it_is_placed():
    run = loop.form("lock")
    assert loop.first_ref_ns(run, PRESET) == loop.FIRST_REF_NS
    run.first_ref_ns = 4.2
    assert loop.first_ref_ns(run, PRESET) == 4.2
    # its edges sit on fb until the DAC acts, as the step run's do
    assert loop.dac_start_ns(run) == loop.dac_start_ns(loop.form("step"))
    assert loop.dac_start_ns(loop.form("settle")) is None
