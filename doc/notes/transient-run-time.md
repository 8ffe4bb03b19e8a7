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
