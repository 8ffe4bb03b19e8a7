# OTA 1 gain at fast_hot and the swing sweep of the model bench

## Failure

The model bench stopped at fast_hot with "the gain does not fall to half within the sweep on both sides". Its DC transfer of OTA 1 (benches/model/slew.sp) swept the differential input over plus and minus 4 mV, which took the output of every other corner well into saturation.

## Cause

OTA 1's open-loop gain with its p2 load is 206 at fast_hot (ff, 1.32 V, 70 C), against 783 at tt. Over plus and minus 4 mV the output then reached only 0.74 V differential, where the gain was still 96, so the half-gain point was never crossed on either side. The gain at the centre of the transfer is also lower than in its wings at this corner (198 at zero, 206 at 0.4 V), so the peak is not at the centre.

## Fix

The sweep now covers plus and minus 10 mV in steps of 10 uV at every corner. The bench still fails when a half-gain point lies outside the sweep. A gain of 206 leaves a leak of about 0.1% a cycle in integrator 1, far below the band edge of 2.5% a cycle, and the model's SNDR at fast_hot moves by less than 0.2 dB against a gain of 783 (model runs with the fast_hot parameters).
