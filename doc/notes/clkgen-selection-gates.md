# Selection lines of the clock generator

The clock generator drives twelve selection lines into the input mux of integrator 1: smp, zro, smp0, zro0, tien and tiep, each with its complement. They choose what the four units of Cs1 take in phase 1. In normal use every unit samples the input. With short set, every unit takes vcm, and a tie connects unit 0 to vrefn (tie_n) or vrefp (tie_p) while units 1 to 3 take vcm. A line is high only while p1d is high, and each complement is its inverse.

Every PSP device is evaluated at every Newton iteration, so these gates cost run time in every bench that holds the clock generator, although the selects change only between self-test steps. The selection logic was reduced from 50 to 42 transistors. The clock generator now holds 136, and the whole modulator 353 (361 before).

## Design

smp, smp0 and zro are each one NOR of p1db with short or shortb, followed by an inverter for the complement. In normal use only smp and smp0 toggle, and both switch one gate after p1db, together with p1d, as before. zro0, tien and tiep act only while short is set. Each is a NAND of zro with notie (the NOR of tie_n and tie_p) or with its own tie pin, followed by an inverter, so in the self-test these lines switch two gates after zro. zro drives three NANDs besides its inverter and 20 fF, so its NOR is wider (0.45 um NMOS, 1.5 um PMOS) than the others. In every stack the static input sits at the supply end and the switching input at the output.

| part | transistors before | after |
|---|---|---|
| inverters of short, tie_n and tie_p | 6 | 2 (short only) |
| notie | 0 | 4 |
| smp, zro and complements | 12 | 12 |
| smp0, zro0 and complements | 20 (two four-input NORs) | 12 |
| tien, tiep and complements | 12 | 12 |
| total | 50 | 42 |

## Truth table

The table gives the true lines while p1d is high. While p1d is low every true line is low and every complement high, in every setting, before and after the change. The four settings that the test controller drives are unchanged:

| setting | short | tie_n | tie_p | smp | zro | smp0 | zro0 | tien | tiep |
|---|---|---|---|---|---|---|---|---|---|
| normal use | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 |
| input shorted | 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| unit 0 tied low | 1 | 1 | 0 | 0 | 1 | 0 | 0 | 1 | 0 |
| unit 0 tied high | 1 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 1 |

The test controller never sets a tie without short, because it sets short in every step and clears it together with the last tie, and no bench does. In those settings the ties now act only with short, so unit 0 samples the input like the other units:

| short | tie_n | tie_p | before: lines high | after: lines high |
|---|---|---|---|---|
| 0 | 1 | 0 | smp, tien | smp, smp0 |
| 0 | 0 | 1 | smp, tiep | smp, smp0 |
| 0 | 1 | 1 | smp, tien, tiep | smp, smp0 |
| 1 | 1 | 1 | zro, tien, tiep | zro, tien, tiep |

Before the change, tie_n and tie_p together connected vrefp and vrefn to unit 0 at once with or without short; now that happens only with short set. No other setting turns two sources onto one plate.

The cell bench of the clock generator (benches/cells/clkgen_tb.sp) holds normal use for its first 13 cycles, then steps through the seven other settings, two cycles each, and ends with two cycles of normal use. It reads every line twice in p1d and twice in p2d of each setting, prints the rows and counts as selection failures every line that differs from the table above and every sample with two sources on one plate (both ties excepted). The failures are part of check_failures, which the row clkgen_checks holds at 0. The rows printed by the bench are identical before and after the change at all four corners, except in the three settings with a tie and without short.

## Edges and timing

The bench also measures each line's slower edge (10% to 90%, 20 fF load), its lag behind p1d, and the least delay from the fall of p1 to the opening of any selection switch, so that the top plates still open before the bottom plates. That delay must be at least 0.5 ns, as for p1d, or the bench counts a check failure. At slow_cold, where the switches are slowest:

| line | edge before (ns) | edge after (ns) |
|---|---|---|
| smp, smpb | 0.754, 0.472 | 0.728, 0.472 |
| smp0, smp0b | 0.988, 0.568 | 0.728, 0.472 |
| zro, zrob | 0.754, 0.472 | 0.642, 0.452 |
| zro0, zro0b | 0.985, 0.567 | 0.445, 0.466 |
| tien, tienb | 0.753, 0.472 | 0.444, 0.466 |
| tiep, tiepb | 0.752, 0.472 | 0.445, 0.466 |
| p1d | 1.012 | 1.003 |

No edge is slower. smp0 lost its four-high pull-up, which was the slowest edge of the mux. zro0, tien and tiep now lag p1d by 0.82 ns at slow_cold (0.06 ns before) and open 1.69 ns after p1 falls at the least. The non-overlap gap between the two phase groups is 14.23 ns at slow_cold (14.53 ns before) and 9.98 ns at tt (10.15 ns before), against the 5 ns required.

The cell bench was run once at each corner on the changed cell (`signoff sim benches/crossings.toml clkgen --corner CORNER`, schematic). The figures before come from the same bench on the unchanged cell; at tt and slow_cold that bench did not yet measure the turn-off delay.

