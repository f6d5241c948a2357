# ------------------------------------------------------------------------------
# test_logic_reset.py    reset test and flat pump code table
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset"
CASES = ROOT / "tests" / "cases" / "logic"
COUNT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def reset_count(*arguments):
    ran = subprocess.run([sys.executable, str(BENCH / "reset.py"), *arguments],
                         capture_output=True, text=True, timeout=600)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    counts = COUNT.findall(ran.stdout)
    assert len(counts) == 1, ran.stdout
    return int(counts[0])


def test_reset_leaves_no_unknown_output():
    assert reset_count() == 0


def test_missing_reset_is_counted():
    assert reset_count("--no-reset") > 8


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
