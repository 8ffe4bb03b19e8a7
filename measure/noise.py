"""Integrator noise estimate"""

import math
from typing import NamedTuple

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
