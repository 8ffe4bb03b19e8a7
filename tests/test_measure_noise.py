"""Noise estimate tests"""

import math

import pytest

from measure import noise_estimate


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
