"""Waveform plot of a modulator run"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.post import MODULATOR_STATE_LEAD_S
from measure.transient import crossing_times
from measure.wrdata import read_wrdata, vector
from scripts.plots import save

TRACES = [("dout", "dout (V)"), ("y1", "y1 (V, differential)"), ("y2", "y2 (V, differential)")]


def main(source, target, title):
    source, target = Path(source), Path(target)
    if not title.strip():
        sys.exit("plot_waveform: the plot needs a title naming its run and source")
    try:
        table = read_wrdata(source)
        time = next(iter(table.values()))
        traces = [(vector(table, name, source), label) for name, label in TRACES]
        clock = vector(table, "clk", source)
    except ValueError as error:
        sys.exit(f"plot_waveform: {error}")
    print(f"plot_waveform: {time.size} points from {source}", file=sys.stderr)

    # mark the integrator states that the bench reads, at the end of each p2
    ends = crossing_times(time, clock, (clock.max() + clock.min()) / 2, rising=True) - MODULATOR_STATE_LEAD_S
    ends = ends[ends > time[0]]
    if ends.size == 0:
        sys.exit(f"plot_waveform: {source} holds no rising clk edge")

    # stack the bitstream over both integrator outputs
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7, 5.5), dpi=100)
    for index, (axis, (values, label)) in enumerate(zip(axes, traces)):
        axis.plot(time * 1e6, values, linewidth=0.6)
        if index > 0:
            axis.plot(ends * 1e6, np.interp(ends, time, values), ".", markersize=3, label="end of p2")
            axis.legend(fontsize=7, loc="upper right")
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    save(figure, axes[0], title, target, 100, "plot_waveform")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m scripts.plot_waveform WAVE_TXT PNG TITLE")
    main(*sys.argv[1:])
