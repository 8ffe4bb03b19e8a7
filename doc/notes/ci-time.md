# CI time on trtol 1

## What failed

The sign-off run of `.ci/run` on a clean clone of commit d7e3d68, the first with trtol 1, the extracted integrator 1 and the higher bias, started at 02:49 and was still running its last two benches at 04:50, past CI's limit of 120 minutes. The machine had eight cores, of which one ran `make crossings` for the whole run. The last benches were the two runs of the dc bench for the dc_input_cm row, which signoff starts after every locked row's runs, about 90 minutes into the run, and which take about 37 minutes each at slow_cold.

The runs added up to roughly 800 minutes of one core: the testmode bench about 45 minutes a corner, the dc bench about 37 minutes a run over six runs, the offset bench about 10 minutes a sample over 20 samples, the modulator bench about 45 minutes, and the rest (startup, settling, loops, noise, model, accuracy, the planted faults, logic and flow) well under 100 minutes together. On eight cores that alone is 100 minutes.

## Fix

Two benches were shortened where their figure does not need the length:

| bench | before | after | why it is enough |
|---|---|---|---|
| offset | drift of y1 over 64 cycles | over 32 cycles | a residual offset of 0.18 mV still moves y1 by about 1.2 mV, far above the simulator's error |
| modulator | power and swing over 256 cycles | over 64 cycles | the supply current repeats every cycle; the swing of the integrators over whole records comes from the model |

That takes about 230 minutes of one core off the run. The dc bench keeps its records of 128 cycles a level, because a shorter sinc2-weighted record resolves the error more coarsely, nearer the row's 1 %FS.

The check of both changes is one `signoff sim` run of each at tt on the commit that shortened them, given below. No whole `.ci/run` of the shortened benches fitted in the working session; the next landing run is the first.

## Modulator bench at every corner

The project row clk_to_dout has no corner list, so the modulator bench runs at all four corners, where it ran at tt alone for the power row. `signoff sim` of the bench at tt took 17.5 minutes of one core on commit 6708258 while the machine ran other simulations, against about 9 minutes that 5.65 s a cycle over its 96 cycles gives. The three other corners therefore add roughly 30 to 55 minutes of one core to a CI run. The slow corners have not been timed.

## Offset back to 64 cycles

The specification defines the offset from the output drift over 64 cycles, so the offset bench reads it over 64 cycles again (commit efc2b22), at the same point of p1 as before. Over its 20 samples at tt each sample took 552 s to 704 s of one core, 634 s on average, with two samples at a time on a machine that other simulations shared (note "Residual offset of the chopped first integrator"). The row therefore costs about 211 minutes of one core, about 105 minutes more than over 32 cycles, or about 13 minutes of wall time on eight cores, which gives back close to half of the 230 minutes that the shortening of both benches saved. No whole `.ci/run` has been timed with the offset bench at 64 cycles.

## Timed run after the clock generator was redrawn

The timed run of `.ci/run` on a clean clone of commit 6d8acdd took 4911 s on 8 cores with nothing else running, which is past the project's 60 minutes.

| part | time |
|---|---|
| set-up, tests and signoff/integrator1.toml | about 1 minute |
| modulator rows (signoff/mimcapdelta.toml, spec) | 4256 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 2414 s |
| planted cases | 612 s |

The dc bench took about 40 minutes a run, the testmode bench about 35 minutes a corner, and each of the 20 offset samples about 7 minutes. signoff queues a configuration's own rows after every locked row, and in the run before this one the two dc runs of dc_input_cm started only after most locked rows and ended the run. They now run as signoff/input_cm.toml, which `make test` starts on two cores at once.

The run used the KLU solver, which broke the loops bench at slow_cold (it held one core for 30 minutes and gave no value) and was taken out again (note "Run time of the whole-modulator transient"). What remains to reach 60 minutes is the cost of a cycle: the dc, testmode and offset benches hold about 80% of the simulated cycles, and their record lengths are what their figures need.

## Timed runs on Sparse 1.3

The timed run of `.ci/run` on a clean clone of commit 805a70f took 5920 s (98.7 minutes) on 8 cores. The 4096-cycle transistor record ran beside it on one more process at nice 19, which took about a sixth of one core; nothing else ran.

