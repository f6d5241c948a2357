# ------------------------------------------------------------------------------
# test_model_search.py    band search in the loop figures
# ------------------------------------------------------------------------------

import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402

F_REF = 40e6
LADDER = [400e6 + 50e6 * band for band in range(16)]      # 400 to 1150 MHz at vmid, 7% apart at 700


def exact(vmid, target_mhz):
    return budget.bands_chosen(vmid, target_mhz * 1e6, F_REF, exact=True)


def counted(vmid, target_mhz):
    return budget.bands_chosen(vmid, target_mhz * 1e6, F_REF)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target, band", [(705, 6), (720, 6), (730, 7), (690, 6), (800, 8), (640, 5)])
def test_search_keeps_the_nearer_band_of_the_bracket(target, band):
    assert exact(LADDER, target) == {band}


def test_search_ends_at_the_range_ends():
    assert exact(LADDER, 1300) == {15}
    assert exact(LADDER, 300) == {0}


def test_search_follows_the_binary_steps_not_the_nearest_band():
    # band 8 far too fast sends step 0 to the lower half, so band 9 (850 MHz)
    # is never tried for 870 MHz and band 7 (750 MHz) is kept
    vmid = list(LADDER)
    vmid[8] = 1000e6
    assert exact(vmid, 870) == {7}
    # likewise a slow band 8 sends it to the upper half, away from band 6
    vmid[8] = 400e6
    assert exact(vmid, 690) == {9}


def test_counts_of_a_band_on_the_target_leave_no_doubt():
    assert counted(LADDER, 700) == {6}
    assert counted(LADDER, 850) == {9}


def test_counts_near_the_middle_of_a_bracket_allow_both_bands():
    assert counted(LADDER, 725) == {6, 7}
    assert exact(LADDER, 724) == {6} and exact(LADDER, 726) == {7}


def test_search_takes_the_window_lengths_of_the_steps():
    # every count on its window reads fast, and the tie at step 4 keeps step 3's band
    seen = []

    def counts(band, window):
        seen.append((band, window))
        return [window]

    assert budget.search(counts) == {1}
    assert seen == [(8, 32), (4, 32), (2, 32), (1, 64), (0, 64)]


@pytest.mark.parametrize("vmid", [LADDER[:15], LADDER[:15] + [math.nan], LADDER[:15] + [-1.0]])
def test_garbled_frequencies_fail(vmid):
    with pytest.raises(ValueError):
        exact(vmid, 700)


def test_target_that_is_not_positive_fails():
    with pytest.raises(ValueError):
        exact(LADDER, 0)


# ------------------------------------------------------------------------------
# Agreement with the sequencer
# ------------------------------------------------------------------------------

TESTBENCH = """
`timescale 1ns/1ps
module tb_band_search_model;
  localparam int CASES = {cases};
  logic [7:0] short_counts [CASES * 16] = '{{{short}}};
  logic [7:0] long_counts  [CASES * 16] = '{{{long}}};

  logic ref_clock = 0, reset = 1, start = 0, start_rise = 0;
  logic band_done = 0;
  logic [7:0] band_count = 0;
  logic [2:0] state;
  logic [3:0] band;
  logic en, hold, modulator_en, round_n, dac_enable, lms_enable, detect_run;
  logic [1:0] detect_mode;
  logic band_measure, band_long, locked, loss_flag, timeout_flag;
  logic [3:0] trial;
  logic       long_step;

  sequencer dut (.ref_clock, .reset, .mode(2'd0), .start, .start_rise, .restart(1'b0),
                 .band_override(1'b0), .band_manual(4'd0), .lock(1'b0), .loss(1'b0),
                 .band_done, .band_count, .state, .en, .hold, .band, .modulator_en, .round_n,
                 .dac_enable, .lms_enable, .detect_run, .detect_mode, .band_measure, .band_long,
                 .locked, .loss_flag, .timeout_flag);

  always #12.5 ref_clock = !ref_clock;

  initial begin
    for (int k = 0; k < CASES; k++) begin
      reset = 1; start = 0;
      repeat (3) @(posedge ref_clock);
      #1 reset = 0; start = 1; start_rise = 1;
      @(posedge ref_clock); #1 start_rise = 0;
      while (state != 3'd3) begin
        @(posedge ref_clock);
        if (band_measure) begin
          trial = band;
          long_step = band_long;
          repeat (4) @(posedge ref_clock);
          #1 band_done = 1;
          band_count = long_step ? long_counts[16 * k + trial] : short_counts[16 * k + trial];
          @(posedge ref_clock); #1 band_done = 0;
        end
      end
      #1 $display("CASE %0d BAND %0d", k, band);
    end
    $finish;
  end
endmodule
"""


def count_tables(seed, cases):
    generator = random.Random(seed)
    tables = []
    for case in range(cases):
        # monotonic ladders, ladders with swapped neighbours, and random counts
        if case % 3 == 0:
            frequencies = sorted(generator.uniform(0.6, 1.6) for _ in range(16))
        elif case % 3 == 1:
            frequencies = [0.62 + 0.065 * band for band in range(16)]
            k = generator.randrange(15)
            frequencies[k], frequencies[k + 1] = frequencies[k + 1], frequencies[k]
        else:
            frequencies = [generator.uniform(0.5, 1.5) for _ in range(16)]
        short = [min(255, round(32 * f)) for f in frequencies]
        long = [min(255, round(64 * f + generator.choice((-1, 0, 1)))) for f in frequencies]
        tables.append((short, long))
    return tables


