# ------------------------------------------------------------------------------
# test_logic_cycle_model.py    cycle model of the DAC gain trim
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("lms_cycle_model",
                                               ROOT / "tools" / "lms_cycle_model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

ONE = model.ONE


def test_modulator_known_sequence():
    # the RTL testbench's sequence at 19 + 1/2
    d, p, code = model.modulator(ONE // 2, 4, False)
    assert list(d) == [-ONE // 2, 0, ONE // 2, 0]
    assert list(p) == [0, 0, 0, 0]
    assert list(code) == [-32, -16, 0, -16]


def test_sample_classes():
    assert model.sample_class(int(0.6 * ONE)) == "sink"
    assert model.sample_class(int(-0.6 * ONE)) == "source"
    assert model.sample_class(0) == "sum"
    assert model.sample_class(int(0.35 * ONE)) is None
    assert model.sample_class(int(-0.35 * ONE)) is None


def test_near_integer_holds_without_dither():
    result = model.run(16, 1, 20_000, (5, 60), 1)
    assert not result["dither"]
    assert result["trim"] == {"source": 5, "sink": 60}
    assert not result["alarm"]


def test_trims_leave_the_rails_toward_the_native_errors():
    # native errors -4% source, +6% sink: source trim ends above 32, sink below
    result = model.run(19, 1 << 14, 150_000, (0, 0), 20261220)
    assert result["dither"]
    assert result["trim"]["source"] > 32 > result["trim"]["sink"] > 5
    source, sink = result["errors"]
    assert abs(source) < 0.04 and abs(sink) < 0.04


def test_correlation_sign_follows_the_half_in_error():
    # sink 10% strong gives negative products on sink samples, weak positive,
    # and the source samples see neither
    strong = model.run(19, 1 << 14, 40_000, (32, 32), 3, fixed_errors={"source": 0.0, "sink": 0.10})
    weak = model.run(19, 1 << 14, 40_000, (32, 32), 3, fixed_errors={"source": 0.0, "sink": -0.10})
    assert strong["correlation"]["sink"] < -0.1
    assert weak["correlation"]["sink"] > 0.1
    assert abs(strong["correlation"]["source"]) < 0.08
    assert abs(weak["correlation"]["source"]) < 0.08


def test_half_outside_the_trim_range_alarms():
    # sink half 40% strong, beyond the -20% the trim reaches, pushes on its rail
    result = model.run(19, 1 << 14, 300_000, (32, 32), 20261220, native=(-0.04, +0.40))
    assert result["alarm"]
    assert result["trim"]["sink"] <= model.NEAR_LOW


def test_halves_inside_the_trim_range_raise_no_alarm():
    # both halves 16% off, inside the range, trims start at the far rails
    result = model.run(19, 1 << 14, 300_000, (0, 63), 20261220, native=(+0.16, -0.16))
    assert not result["alarm"]


def test_offset_vote_against_the_predicted_side():
    small = ONE // 256
    assert model.offset_vote(True, +small) == -2     # early, due late
    assert model.offset_vote(False, -small) == +2    # late, due early
    assert model.offset_vote(True, -small) == 0
    assert model.offset_vote(False, +small) == 0
    assert model.offset_vote(True, 0) == -1
    assert model.offset_vote(False, 0) == +1


def test_kick_leaves_each_half_at_its_match():
    # 4.5 ps of pump-before-DAC kick at a code of 32, trims from opposite rails
    result = model.run(19, 1 << 14, 150_000, (0, 63), 20261220, kick_ps=4.5)
    source, sink, _, _ = model.settled(result)
    assert abs(source) < 0.015 and abs(sink) < 0.015


def test_flop_offset_moves_the_difference_by_its_sign():
    # fb read late pushes the sink half weak and the source half strong
    late = model.run(19, 1 << 14, 150_000, (32, 32), 20261220, flop_offset_ps=+10)
    early = model.run(19, 1 << 14, 150_000, (32, 32), 20261220, flop_offset_ps=-10)
    late_source, late_sink, _, _ = model.settled(late)
    early_source, early_sink, _, _ = model.settled(early)
    assert late_source - late_sink > 0.015
    assert early_sink - early_source > 0.015