| part | from | time |
|---|---|---|
| set-up, tests and signoff/integrator1.toml | 00:33:03 | 48 s |
| modulator rows (signoff/mimcapdelta.toml, spec) | 00:33:51 | 5057 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 00:33:51 | 2824 s |
| planted cases | 01:58:09 | 815 s |

Each run's wall time, with eight to eleven processes on the eight cores: the dc bench 43 to 47 minutes a run (six runs), the testmode bench 40 to 44 minutes a corner, the offset bench about 8 minutes a sample (20 samples), the modulator bench 14 to 16 minutes a corner, the accuracy bench about 5 minutes a corner, and every other bench 4 minutes or less a run. The run's processes used 658 minutes of one core (the user time that `time` printed), which alone need 82 minutes of eight cores.

The order of the runs adds about 17 minutes. signoff queues a configuration's own rows after every locked row, so the modulator bench at slow_cold, slow_hot and fast_hot, which runs for the project row clk_to_dout, started at 01:42 and ended the spec group at 01:58 with three or four cores busy. The planted cases then ran with at most eight runs at once and ended with the accuracy bench under the raised trtol, one corner after another.

The next timed run, on commit c5a8c72, which changed only documents and signoff/pending, took 5659 s (94.3 minutes) in the same conditions: 42 s for the set-up, 5005 s for the modulator rows, 3251 s for the input common-mode rows beside them, and 594 s for the planted cases, with 655 minutes of one core in all. The modulator bench at the three other corners again started last, at 03:47, and ended the spec group at 03:58.

A better order alone would not reach 60 minutes. That needs about a third less work: the dc, testmode and offset benches hold about 80% of the simulated cycles, and their record lengths are what their figures need. The profile of the modulator deck (doc/notes/transient-run-time.md) found at most 14% more to take from the circuit, in the self-test selection gates of the clock generator. The run time stays open as the project row ci:run_time in signoff/pending.

## Timed run with the extraction in a fixed order

The timed run of `.ci/run` on a clean clone of commit 55c0012, the first whole run since Magic writes the extraction in one order (note "Extraction order and a planted case that flipped"), took 4514 s (75.2 minutes) on 8 cores, with the 4096-cycle record beside it at nice 19 as before. It ended SIGNOFF OPEN, with all five planted cases caught.

| part | from | time |
|---|---|---|
| set-up, tests and signoff/integrator1.toml | 06:51:38 | 36 s |
| modulator rows (signoff/mimcapdelta.toml, spec) | 06:52:16 | 3940 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 06:52:06 | 2522 s |
| planted cases | 07:57:57 | 535 s |

Wall time of each run, from its deck's file to its last output: the dc bench 38 to 42 minutes a run, the testmode bench 34 to 38 minutes a corner, the offset bench 5.4 to 6.6 minutes a sample, the modulator bench 14.0 minutes at tt and 8.5 to 9.1 minutes at the other corners, the accuracy bench 3.3 minutes a corner, and every other bench 2.5 minutes or less. The processes used 520 minutes of one core (the user time that `time` printed), 65 minutes of eight cores at best.

Most runs took less wall time than in the runs on 805a70f and c5a8c72 (about 10% less for the dc bench, up to 40% less for the modulator bench at the three other corners, and about the same for the modulator bench at tt), and the user time fell from 655 to 520 minutes, with the same circuit and the same runs. The element order of the extraction does not explain it: the modulator deck at tt cut to 0 to 40 us (note "Run time of the whole-modulator transient", section "Where a Newton iteration goes"), run once with the extraction of 805a70f and once with that of this run, side by side, took 44196 and 44074 iterations and 79.1 s and 79.2 s. What else differed was not measured: how the runs overlapped (this time the offset samples started only as the long runs ended) and the load of the host under this virtual machine; the same deck with its largest step at 200 ns, which changes its iterations by 1.6%, took 87.7 s in a run 100 minutes earlier, also beside the record and one other run. A run of .ci/run on this machine has taken 75 to 99 minutes, and none has ended within 60.

The sequence shows where the minutes go: from 06:52 to about 07:34 ten runs share eight cores (four dc, three testmode, the modulator at tt and the two input common-mode dc runs; the fourth testmode run starts at 07:06), then the 20 offset samples fill the cores until 07:50, and the last 17 minutes hold the modulator bench at three corners for the clk_to_dout row (07:49 to 07:58) and the planted cases (07:58 to 08:07), with three to seven runs at once. A perfect order would save at most the idle cores of those last minutes, about 10 minutes, and 520 minutes of work need 65 minutes of eight cores.

