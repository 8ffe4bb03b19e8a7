"""Model parameter extraction tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import extract

ROOT = Path(__file__).resolve().parent.parent
FIRST = (ROOT / "spice" / "integrator1.spice").read_text()
SECOND = (ROOT / "spice" / "integrator2.spice").read_text()
UNIT = (12.86e-6, 12.86e-6)
DAC = (11.5e-6, 11.5e-6)


def test_reads_spice_numbers():
    assert extract.spice_number("12.86u") == pytest.approx(12.86e-6)
    assert extract.spice_number("10f") == pytest.approx(10e-15)
    assert extract.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert extract.spice_number("2e-6") == pytest.approx(2e-6)
    with pytest.raises(ValueError, match="not a SPICE number"):
        extract.spice_number("wide")


def test_counts_capacitor_units_of_the_integrators():
    sizes = extract.capacitor_sizes(FIRST, SECOND)
    counts = {role: [len(side) for side in sides] for role, sides in sizes.items()}
    assert counts == {"cs1_unit0": [1, 1], "cs1_others": [3, 3], "cint1": [20, 20],
                      "cs2": [2, 2], "cdac2": [1, 1], "cint2": [4, 4]}
    assert sizes["cdac2"][0] == [DAC]
    assert set(sizes["cint1"][1]) == {UNIT}


def test_capacitance_follows_the_units_and_averages_the_sides():
    # drop one Cint1 unit on the negative side only
    text = FIRST.replace("xcin20 vgn y1n cap_cmim w=12.86u l=12.86u\n", "")
    sizes = extract.capacitor_sizes(text, SECOND)
    values = extract.role_capacitance(sizes, {UNIT: 250e-15, DAC: 200e-15})
    assert values["cint1"] == pytest.approx((20 + 19) / 2 * 250e-15)
    assert values["cs1_others"] == pytest.approx(750e-15)
    assert values["cdac2"] == pytest.approx(200e-15)
    assert values["cint2"] / values["cs2"] == pytest.approx(2.0)


def test_refuses_a_missing_capacitor():
    text = "\n".join(line for line in SECOND.splitlines() if not line.startswith("xcd"))
    with pytest.raises(ValueError, match="cdac2"):
        extract.capacitor_sizes(FIRST, text)
    with pytest.raises(ValueError, match="cannot read"):
        extract.capacitor_sizes(FIRST.replace("xcs0p tp b0p cap_cmim w=12.86u", "xcs0p tp b0p cap_cmim w"), SECOND)


OUTPUTS2 = {"vgp": "y2p", "vgn": "y2n"}
OUTPUTS1 = {"vgp": "y1p", "vgn": "y1n"}


def test_wire_load_of_a_schematic():
    assert extract.wire_load(SECOND, OUTPUTS2) == pytest.approx(40e-15)
    with pytest.raises(ValueError, match="no cparasitic"):
        extract.wire_load(SECOND.replace("xwvgn vgn", "xwvgn other"), OUTPUTS2)


def test_wire_load_of_an_extraction_leaves_out_the_integrating_capacitor():
    text = """.subckt integrator1 vgp vgn y1p y1n vss
