"""Ideal second-order modulator for the measurement tests"""

import numpy as np


def modulate(inputs):
    """Bitstream of an ideal second-order modulator with integrator gains of one half."""
    first = second = 0.0
    bits = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        bits[index] = bit
        second += 0.5 * (first - bit)
        first += 0.5 * (value - bit)
    return bits
