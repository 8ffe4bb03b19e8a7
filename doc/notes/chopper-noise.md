# Model SNDR at slow_cold and the chopper's width

## Failure

The model bench read 77.64 dB at slow_cold against the 78 dB of the sndr row, the mean of eight seeded records of 65536 cycles, while tt, slow_hot and fast_hot read 80.29, 79.16 and 79.77 dB. Thermal noise sets the figure at every corner (the model gives 84.75 dB at tt without noise), and the noise estimate at 0 C was 25.05 uVrms, 22.81 uVrms of it from the OTA term.

## Cause

The OTA term comes from .noise of OTA 1 with its p2 load, and that load includes both choppers. Each chopper path had 9.3 kOhm at slow_cold (1.08 V, 0 C, 0.6 V on the switch). The input chopper's two paths sit in series with OTA 1's inputs, so their thermal noise adds to the OTA's input-referred white floor, at the corner where the switches have the least gate drive.

## Fix

Every device of the chopper cell now has eight fingers instead of two (NMOS 8u/0.28u, PMOS 11.2u/0.15u), a quarter of the resistance. The runs below are `signoff sim signoff/mimcapdelta.toml BENCH --corner ...` on the schematic, each with only the chopper changed.

| chopper fingers | model sndr_db at slow_cold | noise estimate at 0 C | settling at slow_cold | settling at tt |
|---|---|---|---|---|
| 2 (before) | 77.64 dB | 25.05 uVrms | 0.669 us | 0.491 us |
| 4 | 78.25 dB | 23.29 uVrms | 0.713 us | not run |
| 8 (kept) | 78.78 dB | 21.49 uVrms | 0.723 us | 0.508 us |

With eight fingers the model reads 80.57, 78.78, 79.70 and 79.63 dB at tt, slow_cold, slow_hot and fast_hot. Every phase margin stays above 90 degrees (loops bench at the four corners), and OTA 1's loop still crosses unity near 33 MHz at slow_cold, because the p2 switches on the virtual-ground side, not the chopper, hide the integrating capacitors there (doc/notes/loops-operating-point.md).

The wider chopper costs settling time, because it loads the virtual ground and OTA 1's outputs: 0.723 us at slow_cold leaves 10% of the 0.8 us row, and the drawn integrator's wiring will take part of that. The chopper also injects four times the charge at each toggle. Its residual offset is judged by the offset row's 20 samples in the sign-off run, which had not been run on the wider chopper when this note was written.
