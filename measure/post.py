"""Bench post-processing"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model.extract import spice_number

from .bitstream import bits_from_levels, error_pct, sndr_db, spectrum_dbfs, state_corrected_density
from .loop import phase_margin
from .transient import (charge_per_cycle, clock_to_output_delays, crossing_times, edge_time, settling_time,
                        time_to_band, times_before_edges, toggles_per_period)
from .wrdata import only_vector, read_wrdata, vector

CLOCK_HZ = 512e3
OSR = 128
MODULATOR_SAMPLES = 4096
SIGNAL_BIN = 5
DC_CYCLES_LEAST = 32
DC_SETTLE = 4
DC_LEVELS = {"low": -0.5, "high": 0.5}
DC_LEVEL_TOLERANCE = 0.01
# cap_cmim: 1.5 fF/um2 of area and 40 aF/um of edge at the typical corner
CMIM_AREA_F_M2 = 1.5e-3
CMIM_EDGE_F_M = 40e-12
PHASE_END_MARGIN_S = 5e-9
STARTUP_BAND_V = 0.02
STARTUP_PHASE_END_S = 30e-9
STARTUP_LAST_ENDS = 4
STARTUP_TAIL_BAND = 0.05
STARTUP_TAILS = {"ota1": ("integrator1", "xdut.xint1"), "ota2": ("ota", "xdut.xint2.xota")}
# An OTA whose tail ends below a fifth of its 5 uA or 1.25 uA has not started.
STARTUP_TAIL_LEAST_A = {"ota1": 1e-6, "ota2": 0.25e-6}
CHOP_FROM_S = 8 / CLOCK_HZ
CHOP_PERIODS_LEAST = 12
MODULATOR_TRANSITIONS_LEAST = 8
MODULATOR_CYCLES_LEAST = 32
# The loop's states are defined at the end of p2, so the integrators are read 20 ns
# before each rising clk edge, not in the middle of p2.
MODULATOR_STATE_LEAD_S = 20e-9
LOOPS = {"ota1": "ota1_dm", "ota1_cm": "ota1_cm", "ota2": "ota2_dm", "ota2_cm": "ota2_cm"}


def progress(message):
    print(message, file=sys.stderr, flush=True)


def load(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    table = read_wrdata(path)
    progress(f"read {path} ({len(next(iter(table.values())))} points)")
    return path, table


def read_bits(folder, name, samples, vdd):
    """Slice a sampled comparator output into +1/-1, checking count and spacing."""
    path, table = load(folder, name)
    time = next(iter(table.values()))
    volts = only_vector(table, path)
    if volts.size != samples:
        raise ValueError(f"{path}: {volts.size} samples where {samples} are expected")

    # check one sample per clock cycle
    spacing = np.diff(time)
    period = 1 / CLOCK_HZ
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise ValueError(f"{path}: samples are not spaced by one clock period ({period:.6g} s)")
    return bits_from_levels(volts, vdd)


def modulator(folder, vdd):
    """clk-to-dout delays, integrator peaks and the charge that each input pin takes in a clock cycle."""
    path, table = load(folder, "wave.txt")
    time = next(iter(table.values()))
    clock = vector(table, "clk", path)

    # delay of every dout transition from its rising clk edge
    delays = clock_to_output_delays(time, clock, vector(table, "dout", path), vdd / 2)
    if delays.size < MODULATOR_TRANSITIONS_LEAST:
        raise ValueError(f"{path}: {delays.size} dout transitions, fewer than {MODULATOR_TRANSITIONS_LEAST}")
    if np.any(delays >= 1 / CLOCK_HZ):
        raise ValueError(f"{path}: a dout transition lies a whole clock period or more after its clk edge")
    progress(f"{delays.size} dout transitions, {delays.min() * 1e9:.2f} ns to {delays.max() * 1e9:.2f} ns after clk")

    # rising clk edges, which bound each clock cycle
    edges = crossing_times(time, clock, vdd / 2, rising=True)
    if edges.size - 1 < MODULATOR_CYCLES_LEAST:
        raise ValueError(f"{path}: {max(edges.size - 1, 0)} whole clock cycles, fewer than {MODULATOR_CYCLES_LEAST}")

    # a decision holds dout for a whole clock period, so dout crosses half the supply at most once
    # a cycle; a cycle with more crossings holds a runt
    changes = crossing_times(time, vector(table, "dout", path), vdd / 2, rising=None)
    cycle = np.searchsorted(edges, changes[changes > edges[0]], side="right")
    runts = int(np.count_nonzero(np.bincount(cycle) > 1))
    progress(f"{runts} clock cycles in which dout crosses half the supply more than once")

    # integrator states at the end of p2, once a cycle
    ends = edges - MODULATOR_STATE_LEAD_S
    ends = ends[ends > time[0]]
    if ends.size < MODULATOR_CYCLES_LEAST:
        raise ValueError(f"{path}: {ends.size} ends of p2, fewer than {MODULATOR_CYCLES_LEAST}")
    states = {name: np.interp(ends, time, vector(table, name, path)) for name in ("y1", "y2", "y1high")}
    progress(f"integrators read at {ends.size} ends of p2, {MODULATOR_STATE_LEAD_S * 1e9:g} ns before clk rises")

    # input charge over each whole cycle between rising clk edges
    charges = np.concatenate([charge_per_cycle(time, vector(table, name, path), edges) for name in ("iinp", "iinn")])
    return {
        "y1_peak": np.max(np.abs(states["y1"])),
        "y2_peak": np.max(np.abs(states["y2"])),
        "y1_side_high": np.max(states["y1high"]),
        "clk_to_dout_least_ns": delays.min() * 1e9,
        "clk_to_dout_largest_ns": delays.max() * 1e9,
        "dout_transitions": delays.size,
        "dout_runts": runts,
        "input_charge_rms_fc": np.sqrt(np.mean(charges**2)) * 1e15,
        "input_charge_largest_fc": np.max(np.abs(charges)) * 1e15,
    }


def modulator_record(folder, vdd):
    bits = read_bits(folder, "bits.txt", MODULATOR_SAMPLES, vdd)
    sndr = sndr_db(bits, SIGNAL_BIN, OSR)

    # write the spectrum beside the bits
    frequency, level = spectrum_dbfs(bits, CLOCK_HZ)
    spectrum = Path(folder) / "spectrum.csv"
    np.savetxt(
        spectrum,
        np.column_stack([frequency, level]),
        delimiter=",",
        fmt="%.6g",
        header="frequency_hz,level_dbfs",
        comments="",
    )
    progress(f"wrote {spectrum}")
    return {"sndr_db": sndr}


def dc(folder, vdd):
    """Each level's input from its decisions, corrected by the first integrator's states at its ends.

    states.txt holds one sample a cycle at the end of p2: the decision of the cycle,
    y1, y2 and the differential input. Every cycle of a level after its first
    DC_SETTLE cycles is counted, and the state at the end of the cycle before the
    first counted one starts the record.
    """
    path, table = load(folder, "states.txt")
    time = next(iter(table.values()))
    check_one_per_cycle(path, time)
    bits = bits_from_levels(vector(table, "v(dout)", path), vdd)
    states = finite(vector(table, "y1", path), path, "y1")
    finite(vector(table, "y2", path), path, "y2")
    reference = parameter("VREFP") - parameter("VREFN")
    if not reference > 0:
        raise ValueError(f"reference {reference:g} V is not positive")
    gain = first_integrator_gain(Path(folder) / "cells.spice")
    progress(f"first integrator gain {gain:.5f} from the netlist, reference {reference:g} V")

    records = level_records(finite(vector(table, "vin", path), path, "vin") / reference, path)
    figures = {}
    for name, fraction in DC_LEVELS.items():
        start, end = records[name]
        count = bits[start + 1:end + 1]
        density = state_corrected_density(count, states[start], states[end], gain, reference)
        progress(f"{name}: {count.size} cycles, count {count.mean():+.6f}, corrected {density:+.6f} for {fraction:+.2f} FS")
        figures[f"error_{name}_pct"] = error_pct(density, fraction)
        figures[f"count_error_{name}_pct"] = error_pct(count.mean(), fraction)
        figures[f"cycles_{name}"] = count.size
    figures["error_pct"] = worst(figures[f"error_{name}_pct"] for name in DC_LEVELS)
    figures["integrator1_gain"] = gain
    return figures


def check_one_per_cycle(path, time):
    period = 1 / CLOCK_HZ
    if time.size < 2 or np.any(np.abs(np.diff(time) - period) > 0.01 * period):
        raise ValueError(f"{path}: samples are not spaced by one clock period ({period:.6g} s)")


def finite(values, path, name):
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: {name} holds values that are not finite")
    return values


def level_records(fractions, path):
    """(start state, last decision) sample indices of each level of DC_LEVELS in a record."""
    names = list(DC_LEVELS)
    levels = np.array(list(DC_LEVELS.values()))
    nearest = np.argmin(np.abs(fractions[:, None] - levels[None, :]), axis=1)
    stray = np.flatnonzero(np.abs(fractions - levels[nearest]) > DC_LEVEL_TOLERANCE)
    if stray.size:
        raise ValueError(f"{path}: input {fractions[stray[0]]:+.4f} FS at sample {stray[0]} is no level of {levels}")

    # split into runs of one level and drop each run's settling cycles
    changes = np.flatnonzero(np.diff(nearest)) + 1
    records = {}
    for first, last in zip(np.r_[0, changes], np.r_[changes, nearest.size] - 1):
        name = names[nearest[first]]
        if name in records:
            raise ValueError(f"{path}: level {name} comes back after another level")
        start = first + DC_SETTLE - 1
        if last - start < DC_CYCLES_LEAST:
            raise ValueError(f"{path}: {max(last - start, 0)} counted cycles at level {name}, fewer than {DC_CYCLES_LEAST}")
        records[name] = (start, last)
    missing = [name for name in names if name not in records]
    if missing:
        raise ValueError(f"{path}: no record at level {', '.join(missing)}")
    return records


def first_integrator_gain(cells):
    """Differential gain of integrator 1, sampling over integrating capacitance, from the simulated netlist.

    The MIM units count by area and edge, and an extraction adds its wire couplings:
    a bottom plate's coupling to a top plate moves charge with the sampled input,
    and an output's coupling to a virtual ground adds to the integrating capacitor.
    A coupling to the other side's node counts against the gain.
    """
    if not cells.is_file():
        raise ValueError(f"{cells}: no such file")
    text = cells.read_text()
    devices = subcircuit_devices(text, "integrator1")
    if devices is None:
        raise ValueError(f"{cells}: no subcircuit integrator1")
    couplings = mim_units(devices, cells) + wire_couplings(text)

    # sum the capacitance between two groups of nets
    def between(first, second):
        return sum(value for nets, value in couplings if len(nets) == 2 and nets & first and nets & second)

    bottoms = {"p": {"b0p", "b1p"}, "n": {"b0n", "b1n"}}
    sides = {"sampling p": between(bottoms["p"], {"tp"}), "sampling n": between(bottoms["n"], {"tn"}),
             "integrating p": between({"y1p"}, {"vgp"}), "integrating n": between({"y1n"}, {"vgn"})}
    missing = [name for name, value in sides.items() if not value > 0]
    if missing:
        raise ValueError(f"{cells}: no cap_cmim of integrator1 as its {', '.join(missing)} capacitor")
    sampling = (sides["sampling p"] - between(bottoms["n"], {"tp"})
                + sides["sampling n"] - between(bottoms["p"], {"tn"})) / 2
    integrating = (sides["integrating p"] - between({"y1n"}, {"vgp"})
                   + sides["integrating n"] - between({"y1p"}, {"vgn"})) / 2
    return sampling / integrating


def mim_units(devices, cells):
    """({net, net}, farads) of every cap_cmim instance of a subcircuit."""
    units = []
    for fields in devices.values():
        if len(fields) < 3 or fields[2] != "cap_cmim":
            continue
        keys = dict(field.split("=", 1) for field in fields[3:] if "=" in field)
        if "w" not in keys or "l" not in keys:
            raise ValueError(f"{cells}: a cap_cmim of integrator1 has no w or l")
        width, length = spice_number(keys["w"]), spice_number(keys["l"])
        units.append(({fields[0], fields[1]}, CMIM_AREA_F_M2 * width * length + CMIM_EDGE_F_M * 2 * (width + length)))
    return units


def wire_couplings(text):
    """({net, net}, farads) of every plain capacitor line of integrator 1 in a netlist."""
    found = []
    inside = False
    for line in text.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "integrator1"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0][0] == "c":
            if len(fields) < 4:
                raise ValueError(f"cannot read capacitor line '{line.strip()}'")
            found.append(({fields[1], fields[2]}, spice_number(fields[3])))
    return found


def worst(errors):
    return max(abs(error) for error in errors)


def settling(folder, vdd):
    """The step starts as p2d rises and is judged until just before p2 falls, when the top plates let go."""
    path, table = load(folder, "settle.txt")
    time = next(iter(table.values()))
    output = vector(table, "y1", path)

    # find the p2 phase
    start = edge_time(time, vector(table, "p2d", path), vdd / 2, rising=True)
    end = edge_time(time, vector(table, "p2", path), vdd / 2, rising=False, after=start)
    stop = end - PHASE_END_MARGIN_S
    progress(f"p2d rises at {start * 1e6:.4f} us, p2 falls at {end * 1e6:.4f} us")

    settle = settling_time(time, output, start, stop)
    return {"time_us": settle * 1e6}


def startup(folder, vdd):
    """Start-up from the release of rst_n: output common modes and tail currents at every phase end.

    Each figure is read STARTUP_PHASE_END_S before every clock edge, where the switch
    transients of the phase have died away. Start-up is complete once both output common
    modes stay within STARTUP_BAND_V of vcm and both tail currents stay within
    STARTUP_TAIL_BAND of their final values, the mean of the last two phase ends.
    """
    path, table = load(folder, "startup.txt")
    time = next(iter(table.values()))
    release = edge_time(time, vector(table, "rst_n", path), vdd / 2, rising=True)
    clock = vector(table, "clk", path)
    progress(f"rst_n rises at {release * 1e6:.4f} us")
    ends = times_before_edges(time, clock, vdd / 2, STARTUP_PHASE_END_S, release)
    if ends.size < 2 * STARTUP_LAST_ENDS:
        raise ValueError(f"{path}: only {ends.size} phase ends after rst_n rises")
    record = time[-1] - release
    target = parameter("VCM")
    delays = {}

    # judge both output common modes against vcm
    error = 0.0
    for name in ("cm1", "cm2"):
        samples = np.interp(ends, time, vector(table, name, path))
        delays[name] = settled_after(ends, samples, target, STARTUP_BAND_V, release)
        worst = np.max(np.abs(samples[-STARTUP_LAST_ENDS:] - target))
        error = max(error, worst)
        progress(f"{name} within {STARTUP_BAND_V * 1e3:g} mV of {target:g} V at phase ends after {describe(delays[name])}, last {STARTUP_LAST_ENDS} within {worst * 1e3:.2f} mV")

    # judge both tail currents against their final values
    cells = Path(folder) / "cells.spice"
    figures = {}
    for ota, (subcircuit, prefix) in STARTUP_TAILS.items():
        name, device = tail_vector(table, prefix, path)
        check_tail_device(cells, subcircuit, device)
        samples = np.interp(ends, time, table[name])
        final = float(np.mean(samples[-2:]))
        figures[f"{ota}_tail_ua"] = final * 1e6
        if final < STARTUP_TAIL_LEAST_A[ota]:
            progress(f"{ota} tail ({device}) ends at {final * 1e6:.4g} uA, below {STARTUP_TAIL_LEAST_A[ota] * 1e6:g} uA: it has not started")
            delays[ota] = None
            continue
        delays[ota] = settled_after(ends, samples, final, STARTUP_TAIL_BAND * final, release)
        progress(f"{ota} tail ({device}) within {STARTUP_TAIL_BAND:.0%} of {final * 1e6:.4g} uA at phase ends after {describe(delays[ota])}")

    # report a start-up that did not finish as the whole record
    if any(delay is None for delay in delays.values()):
        progress(f"start-up not complete within the record; time_us is the record's {record * 1e6:.4g} us after rst_n rises, a lower bound")
        settle = record
    else:
        settle = max(delays.values())
    return {"time_us": settle * 1e6, "cm_error_mv": error * 1e3, **figures}


def settled_after(ends, samples, target, band, release):
    """Time from release until the samples stay within band of target, or None if the last is outside."""
    if abs(samples[-1] - target) > band:
        return None
    return time_to_band(np.r_[release, ends], np.r_[samples[0], samples], target, band, release)


def describe(delay):
    return "never within the record" if delay is None else f"{delay * 1e6:.4f} us"


def tail_vector(table, prefix, path):
    """The saved drain current of one tail device, and that device's name."""
    pattern = re.compile(rf"^@n\.{re.escape(prefix)}\.(x[^.]+)\.nsg13_lv_nmos\[ids\]$")
    found = [(name, match.group(1)) for name in table if (match := pattern.match(name))]
    if len(found) != 1:
        raise ValueError(f"{path}: expected one saved drain current under {prefix}, found {len(found)}")
    return found[0]


