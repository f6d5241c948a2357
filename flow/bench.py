#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py    routed coufrac_ctrl: slack, routing and the logic benches
# ------------------------------------------------------------------------------
"""Runs flow/run.sh into build/flow and prints

    setup_slack_ns = X             worse of the slow and fast corners, 5% derate
    hold_slack_ns = X              worse of the slow and fast corners, 5% derate
    route_violations = N           left by detailed routing
    routed_logic_failures = N      logic bench failures on the routed netlist
    routed_logic_listed_misses = N
    routed_reset_unknown_outputs = N   both reset cases, fb running and fb still

    python3 flow/bench.py [--work DIR] [--no-flow] [--only CASE ...]

--no-flow reads the reports of an earlier run in DIR. Each corner's figures
come from its own report, and a report that is missing or that the parser
cannot read stops the bench with a non-zero exit.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CORNERS   = ("slow", "fast")
DESIGN    = "sky130hd/coufrac_ctrl/base"
SIM_LIB   = "sky130_fd_sc_hd__tt_025C_1v80.lib"
NUMBER    = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# Nets that the logic bench's harness reads inside coufrac_ctrl
OBSERVED  = ("trims_valid", "nearby", "trims_kept")

# Cases of the reset test, whose counts add up to unknown_outputs
RESET_CASES = ("fb_running", "fb_still")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def corner_slacks(text, corner):
    """Worst setup and hold slack, in ns, of one corner's report.

    The report must name its corner once, show a derate of at least 5% both
    ways, and give one worst slack of each kind.
    """
    named = re.findall(r"^corner (\S+) \S+\.lib$", text, re.MULTILINE)
    if named != [corner]:
        raise ReportError(f"the {corner} report names corners {named}")
    unread = re.findall(r"^\[(?:WARNING STA-164[89]|WARNING STA-165\d|ERROR [^\]]*)\].*$", text, re.MULTILINE)
    if unread:
        raise ReportError(f"the {corner} report: {len(unread)} parasitics or errors unread, "
                          f"first {unread[0]}")
    early = re.findall(r"^set_timing_derate -early (\S+)$", text, re.MULTILINE)
    late = re.findall(r"^set_timing_derate -late (\S+)$", text, re.MULTILINE)
    if len(early) != 1 or len(late) != 1:
        raise ReportError(f"the {corner} report shows no single early and late derate")
    if not (number(early[0], corner) <= 0.95 and number(late[0], corner) >= 1.05):
        raise ReportError(f"the {corner} report's derate is {early[0]} and {late[0]}, not 5%")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(r"^worst slack " + kind + r" (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"the {corner} report has {len(found)} worst {kind} slack lines")
        slacks[kind] = number(found[0].strip(), corner)
    return slacks["max"], slacks["min"]


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"'{text}' in the {where} report is not a number")
    return float(text)


def worse(values):
    """The smallest slack and the corner that gave it, every corner required."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise ReportError(f"no figure of corner {', '.join(missing)}")
    corner = min(CORNERS, key=lambda name: values[name])
    return values[corner], corner


