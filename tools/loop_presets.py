#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_presets.py    stand-in fits of the loop bench from the core
# ------------------------------------------------------------------------------
"""Measure the preset band's tuning curve and the divider's delays in coufrac_core.

The loop bench's settling run replaces the oscillator and the divider by
stand-ins. This script fits them to the transistor core at one corner: it
holds vctrl at five points across the window, runs the whole core with every
load it has in the loop, and reads the tap frequency, the delays from a tap
edge to fb and to pre, and tap's 10 to 90% edges. The models are those of
signoff's corner, with its resistor and capacitor sections. It prints the
lines of benches/loop_presets.toml for the corner; band, pump code and trims
are given on the command line.

    python3 tools/loop_presets.py --corner tt --band 10 --out build/presets/tt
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
STEP_PS   = 10.0
POINTS    = 5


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


def deck(corner, vctrl, ties):
    vdd, temp = CORNERS[corner]
    ports = loop.core_ports(ties)
    serializer = loop.serializer_load("clk_p") + loop.serializer_load("clk_n")
    return "\n".join([
        f"coufrac core oscillator at {corner}, vctrl {vctrl:.4f} V",
        *model_header(corner),
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {loop.STD_CELLS}",
        *[f".include {ROOT / 'cells' / (b + '.spice')}" for b in loop.BLOCKS],
        f".include {ROOT / 'cells/coufrac_core.spice'}",
        ".option method=trap klu reltol=3e-3",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vdd_ser vdd_ser 0 {vdd}",
        "vser_d ser_d 0 0",
        "vref ref_in 0 0",
        # vctrl is held by the bench, as the filter holds it in lock
        f"vctl vctrl 0 {vctrl:.4f}",
        "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xcore " + ports,
        "+ coufrac_core",
        *serializer,
        ".ic v(xcore.xvco.ring_a1)=0",
        ".save v(xcore.tap) v(xcore.fb) v(xcore.pre)",
        f".tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        "wrdata waves.txt v(xcore.tap) v(xcore.fb) v(xcore.pre)",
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


def run_point(folder, corner, vctrl, ties):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.sp").write_text(deck(corner, vctrl, ties))
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}; see {folder / 'ngspice.log'}")
    return measure(folder, CORNERS[corner][0]) + tap_edges(folder, CORNERS[corner][0])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--band", required=True, type=int)
    parser.add_argument("--icp-code", type=int, default=6)
    parser.add_argument("--trim-src", type=int, default=32)
    parser.add_argument("--trim-snk", type=int, default=32)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if not 0 <= args.band <= 15:
        parser.error("--band must lie within 0 to 15")

    vdd = CORNERS[args.corner][0]
    points = [0.5 + k * (vdd - 1.0) / (POINTS - 1) for k in range(POINTS)]
    ties = tie_nets(args.band, args.icp_code, args.trim_src, args.trim_snk)
    out = args.out.resolve()
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run_point(out / f"v{item[0]}", args.corner, item[1], ties),
                                enumerate(points)))

    frequency = np.array([r[0] for r in results])
    if np.any(np.diff(frequency) <= 0):
        sys.exit(f"loop_presets: the tuning curve does not rise: {frequency / 1e6}")
    if not frequency[0] <= TARGET <= frequency[-1]:
        sys.exit(f"loop_presets: band {args.band} spans {frequency[0] / 1e6:.1f} to "
                 f"{frequency[-1] / 1e6:.1f} MHz, without {TARGET / 1e6:.2f} MHz")
    lock = float(np.interp(TARGET, frequency, points))
    fb_delay = np.mean([r[1] for r in results])
    pre_delay = np.mean([r[2] for r in results])
    tap_rise = np.interp(lock, points, [r[3] for r in results])
    tap_fall = np.interp(lock, points, [r[4] for r in results])

    print(f"# written by tools/loop_presets.py at {args.corner}, band {args.band}, ratio {RATIO}")
    print(f"band         = {args.band}")
    print(f"vctrl_lock   = {lock:.3f}")
    print(f"icp_code     = {args.icp_code}")
    print(f"trim_src     = {args.trim_src}")
    print(f"trim_snk     = {args.trim_snk}")
    print("vco_vctrl    = [" + ", ".join(f"{v:.4f}" for v in points) + "]")
    print("vco_mhz      = [" + ", ".join(f"{f / 1e6:.1f}" for f in frequency) + "]")
    print(f"fb_delay_ps  = {fb_delay * 1e12:.0f}")
    print(f"pre_delay_ps = {pre_delay * 1e12:.0f}")
    print(f"tap_rise_ps  = {tap_rise * 1e12:.0f}")
    print(f"tap_fall_ps  = {tap_fall * 1e12:.0f}")


if __name__ == "__main__":
    main()
