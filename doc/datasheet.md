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
Figures from the sign-off run of .ci/run on a clean clone of commit d7e3d68 (SIGNOFF FAIL: offset missed at tt, startup missed at fast_hot, one planted case not applied, and the record row had no figure); the offset row was then met by the chopper drawn in two rows (doc/notes/chopper-injection.md).

| row | limit | unit | source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|---|
| power | at most 25 | uW | schematic, integrator 1 and OTA 1 extracted | 20.28 | not run | not run | not run |
| dc_accuracy | at most 1.0 | %FS | schematic, integrator 1 and OTA 1 extracted | 0.09766 | 0.1465 | 0.04883 | 0.1953 |
| testmode_short | at least 29, at most 35 |  | schematic, integrator 1 and OTA 1 extracted | 32 | 32 | 32 | 32 |
| testmode_low | at least 21, at most 27 |  | schematic, integrator 1 and OTA 1 extracted | 24 | 24 | 24 | 24 |
| testmode_high | at least 37, at most 43 |  | schematic, integrator 1 and OTA 1 extracted | 40 | 40 | 40 | 40 |
| testmode_pass | at least 1 |  | schematic, integrator 1 and OTA 1 extracted | 1 | 1 | 1 | 1 |
| settling | at most 0.8 | us | schematic, integrator 1 and OTA 1 extracted | 0.5248 | 0.7114 | 0.6743 | 0.5305 |
| ota1_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 98.38 | 104.6 | 106.9 | 93.58 |
| offset | at most 0.5 | mV | schematic, integrator 1 and OTA 1 extracted | 0.2896 to 0.6119 | not run | not run | not run |
| noise | at most 20 | uVrms | estimate, integrator 1 and OTA 1 extracted | 15.25 | 15 | 15 | 16.06 |
| ota1_cm_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 95.98 | 104.9 | 100.2 | 93.73 |
| ota2_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 90.49 | 104.1 | 95.36 | 88.38 |
| ota2_cm_phase_margin | at least 60 | deg | schematic, integrator 1 and OTA 1 extracted | 90.52 | 96.48 | 92.61 | 89.58 |
| startup | at most 15.6 | us | schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 38.95 |
| sndr | at least 78 | dB | model, integrator 1 and OTA 1 extracted | 80.91 | 80.65 | 80.59 | 80.41 |
| sndr_stretch | at least 84 | dB | model, integrator 1 and OTA 1 extracted | 80.91 | 80.65 | 80.59 | 80.41 |
| model_agreement | at most 2 |  | model and schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 |
| logic_bench | at most 0 |  | RTL | 0 | not run | not run | not run |
| logic_reset | at most 0 |  | RTL | 0 | not run | not run | not run |
| flow_setup | at least 0 | ns | routed logic | 8.026 | not run | not run | not run |
| flow_hold | at least 0 | ns | routed logic | 0.193 | not run | not run | not run |
| flow_violations | at most 0 |  | routed logic | 0 | not run | not run | not run |
| dc_input_cm | at most 1.0 | %FS | schematic, integrator 1 and OTA 1 extracted | not run | 0.09766 to 0.1953 | not run | not run |
| accuracy_delay | at most 2 | % | schematic, integrator 1 and OTA 1 extracted | 0.03475 | 0.1851 | 0.6527 | 0.0217 |
| accuracy_chop | at most 0 |  | schematic, integrator 1 and OTA 1 extracted | 0 | 0 | 0 | 0 |
<!-- end of results table -->

The table is written by `python3 scripts/results_table.py build/signoff/mimcapdelta/report.json signoff/mimcapdelta.limits.toml signoff/mimcapdelta.toml --document doc/datasheet.md --run "..." --extracted "integrator 1 and OTA 1"` from the report.json and spec/values.csv that `signoff run` leaves. The table above was written before the status column was added, and the next sign-off run rewrites it.

## Loads and timing

