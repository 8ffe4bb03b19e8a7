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
           (4 uA tail)       (1 uA tail)
                ^                  ^
 vrefp, vrefn, vcm (DAC and mux)   |
 ibias ----> bias -----------------+
```

The loop is a cascade of two delaying integrators with distributed feedback (a1 = 0.2, c2 = 0.5, b2 = 0.2), which gives NTF = (1 - z^-1)^2. Integrator 1 shares its sampling capacitor between the input and the DAC, so differential full scale is plus and minus 0.6 V with the 0.9 V and 0.3 V references.

## Results

Every figure below is from the schematic (estimated wire loads, kit junction areas), simulated in ngspice with the project's transient settings by the sign-off run on a clean clone at commit 7d3431a (`.ci/run`), at the corners tt, slow_cold, slow_hot and fast_hot in that order. No layout is drawn yet, so no figure is extracted, and no model is built yet. Noise is an estimate, as the specification asks, because ngspice devices are silent in transient.

| row | limit | result | status |
|---|---|---|---|
| power | at most 25 uW at tt | 13.95 uW (analog 13.48 uW, clock generator and drivers 0.48 uW, 3.4%) over 256 cycles | met |
| sndr_transistor | at least 78 dB at tt | no figure yet: the 4096-cycle record takes about seven hours and was started but not finished | open |
| dc_accuracy | at most 1 %FS | 0.049 %FS at tt on the 128-cycle records (`signoff sim`); fast_hot stops with "timestep too small" at 126.973 us; slow_cold and slow_hot not judged on the new records yet | open |
| dc_input_cm (project) | at most 1 %FS at slow_cold, input common mode 0.5 V and 0.7 V | both runs reached their end; the post script refused their records for one sample too many, and the first 256 samples of each level give at most 0.024 %FS, and 0.049 %FS on 128 samples | judged again on the 128-cycle records |
| testmode_short, _low, _high | 32, 24, 40, each within 3 | 32/24/40, 32/24/40, 32/24/40, 32/25/39 | met |
| testmode_pass | pass | pass at every corner | met |
| settling | at most 0.8 us | 0.491, 0.669, 0.644, 0.458 us | met |
| ota1_phase_margin | at least 60 deg | 110.9, 99.6, 127.6, 100.8 deg | met |
| ota1_cm_phase_margin | at least 60 deg | 101.6, 118.6, 108.8, 96.2 deg | met |
| ota2_phase_margin | at least 60 deg | 92.9, 107.9, 98.1, 90.7 deg | met |
| ota2_cm_phase_margin | at least 60 deg | 91.9, 99.2, 94.4, 90.6 deg | met |
| offset | at most 0.5 mV, worst of 20 samples at tt | 0.067 mV worst of the 19 samples that ran, 0.003 mV least; sample 7 stopped with "timestep too small" | open |
| noise (estimate) | at most 20 uVrms at 70 C | 17.39, 19.40, 19.40, 18.33 uVrms | met |
| startup | at most 15.6 us | 2.78 us at tt; at the other corners OTA 1's common mode settles 64, 53 and 22 mV from vcm, outside the 20 mV window (doc/notes/cmfb-common-mode-error.md) | open |
| accuracy_delay (project) | at most 2% | 0.94, 1.67, 1.00, 1.40% | met |
| accuracy_chop (project) | 0 | 0 at every corner (from the same run's data, counted between falling edges of p1) | met |
| sndr (model) | at least 78 dB | not built | open |

Other figures from the same runs: y1 peaks at 0.284 V and y2 at 0.179 V differential over the modulator bench at tt, beta of the first integrator in p2 is 0.83 and OTA 1's effective load 0.89 pF (loops bench, tt), OTA 1's loop crosses unity at 7.2 MHz at tt and at 32 MHz at slow_cold, where the chopper's resistance hides the integrating capacitors (doc/notes/loops-operating-point.md), the peak current through Cint1 in the largest step is 27 uA at tt, and the comparator decides a 1 mV input in 2.1 ns at tt (comparator cell bench, run before the settings changed).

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

A rising edge on test_start runs three steps, with short high in all of them. Each step holds int_rst for 8 cycles and then counts the ones of dout over 64 cycles: the input alone (32 expected), unit 0 of Cs1 tied for -FS/4 (24 expected) and tied for +FS/4 (40 expected). pass is set when every count lies within plus or minus 3 of its nominal value. The controller is `rtl/testctl.sv`. The testmode bench runs it in Icarus through ngspice's d_cosim, with +0.1 V differential held on the input pins.

## Running it

The project needs these tools, all present on a machine of this kind: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, Python 3 with numpy, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

You run the main job, the modulator at tt over its 4096-cycle record with the SNDR, the power and the spectrum plot, with:

```
make modulator
```

It netlists the cells, compiles the controller and installs the Python packages it imports if they are missing. Note that this record takes about seven hours of one core (see Run time below). It runs in eight parts of 512 cycles and writes a snapshot after each, so a record that was stopped continues from its last part with `make modulator-resume`.

You run the unit tests and the whole sign-off with:

```
make test
```

`.ci/run` installs the packages that the project uses and then calls `make test`. A single bench at one corner runs with `signoff sim signoff/mimcapdelta.toml BENCH --corner tt`. `make planted` checks that the chopper cancels 5 mV placed at OTA 1's input (doc/notes/offset.md).

Every bench runs with the transient settings in signoff/mimcapdelta.toml (trapezoidal steps, reltol 1e-3, chgtol 1e-16, trtol 2). ngspice's default charge tolerance lets the steps run across latch edges and gives wrong states, so never run a bench of this project without them. The accuracy bench guards them (doc/notes/transient-settings.md).

## Benches

| bench | circuit | figures |
|---|---|---|
| modulator | whole modulator from a supply ramp, -6 dBFS sine, 256 cycles after 32 of start-up | power_uw, clock_power_uw, clock_share_pct, y1_peak, y2_peak |
| modulator_record | the same over 4096 cycles in eight parts with snapshots, FFT in `measure` | sndr_db (quantisation plus distortion, noiseless transient) |
| dc | whole modulator, -0.5 FS then +0.5 FS with a 5 ns step, 8 + 256 cycles each, sinc2-weighted density | error_pct, y1_peak |
| testmode | whole modulator with testctl in d_cosim, +0.1 V on the input pins | count_short, count_low, count_high, pass |
| startup | 10 us supply ramp with the references, rst_n released at 20 us | time_us until both output common modes stay within 20 mV of vcm at every phase end |
| settling | integrator 1 with integrator 2 and the clocked comparator as its load, largest -6 dBFS step (vinp 0.45 V, d selecting vrefp) | time_us to 0.05%, peak_output_ua (current through Cint1) |
| loops | both OTAs with their p2 loads and the comparator precharged, loops broken in the testbench | ota1_pm_deg, ota1_cm_pm_deg, ota2_pm_deg, ota2_cm_pm_deg, beta, ota1_load_pf |
| offset | integrator 1 with integrator 2, input shorted, DAC off, 64 cycles, 20 mismatch samples | vos_mv |
| noise | .noise and .ac of OTA 1 with its p2 load at 70 C (command) | vn_uvrms, switch_uvrms, ota_uvrms (estimate) |
| accuracy | whole modulator over 24 cycles beside six minimum inverters on their own supply | delay_error_pct against 2 ps steps, chop_faults (periods without exactly one chop toggle) |

The SNDR rule (periodic Hann window, signal in three bins, DC in two) is in `measure/README.md`. Benches feed every input through 1 kOhm and the references through 100 Ohm with 20 pF of decoupling, with 2 ns clock edges.

## Run time

With the project's transient settings the whole-modulator transient costs 5.65 s of one core per clock cycle at tt (the modulator bench, 282 cycles in 1594 s), against 2.7 s at ngspice's default settings, which were not accurate. The 379 PSP devices load through OSDI at every Newton iteration, which is about 90% of the time, and no change to the circuit that keeps its figures was found to lower the cost (doc/notes/transient-run-time.md). The 4096-cycle record therefore takes about seven hours and is the make target `modulator`, not a CI bench.

The last `.ci/run` on a clean clone (commit 7d3431a) took 115 minutes of sign-off on this machine's 8 cores while other runs shared them, and its dc runs on 256-cycle records passed their 60-minute limit. The dc bench now takes 128-cycle records and its limit is 90 minutes. A whole run has not been timed since. On a machine with 2 cores it will not fit within 2 hours.

## Open items

`signoff/pending` lists every row that is not met yet with its best figure, and every part of the specification that is not built yet: the real-number model, the controller's own bench, reset test and flow, the drawn first integrator and three of the four planted faults. The design review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`, and the design failures met so far are in `doc/notes/`.
