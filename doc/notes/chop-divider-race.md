# Chop divider raced on every p1 edge

## Failure

Whole-modulator transients stopped with "timestep too small" a few cycles after reset, always at a p1 edge, while the clock generator bench alone passed. A record of every node over the last few timepoints showed the chop divider's master and slave latches flipping within one step, and chop toggling at some p2 edges as well as at p1.

## Cause

The master and slave pass gates of the divider were clocked by p1 and its complement. During each p1 edge both conduct for a moment, and the loop through master, slave and the output inverter has three inversions, so it rang like a ring oscillator. The master also read the slave's own node qb, so the charge it held from the last cycle dragged qb when it opened, and with the chopper's gates on chop this was enough to flip the slave.

## Fix

The master now opens in p2 and the slave in p1. The two phases never overlap, so no path runs round the divider at any edge. The master reads the buffered chopb instead of qb, which its charge cannot move. The clock generator bench and the whole-modulator benches were rerun after the change.
