"""Test controller benches in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = "rtl/testctl.sv"
MODEL = "model/modulator_model.sv"
BENCHES = {
    "testctl_tb": "logic/testctl_tb.sv",
    "testctl_reset_tb": "logic/testctl_reset_tb.sv",
}

BENCH_SUMMARY = re.compile(r"summary failures=(\d+) checks=(\d+) cases=(\d+)")
BENCH_CASE = re.compile(r"case (\S+): (\d+) sequences, (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"summary unknown_outputs=(\d+) samples=(\d+) done=([01])")


class BenchError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def only_match(pattern, lines, what):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {what} lines in the log, not 1")
    return found[0]


def parse_bench(text):
    """Failure count of the self-checking bench, after checking that its log adds up."""
    lines = [line.strip() for line in text.splitlines()]
    summary = only_match(BENCH_SUMMARY, lines, "summary")
    failures, checks, cases = (int(group) for group in summary.groups())

    reports = [match for match in map(BENCH_CASE.fullmatch, lines) if match]
    names = [report.group(1) for report in reports]
    if len(reports) != cases or len(set(names)) != cases:
        raise BenchError(f"{len(reports)} case reports for {cases} cases")
    if sum(int(report.group(4)) for report in reports) != failures:
        raise BenchError("the case failures do not add up to the summary")
    if sum(int(report.group(3)) for report in reports) != checks:
        raise BenchError("the case checks do not add up to the summary")
    if checks == 0:
        raise BenchError("the bench made no checks")

    printed = sum(line.startswith("fail ") for line in lines)
    if printed != failures:
        raise BenchError(f"{printed} failures printed against {failures} in the summary")
    return failures


def parse_reset(text):
    """Unknown output bits of the reset test."""
    lines = [line.strip() for line in text.splitlines()]
    summary = only_match(RESET_SUMMARY, lines, "summary")
    unknown, samples, done = (int(group) for group in summary.groups())
    if samples == 0:
        raise BenchError("the reset test took no samples")

    printed = sum(line.startswith("unknown ") for line in lines)
    if printed != unknown:
        raise BenchError(f"{printed} unknown bits printed against {unknown} in the summary")
    if not done:
        progress("logic: note: the test that follows reset did not finish; its cycles were still sampled")
    return unknown


def run_bench(root, folder, top):
    """Compile one bench with the controller and the model, run it, and return its log."""
    sources = [str(root / CONTROLLER), str(root / MODEL), str(root / BENCHES[top])]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")

    program = folder / f"{top}.vvp"
    progress(f"compiling {top}")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *sources],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr.strip()}")

    progress(f"running {top}")
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp stopped with code {ran.returncode} on {top}")
    return log


def main(argv):
    if len(argv) > 2:
        progress("usage: python3 -m logic.bench [folder]")
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("logic: error: give a folder or set SIGNOFF_DIR")
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        log = run_bench(ROOT, folder, "testctl_tb")
        for line in log.splitlines():
            if line.startswith(("fail ", "summary ")) or BENCH_CASE.fullmatch(line.strip()):
                progress(line)
        failures = parse_bench(log)

        log = run_bench(ROOT, folder, "testctl_reset_tb")
        for line in log.splitlines():
            if line.startswith(("unknown ", "summary ")):
                progress(line)
        unknown = parse_reset(log)
    except (BenchError, OSError) as error:
        progress(f"logic: error: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
