# Residual offset of the chopped first integrator

## Design

OTA 1 sits between an input and an output chopper, which are clocked by chop at fs/2. The chop divider changes state at the start of p1, so chop holds for the whole of a cycle and takes the other value in the next one. An offset of OTA 1 is therefore integrated with alternating sign in successive p2 phases and cancels over every pair of cycles. What is left comes from the parts outside the choppers, chiefly the charge that the top-plate switches (xtcp, xtcn, xtgp, xtgn in `spice/integrator1.spice`) inject, and from unequal injection of the choppers themselves.

The offset bench (`benches/offset.sp`) runs integrator 1 with integrator 2 as its load, with the input shorted and the DAC off. It reads the drift of y1 over 64 cycles, 40 ns before the end of p1 in cycles 9 and 73, and refers it to the input through the gain of 0.2 per cycle (vos_mv), as the specification defines the offset. Between commits ee13c4b and efc2b22 the drift was read over 32 cycles to save CI time, which departs from the specification. The row asks for at most 0.5 mV in the worst of 20 mismatch samples at tt.

## Results

The row was run on commit efc2b22 with `signoff sim signoff/mimcapdelta.toml offset --corner tt -j 2`, with integrator 1 and OTA 1 from their extraction, in which each merged device has the junctions of its own fingers (note "Junctions of merged devices in the extraction"), and every other block from its schematic. All 20 samples ran to their end. The worst is 0.271 mV (sample 11) and the least 0.024 mV (sample 14), with a mean of 0.169 mV and a sigma of 0.066 mV, so the row is met with about half of its limit left. The drift over 64 cycles was positive in 19 samples, 2.13 mV on average, so most of the figure is a systematic offset of about 0.17 mV rather than mismatch. Each sample took 552 s to 704 s (634 s on average) of one core, with two samples at a time on a shared machine, and the 20 samples took 106 minutes.

| sample | vos_mv (mV) | sample | vos_mv (mV) |
|---|---|---|---|
| 1 | 0.1365 | 11 | 0.2714 |
| 2 | 0.0830 | 12 | 0.2488 |
| 3 | 0.2490 | 13 | 0.1465 |
| 4 | 0.1548 | 14 | 0.0237 |
| 5 | 0.0976 | 15 | 0.1819 |
| 6 | 0.1441 | 16 | 0.2586 |
| 7 | 0.1009 | 17 | 0.2273 |
| 8 | 0.2188 | 18 | 0.1337 |
| 9 | 0.1740 | 19 | 0.1746 |
| 10 | 0.1364 | 20 | 0.2190 |

The figures that follow come from earlier designs and benches.

The sign-off run on a clean clone of commit d66d855 (trapezoidal steps, eight-finger chopper, sink-gate references from half-circuit copies) ran all 20 samples to their end. The worst is 0.179 mV (sample 15), then 0.122 mV (sample 4) and 0.104 mV (sample 11), and the least 0.002 mV (sample 2), all from the schematic, so the row is met with about a third of its limit. The wider chopper roughly doubled the spread, as its injection grew with its gate area. The tables below are the earlier runs.

Every figure below is from the schematic (estimated wire loads, kit junction areas). The runs were made on gear steps with reltol 1e-3, chgtol 1e-16 and trtol 2, which were the project's settings at the time. The project has since moved to trapezoidal steps with the same tolerances (doc/notes/transient-settings.md), and only the planted case has been repeated on them. The row and the top-plate run have not been repeated yet.

| run | mismatch | figure |
|---|---|---|
| offset row, `signoff sim signoff/mimcapdelta.toml offset --corner tt --samples 20` | kit mismatch on every device, seeds 1 to 20 | worst 0.0673 mV (sample 3), least 0.0030 mV, sigma 0.0207 mV, met |
| planted offset, `make planted` | none | 0.0014 mV with 5 mV planted at OTA 1's input, on gear and on trapezoidal steps alike |
| top-plate switches alone, seeds 1 to 20 | kit mismatch on xtcp, xtcn, xtgp and xtgn only | worst 0.0466 mV (seed 6), least 0.0011 mV, sigma 0.0129 mV |

All 20 row samples ran through, and none stopped with "timestep too small". Each took 386 s to 413 s of one core.

| sample | vos_mv (mV) | top-plate switches alone (mV) |
|---|---|---|
| 1 | 0.0371 | 0.0259 |
| 2 | 0.0096 | 0.0035 |
| 3 | 0.0673 | 0.0265 |
| 4 | 0.0112 | 0.0312 |
| 5 | 0.0253 | 0.0175 |
| 6 | 0.0030 | 0.0466 |
| 7 | 0.0077 | 0.0289 |
| 8 | 0.0609 | 0.0011 |
| 9 | 0.0047 | 0.0290 |
| 10 | 0.0546 | 0.0029 |
| 11 | 0.0155 | 0.0167 |
| 12 | 0.0052 | 0.0166 |
| 13 | 0.0279 | 0.0141 |
| 14 | 0.0328 | 0.0179 |
| 15 | 0.0345 | 0.0112 |
| 16 | 0.0417 | 0.0033 |
| 17 | 0.0060 | 0.0246 |
| 18 | 0.0185 | 0.0157 |
| 19 | 0.0560 | 0.0371 |
| 20 | 0.0116 | 0.0399 |

## Planted offset

`make planted` copies the project to `build/planted`, applies `tests/planted/ota1_offset_5mv.patch`, which places 5 mV in series with OTA 1's positive input, and runs the offset bench at tt without mismatch through `signoff sim ... --samples 0`. The target fails when vos_mv reaches 0.05 mV, that is 1% of the planted offset. It reads 0.0014 mV (0.00139 mV on gear steps, 0.00141 mV on trapezoidal steps) and takes about 6 minutes of one core. Run it after any change to the clock generator, the choppers or the transient settings, because a chop that no longer alternates shows up here first.

## Top-plate switches alone

This run was made on a copy of the decks that `signoff sim` wrote for the row, outside the product. Every kit device was given `mm_ok=0`, which turns the kit's mismatch off, except the two transistors of each of the four top-plate tgates of integrator 1. The seeds are the row's (1 to 20). Note that ngspice draws a random number only for a device whose mismatch is on, so the switches get other draws than in the row sample of the same seed. The two columns can be compared as spreads, not sample by sample.

The switches alone give a worst residual of 0.0466 mV over the 20 seeds and an rms of 0.024 mV, against 0.033 mV rms for the row with mismatch on every device. Their injection therefore carries about half of the variance of the residual offset, as the design review expected, but the worst case is about a tenth of the 0.5 mV row, not near 1 mV. All 20 runs went through, at 386 s to 396 s each, and chop took alternate values in p2 of cycles 40 to 42 in every one of them.

## Earlier figure

The miss that was recorded before (5.15 mV worst of 17 samples, three runs stopped) was an artefact of loose transient settings, not a property of the circuit. At ngspice's default charge tolerance the step control ignored the few fC on the chop divider's nodes, the divider toggled at both the p1 and the p2 edges, and chop took the same value in every p2. The chopper then never modulated the offset, so the bench read the raw offset of OTA 1. The planted case was run once more on a copy whose transient settings were the bench's old ones (gear, reltol 1e-3, gmin 1e-10, default chgtol and trtol). It read 4.68 mV for the planted 5 mV, and chop was low in p2 of cycles 40, 41 and 42. With the project's settings the same case reads 0.0014 mV. The causes that the earlier note put forward (the integrator reset switch and unequal chopper injection) were not needed to explain the figure and were not run.
