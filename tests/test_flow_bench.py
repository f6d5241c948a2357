# ------------------------------------------------------------------------------
# test_flow_bench.py    report parsers and netlist of the flow bench
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
           / bench.SIM_LIB)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_reports_give_known_slacks():
    assert bench.corner_slacks(case("corner_slow.rpt"), "slow") == (0.312, 0.187)
    assert bench.corner_slacks(case("corner_fast.rpt"), "fast") == (5.841, 0.093)


def test_worse_takes_each_kind_from_its_own_corner():
    setup = {"slow": 0.312, "fast": 5.841}
    hold = {"slow": 0.187, "fast": 0.093}
    assert bench.worse(setup) == (0.312, "slow")
    assert bench.worse(hold) == (0.093, "fast")


def test_worse_in_both_orders():
    assert bench.worse({"fast": -0.2, "slow": 0.1}) == (-0.2, "fast")
    assert bench.worse({"fast": 0.1, "slow": -0.2}) == (-0.2, "slow")


def test_missing_corner_fails():
    with pytest.raises(bench.ReportError, match="fast"):
        bench.worse({"slow": 0.3})


def test_report_of_the_other_corner_fails():
    with pytest.raises(bench.ReportError, match="names corners"):
        bench.corner_slacks(case("corner_slow.rpt"), "fast")


@pytest.mark.parametrize("name, message", [
    ("corner_garbled.rpt", "not a number"),
    ("corner_unconstrained.rpt", "not a number"),
    ("corner_no_derate.rpt", "derate"),
    ("corner_small_derate.rpt", "not 5%"),
    ("corner_no_hold.rpt", "0 worst min slack"),
    ("corner_unread.rpt", "parasitics"),
])
def test_unreadable_corner_reports_fail(name, message):
    with pytest.raises(bench.ReportError, match=message):
        bench.corner_slacks(case(name), "slow")


def test_missing_report_fails():
    with pytest.raises(bench.ReportError, match="no report"):
        bench.read(CASES / "corner_nokit.rpt")


# ------------------------------------------------------------------------------
# Routing and area
# ------------------------------------------------------------------------------

def test_route_violations_are_the_last_count():
    assert bench.route_violations(case("route_clean.log")) == 0
    assert bench.route_violations(case("route_left.log")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_garbled.log", "not a number"),
    ("route_unrouted.log", "unrouted"),
    ("final_report.log", "no violation count"),
])
def test_unreadable_route_logs_fail(name, message):
    with pytest.raises(bench.ReportError, match=message):
        bench.route_violations(case(name))


def test_design_area():
    assert bench.design_area(case("final_report.log")) == (52817.0, 51.0)
    with pytest.raises(bench.ReportError):
        bench.design_area(case("route_clean.log"))


def test_bench_figures_must_be_printed_once():
    assert bench.figures_of("failures = 0\nlisted_misses = 2\n", ["failures", "listed_misses"],
                            "x") == {"failures": 0, "listed_misses": 2}
    with pytest.raises(bench.ReportError):
        bench.figures_of("failures = 0\nfailures = 1\n", ["failures"], "x")
    with pytest.raises(bench.ReportError):
        bench.figures_of("failures = none\n", ["failures"], "x")
    with pytest.raises(bench.ReportError):
        bench.figures_of("", ["failures"], "x")


# ------------------------------------------------------------------------------
# Simulation netlist
# ------------------------------------------------------------------------------

def test_observed_nets_get_plain_names():
    text = "module coufrac_ctrl(a);\n  wire \\control.nearby ;\n  wire \\trim.trims_valid ;\n" \
           "  wire trims_kept;\nendmodule\n"
    out = bench.with_observed_nets(text)
    assert "  wire nearby = \\control.nearby ;\n" in out
    assert "  wire trims_valid = \\trim.trims_valid ;\n" in out
    assert "trims_kept = " not in out
    assert out.endswith("endmodule\n")


def test_missing_observed_net_fails():
    with pytest.raises(bench.ReportError, match="nearby"):
        bench.with_observed_nets("module coufrac_ctrl(a);\n  wire trims_valid;\n  wire trims_kept;\n"
                                 "endmodule\n")
    with pytest.raises(bench.ReportError, match="modules"):
        bench.with_observed_nets("module nokit(a);\nendmodule\nmodule coufrac_ctrl(a);\nendmodule\n")


TINY_BENCH = """
`timescale 1ns / 1ps
module tiny_tb;
  logic [3:0] in_vec = 4'b0000;
  wire  [4:0] out_vec;
  coufrac_ctrl dut (.in_vec(in_vec), .out_vec(out_vec));
  initial begin
    #1 in_vec[3] = 1;
    #1 $display("reset %b %b", out_vec, dut.nearby);
    in_vec[3] = 0; in_vec[2] = 1;
    #1 in_vec[0] = 1;
    #1 $display("rise %b", out_vec);
    #1 in_vec[0] = 0;
    #1 $display("fall %b", out_vec);
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("yosys") is None or shutil.which("iverilog") is None
                    or not LIBERTY.is_file(), reason="needs yosys, iverilog and the kit's Liberty")
def test_simulation_netlist_keeps_edges_and_resets(tmp_path):
    netlist = tmp_path / "tiny.v"
    bench.simulation_netlist(CASES / "tiny_routed.v", LIBERTY, netlist)
    (tmp_path / "tiny_tb.sv").write_text(TINY_BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tiny.vvp"), str(tmp_path / "tiny_tb.sv"),
                    str(netlist)], check=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "tiny.vvp")], capture_output=True, text=True,
                         check=True)
    # out_vec is {LO, HI, preset flop, falling flop, rising flop}
    assert ran.stdout.split("\n")[:3] == ["reset 01100 0", "rise 01101", "fall 01111"]


def test_reset_test_refuses_a_missing_netlist(tmp_path):
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "reset" / "reset.py"), "--netlist",
                          str(tmp_path / "nokit.v")], capture_output=True, text=True)
    assert ran.returncode != 0 and "no netlist" in ran.stderr
