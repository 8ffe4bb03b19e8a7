"""Self-test bench: transistor counts with the controller in d_cosim, then the model's counts at the same corner"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .bench import ROOT, SELFTEST_VIN, block_parameters, echoed, ngspice, render, write_parameters
from .simulate import COUNTS, progress, selftest

DECK = ROOT / "benches" / "testmode.sp"
RESULTS = (*COUNTS, "pass")


def transistor_counts(folder, header, netlist):
    """Counts and pass flag of the whole modulator on transistors."""
    text = render(DECK, header, netlist).replace("$ROOT", str(ROOT))
    started = time.monotonic()
    output = ngspice(folder, "testmode", text)
    progress(f"transistor self-test took {time.monotonic() - started:.0f} s")
    counts = {}
    for name in RESULTS:
        value = echoed(output, name)
        if value != int(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a count")
        counts[name] = int(value)
    return counts


def model_difference(transistor, model):
    """Largest difference between the two sets of counts."""
    missing = [name for name in COUNTS if name not in transistor or name not in model]
    if missing:
        raise ValueError(f"no {', '.join(missing)} to compare")
    return max(abs(transistor[name] - model[name]) for name in COUNTS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise ValueError("SIGNOFF_DIR is not a folder")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    progress(f"testmode bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")

    # Start the whole modulator first, because it takes half an hour, and find the
    # model's parameters and counts in a second process meanwhile.
    progress("running the whole modulator with the controller in d_cosim, about half an hour")
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(transistor_counts, folder, header, netlist)
        blocks = folder / "blocks"
        blocks.mkdir(exist_ok=True)
        parameters, _ = block_parameters(blocks)
        write_parameters(blocks, parameters)
        model = selftest(blocks, parameters, SELFTEST_VIN)
        progress("model counts: " + ", ".join(f"{name} {model[name]}" for name in RESULTS))
        transistor = transistor_run.result()

    for name in RESULTS:
        print(f"{name} = {transistor[name]}")
    for name in RESULTS:
        print(f"model_{name} = {model[name]}")
    print(f"model_diff = {model_difference(transistor, model)}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        progress(f"testmode: error: {error}")
        sys.exit(1)
