# Run time of the whole-modulator transient

The transistor modulator holds 379 PSP devices (166 in the clock generator and drivers, 39 in the comparator, 31 in each OTA), and each is loaded through OSDI at every Newton iteration. Loading takes close to 90% of a run, about 1.4 ms an iteration on one core, so the cost of a clock cycle is set by the number of time points and iterations.

## Measurements

Every row below is the modulator bench's deck at tt, cut to its first 60 us (24.7 clock cycles after the clock starts at 11.7 us), run once on one core with ngspice's rusage. Only the option line or the named part of the netlist was changed.

| settings or change | accepted points per cycle | iterations per attempted point | rejected points | time per cycle |
|---|---|---|---|---|
| gear, reltol 1e-3, gmin 1e-10, default chgtol (the earlier benches) | 210 | 6.3 | 23% | 2.7 s |
| gear, chgtol 1e-16 trtol 2 | 1035 | 3.2 | 30% | 7.3 s |
| gear, chgtol 1e-15 trtol 1 | 790 | 3.4 | 29% | 6.2 s |
| gear, chgtol 1e-16 trtol 2, abstol 1e-10 | 1011 | 3.1 | 30% | 7.7 s |
| gear, chgtol 1e-16 trtol 2, delay nodes without their MIM loads | 990 | 3.2 | 30% | 7.2 s |
| gear, chgtol 1e-16 trtol 2, each delay pair replaced by an inverter, a high-resistance poly resistor and a MIM capacitor (same delays) | 1024 | 3.3 | 29% | 7.6 s |
| trap, chgtol 1e-16 trtol 2 (project settings) | 702 | 3.3 | 28% | 5.0 s |

The whole modulator bench (282 cycles) on the project settings took 1594 s, 5.65 s a cycle, because later cycles carry more comparator activity than the start.

## What sets the cost

With the accurate settings about two thirds of the time points fall while a delay node of the clock generator is in transition. Slower or faster delay edges did not change the count: removing the delay loads shortened every delay by about 40% and left the cost as it was, and an RC delay with the same timing cost 4% more. Between the clock edges the steps stay between 5 ps and 20 ps while no node moves more than 1 mV a step, so the step is bound by the truncation error of device charges, not by a node's swing. No change to the circuit that leaves its function and figures as they are was found to lower the cost, so the budget of 3 s a cycle is missed by a factor of 1.9.

## What follows

The 4096-cycle record (4384 cycles with its start-up) takes about 6.9 hours of one core on the project settings. It cannot run in CI, whose whole run must end within 2 hours, so sndr_transistor stays in signoff/pending. The record runs as `make modulator-record` in eight parts of 512 cycles. After each part the deck writes the bits so far and an ngspice snapshot (snsave), and `make modulator-record-resume` loads the last snapshot (snload) and runs the remaining parts, so that the record can be finished over more than one working session. A snapshot resumed in a five-inverter ring oscillator ended within 0.06 mV of the continuous run.

## Threads for the record

ngspice here is built with OpenMP, and the loading of the PSP devices runs on as many threads as num_threads gives. signoff sets one thread for every bench, and every bench in CI keeps it. The 4096-cycle record ran outside CI on four threads at first. On the first 40 us of the record's deck at tt (project settings), one, two, four and eight threads took 94 s, 65 s, 50 s and 60 s, each with the same 14078 time points and 46480 iterations. A 12 us run wrote y1p and dout with no difference at all between one thread and four. Four threads cut the record's wall time by about half and leave its CPU time as it was, so the budget above is still missed. The record and its resume now run on one thread like every other run, because the machine is shared with other runs. The first parts of the record took 40 and 29 minutes of wall time for 544 and 512 cycles, the first while the machine was shared with other runs.

The record on four threads stopped with "timestep too small" in its third part (doc/notes/transient-convergence.md). The snapshot keeps the options of the run that wrote it: a resume whose netlist carried trtol 1 still listed trtol 2 after snload, so a stopped record cannot be carried past its stop on other settings from its snapshot.

