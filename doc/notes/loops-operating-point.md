# Loops bench operating point at slow_cold

The loops bench breaks each OTA's common-mode loop between its sense node (cms) and its sink gates (cmg), drives cmg from a source held where the output common mode sits at vcm, and reads the return ratio at cms (doc/notes/cmfb-node-split.md). The two halves are joined at DC through a 1e12 H inductor (lcs1 in benches/ota1_p2.inc, lcs2 in benches/loops.sp). At DC the sense node and the replica sink gates that load it then sit at the sink gate voltage, as they do in the integrators, where the two ports are one node. From 1 kHz up the inductor is more than 6e15 Ohm, so the loop stays open for every AC run.

## Cause

The halves used to be joined by 1e12 Ohm. The sense node was then held only by that resistor and by the leakage of the open CMFB switches, a few femtoamps at 0 C, and it floated to 0.26 V against 0.34 V on the sink gates at slow_cold. With the bench's reltol of 1e-4, Newton iterations at some sink gate voltages no longer converged, and gmin and source stepping failed after them ("trouble with node ibias"). The OTA 1 search aborted at +0.108 V from the bias replica and the OTA 2 search 11 mV past its crossing. The measurements still found their crossings in the partial sweeps, but ngspice's errors in the log failed the run, so the four phase-margin rows had no value at slow_cold.

Three single changes each let a fresh operating point converge at the sink gate voltage that had failed: reltol 1e-3, abstol 1e-10, or 1e9 Ohm in place of 1e12 Ohm. The first two loosen the solution, and the third loads the sense node at 1 kHz, so none of them is used. The tighter reltol and the search over 0.15 V either side of the bias replica are unchanged.

## Results

You run the bench at one corner with `signoff sim signoff/mimcapdelta.toml loops --corner slow_cold`. The figures below are phase margins in degrees, with the 1e12 H join and the comparator cell on integrator 2's outputs. Every run log is free of errors.

| corner | OTA 1 | OTA 1 common mode | OTA 2 | OTA 2 common mode |
|---|---|---|---|---|
| tt | 110.9 | 101.6 | 92.9 | 91.9 |
| slow_cold | 99.6 | 118.6 | 107.9 | 99.2 |
| slow_hot | 127.6 | 108.8 | 98.1 | 94.4 |
| fast_hot | 100.8 | 96.2 | 90.7 | 90.6 |

At tt, slow_hot and fast_hot the inductor alone lowers the common-mode margins by 0.02 to 1.9 degrees against the resistor, because the sense node and its replica now sit at their real bias, and it leaves the differential margins unchanged.

## OTA 1 crossing at slow_cold

OTA 1's differential loop crosses unity at 32 MHz at slow_cold, against 7.2 MHz at tt, and the bench reads an effective load of 0.29 pF there. This is the circuit, not the method. The chopper and the p2 switches pass 0.6 V with little gate drive at 1.08 V and 0 C, and above a few megahertz the chopper's resistance hides the integrating capacitors from the OTA's output. The magnitude of T then stays between 0 dB and 6.5 dB from 5 MHz to 32 MHz, while its phase stays between -50 and -80 degrees, so the margin exceeds 99 degrees wherever the crossing falls in that range. Note that ota1_load_pf is not the load capacitance at this corner.

| corner | tgate, 0.6 V | chopper, 0.6 V |
|---|---|---|
| tt | 4.3 kOhm | 2.0 kOhm |
| slow_cold | 18.6 kOhm | 9.3 kOhm |
| slow_hot | 11.2 kOhm | 5.6 kOhm |
| fast_hot | 2.3 kOhm | 1.1 kOhm |

The resistances were read from a DC operating point of one tgate and one chopper path with 1 mV across them, at the corner's supply and temperature.
