#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_presets.py    stand-in fits of the loop bench from the core
# ------------------------------------------------------------------------------
"""Measure the preset band's tuning curve and the divider's delays in coufrac_core.

The loop bench's settling run replaces the oscillator and the divider by
stand-ins, which the bench fits in the same run, at its corner, from decks
that this module writes and reads (benches/loop.py, fit_stand_ins). Each deck
holds vctrl at one point about the preset lock voltage and runs the whole
core with every load it has in the loop, and the bench reads the tap
frequency, the delays from a tap edge to fb and to pre, and tap's 10 to 90%
edges. By hand, the same decks run with the model sections that signoff
loads at the corner and print the fit:

    python3 tools/loop_presets.py --corner tt --band 10 --vctrl 0.936 --out build/presets/tt
"""

import argparse
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import residual  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CORNERS   = loop.CORNERS
COMBINED  = loop.KIT / "libs.tech/combined"
RATIO     = 19
TARGET    = 760.04e6                 # 40 MHz times 19 + 1/1024
RUN_NS    = 70.0
SKIP_NS   = 20.0                     # bias start and ring start-up
STEPS     = 50                       # time steps a VCO cycle at most, as in the lock run
SPAN_V    = 0.1                      # fit points below and above the preset lock voltage


# Model sections of each corner, as signoff loads them: transistor process,
# then resistor and capacitor corners. tt is the kit's own typical library.
SECTIONS = {
    "tt": ("tt", "nom",  "nom",  "res_typical__cap_typical"),
    "ss": ("ss", "high", "high", "res_high__cap_high"),
    "ff": ("ff", "low",  "low",  "res_low__cap_low"),
}


def model_header(corner):
    """Model lines of the corner, the same files in the same order as signoff's header."""
    process, res, cap, rescap = SECTIONS[corner]
    models = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
    return [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
        *[f".include {COMBINED}/continuous/models_{name}.spice" for name in models],
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
    ]


def tie_nets(band, icp_code, trim_src, trim_snk):
    bits = lambda value, width: [(value >> i) & 1 for i in range(width)]  # noqa: E731
    values = ([("en", 1), ("hold", 0), ("dac_en", 0), ("sign", 0)]
              + [(f"icp{i}", b) for i, b in enumerate(bits(icp_code, 4))]
              + [(f"b{i}", b) for i, b in enumerate(bits(band, 4))]
              + [(f"th{i}", 0) for i in range(48)]
              + [(f"ts{i}", b) for i, b in enumerate(bits(trim_src, 6))]
              + [(f"tk{i}", b) for i, b in enumerate(bits(trim_snk, 6))]
              + [(f"p{i}", b) for i, b in enumerate(bits(RATIO, 5))])
    return {name: "tie_hi" if value else "tie_lo" for name, value in values}


def fit_points(vctrl_lock):
    """Control voltages of the fit: the preset lock voltage and SPAN_V either side."""
    return [vctrl_lock - SPAN_V, vctrl_lock, vctrl_lock + SPAN_V]


def hand_header(corner):
    """Deck header of a run by hand: signoff's model sections, the kit cells and the blocks."""
    vdd, temp = CORNERS[corner]
    return [*model_header(corner), f".temp {temp}", f".param vdd={vdd}", f".include {loop.STD_CELLS}",
            *[f".include {ROOT / 'cells' / (b + '.spice')}" for b in loop.BLOCKS]]


