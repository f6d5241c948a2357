# ------------------------------------------------------------------------------
# test_logic_rtl.py    Icarus runs of the control logic testbenches
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl"
FLAT    = ROOT / "benches" / "reset" / "icp_table_flat.py"
MODULES = ["coufrac_ctrl", "regs", "sequencer", "band_search", "lock_detect", "lms_trim",
           "mash2", "dac_code"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run_bench(tmp_path, top, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")

    flat = subprocess.run([sys.executable, str(FLAT), str(RTL / "icp_table.svh"),
                           str(tmp_path / "icp_table_flat.svh")], capture_output=True, text=True)
    assert flat.returncode == 0, flat.stderr

    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-I", str(RTL), "-I", str(tmp_path), "-o", str(image),
         *map(str, sources)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=900)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0, log
    assert "SORRY" not in log and "ERROR" not in log, log

    summary = SUMMARY.findall(log)
    assert len(summary) == 1, "no closing line\n" + log
    passed, failed = (int(count) for count in summary[0])
    lines = log.splitlines()
    misses = [line for line in lines if line.startswith("FAIL ")]
    passes = [line for line in lines if line.startswith("PASS ")]
    assert failed == 0 and not misses, "\n".join(misses)
    assert passed == len(passes) > 0, log
    return passes


def test_registers_and_sequencer(tmp_path):
    passes = run_bench(tmp_path, "tb_coufrac_ctrl",
                       [ROOT / "tests" / "rtl" / "tb_coufrac_ctrl.sv"]
                       + [RTL / f"{name}.sv" for name in MODULES])
    assert len(passes) >= 30


def test_lms_trim(tmp_path):
    passes = run_bench(tmp_path, "tb_lms_trim",
                       [ROOT / "tests" / "rtl" / "tb_lms_trim.sv", RTL / "lms_trim.sv"])
    assert len(passes) >= 20
