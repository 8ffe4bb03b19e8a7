# Crossing corners

The locked corners pair slow transistors with 1.08 V and fast transistors with 1.32 V, and their capacitors and resistors follow the transistors (wcs with ss, bcs with ff). The specification's ranges of 1.08 V to 1.32 V, 0 C to 70 C and an input common mode of vcm plus or minus 0.1 V also allow the crossings below. Each block's shortest bench was run once at every one of them before the corners count as closed. These runs are outside CI, and every figure here is from the schematic (estimated wire loads, PDK junction areas).

## Corners

benches/crossings.toml includes the project's configuration, so it holds every locked corner and row, and adds these corners. The references are 0.9 V, 0.3 V and 0.6 V at each of them.

| corner | MOS | supply | temperature | capacitors and resistors | why |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs | slow and cold at the high supply |
| fast_hot_low | ff | 1.08 V | 70 C | bcs | fast and hot at the low supply |
| slow_cold_bcs | ss | 1.08 V | 0 C | bcs | slow MOS against small passives |
| fast_hot_wcs | ff | 1.08 V | 70 C | wcs | fast MOS against large passives |
| passives_wcs, passives_bcs | tt | 1.2 V | 27 C | wcs, bcs | passives bench only |

Supply and temperature of the two passive crossings were chosen to make each the harder case. Slow MOS at 1.08 V and 0 C has the highest switch resistance, and the smaller bcs capacitors move OTA 1's crossover up, so that is where the phase margins and the noise bandwidth are worst. Fast MOS at 1.08 V and 70 C has the least output headroom, and the larger wcs capacitors take the most charge in the largest step, so that is where settling is slowest for fast transistors. The noise row is judged at 70 C at every corner, so at slow_cold_bcs it runs at ss, 1.08 V, 70 C and bcs.

