# Measurements

The `measure` package turns the files written by the ngspice benches into the figures that the sign-off tool reads. Every bench deck writes its vectors with `wrdata`, and the post script then prints one line `name = number` for each figure on stdout. Progress and errors go to stderr, and the script exits non-zero when any input is missing or wrong.

## Running a post script

You run the script from the repository root, with the bench folder and the corner supply in the environment:

```
SIGNOFF_DIR=/path/to/run SIGNOFF_VDD=1.2 python3 -m measure.post modulator
```

| variable | meaning |
| --- | --- |
| `SIGNOFF_DIR` | folder that holds the files the deck wrote |
| `SIGNOFF_VDD` | corner supply in volts, used as the logic threshold (vdd/2) of `dout`, `p2` and `p2d` |

## Writing the files from a deck

Every deck must set both options in its `.control` block before the first `wrdata`:

```
set wr_vecnames
set wr_singlescale
```

The file then starts with a header line that names the scale and each vector, and the scale is written once. A complex vector takes two columns (real and imaginary) under its name written twice. The reader refuses a file without the header or with the scale repeated. Vector names must not contain spaces, so you should name an expression with `let` before you write it.

| bench | file | `wrdata` line | content |
| --- | --- | --- | --- |
| modulator | `wave.txt` | `wrdata wave.txt v(clk) v(dout) y1 y2 iinp iinn` | clock and comparator output at the pins, both integrator outputs (`let y1 = ...`) and the current into each input pin (`let iinp = ...`), at every time point of the record |
| modulator_record | `bits.txt` | `wrdata bits.txt v(dout)` | 4096 samples of the comparator output, one per clock period |
| dc | `states.txt` | `wrdata states.txt v(dout) y1 y2 vin` | one sample a cycle at the end of p2: the comparator output, both differential integrator outputs and the differential input, over each level and the cycles before it |
| settling | `settle.txt` | `wrdata settle.txt y1 v(p2) v(p2d)` | differential first integrator output (`let y1 = ...`) and the p2 and p2d control lines |
| loops | `ota1_dm.txt`, `ota1_cm.txt`, `ota2_dm.txt`, `ota2_cm.txt` | `wrdata ota1_dm.txt t` and so on | complex return ratio (`let t = ...`) from an `ac` analysis |

A bitstream file must hold exactly one vector. Its samples must be spaced by one clock period (1/512 kHz within 1%), and every sample must lie more than 0.1 vdd away from vdd/2. One way to get such a record is to run `tran 1.953125u tstop tstart tmax`, then `linearize v(dout)`, and to place tstart where `dout` has settled after the comparator decision. Note that `linearize` writes (tstop - tstart)/tstep + 1 points, so tstop must be tstart plus exactly 4095 periods for the modulator record, because a half period more adds a sample.

The settling file must begin before the p2d rise of the phase you want to judge, because the first rising edge in the file is used. It must also contain the falling edge of p2 that ends that phase. The names `y1`, `p2` and `p2d` can also be given as `v(y1)`, `v(p2)` and `v(p2d)`.

Each loop file must hold one complex vector, the return ratio T of the broken loop, signed so that T is large, positive and real at the lowest frequency. The sweep must start where |T| is above 1 and extend past unity gain. At least 20 points per decade are recommended.

## Figures

| bench | figure | unit | definition |
| --- | --- | --- | --- |
| modulator | `clk_to_dout_least_ns`, `clk_to_dout_largest_ns` | ns | least and largest delay from a rising clk edge to the next dout transition, both at vdd/2, over every transition of the record |
| modulator | `dout_transitions` | | number of dout transitions in the record (at least 8, or the script fails) |
| modulator | `input_charge_rms_fc`, `input_charge_largest_fc` | fC | charge into vinp and into vinn over each whole cycle between rising clk edges, rms and largest magnitude over both pins |
| modulator_record | `sndr_db` | dB | SNDR over 2 kHz of the tone in bin 5 (fin = 5 fs / 4096), OSR 128 |
| dc | `error_low_pct`, `error_high_pct` | %FS | 100 times the difference between the state-corrected density of the level's record and -0.5 or +0.5 (see DC estimator) |
| dc | `count_error_low_pct`, `count_error_high_pct` | %FS | the same for the plain mean of the record's decisions, for comparison |
| dc | `cycles_low`, `cycles_high` | | decisions counted at each level, at least 32 |
| dc | `integrator1_gain` | | a1 of the simulated netlist (see DC estimator) |
| dc | `error_pct` | %FS | the larger of the two errors |
| settling | `time_us` | us | time from the p2d rise until y1 stays within 0.05% of its step, judged 5 ns before p2 falls, when the top plates let go |
| loops | `ota1_pm_deg`, `ota1_cm_pm_deg`, `ota2_pm_deg`, `ota2_cm_pm_deg` | deg | 180 plus the unwrapped phase of T at the first crossing of \|T\| = 1 |
| loops | `ota1_ugf_mhz`, `ota1_cm_ugf_mhz`, `ota2_ugf_mhz`, `ota2_cm_ugf_mhz` | MHz | frequency of that crossing, interpolated in log frequency |

