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

Every bench runs on trapezoidal steps with chgtol 1e-16 and trtol 2. The startup bench ran to its end at all four corners and the modulator bench at tt with these settings, and the dc and testmode benches at most corners. Two stops remain, and each is repeatable from the deck that signoff wrote.

The dc bench at fast_hot stops at 126.973 us. The stop comes 19.6 ns after a clock edge, while fb2, the end of the clock generator's feedback delay chain, falls through 0.82 V into the NOR gate of p1, after steps of about 1 ns. Only fb2, its MIM load and the gate nodes of the NOR's two devices move in the last steps, and then the step collapses to 5e-20 s with ngspice naming vcm. The same deck with the input common mode at 0.5 V stops at 34.199 us.

Sample 7 of the offset bench stops at 17.578125 us, exactly on the breakpoint of a clock edge. The steps before it are the bench's largest (20 ns), no node moves by more than 0.3 mV a step, and the step collapses at the breakpoint before the clock input has moved, with ngspice naming vrefp.

## Attempts on the remaining stops

Each run below is the deck that `signoff sim` wrote, with only its option line changed, run on one core.

| deck | settings | result |
|---|---|---|
| dc, fast_hot | trap, chgtol 1e-16, trtol 2 (project) | stops at 126.973 us, vcm |
| dc, fast_hot | trap with xmu 0.45, chgtol 1e-16, trtol 2 | stops at 63.477 us, vrefp |
| dc, fast_hot | gear, chgtol 1e-16, trtol 2 | stops at 159.18 us, vrefp |
| dc, fast_hot | trap, chgtol 1e-16, trtol 1 | runs to its end in about 40 minutes, error 0.195 %FS |
| dc, fast_hot, input common mode 0.5 V | trap, chgtol 1e-16, trtol 2 (project) | stops at 34.199 us, vrefp |
| dc, fast_hot, input common mode 0.5 V | trap with xmu 0.45, chgtol 1e-16, trtol 2 | stops at 38.087 us, vrefp |
| 4096-cycle record, tt | trap, chgtol 1e-16, trtol 2 (project), four threads | stops at 2.26758 ms in part 3 of 8, vrefp |
| 4096-cycle record, tt, resumed from the snapshot after part 2 | the same (the snapshot keeps its own options) | stops at 2.125 ms, vrefp |
| offset, sample 7 | trap, chgtol 1e-16, trtol 2 (project) | stops at 17.578125 us, vrefp |
| offset, sample 7 | trap with xmu 0.45, chgtol 1e-16, trtol 2 | runs to its end, vos_mv 0.0077 mV |
| offset, sample 7 | gear, chgtol 1e-16, trtol 2 (the row's earlier run) | runs to its end, vos_mv 0.0077 mV |

The stop moves with the integration method and its damping and falls at no circuit event: in each case the nodes that move are a logic edge or nothing at all, the node that ngspice names sits on 20 pF and does not move, and the same sample gives the same offset on gear steps and on damped trapezoidal steps. This is the simulator's step control failing with the kit's PSP devices, not a fault of the circuit. Trapezoidal steps with xmu 0.45 cannot replace the project settings, because the accuracy bench reads a delay error of 4.85% at tt and 2.97% at slow_cold with them, against the 2% row. Trapezoidal steps with trtol 1 ran the dc bench at fast_hot through, but they were tried on that one deck only, they cost more time points in every bench, and the 4096-cycle record was already running on trtol 2, so the project settings were kept.

## Status

After the bias cell took its sink-gate references from half-circuit copies and the chopper got eight fingers a device, the sign-off run on a clean clone of commit d66d855 ran the dc bench to its end at every corner (fast_hot 0.098 %FS) and all 20 offset samples (sample 7 reads 0.022 mV), so dc_accuracy and offset are met and no longer listed. The stops were not understood, only moved: a changed circuit takes other steps, and the 4096-cycle record still stopped on the same settings. sndr_transistor stays in signoff/pending with a reason that starts with 'tool:'. A bench that stops again after a later change is to be checked first against the runs above, with tighter steps (trtol 1) as the smallest own check.

On trtol 1 (the project settings since commit 8d6d17d), the 4096-cycle record at tt, started on commit 805a70f on one thread, wrote its part 3 at 3.064 ms (08:29 on 2026-12-25, resumed from the snapshot after part 2), so it ran past the instant at which both records on trtol 2 stopped. It was stopped after that part, because the comparator's latch-side inverters changed (note "Runts on dout from the comparator's SR latch"), and the record was started again on the changed circuit.
