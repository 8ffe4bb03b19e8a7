# Real-number model

## Design

`model/modulator_model.sv` is a real-number SystemVerilog model of the whole modulator. It runs in Icarus Verilog (`iverilog -g2012`) and has the ports of the circuit's digital side, with the differential input as a real port (`vin`, volts). Its defaults are the typical corner as the model bench extracted it from the schematic, so an instance without overrides gives the nominal self-test counts. Every default can be overridden from the command line with a plusarg of the same name in lower case (`+gain1=206.5`).

| port | direction | description |
|---|---|---|
| clk | input | 512 kHz clock, p1 while high |
| rst_n | input | low clears both integrators and the latch, and holds dout low |
| short, tie_n, tie_p | input | input mux of Cs1, as in the circuit (unit 0 tied for tie_n or tie_p) |
| int_rst | input | holds both integrators at their reset value |
| dac_en | input | low puts the DAC on vcm |
| vin | input, real | differential input in volts |
| dout | output | comparator decision, changes after the strobe that follows a rising clk edge |

Each cycle runs as the circuit does. The comparator strobes y2 3 ns after clk rises and dout follows after the decision delay, so the test controller samples the previous decision on the rising edge. At the falling edge (end of p1) the model samples the input and the controls, adds the input-referred noise sample, and integrates both stages with the decision of that cycle. The equations are:

| step | equation |
|---|---|
| charge into integrator 1 | Q1 = Cs0 (v0 - vdac) + Cs123 (v123 - vdac) + Cs1 (noise + offset1) |
| finite gain | y_target = (y Ch + Q) / (Ch + Cs / A), with Ch = Cint (1 + 1/A) + Cvg / A |
| charge into integrator 2 | Q2 = Cs2 y1 (held in p1) - Cdac2 vdac + (Cs2 + Cdac2) offset2 |
| settling in p2 | slewing at SR until the step is within SR tau, then one pole of tau, over 900 ns |
| clipping | plus or minus the swing at which the OTA's gain halves |
| comparator | dout = y2 > offset -+ hysteresis/2, the threshold moving towards the last decision |
| noise | noise_rms times a sample of $dist_normal with a fixed seed |

v0 and v123 are the bottom-plate voltages of unit 0 and units 1 to 3 of Cs1 (vin, 0 when short, and minus or plus vrefp - vrefn for unit 0 when tie_n or tie_p is high). vdac is plus or minus vrefp - vrefn, or 0 with dac_en low.

## Parameters

The model bench (`python3 -m model.bench`, bench `model`) extracts every parameter at the corner that signoff sets, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and writes them to `model_parameters.txt` in its run folder.

| parameter | source |
|---|---|
| cs1_unit0_ff, cs1_others_ff, cint1_ff, cs2_ff, cdac2_ff, cint2_ff | cap_cmim instances in `spice/integrator1.spice` and `spice/integrator2.spice` of the tree that runs, each size measured in an AC run at the corner, both sides averaged |
| cvg1_ff, cvg2_ff | wire loads on the virtual grounds in the same files |
| tau1_ns, tau2_ns | time constant of the exponential tail of a small-signal step of each integrator, closed in p2 with its load (`benches/model/step.sp`, note "Settling time constants of the model") |
| gain1, gain2, swing1, swing2 | DC transfer of each OTA into its p2 load, gain at the peak and the output at which it halves (`benches/model/slew.sp`) |
| slew1_v_per_us, slew2_v_per_us | slower 20% to 80% slew of a 0.1 V input step either way (`benches/model/slew.sp`) |
| comparator_offset, comparator_hysteresis, decision_delay_ns | staircase of 20 uV rungs up and down through the trip point (`benches/model/comparator.sp`) |
| noise_rms | the noise estimate of the noise bench at the corner temperature, times sqrt(128) |

The residual offsets (offset1, offset2) stay at 0, because the corners run without mismatch. The strobe delay and the p2 time are fixed. The comparator's offset and hysteresis come out below the 20 uV resolution of the staircase at every corner.

## Results

Every figure in the table below comes from the model with block parameters from the schematic, with the chopper at two fingers a device as it was then. The SNDR is the mean noise-to-signal ratio of eight records of 65536 cycles (noise seeds 1 to 8), each after 1024 cycles of start-up, for a -6 dBFS sine in bin 79 (617 Hz), measured with `measure.bitstream.sndr_db` over 2 kHz. One record scatters by about 2 dB with its seed. You run it with `signoff sim signoff/mimcapdelta.toml model --corner tt`. The bench takes 57 s to 68 s of one core at each corner.

| corner | SNDR (dB) | single records (dB) | noise estimate (uVrms) | gain1 | tau1 (ns) | slew1 (V/us) | swing1 (V) | gain2 | tau2 (ns) | slew2 (V/us) | swing2 (V) | counts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 80.29 | 79.52 to 80.63 | 16.27 | 783 | 22.3 | 2.85 | 0.633 | 1007 | 49.0 | 1.88 | 0.553 | 32, 24, 40 |
| slow_cold | 77.64 | 76.78 to 78.64 | 25.05 | 1099 | 4.9 | 1.46 | 0.482 | 1101 | 49.2 | 1.18 | 0.407 | 32, 24, 40 |
| slow_hot | 79.16 | 78.41 to 79.79 | 19.40 | 708 | 15.6 | 1.84 | 0.480 | 829 | 65.5 | 1.21 | 0.314 | 32, 24, 40 |
| fast_hot | 79.77 | 79.45 to 80.71 | 18.33 | 207 | 28.0 | 2.89 | 0.727 | 834 | 44.5 | 2.53 | 0.646 | 32, 24, 40 |

