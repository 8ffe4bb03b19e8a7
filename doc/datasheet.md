# mimcapdelta datasheet

mimcapdelta is a second-order switched-capacitor delta-sigma modulator for IHP SG13G2, built as the front-end converter of a wearable ECG and EEG chip. It digitises a 2 kHz band into a single-bit stream at 512 kHz (OSR 128) and is specified for an SNDR of 78 dB at -6 dBFS within 25 uW. The first integrator's OTA is chopped at fs/2, so its offset and flicker noise are moved out of the band. A production tester can start a self-test from one pin and read back a pass flag and three counts.

The loop is a cascade of two delaying integrators with distributed feedback (a1 = 0.2, c2 = 0.5, b2 = 0.2), which gives NTF = (1 - z^-1)^2. Integrator 1 shares its sampling capacitor (four 250 fF MIM units per side) between the input and the DAC, so the differential full scale is plus and minus 0.6 V with references of 0.9 V and 0.3 V. Every analog block is built from sg13_lv transistors and cap_cmim capacitors, and the self-test controller is synthesised with the kit's standard cells.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.08 V to 1.32 V |
| vddd | supply | clock generator, switch drivers and comparator, at the vdd voltage |
| vinp, vinn | analog input | differential input, full scale plus and minus 0.6 V, common mode vcm plus or minus 0.1 V |
| vrefp, vrefn, vcm | analog input | 0.9 V, 0.3 V and 0.6 V from the chip's reference buffer |
| ibias | analog input | 500 nA sunk from the pin by the chip's bias block |
| clk | digital input | 512 kHz, 50% duty cycle |
| rst_n | digital input | low resets the integrators, the comparator latch and the chopper divider, and presets the common-mode feedback |
| short, tie_n, tie_p, int_rst | digital input | self-test controls, driven by the test controller |
| dac_en | digital input | tie high in use |
| dout | digital output | bitstream, valid from the comparator's decision after p1 until the next p1 |

The test controller (`rtl/testctl.sv`) has the ports clk, rst_n, test_start, dout, the four self-test controls, done, pass and three 7-bit counts. It samples dout on the rising edge of clk.

## Operating conditions

| quantity | range |
|---|---|
| supply (vdd, vddd) | 1.08 V to 1.32 V |
| temperature | 0 C to 70 C |
| clock | 512 kHz, 50% duty cycle, edges of a few ns |
| input common mode | 0.5 V to 0.7 V |
| references | vrefp 0.9 V, vrefn 0.3 V, vcm 0.6 V, each decoupled (the benches use 20 pF behind 100 Ohm) |
| bias | 500 nA into ibias |

The corners of the results are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives worst case), slow_hot (ss, 1.08 V, 70 C, passives worst case) and fast_hot (ff, 1.32 V, 70 C, passives best case).

## Results

Each figure names its source. Schematic means a transistor simulation in ngspice of the xschem schematics with estimated wire loads and the kit's junction areas. Integrator 1 and OTA 1 are drawn, and every such simulation takes them as their extraction (capacitance and the junctions of the drawn fingers, no resistance), which the source column says; the other blocks stay schematics. Model means the real-number model with block parameters taken from those simulations at the same corner. Estimate means the noise estimate from the OTA's .noise white floor and computed kT/C, because ngspice devices are silent in a transient. A corner marked "not run" has no figure in that run, either because the row is judged at fewer corners or because the run stopped (see Limitations).

<!-- results table, written by scripts/results_table.py -->
Figures from the timed run of .ci/run on a clean clone of commit 4c935a7 (3555 s on 8 cores), which ended SIGNOFF OPEN, and input_cm ended SIGNOFF PASS.

