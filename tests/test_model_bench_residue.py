# ------------------------------------------------------------------------------
# test_model_bench_residue.py    DAC residue cases and the budget's use of them
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model_residue"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches/model"))

import budget  # noqa: E402
import cycle  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T_VCO = 1 / (40e6 * budget.N_LOCK)
UNIT = 50e-6 * T_VCO / 32                 # pump charge of one code at 50 uA
CONTROLS = (0.5, 0.855, 1.21)


def case_lines(sink=0.0, source=0.0, static=(0.0, 0.0), order=1):
    """Case lines of a DAC whose halves deliver (1 + gain) of the pump's charge plus a static charge (fC)."""
    lines = []
    for v in CONTROLS:
        for half, sign, gain, extra in (("src", -1, source, static[1]), ("snk", 1, sink, static[0])):
            for k in (8, 24, 48):
                pump = sign * UNIT * k * 1e15
                dac = -pump * (1 + gain) - sign * extra
                net = 100 * (dac + pump) / abs(pump)
                lines.append(f"case half={half} code={sign * k} vctrl={v:.4f} q_dac_fc={dac:.6f} "
                             f"q_pump_fc={pump:.6f} err_pct={net:.6f}")
    return "\n".join(lines[::order]) + "\n"


def residue_params(cases, lock_vctrl=0.855):
    """The measured.txt entries of the residue, as benches/model.py writes them."""
    params = {"lock_vctrl_v": lock_vctrl}
    params.update({f"dac_residue_vctrl_v{j}": v for j, v in enumerate(cases["sink"]["vctrl"])})
    for half, case in cases.items():
        for i, size in enumerate(case["codes"]):
            for j in range(len(case["vctrl"])):
                params[f"dac_{half}_k{size}_v{j}_pump_fc"] = case["pump"][i, j] * 1e15
                params[f"dac_{half}_k{size}_v{j}_excess_fc"] = case["excess"][i, j] * 1e15
    return params


# ------------------------------------------------------------------------------
# Case lines
# ------------------------------------------------------------------------------

def test_known_case_file_gives_five_per_cent_on_the_sink_half():
    cases = measure.residue_cases((CASES / "sink_5pct.log").read_text())
    assert cases["sink"]["vctrl"] == pytest.approx([0.5, 0.855, 1.21])
    assert list(cases["sink"]["codes"]) == [8, 24, 48]
    assert cases["sink"]["pump"][:, 0] == pytest.approx(UNIT * np.array([8, 24, 48]), rel=1e-5)
    assert cases["sink"]["excess"] == pytest.approx(0.05 * cases["sink"]["pump"], rel=1e-5)
    assert np.abs(cases["source"]["excess"]).max() < 1e-21


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_halves_land_on_their_own_half_in_both_orders(order):
    cases = measure.residue_cases(case_lines(sink=0.03, source=-0.07, order=order))
    assert cases["sink"]["excess"] / cases["sink"]["pump"] == pytest.approx(np.full((3, 3), 0.03), rel=1e-4)
    assert cases["source"]["excess"] / cases["source"]["pump"] == pytest.approx(np.full((3, 3), -0.07), rel=1e-4)
    swapped = measure.residue_cases(case_lines(sink=-0.07, source=0.03, order=order))
    assert swapped["sink"]["excess"] == pytest.approx(cases["source"]["excess"], rel=1e-4)


@pytest.mark.parametrize("name", ["missing_case.log", "garbled_value.log", "garbled_key.log", "repeated_case.log",
                                  "wrong_sign.log", "no_cases.log"])
def test_bad_case_files_fail(name):
    with pytest.raises(ValueError):
        measure.residue_cases((CASES / name).read_text())


def test_a_code_on_the_wrong_half_fails():
    text = case_lines().replace("half=snk code=24", "half=snk code=-24", 1)
    with pytest.raises(ValueError, match="does not belong"):
        measure.residue_cases(text)


