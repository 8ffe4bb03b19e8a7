# Start-up at fast_hot after the drawn integrator

## What failed

The sign-off run of `.ci/run` on a clean clone of commit d7e3d68, the first in which every bench simulates integrator 1 and OTA 1 as their extraction and the bias runs 1.25 times the plan's, read 38.95 us for the startup row at fast_hot against 15.6 us. tt, slow_cold and slow_hot read 0 us. The sign-off run of d66d855 (schematic, old bias) had read 0 us at every corner, with both common modes within 12.4 mV of vcm.

The bench's record (startup.txt of that run) shows no slow start: after rst_n rises at 20 us, both output common modes of OTA 1 settle within 2 us, cm1 at 0.616 to 0.623 V and cm2 at 0.612 to 0.630 V, so 16 to 23 mV above vcm. The row's window is 20 mV, and the figure is the last time a phase end falls outside it, which jumps about with the few millivolts of ripple.

## Attempts

1. In the OTA cell each output ran beside the other output and the other side's sense reset node (outn beside rtp, 16.5 fF). The tracks were put in a mirrored order, each output beside its own reset node: `signoff sim signoff/mimcapdelta.toml startup --corner fast_hot` read 39.29 us, no better, and the change was taken back.

2. The bias reference diode was put back at 1 um (the plan's bias) in a copy of commit a77a2f5, with everything else as it is: the bench read 39.16 us, with the last four phase ends within 24.2 mV and 27.4 mV. The bias change is therefore not the cause.

## Not done yet

What remains is the extraction of integrator 1 and OTA 1, or trtol 1, which came in the same stretch of work; the schematic at trtol 1 has not been run at fast_hot. In the OTA cell's extraction the common-mode sense node cms couples 15.2 fF to rbp and 1.7 fF to rbn, the two sides of its switched sense capacitors, which may bias the common-mode loop, and is the first thing to look at. The row is listed in signoff/pending.