| row | limit | unit | source | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|
| power | at most 25 | uW | schematic, integrator 1 and OTA 1 extracted | 20.25 | not run | not run | not run | met |
| dc_accuracy | at most 1.0 | %FS | schematic, integrator 1 and OTA 1 extracted | 0.04783 | 0.0659 | 0.09345 | 0.04247 | met |
| testmode_short | at least 29, at most 35 |  | schematic, integrator 1 and OTA 1 extracted | 32 | 32 | 32 | 32 | met |
| testmode_low | at least 21, at most 27 |  | schematic, integrator 1 and OTA 1 extracted | 24 | 24 | 24 | 24 | met |
| testmode_high | at least 37, at most 43 |  | schematic, integrator 1 and OTA 1 extracted | 40 | 40 | 40 | 40 | met |
| testmode_pass | at least 1 |  | schematic, integrator 1 and OTA 1 extracted | 1 | 1 | 1 | 1 | met |
| settling | at most 0.8 | us | schematic, integrator 1 and OTA 1 extracted | 0.5293 | 0.715 | 0.679 | 0.5458 | met |
| ota1_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 98.17 | 104.6 | 106.6 | 93.22 | met |
| offset | at most 0.5 | mV | schematic, integrator 1 and OTA 1 extracted | 0.004537 to 0.2994 | not run | not run | not run | met |
| noise | at most 20 | uVrms | estimate, integrator 1 and OTA 1 extracted | 15.83 | 15.57 | 15.57 | 16.68 | met |
| ota1_cm_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 95.91 | 104.7 | 100.1 | 93.35 | met |
| ota2_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 90.51 | 104.1 | 95.37 | 88.4 | met |
| ota2_cm_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 90.54 | 96.43 | 92.6 | 89.55 | met |
| startup | at most 15.6 | us | schematic, integrator 1 and OTA 1 extracted | 0 | 2.215 | 1.843 | 0 | met |
| sndr | at least 78 | dB | model, integrator 1 and OTA 1 extracted | 80.6 | 80.67 | 80.36 | 80.32 | met |
| sndr_stretch | at least 84 | dB | model, integrator 1 and OTA 1 extracted | 80.6 | 80.67 | 80.36 | 80.32 | stretch |
| model_agreement | at most 2 |  | model and schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 | met |
| logic_bench | at most 0 |  | RTL | 0 | not run | not run | not run | met |
| logic_reset | at most 0 |  | RTL | 0 | not run | not run | not run | met |
| flow_setup | at least 0 | ns | routed logic | 4.013 | not run | not run | not run | met |
| flow_hold | at least 0 | ns | routed logic | 0.195 | not run | not run | not run | met |
| flow_violations | at most 0 |  | routed logic | 0 | not run | not run | not run | met |
| clk_to_dout | at most 781 | ns | schematic, integrator 1 and OTA 1 extracted | 18.81 | 28.11 | 32.02 | 15.8 | met |
| accuracy_delay | at most 2 | % | schematic, integrator 1 and OTA 1 extracted | 0.3458 | 0.2253 | 0.3888 | 0.01314 | met |
| accuracy_chop | at most 0 |  | schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 | met |
| dout_runts | at most 0 |  | schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 | met |
| dc_input_cm | at most 1.0 | %FS | schematic, integrator 1 and OTA 1 extracted | not run | 0.2028 to 0.2192 | not run | not run | met |
| sndr_transistor | at least 78 |  | schematic, integrator 1 and OTA 1 extracted | not run | not run | not run | not run | pending |
<!-- end of results table -->

The table is written by `python3 scripts/results_table.py build/signoff/mimcapdelta/report.json signoff/mimcapdelta.limits.toml signoff/mimcapdelta.toml signoff/input_cm.toml --also build/signoff/input_cm/report.json --document doc/datasheet.md --run "..." --extracted "integrator 1 and OTA 1"` from the report.json and spec/values.csv that each `signoff run` leaves.

That run ended SIGNOFF OPEN: every row was met except sndr_transistor, which signoff/pending lists (run time), and signoff/input_cm.toml and signoff/integrator1.toml ended SIGNOFF PASS. It applied the five planted cases of signoff/mimcapdelta.toml, each a patch on a copy of the project, and ran the row that each must fail, and all five were caught: the bias current absent (startup, no start-up within the 24 us record at any corner), OTA 1's tail at a quarter (settling, 0.948 to 0.957 us), the test controller's windows comparing their lower bound with > in place of >= (logic_bench, one failure), Cdac2 at half its size (sndr, 34.7 to 51.6 dB) and the trapezoidal steps mixed fully with backward Euler at the project's trtol 1 (accuracy_delay, 5.08%, 4.07%, 5.28% and 7.33% at tt, slow_cold, slow_hot and fast_hot). signoff/integrator1.toml's one planted case, a unit of Cint1 drawn without its connection, was caught.

The dc_accuracy and dc_input_cm rows read each DC level over 32 clock cycles, from the mean of the decisions corrected by the change of integrator 1's output between the record's ends, with a1 read from the simulated netlist (0.2021 on the extraction). The correction removes the residual that a count of 32 cycles leaves in the loop's states, up to 6 %FS, and keeps every real error of the loop, such as leakage from finite OTA gain, offset and charge injection (measure/README.md, section DC estimator).

