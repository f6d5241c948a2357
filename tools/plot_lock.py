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

    bottom.plot(table[:, 0] * 1e-3, table[:, 1], marker=".", markersize=3, linewidth=0.6, label="run")
    # the settling run's model from the same start, where the bench wrote it
    model_file = run / "settle_model.txt"
    if model_file.exists():
        model = np.loadtxt(model_file, comments="#", ndmin=2)
        if model.shape[1] != 3 or len(model) == 0:
            sys.exit(f"{model_file}: expected three columns of data")
        bottom.plot(model[:, 0] * 1e-3, model[:, 2], linewidth=0.8, label="model")
        bottom.legend(fontsize=8)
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
