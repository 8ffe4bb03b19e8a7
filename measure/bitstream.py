"""Bitstream figures"""

import math

import numpy as np


def bits_from_levels(volts, vdd):
    """Slice comparator output levels at vdd/2 into +1 and -1.

    Raises ValueError if a sample lies within 0.1 vdd of the threshold,
    because such a sample was taken while the output was still moving.
    """
    volts = _finite_array(volts, "levels")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} is not a positive number")

    threshold = vdd / 2
    distance = np.abs(volts - threshold)
    undecided = np.flatnonzero(distance < 0.1 * vdd)
    if undecided.size:
        first = undecided[0]
        raise ValueError(
            f"{undecided.size} undecided samples, first at index {first} ({volts[first]:.4g} V)"
        )
    return np.where(volts > threshold, 1.0, -1.0)


def hann(length):
    """Periodic Hann window."""
    # Use the periodic form, not np.hanning. The symmetric window leaks a
    # coherent tone into the noise bins at about -90 dBc.
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def sndr_db(bits, signal_bin, osr):
    """SNDR in dB of a coherently sampled +1/-1 record.

    The record length N must be a power of two, and the tone must complete
    exactly ``signal_bin`` cycles in it. The record is weighted with a
    periodic Hann window, which spreads a coherent tone over exactly three
    bins. Bin k is centred on k fs/N, so the band from 0 to fs/(2 osr) is
    N/(2 osr) bins wide and ends in the middle of its edge bin
    B = N/(2 osr). At N = 4096 and OSR 128 the band is 16 bins of 125 Hz.

    ==========================  ==============================================
    bins                        use
    ==========================  ==============================================
    0 and 1                     DC spread by the window, left out
    signal_bin - 1 to + 1       signal, summed
    2 to B - 1, the rest        noise and distortion, summed
    B                           noise and distortion, with weight one half
    ==========================  ==============================================

    At N = 4096 and OSR 128 the noise is bins 2, 3 and 7 to 15 and half of
    bin 16, 11.5 of the 16 bins. The bins left out are not extrapolated, so
    white noise reads low by their share of the band, while shaped
    quantisation noise, which rises as f^4, loses well under 0.1 dB.
    """
    bits = _finite_array(bits, "bitstream")
    length = bits.size
    if length < 8 or length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two")
    if osr < 1 or int(osr) != osr:
        raise ValueError(f"OSR {osr} is not a positive integer")
    band = length // (2 * int(osr))
    low, high = signal_bin - 1, signal_bin + 1
    if int(signal_bin) != signal_bin or low < 2 or high > band - 1:
        raise ValueError(
            f"signal bin {signal_bin} must lie from bin 3 to bin {band - 2}"
        )

    power = np.abs(np.fft.rfft(bits * hann(length))) ** 2
    signal = power[low:high + 1].sum()
    noise = power[2:low].sum() + power[high + 1:band].sum() + power[band] / 2
    if signal <= 0:
        raise ValueError(f"no signal in bins {low} to {high}")
    if noise <= 0:
        raise ValueError("no noise in band, the record cannot be real")
    return float(10 * math.log10(signal / noise))


def noise_bins(length, signal_bin, osr):
    """Width in bins of the noise that sndr_db counts, the edge bin as one half."""
    band = length // (2 * int(osr))
    return band - 2 - 3 + 0.5


def spectrum_dbfs(bits, sample_rate):
    """One-sided spectrum of a +1/-1 record for plotting.

    Returns (frequency in Hz, level in dBFS) for bins 0 to N/2. The record is
    weighted with the periodic Hann window of sndr_db and scaled so that a
    coherent sine of amplitude 1 reads 0 dBFS in its centre bin. Noise is
    shown per bin, and levels are floored at -300 dBFS.
    """
    bits = _finite_array(bits, "bitstream")
    length = bits.size
    if length < 2:
        raise ValueError("record too short for a spectrum")

    amplitude = np.abs(np.fft.rfft(bits * hann(length))) * 4 / length
    level = 20 * np.log10(np.maximum(amplitude, 1e-15))
    frequency = np.arange(amplitude.size) * sample_rate / length
    return frequency, level


def state_corrected_density(bits, start_state, end_state, gain, reference):
    """Mean input in FS of a DC record, from its decisions and the first integrator's states.

    Each cycle the first integrator takes gain * reference * (u - v), where v is the
    cycle's decision as +1/-1, so over the N decisions of the record
    sum(v) = N u - (end_state - start_state) / (gain * reference). The mean of the
    decisions plus that change of state therefore gives the input without the
    quantisation residual of a plain count, while leakage, gain and offset errors
    of the loop stay in it. The states are read at the end of the cycle before
    the first decision and at the end of the last one.
    """
    bits = _finite_array(bits, "bitstream")
    if bits.size < 2:
        raise ValueError(f"record of {bits.size} decisions is too short")
    if np.any(np.abs(bits) != 1):
        raise ValueError("decisions must be +1 or -1")
    for name, value in (("start state", start_state), ("end state", end_state), ("gain", gain), ("reference", reference)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value} is not finite")
    if not (gain > 0 and reference > 0):
        raise ValueError(f"gain {gain} and reference {reference} must be positive")
    correction = (end_state - start_state) / (gain * reference * bits.size)
    return float(bits.mean() + correction)


def error_pct(measured_mean, expected_fraction):
    """Density error in percent of full scale."""
    if not (math.isfinite(measured_mean) and math.isfinite(expected_fraction)):
        raise ValueError("density or expected fraction not finite")
    return 100 * abs(measured_mean - expected_fraction)


def _finite_array(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} is empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds values that are not finite")
    return values