## Loads and timing

The modulator bench runs the whole modulator at every corner with the -6 dBFS sine and reads its supplies, references and input over 64 cycles after 32 of start-up, centred on the sine's positive peak, where the input lies between +0.485 and +0.5 FS. Every load figure is therefore taken at +0.5 FS, and at the negative peak vrefp and vrefn swap their figures, because the circuit is symmetric. The reference charge at +0.5 FS is about 17% lower than at +0.13 to +0.34 FS, because the share of Cs1 that meets a reference falls about as 1 - x^2 with the input x, so you should size the reference buffer for small inputs, not from these figures alone (doc/notes/modulator-bench-peak.md). The integrator outputs are read at the end of p2, 20 ns before each rising clk edge. A current drawn from a pin is positive when it flows out of the source into the modulator, so a negative figure is current that the modulator returns to that source, and the charge per clock cycle is that current times 1.953 us. The input charge is taken over each whole cycle between rising clk edges, separately for vinp and vinn. The clk-to-dout delays run from the rising clk edge to each dout transition, both at vdd/2, over every transition of the record. The dout transitions follow the comparator's decision at the rise of p1, so dout is valid for a decimator or the test controller from this delay after the rising clk edge until the same delay after the next one. The project row clk_to_dout limits the largest delay to 781 ns, 40% of the period, because the clock generator takes dout into its DAC latch only while p1 is high.

The worst column is the largest magnitude, and the least value for the least delay. The source of every figure is the schematic, with integrator 1 and OTA 1 as their extraction.

<!-- modulator table, written by scripts/results_table.py -->
Figures of the modulator bench from the timed run of .ci/run on a clean clone of commit 4c935a7 (3555 s on 8 cores). The bench records 64 cycles centred on the positive peak of the -6 dBFS sine, where the input is +0.5 FS. At the negative peak vrefp and vrefn swap their figures, because the circuit is symmetric.

| figure | unit | tt | slow_cold | slow_hot | fast_hot | worst |
|---|---|---|---|---|---|---|
| supply power, vdd and vddd | uW | 20.25 | 17.63 | 17.85 | 23.5 | 23.5 |
| vddd: clock generator, switch drivers and comparator | uW | 1.082 | 0.8308 | 0.8474 | 1.64 | 1.64 |
| differential input over the record, least | FS | 0.485 | 0.485 | 0.485 | 0.485 | 0.485 |
| differential input over the record, largest | FS | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| current drawn from vrefp at +0.5 FS | nA | 170.8 | 185.2 | 185.2 | 156.3 | 185.2 |
| current drawn from vrefn at +0.5 FS | nA | -171.4 | -186.7 | -186.7 | -156.4 | -186.7 |
| current drawn from vcm at +0.5 FS | nA | -2.063 | -0.7484 | -0.6595 | -6.887 | -6.887 |
| charge from vrefp per clock cycle at +0.5 FS | fC | 333.6 | 361.7 | 361.6 | 305.3 | 361.7 |
| charge from vrefn per clock cycle at +0.5 FS | fC | -334.8 | -364.7 | -364.7 | -305.4 | -364.7 |
| charge from vcm per clock cycle at +0.5 FS | fC | -4.03 | -1.462 | -1.288 | -13.45 | -13.45 |
| average current into vinp at +0.5 FS | nA | -0.8189 | 5.395 | -0.624 | 4.585 | 5.395 |
| average current into vinn at +0.5 FS | nA | 1.849 | -4.097 | 2.018 | -3.22 | -4.097 |
| charge into an input pin per cycle at +0.5 FS, rms | fC | 304.9 | 330.9 | 331 | 279 | 331 |
| charge into an input pin per cycle at +0.5 FS, largest | fC | 527.2 | 571.7 | 571.9 | 481.9 | 571.9 |
| integrator 1 output at the end of p2, largest differential | V | 0.2641 | 0.2648 | 0.2636 | 0.2651 | 0.2651 |
| integrator 2 output at the end of p2, largest differential | V | 0.1628 | 0.168 | 0.1573 | 0.1725 | 0.1725 |
| integrator 1 output at the end of p2, highest single side | V | 0.727 | 0.7271 | 0.7249 | 0.7397 | 0.7397 |
| clk to dout, least delay | ns | 18.1 | 27.08 | 30.72 | 14.28 | 14.28 |
| clk to dout, largest delay | ns | 18.81 | 28.11 | 32.02 | 15.8 | 32.02 |
<!-- end of modulator table -->

