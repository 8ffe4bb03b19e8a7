# A planted case that stopped ngspice on another machine

## What failed

The project's CI ran `.ci/run` on commit 3e2f27d on its own machine and failed in the planted cases: under tests/faults/loose_charge_tolerance.patch, which raised trtol from the project's 1 to 4, the accuracy bench at tt stopped with "timestep too small" at 42.008 us, with trouble at node vrefp. The accuracy_delay row had no value at tt, and signoff counts a run that stops as no catch, so the faults check failed. The other four planted cases were caught, and the modulator's rows ended as on this machine (every row met but sndr_transistor, which is pending).

On this machine the same patch on a clone of 3e2f27d (`signoff sim signoff/mimcapdelta.toml accuracy` at each corner) read 139.5%, 25.4%, 59.6% and 109.0% at tt, slow_cold, slow_hot and fast_hot, and ran to its end at every corner.

## Cause

Under a loose step control the outcome hangs on round-off, as the note "Extraction order and a planted case that flipped" found with two element orders: a step that runs across a latch edge either lands near a solution or leaves Newton's iteration without one, and then the step is cut to 5e-20 s and ngspice stops. The CI machine builds the project in another folder, and Magic's extraction of integrator 1, though the same in every run in one folder, lists its elements in another order in another folder: clones of the project in three folders of this machine gave three orders of 1199 capacitors and 177 devices, with the same total capacitance on every net to 0.001 fF, while the two timed runs in one folder (commits 04f511c and 4b170ca, the same circuit) gave the same figure in every row. A new order changes the round-off of every step, so the deck that ran to its end here can stop there. Whether the CI machine also rounds differently was not looked at.

To see how often that happens, the decks that signoff wrote for the four corners were run by hand out of CI with the option line replaced, each as written and with the 100 Ohm reference resistor rrp moved by 0.01 to 0.07 Ohm (in the first runs by 1e-6 Ohm, or ccm's 20 pF by 1e-6 pF), which changes nothing that a figure needs but changes the round-off of every step:

| settings (trapezoidal unless gear is named) | runs to the end | stopped with "timestep too small" | delay error of the runs that ended |
|---|---|---|---|
| trtol 4 (the planted case) | 27 | 1 (slow_hot, 26.4 us) | 25.4% to 190.8% |
| trtol 3 | 12 | 0 | 2.05% to 117.3%, 2.05% to 2.29% at slow_cold |
| reltol 1e-2 | 29 | 3 | 21.6% to 282.5% |
| chgtol 1e-14 (ngspice's default) | 9 | 3 | 99.7% to 270.5% |
| gear, trtol 7 | 8 | 0 | 4.71% to 60.2% |
| gear, trtol 20 | 18 | 2 | 26.4% to 67.6% |
| xmu 0, trtol 1 | 32 | 0 | 4.13% to 7.63% |
| vntol 1e-2, trtol 1 | 4 | 0 | 0.03% to 0.42%, no catch |

Every stop in the table was at node vrefp, 13 to 27 ns after a clock edge, where the clock generator's phases change. The corner runs of the trtol 4 case in the timed CI runs and planted-case runs of commits 805a70f, c5a8c72, 79cd70f, 55c0012, 04f511c and 3e2f27d (this machine and the CI machine) and of the four signoff runs above stopped twice in 28 (805a70f at slow_cold, 32.2 us, and 3e2f27d at tt in CI); with the table, 3 stops in 56 runs, so a run of its four corners fails about one time in five. Loosening the truncation-error control in other ways stopped too: reltol 1e-2, chgtol 1e-14 and gear at trtol 20 in 2 or 3 of their runs. trtol 3 and gear at trtol 7 ran 12 and 8 times without a stop, but trtol 3 read as little as 2.05% at slow_cold, a catch by a hair, and stopped at slow_hot on commit 805a70f (note "Transient settings").

## Fix

The planted case is now tests/faults/backward_euler_steps.patch: the trapezoidal steps are mixed fully with backward Euler (ngspice's xmu from its default 0.5 to 0) while trtol stays at 1. Every step then carries backward Euler's first-order error while the step control keeps trtol 1, the inverter chain switches with a wrong delay, and the steps stay short, so the run does not stop: the 32 runs of the table, eight at each corner, ended without a stop and read 5.11% to 5.99% at tt, 4.13% to 4.53% at slow_cold, 5.26% to 5.77% at slow_hot and 7.17% to 7.63% at fast_hot, against the row's 2%. The error moves little with the round-off because it is the rule's, not a latch edge met or missed. The chain comes out fast, 0.165 ns against 0.174 ns at tt, and the run takes 17,253 time points at tt, against 8,526 under trtol 4 and 16,153 with only vntol loosened to 1e-2 (which the row does not catch).

The trtol 4 patch is taken out, since a case whose catch hangs on round-off would fail CI without a fault of the product. The accuracy bench still catches a raised trtol whenever the run ends, as every run of the table shows.

## In CI

The timed run of `.ci/run` on a clean clone of commit 4b170ca, the first with the new case, read 6.30%, 4.55%, 6.12% and 7.24% at tt, slow_cold, slow_hot and fast_hot under it, ran every corner to its end and caught all five planted cases. That clone's extraction is in another element order than the decks of the table, and its figures lie within the table's ranges or up to 0.35 points outside them. signoff runs a planted case's corners one after another, and the four runs of this case took 3.5 to 4 minutes each, so the planted cases took 901 s of that run, against 535 s and 836 s in the runs of commits 55c0012 and 04f511c, where trtol 4 took about half the time points.

## What was run

The four signoff runs of the accuracy bench under the trtol 4 patch on a clone of commit 3e2f27d, the hand runs of the table from those decks, one thread each, on this machine, and the timed CI run above. The extractions of integrator 1 were compared by their sorted elements and by the total capacitance on each net. The CI machine's log was read only as far as the lines that `issues ci` prints.