The modulator bench runs the whole modulator at every corner with the -6 dBFS sine and reads its supplies, references and input over 64 cycles after 32 of start-up. A current drawn from a pin is positive when it flows out of the source into the modulator, so a negative figure is current that the modulator returns to that source, and the charge per clock cycle is that current times 1.953 us. The input charge is taken over each whole cycle between rising clk edges, separately for vinp and vinn. The clk-to-dout delays run from the rising clk edge to each dout transition, both at vdd/2, over every transition of the record. The dout transitions follow the comparator's decision at the rise of p1, so dout is valid for a decimator or the test controller from this delay after the rising clk edge until the same delay after the next one. The project row clk_to_dout limits the largest delay to 781 ns, 40% of the period, because the clock generator takes dout into its DAC latch only while p1 is high.

The worst column is the largest magnitude, and the least value for the least delay. The source of every figure is the schematic, with integrator 1 and OTA 1 as their extraction.

<!-- modulator table, written by scripts/results_table.py -->
Figures of the modulator bench from `signoff sim signoff/mimcapdelta.toml modulator --corner tt -j 1` on commit 6708258; the other corners have not been run yet.

| figure | unit | tt | slow_cold | slow_hot | fast_hot | worst |
|---|---|---|---|---|---|---|
| supply power, vdd and vddd | uW | 20.31 | not run | not run | not run | 20.31 |
| clock generator and drivers (vddd) | uW | 1.137 | not run | not run | not run | 1.137 |
| current drawn from vrefp | nA | 204.9 | not run | not run | not run | 204.9 |
| current drawn from vrefn | nA | -205.2 | not run | not run | not run | -205.2 |
| current drawn from vcm | nA | -0.7374 | not run | not run | not run | -0.7374 |
| charge from vrefp per clock cycle | fC | 400.2 | not run | not run | not run | 400.2 |
| charge from vrefn per clock cycle | fC | -400.8 | not run | not run | not run | -400.8 |
| charge from vcm per clock cycle | fC | -1.44 | not run | not run | not run | -1.44 |
| average current into vinp | nA | 3.377 | not run | not run | not run | 3.377 |
| average current into vinn | nA | -2.926 | not run | not run | not run | -2.926 |
| charge into an input pin per cycle, rms | fC | 342.5 | not run | not run | not run | 342.5 |
| charge into an input pin per cycle, largest | fC | 469.7 | not run | not run | not run | 469.7 |
| clk to dout, least delay | ns | 25.63 | not run | not run | not run | 25.63 |
| clk to dout, largest delay | ns | 27.68 | not run | not run | not run | 27.68 |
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

- The transistor SNDR at tt (4096-cycle record) has no figure. On trtol 2 the record stopped with ngspice's "timestep too small" in its third part; on trtol 1 it has run its first part only.
- The startup row in the table was missed at fast_hot, where both output common modes settled 16 to 23 mV above vcm. The bench now times the start-up from the release of rst_n at the end of the supply ramp, with both tail currents, and the sink replicas and the CMFB switches were mended. `signoff sim` then read the row met at every corner, 0 to 2.19 us with a static error of at most 11.9 mV on the extraction (doc/notes/startup-fast-hot.md), but no sign-off run has been made since.
- Only integrator 1 and OTA 1 are drawn. Every other block is simulated from its schematic, integrator 2 with wire loads estimated from integrator 1's extraction.
- The table above comes from a run made before the modulator bench was shortened to 64 cycles (doc/notes/ci-time.md) and before each merged device of the extraction took the junctions of its own fingers (doc/notes/extraction-junctions.md); no whole sign-off run has been made since. With both choppers in two rows and the corrected junctions, the offset row reads 0.024 to 0.271 mV over its 20 samples at tt, over 64 cycles (signoff sim, doc/notes/offset.md).
- The loads and timing table holds tt only. The modulator bench runs at every corner from commit 6708258 on, and the next sign-off run fills the other corners.
- signoff/pending lists every open item with its best figure.
