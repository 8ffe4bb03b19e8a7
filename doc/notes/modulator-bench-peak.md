# Modulator bench at the positive -6 dBFS peak

The modulator bench records 64 clock cycles after 32 of start-up, and the -6 dBFS sine (625 Hz, 0.3 V differential) is phased so that the record is centred on the sine's positive peak. Over the record the input runs from +0.485 FS to +0.5 FS, and the deck prints both figures (input_least_fs, input_largest_fs). Every power, load and swing figure of the bench is therefore taken at +0.5 FS. At the negative peak vrefp and vrefn swap their figures, because the circuit is symmetric.

The integrator peaks (y1_peak, y2_peak and y1_side_high) are read where the loop's states are defined, at the end of p2. The post script samples y1 and y2 once a cycle, 20 ns before each rising clk edge, and takes the largest magnitude over the 64 cycles.

## What was wrong

The sine used to start at zero phase, so the 64-cycle record spanned only 0.25 to 0.74 rad of it. The differential input ran from 0.075 V to 0.203 V, one-sided and at most -9.4 dBFS, and the loads in the datasheet were called -6 dBFS figures from this slice. The integrators were sampled by `linearize` on the record's grid, which falls at three quarters of each period, in the middle of p2. That read y1_peak 0.211 V and y2_peak 0.151 V.

## Results

The runs below were made with `signoff sim signoff/mimcapdelta.toml modulator --corner C -j 1` (schematic, integrator 1 and OTA 1 extracted), and the tt run once more through `make modulator`, which gave the same figures. The earlier figures are those of the timed CI run of commit 4b170ca.

| figure | unit | tt | slow_cold | slow_hot | fast_hot | tt, earlier slice |
|---|---|---|---|---|---|---|
| supply power | uW | 20.26 | 17.63 | 17.86 | 23.51 | 20.27 |
| current drawn from vrefp | nA | 170.8 | 185.1 | 185.1 | 156.0 | 204.8 |
| current drawn from vrefn | nA | -171.5 | -186.8 | -186.8 | -156.7 | -205.3 |
| charge from vrefp per cycle | fC | 333.5 | 361.6 | 361.6 | 304.7 | 400.0 |
| charge from vrefn per cycle | fC | -334.9 | -364.8 | -364.8 | -306.0 | -400.9 |
| charge into an input pin per cycle, rms | fC | 304.9 | 330.9 | 331.0 | 273.3 | 342.1 |
| charge into an input pin per cycle, largest | fC | 527.1 | 571.6 | 571.8 | 481.7 | 468.5 |
| y1_peak | V | 0.2644 | 0.2648 | 0.2637 | 0.2615 | |
| y2_peak | V | 0.1687 | 0.1685 | 0.1589 | 0.1918 | |
| y1_side_high | V | 0.7272 | 0.7272 | 0.7250 | 0.7328 | |
| clk to dout, largest | ns | 19.01 | 28.15 | 31.81 | 15.17 | 19.03 |

Note that the reference charge at +0.5 FS is about 17% lower than on the earlier slice (+0.13 FS to +0.34 FS). In p2 each bottom plate of Cs1 moves from the input it sampled to vrefp or vrefn, and at +0.5 FS three cycles in four connect the plate that holds the higher input to vrefp. By this charge balance the share of Cs1 falls about as 1 - x^2 with the input x in FS, so the largest reference load lies at small inputs, not at the peak. Size the reference buffer from a run at small inputs, not from these figures alone.

## Comparison with the model

The model bench (`signoff sim signoff/mimcapdelta.toml model --corner C`) prints y1_peak and y2_peak as the largest end-of-p2 states over its eight records of 65536 cycles, both signs of the sine included:

| corner | model y1_peak (V) | model y2_peak (V) | bench y1_peak against the model | bench y2_peak against the model |
|---|---|---|---|---|
| tt | 0.3286 | 0.2512 | -19.5% | -32.9% |
| slow_cold | 0.3287 | 0.2518 | -19.4% | -33.1% |
| slow_hot | 0.3293 | 0.2531 | -19.9% | -37.2% |
| fast_hot | 0.3272 | 0.2500 | -20.1% | -23.3% |

The bench's peaks are 20% to 37% below the model's, so they do not lie within 10% of them. The two figures describe different records. Each state step of the bench follows the loop's equations, y1 + 0.2 (vin - d) and y2 + 0.5 y1 - 0.2 d with d = plus or minus 0.6 V from dout, within 1.0 mV rms on y1 and 0.31 mV rms on y2 at every corner, so the bench's states are those of the loop. An ideal loop with the same coefficients and a 617 Hz sine at -6 dBFS reaches 0.329 V and 0.254 V over 524288 cycles, as the model does, but over a 64-cycle window at the positive peak it reaches 0.245 V to 0.319 V on y1 and 0.144 V to 0.235 V on y2 (5th to 95th percentile of 629 windows). The figure of one window depends on the loop's state when the window starts, and every corner's bench figures lie inside that spread. A comparison within 10% needs both over the same record, that is the model run with the bench's input, start-up and window.

## Swing margin at slow_hot

The model bench gives the OTAs' differential swing into their p2 loads at slow_hot as 0.461 V for OTA 1 and 0.288 V for OTA 2. The margin per side is half the difference between swing and peak:

| integrator | swing (V) | bench peak (V) | margin per side, bench | model peak (V) | margin per side, model |
|---|---|---|---|---|---|
| 1 | 0.461 | 0.264 | 98 mV | 0.329 | 66 mV |
| 2 | 0.288 | 0.159 | 65 mV | 0.253 | 18 mV |

The tightest margin is on integrator 2 at slow_hot, 18 mV per side at the model's long-record peak. The model already clamps y2 at its swing and reads 80.30 dB there.
