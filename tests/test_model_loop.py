# ------------------------------------------------------------------------------
# test_model_loop.py    lock time and residual of the loop harness
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
TYPICAL = ROOT / "model" / "typical_params.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

sys.path.insert(0, str(ROOT / "benches" / "logic"))

import params  # noqa: E402
import run as bench  # noqa: E402


@pytest.fixture(scope="session")
def harness(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    build = tmp_path_factory.mktemp("loop_model")
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-Wno-ZERODLY", "-j", "2", "-Irtl", "--top-module", "loop_model", "-Mdir", str(build),
         "-o", "loop_model", *bench.MODEL_SOURCES, *rtl, bench.HARNESS],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout[-3000:] + compiled.stderr[-3000:]
    return build / "loop_model"


def run(harness, folder, params_file=TYPICAL, **settings):
    settings.setdefault("residual", folder / "residual.txt")
    arguments = [str(harness), f"+params={params_file}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    return subprocess.run(arguments, cwd=folder, capture_output=True, text=True)


def figures_of(ran):
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return {name: value for name, value in FIGURE.findall(ran.stdout)}


def residual_rows(folder):
    rows = [line.split() for line in (folder / "residual.txt").read_text().splitlines()
            if not line.startswith("#")]
    return np.array([[float(value) for value in row] for row in rows])


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def test_no_start_reports_no_lock(harness, tmp_path):
    found = figures_of(run(harness, tmp_path, start=0, run_us=20))
    assert float(found["lock_us"]) == 1000.0
    assert found["locked"] == "0"


def test_lock_time_needs_the_held_cycles(harness, tmp_path):
    held = figures_of(run(harness, tmp_path, n_int=19, frac=16384, mode=2, run_us=30,
                          hold_cycles=100))
    assert held["locked"] == "1"
    lock_us = float(held["lock_us"])
    assert lock_us == pytest.approx(float(held["first_lock_us"]))
    assert 5.0 < lock_us < 25.0

    # The same run cannot show 2048 held cycles in 30 us.
    short = figures_of(run(harness, tmp_path, n_int=19, frac=16384, mode=2, run_us=30,
                           hold_cycles=2048))
    assert float(short["lock_us"]) == 1000.0


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------

def test_residual_removes_the_predicted_error(harness, tmp_path):
    found = figures_of(run(harness, tmp_path, n_int=19, frac=16384, mode=2, run_us=30))
    rows = residual_rows(tmp_path)
    locked = rows[rows[:, 8] == 1]
    assert len(locked) > 100
    edge_to_ref = locked[:, 1] - locked[:, 2]
    predicted = locked[:, 4] * locked[:, 5]
    # fb against ref carries D tVCO of over a nanosecond; the residual does not.
    assert np.ptp(edge_to_ref) > 1000.0
    assert np.ptp(locked[:, 6]) < 0.1 * np.ptp(edge_to_ref)
    assert np.allclose(locked[:, 6], edge_to_ref - predicted, atol=1e-3)
    assert float(found["residual_locked"]) == 1


@pytest.mark.parametrize("step_ps", [100.0, -60.0])
def test_phase_step_moves_the_residual(harness, tmp_path, step_ps):
    figures_of(run(harness, tmp_path, n_int=19, frac=16384, mode=2, run_us=30, step_us=25,
                   step_ps=step_ps))
    rows = residual_rows(tmp_path)
    before = rows[(rows[:, 2] < 25e6) & (rows[:, 2] > 23e6), 6]
    first_after = rows[rows[:, 2] >= 25e6 + step_ps, 6][0]
    # A later reference shortens fb less ref by the step.
    assert first_after - before.mean() == pytest.approx(-step_ps, abs=20.0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing_name.txt", "garbled_value.txt", "no_such_file.txt"])
def test_bad_parameter_file_stops_the_harness(harness, tmp_path, name):
    ran = run(harness, tmp_path, params_file=CASES / name, run_us=5)
    assert ran.returncode != 0
    assert "lock_us" not in ran.stdout


def test_garbled_command_file_stops_the_harness(harness, tmp_path):
    ran = run(harness, tmp_path, commands=CASES / "garbled_commands.txt", run_us=5)
    assert ran.returncode != 0
    assert "command line garbled" in ran.stdout + ran.stderr


# ------------------------------------------------------------------------------
# Python reader of the parameter file
# ------------------------------------------------------------------------------

def test_reader_interpolates_as_the_model():
    table = params.read(CASES / "unit_params.txt")
    assert table.vco_mhz(3, 0.9) == pytest.approx(720.0)
    assert table.vco_mhz(3, 1.0) == pytest.approx(770.0)
    assert table.vco_mhz(0, 0.2) == pytest.approx(400.0)
    assert table.icp_up(8) == pytest.approx(100e-6)


@pytest.mark.parametrize("name, message", [
    ("missing_name.txt", "c2_f missing"),
    ("garbled_value.txt", "has no number"),
    ("garbled_line.txt", "is not 'name = value'"),
    ("repeated_name.txt", "repeats r_ohm"),
    ("empty.txt", "missing"),
])
def test_reader_refuses_bad_files(name, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        params.read(CASES / name)


def test_reader_needs_the_file():
    with pytest.raises(FileNotFoundError):
        params.read(CASES / "no_such_file.txt")


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402


@pytest.mark.parametrize("mhz", [640, 662, 700, 731, 760.04, 777, 800])
def test_band_search_ends_where_the_bandwidth_figures_expect(harness, tmp_path, mhz):
    # the real sequencer and band_search around the model, with its noise and
    # the modulator running, end in a band that the bench figures there
    typical = budget.read_params(TYPICAL, budget.PARAMETERS)
    allowed = budget.bands_chosen(budget.vmid_frequencies(typical), mhz * 1e6, typical["f_ref_hz"])
    ratio = mhz * 1e6 / typical["f_ref_hz"]
    n_int = int(ratio)
    frac = round((ratio - n_int) * 2 ** 24)
    for seed in (1, 2):
        found = figures_of(run(harness, tmp_path, n_int=n_int, frac=frac, mode=1, run_us=10, noise=1,
                               seed=seed, residual="none"))
        assert int(found["band"]) in allowed, (found["band"], allowed)


# ------------------------------------------------------------------------------
# Bench checks
# ------------------------------------------------------------------------------

def test_ideal_trims_follow_the_gain():
    table = params.read(CASES / "unit_params.txt")
    source, sink = bench.ideal_trims(table, 1.0, 1.0, 8)
    assert (source, sink) == (pytest.approx(32.0), pytest.approx(32.0))
    # A sink half 5% strong needs 1/1.05 of its gain, 7.6 steps of 0.625% down.
    source, sink = bench.ideal_trims(table, 0.96, 1.05, 8)
    assert sink == pytest.approx(32 + (1 / 1.05 - 1) / 0.00625)
    assert source == pytest.approx(32 + (1 / 0.96 - 1) / 0.00625)
    assert sink < 32 < source


def test_trim_check_judges_both_halves():
    table = params.read(CASES / "unit_params.txt")
    check = bench.trims_converge(table, 1.0, 1.0, ("source", "sink"))
    near = {"icp_code": 8, "trim_src_mean": 33.0, "trim_snk_mean": 30.0}
    assert check(near) is None
    for source, sink in ((40.0, 32.0), (32.0, 24.0)):
        far = {"icp_code": 8, "trim_src_mean": source, "trim_snk_mean": sink}
        assert check(far) is not None


@pytest.mark.parametrize("script, reason", [
    ("echo 'lock_us = 14.9'\nexit 1\n", "the run stopped"),
    ("echo 'nothing here'\n", "printed no figures"),
])
def test_bench_case_that_cannot_run_fails(tmp_path, monkeypatch, script, reason):
    fake = tmp_path / "loop_model"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setattr(bench, "BUILD", tmp_path)
    case = bench.Case("fake", "fake run", {"run_us": 30}, [])
    _, figures, problems, _ = bench.run_case(fake, case)
    assert figures is None
    assert problems and reason in problems[0]


def test_bench_check_with_a_missing_figure_fails():
    check = bench.locks_in(2)
    with pytest.raises(KeyError):
        check({"locked": 1.0, "lock_us": 14.0})


# Listed miss: since the trim alarm judges the decisions taken near a rail, a
# source half at 1.3 of its gain gets no dither sample in 1 ms with the trims
# held. The cause is not traced yet, so the case stays in and is reported.
@pytest.mark.parametrize("gain, sign", [
    (0.7, 1),
    pytest.param(1.3, -1, marks=pytest.mark.xfail(reason="listed miss: no source sample at gain 1.3 "
                                                        "with the trims held", strict=False)),
])
def test_dither_correlation_follows_the_source_gain(harness, tmp_path, gain, sign):
    found = figures_of(run(harness, tmp_path, n_int=19, frac=16384, mode=2, run_us=1000,
                           noise=1, trim_hold=1, gain_src=gain, residual="none"))
    assert int(found["samples_source"]) > 200
    # A weak half leaves fb early after the edges its dither acted on.
    assert float(found["correlation_source"]) * sign > 0.03
    assert found["trim_src"] == "32"
