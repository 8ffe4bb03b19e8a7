# DC estimator of the dc bench

## Failure

The dc bench judged each DC level by the sinc2-weighted density of 128 decisions after 8 cycles of settling, so a run held two records of 136 cycles after 24 of start-up, 288 cycles of the whole modulator. It was the largest share of a CI run: six runs (four corners and the two input common-mode rows) of 35 to 40 minutes each. The figure itself was mostly the estimator's own quantum. The sinc2 density of 128 cycles read 0.0488 %FS at tt and 0.1465 %FS at the other corners in the timed CI run of commit 4b170ca, one and three steps of 1/2048 of full scale, not a property of the circuit.

## Cause

A count of N decisions leaves the input that the loop still holds in its integrators out of the count. Over any record the first integrator's charge balance gives

    sum(v) = N u - (y1_end - y1_start) / (a1 Vref)

with v the decisions as plus or minus 1, u the input in FS, a1 the first integrator's gain and Vref = vrefp - vrefn. A record is as exact as its states are known, and a plain count of 32 cycles errs by up to 6.25 %FS.

## Fix

The dc deck writes dout, y1, y2 and the differential input once a cycle, 20 ns before each rising clk edge, where p2 ends and the states are settled. The post script adds the change of y1 over each level's record, divided by a1 Vref N, to the mean of its decisions (measure/README.md, section DC estimator). a1 comes from the simulated netlist: the MIM units of integrator 1 and the extraction's couplings from the bottom plates to the top plates and from the outputs to the virtual grounds. It reads 0.20212 on the extraction of integrator 1, against 0.2 for the units alone. A least-squares fit of y1's steps in the tt run gave 0.2020. Leakage from finite OTA gain, gain and offset errors and charge injection stay in the figure, because they break the balance above.

Short tests hold the estimator on the loop's equations: the loop's decisions and states at -0.5, +0.5 and 0.37 FS read within 0.01 %FS over 32 cycles, and a swapped sign, a factor of 2 or one half in the correction, a missing or garbled state, an input at no level, a missing netlist or a missing capacitor fail.

Each level now counts 32 cycles after 4 at the level, and the first record starts at cycle 16, 12 us after rst_n is released. The run is 85 cycles, 30% of the former 288. In the runs of 128 counted cycles below, every 32-cycle window read within 0.04 %FS of the 128-cycle figure, and a window that began in the cycle of the input step read within that spread too, so the 4 cycles at each level are margin, not a need.

## Results

Both record lengths were run once at each corner on the circuit of commit 29befb7, with the dc deck of the fix, and read by the new estimator. The long record is that deck with the step at cycle 153 and 132 counted cycles a level (run by hand from the short run's folder). The sinc2 figure applies the former estimator to cycles 24 to 151 and 161 to 288 of the long record. The input common-mode rows were run at slow_cold with the input common mode at 0.5 V and 0.7 V. Figures are in %FS, estimate minus nominal, schematic with integrator 1 and OTA 1 extracted.

| corner and level | sinc2, 128 cycles | corrected, 128 cycles | corrected, every 32-cycle window of the 128 | corrected, record of the bench (32 cycles), CI |
|---|---|---|---|---|
| tt, -0.5 FS | 0.0488 | +0.0518 | +0.0425 to +0.0633 | +0.0478 |
| tt, +0.5 FS | 0.0488 | -0.0180 | -0.0255 to -0.0093 | -0.0140 |
| slow_cold, -0.5 FS | 0.0488 | +0.0674 | +0.0554 to +0.0819 | +0.0659 |
| slow_cold, +0.5 FS | 0.0000 | -0.0345 | -0.0442 to -0.0282 | -0.0295 |
| slow_hot, -0.5 FS | 0.1465 | +0.0799 | +0.0642 to +0.0938 | +0.0935 |
| slow_hot, +0.5 FS | 0.0488 | -0.0593 | -0.0702 to -0.0449 | -0.0564 |
| fast_hot, -0.5 FS | 0.1465 | +0.1317 | +0.1040 to +0.1625 | +0.0220 |
| fast_hot, +0.5 FS | 0.1465 | -0.1231 | -0.1617 to -0.0711 | -0.0425 |
| slow_cold, input common mode 0.5 V, -0.5 FS | 0.1465 | -0.1235 | -0.1335 to -0.1160 | -0.1236 |
| slow_cold, input common mode 0.5 V, +0.5 FS | 0.1465 | -0.1979 | -0.2099 to -0.1820 | -0.2028 |
| slow_cold, input common mode 0.7 V, -0.5 FS | 0.1953 | +0.2233 | +0.2048 to +0.2365 | +0.2192 |
| slow_cold, input common mode 0.7 V, +0.5 FS | 0.0488 | +0.1236 | +0.1027 to +0.1408 | +0.1328 |

The sinc2 column has no sign, as the former figure had none. The sinc2 figures of the same record moved between 0 and 0.1465 %FS at one corner, where the corrected figures of the 32-cycle windows stay within 0.04 %FS of each other. At the input common mode of vcm both levels read nearer zero than nominal, a gain error of 0.02 to 0.13 %FS from the loop's leakage, largest at fast_hot, where OTA 1's gain was 206 on this circuit. At 0.5 V and 0.7 V both levels move the same way, an offset that the input common mode gives the loop.

The last column is the bench's own 32-cycle record in the timed CI run of commit 4c935a7, on the circuit of that commit, whose bias cell and clock generator differ from commit 29befb7 (notes "OTA sink headroom at fast_hot" and "Selection lines of the clock generator"). The bench's record at tt on commit 29befb7's circuit read +0.0512 and -0.0103 %FS, and the input common-mode rows at slow_cold read 0.198 %FS (0.5 V) and 0.220 %FS (0.7 V), each from `signoff sim`.

## Run time

A dc run took 547 s to 609 s of wall time on 85 cycles in the timed CI run of commit 60da63a, with eight to ten other simulations on eight cores, against 35 to 40 minutes for the 288 cycles before (note "CI time on trtol 1").
