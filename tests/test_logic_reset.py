# ------------------------------------------------------------------------------
# test_logic_reset.py    reset test and flat pump code table
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset"
CASES = ROOT / "tests" / "cases" / "logic"
COUNT = re.compile(r"^(unknown_outputs\w*) = (\d+)$", re.MULTILINE)

sys.path.insert(0, str(BENCH))
import reset  # noqa: E402


def reset_counts(*arguments):
    ran = subprocess.run([sys.executable, str(BENCH / "reset.py"), *arguments],
                         capture_output=True, text=True, timeout=600)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    counts = dict((name, int(value)) for name, value in COUNT.findall(ran.stdout))
    assert sorted(counts) == ["unknown_outputs", "unknown_outputs_fb_running", "unknown_outputs_fb_still"]
    assert counts["unknown_outputs"] == counts["unknown_outputs_fb_running"] + counts["unknown_outputs_fb_still"]
    return counts


def test_reset_with_fb_running_leaves_no_unknown_output():
    assert reset_counts()["unknown_outputs_fb_running"] == 0


def test_reset_with_fb_still_leaves_no_unknown_output():
    assert reset_counts()["unknown_outputs_fb_still"] == 0


def test_missing_reset_is_counted():
    counts = reset_counts("--no-reset")
    assert counts["unknown_outputs_fb_running"] > 8
    assert counts["unknown_outputs_fb_still"] > 8


def test_reset_taken_on_fb_edges_is_caught(tmp_path):
    # A copy of the logic with mash2's reset on fb edges alone
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(BENCH, tmp_path / "benches" / "reset")
    patched = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i",
                              str(CASES / "mash2_reset_on_fb.patch")], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    ran = subprocess.run([sys.executable, str(tmp_path / "benches" / "reset" / "reset.py")],
                         capture_output=True, text=True, timeout=600)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert "unknown_outputs_fb_running = 0" in ran.stdout
    assert "unknown_outputs_fb_still = 6" in ran.stdout
    assert "unknown_outputs = 6" in ran.stdout
    # the ratio p0 to p4 and the dither bit p
    unknown = re.findall(r"^unknown fb_still out_vec\[(\d+)\]", ran.stdout, re.MULTILINE)
    assert sorted(int(index) for index in unknown) == [0, 1, 2, 3, 4, 109]


def test_count_is_read_once():
    log = "unknown_outputs_fb_still = 6\nunknown_outputs = 6\n"
    assert reset.count_of(log, "unknown_outputs") == 6
    assert reset.count_of(log, "unknown_outputs_fb_still") == 6


@pytest.mark.parametrize("log", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n",
                                 "unknown_outputs = -1\n"])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(ValueError):
        reset.count_of(log, "unknown_outputs")


def test_unknown_argument_fails():
    ran = subprocess.run([sys.executable, str(BENCH / "reset.py"), "--nokit"],
                         capture_output=True, text=True)
    assert ran.returncode != 0


def flatten(source, tmp_path):
    output = tmp_path / "flat.svh"
    ran = subprocess.run([sys.executable, str(BENCH / "icp_table_flat.py"), str(source), str(output)],
                         capture_output=True, text=True)
    return ran, output


def test_flat_table_keeps_band_order(tmp_path):
    ran, output = flatten(CASES / "icp_table_ramp.svh", tmp_path)
    assert ran.returncode == 0, ran.stderr
    fields = re.findall(r"4'd(\d+)", output.read_text())
    # band 15 is the most significant field
    assert [int(field) for field in fields] == list(range(15, -1, -1))


@pytest.mark.parametrize("name", ["icp_table_short.svh", "icp_table_garbled.svh",
                                  "icp_table_wide.svh", "no_such_table.svh"])
def test_bad_table_fails(tmp_path, name):
    ran, output = flatten(CASES / name, tmp_path)
    assert ran.returncode != 0
    assert not output.exists()
