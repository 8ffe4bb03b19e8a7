# Comparator load on integrator 2

The comparator's 8/1 um input pair (ng=4) sits on integrator 2's outputs, y2p and y2n. The loops and settling benches place the comparator cell itself there, in place of 10 fF per side, wired as in spice/mimcapdelta.spice on the analog supply.

| bench | clk | rst_n | state |
|---|---|---|---|
| loops | low | high | precharged, as during p2 |
| settling | p1 | rst_n of the bench | clocked, latch reset until cycle 5 |

The load depends on the phase. While clk is low the tail switch is off and the tail floats up to 0.66 V, above the 0.6 V inputs, so the pair is off and each input presents 16 fF. While clk is high the tail is pulled to ground and each input presents 93 fF. These are AC readings at tt with both inputs at 0.6 V and a balanced drive.

Because the p2 loop sees the precharged pair, the comparator costs OTA 2 little margin. In the settling bench integrator 1 is judged in p2, when Cs2 is switched off y1, so its settling time moves by less than 0.2 ns.

| corner | OTA 2, 10 fF | OTA 2, comparator | OTA 2 common mode, 10 fF | OTA 2 common mode, comparator | settling, 10 fF | settling, comparator |
|---|---|---|---|---|---|---|
| tt | 93.0 deg | 92.9 deg | 91.9 deg | 91.9 deg | 0.48938 us | 0.48935 us |
| slow_cold | 108.2 deg | 107.9 deg | 99.4 deg | 99.2 deg | 0.66804 us | 0.66792 us |
| slow_hot | 98.2 deg | 98.1 deg | 94.5 deg | 94.4 deg | 0.64287 us | 0.64280 us |
| fast_hot | 90.8 deg | 90.7 deg | 90.6 deg | 90.6 deg | 0.45666 us | 0.45659 us |

The loops figures with 10 fF are from the bench with the common-mode halves already joined by the inductor (doc/notes/loops-operating-point.md). OTA 2's p1 loop, which sees 93 fF on each output, is not measured by any bench.
