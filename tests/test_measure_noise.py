"""Noise estimate tests"""

import math

import numpy as np
import pytest

from measure import chopped_density, noise_estimate


def test_switch_term_at_70_c():
    estimate = noise_estimate(70, 1e-12, 128, 0.0, 10e6)
    assert estimate.switch_uvrms == pytest.approx(12.17, abs=0.02)
    assert estimate.ota_uvrms == 0
    assert estimate.total_uvrms == pytest.approx(estimate.switch_uvrms)


def test_ota_term_and_total():
    # 20 nV/rtHz over pi/2 x 10 MHz / 128
    estimate = noise_estimate(70, 1e-12, 128, 20e-9, 10e6)
    ota = 20e-9 * math.sqrt(math.pi / 2 * 10e6 / 128) * 1e6
    assert estimate.ota_uvrms == pytest.approx(ota, rel=1e-9)
    assert estimate.ota_uvrms == pytest.approx(7.01, abs=0.01)
    assert estimate.total_uvrms == pytest.approx(math.hypot(estimate.switch_uvrms, ota), rel=1e-9)


def test_rejects_bad_input():
    with pytest.raises(ValueError):
        noise_estimate(70, 0.0, 128, 20e-9, 10e6)
    with pytest.raises(ValueError):
        noise_estimate(math.nan, 1e-12, 128, 20e-9, 10e6)


def sweep(points_per_decade=20, start=1e3, stop=100e6):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * points_per_decade) + 1) / points_per_decade)


def test_chopped_density_of_a_flat_floor():
    frequency = sweep()
    assert chopped_density(frequency, np.full(frequency.size, 40e-9), 256e3) == pytest.approx(40e-9, rel=1e-12)


def test_chopped_density_weights_the_first_harmonic():
    # 50 nV/rtHz at the chopper frequency alone reads sqrt(8/pi^2) of it
    frequency = np.sort(np.r_[sweep(), 256e3])
    density = np.where(frequency == 256e3, 50e-9, 0.0)
    expected = 50e-9 * math.sqrt(8) / math.pi
    assert chopped_density(frequency, density, 256e3) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(45.02e-9, abs=0.01e-9)


def test_chopped_density_weights_the_third_harmonic():
    frequency = np.sort(np.r_[sweep(), 768e3])
    density = np.where(frequency == 768e3, 30e-9, 0.0)
    expected = 30e-9 * math.sqrt(8 / 9) / math.pi
    assert chopped_density(frequency, density, 256e3) == pytest.approx(expected, rel=1e-12)


def test_chopped_density_rejects_bad_sweeps():
    frequency = sweep()
    flat = np.full(frequency.size, 40e-9)
    with pytest.raises(ValueError, match="does not cover"):
        chopped_density(frequency[frequency < 10e6], flat[frequency < 10e6], 256e3)
    with pytest.raises(ValueError, match="does not cover"):
        chopped_density(frequency[frequency > 300e3], flat[frequency > 300e3], 256e3)
    with pytest.raises(ValueError, match="not finite"):
        chopped_density(frequency, np.r_[flat[:-1], math.nan], 256e3)
    with pytest.raises(ValueError, match="equal"):
        chopped_density(frequency, flat[:-1], 256e3)
    with pytest.raises(ValueError, match="rising"):
        chopped_density(frequency[::-1], flat, 256e3)