| corner | check_failures | gap_min_ns | delayed_lag_min_ns | slowest mux edge (ns) | p1d edge (ns) | least turn-off delay after p1 (ns) |
|---|---|---|---|---|---|---|
| tt | 0 (0) | 9.98 (10.15) | 0.975 (0.975) | 0.493 (0.648) | 0.770 (0.779) | 1.09 |
| slow_cold | 0 (0) | 14.23 (14.53) | 1.407 (1.407) | 0.728 (0.988) | 1.003 (1.012) | 1.69 |
| slow_hot | 0 (0) | 17.05 (17.35) | 1.605 (1.605) | 0.797 (1.052) | 1.154 (1.167) | 1.80 (1.98) |
| fast_hot | 0 (0) | 8.30 (8.42) | 0.759 (0.759) | 0.377 (0.456) | 0.631 (0.640) | 0.80 (0.87) |

Figures before the change are in parentheses. p2_width_min_ns is 955.7 to 966.7 ns after and within 0.1 ns of its value before at every corner.

## Cost

The modulator bench's deck at tt (run.sp of `signoff sim signoff/mimcapdelta.toml modulator --corner tt`, cut to 0 to 40 us, project settings, `rusage all`) was run by hand with `SPICE_USERINIT_DIR=<run folder>/spice ngspice -b run.sp` on one thread, once with each clock generator, both at the same time. Both decks hold the same extraction of integrator 1 and OTA 1. The window holds 14.5 clock cycles after the clock starts at 11.7 us.

| run | accepted points | rejected points | iterations | seconds | seconds per cycle |
|---|---|---|---|---|---|
| first pair, before | 10727 | 3709 | 44336 | 80.2 | 5.54 |
| first pair, after | 10667 | 3639 | 43933 | 79.8 | 5.51 |
| second pair, before | 10727 | 3709 | 44336 | 74.0 | 5.11 |
| second pair, after | 10667 | 3639 | 43933 | 72.6 | 5.01 |

The changed cell takes 0.9% fewer iterations and 2.2% fewer devices, so devices times iterations falls by 3.1%. The two pairs of runs, made one after the other, gave 0.5% and 2.0% less time, and the time spent loading the matrix fell by 1.0% an iteration where the count of devices fell by 2.2%. A cycle of normal use therefore costs 1% to 3% less, far from the 14% that removing the whole selection logic gave in the profile of the redrawn generator (note "Run time of the whole-modulator transient").

A deck with an unchanged circuit and one static transistor 3% wider took 44320 iterations, and one with two device lines moved took 44348, so the count of iterations is steady to about 0.05% against changes that do not move an edge. The time of one run is not: the same deck took 74 s to 106 s at different times of the day on the shared machine, so times are only compared between runs made side by side.

Other arrangements were tried on the same window. The cost of a cycle follows devices times iterations, and moving a toggling line one gate later added more iterations than the removed devices saved:

| arrangement | devices in the deck | iterations | devices times iterations |
|---|---|---|---|
| before | 361 | 44336 | 1.000 |
| smp0 from a NAND of smp and notie, ties from a private copy of p1d, full function | 355 | 45089 | 1.000 |
| the same with every static input at the output | 355 | 46178 | 1.024 |
| the same with the ties from a NOR of p1db | 357 | 45815 | 1.022 |
| smp0 and smp0b as inverters of smpb and smp, ties and zro0 from zro | 351 | 44652 | 0.979 |
| smp0 its own NOR, ties and zro0 from zro (kept) | 353 | 43933 | 0.969 |

The three arrangements that keep the function of the unused settings as it was save no time. The kept arrangement leaves every line that toggles in normal use one gate after p1db.

The same pair of decks with short tied high from the start, and with short and tie_n tied high, measures the self-test settings, where zro, zro0 and the tie lines now switch two gates after zro. They took 45227 and 45430 iterations with the changed cell against 44524 and 44863 before (1.6% and 1.3% more), so devices times iterations falls by 0.7% and 1.0% in the self-test, against 3.1% in normal use.

## Benches on the changed cell

Every run below was made once with `signoff sim ... --corner tt -j 1` on the changed cell, with integrator 1 and OTA 1 as their extraction and every other block from its schematic. The figures before the change come from a run of the same bench on the unchanged tree in the same folder where one was made, and otherwise from the results table of the last sign-off.

| bench at tt | figure | before | after |
|---|---|---|---|
| testmode | count_short, count_low, count_high, pass | 32, 24, 40, 1 (last sign-off) | 32, 24, 40, 1 |
| testmode | model_diff | 0 (last sign-off) | 0 |
| modulator | power_uw | 20.267 | 20.260 |
| modulator | clock_power_uw | 1.095 | 1.087 |
| modulator | clk_to_dout_least_ns, clk_to_dout_largest_ns | 18.10, 19.04 | 18.09, 18.72 |
| modulator | dout_runts | 0 | 0 |
| modulator | y1_peak, y2_peak | 0.211, 0.151 | 0.242, 0.164 |
| accuracy | delay_error_pct | 0.019 (the same deck with the old cell) | 0.518 |
| accuracy | chop_faults | 0 | 0 |

The modulator's bit stream is the same as before for the first 32 of its 64 recorded cycles and then departs from it, as any small change of a switch edge makes it do, with 39 ones in both records. The integrator peaks therefore differ. They come from different stretches of the same sine and have no row.

The accuracy bench compares the delay of an inverter chain beside the running modulator with a run at 2 ps steps, so its figure depends on where the steps of the whole deck happen to fall. The same deck with the old cell spliced in read 0.019%, and the unchanged tree in another folder, whose extraction of integrator 1 lists its elements in another order, read 0.412%. The last sign-off read 0.065%. Every figure is well within the 2% limit.
