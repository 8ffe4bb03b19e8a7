# Delay nodes kicked past the rails

## Failure

The outputs of the long-channel delay inverters of the clock generator (f1a, fb1, f2a, fb2 after 4 um channels, a1, a2, b1, b2 after 2 um channels) swing well past the rails at every phase edge.

## Cause

Each of those inverters is 0.15 um wide and drives only the next gate. Its gate capacitance to the channel is a large part of the load on its own output, so the sharp phase edge that it inverts kicks the output past the rail before the slow inverter can respond.

The kick is real and not an artefact of loose steps. With the project settings, in the whole modulator at tt after the supply has settled, f1a swings from -0.52 V to 1.61 V without loads on the delay nodes, and from -0.25 V to 1.39 V with them. The first revision of this note claimed a tenth of the kick with the loads, which came from a run at default settings.

## Fix

A MIM capacitor loads each delay node, 10 fF on the feedback chain and 5 fF on the p1d and p2d chain. The kick falls to about half, so the drain junctions stay below 0.25 V of forward bias, and the smallest non-overlap gap at tt is 17.6 ns with p1d and p2d lagging p1 and p2 by 4.6 ns. The loads cost no run time (doc/notes/transient-run-time.md).
