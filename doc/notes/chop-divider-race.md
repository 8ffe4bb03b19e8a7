# Chop divider raced on every p1 edge

## Failure

At ngspice's default charge tolerance the whole-modulator transients showed chop toggling at some p2 edges as well as at p1, and they stopped a few cycles after reset. The divider's master and slave were then clocked by p1 and its complement.

## Cause

The loose steps, not the divider. With the project settings (doc/notes/transient-settings.md) the clock generator of that time, taken from the first revision of cells/clkgen.sch, passes its cell bench at tt with no check failure: chop toggles once a cycle, the smallest non-overlap gap is 9.2 ns and the delayed phases lag by 2.5 ns. The same bench at default settings had shown the race.

## Fix

The divider was rebuilt with its master open in p2 and its slave in p1, reading the buffered chopb, and it is kept so. The two phases never overlap, so no path runs round the divider even with skew between a phase and its complement, which a single phase and its inverted copy cannot promise. The accuracy bench checks that chop toggles exactly once a period in the running modulator at every corner.
