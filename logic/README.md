# Test controller benches

The self-test controller (`rtl/testctl.sv`) is verified in Icarus by two benches that run against the real-number model of the modulator (`model/modulator_model.sv`). The self-checking bench `logic/testctl_tb.sv` runs nine cases side by side, each with its own controller and bitstream source, and the reset test `logic/testctl_reset_tb.sv` looks for unknown outputs from time zero. The sign-off bench `logic` runs both and prints two figures.

| figure | row | limit | meaning |
| --- | --- | --- | --- |
| `failures` | logic_bench | at most 0 | failed expectations of the self-checking bench |
| `unknown_outputs` | logic_reset | at most 0 | output bits of the controller that were ever X or Z after reset |

## Running the benches

You run both benches from the repository root with either command:

```
make logic
signoff sim signoff/mimcapdelta.toml logic --corner tt
```

`make logic` writes the compiled benches and their logs to `build/logic`. The driver (`python3 -m logic.bench FOLDER`, or `SIGNOFF_DIR` in place of the folder) compiles each bench with `iverilog -g2012`, runs it with `vvp`, and checks that the log adds up before it prints a figure. It exits non-zero when a source is missing, a compile or a run fails, or a log has no summary, a summary that disagrees with the lines above it, or no checks. The bench has no corner, because it runs the model at its typical parameters.

## Expectations

The bench computes every expectation from the sequence that the specification gives, not from the controller. It samples the controller's outputs and dout at each rising edge of clk. A sequence begins at the first cycle in which short is high after a rising edge of test_start, and every level is then fixed by the cycle number within the sequence.

| cycles of the sequence | short | tie_n | tie_p | int_rst | dout |
| --- | --- | --- | --- | --- | --- |
| 0 to 7 | 1 | 0 | 0 | 1 | not counted |
| 8 to 71 | 1 | 0 | 0 | 0 | counted for count_short |
| 72 to 79 | 1 | 1 | 0 | 1 | not counted |
| 80 to 143 | 1 | 1 | 0 | 0 | counted for count_low |
| 144 to 151 | 1 | 0 | 1 | 1 | not counted |
| 152 to 215 | 1 | 0 | 1 | 0 | counted for count_high |
| 216 onwards | 0 | 0 | 0 | 0 | not counted |

The rules around the table are these:

- The sequence must begin at most 4 cycles after test_start is first seen high. The latency of a case's first sequence is measured, and every later sequence of that case must begin with the same latency.
- done and pass are low during the sequence. done must be high from cycle 218 at the latest and stay high.
- While done is high, each count equals the bench's own count, and pass is high exactly when every count lies within plus or minus 3 of 32, 24 and 40.
- Counts, pass and done hold until the next sequence begins, and they are all zero after reset before the first test.
- Any unknown output fails the comparison, and an unknown dout in a counted cycle is a failure of its own.

Each expectation is reported once per sequence, on the first cycle that it fails, with the case name, the run and the cycle. A case also fails when fewer sequences finish than it started, or when its counts do not leave the windows it was set up to leave, so that a case that no longer tests its window is not silently passed.

## Cases

| case | bitstream | stimulus | counts in the run of this commit |
| --- | --- | --- | --- |
| nominal | model at its typical parameters, vin 0.1 V | test_start held high for one test, then pulsed for two cycles for a second test | 32/24/40, pass |
| input_isolated | model, vin -0.3 V | one test | 32/24/40, pass |
| restart | model | new rising edges at cycle 101 (counting the second step) and at cycle 6 of the restarted sequence | 32/24/40, pass |
| start_at_reset | model | test_start high before rst_n is released, then rst_n pulsed low in the middle of a later test with the pin still high | 32/24/40, pass (twice) |
| offset_up | model, OFFSET1 +0.1 V, unit 0 of Cs1 250 fF | one test | 38/30/45, fail |
| offset_down | model, OFFSET1 -0.1 V, unit 0 of Cs1 250 fF | one test | 26/19/34, fail |
| low_outside | model, OFFSET1 -37.5 mV, unit 0 of Cs1 394 fF | one test | 30/19/41, fail |
| high_outside | model, OFFSET1 +37.5 mV, unit 0 of Cs1 394 fF | one test | 34/23/45, fail |
| window_edges | scripted | eight tests: all counts on their lower edges, all on their upper edges, then each count one step outside either edge | as scripted |

Note that the model cannot move count_short out of its window alone. With short high the input is not sampled, so an offset moves all three counts together and a larger unit 0 of Cs1 spreads the tie counts about count_short. The window_edges case covers that window. Its scripted source places the ones at the start of each counted block and drives dout high in every cycle that must not be counted, so that a count window that is shifted or one cycle too long changes the count. The model's seeds are fixed per case (1 to 8).

The controller's start-up behaviour with test_start already high is taken as a rising edge, because the pin can be held high by the tester through reset. The bench expects a test to run in that case.

## Reset test

The reset test drives every input of the controller from time zero, with rst_n low, test_start low and the model on dout. It samples all 27 output bits at 1 ns, then 10 ns after every clock edge, through 8 reset cycles, 4 idle cycles and a test of 260 cycles, and it prints each bit the first time that it is unknown. `unknown_outputs` is the number of such bits. rst_n is driven low from an initial block, because a declaration initialiser is applied before the flops wait on their reset and leaves the controller unknown until the first clock edge (doc/notes/reset-at-time-zero.md).

## Results

The run of this commit gave `failures = 0` over 133819 checks and `unknown_outputs = 0` over 545 samples (`signoff sim signoff/mimcapdelta.toml logic --corner tt`), on the RTL and on the model with its typical parameters from the model bench.

The planted fault `tests/faults/testctl_window_lower_edge.patch` compares the lower window bounds with `>` in place of `>=`. On a patched copy the bench gave `failures = 1` (window_edges, run 1, pass low with counts 29/21/37), and the row logic_bench was missed.

The bench was also run once, outside CI, on 16 copies of the controller with one change each. Every copy gave failures.

| change | failures |
| --- | --- |
| 63 counted cycles | 135 |
| 7 reset cycles | 138 |
| 9 reset cycles | 113 |
| tie_n and tie_p swapped | 48 |
| lower bound of count_short compared with `>` | 1 |
| LOW_MAX of 28 | 1 |
| HIGH_MIN of 36 | 1 |
| upper bound of count_high compared with `<` | 1 |
| short released after the first step | 28 |
| rising edge ignored while a test runs | 12 |
| synchroniser reset to ones | 7 |
| pass kept at a new test_start | 4 |
| counts kept at a new test_start | 28 |
| tie_p kept high after the last step | 18 |
| pass judged without count_high | 3 |
| done cleared one cycle after it rises | 18 |

A controller without a reset on pass gave `unknown_outputs = 1` in the reset test.
