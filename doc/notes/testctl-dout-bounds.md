# Delay bounds of the test controller's modulator pins

The test controller's constraints bound dout, which the modulator drives, and the four controls (short, tie_n, tie_p and int_rst), which the clock generator gates with p1. Both bounds follow from the clock generator's delay after the rising clk edge.

## Failure

dout's minimum input delay was 15 ns, taken from a clk to p1 delay of 16.6 ns that an earlier clock generator gave at ff, 1.32 V and 0 C. The modulator bench now measures a least clk to dout delay of 14.31 ns at fast_hot, so the hold bound lay above a delay that the circuit shows. The controls' output delay assumed the same 15 ns before p1 rises.

## Measurements

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| clk to dout, least (ns) | 18.10 | 27.08 | 30.71 | 14.31 |
| clk to dout, largest (ns) | 19.03 | 28.10 | 32.22 | 15.17 |

These come from the modulator bench in the sign-off run of the datasheet. clk to p1 was measured on the clock generator alone (schematic) through the kit's fast models at 1.32 V, with clk driven through 1 kOhm with 2 ns edges and 30 fF on each phase line, over four cycles after reset. It was 10.19 ns at 70 C and 8.53 ns at 0 C. The phase lines carry more than 30 fF in the modulator, so p1 rises later there.

## Bounds

| bound | value | reason |
|---|---|---|
| dout, minimum input delay | 10 ns | 30% below the least clk to dout delay of the four corners, which covers the fast process at 0 C (16% faster) |
| dout, maximum input delay | 100 ns | three times the largest clk to dout delay, for slow decisions on inputs near zero |
| controls, maximum output delay | period less 6 ns | 30% below the clk to p1 delay at ff, 1.32 V and 0 C |

With these bounds the flow (`signoff sim signoff/mimcapdelta.toml flow`) gave 4.013 ns of setup slack, on int_rst at the slow corner, 0.195 ns of hold slack, on a count register at the fast corner, and no violations.
