# Residual offset misses its row

## Failure

The offset bench, integrator 1 with integrator 2 as its load, input shorted and DAC off, gives a worst residual offset of 5.15 mV over the 17 of 20 mismatch samples that ran, against 0.5 mV. The samples spread from 0.22 mV to 5.15 mV, and twelve lie above 0.5 mV. Three samples stopped with "timestep too small".

## Cause

Not found yet. The spread is ten times what threshold mismatch of the top-plate switches alone gives by the plan's estimate, so a larger term is at work. Candidates are the reset switch across Cint1, which opens once at the start of the 64 cycles and is read in the drift, and the charge that the chopper's larger gates inject unequally at each chop edge. The run with mismatch on the top-plate switches alone, which would separate their share, was not made.

## Status

Open, listed in signoff/pending with its best figure.
