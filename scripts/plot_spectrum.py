"""Spectrum plot of a modulator record"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scripts.plots import save

BAND_HZ = 2e3


def main(source, target, title):
    source, target = Path(source), Path(target)
    if not title.strip():
        sys.exit("plot_spectrum: the plot needs a title naming its run and source")
    if not source.is_file():
        sys.exit(f"plot_spectrum: no spectrum at {source}")
    data = np.loadtxt(source, delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 16:
        sys.exit(f"plot_spectrum: {source} does not hold frequency and level columns")
    print(f"plot_spectrum: {len(data)} bins from {source}", file=sys.stderr)

    # plot above DC on a log axis, with the signal band marked
    frequency, level = data[1:, 0], data[1:, 1]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(frequency, level, linewidth=0.7)
    axes.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS, Hann window)")
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, axes, title, target, 90, "plot_spectrum")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m scripts.plot_spectrum SPECTRUM_CSV PNG TITLE")
    main(*sys.argv[1:])
