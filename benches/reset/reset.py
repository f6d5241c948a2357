#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset.py    Icarus reset test of coufrac_ctrl
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL   = ["coufrac_ctrl", "regs", "sequencer", "band_search", "lock_detect", "lms_trim",
         "mash2", "dac_code"]
COUNT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def fail(message):
    print(f"reset.py: {message}", file=sys.stderr)
    return 1


def main(argv):
    plusargs = []
    netlist = None
    arguments = iter(argv)
    for argument in arguments:
        if argument == "--no-reset":
            plusargs.append("+no_reset")
        elif argument == "--netlist":
            # A simulatable gate netlist of coufrac_ctrl in place of the RTL
            netlist = Path(next(arguments, "")).resolve()
            if not netlist.is_file():
                return fail(f"no netlist {netlist}")
        else:
            return fail(f"unknown argument {argument}")

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} not found")

    with tempfile.TemporaryDirectory(prefix="coufrac_reset_") as work:
        work = Path(work)
        flat = subprocess.run(
            [sys.executable, str(BENCH / "icp_table_flat.py"), str(ROOT / "rtl" / "icp_table.svh"),
             str(work / "icp_table_flat.svh")],
            capture_output=True, text=True)
        if flat.returncode != 0:
            return fail("icp table: " + flat.stderr.strip())

        image = work / "reset_tb.vvp"
        if netlist is None:
            sources = [str(BENCH / "reset_tb.sv")] + [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
        else:
            sources = [str(BENCH / "reset_tb.sv"), str(netlist)]
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-s", "reset_tb", "-I", str(ROOT / "rtl"), "-I", str(work),
             "-o", str(image), *sources],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            return fail("compile failed\n" + compiled.stdout + compiled.stderr)

        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=work, capture_output=True, text=True,
                             timeout=600)
    log = ran.stdout + ran.stderr
    counts = COUNT.findall(log)
    if ran.returncode != 0 or len(counts) != 1:
        return fail("simulation gave no count\n" + log)
    for line in log.splitlines():
        if line.startswith("unknown out_vec"):
            print(line)
    print(f"unknown_outputs = {counts[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
