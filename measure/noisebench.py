"""First integrator noise estimate bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .loop import phase_margin
from .noise import chopped_density, noise_estimate
from .post import CLOCK_HZ, OSR, parameter, progress, supply
from .wrdata import only_vector, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CHOP_HZ = CLOCK_HZ / 2
PROBE_HZ = 1e3

DECK = """* OTA 1 noise with its p2 load
.include {header}
.include {netlist}
.include {root}/benches/ota1_p2.inc
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
iib ibias 0 500n
xbias ibias vbn1 vbcm1 vbp2 vbn2 vbcm2 vbpc vbnc vcm vdd vss bias
vhi hi 0 {vdd}
vlo lo 0 0

* balanced test source at the broken loop, sink gates held
vt t1p t1n dc 0 ac 1
rtp t1p 0 1
rtn t1n 0 1
vcg1 cmg1 vbcm1 dc 0

* sampling capacitor, four units, to read its value at this corner
{sampling}
vcs cst 0 dc 0 ac 1

.control
dc vcg1 -0.15 0.15 0.001
let ocm = (v(y1p) + v(y1n)) / 2
meas dc vstar when ocm={vcm}
let low = vstar - 0.001
let high = vstar + 0.001
dc vcg1 $&low $&high 0.00001
let ocm = (v(y1p) + v(y1n)) / 2
meas dc vfine when ocm={vcm}
alter vcg1 dc=$&vfine
op
let cm = (v(y1p) + v(y1n)) / 2
echo "ota1_out_cm = $&cm"

set wr_vecnames
set wr_singlescale
ac dec 20 1k 1g
let t = -(v(vg1p) - v(vg1n)) / (v(t1p) - v(t1n))
wrdata loop.txt t
let cs = mag(i(vcs)) / (2 * pi * frequency)
meas ac cs_farad find cs at={probe}

noise v(y1p, y1n) vt dec 20 1k 100meg
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def sampling_units(root):
    """The Cs1 unit lines of the first integrator, moved onto the probe node."""
    text = (root / "spice" / "integrator1.spice").read_text()
    units = re.findall(r"(?m)^xcs\dp\s+\S+\s+\S+\s+(cap_cmim\s+.*)$", text)
    if len(units) != 4:
        raise ValueError(f"found {len(units)} positive Cs1 units in integrator1.spice, not 4")
    return "\n".join(f"xcs{index} cst 0 {unit}" for index, unit in enumerate(units))


def run_deck(folder, deck):
    path = folder / "noise.sp"
    path.write_text(deck)
    progress(f"running {path}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|failed!", done.stdout):
        raise ValueError(f"ngspice failed, see {folder / 'noise.log'}")
    found = re.search(r"(?m)^cs_farad\s*=\s*(\S+)", done.stdout)
    if not found:
        raise ValueError("the sampling capacitor was not measured")
    return float(found[1])


def corner_estimate(folder, header, netlist, temp):
    """Run the noise deck at the corner in folder and return the estimate with its ingredients."""
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, vdd=supply(), vrefp=parameter("VREFP"),
                       vrefn=parameter("VREFN"), vcm=parameter("VCM"), sampling=sampling_units(ROOT), probe=PROBE_HZ)
    cs = run_deck(folder, deck)

    # unity-gain frequency of the loop in p2
    table = read_wrdata(folder / "loop.txt")
    unity, margin = phase_margin(next(iter(table.values())), only_vector(table, "loop.txt", complex_data=True))
    progress(f"loop unity gain {unity / 1e6:.3f} MHz, phase margin {margin:.1f} deg")

    # OTA input-referred density folded into the band by the chopper
    table = read_wrdata(folder / "noise.txt")
    frequency, spectrum = next(iter(table.values())), only_vector(table, "noise.txt")
    density = chopped_density(frequency, spectrum, CHOP_HZ)
    at_chop = float(np.sqrt(np.interp(np.log(CHOP_HZ), np.log(frequency), spectrum**2)))
    progress(f"density {at_chop * 1e9:.2f} nV/rtHz at {CHOP_HZ / 1e3:g} kHz, "
             f"{density * 1e9:.2f} nV/rtHz over the chopper's odd harmonics")

    estimate = noise_estimate(temp, cs, OSR, density, unity)
    return estimate, density, unity, cs


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise ValueError("SIGNOFF_DIR is not a folder")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    estimate, density, unity, cs = corner_estimate(folder, header, netlist, parameter("TEMP"))
    figures = {"vn_uvrms": estimate.total_uvrms, "switch_uvrms": estimate.switch_uvrms, "ota_uvrms": estimate.ota_uvrms,
               "ota_density_nv": density * 1e9, "unity_gain_mhz": unity / 1e6, "cs_pf": cs * 1e12}
    progress("vn_uvrms is an estimate: the OTA's .noise density at the chopper's odd harmonics over the loop's noise bandwidth, plus computed kT/C")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        progress(f"noise: error: {error}")
        sys.exit(1)
