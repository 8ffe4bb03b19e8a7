# Settling time constants of the model

## Failure

The model bench gave OTA 1's time constant as 16.9 ns at slow_cold, half of the 34.2 ns at tt, although the transistors settle slowest at slow_cold (the settling bench reads 0.715 us there against 0.529 us at tt). The time constant was 1 / (2 pi f_u) of each OTA's return ratio with its p2 load.

## Cause

At slow_cold the chopper and the p2 switches have the highest resistance of the four corners, and above a few megahertz they hide the integrating capacitors from OTA 1's output. The magnitude of the return ratio then stays near 0 dB over a wide span, so its crossing moves out to 32 MHz at slow_cold against 7.2 MHz at tt (the loops bench reads the same, see the note "Loops bench operating point at slow_cold", section "OTA 1 crossing at slow_cold"). The crossing no longer tells how fast the charge moves from the sampling capacitor onto the integrating capacitor, so 1 / (2 pi f_u) came out short.

## Fix

`benches/model/step.sp` closes both integrators in p2 with their own networks as in `benches/model/slew.sp`: the chopper, Cs1 on its DAC switches and Cint1 with the drawn integrator's wiring for OTA 1, and Cs2, Cdac2, Cint2 and the precharged comparator for OTA 2. A 1 GOhm resistor across each integrating capacitor sets the operating point. The common-mode gates are held where the output common modes sit at vcm, as in the other model decks. At 0.2 us each integrator's DAC references move 10 mV apart on either side, which puts a step of about 4 mV on each output. No OTA slews at that size. The transient runs 2 us past the step at a relative tolerance of 1e-5, since the tail of the fit lies only tens of microvolts from its final value. The common-mode searches before it run at the project's 1e-3: at 1e-5 every point of their DC sweeps took gmin stepping, and the deck took 3 minutes 10 seconds at tt, against 15 seconds with the tighter tolerance on the transient alone. The fitted time constants moved by 0.1% and 0.2% (tau1 45.88 ns and 45.84 ns, tau2 52.44 ns and 52.33 ns, one run each, side by side, on a loaded machine).

`model.extract.settling_time_constant` takes the final value from a line fitted over the last fifth of the record, which follows the slow leak through the 1 GOhm resistor (0.1% of the step a microsecond with Cint2), and fits a line to the logarithm of the error, from the last time the error exceeds 30% of the step to the first time it falls below 3%. That window leaves out the feedthrough through the integrating capacitor at the edge, which first drives the output the wrong way, and any slewing. The fit fails when the settled output still moves by more than 2% of the step, when the error changes sign within the window, when the window reaches into the last fifth of the record, or when the fitted exponential is more than 10% off the tail anywhere. Every fit of the runs below was within 0.1%.

## Results

The model bench was run at every corner with `signoff sim signoff/mimcapdelta.toml model --corner C`, on the schematic with integrator 1 and OTA 1 extracted. The figures before are those of the bench with the return-ratio time constant and the former bias cell. The figures after come with the lower cascode bias diode lengthened as well (see the note "OTA sink headroom at fast_hot"). That change alone moves the fitted tau1 at fast_hot from 49.3 ns to 49.4 ns, so the time constants below change with the method.

| corner | tau1 before (ns) | tau1 after (ns) | tau2 before (ns) | tau2 after (ns) | sndr before (dB) | sndr after (dB) |
|---|---|---|---|---|---|---|
| tt | 34.25 | 45.84 | 49.02 | 52.33 | 80.58 | 80.60 |
| slow_cold | 16.85 | 58.97 | 48.11 | 70.66 | 80.50 | 80.67 |
| slow_hot | 32.37 | 59.31 | 64.29 | 75.71 | 80.30 | 80.36 |
| fast_hot | 42.85 | 49.43 | 45.78 | 46.74 | 80.14 | 80.32 |

tau1 is now largest at the two slow corners (59.3 ns at slow_hot and 59.0 ns at slow_cold), where the settling bench is slowest as well (0.679 us and 0.715 us in the datasheet). The SNDR hardly moves, because the 900 ns of p2 still hold at least 11 of the longest time constant (75.7 ns), so what is left of the linear settling lies far below the noise.

The step deck takes about 70 s of one core at fast_hot, and the whole bench about 3 minutes at each corner.
