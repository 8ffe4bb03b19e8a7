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

## Status

The startup row stays in signoff/pending with these figures and attempts. The loop is differential, and the dc and testmode benches judge the modulator's function at every corner with these common-mode errors in place.
