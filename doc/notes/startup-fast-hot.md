# Start-up and the static common-mode error at fast_hot

## Failure

The startup bench used to release rst_n 10 us after the supply ramp ended, and while rst_n is low both OTA outputs are preset to vcm. It therefore measured the preset: with the bias current at 0 A it still read 0 us. At fast_hot, with integrator 1 and OTA 1 extracted, it read 38.95 us in the sign-off run of d7e3d68, which was the last time a static error of 16 to 23 mV crossed the 20 mV window rather than a slow start.

The bench now releases rst_n as the supply ramp ends (10 us) and records 24 us after it. The figure time_us is the time from the release until, at every later phase end, both output common modes lie within 20 mV of vcm and both tail currents lie within 5% of their final values (the mean of the last two phase ends). The static error cm_error_mv is the largest distance of either common mode from vcm over the last four phase ends. A start-up that does not finish within the record, or a tail that ends below a fifth of its nominal current, gives the record's 24 us as a lower bound, which fails the 15.6 us row. The planted case tests/faults/startup_no_bias.patch sets the bias current to 0 A, and read 24.0 us and 100.7 mV at tt on a copy of the circuit before the fix, and 24.0 us and 191.0 mV at fast_hot on a copy of the final circuit.

The tail currents are the drain currents of the tail devices (`ids` of the PSP instance), saved by their extracted names. The extraction numbers its devices afresh after any change of the layout, so the measurement checks in the simulated netlist that each saved name is an NMOS from the tail net to vss gated by vbn, and names the device that is when it is not. In a run at tt each reading equalled the sum of its input pair's drain currents to four digits (5.1159 uA and 1.6857 uA).

On the extraction of commit 5a863a1 the new bench read 0 us and 2.0 mV at tt. At fast_hot the common modes ended 16.0 to 22.2 mV (OTA 1) and 12.7 to 24.2 mV (OTA 2) above vcm, so no start-up was found within the record (24 us, 24.2 mV).

## Cause

In steady state the switched-capacitor common-mode feedback sets the sink gate (cms) where the sinks balance the sources. The output common mode then sits as far from vcm as that gate sits from its reference vbcm, plus whatever charge the switches leave on cms and its refresh plates every cycle. Both terms were found at fast_hot:

- The sink replica in the bias cell was a diode at VDS = VGS, while the OTA's sink sits under the vbnc cascode, near 0.1 V at fast_hot. The loops bench read a gate offset of +10.3 mV for OTA 1 and +1.5 mV for OTA 2, and the transient cms node sat 10.2 mV and 2.3 mV above vbcm.
- The common mode at the end of p2 sat 3 to 12 mV above the one at the end of p1. As p1 falls, MS5 and MS6 leave half of their channel charge on cms, which holds it through p2.

## Attempts

Every figure below is from `signoff sim signoff/mimcapdelta.toml` with the project's transient settings. "Extracted" means integrator 1 and both OTAs as the extraction of the drawn cells (OTA 2 is an instance of the drawn OTA cell), with every other block from its schematic. "Schematic" means `--schematic`.

| attempt | bench, corner, view | OTA 1, OTA 2 | result |
|---|---|---|---|
| before any change | loops, four corners, extracted | gate offset +4.10, +0.89 mV (tt), +2.25, +0.35 mV (slow_cold), +4.00, +0.39 mV (slow_hot), +10.31, +1.54 mV (fast_hot) | |
| 1: sink replicas cascoded (MK1, MK2 on vbnc) | loops, four corners, extracted | -0.86, -0.90 mV (tt), -0.85, -0.88 mV (slow_cold), -1.12, -1.29 mV (slow_hot), -4.89, -1.27 mV (fast_hot) | kept |
| 1 | startup, fast_hot, extracted | cm1 -3.5 to +0.7 mV, cm2 +4.9 to +12.8 mV | 0 us, 12.8 mV |
| 1 | startup, slow_cold, extracted | cm1 -6.3 to -4.6 mV, cm2 -8.2 to -5.5 mV | 2.20 us, 8.2 mV |
| 1 | startup, fast_hot, schematic | cm1 -5.3 to -2.5 mV, cm2 -1.9 to +1.5 mV | p2 ends 2.7 and 3.3 mV above p1 ends |
| 2a: as 1, dummy 0.3/0.26 um on cms | startup, fast_hot, schematic | cm1 -8.5 to -5.7 mV, cm2 -5.4 to -2.5 mV | p2 ends 2.8 mV below p1 ends, not kept |
| 2b: as 1, dummy 0.3/0.13 um on cms | startup, fast_hot, schematic | cm1 -5.8 to -5.2 mV, cm2 -2.1 to -1.9 mV | kept and drawn |
| 2b | startup, four corners, extracted | see the results below | met at every corner |
| 2b, clock couplings removed | startup, fast_hot, extracted | cm1 -2.4 to -2.2 mV, cm2 +5.9 to +9.1 mV | diagnosis only |

