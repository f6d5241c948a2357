#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py    lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
"""Plot vctrl and the residual phase error of one loop run.

    python3 tools/plot_lock.py RUN_FOLDER OUTPUT.png
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import residual  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run = pathlib.Path(sys.argv[1])
    output = pathlib.Path(sys.argv[2])

    data = residual.read_wrdata(run / "edges.txt", ["ref", "fb", "vctrl", "tap", "c1"])
    table = np.loadtxt(run / "residual.txt", comments="#", ndmin=2)
    if table.shape[1] != 2 or len(table) == 0:
        sys.exit(f"{run / 'residual.txt'}: expected two columns of data")
    label = (run / "label.txt").read_text().strip() if (run / "label.txt").exists() else run.name

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    stride = max(1, len(data["time"]) // 20000)
    top.plot(data["time"][::stride] * 1e6, data["vctrl"][::stride], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    top.set_title(label, fontsize=9)

    bottom.plot(table[:, 0] * 1e-3, table[:, 1], marker=".", markersize=3, linewidth=0.6)
    bottom.axhspan(-75, 75, color="green", alpha=0.1)
    bottom.set_ylabel("residual (ps)")
    bottom.set_xlabel("time (us)")
    # The whole excursion, and never less than twice the band.
    reach = max(200.0, float(np.abs(table[:, 1]).max()) * 1.1)
    bottom.set_ylim(-reach, reach)
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
