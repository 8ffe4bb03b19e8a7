# mimcapdelta

mimcapdelta is a micropower second-order switched-capacitor delta-sigma modulator for IHP SG13G2. It is the front-end converter of a wearable ECG and EEG chip: it digitises a 2 kHz band from a 512 kHz clock (OSR 128), runs from 1.08 V to 1.32 V at 0 C to 70 C, and is specified for 78 dB SNDR at -6 dBFS within 25 uW. The first integrator's OTA is chopped at fs/2, which removes its offset and flicker noise from the band. A production tester starts a self-test from one pin and reads back a pass flag and three counts.

Every analog block is built from sg13_lv transistors and cap_cmim capacitors. Leaf cells are xschem schematics in `cells/`, the integrators and the top are SPICE in `spice/`, and the self-test controller is SystemVerilog in `rtl/`.

## Block diagram

```
            p1,p2,p1d,p2d, chop, mux and DAC lines             (vddd)
        +----------------------------------------------- clkgen <-- clk, rst_n,
        |                  |                                ^        short, tie_n, tie_p,
 vinp --+-> integrator1 ---+--> integrator2 ---> comparator-+-> dout  int_rst, dac_en
 vinn      Cs1 4x250f        Cs2 500f, Cdac2 200f  StrongARM
           Cint1 20x250f     Cint2 1p              + SR latch
           chopped OTA 1     OTA 2
           (5 uA tail)       (1.25 uA tail)
                ^                  ^
 vrefp, vrefn, vcm (DAC and mux)   |
 ibias ----> bias -----------------+
```

The loop is a cascade of two delaying integrators with distributed feedback (a1 = 0.2, c2 = 0.5, b2 = 0.2), which gives NTF = (1 - z^-1)^2. Integrator 1 shares its sampling capacitor between the input and the DAC, so differential full scale is plus and minus 0.6 V with the 0.9 V and 0.3 V references.

## Results

The datasheet (doc/datasheet.md) holds the results table over the four corners, written by `scripts/results_table.py` from the values of a sign-off run, with the source of every figure: schematic, model or estimate. Integrator 1 and OTA 1 are drawn in Magic (doc/notes/integrator1-layout.md). signoff/integrator1.toml signs the drawn block off (DRC, LVS, extraction and one row on the block alone), and every bench of signoff/mimcapdelta.toml simulates the two cells as their extraction, so the figures of benches that hold them are on the extraction of integrator 1 and OTA 1 with every other block from its schematic.

The datasheet's tables come from the timed run of `.ci/run` on a clean clone of commit 4c935a7 (integrator 1 and OTA 1 extracted, Sparse 1.3). signoff/mimcapdelta.toml ended SIGNOFF OPEN, and signoff/input_cm.toml and signoff/integrator1.toml ended SIGNOFF PASS. All five planted cases of the modulator were caught. Every row was met except sndr_transistor, which is open (signoff/pending):