On trtol 1 (commit 8d6d17d) the record was started once more. Part 1, 544 cycles to 1.064 ms, took 40 minutes of wall time on four threads while the machine ran other benches, and the run was stopped 50 minutes into part 2 to free the cores for a sign-off run, so whether trtol 1 carries it past the earlier stop at 2.27 ms is not known yet.

## Clock edges in one burst

A histogram of the time points of the modulator deck at tt against the clock phase showed that 77% of them fell in four short windows of each cycle: the clock edge with the gates behind it, and the end of each non-overlap delay, where p1 or p2 rises with the chopper, the comparator strobe and the delayed phases. Each clock edge passed through eleven or twelve gates in turn (the input buffer, a NOR core, two drivers, two long-channel delay inverters for p1d and p2d, two more drivers, two long-channel inverters for the gap and the gated mux and DAC lines), and every gate that switched after the previous one had finished added its own group of short steps.

The clock generator was redrawn so that each edge passes through as few gates as it can:

- Each phase core is a NAND of the clock and the other phase's gap node, so p1b and p2b come straight from the core.
- One long-channel inverter with 10 fF a side sets the gap, in place of two, and the gap is about 10 ns at tt and 8.4 ns at ff, 1.32 V and 70 C, against the 5 ns that the cell bench requires.
- p1d and p2d lag p1 and p2 by two inverters of 0.5 um and 0.3 um channel (about 1 ns at tt and 0.76 ns at ff, 1.32 V and 70 C, against the 0.5 ns required), not by two long-channel stages of about 4.5 ns.
- The input mux and DAC lines are one NOR of p1db or p2db with their selects, then an inverter, so they switch together with p1d and p2d.
- The reset lines take two gates fewer. The generator holds 144 transistors, down from 166.

Faster drivers on the same gates did not help: doubling or tripling the phase drivers left the count of points as it was or raised it, and two minimum inverters that sharpened the gap node's edge raised it by 18%.

| modulator deck at tt, 0 to 50 us | accepted points per cycle (30 to 50 us) | iterations | iterations per attempted point | rejected points |
|---|---|---|---|---|
| clock generator before | 1013 | 85700 | 3.11 | 28% |
| redrawn clock generator | 736 | 60787 | 3.09 | 26% |

The two runs above ran side by side on the same machine and took 352 s and 263 s, so a cycle costs about 25% less. Alone on the machine, the old deck had taken 326 s for the same window stretched to 80 us, 9.3 s of one core a cycle.

## Sparse solver

ngspice here uses Sparse 1.3 unless told otherwise, and factoring took 14% of a run. With `klu` in the option line the same deck took 11% less time (170 s against 191 s, side by side, with 60899 against 60787 iterations and the same power to six digits). The project's options carried `klu` for one timed CI run (commit 6d8acdd), and it was taken out again after that run:

- The loops bench at slow_cold failed its operating point (singular matrix at the broken loop's node tp1) and its DC sweeps, fell back to a transient operating point and had not finished after signoff's 30 minutes, so the four phase-margin rows had no value at slow_cold. With Sparse 1.3 the same bench ran in about a minute and read 104.6, 104.6, 104.2 and 96.4 deg.
- The planted case that raises trtol to 4 stopped with "timestep too small" in the accuracy bench at slow_cold, so the row gave no value there instead of failing, and the case was not caught.

Every bench now runs on Sparse 1.3 again, as in the runs before.

## Profile of the redrawn generator

The modulator bench's deck at tt (the run folder of `signoff sim signoff/mimcapdelta.toml modulator --corner tt` on commit e18a9ac, cut to 0 to 40 us, project settings, one core) was run once with every node saved and once for each change below. The whole run took 44215 Newton iterations for 10666 accepted and 3672 rejected time points; loading the devices took 87 s of 109 s, factoring 14 s.

Four bursts of short steps hold about 530 of the 736 points of a cycle:

| time after the rising clk edge | points a cycle | what moves, in order |
|---|---|---|
| 0 to 5.5 ns | 112 | input inverter, p2b and p2, p2db and p2d, the DAC lines |
| 13 to 21 ns | 179 | p1b and p1, the chop divider's slave latch, the comparator's decision (15.5 to 17.5 ns, about 95 points alone), the DAC latch |
| 976 to 985 ns | 131 | input inverter, p1b and p1, the comparator's reset, p1db and p1d, the sampling lines |
| 989 to 996 ns | 104 | p2b and p2, the chop divider's master latch, p2db and p2d, the DAC lines |

Changes tried on this window, each run once beside the others:

| change | iterations | time |
|---|---|---|
| none | 44215 | 101 to 109 s |
| largest step 10 ns in place of 40 ns | 48841 | 105 s |
| largest step 200 ns | 43780 | 95 s |
| a source that sets breakpoints at both ends of the non-overlap gap | 44871 | 103 s |
| comparator without its output inverters and reset (12 devices fewer, d taken from q) | 43641 | 103 s |
| that comparator, and the self-test selection gates of the clock generator removed with their lines tied to their normal-mode values (48 devices fewer) | 43598 | 87 s |

The last two rows are cost estimates on copies that do not keep the product's function. Neither the largest step nor breakpoints at the gap change the count of iterations, so the rejected points do not come from steps that run into the next edge. The time follows the count of devices loaded: 48 of about 360 devices fewer took 14% off with the same iterations. The self-test selection logic (smp, zro, smp0, zro0, tien and tiep with their complements) is the largest part that sets no time step; a redesign could save part of its 36 devices, at most 14% of a cycle, while CI needs about a third less work to end within 60 minutes (doc/notes/ci-time.md). No change was made to the circuit.

## What remains

A cycle of the whole modulator still costs about 7 s of one core at tt alone, and about 9 s when eight runs share the machine, against the 3.3 s that would let the 4096-cycle record (4384 cycles with its start-up) end within one working session. Tried and not kept: raising itl4 to 40 or vntol to 10 uV (neither changed the iteration count), and a comparator without its isolation buffers (6.6% fewer iterations, not kept, because the buffers keep the latch's state off lp and ln).

## Where a Newton iteration goes

The record's deck at tt (run.sp of the record's run folder, commit 805a70f, cut to 0 to 40 us, project settings, one core) was run once under `perf record`, while the 4096-cycle record ran on one other core. It took 89.2 s for 44196 iterations, 10680 accepted and 3643 rejected time points; ngspice's rusage gave 71.4 s to loading and 12.1 s to factoring. perf placed 51% of the samples in the PSP model's evaluation (eval_0 of psp103.osdi), 17% in the maths library's pow, log and exp that it calls, and 4% in its Jacobian and right-hand-side loading, so about 72% of a run is the PSP model itself, the same for every device at every iteration. The cost of a cycle is therefore the count of transistors times the count of iterations, and the kit's compiled model is used as it is.

The same deck with the largest step raised from 40 ns to 200 ns and to 1 us, once each beside each other: 43481 and 43472 iterations (1.6% fewer), 87.7 s and 88.1 s against 88.4 s for the run above. The largest step does not set the cost, and the benches keep 40 ns.

## Selection lines

The self-test selection logic, which the profile above put at up to 14% of a cycle, was reduced from 50 to 42 transistors, and the whole modulator holds 353 PSP devices instead of 361. On the window of the profile the iterations fell from 44336 to 43933 and a cycle took 1% to 3% less, side by side. Arrangements that took more devices out moved a line that toggles in normal use one gate later and added more iterations than they saved (note "Selection lines of the clock generator"). CI's run time came down instead with the dc bench's shorter records (note "DC estimator of the dc bench").
