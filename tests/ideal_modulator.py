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


def modulate_with_states(inputs, gain1=0.2, gain2=0.5, feedback2=0.2, reference=0.6):
    """Decisions and integrator states, in volts, of the loop with the product's coefficients.

    Sample k holds the decision of cycle k, taken on the second state at the end of
    cycle k - 1, and both states at the end of cycle k, as the dc bench reads them.
    """
    first = second = 0.0
    bits = np.empty(len(inputs))
    states = np.empty((len(inputs), 2))
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        held = first
        first += gain1 * reference * (value - bit)
        second += gain2 * held - feedback2 * reference * bit
        bits[index] = bit
        states[index] = first, second
    return bits, states