| row | limit | result at tt, slow_cold, slow_hot, fast_hot | status |
|---|---|---|---|
| power | at most 25 uW at tt | 20.25 uW (vddd 1.08 uW); 17.63, 17.85 and 23.50 uW at the other corners | met |
| sndr (model) | at least 78 dB | 80.60, 80.67, 80.36, 80.32 dB | met |
| sndr_transistor | at least 78 dB at tt | no figure: the 4096-cycle record has not run to its end | open (run time) |
| dc_accuracy | at most 1 %FS | 0.048, 0.066, 0.093, 0.042 %FS | met |
| dc_input_cm | at most 1 %FS at slow_cold | 0.203 and 0.219 %FS at 0.5 V and 0.7 V | met |
| testmode counts and pass | 32, 24, 40 within 3, pass | 32/24/40 and pass at every corner | met |
| model_agreement | at most 2 counts | 0 at every corner | met |
| settling | at most 0.8 us | 0.529, 0.715, 0.679, 0.546 us | met |
| phase margins, OTA 1, OTA 1 CM, OTA 2, OTA 2 CM | at least 60 deg | lowest 93.2, 93.4, 88.4, 89.6 deg | met |
| offset | at most 0.5 mV, worst of 20 samples at tt, 64 cycles | 0.005 to 0.299 mV | met |
| noise (estimate) | at most 20 uVrms at 70 C | 15.83, 15.57, 15.57, 16.68 uVrms | met |
| startup | at most 15.6 us | 0, 2.22, 1.84, 0 us | met |
| clk_to_dout (project) | at most 781 ns | largest 18.8, 28.1, 32.0, 15.8 ns | met |
| dout_runts (project) | 0 | 0 at every corner | met |
| accuracy_delay, accuracy_chop (project) | at most 2%, 0 | 0.346, 0.225, 0.389, 0.013%; 0 | met |
| beta (signoff/integrator1.toml) | at least 0.7 | 0.751 to 0.768 | met |
| logic and flow | 0 failures, slack at least 0 | 0, 0, 4.013 ns setup, 0.195 ns hold, 0 violations | met |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | analog supply, 1.08 V to 1.32 V |
| vddd | supply | clock generator, switch drivers and comparator, at the vdd voltage |
| vinp, vinn | analog input | differential input, full scale plus and minus 0.6 V, common mode vcm plus or minus 0.1 V |
| vrefp, vrefn, vcm | analog input | 0.9 V, 0.3 V and 0.6 V from the chip's reference buffer |
| ibias | analog input | 500 nA sunk from the pin by the chip's bias block |
| clk | digital input | 512 kHz, 50% duty cycle |
| rst_n | digital input | low resets the integrators, the comparator latch and the chopper divider, and presets the CMFB |
| short, tie_n, tie_p, int_rst | digital input | self-test controls from testctl |
| dac_en | digital input | high in use, low only for the offset testbench |
| dout | digital output | bitstream, valid from p1 plus the comparator delay until the next p1 |

The clock generator sits on its own pin, vddd, so that its share of the supply can be measured and its edges kept off the analog supply (doc/notes/clock-supply-pin.md).

## Self-test

A rising edge on test_start runs three steps, with short high in all of them. Each step holds int_rst for 8 cycles and then counts the ones of dout over 64 cycles: the input alone (32 expected), unit 0 of Cs1 tied for -FS/4 (24 expected) and tied for +FS/4 (40 expected). pass is set when every count lies within plus or minus 3 of its nominal value. tie_n and tie_p act only while short is high. The controller is `rtl/testctl.sv`. The testmode bench runs it in Icarus through ngspice's d_cosim, with +0.1 V differential held on the input pins.

## Running it

The project needs these tools, all present on a machine of this kind: ngspice 45 with the kit's OSDI models, xschem, Magic and Netgen, Icarus Verilog, Python 3 with numpy and matplotlib, OpenROAD-flow-scripts with Yosys, OpenROAD and KLayout for the test controller's flow, tclsh, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. `make test` starts signoff/input_cm.toml on two cores, then runs signoff/integrator1.toml and signoff/mimcapdelta.toml beside it, prints the input common-mode run's report and repeats the modulator's verdict as its last line. It fails if any of the three runs fails. signoff/input_cm.toml holds only the input common-mode rows, which share the benches and cells of signoff/benches.toml with the modulator's configuration; it runs on its own so that its two long dc runs start at once instead of after every locked row. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

You run the main job, the transistor modulator at tt beside the model at tt, with:

```
make modulator
```

It netlists the cells, draws and extracts integrator 1, compiles the controller and installs the Python packages it imports if they are missing. It then runs the model bench at tt (about two minutes) and the modulator bench at tt, 64 cycles at the positive peak of the -6 dBFS sine after 32 of start-up (about 13 minutes of one core). At the end it prints the modulator's figures (power, input level, reference and input loads, clk-to-dout delay, integrator peaks) and the model's SNDR row, and says that the transistor SNDR comes from `make modulator-record`. Every target writes into build/ only:

| target | runs | writes |
|---|---|---|
| `make modulator` | model bench and modulator bench at tt | build/modulator_tt/waveform_tt.png (dout, y1 and y2 against time), build/model_spectrum_tt.png, build/modulator_tt.log, build/model_tt.log |
| `make model-parameters` | model bench at tt | build/model_tt/ with the block parameters, build/model_tt.log |
| `make model-spectrum` | the model's first record at tt | build/model_spectrum_tt.csv and .png |
| `make model-sweep` | the model over input levels at tt | build/model_sweep/sndr_vs_level.csv and .png |
| `make model-osr256` | the model at OSR 256 | build/model_osr256/ |
| `make modulator-record` | 4096-cycle transistor record at tt (hours) | build/modulator_record/, with spectrum_tt.png and the SNDR in build/modulator_record_tt.log |
| `make modulator-record-resume` | the rest of a stopped record | the same folder, and build/modulator_record_tt_resumed.log |
| `make layout`, `make layout-png` | integrator 1 in Magic, DRC and LVS | build/layout/, with integrator1_layout.png |
| `make doc-figures` | nothing | copies build/model_spectrum_tt.png, build/model_sweep/sndr_vs_level.png and build/layout/integrator1_layout.png into doc/ |

Every plot carries a title with the bench, the corner, the source (model, or the schematic with integrator 1 and OTA 1 extracted) and the commit it was made on. The pictures in doc/ change only through `make doc-figures`, which fails and names the target to run when one of its sources is missing.

The 4096-cycle record gives the transistor SNDR. It takes about 6 to 7 hours of one core (see Run time below). It runs in eight parts of 512 cycles and writes a snapshot after each, so a record that was stopped continues from its last part with `make modulator-record-resume`.

You run the unit tests and the whole sign-off with:

```
make test
```

`.ci/run` installs the packages that the project uses and then calls `make test`. A single bench at one corner runs with `signoff sim signoff/mimcapdelta.toml BENCH --corner tt`. `make planted` checks that the chopper cancels 5 mV placed at OTA 1's input (doc/notes/offset.md). `make layout` draws integrator 1 in Magic, extracts it into build/layout and checks it with Magic's DRC and netgen LVS (layout/README.md).

Every bench runs with the transient settings in signoff/mimcapdelta.toml (trapezoidal steps, reltol 1e-3, chgtol 1e-16, trtol 1). ngspice's default charge tolerance lets the steps run across latch edges and gives wrong states, so never run a bench of this project without them. The accuracy bench guards them (doc/notes/transient-settings.md).

## Benches

