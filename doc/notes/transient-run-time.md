# Run time of the whole-modulator transient

The plan budgets 0.35 s of one core for each clock cycle of the whole-modulator transient, so that the 4096-cycle SNDR record takes about 25 minutes. The transistor modulator holds about 400 sg13_lv devices (176 in the clock generator and drivers, 41 in the comparator, 37 in each OTA), and each one is a PSP model loaded through OSDI.

Measured on this machine, one core, over the first 100 us of a modulator run at tt:

| integration and tolerance | accepted points per cycle | time per cycle | result |
|---|---|---|---|
| gear, reltol 1e-4 | 330 | 3.6 s | stopped ("timestep too small") before the divider fix |
| gear, reltol 1e-3 | 175 | 2.4 s | stopped before the divider fix |
| trap, reltol 1e-3 | 120 | 1.5 s | stopped before the divider fix |
| trap with xmu 0.3, reltol 2e-3, gmin 1e-10 | 100 | 1 to 3 s | runs after the divider and delay-node fixes |

Lumping the twenty Cint1 units into one capacitor saved nothing, and KLU or a 0.1 fF shunt on every node made no lasting difference, because the time goes into device evaluation (90% of the run). The budget of 0.35 s per cycle is therefore missed by a factor of three to eight. The figures that the benches record are in the README.