The settling bench is the only block bench with a signal input. Its input common mode is the parameter vincm (vcm by default), and it ran at 0.5 V and 0.7 V at the four locked corners and the four crossings. The accuracy bench also drives the input pins, but its figures (the delay of an inverter chain on its own supply and the chopper divider's toggles) do not depend on the input, so it was not run at other input common modes.

## Running

You run every crossing with:

```
make crossings CROSSINGS=/path/to/folder
```

The target calls `signoff sim benches/crossings.toml` once for each corner with the block benches (settling, loops, noise, accuracy and the five cell benches in benches/cells), once for settling at both input common modes, and twice for the passives bench, each with `-j 1`. It then writes table.md (every row and figure) and passives.md into the folder and exits non-zero when a row is missed, a run failed or a passive check failed. A log that is already in the folder is not run again, so you should empty the folder after changing a circuit. The whole target took about 75 minutes of one core in its first run, and about two hours of wall time on commit 88904cf (trtol 1), while the machine ran a sign-off run beside it.

The cell benches are plain decks that signoff runs with its own models, supply and temperature. They take their supply from the parameter vdd and set no temperature of their own, because signoff places its `.temp` line ahead of the deck and ngspice takes the last one.

## Rows for the cell benches

The locked rows hold the settling, loops, noise and accuracy figures. The cell benches have rows of their own in benches/crossings.toml, each from what the cell must do in the modulator.

| row | figure | limit | reason |
|---|---|---|---|
| comparator_decisions | comparator.check_failures | 0 | every 1 mV decision right, and the latch held in reset |
| comparator_decision_time | comparator.tdec_max_ns | at most 950 ns | d must be held before p2d closes the DAC switches, within p1 |
| clkgen_checks | clkgen.check_failures | 0 | phase order, one chopper toggle a cycle, reset lines |
| clkgen_gap | clkgen.gap_min_ns | at least 5 ns | non-overlap between the p1 and p2 switch groups |
| clkgen_p2_width | clkgen.p2_width_min_ns | at least 850 ns | p2 must leave the first integrator its 0.8 us of settling |
| clkgen_delayed_lag | clkgen.delayed_lag_min_ns | at least 0.5 ns | top plates must open before bottom plates |
| tgate_resistance | tgate.ron_max_kohm | at most 20 kOhm | share of the p2 settling time, 0.4 V to 0.8 V |
| dacsw_vrefp_resistance, _vrefn_, _vcm_ | dacsw.ron_*_kohm | at most 20 kOhm | share of the p2 settling time |
| chopper_resistance | chopper.ron_max_kohm | at most 10 kOhm | in series with OTA 1's load, which sets its phase margin |
| chopper_capacitance | chopper.cout_op_ff | at most 400 fF | part of the 0.4 pF of switch capacitance allowed on each OTA 1 output |

## Results

The figures come from one run of `make crossings` on commit 88904cf: trtol 1, integrator 1 and OTA 1 as their extraction, and the bias at 1.25 times the plan's. The locked corners' figures are in the project README. Every row was met.

| row | limit | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| settling | at most 0.8 us | 0.593 | 0.556 | 0.602 | 0.640 |
| ota1_phase_margin | at least 60 deg | 102.1 | 95.1 | 103.2 | 96.6 |
| ota1_cm_phase_margin | at least 60 deg | 95.6 | 94.9 | 102.5 | 95.6 |
| ota2_phase_margin | at least 60 deg | 90.7 | 89.6 | 102.6 | 90.4 |
| ota2_cm_phase_margin | at least 60 deg | 90.7 | 90.1 | 95.6 | 90.4 |
| noise, at 70 C (estimate) | at most 20 uVrms | 14.48 | 16.12 | 16.11 | 14.89 |
| accuracy_delay | at most 2% | 0.019 | 0.062 | 0.256 | 0.042 |
| accuracy_chop | 0 | 0 | 0 | 0 | 0 |
| comparator_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator_decision_time | at most 950 ns | 1.98 | 2.32 | 3.00 | 2.34 |
| clkgen_checks | 0 | 0 | 0 | 0 | 0 |
| clkgen_gap | at least 5 ns | 16.66 | 18.84 | 21.99 | 20.35 |
| clkgen_p2_width | at least 850 ns | 954.3 | 951.7 | 947.0 | 949.6 |
| clkgen_delayed_lag | at least 0.5 ns | 4.43 | 4.97 | 5.95 | 5.45 |
| tgate_resistance | at most 20 kOhm | 5.06 | 3.91 | 19.10 | 3.91 |
| dacsw_vrefp_resistance | at most 20 kOhm | 14.89 | 7.74 | 13.04 | 7.74 |
| dacsw_vrefn_resistance | at most 20 kOhm | 4.29 | 6.25 | 12.33 | 6.25 |
| dacsw_vcm_resistance | at most 20 kOhm | 5.06 | 3.91 | 19.10 | 3.91 |
| chopper_resistance | at most 10 kOhm | 0.63 | 0.48 | 2.35 | 0.48 |
| chopper_capacitance | at most 400 fF | 69.9 | 73.2 | 60.8 | 73.2 |

The cell benches of the run read the chopper's resistance as 0.48 to 2.35 kOhm and its output capacitance as 61 to 73 fF, where the first run read 1.93 to 9.39 kOhm and 17 to 20 fF: the chopper has eight fingers a device since then. The tgate and DAC switch figures did not change.

The first run of `make crossings`, on trtol 2 with the two-finger chopper and the schematic integrator, missed three rows: accuracy_delay at slow_cold_high (4.34%) and fast_hot_wcs (23.57%), and the noise estimate at slow_cold_bcs (21.18 uVrms). trtol 1 (doc/notes/transient-settings.md) and the eight-finger chopper (doc/notes/chopper-noise.md) removed those misses, as the table shows.

## Input common mode

The settling bench moves both inputs with vincm and keeps the largest -6 dBFS step (0.3 V differential, d selecting vrefp). The 0.5 V and 0.7 V columns come from the same run of `make crossings`; at 0.6 V the crossings are the block runs above.

| corner | 0.5 V | 0.6 V | 0.7 V |
|---|---|---|---|
| tt | 0.528 | see README | 0.521 |
| slow_cold | 0.714 | see README | 0.703 |
| slow_hot | 0.675 | see README | 0.669 |
| fast_hot | 0.533 | see README | 0.530 |
| slow_cold_high | 0.606 | 0.593 | 0.580 |
| fast_hot_low | 0.555 | 0.556 | 0.557 |
| slow_cold_bcs | 0.605 | 0.602 | 0.593 |
| fast_hot_wcs | 0.637 | 0.640 | 0.642 |

Settling time in us against the specification's 0.8 us. Every run met the row. The slowest is slow_cold at an input common mode of 0.5 V (0.714 us), where OTA 1's tail has the least headroom (design review, R11).

## Passives and mismatch

The passives bench (benches/passives.sp) places the cap_cmim units that the design uses (the 12.86 um unit of Cs1, Cint1, Cs2 and Cint2 twice, the 11.5 um unit of Cdac2 and the 8 um unit of the bias decoupling), a 20 fF cparasitic, one each of the PDK's rsil, rppd and rhigh resistors (0.5 um by 5 um), two 8/1 um NMOS at 0.3 V of gate voltage as in OTA 1's input pair, and two 0.9/0.28 um NMOS switches. It reads the capacitors from an AC current at 1 MHz and the resistors and transistors from an operating point. The design places no resistor of the PDK, so the resistors only show that the res key of a corner reaches the models.

`python3 -m measure.crossings passives` checks the corner runs and the mismatch samples. Every capacitor must fall from wcs through typical to bcs at typical MOS, and from wcs to bcs between two corners that differ only in their passives. Every resistor's typical value must lie between its wcs and bcs values, which must differ by at least 1%. Across the mismatch samples each capacitor and transistor of a pair must move, and the two of a pair must differ in some sample. All checks passed, in the first run and again on commit 88904cf, whose figures are below.

| figure | tt | passives_wcs | passives_bcs | slow_cold | slow_cold_bcs | fast_hot_wcs | fast_hot |
|---|---|---|---|---|---|---|---|
| Cs1 unit (fF) | 250.13 | 274.93 | 225.32 | 274.91 | 225.30 | 274.98 | 225.36 |
| Cdac2 unit (fF) | 200.22 | 220.05 | 180.38 | 220.03 | 180.36 | 220.09 | 180.41 |
| decoupling unit (fF) | 97.28 | 106.88 | 87.68 | 106.87 | 87.67 | 106.90 | 87.69 |
| cparasitic 20 fF | 20 | 22 | 18 | 22 | 18 | 22 | 18 |
| rsil (Ohm) | 85.31 | 94.73 | 75.89 | 86.82 | 69.55 | 107.41 | 86.04 |
| rppd (Ohm) | 2679 | 2933 | 2425 | 2925 | 2419 | 2950 | 2438 |
| rhigh (Ohm) | 16510 | 20558 | 12463 | 21866 | 13256 | 18605 | 11279 |
| input NMOS (uA) | 13.36 | 13.36 | 13.36 | 4.23 | 4.23 | 29.04 | 29.04 |

The capacitors scale by 1.10 and 0.90 at wcs and bcs, and temperature moves them by less than 0.1%. The resistors also move with temperature, so only runs at one temperature are compared. The transistors do not follow the passive corner.

Five mismatch samples at tt (`signoff sim benches/crossings.toml passives --corner tt --samples 5`, seeds 1 to 5):

| sample | Cs1 unit a (fF) | Cs1 unit b (fF) | input NMOS a (uA) | input NMOS b (uA) | switch a (kOhm) | switch b (kOhm) | rppd (Ohm) |
|---|---|---|---|---|---|---|---|
| 1 | 249.91 | 250.34 | 13.137 | 13.687 | 1.2345 | 1.2261 | 2664.4 |
| 2 | 249.98 | 250.32 | 13.118 | 13.152 | 1.2445 | 1.2101 | 2741.6 |
| 3 | 249.81 | 250.11 | 13.349 | 13.297 | 1.2179 | 1.2342 | 2732.8 |
| 4 | 250.21 | 250.12 | 13.229 | 13.331 | 1.2263 | 1.2338 | 2726.8 |
| 5 | 249.99 | 250.06 | 13.525 | 13.485 | 1.2203 | 1.2323 | 2689.8 |

The Cs1 units move by 0.13 fF to 0.15 fF rms (0.06%), the input devices' currents by 1.3% to 1.5% rms and the switches' resistance by 0.8% to 0.9% rms. The cparasitic capacitor has no mismatch model and stays at 20 fF.

## Failures of the first run

Both failures below were in the first run, and neither is in the run of commit 88904cf above.

### Noise at slow transistors with bcs passives

The noise estimate at ss, 1.08 V, 70 C with bcs capacitors reads 21.18 uVrms against the specification's 20 uVrms. The locked slow_hot corner, which differs only in its wcs passives, reads 19.40 uVrms (switch term 11.60 uVrms, OTA term 15.55 uVrms, loop unity gain 10.21 MHz, `signoff sim signoff/mimcapdelta.toml noise --corner slow_hot`). Both terms grow with the smaller capacitors. kT/C of Cs1 rises from 11.60 to 12.82 uVrms as Cs1 falls from 1.10 pF to 0.90 pF. The OTA term rises from 15.55 to 16.86 uVrms because the loop crosses unity at 12.11 MHz in place of 10.21 MHz. Above about 3 MHz the loop's magnitude flattens (0.6 dB at 10 MHz, -0.1 dB at 12.6 MHz, -1.4 dB at 20 MHz, phase near -55 degrees), because the resistance of the chopper and the p2 switches in series with the integrating capacitors hides them from the OTA's output (doc/notes/loops-operating-point.md). The noise bandwidth therefore follows the switch resistance more than the OTA's transconductance.

The runs above were made before two later circuit changes: the chopper with eight fingers a device (doc/notes/chopper-noise.md) and the sink-gate references from half-circuit copies (doc/notes/cmfb-common-mode-error.md). Run again on the changed circuit (`signoff sim benches/crossings.toml noise settling --corner slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs`, schematic), the noise estimate reads 16.01, 18.10, 19.45 and 16.49 uVrms and settling 0.617, 0.496, 0.599 and 0.597 us at slow_cold_high, fast_hot_low, slow_cold_bcs and fast_hot_wcs, so both rows are met at every crossing, the noise at slow_cold_bcs by 0.55 uVrms. The cell benches, loops, accuracy and input common-mode runs of the tables above were not repeated on the changed circuit.

### Transient accuracy at slow_cold_high and fast_hot_wcs

The accuracy bench reads a delay error of 4.34% at slow_cold_high and 23.57% at fast_hot_wcs against the row's 2%. In both runs the chain's rising edge is the one in error (201 ps against 210 ps, and 111 ps against 145 ps), and its falling edge is within 0.8%. The chain is fastest at these corners, and at fast_hot_wcs the reference and the chain are the same as at fast_hot_low (145 ps), where the error is 0.79%. Only the capacitors of the modulator beside the chain differ between those two runs, so the error comes from where the step control happens to place its steps, not from the chain.

The decks that signoff wrote were run again with ngspice outside signoff, with the option line changed and nothing else, one run at a time (folders under /tmp/runs-crossings).

| corner | settings | delay error | settling time_us | run time |
|---|---|---|---|---|
| slow_cold_high | trap, chgtol 1e-16, trtol 2 (project) | 4.34% | 0.573399 | about 3.5 min |
| slow_cold_high | trap, chgtol 1e-17, trtol 3 | 22.4% (fall 232 ps against 300 ps) | | 4.5 min |
| slow_cold_high | trap, chgtol 1e-16, trtol 1 | 0.13% | 0.573351 | 4.6 min |
| fast_hot_wcs | trap, chgtol 1e-16, trtol 1 | 0.07% | 0.572384 (0.572343 with the project settings) | 3.7 min |

With trtol 1 the error falls below 0.2% at both corners, and the settling figures move by less than 0.05 ns, so the settling, loops and noise figures at these corners stand. trtol 1 costs about 30% more time on the accuracy bench. The project settings were then tightened to trtol 1 (commit 8d6d17d), and the run of commit 88904cf above reads 0.019% and 0.042% at these two corners.

## Whole-modulator benches at the crossings

The modulator, dc and testmode benches were run once at the four crossing corners (`signoff sim benches/crossings.toml dc testmode modulator --corner slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 6` on commit e18a9ac, integrator 1 and OTA 1 extracted, every other block from its schematic). Every row that these benches print met its limit at each of them:

| figure | slow_cold_high | fast_hot_low | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|---|
| supply power (uW) | 22.21 | 18.60 | 17.61 | 18.62 |
| dc error (%FS, at most 1) | 0 | 0.244 | 0.049 | 0.146 |
| self-test counts (32, 24 and 40, each within 3) | 32, 24, 40 | 32, 24, 40 | 32, 24, 40 | 32, 24, 40 |
| self-test pass flag | 1 | 1 | 1 | 1 |
| model's self-test counts | 32, 24, 40 | 32, 25, 39 | 32, 24, 40 | 32, 25, 39 |
| largest clk-to-dout delay (ns, at most 781) | 15.7 | 17.7 | 24.3 | 18.8 |
| charge from vrefp per cycle (fC) | 435.1 | 364.4 | 365.2 | 433.3 |
| input charge per cycle, largest (fC) | 508.8 | 428.5 | 429.1 | 507.9 |

The power at slow_cold_high (1.32 V) is the highest of all corners run; the locked power row holds at tt only. The sndr_transistor row printed no value, because the modulator bench's 64 cycles give no spectrum; it stays pending.

## What was not run

The offset bench's 20 mismatch samples were not run at any crossing. The startup bench, which records 24 us after the release of rst_n, was run once at the four crossing corners after its common-mode fix, and met its row at each of them with a static error of at most 9.6 mV (doc/notes/startup-fast-hot.md). The noise figure is an estimate from .noise and computed kT/C, as the specification asks.