def check_tail_device(cells, subcircuit, device):
    """Fail unless ``device`` of ``subcircuit`` in the netlist is an NMOS from a tail net to vss, gated by vbn.

    The extraction numbers its devices afresh whenever the layout changes, so the name
    that the deck saves must be checked against the netlist that was simulated.
    """
    if not cells.is_file():
        raise ValueError(f"{cells}: no such file")
    devices = subcircuit_devices(cells.read_text(), subcircuit)
    if devices is None:
        raise ValueError(f"{cells}: no subcircuit {subcircuit}")
    tails = sorted(name for name, fields in devices.items() if is_tail(fields))
    if device not in devices or not is_tail(devices[device]):
        raise ValueError(f"{cells}: {device} of {subcircuit} is not its tail device, which is {' or '.join(tails) or 'missing'}")
    progress(f"{device} of {subcircuit} is its tail device")


def subcircuit_devices(text, subcircuit):
    """Map lower-case instance names to their fields, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = None
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == subcircuit:
            devices = {}
        elif devices is not None and fields[0] == ".ends":
            return devices
        elif devices is not None and fields[0].startswith("x"):
            devices[fields[0]] = fields[1:]
    return devices


def is_tail(fields):
    if len(fields) < 5 or fields[4] != "sg13_lv_nmos":
        return False
    drain, gate, source, _ = fields[:4]
    return gate == "vbn" and {drain, source} in ({"vss", "tail"}, {"vss", "xota_tail"})


def accuracy(folder, vdd):
    """The chopper divider must toggle chop exactly once in every period of p1 once rst_n is high.

    chop changes within about a nanosecond of p1's rise, which at the fast corner put
    toggles on either side of p1's rising edges, so the periods are counted between
    falling edges of p1, far from the toggles.
    """
    path, table = load(folder, "chop.txt")
    time = next(iter(table.values()))
    p1, chop = vector(table, "xdut.p1", path), vector(table, "xdut.chop", path)
    counts = toggles_per_period(time, p1, chop, vdd / 2, CHOP_FROM_S, rising=False)
    if counts.size < CHOP_PERIODS_LEAST:
        raise ValueError(f"{path}: {counts.size} periods of p1 after {CHOP_FROM_S * 1e6:.4g} us, fewer than {CHOP_PERIODS_LEAST}")
    faults = int(np.count_nonzero(counts != 1))
    progress(f"chop toggles per period of p1: {' '.join(str(count) for count in counts)}")
    return {"chop_periods": counts.size, "chop_faults": faults}


def loops(folder, vdd):
    figures = {}
    for loop, name in LOOPS.items():
        path, table = load(folder, f"{name}.txt")
        frequency = next(iter(table.values()))
        unity, margin = phase_margin(frequency, only_vector(table, path, complex_data=True))
        figures[f"{loop}_pm_deg"] = margin
        figures[f"{loop}_ugf_mhz"] = unity / 1e6
    return figures


BENCHES = {"accuracy": accuracy, "modulator": modulator, "modulator_record": modulator_record, "dc": dc, "settling": settling, "startup": startup, "loops": loops}
NEEDS_SUPPLY = {"accuracy", "modulator", "modulator_record", "dc", "settling", "startup"}


def parameter(name):
    """A corner parameter that the sign-off tool passes as SIGNOFF_<NAME>."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if not text:
        raise ValueError(f"SIGNOFF_{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_{name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"SIGNOFF_{name} {value} is not finite")
    return value


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise ValueError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"SIGNOFF_VDD {vdd} is not a positive supply")
    return vdd


def run(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise ValueError(f"SIGNOFF_DIR {folder} is not a folder")
    vdd = supply() if bench in NEEDS_SUPPLY else None
    progress(f"{bench}: post-processing {folder}")
    return BENCHES[bench](folder, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description="Print the figures of one bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.bench)
    except ValueError as error:
        progress(f"{arguments.bench}: error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
