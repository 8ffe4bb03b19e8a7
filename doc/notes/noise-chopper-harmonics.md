# OTA noise density under the chopper

## Failure

The noise bench took the least point of OTA 1's input-referred density between 100 kHz and 5 MHz as its white floor: 41.6 nV/rtHz at 2 MHz at tt and 70 C. The chopper runs at fs/2 (256 kHz), and it does not bring the least density into the band. It brings the density at every odd multiple of 256 kHz, weighted by the power of the square wave's harmonics. There the density is higher (46.6 nV/rtHz at 256 kHz, 42.5 nV/rtHz at 768 kHz), so the estimate read low.

## Fix

The OTA term now uses the density over the chopper's odd harmonics k, with weights 8/(pi^2 k^2), read from the same .noise sweep (`measure.noise.chopped_density`, measure/README.md). The model bench takes the same figure, because it runs the noise estimate through the same function.

`signoff sim` of the noise bench at each corner, all at 70 C with OTA 1 extracted:

| corner | density, before (nV/rtHz) | density, after (nV/rtHz) | vn_uvrms, before | vn_uvrms, after |
|---|---|---|---|---|
| tt | 41.57 | 45.92 | 15.22 | 15.81 |
| slow_cold | not rerun | 42.28 | 15.00 | 15.57 |
| slow_hot | not rerun | 42.28 | 15.00 | 15.57 |
| fast_hot | not rerun | 49.40 | 16.06 | 16.60 |

The before figures at slow_cold, slow_hot and fast_hot are from the sign-off run of d7e3d68. Both slow corners run at 70 C and 1.08 V on the ss models, so they read the same. The row's limit of 20 uVrms is still met at every corner. The model's SNDR was not rerun with the new density.