X7 vgp y1p cap_cmim l=12.86u w=12.86u
C0 vgp vss 30f
C1 vgp y1p 50f
C2 vgn vgp 10f
C3 vgn vss 0.02p
C4 y1n vgn 40f
.ends
"""
    # 30 + 10 on vgp, 20 + 10 on vgn
    assert extract.wire_load(text, OUTPUTS1) == pytest.approx(35e-15)
    with pytest.raises(ValueError, match="no cparasitic or extracted capacitor on vgn"):
        extract.wire_load(text.replace("vgn", "other"), OUTPUTS1)


def step_response(tau, slew=None, start=0.2e-6, step=-4e-3, end=2.2e-6):
    """Feedthrough at the edge, an optional slewing ramp, then one pole of tau."""
    time = np.linspace(0, end, 4401)
    output = np.zeros_like(time)
    after = time >= start
    elapsed = time[after] - start
    if slew is None:
        output[after] = step * (1 - 2.5 * np.exp(-elapsed / tau))
    else:
        # slew until the error is slew * tau, then settle exponentially
        ramp = (abs(step) - slew * tau) / slew
        tail = step - np.sign(step) * slew * tau * np.exp(-(elapsed - ramp) / tau)
        output[after] = np.where(elapsed < ramp, np.sign(step) * slew * elapsed, tail)
    return time, output


@pytest.mark.parametrize("tau", [15e-9, 50e-9, 120e-9])
def test_settling_time_constant_of_one_pole(tau):
    time, output = step_response(tau)
    found, deviation = extract.settling_time_constant(time, output, 0.2e-6)
    assert found == pytest.approx(tau, rel=0.01)
    assert deviation < 0.01


def test_settling_time_constant_beside_a_slow_leak():
    # the settled output leaks away by 0.1% a microsecond, as through 1 GOhm across 1 pF
    time, output = step_response(45e-9)
    leak = np.where(time > 0.2e-6, 1 - (time - 0.2e-6) / 1e-3, 1)
    found, _ = extract.settling_time_constant(time, output * leak, 0.2e-6)
    assert found == pytest.approx(45e-9, rel=0.01)


def test_settling_time_constant_after_slewing():
    # 5 V/us slews 0.25 of 0.4 V in 50 ns, then settles with 30 ns from 0.15 V of error
    time, output = step_response(30e-9, slew=5e6, step=0.4)
    assert np.interp(0.24e-6, time, output) == pytest.approx(0.2)
    found, _ = extract.settling_time_constant(time, output, 0.2e-6)
    assert found == pytest.approx(30e-9, rel=0.01)


def test_settling_time_constant_rejects_garbled_responses():
    time, output = step_response(50e-9)
    with pytest.raises(ValueError, match="no step"):
        extract.settling_time_constant(time, np.zeros_like(time), 0.2e-6)
    with pytest.raises(ValueError, match="outside the record"):
        extract.settling_time_constant(time, output, 3e-6)
    with pytest.raises(ValueError, match="not finite"):
        extract.settling_time_constant(time, np.where(time > 1e-6, np.nan, output), 0.2e-6)
    with pytest.raises(ValueError, match="equal arrays"):
        extract.settling_time_constant(time, output[:-1], 0.2e-6)
    with pytest.raises(ValueError, match="still moves"):
        slow_time, slow_output = step_response(2e-6)
        extract.settling_time_constant(slow_time, slow_output, 0.2e-6)
    ringing = np.where(time > 0.2e-6, -4e-3 * (1 - np.exp(-(time - 0.2e-6) / 50e-9)
                                             * np.cos(2 * np.pi * (time - 0.2e-6) / 100e-9)), 0)
    with pytest.raises(ValueError, match="changes sign|not exponential"):
        extract.settling_time_constant(time, ringing, 0.2e-6)


def transfer(drive, gain, positive, negative):
    """A tanh output stage that saturates at unequal levels either side."""
    limit = np.where(drive > 0, negative, positive)
    return -limit * np.tanh(gain * drive / limit)


@pytest.mark.parametrize("positive, negative", [(0.6, 0.45), (0.45, 0.6)])
def test_gain_and_swing_of_a_saturating_stage(positive, negative):
    drive = np.linspace(-0.01, 0.01, 2001)
    gain, swing = extract.gain_and_swing(drive, transfer(drive, 800.0, positive, negative))

    # sech^2 falls to one half where tanh reaches 1/sqrt(2)
    assert gain == pytest.approx(800.0, rel=1e-3)
    assert swing == pytest.approx(min(positive, negative) / math.sqrt(2), rel=0.01)


def test_gain_and_swing_refuses_a_short_sweep():
    drive = np.linspace(-1e-4, 1e-4, 201)
    with pytest.raises(ValueError, match="half"):
        extract.gain_and_swing(drive, transfer(drive, 800.0, 0.6, 0.6))
    with pytest.raises(ValueError, match="not finite"):
        extract.gain_and_swing(drive, np.full(drive.size, np.nan))


def ramps(first, second):
    """Two transitions between -1 V and +1 V, at the given slopes in V/s."""
    time = np.linspace(0, 9e-6, 9001)
    up = np.clip(-1 + first * (time - 1e-6), -1, 1)
    down = np.clip(1 - second * (time - 4e-6), -1, 1)
    output = np.where(time < 4e-6, np.where(time < 1e-6, -1.0, up), down)
    return time, output


@pytest.mark.parametrize("first, second", [(3e6, 1.5e6), (1.5e6, 3e6)])
def test_slew_rate_is_the_slower_transition(first, second):
    time, output = ramps(first, second)
    assert extract.slew_rate(time, output, (1e-6, 4e-6)) == pytest.approx(1.5e6, rel=0.01)


def test_slew_rate_refuses_a_missing_step():
    time = np.linspace(0, 9e-6, 901)
    with pytest.raises(ValueError, match="no step"):
        extract.slew_rate(time, np.zeros(time.size), (1e-6, 4e-6))
    with pytest.raises(ValueError, match="outside"):
        extract.slew_rate(*ramps(3e6, 3e6), (1e-6, 12e-6))


def staircase(trip_up, trip_down, rungs=40, step=20e-6, vdd=1.2, period=2e-6):
    """Clock, input and decision of an ideal comparator with set trip points."""
    points = 200
    time = np.arange(0, (2 * rungs + 3) * period, period / points)
    index = np.floor(time / period - 0.5).astype(int)
    levels = np.concatenate([-rungs / 2 * step + step * (np.arange(rungs) + 0.5),
                             rungs / 2 * step - step * (np.arange(rungs + 3) + 0.5)])
    difference = levels[np.clip(index, 0, levels.size - 1)]
    clock = np.where((time % period) < period / 2, vdd, 0.0)

    # decide at each strobe, 2 ns after the edge
    decision = np.zeros(time.size)
    state = False
    for strobe in range(1, 2 * rungs + 3):
        level = levels[min(max(strobe - 1, 0), levels.size - 1)]
        state = level > (trip_down if state else trip_up)
        decision[time >= strobe * period + 2e-9] = vdd if state else 0.0
    return time, difference, clock, decision


@pytest.mark.parametrize("trip_up, trip_down", [(50e-6, 10e-6), (-10e-6, -50e-6)])
def test_comparator_offset_and_hysteresis(trip_up, trip_down):
    offset, hysteresis, delay = extract.comparator_trips(*staircase(trip_up, trip_down), 1.2)
    assert offset == pytest.approx((trip_up + trip_down) / 2, abs=10e-6)
    assert hysteresis == pytest.approx(trip_up - trip_down, abs=20e-6)
    assert hysteresis > 0
    assert delay == pytest.approx(2e-9, abs=1e-8)


def test_comparator_refuses_a_decision_that_never_trips():
    time, difference, clock, decision = staircase(1.0, 0.9)
    with pytest.raises(ValueError, match="trip exactly once"):
        extract.comparator_trips(time, difference, clock, decision, 1.2)
    with pytest.raises(ValueError, match="not settled"):
        extract.comparator_trips(time, difference, clock, np.full(time.size, 0.6), 1.2)


def test_noise_per_sample():
    # white noise of sigma puts sigma^2 / OSR into the band
    assert extract.noise_per_sample(16e-6, 128) == pytest.approx(16e-6 * math.sqrt(128))
    with pytest.raises(ValueError, match="not usable"):
        extract.noise_per_sample(float("nan"), 128)