## Spectrum and SNDR against level

![Spectrum of the model at tt](spectrum_model_tt.png)

The spectrum above is the first of the model bench's eight 65536-cycle records at tt, at -6 dBFS with the model's seeded input noise (`make model-spectrum` on commit a648f7a). The transistor record of 4096 cycles has not been completed, so no transistor spectrum is shown.

![SNDR against input level, model at tt](sndr_vs_level.png)

SNDR against input level from the model at tt (`make model-sweep` on commit 6ea3f53, eight records of 65536 cycles a level, integrator 1 and OTA 1 extracted) is 80.7 dB at -6 dBFS and peaks at 81.1 dB at -4 dBFS. Above -3 dBFS it falls steeply, to 75.3 dB at -2 dBFS and 46.2 dB at full scale, because the single-bit quantiser overloads. An ideal second-order modulator with no swing limit at all falls the same way (79.8, 75.4, 68.2 and 42.9 dB at -3, -2, -1 and 0 dBFS), while integrator 2 of the model reaches its swing of 0.53 V only from -1 dBFS on. With the clock doubled to OSR 256 over the same band the model gave 86.7 dB at -6 dBFS on commit d7e3d68 (`make model-osr256`); the circuit has not been run at that clock.

## Self-test

1. Hold dac_en high and leave the input connected. The self-test shorts the input itself.
2. Release rst_n, then give test_start a rising edge. A pin that is already high when rst_n rises also starts a test.
3. Wait for done, about 220 clock cycles (430 us) after the edge.
4. Read count_short, count_low and count_high, and pass.

| step | input of Cs1 | expected count of ones in 64 cycles | window |
|---|---|---|---|
| short | vcm on every unit | 32 | 29 to 35 |
| low | unit 0 tied to give -FS/4 | 24 | 21 to 27 |
| high | unit 0 tied to give +FS/4 | 40 | 37 to 43 |

Each step first holds both integrators in reset for 8 cycles and then counts over exactly 64 cycles, so the counts do not depend on the state before the test. pass is high when all three counts lie in their windows. tie_n and tie_p act only while short is high, as the test controller drives them, so a tie without short leaves unit 0 on the input. The counts and pass hold until the next rising edge of test_start, and a new edge restarts the test from the first step.

## Layout

![Integrator 1 drawn in Magic](integrator1_layout.png)

Integrator 1 is drawn in Magic by the scripts in layout/ (`make layout`, picture by `make layout-png`): the 48 MIM units of Cs1 and Cint1 in one common-centroid array inside a ring of 32 dummies at the bottom, the switches, DAC switches and both choppers above it, and OTA 1 as its own cell on top. It measures 225.75 um by 265.44 um (0.060 mm^2), twice the plan's 0.03 mm^2, because its channels keep the tracks of the two sides apart, and it passes the kit's KLayout DRC and signoff's LVS in signoff/integrator1.toml (doc/notes/integrator1-layout.md). Its wiring gives OTA 1 a feedback factor of 0.751 to 0.768 in p2 over the corners (signoff run signoff/integrator1.toml on commit ee13c4b, extraction), against 0.7 that the settling row needs (doc/notes/integrator1-wiring.md).

## Limitations

- The transistor SNDR at tt (4096-cycle record) has no figure yet. The record needs about 7 hours of one core, more than a working session, and runs as `make modulator-record` in eight parts with a snapshot after each. The record on the circuit of commit 29befb7 had written four of its eight parts by the end of the last working session and resumes from its snapshot (`make modulator-record-resume`). That circuit differs from today's in the bias cell's lower cascode diode and the clock generator's selection lines (doc/notes/sink-headroom-fast-hot.md, doc/notes/clkgen-selection-gates.md). The model gives the SNDR at every corner.
- The accuracy row's delay error moves with the round-off of the run, between 0.01% and 0.8% at the four corners in the runs so far, far inside the row's 2%. Magic writes the extraction of integrator 1 in one element order in every run of one clone but in another order in a clone in another folder, so a build elsewhere, as on the CI machine, gives figures that differ in their last digits (doc/notes/extraction-order.md).
- Only integrator 1 and OTA 1 are drawn. Every other block is simulated from its schematic, integrator 2 with wire loads estimated from integrator 1's extraction.
- signoff/pending lists every open item with its best figure.
