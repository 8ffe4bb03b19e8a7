# Transient settings

Every bench runs with one set of transient settings, given once in signoff/mimcapdelta.toml:

```
method=trap reltol=1e-3 chgtol=1e-16 trtol=1
```

The settling and loops benches add reltol=1e-4 for their 0.05% band and their operating point search. No bench sets gmin, abstol or the integration method of its own.

## Why the default is not used

ngspice's default charge tolerance (chgtol 1e-14 C, trtol 7) is far larger than the charge that a logic node of this modulator moves, a few femtocoulombs. The step control then never acts on the logic nodes, and steps of tens of nanoseconds are taken across latch transitions. At the default settings the accuracy bench reads 2.3 ps for six minimum inverters that take 176 ps, and the modulator beside them stopped with "timestep too small" at 35 us.

## Accuracy bench

The accuracy bench (benches/accuracy.sp) runs the whole modulator from its supply ramp over 24 cycles with the project settings, beside a chain of six minimum inverters on a supply of its own. It prints two figures, each held by a project row at every corner:

| row | figure | limit | what it catches |
|---|---|---|---|
| accuracy_delay | delay_error_pct | at most 2% | the chain's delay in p2 of cycle 16 against the same chain's first edges simulated with 2 ps steps |
| accuracy_chop | chop_faults | 0 | periods of p1 after 8 cycles, counted between falling edges of p1, in which chop does not toggle exactly once |

In the first sign-off run the periods were counted between rising edges of p1, and the row read faults at fast_hot, where chop changes within about a nanosecond of p1's rise and so landed on either side of the window's edge. Counted between falling edges, the same run's data reads no fault at any corner.

The planted case tests/faults/backward_euler_steps.patch mixes the trapezoidal steps fully with backward Euler (xmu 0) at the project's trtol 1, and the accuracy_delay row must fail (note "A planted case that stopped ngspice on another machine"). Until commit 3e2f27d the planted case was tests/faults/loose_charge_tolerance.patch, which raised trtol from the project's 1 to 4; the rest of this section is about that case. When the project ran at trtol 2, the same raise to 4 read 101%, 25%, 60% and 166% at tt, slow_cold, slow_hot and fast_hot, and chop missed or doubled its toggle in 5 to 9 periods. A patch that dropped chgtol and trtol altogether made some runs stop with "timestep too small", which is no catch, so it is not used.

On trtol 1 the case gave two answers in two timed CI runs, because the extraction of the drawn cells came out in another order in every run (note "Extraction order and a planted case that flipped"). On commit 805a70f it read 126.8%, 59.6% and 109.0% at tt, slow_hot and fast_hot, but at slow_cold ngspice stopped with "timestep too small" at 32.2 us, with trouble at node vrefp, so the row had no value there and signoff did not count the case as caught. On commit c5a8c72 it read 76.7%, 25.4%, 59.6% and 109.0% and was caught. With the extraction fixed in order (commit 79cd70f) it read 101.2%, 25.4%, 59.6% and 109.0% in the planted-case runs of `signoff run signoff/mimcapdelta.toml --only faults` on a clean clone, so the row fails at every corner. That run was stopped once these runs had ended, before its baseline of the whole spec group, so signoff gave no verdict on it. The decks of the run on 805a70f were also run by hand with other values of trtol, once each:

| trtol | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 2 | 2.62% | 0.90% | 1.24% | 44.3% |
| 3 | 38.8% | 2.11% | stopped at 20.5 us | 75.6% |
| 4 | 126.8% (CI run) | stopped at 32.2 us | 59.6% (CI run) | 109.0% (CI run) |

A loose setting makes the outcome hang on round-off: the same deck stops each time it is run, while the same circuit in another element order runs through. trtol 2 reads 2.62% at tt on the present circuit, above the row's 2%, which is why the project runs at trtol 1.

## Candidates

Each candidate was run once in the accuracy bench at tt, out of CI, from the deck that signoff wrote with the option line replaced. Time is the whole bench on one core.

| settings | rise error | fall error | chop | time |
|---|---|---|---|---|
| gear, default chgtol and trtol | 98.7% (2.3 ps for 176 ps) | 99.8% | stopped at 35.2 us | 95 s |
| gear, chgtol 1e-17 | 2.0% | 3.7% | toggled twice in one period | 190 s |
| gear, chgtol 1e-16 trtol 4 | 3.3% | 1.9% | once a period | 189 s |
| gear, chgtol 1e-15 trtol 1 | 0.8% | 1.5% | once a period | 185 s |
| gear, chgtol 1e-16 trtol 2 | 0.4% | 0.3% | once a period | 218 s |
| gear, chgtol 1e-16 trtol 1 | 0.2% | 0.1% | once a period | 251 s |
| trap, chgtol 1e-16 trtol 2 | 0.9% | 0.6% | once a period | 169 s |
| trap, chgtol 1e-15 trtol 1 | 1.3% | 0.3% | once a period | 157 s |

Trapezoidal steps with chgtol 1e-16 and trtol 2 were chosen first (and later tightened to trtol 1, above). Both errors stay below 1%, the chop divider toggles once a period, and the whole-modulator transient costs about 30% less than on gear steps (doc/notes/transient-run-time.md). The deciding run was the modulator bench at tt over its 282 clock cycles: on gear steps with chgtol 1e-16 and trtol 2 it stopped with "timestep too small" at 395.508 us, and the 4096-cycle record stopped at the same instant, while on trapezoidal steps with the same tolerances it ran to its end (13.95 uW). Note that trapezoidal steps with chgtol 1e-15 and trtol 1 stopped at 50.8 us, so the tolerances must not be loosened.

## trtol 1

The sign-off run on a clean clone of commit d66d855 missed the delay row at trtol 2 (below), so the settings went to trtol 1 with everything else as it was. On commit 8d6d17d, the first with trtol 1 (integrator 1 still from its schematic), the accuracy bench (`signoff sim signoff/mimcapdelta.toml accuracy`, all four corners) read:

| corner | delay error | chop faults |
|---|---|---|
| tt | 0.196% | 0 |
| slow_cold | 0.225% | 0 |
| slow_hot | 0.111% | 0 |
| fast_hot | 0.028% | 0 |

The run time of the whole-modulator benches at trtol 1 is recorded with the next sign-off run in the README, and the 4096-cycle record was started again on it.

## Miss after the circuit changes

The sign-off run on a clean clone of commit d66d855, the first after the bias cell's half-circuit copies and the eight-finger chopper, read a delay error of 2.62% at tt against the 2% row (1.67%, 1.24% and 1.40% at the other corners), and the crossing runs had read 4.34% and 23.57% at two crossing corners with trtol 2 (doc/notes/crossings.md). With trtol 1 those crossing decks read 0.13% and 0.07%. trtol 2 therefore passed the check only by where its steps happened to fall, and the settings must be tightened to trtol 1. That was done in commit 8d6d17d (above); every transient figure of the d66d855 run carries this caveat.