| bench | circuit | figures |
|---|---|---|
| modulator | whole modulator from a supply ramp, -6 dBFS sine, 64 cycles centred on its positive peak (+0.485 to +0.5 FS) after 32 of start-up, at every corner | power_uw, clock_power_uw, clock_share_pct, input_least_fs, input_largest_fs, y1_peak, y2_peak and y1_side_high at the end of p2, vrefp_current_na, vrefn_current_na, vcm_current_na and their charge per cycle, vinp_current_na, vinn_current_na, input_charge_rms_fc, input_charge_largest_fc, clk_to_dout_least_ns, clk_to_dout_largest_ns, dout_runts (cycles in which dout crosses half the supply more than once) |
| modulator_record | the same over 4096 cycles in eight parts with snapshots, FFT in `measure` | sndr_db (quantisation plus distortion, noiseless transient) |
| dc | whole modulator, -0.5 FS then +0.5 FS with a 5 ns step, 4 + 32 cycles each after 16 of start-up, the decisions corrected by the change of y1 over each record (`measure/README.md`, DC estimator) | error_pct, count_error_low_pct and count_error_high_pct (plain counts), integrator1_gain, y1_peak |
| testmode | whole modulator with testctl in d_cosim, +0.1 V on the input pins, then the model's self-test with block parameters of the same corner (command) | count_short, count_low, count_high, pass, model_diff |
| startup | 10 us supply ramp with the references and the bias, rst_n released as the ramp ends, 24 us recorded after it; both OTAs extracted | time_us from the release until, at every later phase end, both output common modes lie within 20 mV of vcm and both tail currents within 5% of their final values; cm_error_mv (static common-mode error over the last four phase ends), ota1_tail_ua, ota2_tail_ua |
| settling | integrator 1 with integrator 2 and the clocked comparator as its load, largest -6 dBFS step (vinp 0.45 V, d selecting vrefp) | time_us to 0.05%, peak_output_ua (current through Cint1, from the slope across its nominal 5 pF) |
| loops | both OTAs with their p2 loads and the comparator precharged, loops broken in the testbench; OTA 1 is its extracted cell, in a network with the drawn integrator's extracted wiring | ota1_pm_deg, ota1_cm_pm_deg, ota2_pm_deg, ota2_cm_pm_deg, beta, ota1_load_pf |
| offset | integrator 1 with integrator 2, input shorted, DAC off, drift over 64 cycles, 20 mismatch samples | vos_mv |
| noise | .noise and .ac of OTA 1 with its p2 load at 70 C (command) | vn_uvrms, switch_uvrms, ota_uvrms (estimate) |
| accuracy | whole modulator over 24 cycles beside six minimum inverters on their own supply | delay_error_pct against 2 ps steps, chop_faults (periods without exactly one chop toggle) |
| model | block benches of the OTAs, the comparator and the capacitors at the corner, then the real-number model over eight seeded records of 65536 cycles and its self-test (command, doc/notes/model.md) | sndr_db, the model's counts and parameters |
| logic | testctl around the model in Icarus: self-checking cases, then the reset test (command, no corners, logic/README.md) | failures, unknown_outputs |
| beta (signoff/integrator1.toml) | the drawn integrator 1 alone, extracted, held in p2 with OTA 1 unbiased, both outputs driven | beta: OTA 1's feedback factor through the drawn wiring |
| flow | testctl through the kit's stock OpenROAD flow with fill, timed at slow and fast with a 5% derate (command, no corners, doc/notes/testctl-flow.md) | setup_slack_ns, hold_slack_ns, violations |

The SNDR rule (periodic Hann window, 16 bins of 125 Hz in the band with the edge bin at half weight, signal in three bins, DC in two) is in `measure/README.md`. Benches feed every input through 1 kOhm and the references through 100 Ohm, with 2 ns clock edges. The benches of the whole modulator (modulator, dc, testmode, startup and accuracy) decouple each reference with 20 pF, as the chip's reference buffer would. The settling and offset benches, which build the integrators from their parts around the clock generator, do not.

## Run time

The whole-modulator transient costs about 5 to 7 s of one core a clock cycle at tt with the project's transient settings, because the PSP model is evaluated for every transistor at every Newton iteration (doc/notes/transient-run-time.md). The 4096-cycle record (4128 cycles with its start-up) therefore needs about 6 to 7 hours of one core, more than a working session, and it is the make target `modulator-record`, not a CI bench.

The timed run of `.ci/run` on a clean clone of commit 4c935a7 took 3555 s (59.3 minutes) on this machine's 8 cores and used 362.7 minutes of one core, within the 60 minutes that the project keeps to and CI's 120, with little margin. The runs of every bench and the earlier timed runs are in doc/notes/ci-time.md. On a machine with 2 cores the whole run would take about three hours and does not fit within CI's two.

## Open items

`signoff/pending` lists every row that is not met yet with its best figure, and every part of the specification that is not built yet. The design review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`, and the design failures met so far are in `doc/notes/`.
