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
CASES = ("fb_running", "fb_still")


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
    if ran.returncode != 0:
        return fail(f"simulation stopped (exit {ran.returncode})\n" + log)
    try:
        counts = {case: count_of(log, f"unknown_outputs_{case}") for case in CASES}
        total = count_of(log, "unknown_outputs")
    except ValueError as error:
        return fail(f"{error}\n" + log)
    if total != sum(counts.values()):
        return fail(f"unknown_outputs = {total} is not the sum of its cases {counts}\n" + log)
    for line in log.splitlines():
        if line.startswith("unknown ") and " out_vec[" in line:
            print(line)
    for case in CASES:
        print(f"unknown_outputs_{case} = {counts[case]}")
    print(f"unknown_outputs = {total}")
    return 0


def count_of(log, name):
    """The one count printed under name."""
    found = re.findall(r"^" + name + r" = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"simulation printed {name} {len(found)} times")
    return int(found[0])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
