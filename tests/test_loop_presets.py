# ------------------------------------------------------------------------------
# test_loop_presets.py    edge and delay measurement of the preset fits
# ------------------------------------------------------------------------------

import importlib.util
import os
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


def presets_file(tmp_path, monkeypatch, edit):
    text = (ROOT / "benches/loop_presets.toml").read_text()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/loop_presets.toml").write_text(edit(text))
    monkeypatch.setattr(loop, "ROOT", tmp_path)


def test_presets_refuse_a_stored_fit(tmp_path, monkeypatch):
    presets_file(tmp_path, monkeypatch, lambda text: text.replace("[tt]\n", "[tt]\nfb_delay_ps  = 530\n"))
    with pytest.raises(loop.BenchError, match="fb_delay_ps, which the run fits"):
        loop.presets("tt")


def test_presets_need_every_code(tmp_path, monkeypatch):
    presets_file(tmp_path, monkeypatch,
                 lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("trim_snk")))
    with pytest.raises(loop.BenchError, match="trim_snk"):
        loop.presets("tt")


def test_presets_of_the_repository():
    for corner in loop.CORNERS:
        assert set(loop.presets(corner)) == set(loop.PRESET_KEYS)


def test_lock_run_reference_starts_where_it_is_placed():
    run = loop.form("lock")
    assert loop.first_ref_ns(run, PRESET) == loop.FIRST_REF_NS
    run.first_ref_ns = 4.2
    assert loop.first_ref_ns(run, PRESET) == 4.2
    # its edges sit on fb until the DAC acts; the settling run's model counts those pulses instead
    assert loop.dac_start_ns(run) == pytest.approx(72.6)
    assert loop.dac_start_ns(loop.form("settle")) is None

# ------------------------------------------------------------------------------
# The fit in the run
# ------------------------------------------------------------------------------

def point(frequency, fb=530e-12, pre=527e-12, rise=140e-12, fall=100e-12):
    return (frequency, fb, pre, rise, fall)


def test_fit_known_answer():
    points = tool.fit_points(0.936)
    assert points == pytest.approx([0.836, 0.936, 1.036])
    result = tool.fit(points, [point(730e6, rise=120e-12), point(760.04e6, fb=520e-12, rise=140e-12),
                               point(790e6, fb=540e-12, rise=160e-12)])
    assert result["vco_vctrl"] == pytest.approx(points)
    assert result["vco_mhz"] == pytest.approx([730.0, 760.04, 790.0])
    assert result["vctrl_fit"] == pytest.approx(0.936)
    assert result["fb_delay_ps"] == pytest.approx(530.0)
    assert result["tap_rise_ps"] == pytest.approx(140.0)
    assert result["tap_fall_ps"] == pytest.approx(100.0)


def test_fit_interpolates_the_lock_voltage_in_both_halves():
    points = [0.8, 0.9, 1.0]
    low = tool.fit(points, [point(700e6), point(750.04e6), point(800e6)])
    high = tool.fit(points, [point(720e6), point(770.04e6), point(820e6)])
    assert low["vctrl_fit"] == pytest.approx(0.92, abs=1e-4)
    assert high["vctrl_fit"] == pytest.approx(0.88, abs=1e-4)


def test_fit_fails_on_a_bad_curve():
    points = [0.8, 0.9, 1.0]
    bad = [
        (points, [point(800e6), point(760.04e6), point(700e6)]),      # falls
        (points, [point(700e6), point(720e6), point(740e6)]),         # never reaches 760 MHz
        (points, [point(700e6), point(800e6)]),                       # a point short
        (points[::-1], [point(700e6), point(760e6), point(800e6)]),   # voltages fall
        (points, [point(700e6), point(float("nan")), point(800e6)]),
        (points, [point(700e6)[:4], point(760e6), point(800e6)]),
    ]
    for arguments in bad:
        with pytest.raises(ValueError):
            tool.fit(*arguments)


def test_fit_deck_takes_the_given_header_and_voltage():
    text = tool.deck("title", [".include signoff_header.spice", ".include netlist.spice"], 1.71, 0.889,
                     tool.tie_nets(15, 9, 38, 32))
    assert ".include signoff_header.spice" in text and ".lib" not in text
    assert "vctl vctrl 0 0.8890" in text
    assert "coufrac_core.spice" in text and "vdd vdd 0 1.71" in text


def test_fit_round_trip_and_garbled_file(tmp_path):
    fit = dict(PRESET, vctrl_fit=0.94)
    fit = {key: fit[key] for key in loop.FIT_KEYS}
    loop.write_fit(tmp_path / "fit.txt", fit)
    assert loop.read_fit(tmp_path / "fit.txt") == fit
    (tmp_path / "fit.txt").write_text('{"vco_vctrl": [0.5, 1.3],')
    with pytest.raises(loop.BenchError, match="garbled"):
        loop.read_fit(tmp_path / "fit.txt")
    loop.write_fit(tmp_path / "fit.txt", {key: fit[key] for key in loop.FIT_KEYS[1:]})
    with pytest.raises(loop.BenchError, match="vco_vctrl"):
        loop.read_fit(tmp_path / "fit.txt")
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.read_fit(tmp_path / "missing.txt")

# ------------------------------------------------------------------------------
# The lock run's start
# ------------------------------------------------------------------------------

