Design review
=============

The plan was reviewed before any circuit work, and a second reading of it found one more case. R12 to R15 were found later, in the runs on transistors, R16 to R20 in the runs on the extraction of the drawn integrator 1, and R21 to R28 in a review of the landed design, its run time and its documents; R29 to R31 were found in later runs, and R32 to R34 in a third review of the landed design. Each finding below gives its failing case, its severity, the fix or the reason for none, and the test or run that covers it here. Figures are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At the -6 dBFS negative peak (vinp 0.45 V, d selecting vrefp) each side of Cs1 steps 0.45 V, and a 2 uA tail slews too long to settle within 0.8 us.
     - serious
     - OTA 1 has a 4 uA tail and 2 uA cascode branches (5 uA and 2.5 uA since R17). The settling bench uses that step and the real second integrator as load.
     - settling bench at every corner: 0.529 us at tt and 0.715 us at slow_cold in the timed run of commit 4c935a7. The planted fault that runs OTA 1 at a quarter of its tail makes the row fail.
   * - R2
     - The whole-modulator transient does not fit CI's time at 4096 cycles.
     - serious
     - Not fixed. With the accurate transient settings a cycle costs 5.65 s of one core (5.0 s over the first 60 us), against 0.35 s in the plan and 3 s allowed later, and no circuit change that keeps the figures lowered it. The 4096-cycle record is the make target modulator-record, in eight parts with snapshots so that it can be resumed, and the CI bench runs 64 cycles for power, loads, swing and the clk-to-dout delay (256 until the sign-off run on trtol 1 neared CI's two hours).
     - timed runs in doc/notes/transient-run-time.md; sndr_transistor stays in signoff/pending.
   * - R3
     - Top-plate switch injection lies outside the chopper and gives a residual offset near 1 mV in the worst of 20 samples.
     - serious
     - The top-plate gates are the smallest that meet 20 kOhm at slow_cold (0.9/0.28 um NMOS, 1.5/0.15 um PMOS, 0.48 um2 of gate).
     - offset bench over 20 mismatch samples at tt on the extraction: met, 0.299 mV worst in the timed run of commit 4c935a7 (0.067 mV on gear steps and the schematic before the extraction). With mismatch on the four top-plate switches alone, 0.047 mV worst and 0.024 mV rms against 0.033 mV rms with mismatch on every device (doc/notes/offset.md). make planted checks that the chopper cancels 5 mV at OTA 1's input (0.0014 mV).
   * - R4
     - A long-channel input pair and output chopper load the virtual ground and the output, dropping beta and slowing settling.
     - serious
     - The input pair is 8/1 um, and the chopper gates put about 20 fF on each OTA output.
     - loops bench prints beta (0.83) and the effective load (0.89 pF) at tt, then the settling bench.
   * - R5
     - The switched-capacitor CMFB cannot start within 8 cycles from empty capacitors.
     - serious
     - While rst_n is low the clocks run, the outputs are tied to vcm and the CMFB node to its bias.
     - startup bench at every corner, timed from the release of rst_n at the end of the supply ramp until both common modes are within 20 mV of vcm and both tail currents within 5% of their final values (R20), and the planted case without bias current, which the startup row must catch. The run at fast_hot with rst_n held low for 1 ms was not made.
   * - R6
     - OTA 1's output swing is tightest at 1.08 V and 70 C, which no corner covered.
     - serious
     - a1 is 0.2 (Cint1 of 20 units), and slow_hot is a locked corner.
     - modulator and dc benches print the peak of y1 and the highest output of either side, once they run to the end. The DC sweep of OTA 1's output at slow_hot was not made.
   * - R7
     - If short is released after the first step, the tie steps count vin too.
     - moderate
     - short stays high through all three steps, and tie_n or tie_p overrides it for unit 0 only.
     - testmode bench with +0.1 V on the input pins, and the controller's own bench around the model (logic bench), which checks the levels of short, tie_n and tie_p in every step.
   * - R8
     - An input common-mode shift moves OTA 1's input common mode the other way, down to 0.3 V at an input common mode of 0.9 V.
     - moderate
     - The input common-mode range is vcm plus or minus 0.1 V.
     - project row dc_input_cm: dc bench at slow_cold with the input common mode at 0.5 V and 0.7 V, which stops before its first record (listed).
   * - R9
     - The common-mode loop has no DC operating point in .op and .ac, because only capacitors hold the CMFB node.
     - moderate
     - The OTA brings the node out as two ports. The loops bench joins them at DC through a 1e12 H inductor, sweeps the sink gate voltage around its bias replica to find where the output common mode sits at vcm, holds it there, and breaks the loop between the ports. The AC sweeps start at 1 kHz, above the pole that switch leakage gives the integrating network at 70 C.
     - loops bench: met at every corner (doc/notes/loops-operating-point.md). The comparison with a transient step's overshoot was not made.
   * - R10
     - Switch drive power was underestimated.
     - moderate
     - Switch drive is budgeted from gate area, and the clock generator with its drivers sits on its own supply pin.
     - modulator bench prints clock_power_uw and clock_share_pct: 3.4% of the supply current at tt over its 256 cycles, 13.95 uW in all.
   * - R11
     - An input common mode of 0.7 V at slow_cold and 1.08 V walks OTA 1's virtual-ground common mode from 0.6 V to 0.5 V, leaving the tail little headroom.
     - moderate
     - No change of range. At slow_cold the 8/1 um input devices carry 2.7 uA each at 0.33 V of gate-source voltage, so at an input common mode of 0.5 V the tail sits at 0.19 V against a saturation voltage of 0.13 V and its current falls by 5% (operating point of OTA 1's copy in the loops bench).
     - project row dc_input_cm (dc bench at slow_cold, input common mode 0.5 V and 0.7 V), which stops before its first record and is listed in signoff/pending.
   * - R12
     - The switched-capacitor common-mode feedback holds each OTA's output common mode off vcm by the error of its sink-gate reference, which was a plain mirror: 64 mV below at slow_cold, 53 mV below at slow_hot and 22 mV above at fast_hot for OTA 1, against the 20 mV window of the startup row.
     - serious
     - Three attempts that matched finger widths failed. The bias cell now takes each reference from a half-scale copy of its OTA's half circuit (source, cascode, input finger at vcm, tail finger and sink diode), so the copy's sink carries what the OTA's sink must carry (doc/notes/cmfb-common-mode-error.md). The bias cell gains a vcm input and 2.1 uA.
     - loops bench offsets within 10.2 mV at every corner, and the startup bench at every corner with both common modes inside the window. Mismatch and the input common mode's range have not been run against the window.
   * - R13
     - At ngspice's default charge tolerance the steps run across latch edges: the chop divider toggled in both phases, latches settled in the wrong state and the whole-modulator runs stopped.
     - serious
     - Every bench runs on trapezoidal steps with chgtol 1e-16 and trtol 1, chosen by the accuracy bench (doc/notes/transient-settings.md); trtol 2 came first and was tightened after R15.
     - accuracy bench at every corner (rows accuracy_delay and accuracy_chop), and the planted case tests/faults/backward_euler_steps.patch, which the accuracy_delay row must catch (R29, R31).
   * - R14
     - The model read 77.64 dB at slow_cold against the 78 dB sndr row, because the input chopper's 9.3 kOhm paths add their thermal noise to OTA 1's input at 1.08 V and 0 C.
     - moderate
     - The chopper has eight fingers a device instead of two, a quarter of the resistance (doc/notes/chopper-noise.md). It costs settling time: 0.723 us at slow_cold against 0.669 us.
     - model bench at every corner (78.78 dB at slow_cold), settling bench, and the offset row's 20 samples for the chopper's injection.
   * - R15
     - At the crossing corners slow_cold_high (ss, 1.32 V, 0 C) and fast_hot_wcs (ff, 1.08 V, 70 C, wcs passives) the accuracy bench reads 4.34% and 23.57% delay error against 2% on the project settings, although it passes at the four locked corners.
     - serious
     - The project settings are now trtol 1 (commit 8d6d17d). The accuracy bench then read 0.20%, 0.23%, 0.11% and 0.03% at tt, slow_cold, slow_hot and fast_hot, and 0.13% and 0.07% at the two crossings in an earlier run with trtol 1 (doc/notes/crossings.md).
     - the accuracy bench at every corner, the backward_euler_steps case (R31) and `make crossings`.
   * - R16
     - The first extraction of the drawn integrator 1 put 583 fF of wiring on each virtual ground against a 10 fF estimate, 251 fF of it to the other side's virtual ground and much of the rest to the other side's sampling plates, from adjacent minimum-pitch m4 tracks in the array's channels. OTA 1's feedback factor fell to 0.62 and settling took 0.886 us at tt.
     - serious
     - The channels mirror the two sides about a vss track with vss shields at a 1.5 um pitch, carry the sampling nets only where needed, and every track ends at its last riser; the switch cell and the top cell leave empty slots around the signal nets (doc/notes/integrator1-wiring.md). Wiring on vgp is now 257 fF and the feedback factor 0.75 to 0.77. The area grew to 0.0599 mm2.
     - the beta row of signoff/integrator1.toml at every corner (at least 0.7), the settling and phase-margin rows on the extraction, and the loops, noise and model benches, which take the integrator's extracted wiring from scripts/network_wires.py.
   * - R17
     - With the redrawn wiring, settling at slow_cold was still 0.829 us against 0.8 us.
     - serious
     - The bias reference diode is 0.8 um wide instead of 1 um, so every bias current is 1.25 times the plan's (OTA 1 at a 5 uA tail), for about 3 uW more. Settling at slow_cold went to 0.711 us.
     - settling and power rows (the sign-off run), and the noise and model rows, which move with the bias.
   * - R18
     - The schematic of integrator 2, which is not drawn, estimated its wiring at 10 fF and 20 fF, which integrator 1's extraction showed to be far too low.
     - moderate
     - Its estimates are 40 fF on the virtual grounds and outputs and 20 fF on the sampling plates, scaled from integrator 1's extraction. It is an estimate until integrator 2 is drawn.
     - loops bench (OTA 2's phase margins) and the model bench, which reads integrator 2's estimates.
   * - R19
     - On the extraction the offset row read 0.290 to 0.612 mV over its 20 samples, every sample drifting the same way: each chopper's row of diffusion ended on oinp at both ends, so chop and chopb put 0.57 fF more charge on one OTA input than the other, which the chopper turns into an offset.
     - serious
     - Each chopper is drawn as two rows, the second starting from the other side's net (doc/notes/chopper-injection.md). The difference fell to 0.28 fF.
     - offset bench over 20 samples at tt on the extraction: 0.030 to 0.269 mV.
   * - R20
     - At fast_hot, with the extracted integrator and the higher bias, both output common modes settle 16 to 23 mV above vcm after reset, past the startup bench's 20 mV window (38.95 us).
     - moderate
     - The bench measured the reset preset, not a start-up, and now times from the release at the end of the ramp with the tail currents too. The error had two parts: the sink replica ran at VDS = VGS while the OTA's sink sits under the vbnc cascode (+10.3 mV of gate offset for OTA 1), and MS5 and MS6 left charge on cms as p1 fell. Each replica now has a cascode on vbnc, and a dummy on cms driven by p1b is drawn between MS5 and MS6 (doc/notes/startup-fast-hot.md).
     - startup bench at every corner on the extraction: 0, 2.19, 1.81 and 0 us with static errors of 5.5, 7.0, 7.8 and 11.9 mV at tt, slow_cold, slow_hot and fast_hot (signoff sim), and the planted case tests/faults/startup_no_bias.patch.
   * - R21
     - The extraction merged each device's fingers into one instance with one finger's junction areas and perimeters, which the model multiplied by the finger count. Junction totals per net then differed from the drawing: 4.24 um2 of NMOS junction on oinn and 3.04 um2 on oinp against 3.34 um2 drawn on each, and 6.45 um2 of PMOS junction on y1n and 4.77 um2 on y1p against 5.19 um2 drawn, about 1.4 fF and 1.9 fF of imbalance at zero bias.
     - serious
     - Each merged device takes the sum of its fingers' values from an unmerged extraction, divided by the finger count, with each finger's drain and source orientation (doc/notes/extraction-junctions.md).
     - the junction check of make layout-views, which fails unless every net's totals equal the unmerged extraction, and its unit test; signoff/integrator1.toml (SIGNOFF PASS) and the offset row over 20 samples at tt on the corrected extraction.
   * - R22
     - The offset bench read the drift over 32 cycles to save CI time, where the specification defines the offset from the drift over 64 cycles.
     - moderate
     - The bench reads the drift over 64 cycles again, at the same point of p1.
     - offset row over 20 samples at tt on the extraction with the junctions of the drawn fingers: 0.024 to 0.271 mV, met (doc/notes/offset.md).
   * - R23
     - The start-up row timed the reset preset, not a start-up. rst_n was released 10 us after the supply ramp, and rst_n low presets both OTA outputs to vcm, so with the bias current at 0 A the bench still read 0 us.
     - serious
     - rst_n is released at the end of the supply ramp, and the figure is the time until both output common modes stay within 20 mV of vcm and both tail currents within 5% of their final values. The static common-mode error is printed as cm_error_mv (doc/notes/startup-fast-hot.md). The common-mode error itself is R20.
     - startup bench at every corner and the planted case tests/faults/startup_no_bias.patch, which reads the record's length (24 us) as a lower bound and fails the row. Figures in the results table of the datasheet.
   * - R24
     - The modulator deck at tt took about 1,006 time points a clock cycle, 77% of them in 1.7% of the cycle around the clock edges, about 9.3 s of one core a cycle. The 4096-cycle record needed about seven hours of one core and CI about 100 minutes on 8 cores.
     - serious
     - The clock generator was redrawn so that every phase edge passes through as few gates as it can (NAND phase cores, one slow gap stage a side, p1d and p2d two gates behind p1 and p2, mux and DAC lines one gate from p1db and p2db), with 144 transistors instead of 166. Points a cycle fell from 1013 to 736 and iterations by 29% over the same window, and a cycle costs about a quarter less (doc/notes/transient-run-time.md). KLU took another 11% off, but broke the loops bench's operating point at slow_cold and is not used. The aim of 3.3 s a cycle is not reached.
     - the cost runs in doc/notes/transient-run-time.md, the clock generator's cell bench (gap 10.2 ns at tt and 8.4 ns at ff, 1.32 V and 70 C, lag of p1d and p2d 0.98 ns and 0.76 ns), the accuracy bench at every corner, and the timed CI run in the README.
   * - R25
     - CI was at its limit: the spec group alone took 104.6 minutes of the 120 allowed, and the input common-mode runs of the dc bench were queued after every locked row, so they ended the run.
     - serious
     - The cost cut of R24, and the input common-mode rows in a configuration of their own (signoff/input_cm.toml), which make test starts on two cores beside the modulator's so that its two long runs begin at once. The benches and cells of both configurations are in one shared file, signoff/benches.toml. These left CI at 75 to 105 minutes, with at least 508 minutes of one core. The state-corrected dc records and the rest of R34 brought a run under 60 minutes.
     - the timed clean-clone runs of .ci/run recorded in doc/notes/ci-time.md and the README (Run time).
   * - R26
     - The transistor SNDR's pending row started with 'tool:', but the record had been stopped by hand, and run time is not a fault of a tool. The main figure had never been measured on transistors.
     - serious
     - Not fixed. The pending row now gives run time as its reason. On the redrawn clock generator the record (4128 cycles with its start-up) needs about 7 to 8.5 hours of one core at tt, more than one working session, so it has not run to its end. It runs on one thread (make modulator-record), writes a snapshot after each part of 512 cycles and resumes from the last one (make modulator-record-resume). Machine restarts ended the earlier runs before their first part was written; it was started again on commit 805a70f, which wrote three parts, and again on commit 04f511c, after the comparator changed (R30).
     - signoff/pending (sndr_transistor); the model's SNDR at every corner stands in.
   * - R27
     - The README's main job took hours and had never finished, the datasheet's table came from an older failing run with no status column and gave no reference or input load, no clk-to-dout timing and no power at other corners, the plots carried no title or source, and make targets rewrote tracked files in doc/.
     - moderate
     - make modulator runs the model at tt and the 64-cycle transistor bench at tt in minutes and plots dout, y1 and y2, the long record is make modulator-record, every target writes into build/, and only make doc-figures copies pictures into doc/. The modulator bench prints the reference and input charges per cycle and the clk-to-dout delay, and runs at every corner through the clk_to_dout row. scripts/results_table.py writes the status column and the loads table from a sign-off report, and the plots name their run.
     - tests/test_results_table.py and tests/test_plots.py, and the datasheet written from the timed CI run.
   * - R28
     - The noise bench took the least density of OTA 1 (41.6 nV/rtHz at 2 MHz) as the white floor, where the chopper moves the density at the odd multiples of fs/2 into the band. The SNDR rule counted 12 of the 16 band bins with the band-edge bin at full weight, against its description. The fall of SNDR above -3 dBFS was put down to integrator 2 clipping.
     - minor
     - The noise estimate weights the density at the odd multiples of fs/2 by 8/(pi^2 k^2) (15.81 uVrms at tt in place of 15.22, doc/notes/noise-chopper-harmonics.md). The SNDR rule counts 11.5 bins, with the band-edge bin at half weight, and measure/README.md says so. The fall above -3 dBFS is named as the quantiser's overload, which an ideal modulator shows too.
     - tests/test_measure_noise.py and tests/test_measure_bitstream.py (a test pins 11.5 bins), and the noise row at every corner.
   * - R29
     - The planted case that raises trtol from 1 to 4 was caught in one timed CI run and not in the next, with the same circuit: on commit 805a70f ngspice stopped with "timestep too small" at 32.2 us at slow_cold, so the accuracy row had no value there, and on commit c5a8c72 it read 25.4% there. Magic wrote the extracted cells in another element order in every run, which changes the round-off of every bench.
     - moderate
     - Magic runs under setarch -R, without address randomisation, and writes the same netlist in every run of one clone, though not in a clone in another folder (R31, doc/notes/extraction-order.md). The other figures of the two runs agree to three or four digits, except the accuracy row's delay error at tt (0.578% and 0.035%, both far inside 2%). The case itself was replaced after another machine stopped under it (R31).
     - four extractions compared byte for byte, and the planted-case runs of `signoff run signoff/mimcapdelta.toml --only faults` on a clean clone of commit 79cd70f: 101.2%, 25.4%, 59.6% and 109.0%, a fail at every corner (that run was stopped before its baseline ended, so signoff gave no verdict); the timed run of .ci/run on a clean clone of commit 55c0012 read the same four figures, caught all five planted cases and ended SIGNOFF OPEN.
   * - R30
     - dout carried full-swing runts of under 1 ns, twice in the 64 cycles of the modulator bench at tt, when a small input made both StrongARM outputs trip the SR latch at once. The first inverters after lp and ln had a threshold of 0.54 to 0.79 V, above the 0.46 to 0.58 V that both outputs fall to before they part, while their comment asked for a low one.
     - moderate
     - The inverters have a 4/0.13 um NMOS and a 0.15/2 um PMOS, a threshold of 0.27 to 0.39 V over the corners (doc/notes/comparator-runts.md). The modulator bench prints dout_runts, and the project row dout_runts holds it at 0.
     - the dout_runts row at every corner in CI, tests/test_measure_post.py (a waveform with two runts), and the comparator bench of the note, run once at each corner out of CI.
   * - R31
     - The project's CI ran .ci/run on commit 3e2f27d on its own machine and failed in the planted cases: under trtol 4 the accuracy bench at tt stopped with "timestep too small" at 42.008 us, so the accuracy_delay row had no value and the case was no catch, while on this machine the same case read 139.5%. Loose truncation-error control makes the run hang on round-off, and Magic lists the extracted elements of integrator 1 in another order in every folder that the project is built in, so the CI machine simulated another order.
     - moderate
     - The planted case is tests/faults/backward_euler_steps.patch: xmu 0 mixes the trapezoidal steps fully with backward Euler while trtol stays 1 (doc/notes/planted-loose-steps.md). Out of CI, with the deck's round-off moved by a reference resistor changed in its fifth to ninth digit, trtol 4 stopped in 1 of 28 runs and three other loosened settings in 2 or 3 of 12 to 32, while xmu 0 ran all 32 runs to their end at a delay error of 4.13% to 7.63%. The element order that hangs on the folder is not fixed; at the project's settings two orders gave figures that agree to three or four digits, apart from the accuracy row's delay error, which stayed far inside 2% (R29).
     - the planted case in every CI run (6.30%, 4.55%, 6.12% and 7.24% in the timed run of .ci/run on a clean clone of commit 4b170ca), and the hand runs of the note.
   * - R32
     - The modulator bench never saw -6 dBFS. Over its 64 cycles the 625 Hz sine spanned 0.25 to 0.74 rad of its phase, so the input ran from 0.075 V to 0.203 V, one-sided and at most -9.4 dBFS. y1_peak and y2_peak were read mid-p2 and gave 0.211 V and 0.151 V against the model's 0.33 V and 0.25 V, and the datasheet called the loads of this slice -6 dBFS figures.
     - moderate
     - The sine is phased so that the 64 cycles are centred on its positive peak (+0.485 to +0.5 FS, printed as input_least_fs and input_largest_fs), the integrator peaks are read 20 ns before each rising clk edge at the end of p2, and every load figure is stated at +0.5 FS, with vrefp and vrefn swapped at the negative peak. The reference charge at +0.5 FS is about 17% lower than on the old slice, because the share of Cs1 that meets a reference falls about as 1 - x^2, so the reference buffer must be sized from small inputs (doc/notes/modulator-bench-peak.md).
     - the modulator bench at every corner in CI: input from +0.485 to +0.5 FS, y1_peak 0.264, 0.265, 0.264 and 0.265 V and y2_peak 0.163, 0.168, 0.157 and 0.173 V at tt, slow_cold, slow_hot and fast_hot in the timed run of commit 4c935a7. The review's test, both peaks within 10% of the model's, is not met: the bench reads 20% to 37% below the model, whose peaks are the largest end-of-p2 states over 524288 cycles of both signs, while an ideal loop over single 64-cycle windows at the positive peak spreads from 0.245 V to 0.319 V on y1 and 0.144 V to 0.235 V on y2 and every corner's figures lie in that spread. The model run over the bench's own input, start-up and window was not made.
   * - R33
     - OTA 1's sink ran at VDS = 121 mV at fast_hot, because the lower bias diode MN8 sat at 0.128 V against its comment's 0.2 V, and OTA 1's gain fell from 769 to 206. Two size comments of the OTA cell gave wrong ratios. The flow's minimum input delay of dout (15 ns) lay above the least clk-to-dout of 14.31 ns at fast_hot. The model's tau1 at slow_cold (16.9 ns) was half of tt's, fitted from a return ratio that flattens with switch resistance. The vddd row was named for the clock generator alone, and the README said that every bench decouples the references.
     - minor
     - MN8 is 1.5/10 um, which gives the sink 0.201 V at fast_hot and 0.309 V at slow_cold, and OTA 1's gain at fast_hot is 607 (doc/notes/sink-headroom-fast-hot.md). The comments give 10 and 2. dout's bounds come from the modulator bench (10 ns, 30% below the least delay, and 100 ns), and the controls' output bound from a measured clk to p1 of 8.53 ns (doc/notes/testctl-dout-bounds.md). The model fits tau1 and tau2 to the tail of a small-signal step of each integrator closed in p2 (benches/model/step.sp), and tau1 is now largest at the slow corners (doc/notes/model-settling-time-constant.md). The vddd row names the clock generator, switch drivers and comparator, and the README names the benches that decouple the references.
     - loops, settling, startup, noise and model benches at every corner in CI (timed run of commit 4c935a7: phase margins of at least 88.4 deg, settling 0.529 to 0.715 us, startup 0 to 2.22 us, noise 15.57 to 16.68 uVrms, model SNDR 80.32 to 80.67 dB); the flow row (4.013 ns of setup slack, 0.195 ns of hold slack and no violation, with the least clk-to-dout at 14.28 ns against the 10 ns bound); tests/test_model_extract.py for the step fit.
   * - R34
     - CI took 75 to 105 minutes against the 60 that the project keeps to. The dc bench's six runs held about 44% of the work, because a sinc2-weighted count needs 128 cycles a level to resolve 0.05 %FS, and the self-test selection gates of the clock generator were loaded at every Newton iteration of every whole-modulator cycle.
     - serious
     - The dc bench corrects each level's count by the change of y1 over the record, with a1 read from the simulated netlist, which takes the quantisation residual out of the count and leaves every real error in it. Each level counts 32 cycles after 4, and a run is 85 cycles instead of 288 (doc/notes/dc-estimator.md). The selection lines take 42 transistors instead of 50, for 1% to 3% of a cycle, because moving a toggling line later added iterations (doc/notes/clkgen-selection-gates.md). The accuracy bench simulates its 2 ps reference over 14 ns instead of 30 ns.
     - tests/test_measure_bitstream.py and tests/test_measure_post.py (the loop's records within 0.01 %FS, a swapped sign or a factor of 2 fails, garbled states fail), the dc and dc_input_cm rows at every corner in CI, the long records of the note, and the timed clean-clone run in doc/notes/ci-time.md (59.3 minutes on commit 4c935a7 and 56.8 minutes on commit 60da63a, against 75 to 105 before).