## Timed run after the comparator change

The timed run of `.ci/run` on a clean clone of commit 04f511c, whose comparator has new latch-side inverters and whose modulator bench counts dout's runts (note "Runts on dout from the comparator's SR latch"), took 6282 s (104.7 minutes) on 8 cores, with a new 4096-cycle record beside it at nice 19. It ended SIGNOFF OPEN, with all five planted cases caught.

| part | from | time |
|---|---|---|
| set-up, tests and signoff/integrator1.toml | 09:28:34 | 50 s |
| modulator rows (signoff/mimcapdelta.toml, spec) | 09:29:24 | 5396 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 09:29:11 | 3386 s |
| planted cases | 10:59:20 | 836 s |

The runs took longer than in the run on 55c0012 the same morning: the dc bench about 54 minutes a run against 38 to 42, the testmode bench about 49 minutes at tt against 37, an offset sample about 8 minutes against 5.5 to 6.5, the modulator bench 16.8 minutes at tt and 14.0 minutes at slow_cold against 14.0 and 9.1. The processes used 705 minutes of one core against 520. Only the comparator's four inverters changed in the circuit, and the offset bench, which has no comparator, took about as much longer as the rest, so the circuit does not explain it; what the host under this virtual machine did in each run was not measured. Four timed runs now lie between 75 and 105 minutes, and none has ended within 60.

## The run on 4b170ca

The timed run of `.ci/run` on a clean clone of commit 4b170ca, whose circuit is that of 04f511c and whose planted case for loose settings now mixes the steps with backward Euler (note "A planted case that stopped ngspice on another machine"), took 4775 s (79.6 minutes) on 8 cores, with the 4096-cycle record beside it at nice 19. It ended SIGNOFF OPEN, with all five planted cases caught, and every figure equal to that of the 04f511c run.

| part | from | time |
|---|---|---|
| set-up, tests and signoff/integrator1.toml | 14:39:37 | 40 s |
| modulator rows (signoff/mimcapdelta.toml, spec) | 14:40:17 | 3834 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 14:40:04 | 2469 s |
| planted cases | 15:44:11 | 901 s |

Wall time of each run: the dc bench 35 to 40 minutes a run, an offset sample about 5 minutes, the modulator bench 13 minutes at tt and 8 to 9 minutes at the other corners, the accuracy bench 3 minutes a corner. The processes used 508 minutes of one core (the user time that `time` printed), 64 minutes of eight cores at best. The run times of the benches are those of the 55c0012 run again, so the slow run of 04f511c was not the circuit.

The planted cases took 901 s. signoff runs a case's corners one after another, and under backward-Euler steps the accuracy bench takes about as many time points as on the project's settings, 3.5 to 4 minutes a corner, where trtol 4 took about half; so the case for loose settings ran from 15:44 to 15:59, alone for its last 8 minutes, after the other four cases had ended by 15:51. The spec group ended with the modulator bench at the three corners of the clk_to_dout row (15:34 to 15:43) on three cores.

## Runs with the state-corrected dc records

The dc bench now reads each level over 32 cycles with its count corrected by the first integrator's states (note "DC estimator of the dc bench"), so a dc run holds 85 cycles of the whole modulator in place of 288. The clock generator's selection lines lost 8 of their 50 transistors (note "Selection lines of the clock generator"), and the accuracy bench simulates its 2 ps reference over 14 ns in place of 30 ns.

The timed run of `.ci/run` on a clean clone of commit 60da63a, with the 4096-cycle record beside it at nice 19, took 3410 s (56.8 minutes) on 8 cores and ended SIGNOFF OPEN, with every row met but sndr_transistor, all five planted cases caught and signoff/input_cm.toml and signoff/integrator1.toml at SIGNOFF PASS. Its processes used 350.5 minutes of one core, against 508 minutes in the run of 4b170ca.

| part | from | time |
|---|---|---|
| set-up, tests and signoff/integrator1.toml | 23:58:29 | 41 s |
| modulator rows (signoff/mimcapdelta.toml, spec) | 23:59:10 | 2594 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 23:59:10 | 612 s |
| planted cases | 00:42:24 | 778 s |

