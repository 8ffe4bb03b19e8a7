"""Runs of the real-number model in Icarus Verilog"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "modulator_model.sv"
CONTROLLER = ROOT / "rtl" / "testctl.sv"
BENCHES = {
    "sine": (ROOT / "model" / "sine_tb.sv", MODEL),
    "selftest": (ROOT / "model" / "selftest_tb.sv", MODEL, CONTROLLER),
}
COUNTS = ("count_short", "count_low", "count_high")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(folder, log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"{' '.join(str(part) for part in command[:2])} failed, see {Path(folder, log)}")
    return done.stdout


def compile_bench(folder, bench):
    """Compile one of the model's testbenches into folder and return the image."""
    image = Path(folder).resolve() / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, BENCHES[bench])], folder, f"{bench}_compile.log")
    return image


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def figures(text):
    """Every 'name = number' line of a log."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


def sine_record(folder, parameters, cycles, warmup, tone_bin, amplitude, period_ns, name="bits"):
    """Bitstream of the model, +1/-1, for a coherent sine, with the integrator peaks."""
    image = compile_bench(folder, "sine")
    bits_path = Path(folder).resolve() / f"{name}.txt"
    settings = [f"+cycles={cycles}", f"+warmup={warmup}", f"+tone_bin={tone_bin}",
                f"+amplitude={amplitude:.9g}", f"+period_ns={period_ns:.9g}", f"+bits={bits_path}"]
    output = run(["vvp", "-n", str(image), *plusargs(parameters), *settings], folder, f"{name}.log")
    bits = read_bits(bits_path, cycles)
    peaks = figures(output)
    for peak in ("y1_peak", "y2_peak"):
        if peak not in peaks:
            raise ValueError(f"the sine record printed no {peak}")
    return bits, peaks


def read_bits(path, samples):
    """A file of one 0 or 1 a line as +1/-1, exactly samples long."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().split()
    if len(lines) != samples:
        raise ValueError(f"{path}: {len(lines)} bits where {samples} are expected")
    unknown = [line for line in lines if line not in ("0", "1")]
    if unknown:
        raise ValueError(f"{path}: {len(unknown)} lines are not 0 or 1, first '{unknown[0]}'")
    return np.where(np.array(lines) == "1", 1.0, -1.0)


def selftest(folder, parameters, vin):
    """Counts and pass flag of the model's self-test under the test controller."""
    image = compile_bench(folder, "selftest")
    output = run(["vvp", "-n", str(image), *plusargs(parameters), f"+vin={vin:.9g}"], folder, "selftest.log")
    found = figures(output)
    missing = [name for name in (*COUNTS, "pass") if name not in found]
    if missing:
        raise ValueError(f"the model self-test printed no {', '.join(missing)}")
    return {name: int(found[name]) for name in (*COUNTS, "pass")}