The sndr row (78 dB) was missed at slow_cold. The noise estimate at 0 C was 25.05 uVrms, of which the OTA term was 22.81 uVrms. The chopper's 9.3 kOhm paths at 1.08 V and 0 C put their thermal noise at OTA 1's input, and the chopper now has eight fingers a device (doc/notes/chopper-noise.md). With it the model bench reads 80.57, 78.78, 79.70 and 79.63 dB at tt, slow_cold, slow_hot and fast_hot, and a noise estimate of 21.49 uVrms at slow_cold. The noise row judges the estimate at 70 C only. Without noise the model gives 84.75 dB at tt (seed 1, two-finger chopper), so thermal noise sets the figure at every corner. The stretch row (84 dB) is missed at every corner, as the noise budget predicts.

## Self-test agreement

The testmode bench (`python3 -m model.testmode`) runs the model's parameter extraction and self-test at the corner, then `benches/testmode.sp` on transistors with the controller in d_cosim, and prints the transistor counts, the model's counts and model_diff, the largest difference between them. At tt (`signoff sim signoff/mimcapdelta.toml testmode --corner tt`, schematic) the transistors gave 32, 24 and 40 with pass 1, the model gave the same, and model_diff is 0. The transistor run took 2036 s of one core and the whole bench 35 minutes. The other three corners have not been run with this bench.

## Sweeps

`make model-sweep` runs the model bench at tt, then the model alone over input levels from -100 dBFS to 0 dBFS with eight records a level, and plots build/model_sweep/sndr_vs_level.png with `model/plot_sweep.py`; `make doc-figures` copies it to doc/. On commit d7e3d68 (integrator 1 and OTA 1 extracted, bias 1.25 times the plan's) SNDR peaked at 80.91 dB at -6 dBFS and fell to 79.45 dB at -3 dBFS, 68.32 dB at -1 dBFS and 46.25 dB at full scale. SNDR crosses 0 dB near -87 dBFS.

On commit 6ea3f53, with OTA 1's noise density taken over the chopper's odd harmonics (doc/notes/noise-chopper-harmonics.md) and the band-edge bin at half weight, the sweep reads 80.68 dB at -6 dBFS, a peak of 81.13 dB at -4 dBFS, 79.21 dB at -3 dBFS, 68.31 dB at -1 dBFS and 46.23 dB at full scale; the doc/ plot comes from this run. The fall above -3 dBFS is the single-bit quantiser overloading, not a clipping integrator. The ideal second-order modulator of tests/ideal_modulator.py, which has no swing limit, gives 79.75, 75.35, 68.19 and 42.91 dB at -3, -2, -1 and 0 dBFS (four tone phases of 65536 samples, bin 79), and integrator 2 of the model stays below its swing of 0.53 V up to -2 dBFS (0.44 V peak there) and reaches it only at -1 dBFS.

`make model-osr256` doubles the clock to 1.024 MHz over the same 2 kHz band (OSR 256) with the same per-sample noise and half the p2 time. On the same commit it gives 86.69 dB at -6 dBFS with the parameters of tt, so the model reaches the stretch figure at twice the clock. The circuit has not been simulated at that clock, and its power there has not been estimated.

| level (dBFS) | OSR 128 (dB) | OSR 256 (dB) |
|---|---|---|
| -20 | 68.31 | 72.81 |
| -12 | 75.91 | 80.78 |
| -6 | 80.91 | 86.69 |
| -3 | 79.45 | 89.57 |

The first sweeps, with the eight-finger chopper before the drawn integrator, gave 80.57 dB at OSR 128 and 85.75 dB at OSR 256, both at -6 dBFS.

## Planted fault

`tests/faults/cdac2_half.patch` draws Cdac2 at 100 fF a side (b2 times Cs2 instead of b2 times Cint2). b2 then equals c2 a1, and the loop has no stable pole pair at any comparator gain. Its entry fails the sndr row. On a patched copy the model bench gave 51.21 dB at tt, 42.03 dB at slow_cold, 48.02 dB at slow_hot and 51.42 dB at fast_hot. With the two-finger chopper the row already failed at slow_cold without the fault.

Other slips were tried first as parameter overrides of the model at each corner (one record, seed 1):

| slip | tt | slow_cold | slow_hot | fast_hot | caught at every corner |
|---|---|---|---|---|---|
| Cint1 at 16 units | 79.55 | 57.39 | 57.84 | 79.72 | no |
| Cint1 at 10 units | 26.53 | 23.20 | 27.60 | 40.43 | yes |
| Cs2 at one unit | 77.66 | 75.72 | 76.74 | 77.73 | yes, by 0.3 dB |
| Cint2 at two units | 80.33 | 74.40 | 68.17 | 79.45 | no |
| Cint2 at eight units | 80.56 | 78.10 | 79.79 | 80.39 | no |
| Cdac2 at 400 fF | 77.03 | 76.58 | 77.43 | 75.53 | yes, by 0.6 dB |
| Cdac2 at 100 fF | 51.16 | 35.76 | 43.76 | 59.50 | yes |
