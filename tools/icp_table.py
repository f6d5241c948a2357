#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# icp_table.py    pump code of each band from measured Kvco
# ------------------------------------------------------------------------------
"""Pump code table of coufrac from the typical vco bench, and the bandwidth
that a table leaves at a corner.

Each band gets the code whose Icp x Kvco / N lies nearest the nominal
15,000 uA.MHz/V at N = 19. That is a 1.3 MHz open-loop crossover with
R = 11 kOhm once C1/(C1 + C2) = 0.936 is counted (14,000 without it), so the
closed-loop bandwidth is 2.0 MHz at 1.54 times the crossover. N is
the band's own mid-window frequency over the 40 MHz reference, so a band that
the typical corner never locks in gets the Kvco/f of its own band, which is
what it keeps at the corners where it is used.

    python3 tools/icp_table.py tests/cases/icp_table/vco_tt.toml rtl/icp_table.svh

The estimate takes a corner's vco figures and the bias bench's Icp x R at
code 6 there, and gives the closed-loop bandwidth of every band that the loop
locks in between 640 and 800 MHz, at both ends of the span that band serves:

    python3 tools/icp_table.py --estimate tests/cases/icp_table/vco_ss.toml 0.5501
"""

import math
import sys
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

F_REF_MHZ             = 40.0
NOMINAL_N             = 19.0
NOMINAL_PRODUCT       = 15000.0       # Icp x Kvco in uA.MHz/V at N = 19
BASE_UNITS            = 10            # i_pd is (10 + code) units
UNIT_UA               = 12.5 / 16     # bias reference over its sixteen units
PUMP_GAIN             = 4             # pump_dac mirrors i_pd by 4
LIMIT                 = 0.15          # Icp x Kvco / N within 15% of nominal
C1_PF, C2_PF          = 44.0, 3.0     # loop filter capacitors
CLOSED_OVER_CROSSOVER = 1.54          # -3 dB bandwidth over crossover at 62 degrees
SPAN_MHZ              = (640.0, 800.0)
BANDS                 = 16
CODES                 = 16


def icp_ua(code):
    """Nominal pump current of a code."""
    return PUMP_GAIN * (BASE_UNITS + code) * UNIT_UA


