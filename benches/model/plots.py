#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    tuning curves and phase noise plots of the model bench
# ------------------------------------------------------------------------------
"""Draws the datasheet plots from model bench runs:

    python3 benches/model/plots.py --curves build/model-bench/tt --noise build/model-bench/ss
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402


def tuning_curves(folder, path):
    params = budget.read_params(folder / "measured.txt")
    figure, axes = plt.subplots(figsize=(6.5, 4.2), dpi=90)
    for band in range(16):
        controls, f = budget.curve(params, band)
        axes.plot(controls, f / 1e6, marker=".", linewidth=1, label=str(band), color=plt.cm.viridis(band / 15))
    axes.axhspan(640, 800, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"tuning curves of the 16 bands, schematic, {folder.name}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2, title="band", title_fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--curves", type=pathlib.Path, required=True, help="run folder for the tuning curves")
    parser.add_argument("--noise", type=pathlib.Path, required=True, help="run folder for the phase noise")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    tuning_curves(args.curves, args.out / "tuning_curves.png")
    params = budget.load(args.noise)
    table = budget.read_icp_table(ROOT / "rtl/icp_table.svh")
    budget.plot(params, table, args.out / "phase_noise_by_source.png",
                f"phase noise by source at N = 19 + 1/1024, {args.noise.name} (model estimate)")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
