# ------------------------------------------------------------------------------
# test_rtl.py    Icarus run of the modulator and DAC code testbench
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "tests" / "rtl" / "tb_mash2_dac_code.sv",
    ROOT / "rtl" / "mash2.sv",
    ROOT / "rtl" / "dac_code.sv",
]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def test_mash2_dac_code(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")

    image = tmp_path / "tb_mash2_dac_code.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    # vvp reports a few elaboration problems only at run time, and its exit
    # code stays 0, so the log itself is judged.
    ran = subprocess.run(
        ["vvp", "-n", str(image)], cwd=tmp_path,
        capture_output=True, text=True, timeout=600,
    )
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
