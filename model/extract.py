"""Model parameters from block simulations"""

import math
import re
from decimal import Decimal

import numpy as np

from measure.transient import crossing_times

# node pairs of each capacitor role, positive and negative side
ROLES = {
    "cs1_unit0": (("tp", "b0p"), ("tn", "b0n")),
    "cs1_others": (("tp", "b1p"), ("tn", "b1n")),
    "cint1": (("vgp", "y1p"), ("vgn", "y1n")),
    "cs2": (("tp", "bsp"), ("tn", "bsn")),
    "cdac2": (("tp", "bdp"), ("tn", "bdn")),
    "cint2": (("vgp", "y2p"), ("vgn", "y2n")),
}
FIRST = ("cs1_unit0", "cs1_others", "cint1")
SECOND = ("cs2", "cdac2", "cint2")
VIRTUAL_GROUNDS = ("vgp", "vgn")

SIZE = re.compile(r"^(-?\d+(?:\.\d+)?(?:e-?\d+)?)(f|p|n|u|m)?$", re.IGNORECASE)
PREFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, None: 0}


def spice_number(text):
    found = SIZE.match(text.strip())
    if not found:
        raise ValueError(f"'{text}' is not a SPICE number")
    # scale in decimal, so that 12.86u reads exactly as 12.86e-6 does
    return float(Decimal(found[1]).scaleb(PREFIX[found[2].lower() if found[2] else None]))


def instance_lines(text, device, terminals=2):
    """(line index, name, nodes, keys) of every instance of a subcircuit in a SPICE text."""
    found = []
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if (len(fields) < terminals + 2 or not fields[0].lower().startswith("x")
                or fields[terminals + 1].lower() != device):
            continue
        keys = {}
        for field in fields[terminals + 2:]:
            name, _, value = field.partition("=")
            if not value:
                raise ValueError(f"cannot read '{field}' in '{line.strip()}'")
            keys[name.lower()] = spice_number(value)
        nodes = tuple(node.lower() for node in fields[1:terminals + 1])
        found.append((index, fields[0], nodes, keys))
    return found


def instances(text, device):
    """(nodes, keys) of every instance of a two-terminal subcircuit in a SPICE text."""
    return [(nodes, keys) for _, _, nodes, keys in instance_lines(text, device)]


def capacitor_sizes(first_text, second_text):
    """The cap_cmim sizes (w, l) in metres of each role, for each side.

    Returns {role: [sizes of the positive side, sizes of the negative side]}.
    """
    sizes = {}
    for role, sides in ROLES.items():
        text = first_text if role in FIRST else second_text
        units = instances(text, "cap_cmim")
        sizes[role] = []
        for pair in sides:
            side = [(keys.get("w"), keys.get("l")) for nodes, keys in units if set(nodes) == set(pair)]
            if not side:
                raise ValueError(f"no cap_cmim between {pair[0]} and {pair[1]} for {role}")
            if any(w is None or l is None for w, l in side):
                raise ValueError(f"a cap_cmim of {role} has no w or l")
            sizes[role].append(side)
    return sizes


def extracted_capacitors(text):
    """(nodes, farads) of every plain capacitor line (C...) of an extracted netlist."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][:1] in "cC" or fields[0].startswith("*"):
            continue
        if len(fields) < 4:
            raise ValueError(f"cannot read capacitor line '{line.strip()}'")
        found.append(((fields[1].lower(), fields[2].lower()), spice_number(fields[3])))
    return found


def wire_load(text, outputs):
    """Wire load on the virtual grounds, farads, mean of both sides.

    A schematic gives its estimated cparasitic loads. An extracted integrator gives
    every extracted capacitor on the net but the one to its own output (outputs maps
    each virtual ground to it), which lies across the integrating capacitor.
    """
    loads = instances(text, "cparasitic")
    wires = extracted_capacitors(text)
    total = []
    for node in VIRTUAL_GROUNDS:
        values = [keys["c"] for nodes, keys in loads if node in nodes and "c" in keys]
        values += [value for nodes, value in wires
                   if node in nodes and outputs[node] not in nodes and nodes[0] != nodes[1]]
        if not values:
            raise ValueError(f"no cparasitic or extracted capacitor on {node}")
        total.append(sum(values))
    return sum(total) / len(total)


def role_capacitance(sizes, unit):
    """Mean capacitance of both sides of each role from the capacitance of each size."""
    return {role: sum(sum(unit[size] for size in side) for side in sides) / len(sides)
            for role, sides in sizes.items()}


def curve(scale, values, what, scale_name, least):
    """Two equal finite arrays of at least least points, the scale increasing."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape or scale.size < least:
        raise ValueError(f"{what} needs two equal arrays of {least} points or more")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what} holds values that are not finite")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{scale_name} must increase")
    return scale, values


