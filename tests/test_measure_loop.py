"""Phase margin tests"""

import math

import numpy as np
import pytest

from measure import phase_margin

FREQUENCY = np.logspace(0, 10, 1001)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_one_pole_loop():
    gain, pole = 1e4, 1e3
    unity, margin = phase_margin(FREQUENCY, gain / (1 + 1j * FREQUENCY / pole))
    assert unity == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("second", [10e6, 20e6, 50e6])
def test_two_pole_loop(second):
    gain, first = 1e4, 1e3

    # solve |T| = 1 for a two-pole loop by bisection in log frequency
    low, high = 0.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        f = 10**middle
        magnitude = gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected_unity = 10**low
    expected_margin = 180 - math.degrees(math.atan(expected_unity / first) + math.atan(expected_unity / second))

    unity, margin = phase_margin(FREQUENCY, two_pole(gain, first, second))
    print(f"second pole {second / 1e6:.0f} MHz: {margin:.2f} deg at {unity / 1e6:.3f} MHz")
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_phase_unwraps_past_180():
    # three poles at 1 kHz, 1 MHz and 2 MHz give a negative margin
    loop = two_pole(1e5, 1e3, 1e6) / (1 + 1j * FREQUENCY / 2e6)
    unity, margin = phase_margin(FREQUENCY, loop)
    assert margin < -10


def test_rejects_sign_error_and_missing_crossing():
    loop = two_pole(1e4, 1e3, 20e6)
    with pytest.raises(ValueError, match="sign error"):
        phase_margin(FREQUENCY, -loop)
    with pytest.raises(ValueError, match="stays above 1"):
        phase_margin(FREQUENCY[:500], loop[:500])
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(FREQUENCY, loop / 1e5)
    with pytest.raises(ValueError, match="not finite"):
        phase_margin(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, loop))