Wall time of each run, from its deck to its last output:

| bench | runs | wall time of a run |
|---|---|---|
| testmode | 4 | 1767 s to 1775 s (tt, slow_cold and slow_hot, from the start), 1554 s (fast_hot, from 00:08) |
| dc | 6 (with the two input common-mode runs) | 547 s to 609 s |
| modulator | 4 | 635 s at tt, 427 s to 457 s at the other corners |
| offset | 20 samples at tt | about 5 minutes, four at a time from 00:10 to 00:37 |
| model | 4 | 139 s to 224 s |
| accuracy | 4 | 131 s to 139 s |
| startup | 4 | 79 s to 96 s |
| settling | 4 | 83 s to 94 s |
| flow | 1 | 99 s |
| loops, noise, logic | 4, 4, 1 | 8 s or less |

Three things set the length of this run. The fourth testmode run (fast_hot) started only at 00:08, when the first dc run ended, because signoff starts the runs in the order of the rows and the first eight slots go to the modulator at tt, the four dc runs and three testmode runs, so it ended at 00:34. The modulator bench at the other three corners, which runs for the project rows, started last, between 00:34 and 00:36, and ended the spec group at 00:43. The planted case of Cdac2 at half size reruns the model bench at four corners one after another, and its step deck ran its common-mode searches at a relative tolerance of 1e-5, about 3 minutes a corner. The step deck now tightens the tolerance for its transient alone (15 s in place of 3 minutes 10 s at tt, note "Settling time constants of the model"), and the testmode bench finds the model's parameters beside its transistor run instead of before it, which took 4 minutes of every testmode run's critical path.

The timed run of `.ci/run` on a clean clone of commit 4c935a7, which has both changes, took 3555 s (59.3 minutes) on 8 cores, again with the record beside it at nice 19, and two single-bench runs at nice 19 that got almost no processor time and ended by their own time-out. It ended SIGNOFF OPEN with every row met but sndr_transistor, all five planted cases caught and signoff/input_cm.toml and signoff/integrator1.toml at SIGNOFF PASS, and its processes used 362.7 minutes of one core.

| part | from | time |
|---|---|---|
| set-up, tests and signoff/integrator1.toml | 00:56:14 | 48 s |
| modulator rows (signoff/mimcapdelta.toml, spec) | 00:57:02 | 2765 s |
| input common-mode rows (signoff/input_cm.toml, beside the above) | 00:57:02 | 746 s |
| planted cases | 01:43:07 | 744 s |

| bench | runs | wall time of a run |
|---|---|---|
| testmode | 4 | 1735 s to 1785 s (tt, slow_cold and slow_hot, from the start), 1492 s (fast_hot, from 01:07:35) |
| dc | 6 (with the two input common-mode runs) | 633 s to 746 s |
| modulator | 4 | 741 s at tt, 496 s to 561 s at the other corners (from 01:33:44) |
| offset | 20 samples at tt | 331 s on average, four at a time from 01:10:22 to 01:36:44 |
| accuracy | 4 | 156 s to 173 s |
| settling | 4 | 93 s to 141 s |
| startup | 4 | 84 s to 101 s |
| model | 4 | 71 s to 79 s |
| flow | 1 | 101 s |
| loops, noise, logic | 4, 4, 1 | 9 s or less |

The model bench took about a minute again, and the planted case of Cdac2 ended within five minutes. The testmode runs did not get shorter: with the model part beside them each ran a second process for its first minutes on a machine that already held ten runs. The run ended 44 s inside the project's 60 minutes, so its margin is small. The spec group still ends with the modulator bench at three corners, which starts only after the last testmode run, and the planted cases end with the backward-Euler case, which runs the accuracy bench at four corners one after another (about 11 minutes). The two runs in the table above took 56.8 and 59.3 minutes, and earlier runs of one commit have differed by up to 40%, so a slower host can still take a run past 60 minutes.


The commits after 4c935a7 define two bench windows once each, check the model's curves through one helper and change documents. They were not timed on a clean clone: a whole run takes about an hour and did not fit in the working session after them. The settling bench and the clock generator's cell bench at tt and the model bench at tt were run with `signoff sim` on them and gave the figures of the timed run (settling 0.5291 us, model SNDR 80.60 dB).