def route_violations(text):
    """Violations that detailed routing left, from its log's last count."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?$", text, re.MULTILINE)
    if not counts:
        raise ReportError("detailed routing printed no violation count")
    if not re.fullmatch(r"\d+\.?", counts[-1]):
        raise ReportError(f"violation count '{counts[-1]}' is not a number")
    if "Design has unrouted nets" in text:
        raise ReportError("detailed routing left unrouted nets")
    return int(counts[-1].rstrip("."))


def design_area(text):
    """Cell area in um^2 and utilisation, from the final report's log."""
    found = re.findall(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.$",
                       text, re.MULTILINE)
    if not found:
        raise ReportError("the final report gives no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


# ------------------------------------------------------------------------------
# Simulation netlist
# ------------------------------------------------------------------------------

def simulation_netlist(routed, liberty, target):
    """The routed netlist flattened over the kit's Liberty functions.

    Yosys reads each cell's function and flip-flop from the Liberty file, so
    the result holds only Yosys's own gates and registers, which Icarus and
    Verilator both take. Nothing is optimised beyond removing unused wires.
    """
    script = (f"read_liberty -ignore_miss_func {liberty}; read_verilog {routed}; "
              f"hierarchy -check -top coufrac_ctrl; flatten -noscopeinfo; opt_clean; "
              f"check -assert; write_verilog -noattr {target}")
    ran = subprocess.run(["yosys", "-q", "-l", str(target.with_suffix(".log")), "-p", script],
                         capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    if ran.returncode != 0:
        raise ReportError("simulation netlist: " + (ran.stderr or ran.stdout).strip()[-2000:])
    target.write_text(with_observed_nets(target.read_text()))


def with_observed_nets(text):
    """Plain names for the nets that the logic bench's harness reads.

    The flow keeps each net's hierarchical name (control.nearby), so each is
    found by that name and given its plain one. A net that is missing fails.
    """
    modules = re.findall(r"^module (\S+)\(", text, re.MULTILINE)
    if modules != ["coufrac_ctrl"]:
        raise ReportError(f"simulation netlist holds modules {modules}, not coufrac_ctrl alone")
    aliases = []
    for name in OBSERVED:
        if re.search(r"^\s*(?:wire|reg)\s+" + name + r"\s*;", text, re.MULTILINE):
            continue
        found = sorted(set(re.findall(r"^\s*wire\s+(\\\S+\." + name + r") ;", text, re.MULTILINE)))
        if len(found) != 1:
            raise ReportError(f"net {name}: {len(found)} candidates in the routed netlist {found}")
        aliases.append(f"  wire {name} = {found[0]} ;\n")
    end = text.rindex("endmodule")
    return text[:end] + "".join(aliases) + text[end:]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


def figures_of(output, names, bench):
    """Each named figure printed exactly once as an integer."""
    values = {}
    for name in names:
        found = re.findall(r"^" + name + r" = (\S+)$", output, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
            raise ReportError(f"{bench} printed {name} as {found}")
        values[name] = int(found[0])
    return values


def run_bench(command, names, bench, log):
    ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ReportError(f"{bench} stopped (exit {ran.returncode}), see {log}")
    return figures_of(ran.stdout, names, bench)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--no-flow", action="store_true", help="read an earlier run's reports")
    parser.add_argument("--only", nargs="*", default=None, help="logic bench cases to run")
    options = parser.parse_args(argv)
    work = Path(options.work).resolve()
    start = time.monotonic()

    for tool in ("make", "yosys", "openroad", "iverilog", "verilator"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} not found")

    # Flow
    if not options.no_flow:
        work.mkdir(parents=True, exist_ok=True)
        with open(work / "run.log", "w") as log:
            flow = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                  stdout=log, stderr=subprocess.STDOUT)
        if flow.returncode != 0:
            tail = (work / "run.log").read_text(errors="replace").splitlines()[-30:]
            raise ReportError("the flow stopped (exit {}):\n{}".format(flow.returncode, "\n".join(tail)))
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN

    # Slack, one report a corner
    setup, hold = {}, {}
    for corner in CORNERS:
        report = read(work / f"corner_{corner}.rpt")
        setup[corner], hold[corner] = corner_slacks(report, corner)
        library = re.search(r"^corner \S+ (\S+)$", report, re.MULTILINE).group(1)
        print(f"# {corner} corner ({library}): setup slack {setup[corner]:.4f} ns, "
              f"hold slack {hold[corner]:.4f} ns")
    worst_setup, setup_corner = worse(setup)
    worst_hold, hold_corner = worse(hold)

    # Routing and area
    violations = route_violations(read(logs / "5_2_route.log"))
    area, utilisation = design_area(read(logs / "6_report.log"))
    print(f"# cell area {area:.0f} um^2, {utilisation:.0f}% of the core")

    # The logic bench and the reset test on the routed netlist
    simulation = work / "simulation"
    simulation.mkdir(exist_ok=True)
    netlist = simulation / "coufrac_ctrl_routed.v"
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / SIM_LIB
    if not liberty.is_file():
        raise ReportError(f"no Liberty file {liberty}")
    routed = results / "6_final.v"
    if not routed.is_file():
        raise ReportError(f"no routed netlist {routed}")
    simulation_netlist(routed, liberty, netlist)
    reset = run_bench([sys.executable, "benches/reset/reset.py", "--netlist", str(netlist)],
                      ["unknown_outputs", *(f"unknown_outputs_{case}" for case in RESET_CASES)],
                      "the reset test", simulation / "reset.log")
    command = [sys.executable, "benches/logic/run.py", "--netlist", str(netlist), "--jobs", "2"]
    if options.only:
        command += ["--only", *options.only]
    logic = run_bench(command, ["cases", "failures", "listed_misses"], "the logic bench",
                      simulation / "logic.log")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"# setup slack from the {setup_corner} corner")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    print(f"# hold slack from the {hold_corner} corner")
    print(f"route_violations = {violations}")
    print(f"routed_logic_cases = {logic['cases']}")
    print(f"routed_logic_failures = {logic['failures']}")
    print(f"routed_logic_listed_misses = {logic['listed_misses']}")
    print(f"routed_reset_unknown_outputs = {reset['unknown_outputs']}")
    print("# reset cases: " + ", ".join(f"{case} {reset['unknown_outputs_' + case]}" for case in RESET_CASES))
    print(f"# {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} CPU s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ReportError as error:
        print(f"bench.py: {error}", file=sys.stderr)
        sys.exit(1)
