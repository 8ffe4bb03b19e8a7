"""Integrator noise estimate"""

import math
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseEstimate(NamedTuple):
    total_uvrms: float
    switch_uvrms: float
    ota_uvrms: float


def noise_estimate(temp_c, cs_farad, osr, ota_density_v_per_rthz, unity_gain_hz):
    """In-band input-referred noise of the first integrator in uVrms.

    ============  ===================================  ==========================
    term          power (V^2)                          origin
    ============  ===================================  ==========================
    switch        4 k T / (Cs OSR)                     kT/C of both phases and
                                                       both sides
    OTA           S (pi/2) f_u / OSR                   white input density S
                                                       (V^2/Hz) over the noise
                                                       bandwidth of a one-pole
                                                       loop with unity gain f_u
    total         sum of both
    ============  ===================================  ==========================
    """
    values = (temp_c, cs_farad, osr, ota_density_v_per_rthz, unity_gain_hz)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("noise estimate input not finite")
    kelvin = temp_c + 273.15
    if kelvin <= 0 or cs_farad <= 0 or osr <= 0 or unity_gain_hz <= 0 or ota_density_v_per_rthz < 0:
        raise ValueError("temperature, Cs, OSR and f_u must be positive and the density not negative")

    switch = 4 * BOLTZMANN * kelvin / (cs_farad * osr)
    ota = ota_density_v_per_rthz ** 2 * (math.pi / 2) * unity_gain_hz / osr
    return NoiseEstimate(
        total_uvrms=1e6 * math.sqrt(switch + ota),
        switch_uvrms=1e6 * math.sqrt(switch),
        ota_uvrms=1e6 * math.sqrt(ota),
    )


def chopped_density(frequency, density, chop_hz, harmonics_least=99):
    """Input-referred density that a square-wave chopper at chop_hz folds into the band, in V/rtHz.

    The chopper's odd harmonics k move the density at k chop_hz to DC with
    power weights 8/(pi^2 k^2), which sum to one. Each odd multiple up to the
    top of the sweep is read by interpolating the power density in log
    frequency, and the weight of the harmonics beyond it is given the density
    at the top. The sweep must reach harmonic harmonics_least, so that this
    remainder stays below 0.4%.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise sweep holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must be positive and rising, densities not negative")
    if not (math.isfinite(chop_hz) and chop_hz > 0):
        raise ValueError(f"chopper frequency {chop_hz} is not positive")
    if frequency[0] > chop_hz or frequency[-1] < harmonics_least * chop_hz:
        raise ValueError(
            f"the sweep from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz does not cover "
            f"{chop_hz:.4g} Hz to {harmonics_least * chop_hz:.4g} Hz"
        )

    # weight the odd multiples inside the sweep, and the rest at its top
    harmonics = np.arange(1, int(frequency[-1] // chop_hz) + 1, 2)
    weights = 8 / (math.pi**2 * harmonics**2)
    power = np.interp(np.log(harmonics * chop_hz), np.log(frequency), density**2)
    total = np.dot(weights, power) + (1 - weights.sum()) * density[-1] ** 2
    return float(math.sqrt(total))
