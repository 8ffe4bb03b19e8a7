# Runts on dout from the comparator's SR latch

## What failed

The modulator bench at tt, run by `make modulator` on a clean clone of commit d2821ae, wrote two full-swing pulses on dout of 0.77 ns and 0.89 ns, at 74.24 us and 107.44 us, each about 17.6 ns after a rising clk edge in a cycle whose decision repeated the one before (dout low). No row looked at them: clk_to_dout takes the largest delay, and every consumer of dout samples it at the rising clk edge. Nothing in the loop is upset either, because the DAC latch in the clock generator is transparent while p1 is high and its outputs are gated by p2db. A runt on an output pin is still a fault: logic that counts dout's edges would count it, and it costs power.

## Cause

The StrongARM's outputs lp and ln both fall from the supply when p1 rises, to 0.46 V (slow corners) to 0.58 V (fast_hot), before the cross-coupled pair parts them. Each drives the SR latch through two inverters, and the first of them was sized 0.15/0.5 um NMOS against 1/0.13 um PMOS, which puts its threshold at 0.54 to 0.79 V over the corners, above that common dip. With a small input (3 mV and less at tt) both sides trip, the NAND latch sees set and reset at once and drives q and qb both high, and dout follows q until the winning side climbs back. The comment beside those devices asked for a low threshold, so that only the losing side trips the latch; the sizes gave a high one.

## Fix

The first inverters of both sides now have a 4/0.13 um NMOS and a 0.15/2 um PMOS (cells/comparator.sch). Their threshold is 0.34 V at tt, 0.39 V at slow_cold, 0.33 V at slow_hot and 0.27 V at fast_hot (a DC sweep of the inverter at each corner), 70 mV or more below the common dip. The load on lp and ln stays equal on both sides.

A comparator bench out of CI (the cell alone, clocked like p1 at 512 kHz, 28 decisions with inputs from 30 mV down to 1 uV of either sign, run once at each corner):

| corner | runts before | runts after | delay after, 10 mV and more | delay after, 1 uV to 0.1 mV |
|---|---|---|---|---|
| tt | 10 | 0 | 3.3 to 3.4 ns | 5.1 to 5.5 ns |
| slow_cold | 10 | 0 | 4.8 ns | 7.2 to 7.9 ns |
| slow_hot | 9 | 0 | 5.5 ns | 8.2 to 9.0 ns |
| fast_hot | 14 | 0 | 2.9 ns | 4.4 to 4.8 ns |

The delay runs from the clk edge of the bench to dout's crossing of half the supply; in the modulator p1 rises about 14 ns after clk. Before the fix the bench also read two decisions at tt and four at fast_hot against the sign of inputs of 10 uV and less, and after it none; inputs that small lie far below the loop's noise. A first sizing, 1/0.13 um against 0.15/0.5 um, also removed every runt in this bench, but its threshold of 0.47 V at slow_cold sat above the common dip there (0.46 V), so it was not kept. With an input of exactly zero, which no real input is, the StrongARM stays balanced at the common dip for hundreds of nanoseconds in this noiseless simulation, and the fixed latch keeps its state meanwhile.

The modulator bench at tt on the fixed comparator (`signoff sim signoff/mimcapdelta.toml modulator --corner tt`, schematic with integrator 1 and OTA 1 extracted) reads no runt, clk_to_dout 18.1 to 19.0 ns (15.8 to 16.8 ns before), and 20.27 uW (20.26 uW before). The settling bench at slow_cold reads 0.71488 us as before, and the model bench at tt 80.58 dB with a comparator offset of 0.006 uV.

The modulator bench now prints dout_runts, the clock cycles in which dout crosses half the supply more than once, and the project row dout_runts holds it at 0 at every corner (tests/test_measure_post.py plants two runts in a written waveform).

The timed run of `.ci/run` on a clean clone of commit 04f511c read dout_runts 0 at every corner, clk_to_dout at most 19.0, 28.1, 32.2 and 15.2 ns at tt, slow_cold, slow_hot and fast_hot (16.8, 24.2, 28.4 and 13.1 ns before the change), and met every other row as before (README, Results).
