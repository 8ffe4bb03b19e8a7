"""Spectrum of a model bitstream"""

import sys
from pathlib import Path

import numpy as np

from measure.bitstream import spectrum_dbfs

CLOCK_HZ = 512e3


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        sys.exit(f"spectrum_from_bits: no bitstream at {source}")
    bits = np.loadtxt(source)
    if bits.ndim != 1 or bits.size < 1024 or not np.all((bits == 0) | (bits == 1)):
        sys.exit(f"spectrum_from_bits: {source} is not a column of at least 1024 zeros and ones")
    print(f"spectrum_from_bits: {bits.size} bits from {source}", file=sys.stderr)

    # map the bits to plus and minus full scale
    frequency, level = spectrum_dbfs(2 * bits - 1, CLOCK_HZ)
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(target, np.column_stack([frequency, level]), delimiter=",", header="frequency_hz,level_dbfs", comments="")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m scripts.spectrum_from_bits BITS CSV")
    main(sys.argv[1], sys.argv[2])
