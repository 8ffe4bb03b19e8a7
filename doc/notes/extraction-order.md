# Extraction order and a planted case that flipped

## What failed

The planted case tests/faults/loose_charge_tolerance.patch (trtol raised from 1 to 4) gave two different answers in two timed runs of `.ci/run` on clean clones with the same circuit. On commit 805a70f the accuracy bench under the patch read 126.8%, 59.6% and 109.0% at tt, slow_hot and fast_hot and stopped with "timestep too small" at 32.2 us at slow_cold, so signoff did not count the case as caught. On commit c5a8c72, which changed only documents and signoff/pending, it read 76.7%, 25.4%, 59.6% and 109.0%, was caught, and the pending row written after the first run then failed the run because nothing failed under it.

## Cause

The two runs simulated different netlists of the drawn cells. Magic wrote the extracted devices and parasitic capacitors of integrator 1 and OTA 1 in another order in each run, with other capacitor names; sorted by their nodes the two netlists are the same but for one capacitor that differs in its last digit (vgp to vss, 94.84657 fF against 94.84656 fF). Two extractions of the same commit (`make layout-views` into two folders) gave different files for both cells. Magic keeps its nets and devices in tables ordered by memory address, and the address space is laid out afresh for every process.

The order of the elements sets the order of ngspice's matrix and so the round-off of every step. At the project settings the figures of the two runs agree to three or four digits (settling 0.5291 us at tt in both, clk_to_dout 16.80 and 16.81 ns at tt), and the accuracy bench read 0.578% and 0.035% at tt, both far inside its 2%. Under trtol 4 the steps run across the logic edges, and there a round-off difference decides whether a latch edge is met or the step control gives up, so the outcome at slow_cold flipped.

## Fix

The Makefile runs Magic under `setarch -R`, without address randomisation (commit 79cd70f). Four extractions made that way from one clone into separate output folders gave the same netlist of integrator 1 byte for byte. The first two were compared file by file: the merged and the fitted netlists of both cells were the same, and the wiring include differed only in the path in its header line. Every bench of one clone now sees the same netlist in every run, so a planted case gives the same answer each time there; a clone in another folder can see another order (below).

## What was run

The four extractions with and the two without `setarch -R`, on commit c5a8c72; the two timed CI runs above; and the planted-case runs of `signoff run signoff/mimcapdelta.toml --only faults` on a clean clone of commit 79cd70f, which read 101.2%, 25.4%, 59.6% and 109.0% under trtol 4, a fail at every corner. The other planted cases of that run failed their rows too: startup 24.0 us at every corner with the bias absent, settling 0.948 to 0.957 us with OTA 1's tail at a quarter, the model's SNDR 38.9 to 51.8 dB with Cdac2 at half, and one failure in the logic bench with the window edge moved. That run was stopped before its baseline of the whole spec group ended, so signoff gave no verdict on it. The timed run of `.ci/run` on a clean clone of commit 55c0012, the first whole run with the fixed order, read the same figures for every planted case (101.2%, 25.4%, 59.6% and 109.0% under trtol 4), caught all five and ended SIGNOFF OPEN. In that run the accuracy bench read 0.512%, 0.774%, 0.196% and 0.033% at tt, slow_cold, slow_hot and fast_hot on the product's settings, against 0.035%, 0.225%, 0.055% and 0.014% on c5a8c72: the delay error is the one figure that moves with the order, and every reading stays inside the row's 2%.

The trtol 4 case was replaced later, after ngspice stopped under it on the project's CI machine, by a case that mixes the trapezoidal steps with backward Euler (note "A planted case that stopped ngspice on another machine").

The order is the same in every run in one folder only. Clones of the project in three folders of this machine gave three orders of integrator 1's extraction, with the same devices, the same number of capacitors and the same total capacitance on every net to 0.001 fF, and the CI machine builds in a folder of its own; that is the likeliest reason why the trtol 4 case stopped there and not here (note "A planted case that stopped ngspice on another machine"). At the project's settings the runs of two orders above agreed to three or four digits, apart from the accuracy bench's delay error (0.578% and 0.035% at tt, both far inside 2%).
