"""Model SNDR against input level or OSR, from a parameter file of the model bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .bench import OSR, SEEDS, model_sndr, read_parameters
from .simulate import progress

LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -16, -12, -10, -8, -6, -4, -3, -2, -1, 0)


def sweep(folder, parameters, levels, osr, seeds):
    rows = []
    for level in levels:
        sndr, spread, peaks = model_sndr(folder, parameters, level_dbfs=level, osr=osr, name="sweep_bits", seeds=seeds)
        progress(f"{level:6.1f} dBFS: SNDR {sndr:6.2f} dB ({spread[0]:.2f} to {spread[1]:.2f}), "
                 f"y1 peak {peaks['y1_peak']:.3f} V, y2 peak {peaks['y2_peak']:.3f} V")
        rows.append((level, sndr, peaks["y1_peak"], peaks["y2_peak"]))
    return np.array(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep", description="Run the model over input levels.")
    parser.add_argument("parameters", help="model_parameters.txt written by the model bench")
    parser.add_argument("output", help="CSV of level, SNDR and integrator peaks")
    parser.add_argument("--osr", type=int, default=OSR, help="oversampling ratio, the band staying at 2 kHz")
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS_DBFS, help="input levels in dBFS")
    parser.add_argument("--records", type=int, default=len(SEEDS), help="records a level, seeded 1 to N")
    arguments = parser.parse_args(argv)
    try:
        parameters = read_parameters(arguments.parameters)
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        progress(f"model at OSR {arguments.osr}, parameters from {arguments.parameters}")
        rows = sweep(output.parent, parameters, arguments.levels, arguments.osr, tuple(range(1, arguments.records + 1)))
    except ValueError as error:
        progress(f"sweep: error: {error}")
        return 1
    np.savetxt(output, rows, delimiter=",", fmt="%.6g", header="level_dbfs,sndr_db,y1_peak_v,y2_peak_v", comments="")
    progress(f"wrote {output}")
    best = int(np.argmax(rows[:, 1]))
    print(f"osr = {arguments.osr}")
    print(f"peak_sndr_db = {rows[best, 1]:.6g}")
    print(f"peak_level_dbfs = {rows[best, 0]:.6g}")
    for level, sndr, _, _ in rows:
        if level == -6:
            print(f"sndr_db = {sndr:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
