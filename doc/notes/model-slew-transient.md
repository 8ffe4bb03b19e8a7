# Slew of the OTAs outside the broken-loop network

## Failure

The first slew bench stepped the test sources of the loop-broken p2 networks that the loops bench uses (benches/ota1_p2.inc). The transient stopped at its first point with "Timestep too small; initial timepoint: trouble with node tp1".

## Cause

The broken loop closes at DC through 1e12 H and opens for AC through 1 F. Both elements are meant for the operating point and the AC sweep only, and in a transient they make the virtual-ground nodes stiff beyond what the step control can handle.

## Fix

benches/model/slew.sp drives each OTA's inputs directly and loads its outputs with its own p2 network (integrating capacitor, sampling capacitors on the references through their switches, the next stage and the wire loads). Each virtual ground is held at vcm through 1 GOhm, which is 6 ms with its capacitance and therefore invisible over the 9 us of the steps. The common-mode loops are broken through 1 TOhm with the sink gates held where the output common mode sits at vcm, as in the loops bench. The settling time constants come from a small-signal step of each integrator closed in p2 (benches/model/step.sp).