def test_lock_deck_sets_the_divider_and_the_ratio_lines(tmp_path):
    run = loop.form("lock")
    deck = loop.write_deck(tmp_path, "tt", 1.8, PRESET, run, tmp_path / "logic.vvp", ["* header"])
    text = deck.read_text()
    ic = [line for line in text.splitlines() if line.startswith(".ic")][0]
    for node, level in (("pre_state", 0), ("pre_late_b", 1.8), ("pre_late", 0), ("fb_state", 1.8),
                        ("divided2", 0), ("window0", 0), ("extension_window", 0), ("extension_wait", 0)):
        assert f"v(xcore.xdivider.{node})={level:.4f}" in ic
    # 19 is 10011: p0, p1 and p4 read high until the modulator's first fb edge
    for line, bit in (("p0", 1), ("p1", 1), ("p2", 0), ("p3", 0), ("p4", 1)):
        assert f"aout_{line} [{line}_d] [{line}] from_ratio_{bit}" in text
    assert ".model from_ratio_1 dac_bridge out_low=0 out_high=1.8000 out_undef=1.8000" in text
    assert ".model from_ratio_0 dac_bridge out_low=0 out_high=1.8000 out_undef=0 " in text
    # the full run's controller drives its ratio lines itself
    full = loop.write_deck(tmp_path, "tt", 1.8, PRESET, loop.form("full"), tmp_path / "logic.vvp", ["* header"])
    assert "from_ratio" not in full.read_text().split(".model from_ratio_1")[1]
    assert "xdivider.pre_state" not in full.read_text()


def probe_waves(folder, fb_rises, ref_rises):
    t = np.arange(0.0, loop.LOCK_PROBE_NS * 1e-9, 5e-12)
    fb = square(t, fb_rises, np.array(fb_rises) + 2e-9)
    ref = square(t, ref_rises, np.array(ref_rises) + 2e-9)
    rows = [f"{a:.6e} {r:.6e} {b:.6e} 0.936 0 0.936" for a, r, b in zip(t, ref, fb)]
    (folder / "edges.txt").write_text("\n".join(rows) + "\n")


def test_lock_start_is_early_on_the_first_fb_edge(tmp_path):
    half = 0.5e9 / (loop.F_REF * loop.N_TOTAL)
    source = loop.PROBE_REF_NS - half
    probe_waves(tmp_path, [4.8e-9, 11.5e-9], [(source + 0.25) * 1e-9])
    first, delay, fb = loop.lock_start(tmp_path, VDD)
    assert fb == pytest.approx(4.8 + EDGE / 2 * 1e9, abs=1e-3)
    assert delay == pytest.approx(0.25 + EDGE / 2 * 1e9, abs=1e-3)
    # the source starts early by the path's delay, so the PFD sees fb LOCK_PHASE_PS late
    assert first == pytest.approx(fb + half - loop.LOCK_PHASE_PS * 1e-3 - delay, abs=1e-6)
    # a longer path starts the source earlier
    probe_waves(tmp_path, [4.8e-9], [(source + 0.40) * 1e-9])
    assert loop.lock_start(tmp_path, VDD)[0] == pytest.approx(first - 0.15, abs=1e-3)


def test_lock_start_needs_its_edges(tmp_path):
    source = loop.PROBE_REF_NS - 0.5e9 / (loop.F_REF * loop.N_TOTAL)
    probe_waves(tmp_path, [], [(source + 0.25) * 1e-9])
    with pytest.raises(ValueError):
        loop.lock_start(tmp_path, VDD)
    probe_waves(tmp_path, [(source + 1.0) * 1e-9], [(source + 0.25) * 1e-9])     # fb after the reference
    with pytest.raises(loop.BenchError, match="no fb edge before"):
        loop.lock_start(tmp_path, VDD)
    probe_waves(tmp_path, [4.8e-9], [(source - 1.0) * 1e-9])                       # reference before its source
    with pytest.raises(loop.BenchError, match="no reference edge"):
        loop.lock_start(tmp_path, VDD)
    with pytest.raises(ValueError, match="cannot read"):
        loop.lock_start(tmp_path / "missing", VDD)

# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def test_tasks_wait_for_those_before_them_and_share_the_cores():
    import subprocess
    started, ended = [], []

    def task(name, after=(), seconds=0.2, code=0):
        def start():
            started.append((name, len(started) - len(ended)))
            return subprocess.Popen(["sh", "-c", f"sleep {seconds}; exit {code}"])

        def finish(process, status, usage):
            ended.append(name)
            if os.waitstatus_to_exitcode(status) != 0:
                raise loop.BenchError(f"{name} exited with {code}")
        return (name, after, start, finish)

    failures = loop.run_tasks([task("fit0"), task("fit1"), task("fit2"), task("settle", ("fit0", "fit1", "fit2")),
                               task("probe", code=1), task("lock", ("probe",)), task("model", seconds=0.1)], cores=3)
    assert set(failures) == {"probe", "lock"} and "probe failed" in failures["lock"]
    assert [name for name, _ in started][:3] == ["fit0", "fit1", "fit2"]
    assert max(running for _, running in started) < 3
    assert ended.index("settle") > max(ended.index(f"fit{k}") for k in range(3))
    assert "lock" not in ended


def test_runs_start_from_the_fitted_lock_voltage(tmp_path):
    fit = {key: PRESET[key] for key in loop.FIT_KEYS if key in PRESET} | {"vctrl_fit": 0.9512}
    started = loop.started(PRESET, fit)
    assert started["vctrl_lock"] == 0.9512 and started["vctrl_preset"] == PRESET["vctrl_lock"]
    assert loop.started(PRESET, {}) == PRESET
    # the settling deck starts 50 mV above it
    text = loop.write_deck(tmp_path, "tt", 1.8, started, loop.form("settle"), "logic.vvp", ["* header"]).read_text()
    assert "v(vctrl)=1.0012" in text

