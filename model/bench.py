"""Model bench: block parameters at the corner, then the model's SNDR and self-test"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.bitstream import sndr_db
from measure.noisebench import corner_estimate
from measure.post import parameter, supply
from measure.wrdata import only_vector, read_wrdata, vector

from . import extract
from .simulate import COUNTS, progress, selftest, sine_record

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CLOCK_HZ = 512e3
OSR = 128
RECORD = 65536
WARMUP = 1024
TONE_BIN = 79
LEVEL_DBFS = -6.0
SELFTEST_VIN = 0.1
SEEDS = tuple(range(1, 9))
STEP_STARTS = (0.2e-6, 3.0e-6, 6.0e-6)
SETTLE_START = 0.2e-6
FAILURES = re.compile(r"(?m)^\s*(Error|ERROR)\b|failed!|[Tt]imestep too small|simulation\(s\) aborted")


def subcircuits(text):
    """Names of the subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def subcircuit_text(text, name):
    """The lines of one subcircuit of a netlist, from .subckt to .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not found:
        raise ValueError(f"the netlist defines no subcircuit {name}")
    return found[0]


def render(deck, header, netlist):
    """A bench deck with the corner header and cells after its title, and its includes made absolute.

    An include whose subcircuits all come with the cells of the netlist is left out,
    as signoff leaves out a plain deck's own copies of the cells, so that a drawn
    block runs as its extraction.
    """
    given = subcircuits(Path(netlist).read_text())
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found and not Path(found[1]).is_absolute():
            path = (Path(deck).parent / found[1]).resolve()
            defined = subcircuits(path.read_text()) if path.is_file() else set()
            if defined and defined <= given:
                line = f"* {found[1]}: from the cells of the netlist"
            else:
                line = f".include {path}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def ngspice(folder, name, text):
    """Run one deck in folder and return its output, failing on any ngspice error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    progress(f"running {path}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0 or FAILURES.search(output):
        raise ValueError(f"ngspice failed on {name}.sp, see {Path(folder) / f'{name}.log'}")
    return output


def echoed(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
    if not found:
        raise ValueError(f"{name} was not printed")
    return extract.spice_number(found[-1])


def capacitances(folder, header, sizes):
    """Capacitance of every distinct cap_cmim size at this corner, from an AC run."""
    distinct = sorted({size for sides in sizes.values() for side in sides for size in side})
    lines = ["mimcapdelta model parameters: capacitor units", f".include {header}"]
    for index, (width, length) in enumerate(distinct):
        lines += [f"v{index} n{index} 0 dc 0 ac 1", f"x{index} n{index} 0 cap_cmim w={width:.6g} l={length:.6g}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(distinct)):
        lines += [f"let c{index} = mag(i(v{index})) / (2 * pi * 1e6)", f'echo "c{index} = $&c{index}"']
    lines += [".endc", ".end"]
    output = ngspice(folder, "capacitors", "\n".join(lines) + "\n")
    return {size: echoed(output, f"c{index}") for index, size in enumerate(distinct)}


def block_parameters(folder):
    """Every model parameter at the corner that signoff sets, from block runs in folder."""
    folder = Path(folder)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd, temp = supply(), parameter("TEMP")
    vrefp, vrefn = parameter("VREFP"), parameter("VREFN")

    # capacitors of this tree at this corner
    # integrator 1 as the netlist gives it (its extraction, since it is drawn), integrator 2 from its schematic
    first = subcircuit_text(Path(netlist).read_text(), "integrator1")
    second = (ROOT / "spice" / "integrator2.spice").read_text()
    sizes = extract.capacitor_sizes(first, second)
    units = capacitances(folder, header, sizes)
    capacitors = extract.role_capacitance(sizes, units)
    for role, value in capacitors.items():
        progress(f"{role}: {value * 1e15:.1f} fF")

    # settling time constants of both integrators with their p2 loads
    ngspice(folder, "step", render(DECKS / "step.sp", header, netlist))
    table = read_wrdata(folder / "ota_settle.txt")
    time = next(iter(table.values()))
    tau1, fit1 = extract.settling_time_constant(time, vector(table, "y1", "ota_settle.txt"), SETTLE_START)
    tau2, fit2 = extract.settling_time_constant(time, vector(table, "y2", "ota_settle.txt"), SETTLE_START)
    progress(f"integrator 1 settles with tau {tau1 * 1e9:.2f} ns (fit within {fit1:.1%})")
    progress(f"integrator 2 settles with tau {tau2 * 1e9:.2f} ns (fit within {fit2:.1%})")

    # DC gain, swing and slew into the p2 loads
    ngspice(folder, "slew", render(DECKS / "slew.sp", header, netlist))
    table = read_wrdata(folder / "ota1_dc.txt")
    gain1, swing1 = extract.gain_and_swing(next(iter(table.values())), only_vector(table, "ota1_dc.txt"))
    table = read_wrdata(folder / "ota2_dc.txt")
    gain2, swing2 = extract.gain_and_swing(next(iter(table.values())), only_vector(table, "ota2_dc.txt"))
    table = read_wrdata(folder / "ota_step.txt")
    time = next(iter(table.values()))
    slew1 = extract.slew_rate(time, vector(table, "y1", "ota_step.txt"), STEP_STARTS)
    slew2 = extract.slew_rate(time, vector(table, "y2", "ota_step.txt"), STEP_STARTS)

    # comparator
    ngspice(folder, "comparator", render(DECKS / "comparator.sp", header, netlist))
    table = read_wrdata(folder / "comparator.txt")
    offset, hysteresis, delay = extract.comparator_trips(
        next(iter(table.values())), vector(table, "vin", "comparator.txt"), vector(table, "clk", "comparator.txt"),
        vector(table, "d", "comparator.txt"), vdd)

    # noise estimate at the corner temperature
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)
    estimate, _, _, _ = corner_estimate(noise_folder, header, netlist, temp)
    progress(f"noise estimate at {temp:g} C: {estimate.total_uvrms:.2f} uVrms in band "
             f"(switches {estimate.switch_uvrms:.2f}, OTA {estimate.ota_uvrms:.2f})")

    return {
        "vrefp": vrefp,
        "vrefn": vrefn,
        "cs1_unit0_ff": capacitors["cs1_unit0"] * 1e15,
        "cs1_others_ff": capacitors["cs1_others"] * 1e15,
        "cint1_ff": capacitors["cint1"] * 1e15,
        "cvg1_ff": extract.wire_load(first, {"vgp": "y1p", "vgn": "y1n"}) * 1e15,
        "cs2_ff": capacitors["cs2"] * 1e15,
        "cdac2_ff": capacitors["cdac2"] * 1e15,
        "cint2_ff": capacitors["cint2"] * 1e15,
        "cvg2_ff": extract.wire_load(second, {"vgp": "y2p", "vgn": "y2n"}) * 1e15,
        "gain1": gain1,
        "tau1_ns": tau1 * 1e9,
        "slew1_v_per_us": slew1 * 1e-6,
        "swing1": swing1,
        "gain2": gain2,
        "tau2_ns": tau2 * 1e9,
        "slew2_v_per_us": slew2 * 1e-6,
        "swing2": swing2,
        "comparator_offset": offset,
        "comparator_hysteresis": hysteresis,
        "decision_delay_ns": delay * 1e9,
        "noise_rms": extract.noise_per_sample(estimate.total_uvrms * 1e-6, OSR),
    }, estimate


def write_parameters(folder, parameters):
    path = Path(folder) / "model_parameters.txt"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    progress(f"wrote {path}")
    return path


def read_parameters(path):
    """A parameter file that the bench wrote, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            raise ValueError(f"{path}:{number}: cannot read '{line}'")
        value = float(found[2])
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {found[1]} is not finite")
        parameters[found[1]] = value
    if not parameters:
        raise ValueError(f"{path}: no parameters")
    return parameters


def model_sndr(folder, parameters, level_dbfs=LEVEL_DBFS, osr=OSR, name="bits", seeds=SEEDS):
    """SNDR of the model over the band fs / (2 osr) for a coherent sine at level_dbfs.

    One record of 65536 cycles scatters by about 2 dB with the noise seed, so the
    noise-to-signal ratios of the records with the given seeds are averaged.
    Returns the SNDR, the spread of the single records and the largest peaks.
    """
    full_scale = parameters["vrefp"] - parameters["vrefn"]
    amplitude = full_scale * 10 ** (level_dbfs / 20)

    # keep the band at 2 kHz, so the clock and the p2 time scale with the OSR
    scale = osr / OSR
    results, peaks = [], {"y1_peak": 0.0, "y2_peak": 0.0}
    for seed in seeds:
        run = dict(parameters, integration_ns=900.0 / scale, seed=seed)
        bits, record_peaks = sine_record(folder, run, RECORD, WARMUP, TONE_BIN, amplitude, 1e9 / (CLOCK_HZ * scale), name)
        results.append(sndr_db(bits, TONE_BIN, osr))
        peaks = {key: max(value, record_peaks[key]) for key, value in peaks.items()}
    sndr = -10 * math.log10(sum(10 ** (-result / 10) for result in results) / len(results))
    return sndr, (min(results), max(results)), peaks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise ValueError("SIGNOFF_DIR is not a folder")
    progress(f"model bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")

    parameters, estimate = block_parameters(folder)
    write_parameters(folder, parameters)

    # SNDR over the long record
    progress(f"running the model over {len(SEEDS)} records of {RECORD} cycles at {LEVEL_DBFS:g} dBFS, bin {TONE_BIN}")
    sndr, spread, peaks = model_sndr(folder, parameters)
    progress(f"single records from {spread[0]:.2f} dB to {spread[1]:.2f} dB")

    # self-test counts
    counts = selftest(folder, parameters, SELFTEST_VIN)

    figures = {"sndr_db": sndr, "sndr_least_db": spread[0], "sndr_most_db": spread[1], **peaks,
               "noise_uvrms": estimate.total_uvrms}
    figures.update({name: parameters[name] for name in ("gain1", "tau1_ns", "slew1_v_per_us", "swing1", "gain2",
                                                         "tau2_ns", "slew2_v_per_us", "swing2")})
    figures["comparator_offset_uv"] = parameters["comparator_offset"] * 1e6
    figures["comparator_hysteresis_uv"] = parameters["comparator_hysteresis"] * 1e6
    figures.update({f"model_{name}": counts[name] for name in (*COUNTS, "pass")})
    progress("sndr_db comes from the model with block parameters from the schematic at this corner")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        progress(f"model: error: {error}")
        sys.exit(1)
