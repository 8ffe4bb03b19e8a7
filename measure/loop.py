"""Loop stability figures"""

import math

import numpy as np


def phase_margin(freq, loop_gain):
    """Unity-gain frequency in Hz and phase margin in degrees of a return ratio.

    ``loop_gain`` is the complex return ratio T of a negative feedback loop,
    large, positive and real at low frequency. The first crossing of
    |T| = 1 is interpolated in log frequency, and the phase margin is 180
    plus the unwrapped phase of T there.

    Raises ValueError if |T| is below 1 at the lowest frequency or never
    falls below 1, or if the lowest-frequency phase is more than 30 degrees
    from zero, which points to a sign error in the testbench.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or freq.size < 2:
        raise ValueError("frequency and return ratio must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("frequency or return ratio holds values that are not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("return ratio is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # check the low-frequency end
    if magnitude[0] < 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, below 1")
    if abs(phase[0]) > 30:
        raise ValueError(f"phase of T is {phase[0]:.1f} deg at {freq[0]:.3g} Hz, not near 0 (sign error?)")

    # find the first crossing of one
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1

    # interpolate in log frequency
    log_freq = np.log10(freq[lower:upper + 1])
    log_magnitude = np.log10(magnitude[lower:upper + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    unity = 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(unity), float(180 + crossing_phase)
