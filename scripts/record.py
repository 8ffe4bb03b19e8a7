"""Resume and finish the 4096-cycle modulator record"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import only_vector, read_wrdata

START_S = 63.96484375e-6
PERIOD_S = 1.953125e-6
PART_CYCLES = 512
PARTS = 8


def progress(message):
    print(f"record: {message}", file=sys.stderr, flush=True)


def part_written(folder):
    """The last part that the record wrote, from its part.txt."""
    path = folder / "part.txt"
    if not path.is_file():
        raise ValueError(f"{path}: no part written yet, so nothing to resume")
    match = re.search(r"part\s*=\s*([0-9.e+]+)", path.read_text())
    if not match:
        raise ValueError(f"{path}: no part number")
    part = int(float(match.group(1)))
    if not 1 <= part < PARTS:
        raise ValueError(f"{path}: part {part} is not between 1 and {PARTS - 1}")
    return part


def resume_commands(part):
    """ngspice commands that load the snapshot after `part` and run the rest of the record."""
    bits = f"bits_from_{part}.txt"
    lines = [
        "set num_threads=1",
        "snload resume.sp record.snap",
        "set wr_vecnames",
        "set wr_singlescale",
        f"let start = {START_S!r}",
        f"let part = {part}",
        "delete all",
    ]

    # run each remaining part, writing the bits and a snapshot after it
    for next_part in range(part + 1, PARTS):
        until = START_S + next_part * PART_CYCLES * PERIOD_S
        lines += [
            f"stop when time > {until!r}",
            "resume",
            "let reached = time[length(time) - 1]",
            f"if reached < {until - PERIOD_S!r}",
            f'  echo "record: error, the run stopped at $&reached s before part {next_part} ended"',
            "  quit 1",
            "end",
            "set record_plot = $curplot",
            "linearize v(dout)",
            f"wrdata {bits} v(dout)",
            "setplot $record_plot",
            "snsave record.snap",
            f"let part = {next_part}",
            "print part > part.txt",
            f'echo "record: part {next_part} of {PARTS} written"',
            "delete all",
        ]
    end = START_S + PARTS * PART_CYCLES * PERIOD_S - PERIOD_S
    lines += [
        "resume",
        "let reached = time[length(time) - 1]",
        f"if reached < {end!r}",
        '  echo "record: error, the run stopped at $&reached s in the last part"',
        "  quit 1",
        "end",
        "linearize v(dout)",
        f"wrdata {bits} v(dout)",
        "quit",
    ]
    return "\n".join(lines) + "\n"


def resume(folder):
    part = part_written(folder)
    progress(f"resuming {folder} after part {part} of {PARTS}")

    # snload runs a deck's control block, so load the netlist without it
    deck = (folder / "run.sp").read_text()
    netlist = re.sub(r"^\.control$.*?^\.endc$", "", deck, flags=re.M | re.S)
    if netlist == deck:
        raise ValueError(f"{folder}/run.sp: no control block found")
    (folder / "resume.sp").write_text(netlist)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent.parent.parent / "spice"))
    log_path = folder / f"resume_{part}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(
            ["ngspice", "-p"], cwd=folder, input=resume_commands(part), text=True, env=environment,
            stdout=log_file, stderr=subprocess.STDOUT,
        )
    log = log_path.read_text()
    if result.returncode != 0 or re.search(r"too small|aborted|^Error", log, re.M):
        raise ValueError(f"{folder}/resume_{part}.log: the resumed run failed")


def merge(folder):
    """Join the bits of the first run and of every resumed run into bits.txt.

    linearize writes a sample for every cycle of the record, also past the end of
    a run that was cut short, so each sample is taken from the latest run that
    had started before it, and the last run must have reached the end.
    """
    samples = PARTS * PART_CYCLES
    times = START_S + PERIOD_S * np.arange(samples)
    bits = np.full(samples, np.nan)
    sources = sorted(folder.glob("bits_from_*.txt"), key=lambda path: int(path.stem.split("_")[-1]))
    if not sources:
        raise ValueError(f"{folder}: no bits_from_*.txt")

    # take each sample from the latest run that had started before it
    for path in sources:
        first = int(path.stem.split("_")[-1])
        table = read_wrdata(path)
        time = next(iter(table.values()))
        level = only_vector(table, path)
        valid = times > START_S + first * PART_CYCLES * PERIOD_S - 0.5 * PERIOD_S
        bits[valid] = np.interp(times[valid], time, level)
    if np.any(np.isnan(bits)):
        raise ValueError(f"{folder}: {int(np.isnan(bits).sum())} samples are in no run's bits")

    # write as wrdata does
    lines = [f" {'time':<16}{'v(dout)':<16}"]
    lines += [f"{time: .10e} {level: .10e} " for time, level in zip(times, bits)]
    (folder / "bits.txt").write_text("\n".join(lines) + "\n")
    progress(f"wrote {folder / 'bits.txt'} from {', '.join(path.name for path in sources)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/record.py", description=__doc__)
    parser.add_argument("folder", type=Path, help="the record's run folder, which holds run.sp and record.snap")
    arguments = parser.parse_args(argv)
    try:
        resume(arguments.folder.resolve())
        merge(arguments.folder.resolve())
    except (ValueError, OSError) as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
