# Whole-modulator transients stopped with "timestep too small"

## Failure

At ngspice's default charge tolerance every whole-modulator transient (the modulator, dc, testmode and startup benches) stopped with "timestep too small", naming vrefp or vcm, after 5 to 100 clock cycles. The earlier diagnoses made at those settings (chop divider race, delay-node kick, NAND latch) are reviewed in their own notes, and the chop divider race turned out to be an artefact of the loose steps.

## Cause

The loose charge tolerance let steps of tens of nanoseconds run across latch transitions (doc/notes/transient-settings.md). With the project settings the stops moved or went away, depending on the integration method:

| settings | modulator bench at tt, 282 cycles | 4096-cycle record at tt |
|---|---|---|
| gear, chgtol 1e-16 trtol 2 | stopped at 395.508 us | stopped at 395.508 us |
| trap, chgtol 1e-16 trtol 2 | ran to its end, 1594 s | running (doc/notes/transient-run-time.md) |
| trap, chgtol 1e-15 trtol 1 | stopped at 50.8 us (60 us window) | not run |

The gear stop falls at the same instant in both decks, so it is deterministic. ngspice names vrefp, which sits on 20 pF and 100 Ohm and does not move at that instant, and the step collapses to 5e-20 s. An earlier diagnostic run with a private copy of the models whose gate current was switched off ran through at default settings, which points at the kit's PSP gate-current model together with gear steps. The product uses the kit's models as they are.

## Fix

The stops are not all gone on trapezoidal steps. The dc bench at fast_hot stops at 126.973 us, at the same instant when it is rerun with every node saved. The stop comes 19.6 ns after a clock edge, while fb2, the end of the clock generator's feedback delay chain, falls through 0.82 V into the NOR gate of p1, after steps of about 1 ns. Only fb2, its MIM load and the gate nodes of the NOR's two devices move in the last steps, and then the step collapses to 5e-20 s with ngspice naming vcm. Sample 7 of the offset bench stops at 17.578125 us, exactly on the breakpoint of a clock edge. The steps before it are the bench's largest (20 ns), no node moves by more than 0.3 mV a step, and the step collapses at the breakpoint before the clock input has moved, with ngspice naming vrefp. The cause was not found in either case. Both stops are repeatable from the run's deck, and the other 19 offset samples run through.

Every bench runs on trapezoidal steps with chgtol 1e-16 and trtol 2. The startup bench ran to its end at all four corners and the modulator bench at tt with these settings. The dc and testmode benches are judged by the sign-off run at every corner. Where one of them still stops, its row stays in signoff/pending with the stop time.
