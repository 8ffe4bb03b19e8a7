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
Figures from the timed run of .ci/run on a clean clone of commit 4b170ca (Sparse 1.3), which ended SIGNOFF OPEN, and input_cm ended SIGNOFF PASS.

| row | limit | unit | source | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|
| power | at most 25 | uW | schematic, integrator 1 and OTA 1 extracted | 20.27 | not run | not run | not run | met |
| dc_accuracy | at most 1.0 | %FS | schematic, integrator 1 and OTA 1 extracted | 0.04883 | 0.1465 | 0.1465 | 0.1465 | met |
| testmode_short | at least 29, at most 35 |  | schematic, integrator 1 and OTA 1 extracted | 32 | 32 | 32 | 32 | met |
| testmode_low | at least 21, at most 27 |  | schematic, integrator 1 and OTA 1 extracted | 24 | 24 | 24 | 24 | met |
| testmode_high | at least 37, at most 43 |  | schematic, integrator 1 and OTA 1 extracted | 40 | 40 | 40 | 40 | met |
| testmode_pass | at least 1 |  | schematic, integrator 1 and OTA 1 extracted | 1 | 1 | 1 | 1 | met |
| settling | at most 0.8 | us | schematic, integrator 1 and OTA 1 extracted | 0.5291 | 0.7149 | 0.6788 | 0.5385 | met |
| ota1_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 98.17 | 104.6 | 106.6 | 93.47 | met |
| offset | at most 0.5 | mV | schematic, integrator 1 and OTA 1 extracted | 0.01225 to 0.3028 | not run | not run | not run | met |
| noise | at most 20 | uVrms | estimate, integrator 1 and OTA 1 extracted | 15.81 | 15.57 | 15.57 | 16.6 | met |
| ota1_cm_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 95.86 | 104.6 | 100 | 93.8 | met |
| ota2_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 90.51 | 104.2 | 95.37 | 88.4 | met |
| ota2_cm_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 90.52 | 96.4 | 92.58 | 89.61 | met |
| startup | at most 15.6 | us | schematic, integrator 1 and OTA 1 extracted | 0 | 2.171 | 1.746 | 0 | met |
| sndr | at least 78 | dB | model, integrator 1 and OTA 1 extracted | 80.58 | 80.5 | 80.3 | 80.14 | met |
| sndr_stretch | at least 84 | dB | model, integrator 1 and OTA 1 extracted | 80.58 | 80.5 | 80.3 | 80.14 | stretch |
| model_agreement | at most 2 |  | model and schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 | met |
| logic_bench | at most 0 |  | RTL | 0 | not run | not run | not run | met |
| logic_reset | at most 0 |  | RTL | 0 | not run | not run | not run | met |
| flow_setup | at least 0 | ns | routed logic | 8.026 | not run | not run | not run | met |
| flow_hold | at least 0 | ns | routed logic | 0.193 | not run | not run | not run | met |
| flow_violations | at most 0 |  | routed logic | 0 | not run | not run | not run | met |
| clk_to_dout | at most 781 | ns | schematic, integrator 1 and OTA 1 extracted | 19.03 | 28.1 | 32.22 | 15.17 | met |
| accuracy_delay | at most 2 | % | schematic, integrator 1 and OTA 1 extracted | 0.06531 | 0.2254 | 0.111 | 0.02783 | met |
| accuracy_chop | at most 0 |  | schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 | met |
| dout_runts | at most 0 |  | schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 | met |
| dc_input_cm | at most 1.0 | %FS | schematic, integrator 1 and OTA 1 extracted | not run | 0.1465 to 0.2441 | not run | not run | met |
| sndr_transistor | at least 78 |  | schematic, integrator 1 and OTA 1 extracted | not run | not run | not run | not run | pending |
<!-- end of results table -->

The table is written by `python3 scripts/results_table.py build/signoff/mimcapdelta/report.json signoff/mimcapdelta.limits.toml signoff/mimcapdelta.toml signoff/input_cm.toml --also build/signoff/input_cm/report.json --document doc/datasheet.md --run "..." --extracted "integrator 1 and OTA 1"` from the report.json and spec/values.csv that each `signoff run` leaves.

That run ended SIGNOFF OPEN: every row was met except sndr_transistor, which signoff/pending lists (run time), and signoff/input_cm.toml and signoff/integrator1.toml ended SIGNOFF PASS. It applied the five planted cases of signoff/mimcapdelta.toml, each a patch on a copy of the project, and ran the row that each must fail, and all five were caught: the bias current absent (startup, no start-up within the 24 us record at any corner), OTA 1's tail at a quarter (settling, 0.948 to 0.957 us), the test controller's windows comparing their lower bound with > in place of >= (logic_bench, one failure), Cdac2 at half its size (sndr, 38.9 to 51.7 dB) and the trapezoidal steps mixed fully with backward Euler at the project's trtol 1 (accuracy_delay, 6.30%, 4.55%, 6.12% and 7.24% at tt, slow_cold, slow_hot and fast_hot). The last case replaces trtol raised from 1 to 4, under which ngspice stopped in the project's CI on commit 3e2f27d, so that the row had no value and the case was no catch (doc/notes/planted-loose-steps.md). signoff/integrator1.toml's one planted case, a unit of Cint1 drawn without its connection, was caught.

## Loads and timing

