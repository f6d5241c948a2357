# ------------------------------------------------------------------------------
# test_logic_bench.py    checks and tallies of the logic bench
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import params  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

TABLE = params.read(ROOT / "model" / "typical_params.txt")


# ------------------------------------------------------------------------------
# Parameter overrides
# ------------------------------------------------------------------------------

def test_overridden_replaces_named_values_only():
    text = "a = 1\nb = 2   # two\n# a = 9\nc = 3\n"
    out = run.overridden(text, {"b": 5})
    assert out.splitlines() == ["a = 1", "b = 5", "# a = 9", "c = 3"]


def test_overridden_refuses_unknown_and_repeated_names():
    with pytest.raises(ValueError, match="nokit_value"):
        run.overridden("a = 1\n", {"nokit_value": 2})
    with pytest.raises(ValueError, match="twice"):
        run.overridden("a = 1\na = 2\n", {"a": 3})


def test_with_values_moves_the_down_current():
    changed = TABLE.with_values({"icp_dn_ua_c7": TABLE.get("icp_dn_ua_c7") * 1.026})
    assert changed.icp_dn(7) == pytest.approx(TABLE.icp_dn(7) * 1.026)
    assert changed.icp_up(7) == TABLE.icp_up(7)
    assert TABLE.icp_dn(7) == pytest.approx(TABLE.icp_up(7))
    with pytest.raises(ValueError, match="unknown"):
        TABLE.with_values({"nokit_value": 1})


# ------------------------------------------------------------------------------
# Halves against their match
# ------------------------------------------------------------------------------

def figures(source, sink):
    return {"icp_code": 7, "trim_src_mean": source, "trim_snk_mean": sink}


def test_ideal_trims_follow_the_current_each_half_opposes():
    assert run.ideal_trims(TABLE, 1.0, 1.0, 7) == pytest.approx((32.0, 32.0))
    # down 2.6% above up: the source half must rise and the sink half fall
    changed = TABLE.with_values({"icp_dn_ua_c7": TABLE.get("icp_dn_ua_c7") * 1.026})
    source, sink = run.ideal_trims(changed, 1.0, 1.0, 7)
    assert source == pytest.approx(32 + (1.026 / 1.013 - 1) / 0.00625, abs=1e-6)
    assert sink == pytest.approx(32 + (1 / 1.013 - 1) / 0.00625, abs=1e-6)


def test_halves_within_judges_each_half_both_ways():
    check = run.halves_within(TABLE, 1.0, 1.0, 2.0)
    assert check(figures(32 + 1.9 / 0.625, 32 - 1.9 / 0.625)) is None
    source_off = check(figures(32 + 2.5 / 0.625, 32))
    assert "source half +2.50%" in source_off and "sink" not in source_off
    sink_off = check(figures(32, 32 - 2.5 / 0.625))
    assert "sink half -2.50%" in sink_off and "source" not in sink_off
    with pytest.raises(KeyError):
        check({"icp_code": 7, "trim_src_mean": 32})


# ------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------

def case(name, passes):
    return run.Case(name, name, {}, [lambda figures: None if passes else "off"])


def test_report_counts_listed_misses_apart_from_failures():
    results = [
        (case("old_fails", False), {"lock_us": 1.0}, None, 1.0),
        (case("listed_fails", False), {"lock_us": 1.0}, None, 1.0),
        (case("listed_passes", True), {"lock_us": 1.0}, None, 1.0),
        (case("listed_stopped", True), None, ["the run stopped (exit 1)"], 1.0),
    ]
    listed = {"listed_fails": "DR-99", "listed_passes": "DR-99", "listed_stopped": "DR-99"}
    lines = run.report(results, listed)
    assert "failures = 2" in lines
    assert "listed_misses = 1" in lines
    assert "cases = 4" in lines
    assert any(line.startswith("case listed_fails: listed miss (DR-99), off") for line in lines)
    assert "case listed_passes: passed" in lines
    assert any(line.startswith("case listed_stopped: failed") for line in lines)