def settling_time_constant(time, output, start, high=0.3, low=0.03, points=200):
    """Time constant of the exponential tail of a step response that starts at start, seconds.

    The final value is a line fitted over the last fifth of the record, which
    takes out a slow leak of the settled output. The tail runs from the last time
    the error exceeds high times the step to the first time after it that the
    error falls below low times the step, so slewing and the feedthrough at the
    edge are left out. log |error| is fitted with a line over points samples
    spread evenly in time. Returns (tau, fit error), the latter the largest
    deviation of the fitted exponential from the tail, relative.
    """
    time, output = curve(time, output, "the step response", "time", 20)
    if not time[0] < start < time[-1]:
        raise ValueError(f"the step at {start:.4g} s lies outside the record")

    # step size from the value at the start and the line over the last fifth
    settled = time >= time[-1] - 0.2 * (time[-1] - start)
    if np.count_nonzero(settled) < 5:
        raise ValueError("the last fifth of the record holds fewer than 5 points")
    slope, offset = np.polyfit(time[settled], output[settled], 1)
    final = offset + slope * time
    step = float(np.interp(start, time, final - output))
    if step == 0 or abs(step) < 1e-4 * max(1.0, float(np.max(np.abs(output)))):
        raise ValueError(f"the output moves {step:.3g} after {start:.4g} s, no step")
    if abs(slope * (time[-1] - start)) > 0.02 * abs(step):
        raise ValueError("the settled output still moves by more than 2% of the step over the record")
    error = (output - final) / step

    # find the tail between the two fractions of the step
    after = time > start
    above = np.flatnonzero(after & (np.abs(error) > high))
    if above.size == 0:
        raise ValueError(f"the error never exceeds {high:g} of the step")
    first = above[-1]
    below = np.flatnonzero(np.abs(error[first:]) < low)
    if below.size == 0:
        raise ValueError(f"the output does not settle within {low:g} of the step")
    last = first + below[0]
    if settled[last]:
        raise ValueError("the tail reaches into the last fifth of the record, which sets the final value")

    # fit log |error| over the tail, evenly in time
    tail = np.linspace(time[first], time[last], points)
    values = np.interp(tail, time, error)
    if np.any(values * values[0] <= 0):
        raise ValueError("the error changes sign within the tail")
    slope, offset = np.polyfit(tail, np.log(np.abs(values)), 1)
    if slope >= 0:
        raise ValueError("the tail does not decay")
    fitted = np.exp(offset + slope * tail)
    deviation = float(np.max(np.abs(fitted - np.abs(values)) / np.abs(values)))
    if deviation > 0.1:
        raise ValueError(f"the tail is not exponential: the fit is off by {deviation:.0%}")
    return float(-1 / slope), deviation


def gain_and_swing(drive, output):
    """Gain at the middle of a DC transfer, and the output swing.

    The swing is the smaller distance from zero at which the incremental gain
    falls to half its peak, on either side. The sweep must reach past both.
    """
    drive, output = curve(drive, output, "the DC transfer", "the DC drive", 20)

    slope = np.abs(np.gradient(output, drive))
    peak = int(np.argmax(slope))
    gain = float(slope[peak])
    if gain <= 1:
        raise ValueError(f"peak gain {gain:.3g} is not above 1")

    # walk out from the peak to the half-gain points
    low = np.flatnonzero(slope[:peak] < gain / 2)
    high = np.flatnonzero(slope[peak:] < gain / 2)
    if low.size == 0 or high.size == 0:
        raise ValueError("the gain does not fall to half within the sweep on both sides")
    edges = output[low[-1] + 1], output[peak + high[0] - 1]
    if not edges[0] * edges[1] < 0:
        raise ValueError(f"the half-gain points {edges[0]:.4g} V and {edges[1]:.4g} V do not lie either side of zero")
    return gain, float(min(abs(edges[0]), abs(edges[1])))


