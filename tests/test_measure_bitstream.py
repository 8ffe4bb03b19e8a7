"""Bitstream figure tests"""

import math

import numpy as np
import pytest
from ideal_modulator import modulate, modulate_with_states

from measure import bits_from_levels, error_pct, sndr_db, spectrum_dbfs, state_corrected_density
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


def corrected_error(level, cycles=32, start=64, polarity=1.0, scale=1.0):
    bits, states = modulate_with_states(np.full(start + cycles + 1, level))
    first = states[start, 0]
    last = states[start + cycles, 0]
    record = bits[start + 1:start + cycles + 1]
    return error_pct(state_corrected_density(record, polarity * first, polarity * last, 0.2 * scale, 0.6), level)


@pytest.mark.parametrize("level", [-0.5, 0.5, 0.37])
def test_state_corrected_density_of_the_loop(level):
    error = corrected_error(level)
    print(f"DC {level:+.2f} FS over 32 cycles: corrected error {error:.2e} %FS")
    assert error < 0.01


def test_state_correction_catches_sign_and_scale():
    # the +-0.5 FS records repeat every four cycles and need no correction, while
    # this 0.37 FS record ends far from its start
    bits, _ = modulate_with_states(np.full(73, 0.37))
    plain = error_pct(bits[41:73].mean(), 0.37)
    print(f"0.37 FS over 32 cycles from cycle 41: plain count error {plain:.3f} %FS")
    assert plain > 5
    assert corrected_error(0.37, start=40) < 0.01
    assert corrected_error(0.37, start=40, polarity=-1.0) > 10
    assert corrected_error(0.37, start=40, scale=2.0) > 2
    assert corrected_error(0.37, start=40, scale=0.5) > 5


def test_state_corrected_density_refuses_bad_input():
    bits = np.r_[np.ones(16), -np.ones(16)]
    with pytest.raises(ValueError, match="not finite"):
        state_corrected_density(bits, 0.0, float("nan"), 0.2, 0.6)
    with pytest.raises(ValueError, match="positive"):
        state_corrected_density(bits, 0.0, 0.1, 0.0, 0.6)
    with pytest.raises(ValueError, match=r"\+1 or -1"):
        state_corrected_density(np.r_[bits[:-1], 0.5], 0.0, 0.1, 0.2, 0.6)
    with pytest.raises(ValueError, match="too short"):
        state_corrected_density(bits[:1], 0.0, 0.1, 0.2, 0.6)


def test_error_pct_is_in_percent():
    assert error_pct(-0.497, -0.5) == pytest.approx(0.3)
    assert error_pct(0.5, -0.5) == pytest.approx(100.0)
