"""Plot of the model's SNDR against input level"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scripts.plots import save

LIMIT_DB = 78
LEVEL_DBFS = -6


def main(source, target, title):
    source, target = Path(source), Path(target)
    if not title.strip():
        sys.exit("plot_sweep: the plot needs a title naming its run and source")
    if not source.is_file():
        sys.exit(f"plot_sweep: no sweep at {source}")
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 4 or len(data) < 3:
        sys.exit(f"plot_sweep: {source} does not hold level, SNDR and peak columns")
    print(f"plot_sweep: {len(data)} levels from {source}", file=sys.stderr)

    # plot SNDR with the limit at -6 dBFS marked
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(data[:, 0], data[:, 1], marker="o", markersize=3, linewidth=0.8)
    axes.plot([LEVEL_DBFS], [LIMIT_DB], marker="x", color="red", linestyle="none", label="limit at -6 dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR over 2 kHz (dB)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, linewidth=0.3)
    save(figure, axes, title, target, 75, "plot_sweep")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m model.plot_sweep SWEEP_CSV PNG TITLE")
    main(*sys.argv[1:])
