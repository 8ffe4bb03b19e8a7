"""Edge and settling tests"""

import math

import numpy as np
import pytest

from measure import edge_time, settling_time
from measure.transient import (charge_per_cycle, clock_to_output_delays, crossing_times, time_to_band,
                               times_before_edges, toggles_per_period)


def test_edge_times_of_a_pulse():
    # ramp up over 1..2 ns, hold, ramp down over 5..6 ns
    t = np.array([0, 1, 2, 5, 6, 8]) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0, 0])
    assert edge_time(t, v, 0.6) == pytest.approx(1.5e-9)
    assert edge_time(t, v, 0.3) == pytest.approx(1.25e-9)
    assert edge_time(t, v, 0.6, rising=False) == pytest.approx(5.5e-9)
    assert edge_time(t, v, 0.3, rising=False) == pytest.approx(5.75e-9)


def test_edge_time_after():
    t = np.arange(0, 40) * 1e-9
    v = np.where((t // 10e-9) % 2 == 1, 1.0, 0.0)
    assert edge_time(t, v, 0.5) == pytest.approx(9.5e-9)
    assert edge_time(t, v, 0.5, after=12e-9) == pytest.approx(29.5e-9)
    assert edge_time(t, v, 0.5, rising=False, after=12e-9) == pytest.approx(19.5e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        edge_time(t, v, 0.5, after=30e-9)
    with pytest.raises(ValueError, match="no falling crossing"):
        edge_time(t, v, 2.0, rising=False)


def first_order_step(tau, start, stop, step, samples=20001):
    t = np.linspace(0, stop, samples)
    v = 0.1 + step * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    return t, v


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_settling_of_first_order_step(step):
    tau, start, stop = 50e-9, 0.1e-6, 0.9e-6
    t, v = first_order_step(tau, start, stop, step)

    # solve exp(-x/tau) - exp(-T/tau) = 5e-4 (1 - exp(-T/tau)) for x
    tail = math.exp(-(stop - start) / tau)
    expected = -tau * math.log(tail + 5e-4 * (1 - tail))
    measured = settling_time(t, v, start, stop)
    print(f"step {step:+.1f} V: {measured * 1e9:.2f} ns against {expected * 1e9:.2f} ns")
    assert measured == pytest.approx(expected, rel=2e-3)
    assert settling_time(t, v, start, stop, tolerance=1e-2) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settling_keeps_the_last_entry():
    # ring out of the band and back in before the phase ends
    t = np.array([0, 1, 2, 3, 4, 5, 6, 10]) * 1e-9
    v = np.array([0, 1.0, 1.0, 1.01, 1.0, 1.0, 1.0, 1.0])
    assert settling_time(t, v, 0, 10e-9, tolerance=1e-3) == pytest.approx(3.9e-9)


def test_settling_rejects_bad_window():
    t, v = first_order_step(50e-9, 0.1e-6, 0.9e-6, 0.4)
    with pytest.raises(ValueError, match="not inside"):
        settling_time(t, v, 0.1e-6, 1.0e-6)
    with pytest.raises(ValueError, match="not inside"):
        settling_time(t, v, 0.5e-6, 0.4e-6)
    with pytest.raises(ValueError, match="step is zero"):
        settling_time(t, np.full_like(t, 0.3), 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError, match="not finite"):
        settling_time(t, np.where(t > 0.5e-6, np.nan, v), 0.1e-6, 0.9e-6)


def test_time_to_band_of_a_decay():
    # 100 mV decaying with tau = 1 us from t = 2 us enters 20 mV at tau ln 5
    t = np.linspace(0, 10e-6, 10001)
    v = 0.6 + np.where(t < 2e-6, 0.1, 0.1 * np.exp(-(t - 2e-6) / 1e-6))
    assert time_to_band(t, v, 0.6, 0.02, 2e-6) == pytest.approx(1e-6 * math.log(5), rel=1e-3)
    assert time_to_band(t, 1.2 - v, 0.6, 0.02, 2e-6) == pytest.approx(1e-6 * math.log(5), rel=1e-3)
    assert time_to_band(t, v, 0.6, 0.2, 2e-6) == 0.0


def test_time_to_band_keeps_the_last_exit():
    t = np.arange(0, 11) * 1e-6
    v = np.array([0, 0, 0, 0.05, 0, 0, 0, 0.05, 0, 0, 0])
    assert time_to_band(t, v, 0.0, 0.02, 1e-6) == pytest.approx(6.6e-6, rel=1e-6)


def test_time_to_band_rejects_no_settling():
    t = np.arange(0, 11) * 1e-6
    with pytest.raises(ValueError, match="end of the data"):
        time_to_band(t, np.full(11, 0.1), 0.0, 0.02, 1e-6)
    with pytest.raises(ValueError, match="not inside"):
        time_to_band(t, np.zeros(11), 0.0, 0.02, 20e-6)


def test_crossing_times_both_ways():
    t = np.arange(0, 40) * 1e-9
    v = np.where((t // 10e-9) % 2 == 1, 1.0, 0.0)
    assert crossing_times(t, v, 0.5) == pytest.approx([9.5e-9, 29.5e-9])
    assert crossing_times(t, v, 0.5, rising=False) == pytest.approx([19.5e-9])
    assert crossing_times(t, v, 0.5, rising=None) == pytest.approx([9.5e-9, 19.5e-9, 29.5e-9])


def square(t, period, delay):
    return np.where(((t - delay) // (period / 2)) % 2 == 1, 1.2, 0.0)


def test_toggles_once_per_period():
    # clock of 100 ns and a divider output that changes 10 ns after each rising clock edge
    t = np.arange(0, 1000) * 1e-9
    clock = square(t, 100e-9, 0)
    divided = square(t, 200e-9, 60e-9)
    counts = toggles_per_period(t, clock, divided, 0.6, after=0)
    assert list(counts) == [1] * 9


def test_toggles_counts_a_double_and_a_missing_edge():
    t = np.arange(0, 1000) * 1e-9
    clock = square(t, 100e-9, 0)
    divided = square(t, 200e-9, 60e-9)

    # add a pulse in the third period and drop the edge of the sixth
    pulse = (t > 280e-9) & (t < 290e-9)
    divided[pulse] = 1.2 - divided[pulse]
    divided[t >= 560e-9] = 1.2 - divided[t >= 560e-9]
    counts = toggles_per_period(t, clock, divided, 0.6, after=0)
    assert list(counts) == [1, 1, 3, 1, 1, 0, 1, 1, 1]


def test_toggles_needs_two_clock_edges():
    t = np.arange(0, 100) * 1e-9
    with pytest.raises(ValueError, match="fewer than two"):
        toggles_per_period(t, square(t, 100e-9, 0), square(t, 200e-9, 60e-9), 0.6, after=0)


def test_clock_to_output_delays():
    # clock rises at 10.25, 30.25 and 50.25 ns, output toggles at 5.25 (before any edge), 14.25, 37.25 and 59.25 ns
    t = np.arange(0, 70.5, 0.5) * 1e-9
    clock = np.where(((t - 10.25e-9) % 20e-9 < 10e-9) & (t > 10.25e-9), 1.0, 0.0)
    output = np.zeros_like(t)
    for toggle in (5.25e-9, 14.25e-9, 37.25e-9, 59.25e-9):
        output = np.where(t > toggle, 1.0 - output, output)
    delays = clock_to_output_delays(t, clock, output, 0.5)
    assert delays == pytest.approx([4e-9, 7e-9, 9e-9], abs=0.3e-9)
    with pytest.raises(ValueError, match="no rising clock edge"):
        clock_to_output_delays(t, np.zeros_like(t), output, 0.5)


def test_charge_per_cycle():
    t = np.linspace(0, 4e-6, 4001)
    current = np.where(t < 2e-6, 1e-6, -3e-6)
    assert charge_per_cycle(t, current, [0, 1e-6, 2e-6, 4e-6]) == pytest.approx([1e-12, 1e-12, -6e-12], rel=1e-3)
    with pytest.raises(ValueError, match="not inside"):
        charge_per_cycle(t, current, [0, 5e-6])
    with pytest.raises(ValueError, match="increasing"):
        charge_per_cycle(t, current, [2e-6, 1e-6])


def test_times_before_edges_of_both_directions():
    # a square wave sampled every 1 ns that toggles at each whole microsecond, so its
    # edges are interpolated half a sample early
    t = np.linspace(0, 5e-6, 5001)
    clock = np.where(np.floor(t / 1e-6 + 1e-9) % 2 == 1, 1.0, 0.0)
    times = times_before_edges(t, clock, 0.5, 30e-9, 1.5e-6)
    assert times == pytest.approx(np.array([2, 3, 4, 5]) * 1e-6 - 30.5e-9, abs=1e-12)
    assert times_before_edges(t, 1 - clock, 0.5, 30e-9, 0).size == 5
