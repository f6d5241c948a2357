# ------------------------------------------------------------------------------
# test_model_blocks.py    known answers of the real-number block models
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
UNIT_PARAMS = CASES / "unit_params.txt"
SOURCES = [
    "model/coufrac_model_pkg.sv",
    "model/bias_model.sv",
    "model/loop_filter_model.sv",
    "model/vco_model.sv",
    "model/divider_model.sv",
    "model/pfd_model.sv",
    "model/early_late_model.sv",
    "model/pump_dac_model.sv",
    "model/model_unit_tb.sv",
]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


@pytest.fixture(scope="session")
def unit_tb(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    build = tmp_path_factory.mktemp("model_unit")
    compiled = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-Wno-ZERODLY", "-j", "2", "--top-module", "model_unit_tb", "-Mdir", str(build),
         "-o", "model_unit_tb", *SOURCES],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout[-3000:] + compiled.stderr[-3000:]
    return build / "model_unit_tb"


def run(unit_tb, test, params=UNIT_PARAMS, **settings):
    arguments = [str(unit_tb), f"+params={params}", f"+test={test}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def figures(unit_tb, test, **settings):
    ran = run(unit_tb, test, **settings)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = {name: float(value) for name, value in FIGURE.findall(ran.stdout)}
    assert found, ran.stdout
    return found, ran.stdout


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------
# Band k at point j is 400 + 40 k + 100 j MHz over 0.5 to 1.3 V in 0.2 V steps.

@pytest.mark.parametrize("band, vctrl, expected", [
    (3, 0.9, 720.0),        # on a point
    (3, 1.0, 770.0),        # halfway along a segment
    (12, 0.6, 930.0),
    (0, 0.3, 400.0),        # flat below the first point
    (15, 1.5, 1400.0),      # flat above the last point
])
def test_vco_frequency(unit_tb, band, vctrl, expected):
    found, _ = figures(unit_tb, "vco", band=band, vctrl0=vctrl)
    assert found["f_mhz"] == pytest.approx(expected, rel=2e-5)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [8, 19, 23, 31])
def test_divider_count(unit_tb, ratio):
    found, _ = figures(unit_tb, "divider", ratio=ratio)
    assert found["fb_period_ps"] == pytest.approx(1000.0 * ratio, abs=1e-3)
    # three tap cycles, plus fb delay 400 ps less pre delay 300 ps
    assert found["pre_to_fb_ps"] == pytest.approx(3100.0, abs=1e-3)
    assert found["assertion_failures"] == 0


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def reference_step(times_s, current, r, c1, c2, start):
    """Fourth-order Runge-Kutta of the two node equations, 10 ps steps."""
    def slope(state):
        v1, v2 = state
        through_r = (v2 - v1) / r
        return np.array([through_r / c1, (current - through_r) / c2])

    state = np.array([start, start])
    step = 10e-12
    now = 0.0
    values = []
    for target in times_s:
        while now < target - step / 2:
            k1 = slope(state)
            k2 = slope(state + step / 2 * k1)
            k3 = slope(state + step / 2 * k2)
            k4 = slope(state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            now += step
        values.append(state[1])
    return np.array(values)


@pytest.mark.parametrize("current_ua", [10.0, -25.0])
def test_filter_step(unit_tb, current_ua):
    ran = run(unit_tb, "filter", current_ua=current_ua, vctrl0=0.9)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    samples = re.findall(r"^vctrl (\S+) (\S+)$", ran.stdout, re.MULTILINE)
    assert len(samples) == 100
    times = np.array([float(time) for time, _ in samples]) * 1e-12
    model = np.array([float(value) for _, value in samples])
    expected = reference_step(times, current_ua * 1e-6, 10e3, 40e-12, 4e-12, 0.9)
    assert np.max(np.abs(model - expected)) < 20e-6

    # After 1 us: mean rise I t/(C1 + C2), plus C1/(C1 + C2) of I R C1/(C1 + C2)
    rise = current_ua * 1e-6 * 1e-6 / 44e-12 + (40 / 44) ** 2 * current_ua * 1e-6 * 10e3
    assert model[-1] == pytest.approx(0.9 + rise, abs=1e-5)


# ------------------------------------------------------------------------------
# PFD
# ------------------------------------------------------------------------------
# Reset 200 ps after the later edge, minimum pulse 150 ps.

@pytest.mark.parametrize("lag_ps, up_ps, dn_ps", [
    (100.0, 300.0, 200.0),
    (-100.0, 200.0, 300.0),
    (0.0, 200.0, 200.0),
    (1000.0, 1200.0, 200.0),
])
def test_pfd_pulse_width(unit_tb, lag_ps, up_ps, dn_ps):
    found, _ = figures(unit_tb, "pfd", lag_ps=lag_ps)
    assert found["up_ps"] == pytest.approx(up_ps, abs=0.01)
    assert found["dn_ps"] == pytest.approx(dn_ps, abs=0.01)


# ------------------------------------------------------------------------------
# Early/late flop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag_ps, early", [(20.0, 0), (-20.0, 1), (1000.0, 0), (-1000.0, 1)])
def test_early_late(unit_tb, lag_ps, early):
    found, _ = figures(unit_tb, "early_late", lag_ps=lag_ps)
    assert found["early"] == early


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------
# One window is 4 tap cycles of 1 ns, one unit 100 uA / 128.

@pytest.mark.parametrize("units, sign, charge_fc", [
    (16, 1, -50.0),
    (16, 0, 50.0),
    (48, 1, -150.0),
    (1, 0, 3.125),
])
def test_dac_window_charge(unit_tb, units, sign, charge_fc):
    found, _ = figures(unit_tb, "dac", units=units, sign=sign)
    assert found["charge_fc"] == pytest.approx(charge_fc, rel=1e-6)
    assert found["assertion_failures"] == 0


def test_timing_rules_are_counted(unit_tb):
    found, log = figures(unit_tb, "rules")
    assert found["assertion_failures"] == 2
    assert "ratio moved from 19 to 20" in log
    assert "not contiguous" in log


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameters_load(unit_tb):
    found, _ = figures(unit_tb, "load")
    assert found["loaded"] == 1


@pytest.mark.parametrize("name, message", [
    ("missing_name.txt", "c2_f is missing"),
    ("garbled_value.txt", "has no number"),
    ("garbled_line.txt", "is not 'name = value'"),
    ("repeated_name.txt", "repeats r_ohm"),
    ("empty.txt", "is missing"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameter_file_fails(unit_tb, name, message):
    ran = run(unit_tb, "load", params=CASES / name)
    assert ran.returncode != 0
    assert message in ran.stdout + ran.stderr
    assert "loaded = 1" not in ran.stdout