The modulator bench runs the whole modulator at every corner with the -6 dBFS sine and reads its supplies, references and input over 64 cycles after 32 of start-up. A current drawn from a pin is positive when it flows out of the source into the modulator, so a negative figure is current that the modulator returns to that source, and the charge per clock cycle is that current times 1.953 us. The input charge is taken over each whole cycle between rising clk edges, separately for vinp and vinn. The clk-to-dout delays run from the rising clk edge to each dout transition, both at vdd/2, over every transition of the record. The dout transitions follow the comparator's decision at the rise of p1, so dout is valid for a decimator or the test controller from this delay after the rising clk edge until the same delay after the next one. The project row clk_to_dout limits the largest delay to 781 ns, 40% of the period, because the clock generator takes dout into its DAC latch only while p1 is high.

The worst column is the largest magnitude, and the least value for the least delay. The source of every figure is the schematic, with integrator 1 and OTA 1 as their extraction.

<!-- modulator table, written by scripts/results_table.py -->
Figures of the modulator bench from the timed run of .ci/run on a clean clone of commit 4b170ca (Sparse 1.3).

| figure | unit | tt | slow_cold | slow_hot | fast_hot | worst |
|---|---|---|---|---|---|---|
| supply power, vdd and vddd | uW | 20.27 | 17.64 | 17.86 | 23.52 | 23.52 |
| clock generator and drivers (vddd) | uW | 1.095 | 0.8371 | 0.8547 | 1.651 | 1.651 |
| current drawn from vrefp | nA | 204.8 | 222.3 | 222.2 | 188.8 | 222.3 |
| current drawn from vrefn | nA | -205.3 | -223.3 | -223.5 | -189.3 | -223.5 |
| current drawn from vcm | nA | -1.974 | -0.8315 | -0.6555 | -5.22 | -5.22 |
| charge from vrefp per clock cycle | fC | 400 | 434.2 | 434 | 368.8 | 434.2 |
| charge from vrefn per clock cycle | fC | -400.9 | -436 | -436.5 | -369.8 | -436.5 |
| charge from vcm per clock cycle | fC | -3.855 | -1.624 | -1.28 | -10.2 | -10.2 |
| average current into vinp | nA | 3.33 | 3.708 | 3.854 | 3.288 | 3.854 |
| average current into vinn | nA | -2.497 | -2.933 | -2.756 | -1.932 | -2.933 |
| charge into an input pin per cycle, rms | fC | 342.1 | 371.5 | 371.6 | 309.7 | 371.6 |
| charge into an input pin per cycle, largest | fC | 468.5 | 508.5 | 508.5 | 426.8 | 508.5 |
| clk to dout, least delay | ns | 18.1 | 27.08 | 30.71 | 14.31 | 14.31 |
| clk to dout, largest delay | ns | 19.03 | 28.1 | 32.22 | 15.17 | 32.22 |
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

Each step first holds both integrators in reset for 8 cycles and then counts over exactly 64 cycles, so the counts do not depend on the state before the test. pass is high when all three counts lie in their windows. The counts and pass hold until the next rising edge of test_start, and a new edge restarts the test from the first step.

## Layout

![Integrator 1 drawn in Magic](integrator1_layout.png)

Integrator 1 is drawn in Magic by the scripts in layout/ (`make layout`, picture by `make layout-png`): the 48 MIM units of Cs1 and Cint1 in one common-centroid array inside a ring of 32 dummies at the bottom, the switches, DAC switches and both choppers above it, and OTA 1 as its own cell on top. It measures 225.75 um by 265.44 um (0.060 mm^2), twice the plan's 0.03 mm^2, because its channels keep the tracks of the two sides apart, and it passes the kit's KLayout DRC and signoff's LVS in signoff/integrator1.toml (doc/notes/integrator1-layout.md). Its wiring gives OTA 1 a feedback factor of 0.751 to 0.768 in p2 over the corners (signoff run signoff/integrator1.toml on commit ee13c4b, extraction), against 0.7 that the settling row needs (doc/notes/integrator1-wiring.md).

## Limitations

- The transistor SNDR at tt (4096-cycle record) has no figure yet. The record (4128 cycles with its start-up) needs about 7 to 8.5 hours of one core (parts 2 and 3 of an earlier record took 53 and 51 minutes of one core), more than a working session. That record, on the comparator before its latch-side inverters were changed, wrote three of its eight parts; the record on the present circuit (commit 04f511c) was started at 13:08 on 2026-12-25, after a restart of the machine had ended the one started at 09:28 before its first part, and had written parts 1 to 3 of 8 by 17:15. It writes a snapshot after each part and resumes from the last one. The model gives the SNDR at every corner (signoff/pending).
- The accuracy row's delay error moves with the round-off of the run: at tt it read 0.578% and 0.035% in two runs whose extractions came out in different orders, 0.512% on commit 55c0012 and 0.065% on commit 04f511c, whose comparator differs; at slow_cold 0.225%, 0.774% and 0.225%. Every reading is inside the row's 2%. Magic's element order is the same in every run in one folder but not across folders, so a build in another folder, as on the CI machine, gives figures that differ in their last digits (doc/notes/extraction-order.md).
- Only integrator 1 and OTA 1 are drawn. Every other block is simulated from its schematic, integrator 2 with wire loads estimated from integrator 1's extraction.
- signoff/pending lists every open item with its best figure.