def test_a_dac_charge_that_adds_to_the_pump_fails():
    line = next(line for line in case_lines(sink=0.05).splitlines() if "half=snk code=8 " in line)
    fields = dict(item.split("=") for item in line.split()[1:])
    bad = line.replace(f"q_dac_fc={fields['q_dac_fc']}", f"q_dac_fc={-float(fields['q_dac_fc']):.6f}")
    with pytest.raises(ValueError, match="does not oppose"):
        measure.residue_cases(case_lines(sink=0.05).replace(line, bad))


def test_bench_reads_the_deck_log_and_its_trims(tmp_path):
    (tmp_path / "ngspice.log").write_text((CASES / "sink_5pct.log").read_text())
    cases, trims = bench.measure_residue(tmp_path)
    assert trims == {"trim_snk": "30", "trim_src": "41"}
    assert cases["sink"]["excess"][1, 1] == pytest.approx(0.05 * 24 * UNIT, rel=1e-5)
    (tmp_path / "ngspice.log").write_text((CASES / "missing_case.log").read_text())
    with pytest.raises(bench.BenchError):
        bench.measure_residue(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.measure_residue(tmp_path / "missing")


# ------------------------------------------------------------------------------
# Residue deck
# ------------------------------------------------------------------------------

def test_residue_deck_takes_the_header_after_its_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\nxa a 0 sky130_fd_sc_hd__inv_1\n.end\n")
    text = decks.residue(["* header"], ["* cells"], deck)
    assert text.splitlines()[:3] == ["title line", "* header", "* cells"]
    deck.write_text("title line\n.include cells.spice\n.end\n")
    with pytest.raises(ValueError):
        decks.residue(["* header"], [], deck)
    with pytest.raises(ValueError):
        decks.residue(["* header"], [], tmp_path / "missing.sp")


def test_kit_cells_adds_only_what_the_netlist_lacks(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\nm1 Y A 0 0 n\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_1 A X\nm1 X A 0 0 n\n.ends\n")
    deck = "x1 a b sky130_fd_sc_hd__inv_1\nx2 b c sky130_fd_sc_hd__buf_1\n"
    found = decks.kit_cells(deck, {"sky130_fd_sc_hd__buf_1"}, library)
    assert len(found) == 1 and found[0].startswith(".subckt sky130_fd_sc_hd__inv_1") and found[0].endswith(".ends")
    assert decks.kit_cells(deck, {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"}, library) == []
    with pytest.raises(ValueError):
        decks.kit_cells(deck + "x3 c d sky130_fd_sc_hd__inv_2\n", set(), library)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_fit_separates_gain_and_static_charge_per_half(order):
    cases = measure.residue_cases(case_lines(sink=0.02, source=-0.04, static=(0.0, 0.5), order=order))
    params = residue_params(cases)
    sink, source = budget.residue_fit(params, "sink"), budget.residue_fit(params, "source")
    assert sink["gain"] == pytest.approx(0.02, rel=1e-4) and abs(sink["static"]) < 1e-20
    assert source["gain"] == pytest.approx(-0.04, rel=1e-4) and source["static"] == pytest.approx(0.5e-15, rel=1e-3)
    assert np.abs(source["remainder"]).max() < 1e-20


def test_remainder_carries_the_code_dependence():
    cases = measure.residue_cases(case_lines())
    cases["sink"]["excess"][1, :] = 0.01 * cases["sink"]["pump"][1, :]     # code 24 alone 1% over
    fit = budget.residue_fit(residue_params(cases), "sink")
    assert np.abs(fit["remainder_pct"][1]).max() > 0.5
    # the budget's function returns each measured case exactly, in code units
    functions = budget.residue_at(residue_params(cases), "sink", 0.855)
    excess = sum(f(np.array([8.0, 24.0, 48.0])) for f in functions.values())
    assert excess == pytest.approx([0.0, 0.24, 0.0], abs=1e-6)


def test_residue_lines_print_each_half_and_the_worst_in_both_orders():
    for sink, source, worst in ((0.03, -0.07, 7.0), (-0.07, 0.03, 7.0), (0.09, 0.01, 9.0)):
        lines = budget.residue_lines(residue_params(measure.residue_cases(case_lines(sink=sink, source=source))))
        figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
        assert float(figures["dac_sink_gain_error_pct"]) == pytest.approx(100 * sink, rel=1e-4)
        assert float(figures["dac_source_gain_error_pct"]) == pytest.approx(100 * source, rel=1e-4)
        assert float(figures["dac_halves_gain_difference_pct"]) == pytest.approx(100 * (sink - source), rel=1e-4)
        assert float(figures["dac_residue_worst_pct"]) == pytest.approx(worst, rel=1e-4)


def test_missing_or_garbled_residue_parameter_fails():
    params = residue_params(measure.residue_cases(case_lines(sink=0.05)))
    del params["dac_source_k24_v1_pump_fc"]
    with pytest.raises(KeyError):
        budget.residue_fit(params, "source")
    params = residue_params(measure.residue_cases(case_lines(sink=0.05)))
    params["dac_residue_vctrl_v2"] = 0.6
    with pytest.raises(ValueError):
        budget.residue_fit(params, "sink")
    assert "dac_sink_k48_v2_excess_fc" in budget.MEASURED and "lock_vctrl_v" in budget.MEASURED


# ------------------------------------------------------------------------------
# Residue sequence and jitter
# ------------------------------------------------------------------------------

CODES = np.array([-48, -24, -8, -1, 0, 1, 8, 24, 48])


@pytest.mark.parametrize("sink, source", [(0.05, 0.0), (0.0, 0.05), (-0.05, 0.0)])
def test_residue_sequence_of_a_known_gain(sink, source):
    params = residue_params(measure.residue_cases(case_lines(sink=sink, source=source)))
    residue = budget.dac_residue(params, CODES, T_VCO)
    # a half that delivers (1 + g) of the charge leaves -g c T / 32
    gain = np.where(CODES > 0, sink, np.where(CODES < 0, source, 0.0))
    assert residue == pytest.approx(-gain * CODES * T_VCO / 32, rel=1e-4, abs=1e-21)


def test_static_charge_leaves_its_own_time_on_every_code_of_its_half():
    params = residue_params(measure.residue_cases(case_lines(static=(1.0, 0.0))))
    residue = budget.dac_residue(params, CODES, T_VCO)
    expected = np.where(CODES > 0, -1e-15 / UNIT * T_VCO / 32, 0.0)
    assert residue == pytest.approx(expected, rel=1e-4, abs=1e-21)
    parts = budget.residue_parts(params, CODES, T_VCO)
    assert sum(parts.values()) == pytest.approx(residue, abs=1e-18)


def loop_params(residue):
    """The typical parameter file with a ring, pump spectrum and lock point, and the given residue."""
    params = budget.read_params(ROOT / "model/typical_params.txt", budget.PARAMETERS)
    grid = np.logspace(3, 10, 100)
    params.update({"temp_c": 27.0, "lock_band": 10, "lock_vctrl_v": 0.855, "isf_mean_s_per_c": 1e-9,
                   "_ring_spectrum": (grid, np.full(grid.size, 1e-24)),
                   "_pump_spectrum": (grid, np.full(grid.size, params["icp_noise_a_rthz"] ** 2))})
    params.update({f"isf_c{n}_s_per_c": 0.0 for n in range(1, budget.ISF_HARMONICS + 1)})
    params.update(residue)
    return params


def periodogram_jitter(params, table, values):
    """Jitter (ps) of a time-error sequence at the pfd through G / (1 + G), from one whole-record periodogram."""
    f_ref = params["f_ref_hz"]
    f0 = f_ref * budget.N_LOCK
    spectrum = np.fft.rfft(values - values.mean())
    f = np.fft.rfftfreq(values.size, 1 / f_ref)
    density = 2 * np.abs(spectrum) ** 2 / (values.size * f_ref)
    inside = (f >= budget.SPAN[0]) & (f <= budget.SPAN[1])
    gain = budget.loop_of(params, int(params["lock_band"]), table, f0, budget.N_LOCK)(f[inside])
    phase = (2 * np.pi * f0) ** 2 * density[inside] * np.abs(gain / (1 + gain)) ** 2
    return 1e12 * math.sqrt(phase.sum() * f_ref / values.size) / (2 * np.pi * f0)


@pytest.fixture(scope="module")
def known():
    table = budget.read_icp_table(ROOT / "rtl/icp_table.svh")
    f = np.logspace(math.log10(budget.SPAN[0]), math.log10(budget.SPAN[1]), 3000)
    f0 = 40e6 * budget.N_LOCK
    results = {}
    for name, gains in {"sink": (0.05, 0.0), "source": (0.0, 0.05), "both": (0.05, 0.05),
                        "sink_double": (0.10, 0.0), "none": (0.0, 0.0)}.items():
        params = loop_params(residue_params(measure.residue_cases(case_lines(*gains))))
        densities, seq = budget.sources(params, table, f)
        results[name] = {"jitter": budget.jitter_ps(f, densities["dac_residue"], f0), "seq": seq,
                         "params": params, "spur": budget.spur_dbc(params, table, seq),
                         "cancellation": budget.cancellation_db(params, table, f, densities, seq)}
    results["table"] = table
    return results


def test_five_per_cent_on_one_half_gives_the_periodogram_jitter(known):
    codes = known["sink"]["seq"]["code"]
    sequence = np.where(codes > 0, -0.05 * codes * T_VCO / 32, 0.0)
    assert known["sink"]["seq"]["dac_residue"] == pytest.approx(sequence, rel=1e-4, abs=1e-21)
    expected = periodogram_jitter(known["sink"]["params"], known["table"], sequence)
    assert known["sink"]["jitter"] == pytest.approx(expected, rel=0.02)
    assert known["sink_double"]["jitter"] == pytest.approx(2 * known["sink"]["jitter"], rel=1e-6)
    assert known["none"]["jitter"] == 0.0


def test_both_halves_at_five_per_cent_are_the_common_gain(known):
    codes = known["both"]["seq"]["code"]
    expected = periodogram_jitter(known["both"]["params"], known["table"], -0.05 * codes * T_VCO / 32)
    assert known["both"]["jitter"] == pytest.approx(expected, rel=0.02)
    # one half alone carries its share of the codes, so less than both together
    assert known["sink"]["jitter"] < known["both"]["jitter"] and known["source"]["jitter"] < known["both"]["jitter"]


def test_residue_moves_spur_and_cancellation(known):
    assert known["sink"]["spur"] > known["none"]["spur"]
    assert known["sink"]["cancellation"] < known["none"]["cancellation"]
    assert known["both"]["cancellation"] < known["sink"]["cancellation"]


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

def test_a_pause_of_stop_when_is_no_error_but_a_failed_analysis_is(tmp_path):
    for message in ("pause requested", "Too many iterations without convergence"):
        (tmp_path / "ngspice.log").write_text(f"9 : condition met: stop  when v(pre) > 0.945\ndoAnalyses: {message}\n\n"
                                              "tran simulation interrupted\n")
        bench.check_log(tmp_path, "residue", 0)
        (tmp_path / "ngspice.log").write_text(f"doAnalyses: {message}\n\ntran simulation interrupted\n")
        with pytest.raises(bench.BenchError):
            bench.check_log(tmp_path, "residue", 0)
    (tmp_path / "ngspice.log").write_text("trim_snk = 30\n")
    with pytest.raises(bench.BenchError):
        bench.check_log(tmp_path, "residue", 1)