def deck(title, header, vdd, vctrl, ties, run_ns=RUN_NS):
    """The whole core with vctrl held, saving tap, fb and pre."""
    ports = loop.core_ports(ties)
    serializer = loop.serializer_load("clk_p") + loop.serializer_load("clk_n")
    step_ps = 1e12 / (TARGET * STEPS)
    return "\n".join([
        f"{title}, vctrl {vctrl:.4f} V",
        *header,
        f".include {ROOT / 'cells/coufrac_core.spice'}",
        ".option method=trap klu reltol=3e-3",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vref ref_in 0 0",
        # vctrl is held by the bench, as the filter holds it in lock
        f"vctl vctrl 0 {vctrl:.4f}",
        "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xcore " + ports,
        "+ coufrac_core",
        *serializer,
        ".ic v(xcore.xvco.ring_a1)=0",
        ".save v(xcore.tap) v(xcore.fb) v(xcore.pre)",
        f".tran {step_ps:.2f}p {run_ns:.0f}n 0 {step_ps:.2f}p",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        "wrdata waves.txt v(xcore.tap) v(xcore.fb) v(xcore.pre)",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def measure(folder, vdd):
    """Tap frequency over the settled part, and the tap-to-fb and tap-to-pre delays."""
    data = residual.read_wrdata(folder / "waves.txt", ["tap", "fb", "pre"])
    tap = residual.rising_edges(data["time"], data["tap"], vdd / 2, "tap")
    fb = residual.rising_edges(data["time"], data["fb"], vdd / 2, "fb")
    pre = residual.rising_edges(data["time"], data["pre"], vdd / 2, "pre")
    tap = tap[tap > SKIP_NS * 1e-9]
    if tap.size < 20:
        raise ValueError(f"{folder}: {tap.size} tap edges after {SKIP_NS} ns")
    frequency = (tap.size - 1) / (tap[-1] - tap[0])

    def delay(edges, name):
        edges = edges[(edges > tap[0]) & (edges < tap[-1])]
        if edges.size == 0:
            raise ValueError(f"{folder}: no {name} edge among the settled tap edges")
        launch = np.array([tap[tap < edge][-1] for edge in edges])
        return float(np.mean(edges - launch))

    return frequency, delay(fb, "fb"), delay(pre, "pre")


def tap_edges(folder, vdd):
    """Median 10 to 90% rise and 90 to 10% fall of tap over the settled part."""
    data = residual.read_wrdata(folder / "waves.txt", ["tap", "fb", "pre"])
    time, tap = data["time"], data["tap"]
    edges = []
    for rising, start, end in ((True, 0.1, 0.9), (False, 0.9, 0.1)):
        # a fall of tap through a level is a rise of -tap through -level
        sign = 1.0 if rising else -1.0
        first = residual.rising_edges(time, sign * tap, sign * start * vdd, "tap")
        last = residual.rising_edges(time, sign * tap, sign * end * vdd, "tap")
        first = first[first > SKIP_NS * 1e-9]
        after = np.searchsorted(last, first)
        kept = after < last.size
        if kept.sum() < 10:
            raise ValueError(f"{folder}: {kept.sum()} whole tap {'rises' if rising else 'falls'} "
                             f"after {SKIP_NS} ns")
        edges.append(float(np.median(last[after[kept]] - first[kept])))
    return edges[0], edges[1]


def read_point(folder, vdd):
    """Frequency, fb and pre delays and tap's rise and fall of one finished deck (s, Hz)."""
    return measure(folder, vdd) + tap_edges(folder, vdd)


def fit(points, results, target=TARGET):
    """Stand-in fit from the decks at points: curve, delays and edges at the lock voltage.

    results holds read_point's values for each point. The curve must rise
    and reach target, and the delays are the means over the points; tap's
    edges are interpolated at the voltage where the curve gives target.
    """
    points = np.asarray(points, dtype=float)
    if len(results) != points.size or points.size < 2 or np.any(np.diff(points) <= 0):
        raise ValueError(f"{len(results)} results for {points.size} rising fit points")
    values = np.asarray(results, dtype=float)
    if values.shape != (points.size, 5) or not np.isfinite(values).all():
        raise ValueError("each fit point needs five finite values")
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"the tuning curve does not rise: {np.round(frequency / 1e6, 2)} MHz")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"the curve spans {frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz "
                         f"from {points[0]:.3f} to {points[-1]:.3f} V, without {target / 1e6:.2f} MHz")
    lock = float(np.interp(target, frequency, points))
    return {"vco_vctrl": [float(v) for v in points], "vco_mhz": [float(f) / 1e6 for f in frequency],
            "fb_delay_ps": float(np.mean(values[:, 1])) * 1e12, "pre_delay_ps": float(np.mean(values[:, 2])) * 1e12,
            "tap_rise_ps": float(np.interp(lock, points, values[:, 3])) * 1e12,
            "tap_fall_ps": float(np.interp(lock, points, values[:, 4])) * 1e12,
            "vctrl_fit": lock}


def describe(result):
    """Lines that print a fit."""
    return [f"vco_vctrl    = [{', '.join(f'{v:.4f}' for v in result['vco_vctrl'])}]",
            f"vco_mhz      = [{', '.join(f'{f:.2f}' for f in result['vco_mhz'])}]",
            f"fb_delay_ps  = {result['fb_delay_ps']:.0f}",
            f"pre_delay_ps = {result['pre_delay_ps']:.0f}",
            f"tap_rise_ps  = {result['tap_rise_ps']:.0f}",
            f"tap_fall_ps  = {result['tap_fall_ps']:.0f}",
            f"vctrl at {TARGET / 1e6:.2f} MHz = {result['vctrl_fit']:.4f}"]


def run_point(folder, corner, vctrl, ties):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[corner][0]
    (folder / "core.sp").write_text(deck(f"coufrac core oscillator at {corner}", hand_header(corner), vdd, vctrl, ties))
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}; see {folder / 'ngspice.log'}")
    return read_point(folder, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--band", required=True, type=int)
    parser.add_argument("--vctrl", required=True, type=float, help="preset lock voltage")
    parser.add_argument("--icp-code", type=int, default=6)
    parser.add_argument("--trim-src", type=int, default=32)
    parser.add_argument("--trim-snk", type=int, default=32)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not 0 <= args.band <= 15:
        parser.error("--band must lie within 0 to 15")

    points = fit_points(args.vctrl)
    ties = tie_nets(args.band, args.icp_code, args.trim_src, args.trim_snk)
    out = args.out.resolve()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run_point(out / f"v{item[0]}", args.corner, item[1], ties),
                                enumerate(points)))
    try:
        result = fit(points, results)
    except ValueError as error:
        sys.exit(f"loop_presets: {error}")
    print(f"# fit of the core at {args.corner}, band {args.band}, ratio {RATIO} (schematic, tools/loop_presets.py)")
    print("\n".join(describe(result)))


if __name__ == "__main__":
    main()