def test_search_agrees_with_the_sequencer(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    tables = count_tables(7, 60)
    bench = tmp_path / "tb_band_search_model.sv"
    bench.write_text(TESTBENCH.format(
        cases=len(tables),
        short=", ".join(str(c) for short, _ in tables for c in short),
        long=", ".join(str(c) for _, long in tables for c in long)))
    image = tmp_path / "tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_band_search_model", "-o", str(image),
                               str(bench), str(ROOT / "rtl/sequencer.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = {int(k): int(b) for k, b in re.findall(r"^CASE (\d+) BAND (\d+)$", ran.stdout, re.M)}
    assert sorted(found) == list(range(len(tables))), ran.stdout

    expected = {}
    for case, (short, long) in enumerate(tables):
        chosen = budget.search(lambda band, window, s=short, l=long: [s[band] if window == 32 else l[band]])
        assert len(chosen) == 1
        expected[case] = chosen.pop()
    assert found == expected
    # the cases reach more than a handful of bands
    assert len(set(expected.values())) >= 8


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def band_params(curves_mhz, codes_ua=None):
    """Tuning curves over 0.5 to 1.3 V with vmid at 0.9 V; other bands far below the range."""
    params = {"f_ref_hz": F_REF, "r_ohm": 11e3, "c1_f": 44e-12, "c2_f": 3e-12, "vmid_v": 0.9}
    params.update({f"vco_vctrl_v{j}": 0.5 + 0.2 * j for j in range(5)})
    for band in range(16):
        mhz = curves_mhz.get(band, [200 + 10 * band + 5 * j for j in range(5)])
        params.update({f"vco_mhz_b{band}_v{j}": m for j, m in enumerate(mhz)})
    for code in range(16):
        params[f"icp_up_ua_c{code}"] = params[f"icp_dn_ua_c{code}"] = (codes_ua or {}).get(code, 50.0)
    return params


def ladder(middle, kvco=280.0, low_kvco=None):
    """A band's five points about its middle; low_kvco flattens the lowest segment."""
    step = kvco * 0.2
    points = [middle + step * (j - 2) for j in range(5)]
    if low_kvco is not None:
        points[0] = points[1] - low_kvco * 0.2
    return points


def edge_case():
    """Bands 70 MHz apart at vmid, band 7 at 620 MHz and band 10 at 880 MHz.

    Band 10 reaches 800 MHz only at its flat bottom, and band search meets it
    at 820 MHz.
    """
    curves = {band: ladder(620 + 70 * (band - 7) if band < 10 else 880 + 70 * (band - 10)) for band in range(16)}
    curves[10] = ladder(880, low_kvco=150)
    return band_params(curves)


def test_figures_leave_out_a_band_that_search_never_chooses():
    params = edge_case()
    table = [6] * 16
    assert budget.reaches(params, 10, 800e6)
    rows = {row["band"]: row for row in budget.searched_figures(params, table)}
    assert sorted(rows) == [7, 8, 9]
    assert rows[9]["high"] == pytest.approx(800e6)
    # band 10 figured where it would lock nearest mid-window has a low bandwidth
    old = {row["band"]: row for row in budget.band_figures(params, table)}
    assert old[10]["bandwidth"] < 0.6 * rows[9]["bandwidth"]


def test_figures_span_the_frequencies_each_band_serves():
    params = edge_case()
    rows = {row["band"]: row for row in budget.searched_figures(params, [6] * 16)}
    # bands meet halfway at vmid, give or take a count of 64
    assert rows[7]["low"] == pytest.approx(640e6)
    assert rows[7]["high"] == pytest.approx(655e6, abs=12e6)
    assert rows[8]["low"] == pytest.approx(655e6, abs=12e6)
    assert rows[8]["high"] == pytest.approx(725e6, abs=12e6)
    assert rows[9]["low"] == pytest.approx(725e6, abs=12e6)
    for row in rows.values():
        frequencies = [p["frequency"] for p in row["points"]]
        assert frequencies == sorted(frequencies)
        assert row["low"] == frequencies[0] and row["high"] == frequencies[-1]
    # neighbours overlap where one count either way decides
    assert rows[8]["low"] < rows[7]["high"]


@pytest.mark.parametrize("current_ua, side", [(30.0, "low"), (90.0, "high")])
def test_bandwidth_printed_is_the_one_farthest_from_2_mhz(current_ua, side):
    # band 8 at a low and at a high pump current, so that every point lies on one side of 2 MHz
    params = edge_case()
    table = [6] * 16
    table[8] = 9
    params["icp_up_ua_c9"] = params["icp_dn_ua_c9"] = current_ua
    row = {r["band"]: r for r in budget.searched_figures(params, table)}[8]
    values = [p["bandwidth"] for p in row["points"]]
    assert max(values) > 1.02 * min(values)
    if side == "low":
        assert max(values) < 2e6 and row["bandwidth"] == min(values)
    else:
        assert min(values) > 2e6 and row["bandwidth"] == max(values)
    assert row["margin"] == min(p["margin"] for p in row["points"])
    # twice the current moves the bandwidth by well over 25%
    params["icp_up_ua_c9"] = params["icp_dn_ua_c9"] = 2 * current_ua
    doubled = {r["band"]: r for r in budget.searched_figures(params, table)}[8]
    assert doubled["bandwidth"] / row["bandwidth"] > 1.4


def test_a_band_chosen_where_it_cannot_lock_fails():
    # band 9 is nearest at vmid for 760 MHz, but tunes only 750 to 770 MHz
    params = edge_case()
    params.update({f"vco_mhz_b9_v{j}": 750 + 5 * j for j in range(5)})
    with pytest.raises(ValueError, match="band 9"):
        budget.searched_figures(params, [6] * 16)


def test_no_band_in_the_range_fails():
    params = band_params({})
    with pytest.raises(ValueError):
        budget.searched_figures(params, [6] * 16)

