"""Bitstream figure tests"""

import math

import numpy as np
import pytest
from ideal_modulator import modulate

from measure import bits_from_levels, error_pct, sinc2_density, sndr_db, spectrum_dbfs
from measure.bitstream import noise_bins

LENGTH = 4096
OSR = 128
SIGNAL_BIN = 5


def tone(amplitude, cycles, length, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def test_slices_levels():
    bits = bits_from_levels([0.0, 1.2, 0.4, 0.8, 1.1], 1.2)
    assert bits.tolist() == [-1, 1, -1, 1, 1]


def test_rejects_undecided_level():
    with pytest.raises(ValueError, match="undecided"):
        bits_from_levels([0.0, 1.2, 0.65], 1.2)
    with pytest.raises(ValueError, match="not finite"):
        bits_from_levels([0.0, math.inf], 1.2)
    with pytest.raises(ValueError, match="empty"):
        bits_from_levels([], 1.2)


@pytest.mark.parametrize("osr, records, tolerance", [(4, 1, 0.6), (128, 16, 1.0)])
def test_sndr_of_sine_in_white_noise(osr, records, tolerance):
    # expect A^2 / 2 against the counted share of an in-band noise of sigma^2 / osr
    amplitude, sigma = 0.5, 1e-3
    band = LENGTH // (2 * osr)
    counted = noise_bins(LENGTH, SIGNAL_BIN, osr) / band
    expected = 10 * math.log10(amplitude**2 / 2 / (sigma**2 / osr * counted))

    # average the noise of several records at OSR 128, where 11.5 bins carry it
    generator = np.random.default_rng(7)
    ratios = []
    for _ in range(records):
        record = tone(amplitude, SIGNAL_BIN, LENGTH) + generator.normal(0, sigma, LENGTH)
        ratios.append(10 ** (-sndr_db(record, SIGNAL_BIN, osr) / 10))
    measured = -10 * math.log10(np.mean(ratios))
    print(f"OSR {osr}: {measured:.2f} dB against {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=tolerance)


def test_sndr_of_ideal_modulator():
    # A single 4096-sample record scatters from 81 to 86 dB with the tone
    # phase, because only 11.5 bins carry the noise. The mean over eight
    # phases is near 83.5 dB.
    start = 256
    results = []
    for phase in np.linspace(0, np.pi, 8, endpoint=False):
        inputs = 0.5 * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(-start, LENGTH) / LENGTH + phase)
        levels = 0.6 + 0.6 * modulate(inputs)[start:]
        results.append(sndr_db(bits_from_levels(levels, 1.2), SIGNAL_BIN, OSR))
    print("ideal modulator SNDR over eight phases:", np.round(results, 1))
    assert all(80 < result < 88 for result in results)
    assert 82 < np.mean(results) < 84.5


def test_noise_is_11_5_of_16_band_bins():
    assert LENGTH // (2 * OSR) == 16
    assert noise_bins(LENGTH, SIGNAL_BIN, OSR) == 11.5


@pytest.mark.parametrize("tone_bin, counted", [(15, 11 / 32), (16, 6 / 32), (17, 1 / 32)])
def test_band_edge_bin_counts_one_half(tone_bin, counted):
    # The window puts 1/16, 1/4 and 1/16 of a tone's power in its three bins.
    # Against the signal's 12/32, bin 16 counts 1/2 of its share, bin 17 none.
    signal, spur = 0.5, 0.01
    record = tone(signal, SIGNAL_BIN, LENGTH) + tone(spur, tone_bin, LENGTH)
    expected = 10 * math.log10(signal**2 * 12 / 32 / (spur**2 * counted))
    assert sndr_db(record, SIGNAL_BIN, OSR) == pytest.approx(expected, abs=1e-6)


def test_sndr_rejects_bad_records():
    record = tone(0.5, SIGNAL_BIN, LENGTH)
    with pytest.raises(ValueError, match="power of two"):
        sndr_db(record[:4000], SIGNAL_BIN, OSR)
    with pytest.raises(ValueError, match="signal bin"):
        sndr_db(record, 2, OSR)
    with pytest.raises(ValueError, match="signal bin"):
        sndr_db(record, 15, OSR)
    with pytest.raises(ValueError, match="no signal"):
        sndr_db(np.zeros(LENGTH), SIGNAL_BIN, OSR)


def test_spectrum_reads_dbfs():
    frequency, level = spectrum_dbfs(tone(1.0, 64, LENGTH), 512e3)
    assert frequency[64] == pytest.approx(8e3)
    assert level[64] == pytest.approx(0.0, abs=1e-9)

    frequency, level = spectrum_dbfs(tone(0.5, SIGNAL_BIN, LENGTH), 512e3)
    assert len(level) == LENGTH // 2 + 1
    assert level[SIGNAL_BIN] == pytest.approx(-6.02, abs=0.01)
    assert level[SIGNAL_BIN + 1] == pytest.approx(-12.04, abs=0.01)
    assert level[SIGNAL_BIN + 2] < -250


def test_sinc2_weights_and_placement():
    bits = -np.ones(256)
    assert sinc2_density(bits) == pytest.approx(-1.0)

    # the first sample carries no weight, the second 1/16384, sample 128 the peak 1/128
    first = bits.copy()
    first[0] = 1.0
    assert sinc2_density(first) == pytest.approx(-1.0)
    second = bits.copy()
    second[1] = 1.0
    assert sinc2_density(second) == pytest.approx(-1.0 + 2 / 16384)
    peak = bits.copy()
    peak[128] = 1.0
    assert sinc2_density(peak) == pytest.approx(-1.0 + 2 / 128)

    with pytest.raises(ValueError, match="even"):
        sinc2_density(bits[:255])


@pytest.mark.parametrize("level, limit", [(0.5, 1e-9), (-0.5, 1e-9), (0.3, 0.02)])
def test_sinc2_density_of_ideal_modulator(level, limit):
    bits = modulate(np.full(256 + 256, level))[256:]
    error = error_pct(sinc2_density(bits), level)
    print(f"DC {level:+.2f} FS: sinc2 error {error:.4f} %, plain mean error {error_pct(bits.mean(), level):.4f} %")
    assert error < limit


def test_error_pct_is_in_percent():
    assert error_pct(-0.497, -0.5) == pytest.approx(0.3)
    assert error_pct(0.5, -0.5) == pytest.approx(100.0)