def load(path, keys=("kvco_mhz_per_v", "mid_mhz")):
    """Per-band lists of a vco case, band 0 first."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    bands = {}
    for key in keys:
        if key not in data:
            raise ValueError(f"{path}: no {key}")
        values = data[key]
        if not isinstance(values, list) or len(values) != BANDS:
            raise ValueError(f"{path}: {key} needs {BANDS} values, band 0 first")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path}: {key} holds {value!r}, not a number")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{path}: {key} holds {value}, not a positive value")
        bands[key] = [float(value) for value in values]
    return [bands[key] for key in keys]


def choose(kvco, mid):
    """Code and relative error of Icp x Kvco / N for each band."""
    nominal = NOMINAL_PRODUCT / NOMINAL_N
    table = []
    for band, (slope, frequency) in enumerate(zip(kvco, mid)):
        ratio = frequency / F_REF_MHZ
        errors = [icp_ua(code) * slope / ratio / nominal - 1 for code in range(CODES)]
        code = min(range(CODES), key=lambda c: abs(math.log(1 + errors[c])))
        if abs(errors[code]) > LIMIT:
            raise ValueError(f"band {band}: best code {code} leaves Icp x Kvco / N "
                             f"{100 * errors[code]:+.1f}% from nominal")
        table.append((code, errors[code]))
    return table


def table_codes(path):
    """Codes of a written icp_table.svh, band 0 first."""
    text = Path(path).read_text()
    start = text.index("'{") + 2
    body = text[start:text.index("}", start)]
    codes = [int(entry.strip().removeprefix("4'd")) for entry in body.split(",")]
    if len(codes) != BANDS or not all(0 <= code < CODES for code in codes):
        raise ValueError(f"{path}: not {BANDS} four-bit codes")
    return codes


def estimate(kvco, mid, codes, icp_r_code6, low=None, high=None):
    """Closed-loop bandwidth in MHz of each band that the loop locks in.

    Band search keeps the band whose frequency at vmid lies nearest the
    target, so a band serves from halfway to the band below to halfway to the
    band above, within 640 to 800 MHz. Band search keeps an end band for every
    target past it, so band 0 serves down to its lowest frequency in the
    window (low) and band 15 up to its highest (high); without those, as far
    again past its mid-window frequency as halfway to its neighbour. Returns
    (band, code, f_start, f_stop, bandwidth at f_start, at f_stop) with the
    band's Kvco and N = f / f_ref.
    """
    if not icp_r_code6 > 0:
        raise ValueError(f"Icp x R of {icp_r_code6} V is not positive")
    bottom = low[0] if low is not None else 1.5 * mid[0] - 0.5 * mid[1]
    top = high[-1] if high is not None else 1.5 * mid[-1] - 0.5 * mid[-2]
    rows = []
    for band in range(BANDS):
        below = (mid[band - 1] + mid[band]) / 2 if band > 0 else bottom
        above = (mid[band] + mid[band + 1]) / 2 if band < BANDS - 1 else top
        start = max(below, SPAN_MHZ[0])
        stop = min(above, SPAN_MHZ[1])
        if start >= stop:
            continue
        icp_r = icp_r_code6 * (BASE_UNITS + codes[band]) / (BASE_UNITS + 6)
        crossover = [icp_r * kvco[band] * 1e6 / (2 * math.pi * f / F_REF_MHZ)
                     * C1_PF / (C1_PF + C2_PF) for f in (start, stop)]
        rows.append((band, codes[band], start, stop,
                     CLOSED_OVER_CROSSOVER * crossover[0] / 1e6,
                     CLOSED_OVER_CROSSOVER * crossover[1] / 1e6))
    if not rows:
        raise ValueError("no band serves 640 to 800 MHz")
    return rows


def header(codes, source):
    """rtl/icp_table.svh with the codes, band 0 first."""
    rule = "// " + "-" * 77
    rows = [", ".join(f"4'd{code}" for code in codes[start:start + 8])
            for start in (0, 8)]
    return (f"{rule}\n"
            "// icp_table.svh    reset pump code of each band\n"
            f"{rule}\n"
            f"// Written by tools/icp_table.py from {source}.\n\n"
            "localparam logic [3:0] ICP_TABLE [16] = '{\n"
            f"  {rows[0]},\n"
            f"  {rows[1]}\n"
            "};\n")


def main(argv):
    if len(argv) in (4, 5) and argv[1] == "--estimate":
        kvco, mid, low, high = load(argv[2], ("kvco_mhz_per_v", "mid_mhz", "low_mhz", "high_mhz"))
        codes = table_codes(argv[4] if len(argv) == 5 else Path(__file__).parents[1] / "rtl" / "icp_table.svh")
        rows = estimate(kvco, mid, codes, float(argv[3]), low, high)
        for band, code, start, stop, first, last in rows:
            print(f"band {band:2d}  code {code:2d}  {start:6.1f} to {stop:6.1f} MHz  "
                  f"bandwidth {first:4.2f} to {last:4.2f} MHz")
        every = [value for row in rows for value in row[4:]]
        print(f"bandwidth_mhz = {min(every):.3f}")
        print(f"bandwidth_mhz = {max(every):.3f}")
        return 0
    if len(argv) != 3:
        print("usage: icp_table.py VCO_CASE.toml OUTPUT.svh\n"
              "       icp_table.py --estimate VCO_CASE.toml ICP_R_V [TABLE.svh]", file=sys.stderr)
        return 2
    kvco, mid = load(argv[1])
    table = choose(kvco, mid)
    Path(argv[2]).write_text(header([code for code, _ in table], argv[1]))
    for band, (code, error) in enumerate(table):
        print(f"band {band:2d}  code {code:2d}  Icp {icp_ua(code):5.1f} uA  "
              f"error {100 * error:+5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
