# Test controller through the OpenROAD flow

The self-test controller (`rtl/testctl.sv`) is taken through the stock OpenROAD-flow-scripts of the ihp-sg13g2 platform by one Tcl script, `flow/run.tcl`. It runs synthesis (Yosys with read_slang), floorplan, placement, clock tree, routing, the final reports and the kit's minimal KLayout DRC, all on one thread. It then extracts the routed wires with OpenRCX and times the design at the slow and the fast corner of the kit's Liberty, one corner loaded at a time, with a 5% derate early and late. The flow settings are in `flow/config.mk` and the constraints, each with its reason, in `flow/testctl.sdc`.

## Running it

You run the flow with `make flow`, which works in `build/flow` unless you give `FLOW_WORK`. The sign-off runs the same script as the command bench `flow`, in its own run folder, and you can run that bench alone with `signoff sim signoff/mimcapdelta.toml flow --corner tt`. The script needs `FLOW_HOME` and `PDK_ROOT`, and it clears the controller's previous results in its work folder before it starts.

The script ends with three figures. `setup_slack_ns` and `hold_slack_ns` are the worst over both corners, and `violations` adds up the detailed router's last count, the antenna violations after repair, the slew, capacitance, fanout, setup and hold counts of the final report, the KLayout DRC markers, and the slew, capacitance and fanout violations found at each corner. It stops with a non-zero exit when a flow step fails, when a report or a line it reads is missing, or when `check_setup` finds an unconstrained endpoint, a port without a delay or a loop.

The two corners are the kit's `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`. The kit's extraction rules hold only the nominal corner, so the extracted resistance and capacitance are scaled by 1.1 at the slow corner and 0.9 at the fast one.

## Results

The figures below come from the routed layout with OpenRCX parasitics, in the run `make flow FLOW_WORK=/tmp/runs-flow/make` at the commit that added the flow. The command bench gave the same three figures.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 8.164 | 9.236 | 8.164 |
| hold slack (ns) | 0.549 | 0.193 | 0.193 |
| violations | | | 0 |

The worst setup slack belongs to the 10 ns bound on the asynchronous pins (rst_n into the reset pins). The register-to-register paths have about 1950 ns of slack, and at the fast corner the controls reach their ports 0.4 ns after the clock edge against the 15 ns they are given. The worst hold slack is a count register's path back to its own input at the fast corner. At the same corner dout has 15 ns of hold slack, which is its whole minimum input delay less the clock tree's 0.2 ns. The layout takes 4835 um^2 at 41% utilization, with 41 flip-flops.

The whole script took 98 s on this machine (`make flow`, one thread, while other runs shared the cores). The ORFS steps and the DRC take almost all of it, and each corner's timing takes about a second.

## Clock generator delay

dout changes only after the comparator strobe that p1 starts, so the delay from clk to p1 sets dout's minimum input delay. It was measured on a copy of the clock generator's testbench (`benches/cells/clkgen_tb.sp`) with one added measurement, the delay from the 50% crossing of clk rising to that of p1 rising over cycles 3 to 18, at the project's transient settings. The figures are from the schematic.

| crossing | clk to p1 (ns) |
|---|---|
| ff, 1.32 V, 0 C | 16.6 |
| ff, 1.32 V, 70 C | 20.2 |
| tt, 1.2 V, 27 C | 24.3 |
| ss, 1.08 V, 0 C | 33.8 |
| ss, 1.08 V, 70 C | 40.4 |

The SDC takes 15 ns, below the fastest crossing, as dout's minimum input delay and as the time by which the controls must settle. The maximum input delay of 100 ns is an allowance for the comparator's decision and was not measured.

## Failures met

**Synchroniser input left unconstrained.** The first SDC bounded test_start and rst_n with `set_max_delay -ignore_clock_latency` alone. OpenSTA starts no path at a port that has no input delay, so the D pin of the synchroniser's first flop was unconstrained and the bound on test_start was never checked, while the slack still looked clean. Both pins now have an input delay of 0 on clk, which only gives the bound a start, and the script refuses any warning of `check_setup`.

**Density rules of the kit's DRC.** The kit's minimal DRC reports 15 markers on the block. Every one is a global density or coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), because a 146 um block without fill cannot meet densities that are judged over the whole chip after its fill. The script leaves these rules out of the count and prints their names on every run. Every other rule of the deck is counted, and none fired.

## Not covered

The flow runs no LVS, because the platform's `make lvs` fails as installed. It inserts no metal fill, and the density rules above are left to the chip. The corners' parasitics are the nominal extraction scaled by 10%, not rules of their own.
