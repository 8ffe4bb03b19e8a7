# Output common mode off vcm at the slow and fast corners

## Failure

The startup bench ran to its end at every corner with the project settings, 40 us after rst_n rises. OTA 1's output common mode settles 17 mV below vcm at tt, 64 mV below at slow_cold, 53 mV below at slow_hot and 22 mV above at fast_hot. The startup row asks for both common modes within 20 mV of vcm, so it is met at tt alone (2.77 us). OTA 2's common mode sits 7, 26, 24 and 10 mV off.

## Cause

The switched-capacitor common-mode feedback has no gain of its own. In steady state the charge on the refresh capacitors makes the sense node sit at vbcm plus the output common mode's error, so the output common mode is off vcm by exactly the difference between the sink gate voltage that balances the OTA and its replica vbcm. The loops bench finds that gate voltage (ota1_cmfb_offset_v and ota2_cmfb_offset_v in its log), and its offsets match the transient errors above to within 1 mV.

| corner | OTA 1 | OTA 2 |
|---|---|---|
| tt | -16 mV | -6 mV |
| slow_cold | -63 mV | -23 mV |
| slow_hot | -52 mV | -22 mV |
| fast_hot | +22 mV | +10 mV |

## Attempts

Each attempt changed only the finger widths in cells/ota.sch so that the OTA's mirrors match the unit widths of their replicas in the bias cell, and was judged by the loops bench at every corner on a copy of the project. The table gives OTA 1 and OTA 2.

| attempt | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1: sinks in eight 0.25 um fingers | -24, -14 mV | -46, -6 mV | -40, -9 mV | -12, -24 mV |
| 2: as 1, tail in 0.25 um fingers | -34, -24 mV | -16, +14 mV | -18, +9 mV | not run |
| 3: as 2, PMOS sources in 1 um fingers | -23, -15 mV | -9, +17 mV | -10, +14 mV | -53, -86 mV |

Matching the geometry moves the error from one corner to another but leaves a spread of 40 mV to 100 mV across the corners, so no attempt meets 20 mV everywhere and none was kept. The error follows how each mirror's current changes with its drain voltage and the corner, not the widths alone. A common-mode loop with gain of its own (a continuous-time common-mode amplifier, or a switched-capacitor loop that integrates the error) would remove the dependence on the replica and needs its own review.

## Fix

A probe of the loops bench's operating point showed where the current goes. At slow_cold OTA 1's tail carries 5.39 uA instead of 4 uA, and its sinks 0.90 uA instead of 2 uA, while the old replica (a PMOS mirror of ibias into a diode) knew nothing of either. A plain copy of the half circuit was tried first: a PMOS source at half scale, a PMOS cascode finger on vbpc and one tail finger on vbn1, leaving the rest of the source's current to the sink diode. Its tail finger had 1 V across it instead of the tail's 0.3 V, drew 30% more than a quarter of the tail, and left the error at +30, +60, +35 and +32 mV for OTA 1.

The bias cell now builds each sink gate reference (vbcm1, vbcm2) from a half-scale copy of its OTA's half circuit, input finger included:

| device | copy of | gate | current, OTA 1 and OTA 2 copies |
|---|---|---|---|
| MP3, MP4 | two source fingers | ibias, vbp2 | 2 uA, 0.5 uA |
| MC1, MC2 | one cascode finger | vbpc | 1 uA, 0.25 uA |
| MI1, MI2 | one input finger | vcm | 1 uA, 0.25 uA |
| MT1, MT2 | one tail finger | vbn1, vbn2 | 1 uA, 0.25 uA |
| MN3, MN4 | sink diode, half a finger | its drain | what the source leaves |

Each device of the copy sees the voltages of its OTA's devices, so the copy's sink takes the current that the OTA's sink must take, and its gate sits where the OTA's common-mode loop needs it. The bias cell gains a vcm input for the input fingers. The copies add 2.1 uA to the supply current, about 2.6 uW at 1.2 V.

| corner | OTA 1 | OTA 2 |
|---|---|---|
| tt | 0.0 mV | -2.9 mV |
| slow_cold | -5.7 mV | -7.3 mV |
| slow_hot | -3.3 mV | -6.7 mV |
| fast_hot | +10.2 mV | +1.8 mV |

These are the loops bench's offsets (`signoff sim signoff/mimcapdelta.toml loops --corner tt,slow_cold,slow_hot,fast_hot`, schematic), and every phase margin stayed as it was. The startup bench at the same four corners then read common modes within 0.4, 6.1, 3.7 and 12.3 mV of vcm for OTA 1 and 3.4, 8.1, 7.2 and 4.8 mV for OTA 2 over the last four phases. Both stayed inside the 20 mV window at every phase end after rst_n rose, because the reset presets the outputs to vcm, so the row reads 0 us at every corner.

## Status

The startup row is met at every corner on the schematic. The copies follow the OTA's input common mode only as far as it stays at vcm, so an input common mode of 0.5 V or 0.7 V leaves a larger error, and mismatch between a copy and its OTA adds to it; neither has been run against the 20 mV window.

The sink copies later gained a cascode on vbnc each, because the diode ran at VDS = VGS while the OTA's sink sits under its own cascode, which left +10.3 mV at fast_hot on the extraction (doc/notes/startup-fast-hot.md).
