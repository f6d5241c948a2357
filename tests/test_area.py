# ------------------------------------------------------------------------------
# test_area.py    device area estimate against known cells
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
TOOL  = ROOT / "tools" / "area.py"
CASES = ROOT / "tests" / "cases" / "area"

_spec = importlib.util.spec_from_file_location("area_tool", TOOL)
tool = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tool)

PNP_SIDE = 6.7     # um, kit layout of pnp_05v5_W3p40L3p40
BUF_1    = 1.38 * 2.72


@pytest.fixture(scope="module")
def kit():
    return tool.Kit(os.environ.get("PDK_ROOT"))


def read(name, kit):
    return tool.read_cells([CASES / name], kit)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_each_kind_known(kit):
    cell = read("known.spice", kit)["known"]
    assert cell.area["mos"] == pytest.approx(2.16 + 12.64 + 0.73, rel=1e-9)
    assert cell.area["res"] == pytest.approx(6.9 + 8.4, rel=1e-9)
    assert cell.area["mim"] == pytest.approx(600.0, rel=1e-9)
    assert cell.area["bjt"] == pytest.approx(2 * PNP_SIDE ** 2, rel=1e-6)
    assert cell.area["std"] == pytest.approx(BUF_1, rel=1e-6)
    assert cell.devices == {"mos": 4, "mim": 3, "res": 2, "bjt": 2, "std": 1}
    assert cell.wire_ff == pytest.approx(10.0)


def test_estimate_applies_each_factor(kit):
    cell = read("known.spice", kit)["known"]
    expected = (15.53 * 3.0 + 600 * 1.3 + 15.3 * 2.0 + 2 * PNP_SIDE ** 2 * 1.2 + BUF_1 * 1.25)
    assert cell.estimate == pytest.approx(expected, rel=1e-6)
    assert tool.FACTORS == {"mos": 3.0, "mim": 1.3, "res": 2.0, "bjt": 1.2, "std": 1.25}


def test_double_width_and_length_show(kit):
    base = read("mos_base.spice", kit)["mos_base"].area["mos"]
    wide = read("mos_double_w.spice", kit)["mos_double_w"].area["mos"]
    long = read("mos_double_l.spice", kit)["mos_double_l"].area["mos"]
    assert base == pytest.approx(1.58, rel=1e-9)
    assert wide == pytest.approx(2 * base, rel=1e-9)
    assert long == pytest.approx(2.58, rel=1e-9)


def test_kit_unit_suffix(kit):
    cell = read("suffix.spice", kit)["suffix"]
    assert cell.area["mos"] == pytest.approx(0.65 * (0.15 + 2 * 0.29), rel=1e-9)


def test_hierarchy_counts_each_instance(kit):
    cells = read("hierarchy.spice", kit)
    total = tool.totals(cells, "top")
    assert total["mos"] == pytest.approx(2 * 1.58, rel=1e-9)
    assert total["mim"] == pytest.approx(100.0, rel=1e-9)
    assert total["std"] == pytest.approx(BUF_1, rel=1e-6)
    assert tool.device_count(cells, "top") == 4


def test_mos_factor_covers_kit_logic_cells(kit, tmp_path):
    """The kit's packed logic cells bound the MOS factor from below."""
    netlist = Path(kit.library) / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = netlist.read_text()
    ratios = []
    for name in ("inv_1", "inv_2", "buf_1", "buf_2", "nand2_1"):
        full = f"sky130_fd_sc_hd__{name}"
        block = re.search(rf"^\.subckt {full} .*?^\.ends", text, re.M | re.S).group(0)
        path = tmp_path / f"{name}.spice"
        path.write_text(block + "\n")
        active = tool.read_cells([path], kit)[full].area["mos"]
        ratios.append(kit.standard_cell(full, name) / active)
    assert 1.4 < min(ratios) and max(ratios) < 3.3
    assert tool.FACTORS["mos"] >= 0.9 * max(ratios)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled_number.spice",   "not a number"),
    ("missing_length.spice",   "no l"),
    ("unknown_model.spice",    "no area rule for model"),
    ("unknown_cell.spice",     "not in the kit"),
    ("count_disagree.spice",   "disagree"),
    ("wrong_nodes.spice",      "needs 4 nodes"),
    ("resistor_element.spice", "no area rule for element"),
    ("outside.spice",          "outside a subcircuit"),
    ("no_ends.spice",          "no .ends"),
    ("recursive.spice",        "instantiates itself"),
    ("control_line.spice",     "control line"),
])
def test_bad_cell_fails(kit, name, message):
    with pytest.raises(tool.AreaError, match=re.escape(message)):
        cells = read(name, kit)
        for cell in cells:
            tool.totals(cells, cell)


def test_missing_file_fails(kit):
    with pytest.raises(tool.AreaError, match="cannot read"):
        read("absent.spice", kit)


def test_missing_kit_fails():
    with pytest.raises(tool.AreaError, match="no such kit"):
        tool.Kit("/nonexistent/nokit")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_known_row():
    result = run(str(CASES / "hierarchy.spice"))
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("top with blocks"))
    fields = row.split()
    assert fields[3] == "4"
    assert float(fields[-2]) == pytest.approx(2 * 1.58 + 100 + BUF_1, abs=0.05)


def test_command_fails_without_table():
    result = run(str(CASES / "garbled_number.spice"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a number" in result.stderr
    result = run(str(CASES / "known.spice"), "--pdk-root", "/nonexistent/nokit")
    assert result.returncode == 1 and result.stdout == ""


def test_project_cells_all_read():
    result = run()
    assert result.returncode == 0, result.stderr
    names = {line.split()[0] for line in result.stdout.splitlines()[1:-1]}
    assert {"pump_dac", "vco", "loop_filter", "coufrac_core"} <= names