def slew_rate(time, output, steps):
    """Slowest 20% to 80% slew of the transitions that start at the given times, V/s.

    Each transition runs from its start to the next start (or the end), and
    its plateaus are the values just before the start and at the end.
    """
    time, output = curve(time, output, "the step response", "time", 10)
    bounds = list(steps) + [time[-1]]
    rates = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        if not time[0] < start < end <= time[-1]:
            raise ValueError(f"transition {start:.4g} s to {end:.4g} s lies outside the data")
        before = float(np.interp(start, time, output))
        after = float(np.interp(end, time, output))
        span = after - before
        if abs(span) < 1e-3:
            raise ValueError(f"the output moves {span * 1e3:.3g} mV after {start:.4g} s, no step")

        # find the 20% and 80% crossings in the transition
        inside = (time >= start) & (time <= end)
        levels = before + np.array([0.2, 0.8]) * span
        crossings = []
        for level in levels:
            found = crossing_times(time[inside], output[inside], level, rising=span > 0)
            if found.size == 0:
                raise ValueError(f"the step after {start:.4g} s never crosses {level:.4g} V")
            crossings.append(found[0])
        if crossings[1] <= crossings[0]:
            raise ValueError(f"the step after {start:.4g} s crosses 80% before 20%")
        rates.append(0.6 * abs(span) / (crossings[1] - crossings[0]))
    return float(min(rates))


def comparator_trips(time, difference, clock, decision, vdd, settle_fraction=0.75, ahead=10e-9):
    """Offset, hysteresis and decision delay of a clocked comparator on a staircase.

    The input is read just ahead of each strobe (rising clock edge), and the
    decision a fraction of a period after it. The staircase must rise through
    the trip point and fall back through it. Returns (offset, hysteresis,
    delay) with the trip points taken halfway between neighbouring rungs.
    """
    time = np.asarray(time, dtype=float)
    strobes = crossing_times(time, clock, vdd / 2, rising=True)
    if strobes.size < 8:
        raise ValueError(f"only {strobes.size} strobes in the record")
    period = float(np.median(np.diff(strobes)))
    strobes = strobes[strobes + settle_fraction * period <= time[-1]]
    inputs = np.interp(strobes - ahead, time, difference)
    states = np.interp(strobes + settle_fraction * period, time, decision)
    if np.any(np.abs(states - vdd / 2) < 0.1 * vdd):
        raise ValueError("a decision is not settled when it is read")
    ones = states > vdd / 2

    # split the staircase at its top
    top = int(np.argmax(inputs))
    trips = []
    for part, rising in ((slice(0, top + 1), True), (slice(top, None), False)):
        level, state = inputs[part], ones[part]
        changes = np.flatnonzero(state[1:] != state[:-1])
        if changes.size != 1 or state[0] == rising:
            raise ValueError(f"the {'rising' if rising else 'falling'} staircase does not trip exactly once")
        index = changes[0]
        trips.append((level[index] + level[index + 1]) / 2)
    rise, fall = trips

    # time from each strobe to the decision edge that follows it
    edges = crossing_times(time, decision, vdd / 2, rising=None)
    delays = []
    for edge in edges:
        earlier = strobes[strobes < edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if not delays:
        raise ValueError("the decision never changes")
    return float((rise + fall) / 2), float(rise - fall), float(np.median(delays))


def noise_per_sample(inband_vrms, osr):
    """Rms of white input noise per sample that puts inband_vrms into the band fs / (2 osr)."""
    if not (math.isfinite(inband_vrms) and inband_vrms >= 0 and osr >= 1):
        raise ValueError(f"in-band noise {inband_vrms} and OSR {osr} are not usable")
    return inband_vrms * math.sqrt(osr)