The dummy (MD1, gate p1b) is as large as one of MS5 and MS6 and takes back the half channel that each leaves on cms. It is drawn as the middle finger between them, so its diffusion is shared with both. The OTA cell grew by 1 um in width, and `make layout` passes DRC and LVS for both cells.

On the extraction the dummy takes back more than the schematic predicts at tt and the slow corners: there the p1 ends lie 4 to 6 mV above the p2 ends. The last row removed every coupling capacitor between a clock line (p1, p2, p1b, p2b, prst, prstb) and cms, rbp or rbn from a copy of both extracted netlists (12 in the OTA cell, 9 in integrator 1, the largest 1.16 fF). That took OTA 1's p1 and p2 ends together and OTA 2 down by 3 to 5 mV. Most of OTA 2's remaining 6 to 9 mV at fast_hot is still in the extraction and has not been traced.

## Results

The startup bench on the extraction of the final circuit, with the figures that the post-processing prints:

| corner | time_us | cm_error_mv | cm1 over the last four phase ends | cm2 over the last four phase ends |
|---|---|---|---|---|
| tt | 0 | 5.53 | -5.5 to +0.9 mV | -3.8 to +2.1 mV |
| slow_cold | 2.19 | 7.03 | -4.7 to +0.1 mV | -7.0 to -0.8 mV |
| slow_hot | 1.81 | 7.82 | -6.5 to -0.8 mV | -7.8 to -1.2 mV |
| fast_hot | 0 | 11.85 | -0.1 to +2.5 mV | +10.8 to +11.9 mV |

Both tail currents were within 5% of their final values at the release at every corner, because the bias starts during the supply ramp. At slow_cold and slow_hot the common modes leave the window just after the release and come back within about 2 us.

The startup bench was also run once at the crossing corners of benches/crossings.toml (`signoff sim benches/crossings.toml startup`, extracted):

| corner | time_us | cm_error_mv | cm1 over the last four phase ends | cm2 over the last four phase ends |
|---|---|---|---|---|
| slow_cold_high | 0 | 5.31 | -5.3 to +0.7 mV | -4.5 to +1.6 mV |
| fast_hot_low | 0 | 9.62 | -9.6 to -3.4 mV | -1.2 to +3.3 mV |
| slow_cold_bcs | 2.08 | 7.47 | -5.1 to +0.5 mV | -7.5 to -0.4 mV |
| fast_hot_wcs | 0 | 9.52 | -9.5 to -4.0 mV | -2.0 to +2.1 mV |

## Other rows after the fix

Each bench below was run with `signoff sim` on the extraction of the final circuit:

| bench | corners | result | limit |
|---|---|---|---|
| settling | tt, slow_cold, slow_hot, fast_hot | 0.530, 0.715, 0.679, 0.540 us | at most 0.8 us |
| loops | tt, slow_cold, slow_hot, fast_hot | lowest phase margins 93.5 (OTA 1), 93.8 (OTA 1 CM), 88.4 (OTA 2), 89.6 deg (OTA 2 CM); beta 0.783 to 0.792 | at least 60 deg |
| offset | tt, 4 mismatch samples | 0.057 to 0.174 mV | at most 0.5 mV |

The offset row's 20 samples were not run. `signoff run signoff/integrator1.toml` ended SIGNOFF PASS with beta 0.751 to 0.768 after the OTA cell was redrawn with the dummy.

The two cascodes add no current, since each carries its replica's sink current. The dummy adds 0.04 um2 of gate on p1b per OTA.
