# ------------------------------------------------------------------------------
# test_icp_table.py    pump code table from measured Kvco
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "reset"))

import icp_table                   # noqa: E402
import icp_table_flat              # noqa: E402

CASES = ROOT / "tests" / "cases" / "icp_table"


def write_case(path, kvco, mid):
    path.write_text(f"kvco_mhz_per_v = {kvco}\nmid_mhz = {mid}\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_code_mapping():
    assert icp_table.icp_ua(0) == pytest.approx(31.25)
    assert icp_table.icp_ua(6) == pytest.approx(50.0)
    assert icp_table.icp_ua(15) == pytest.approx(78.125)


def test_flat_bands_take_code_six():
    # 50 uA x 300 MHz/V at 760 MHz (N = 19) is the nominal 15,000.
    table = icp_table.choose([300.0] * 16, [760.0] * 16)
    assert [code for code, _ in table] == [6] * 16
    assert all(abs(error) < 1e-3 for _, error in table)


def test_gain_twice_as_high_leaves_the_range():
    # 600 MHz/V needs 25 uA, below code 0, so the tool must refuse.
    with pytest.raises(ValueError, match="band 0"):
        icp_table.choose([600.0] * 16, [760.0] * 16)


def test_frequency_sets_ratio():
    # Kvco and N doubled together need the same current.
    table = icp_table.choose([600.0] * 16, [1520.0] * 16)
    assert [code for code, _ in table] == [6] * 16


def test_order_follows_band_both_ways():
    low, high = 230.0, 350.0
    rising = icp_table.choose([low] * 8 + [high] * 8, [760.0] * 16)
    falling = icp_table.choose([high] * 8 + [low] * 8, [760.0] * 16)
    rising_codes = [code for code, _ in rising]
    falling_codes = [code for code, _ in falling]
    assert rising_codes[0] > rising_codes[15]
    assert falling_codes == rising_codes[8:] + rising_codes[:8]
    # 15,000 / 230 = 65.2 uA is code 10.9, 15,000 / 350 = 42.9 uA is code 3.7
    assert rising_codes[0] == 11
    assert rising_codes[15] == 4


# ------------------------------------------------------------------------------
# Bandwidth estimate
# ------------------------------------------------------------------------------

MIDS = [500.0 + 40.0 * band for band in range(16)]     # band 7 at 780 MHz


def test_estimate_known_answer():
    # 50 uA x 11 kOhm x 300 MHz/V / (2 pi 19) x 44/47 x 1.54 = 1.993 MHz
    rows = icp_table.estimate([300.0] * 16, [760.0 - 40.0 * (7 - band) for band in range(16)],
                              [6] * 16, 0.55)
    band, code, start, stop, first, last = rows[0]
    assert (band, start, stop) == (4, 640.0, 660.0)
    assert first == pytest.approx(1.993 * 760 / 640, rel=2e-3)
    assert [row[0] for row in rows] == [4, 5, 6, 7, 8]


def test_estimate_scales_with_current_and_code():
    base = icp_table.estimate([300.0] * 16, MIDS, [6] * 16, 0.55)
    half = icp_table.estimate([300.0] * 16, MIDS, [6] * 16, 0.275)
    top = icp_table.estimate([300.0] * 16, MIDS, [15] * 16, 0.55)
    for row, low, high in zip(base, half, top):
        assert low[4] == pytest.approx(row[4] / 2)
        assert high[4] == pytest.approx(row[4] * 25 / 16)


def test_estimate_band_order_both_ways():
    # Bandwidth times f follows Kvco alone, so each order must come back.
    low, high = 250.0, 350.0
    kvco = [low] * 16
    kvco[4] = high
    first = {row[0]: row[4] * row[2] for row in icp_table.estimate(kvco, MIDS, [6] * 16, 0.55)}
    kvco[4], kvco[5] = low, high
    second = {row[0]: row[4] * row[2] for row in icp_table.estimate(kvco, MIDS, [6] * 16, 0.55)}
    assert first[4] / first[5] == pytest.approx(high / low)
    assert second[5] / second[4] == pytest.approx(high / low)


def test_end_bands_serve_to_their_reach():
    # Band 15 at 770 MHz and band 14 at 735 MHz: band search keeps band 15
    # from 752.5 MHz up, and it locks there up to its highest frequency.
    mids = [770.0 - 35.0 * (15 - band) for band in range(16)]
    low = [0.9 * mid for mid in mids]
    high = [1.1 * mid for mid in mids]
    band, code, start, stop, first, last = icp_table.estimate([300.0] * 16, mids, [6] * 16, 0.55, low, high)[-1]
    assert (band, start, stop) == (15, 752.5, 800.0)
    assert last == pytest.approx(1.993 * 760 / 800, rel=2e-3)
    high[15] = 790.0
    assert icp_table.estimate([300.0] * 16, mids, [6] * 16, 0.55, low, high)[-1][3] == 790.0
    # Without its reach the end band serves as far again as halfway to band 14.
    assert icp_table.estimate([300.0] * 16, mids, [6] * 16, 0.55)[-1][3] == pytest.approx(787.5)


def test_bottom_band_serves_down_to_its_reach():
    mids = [660.0 + 35.0 * band for band in range(16)]
    low = [0.9 * mid for mid in mids]
    high = [1.1 * mid for mid in mids]
    band, code, start, stop, first, last = icp_table.estimate([300.0] * 16, mids, [6] * 16, 0.55, low, high)[0]
    assert (band, start, stop) == (0, 640.0, 677.5)
    assert first == pytest.approx(1.993 * 760 / 640, rel=2e-3)
    low[0] = 650.0
    assert icp_table.estimate([300.0] * 16, mids, [6] * 16, 0.55, low, high)[0][2] == 650.0
    assert icp_table.estimate([300.0] * 16, mids, [6] * 16, 0.55)[0][2] == pytest.approx(642.5)


def test_estimate_refuses_bad_input():
    with pytest.raises(ValueError, match="not positive"):
        icp_table.estimate([300.0] * 16, MIDS, [6] * 16, 0.0)
    with pytest.raises(ValueError, match="no band"):
        icp_table.estimate([300.0] * 16, [100.0 + band for band in range(16)], [6] * 16, 0.55)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_key_fails(tmp_path):
    case = tmp_path / "case.toml"
    case.write_text("kvco_mhz_per_v = [" + ", ".join(["280.0"] * 16) + "]\n")
    with pytest.raises(ValueError, match="mid_mhz"):
        icp_table.load(case)


def test_short_list_fails(tmp_path):
    case = write_case(tmp_path / "case.toml", [280.0] * 15, [760.0] * 16)
    with pytest.raises(ValueError, match="16 values"):
        icp_table.load(case)


def test_garbled_value_fails(tmp_path):
    case = tmp_path / "case.toml"
    values = ", ".join(["280.0"] * 15 + ['"fast"'])
    case.write_text(f"kvco_mhz_per_v = [{values}]\nmid_mhz = [" + ", ".join(["760.0"] * 16) + "]\n")
    with pytest.raises(ValueError, match="not a number"):
        icp_table.load(case)


def test_negative_value_fails(tmp_path):
    case = write_case(tmp_path / "case.toml", [280.0] * 15 + [-280.0], [760.0] * 16)
    with pytest.raises(ValueError, match="positive"):
        icp_table.load(case)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "icp_table.py"),
                             str(tmp_path / "none.toml"), str(tmp_path / "out.svh")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.svh").exists()


# ------------------------------------------------------------------------------
# The committed table
# ------------------------------------------------------------------------------

def test_header_reads_back_band_zero_first():
    codes = list(range(16))
    text = icp_table.header(codes, "a case")
    assert icp_table_flat.codes(text) == codes


def test_committed_table_is_generated(tmp_path):
    output = tmp_path / "icp_table.svh"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "icp_table.py"),
                             "tests/cases/icp_table/vco_tt.toml", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (ROOT / "rtl" / "icp_table.svh").read_text()
