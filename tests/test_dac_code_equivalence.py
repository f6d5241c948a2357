# ------------------------------------------------------------------------------
# test_dac_code_equivalence.py    dac_code proven equal to its direct form
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"


def prove(product, tmp_path):
    script = (f"read_slang {CASES / 'dac_code_direct.sv'} {product} {CASES / 'dac_code_miter.sv'} "
              f"--top dac_code_miter; proc; flatten; opt_clean; "
              f"sat -tempinduct -prove same 1 -set-at 1 reset 1 -seq 1 -maxsteps 8 -verify dac_code_miter")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                          env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)


@pytest.fixture(autouse=True)
def yosys_present():
    assert shutil.which("yosys"), "yosys not found"


def test_dac_code_equals_direct_form(tmp_path):
    ran = prove(ROOT / "rtl" / "dac_code.sv", tmp_path)
    assert ran.returncode == 0, ran.stdout + ran.stderr


@pytest.mark.parametrize("right, wrong", [
    # one thermometer line a step late on negative codes
    ("level < 9'(16 - unit)", "level < 9'(15 - unit)"),
    # the error register reset to -1/2 in place of 0
    ("error_biased <= HALF_STEP;", "error_biased <= '0;"),
])
def test_wrong_copy_is_found(tmp_path, right, wrong):
    source = (ROOT / "rtl" / "dac_code.sv").read_text()
    assert source.count(right) == 1
    product = tmp_path / "dac_code.sv"
    product.write_text(source.replace(right, wrong))
    assert prove(product, tmp_path).returncode != 0
