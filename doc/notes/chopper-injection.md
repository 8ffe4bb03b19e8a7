# Chopper charge injection in the drawn integrator

## What failed

The sign-off run of `.ci/run` on a clean clone of commit d7e3d68, the first with integrator 1 extracted, read the offset row at 0.290 to 0.612 mV over its 20 mismatch samples at tt, two of them above 0.5 mV. On the schematic the same row had read 0.002 to 0.179 mV (sign-off run of d66d855). Every sample drifted the same way, by 3.7 to 7.8 mV over 64 cycles, so the offset was systematic, not from mismatch.

## Cause

Charge that the chop and chopb edges put on OTA 1's input nodes (oinp, oinn, between the input chopper and the OTA) changes sign every cycle, like the chop clock, and the output chopper turns it into a steady charge on the integrating capacitors, an offset. On the virtual-ground side of the chopper the same charge alternates in sign and cancels over two cycles.

In the first drawing each chopper was one row of 32 fingers per device type whose two end columns were both oinp (for the input chopper), so oinp had more unshared diffusion and gate edge than oinn. In the extraction, chop minus chopb coupled -0.46 fF into oinp and +0.11 fF into oinn, 0.57 fF apart. At a 1.2 V clock swing that is about 0.7 fC a cycle, the size of the drift seen.

## Fix

Each chopper is drawn as two rows of diffusion with half the fingers of every switch (layout/integrator1.tcl, chopper_rows). The second row starts from the other side's net, so each row ends on both sides once. The difference fell to 0.28 fF. DRC and LVS stay clean (make layout).

With it, the offset bench over its 20 samples (`signoff sim signoff/mimcapdelta.toml offset --corner tt`, extracted integrator 1, drift over 32 cycles) read the figures below.

| run | drift over | worst sample | least | row |
|---|---|---|---|---|
| sign-off run of d7e3d68, one row a chopper | 64 cycles | 0.612 mV (sample 16) | 0.290 mV | missed |
| signoff sim, one row a chopper | 32 cycles | 0.616 mV (sample 16) | 0.291 mV | missed |
| signoff sim, two rows a chopper | 32 cycles | 0.269 mV (sample 11) | 0.030 mV | met |

The remaining 0.28 fF and the other sides' differences of the drawn wiring still leave a systematic part of about 0.1 mV; the schematic's worst was 0.179 mV.
