# Whole-modulator transients stop with "timestep too small"

## Failure

Every whole-modulator transient (the modulator, dc, testmode and startup benches) stops sooner or later with "Timestep too small ... trouble with node vrefp", somewhere between 20 us and 220 us, that is after 5 to 100 clock cycles. The block benches (settling, offset, loops, noise) run through. The node that ngspice names is always vrefp or vcm, which are quiet at the failing instant.

## What was found

A record of every node over the last timepoints before each stop pointed at three causes, and each was mended:

| cause | fix | note |
|---|---|---|
| the chop divider rang round its loop at every p1 edge | master clocked by p2, reading the buffered chopb | chop-divider-race.md |
| the long-channel delay inverters were kicked 0.4 V past the rails | 5 fF and 10 fF MIM loads on the delay nodes | delay-node-kick.md |
| the NAND latch behind the StrongARM saw both inputs low during each evaluation | the inverters ahead of it switch at a low threshold, so only the losing side trips it | comparator decision time 2.1 ns at tt, 0 check failures in the comparator bench |

After these fixes the stops came later, but they did not go away. At some of the last stops the comparator's output, the clock generator's d latch and the latch nodes all flip within one timepoint. The stop at 196 us at tt comes instead two timepoints after the breakpoint of a clock edge, while only the clock input has begun to move, so the failing element is not yet known.

## What was tried, from the same deck at tt

| integration and tolerance | first stop |
|---|---|
| gear, reltol 1e-4, gmin 1e-10 | 89 us |
| gear, reltol 1e-3, gmin 1e-10 | 51 us to 196 us |
| gear with maxord 1 | 54 us |
| trap, reltol 1e-3 or 2e-3 | 20 us to 70 us, with trapezoidal ringing on the DAC lines |
| trap with xmu 0.3 | 29 us to 140 us |
| KLU, rshunt 1e12, cshunt 1e-16, itl4 100, 20 pF on the references | no lasting change |
| abstol 1e-10 or 1e-9 (gear), abstol 1e-9 with trap and xmu 0.3 | 25 us to 243 us |
| 10 fF MIM on the StrongARM nodes | 119 us |

## Status

Not mended. The rows that rest on a whole-modulator transient stay open in signoff/pending with this note as their reason. The next step is to find the device whose model does not converge at the latch decision, for example by bisecting the comparator and the clock generator's latches into behavioural-free transistor variants, one at a time, in the failing deck.
