# ------------------------------------------------------------------------------
# test_model_bench_runs.py    model bench entry points on known deck outputs
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import step  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
decks = bench.decks

VDD = 1.8


def write_columns(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def tap_of_curve(band, mhz):
    """A tap square wave whose frequency in each slot of the band's deck is its point's."""
    slots = decks.curve_schedule(VDD, [band])
    t = np.arange(0, slots[-1][3], 5e-12)
    frequency = np.full(t.size, mhz[slots[0][1]] * 1e6)
    for _, point, start, stop, _, _ in slots:
        frequency[(t >= start) & (t < stop)] = mhz[point] * 1e6
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    return t, np.where(phase % 1.0 < 0.5, 0.0, VDD)


def loop_outputs(folder, band=10, code=7, mhz=(600, 680, 760, 840, 920), up=49e-6, down=51e-6):
    t, tap = tap_of_curve(band, mhz)
    write_columns(folder / f"curves_b{band}" / f"curves_b{band}.txt", [t, tap])
    (start_code, start), = decks.pump_slots([code])
    half = decks.PUMP_SLOT / 2
    t = np.arange(0, start + decks.PUMP_SLOT + 20e-9, 1e-9)
    current = np.where((t >= start) & (t < start + half), up, 0.0)
    current = np.where((t >= start + half) & (t < start + 2 * half), -down, current)
    write_columns(folder / "pump" / "pump.txt", [t, current])
    f = np.logspace(3, 10, 71)
    w = 2 * np.pi * f
    y = 1j * w * 3e-12 + 1j * w * 44e-12 / (1 + 1j * w * 11e3 * 44e-12)
    write_columns(folder / "filter" / "filter.txt", [f, y.real, y.imag])


# ------------------------------------------------------------------------------
# Loop-only parameters
# ------------------------------------------------------------------------------

def test_loop_parameters_of_known_deck_outputs(tmp_path):
    loop_outputs(tmp_path)
    lines = bench.loop_params(tmp_path, VDD, 10, 7, "tt")
    assert any("pump code 7" in line for line in lines)
    loop = step.read_loop(tmp_path / "params.txt", 10, code=7)
    # points 0.2 V apart from 0.5 V, 80 MHz each: 400 MHz/V
    assert loop["kvco"] == pytest.approx(400e6, rel=2e-3)
    assert loop["icp"] == pytest.approx(50e-6, rel=1e-3)
    assert loop["r"] == pytest.approx(11e3, rel=1e-3)
    assert loop["c1"] == pytest.approx(44e-12, rel=1e-2)
    assert loop["c2"] == pytest.approx(3e-12, rel=1e-2)


def test_loop_parameters_keep_up_and_down_apart(tmp_path):
    loop_outputs(tmp_path, up=40e-6, down=60e-6)
    bench.loop_params(tmp_path, VDD, 10, 7, "tt")
    values = step.budget.read_params(tmp_path / "params.txt", ["icp_up_ua_c7", "icp_dn_ua_c7"])
    assert values["icp_up_ua_c7"] == pytest.approx(40, rel=1e-3)
    assert values["icp_dn_ua_c7"] == pytest.approx(60, rel=1e-3)


def test_loop_parameters_fail_without_a_deck_output(tmp_path):
    loop_outputs(tmp_path)
    (tmp_path / "pump" / "pump.txt").unlink()
    with pytest.raises(bench.BenchError):
        bench.loop_params(tmp_path, VDD, 10, 7, "tt")


def test_loop_parameters_fail_on_a_garbled_curve(tmp_path):
    loop_outputs(tmp_path)
    path = tmp_path / "curves_b10" / "curves_b10.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1e-9 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.loop_params(tmp_path, VDD, 10, 7, "tt")


def test_pump_slots_follow_the_codes_given():
    assert decks.pump_slots([7]) == [(7, decks.PUMP_START)]
    assert [c for c, _ in decks.pump_slots()] == list(range(16))
    deck = decks.pump_currents(["* header"], VDD, codes=[7])
    stop = decks.PUMP_START + decks.PUMP_SLOT
    assert f"tran 1n {stop * 1e9:.1f}n" in deck


# ------------------------------------------------------------------------------
# Loop model for lock_us
# ------------------------------------------------------------------------------

def test_missing_loop_model_fails_before_any_simulation(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOCK_MODEL", tmp_path / "loop_model")
    started = []
    monkeypatch.setattr(bench.Runner, "start", lambda self, name, text: started.append(name))
    monkeypatch.setattr(sys, "argv", ["model.py", "--corner", "tt", "--out", str(tmp_path / "run")])
    with pytest.raises(bench.BenchError, match="make model"):
        bench.main()
    assert started == []
    with pytest.raises(bench.BenchError):
        bench.lock_time(tmp_path / "params.txt", tmp_path)


def test_loop_only_needs_no_loop_model_but_a_band(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOCK_MODEL", tmp_path / "loop_model")
    monkeypatch.setattr(sys, "argv", ["model.py", "--corner", "tt", "--out", str(tmp_path), "--loop-only", "16"])
    with pytest.raises(bench.BenchError, match="band 16"):
        bench.main()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_dac_deck_runs_both_trim_settings_from_their_own_operating_points():
    deck = decks.dac_window(["* header"], VDD, 7, [18.7e-9, 37.1e-9]).splitlines()
    body = [line for line in deck if line.startswith(("tran", "alter", "wrdata"))]
    assert [line.split()[0] for line in body] == ["tran", "wrdata", "alter", "tran", "wrdata"]
    assert body[1].startswith("wrdata dac.txt") and body[4].startswith("wrdata dac_step.txt")
    # 32 and 48 differ in bit 4 of each trim, which alone is stepped
    assert sorted(line for line in deck if " code_step " in line and line.startswith("r_")) == \
        ["r_tk4 code_step tk4 1", "r_ts4 code_step ts4 1"]
    # the sign rests on the source side, and the tap high, at the operating point
    sign = next(line for line in deck if line.startswith("v_sign"))
    tap = next(line for line in deck if line.startswith("v_tap"))
    assert sign.split("pwl(")[1].split()[1] == "0.0000"
    assert tap.split("pwl(")[1].split()[1] == f"{VDD:.4f}"


def test_dac_deck_refuses_a_falling_trim_bit():
    with pytest.raises(ValueError):
        decks.dac_window(["* header"], VDD, 7, [18.7e-9, 37.1e-9], {"dac": (48, 48), "dac_step": (32, 32)})


# ------------------------------------------------------------------------------
# Ring period before the kicks
# ------------------------------------------------------------------------------

def ring_tap(path, period, start_period):
    """tap of a ring that runs at start_period and then at period from 10 ns."""
    t = np.arange(0, decks.isf_kick_times(period)[0] + 12 * period, 2e-12)
    frequency = np.where(t < 10e-9, 1 / start_period, 1 / period)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])
    write_columns(path, [t, np.where(phase % 1.0 < 0.5, 0.0, VDD)])


@pytest.mark.parametrize("error", [-0.02, 0.01])
def test_ring_period_probe_reads_the_ring_not_the_schedule(tmp_path, error):
    expected = 1.3e-9
    actual = expected * (1 + error)
    ring_tap(tmp_path / "isf_period.txt", actual, expected)
    assert bench.measure_ring_period(tmp_path, VDD, expected) == pytest.approx(actual, rel=2e-3)


def test_ring_period_probe_fails_without_its_output(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.measure_ring_period(tmp_path, VDD, 1.3e-9)


def test_ring_period_probe_fails_on_a_ring_far_off(tmp_path):
    ring_tap(tmp_path / "isf_period.txt", 2.0e-9, 2.0e-9)
    with pytest.raises(bench.BenchError):
        bench.measure_ring_period(tmp_path, VDD, 1.3e-9)


SINKS = (16.5e-6, 16.4e-6)


def test_probe_deck_has_no_kicks_and_the_kicked_deck_has_twenty():
    probe = decks.isf(["* header"], VDD, 10, 0.9, 1.3e-9, SINKS, probe=True)
    kicked = decks.isf(["* header"], VDD, 10, 0.9, 1.3e-9, SINKS)
    assert "ikick rn rp 0" in probe and "wrdata isf_period.txt" in probe
    assert kicked.count("2.000000e-04") == decks.ISF_KICKS and "wrdata isf.txt" in kicked


# ------------------------------------------------------------------------------
# Bias currents of the ring's decks
# ------------------------------------------------------------------------------

def test_bias_deck_loads_the_cell_as_the_ring_does_and_writes_both_currents():
    deck = decks.bias_currents(["* header"], VDD).splitlines()
    bias = next(line for line in deck if line.startswith("xbias"))
    assert bias.split()[1:8] == ["en", "icp0", "icp1", "icp2", "icp3", "i_pd", "i_vco_bias"]
    assert any(line.startswith("xvco vctrl") for line in deck)
    assert any(line.startswith("xbuffer rp rn i_buf") for line in deck)
    assert "wrdata bias.txt i(vm_vco) i(vm_buf)" in deck


def test_ring_decks_take_the_bias_currents_and_hold_no_bias_cell():
    for deck in (decks.curves(["* header"], VDD, SINKS),
                 decks.isf(["* header"], VDD, 10, 0.9, 1.3e-9, SINKS),
                 decks.isf(["* header"], VDD, 10, 0.9, 1.3e-9, SINKS, probe=True)):
        lines = deck.splitlines()
        assert not any(line.startswith("xbias") for line in lines)
        assert "i_vco_sink i_vco 0 dc 1.650000e-05" in lines
        assert "i_buf_sink i_buf 0 dc 1.640000e-05" in lines


def test_bias_currents_of_known_deck_output(tmp_path):
    write_columns(tmp_path / "bias.txt", [np.array([0.0, 1.0]), np.full(2, 16.5e-6), np.full(2, 16.4e-6)])
    assert bench.measure_bias(tmp_path) == pytest.approx(SINKS)


@pytest.mark.parametrize("rows", [[(16.5e-6, -1e-9), (16.5e-6, -1e-9)], [(16.5e-6, 16.4e-6), (17e-6, 16.4e-6)]])
def test_bias_currents_fail_on_a_source_or_rows_that_differ(tmp_path, rows):
    write_columns(tmp_path / "bias.txt", [np.array([0.0, 1.0]), np.array([r[0] for r in rows]),
                                          np.array([r[1] for r in rows])])
    with pytest.raises(bench.BenchError):
        bench.measure_bias(tmp_path)


def test_bias_currents_fail_without_the_deck_output(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.measure_bias(tmp_path)


def test_noise_decks_leave_the_operating_point_to_noise():
    for deck in (decks.pump_noise(["* header"], VDD, 7), decks.ring_noise(["* header"], VDD, 10, 0.9)):
        body = deck.split(".control")[1].splitlines()
        assert "op" not in body and sum(line.startswith("noise ") for line in body) >= 1


# ------------------------------------------------------------------------------
# Lock band
# ------------------------------------------------------------------------------

CONTROLS = np.array([0.5, 0.7, 0.9, 1.1, 1.3])


def lock_curves():
    """Bands 70 MHz apart at vmid (0.9 V) with 280 MHz/V, but band 10 at 765 MHz with 400 MHz/V."""
    middles = [620 + 70 * (k - 7) if k < 10 else 880 + 70 * (k - 10) for k in range(16)]
    table = np.array([[m + 56 * (j - 2) for j in range(5)] for m in middles])
    table[10] = [765 + 80 * (j - 2) for j in range(5)]
    return table * 1e6


@pytest.mark.parametrize("target, band", [(740, 9), (700, 8), (800, 10), (640, 7)])
def test_lock_band_is_the_one_band_search_keeps(target, band):
    # for 740 MHz band 10 would lock nearer mid-window (0.84 V against 0.80 V),
    # but band search keeps band 9, which is nearer at vmid
    table = lock_curves()
    found, v_lock = bench.lock_point(CONTROLS, table, target * 1e6, 0.9)
    assert found == band
    assert np.interp(v_lock, CONTROLS, table[band]) == pytest.approx(target * 1e6, rel=1e-6)


def test_lock_band_that_does_not_reach_the_target_fails():
    table = lock_curves()
    table[9] = np.array([750, 752, 754, 756, 758]) * 1e6    # nearest at vmid for 757, never reaches it
    with pytest.raises(bench.BenchError, match="band 9"):
        bench.lock_point(CONTROLS, table, 759e6, 0.9)


@pytest.mark.parametrize("band, code, fails", [(8, 5, False), (7, 5, True), (8, 6, True)])
def test_measuring_again_needs_the_saved_lock_band(tmp_path, band, code, fails):
    (tmp_path / "measured.txt").write_text("# lock band 8 at 0.859 V for 760.039 MHz, icp code 5\nlock_band = 8\n")
    if fails:
        with pytest.raises(bench.BenchError, match="simulated again"):
            bench.check_saved_band(tmp_path, band, code)
    else:
        bench.check_saved_band(tmp_path, band, code)


def test_measuring_again_fails_without_the_saved_parameters(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.check_saved_band(tmp_path, 8, 5)
