"""mimcapdelta measurements"""

from .bitstream import bits_from_levels, error_pct, sndr_db, spectrum_dbfs, state_corrected_density
from .loop import phase_margin
from .noise import NoiseEstimate, chopped_density, noise_estimate
from .transient import edge_time, settling_time
from .wrdata import read_wrdata

__all__ = [
    "NoiseEstimate",
    "bits_from_levels",
    "chopped_density",
    "edge_time",
    "error_pct",
    "noise_estimate",
    "phase_margin",
    "read_wrdata",
    "settling_time",
    "sndr_db",
    "spectrum_dbfs",
    "state_corrected_density",
]