The modulator_record bench also writes `spectrum.csv` (frequency in Hz, level in dBFS) beside `bits.txt` for plotting. A full-scale sine reads 0 dBFS in its centre bin.

## SNDR method

The record is weighted with a periodic Hann window, which spreads a coherent tone over exactly three bins. Bin k is centred on k times 125 Hz at 4096 points, so the band from 0 to 2 kHz is 16 bins wide and ends in the middle of bin 16. The bins are counted as follows:

| bins | share of the band | use |
| --- | --- | --- |
| 0 and 1 | 1.5 bins (bin 0 is half inside) | DC spread by the window, left out |
| 4 to 6 | 3 bins | signal |
| 2, 3 and 7 to 15 | 11 bins | noise and distortion |
| 16 | 0.5 bin, its power counted with weight one half | noise and distortion |

The noise and distortion power is therefore 11.5 of the 16 bins of the band. For another length or OSR the same rule holds with the edge bin at N/(2 OSR), and the signal must lie at least two bins below it. The excluded bins are not extrapolated, which costs well under 0.1 dB for shaped quantisation noise but reads white noise low by the 4.5 of 16 bins left out. `measure.bitstream.noise_bins` gives the counted width, and a test pins it at 11.5.

Because only 11.5 bins carry the noise, a single record scatters by several dB with the tone phase and start-up state. An ideal second-order modulator with integrator gains of one half measures 81 to 86 dB at -6 dBFS over eight tone phases, 83.6 dB on average (tests/test_measure_bitstream.py).

## DC estimator

Each cycle the first integrator takes a1 times the reference (vrefp minus vrefn) times the input less the decision, so over a record of N decisions the sum of the decisions equals N times the input less the change of y1 divided by a1 times the reference. The dc bench therefore reads the input of a level as the mean of its decisions plus the change of y1 between the record's ends over a1, the reference and N. A plain count of 32 cycles errs by up to 1/32 of full scale, about 6 %FS, because the loop's state at the record's end holds the rest of the input. The corrected count has no such residual, while every real error of the loop stays in it: leakage from finite OTA gain, gain and offset errors and charge injection.

The dc deck writes one sample a cycle 20 ns before each rising clk edge, at the end of p2, where y1 and y2 have settled and dout still holds the decision that the cycle fed back. The first 4 cycles of each level are not counted, and the state at the end of the last of them starts the record, so each level has 32 counted cycles. a1 is read from the netlist that was simulated: the cap_cmim units of integrator 1 by their area (1.5 fF/um2) and edge (40 aF/um), with the extraction's couplings from the bottom plates to the top plates and from the outputs to the virtual grounds, each counted against the gain where it crosses to the other side. The extracted integrator 1 gives 0.2021, where the units alone give 0.2.

## Noise estimate

`noise_estimate` gives the in-band input-referred noise of the first integrator in uVrms. The switch term is 4kT/(Cs OSR) and the OTA term is S (pi/2) f_u / OSR, with S the input-referred density of the OTA and f_u the unity-gain frequency of the integrator loop in p2. At 70 C with Cs = 1 pF and OSR 128, the switch term is 12.2 uVrms.

The chopper runs at fs/2 (256 kHz), so the OTA noise that lands in the band is its density at the odd multiples k fs/2, weighted by the power of the square wave's harmonics, 8/(pi^2 k^2), which sum to one. `chopped_density` forms S that way from the .noise sweep. It interpolates the power density in log frequency at each odd multiple up to the top of the sweep, and gives the weight of the harmonics beyond it the density at the top. The sweep must reach the 99th harmonic (25.3 MHz), so that this remainder stays below 0.4%. In `signoff sim` of the noise bench at tt and 70 C, with OTA 1 extracted, the density is 46.6 nV/rtHz at fs/2 and S is 45.9 nV/rtHz, against 41.6 nV/rtHz at the least point of the sweep (2 MHz).

## Tests

You run the tests from the repository root with `python3 -m pytest -q tests`. The reader tests use small files under `tests/cases` that ngspice wrote, and the other tests build their waveforms in numpy.
