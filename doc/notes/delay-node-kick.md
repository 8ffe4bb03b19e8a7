# Delay nodes kicked past the rails

## Failure

After the divider was mended, the whole-modulator transient still stopped with "timestep too small" at some p2d edges. The nodes that moved in the last timepoints were the outputs of the long-channel delay inverters (f2a, fb2), which went to -0.39 V and 1.35 V.

## Cause

Each of those inverters is a 0.15 um by 4 um pair driving only the next gate. Its gate-drain capacitance is a third of the load on its own output, so the sharp p2d edge it inverts kicked the output well past the rails before the slow inverter could respond, and the drain junctions began to conduct.

## Fix

A MIM capacitor now loads each delay node, 10 fF on the feedback chain (f1a, fb1, f2a, fb2) and 5 fF on the p1d and p2d chain (a1, a2, b1, b2). The kick falls to about a tenth, and the smallest non-overlap gap at tt grew from 9 ns to 17.5 ns, with p1d and p2d lagging p1 and p2 by 4.6 ns.
