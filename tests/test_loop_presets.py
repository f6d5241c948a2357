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
