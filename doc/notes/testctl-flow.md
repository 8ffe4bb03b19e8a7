# Test controller through the OpenROAD flow

The self-test controller (`rtl/testctl.sv`) is taken through the stock OpenROAD-flow-scripts of the ihp-sg13g2 platform by one Tcl script, `flow/run.tcl`. It runs synthesis (Yosys with read_slang), floorplan, placement, clock tree, routing, density fill, the final reports and the kit's minimal KLayout DRC, all on one thread. It then extracts the routed wires with OpenRCX and times the design at the slow and the fast corner of the kit's Liberty, one corner loaded at a time, with a 5% derate early and late. The flow settings are in `flow/config.mk` and the constraints, each with its reason, in `flow/testctl.sdc`.

## Running it

You run the flow with `make flow`, which works in `build/flow` unless you give `FLOW_WORK`. The sign-off runs the same script as the command bench `flow`, in its own run folder, and you can run that bench alone with `signoff sim signoff/mimcapdelta.toml flow --corner tt`. The script needs `FLOW_HOME` and `PDK_ROOT`, and it clears the controller's previous results in its work folder before it starts.

The script ends with three figures. `setup_slack_ns` and `hold_slack_ns` are the worst over both corners, and `violations` adds up the detailed router's last count, the antenna violations after repair, the slew, capacitance, fanout, setup and hold counts of the final report, every marker of the kit's DRC, and the slew, capacitance and fanout violations found at each corner. No DRC rule is left out of the count, and the script prints the count of every rule that fired. It stops with a non-zero exit when a flow step fails, when a report or a line it reads is missing, or when `check_setup` finds an unconstrained endpoint, a port without a delay or a loop.

The two corners are the kit's `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C`. The kit's extraction rules hold only the nominal corner, so the extracted resistance and capacitance are scaled by 1.1 at the slow corner and 0.9 at the fast one.

## Fill

The kit's DRC judges the density of Activ, GatPoly and every metal over the whole block, so the block is filled before the DRC. The metals are filled by the flow's density fill step (`USE_FILL`) with the platform's rules (`FILL_CONFIG`, the platform's `fill.json`). The stock step fills the core area only, and `flow/fill.tcl`, which the flow sources ahead of it, makes the same call cover the die. Activ and GatPoly are filled afterwards on the final GDS by the kit's own generator (the KLayout macro `sg13g2_filler_ActGatP`), which `flow/fill_active.py` runs in a hidden KLayout view on one thread. The generator fills only inside an EdgeSeal ring, so the script draws a ring just outside the die, runs the macro unchanged from the kit, and deletes the ring before it writes the GDS. The filled GDS replaces `6_final.gds`, and the DRC reads it.

The die is 231 um square, against 146 um before the fill. The core is the same, and the margin around it is 60 um (`CORE_MARGIN`) instead of the platform's 17.5 um. The platform's Metal1 fill is 2 um wide and keeps 1 um from other metal, so it does not fit between the rails of the rows, and only the margin can lift Metal1 to 35%. The densities below are drawing and fill together over the die, as `flow/fill_active.py` printed them in the run `make flow FLOW_WORK=/tmp/runs-fill/final`.

| layer | density (%) | rule (%) |
|---|---|---|
| Activ | 40.5 | 35 to 55 |
| GatPoly | 25.2 | at least 15 |
| Metal1 | 40.4 | 35 to 60 |
| Metal2 | 37.8 | 35 to 60 |
| Metal3 | 40.0 | 35 to 60 |
| Metal4 | 44.6 | 35 to 60 |
| Metal5 | 45.1 | 35 to 60 |
| TopMetal1 | 38.4 | 25 to 70 |
| TopMetal2 | 38.5 | 25 to 70 |

The 800 um window rules (25% to 65% for Activ, 25% to 75% for the metals) see the whole block in one window, and they reported no marker either.

## Results

The figures below come from the routed and filled layout with OpenRCX parasitics, in the run `make flow FLOW_WORK=/tmp/runs-fill/final`. The command bench (`signoff sim signoff/mimcapdelta.toml flow --corner tt --out /tmp/runs-fill/bench`) gave the same three figures.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 8.026 | 9.182 | 8.026 |
| hold slack (ns) | 0.551 | 0.193 | 0.193 |
| violations | | | 0 |

The kit's minimal DRC reported no marker on any of its 78 rules, the density rules included. The worst setup slack belongs to the 10 ns bound on the asynchronous pins (rst_n into the reset pins), and it is 0.14 ns less than before the fill because rst_n now enters at a die edge 42.5 um further from the core. The register-to-register paths have about 1950 ns of slack, and at the fast corner the controls reach their ports 0.4 ns after the clock edge against the 15 ns they are given. The worst hold slack is a count register's path back to its own input at the fast corner. At the same corner dout has 15 ns of hold slack, which is its whole minimum input delay less the clock tree's 0.2 ns. The cells take 4826 um^2 at 40% utilization of the core, with 41 flip-flops.

The whole script took 101 s on this machine (`make flow`, one thread, while other runs shared the cores). The ORFS steps take almost all of it. The metal fill takes under a second, the Activ and GatPoly fill about 4 s, the DRC about 5 s, and each corner's timing about a second.

The filled GDS of the run `make flow FLOW_WORK=/tmp/runs-fill/try1`, made by the same flow, was also checked once by hand with the platform's maximal deck (`sg13g2_maximal.lydrc`, one thread, 85 s), which holds the fill rules of every layer (fill width, space and distance to drawn shapes). It reported no marker. The script does not run that deck.

## Clock generator delay

dout changes only after the comparator strobe that p1 starts, so the delay from clk to p1 sets dout's minimum input delay. It was measured on a copy of the clock generator's testbench (`benches/cells/clkgen_tb.sp`) with one added measurement, the delay from the 50% crossing of clk rising to that of p1 rising over cycles 3 to 18, at the project's transient settings. The figures are from the schematic.

| crossing | clk to p1 (ns) |
|---|---|
| ff, 1.32 V, 0 C | 16.6 |
| ff, 1.32 V, 70 C | 20.2 |
| tt, 1.2 V, 27 C | 24.3 |
| ss, 1.08 V, 0 C | 33.8 |
| ss, 1.08 V, 70 C | 40.4 |

These figures belong to the clock generator before it was redrawn. The SDC took 15 ns from them, which lay above the least clk-to-dout delay of 14.31 ns that the modulator bench later measured at fast_hot. The bounds now come from the modulator bench and from a clk to p1 delay of 8.53 ns measured on the present clock generator (note "Delay bounds of the test controller's modulator pins"), and with them the flow gives 4.013 ns of setup slack and 0.195 ns of hold slack. The table of Results above is that of the earlier bounds.

## Failures met

**Synchroniser input left unconstrained.** The first SDC bounded test_start and rst_n with `set_max_delay -ignore_clock_latency` alone. OpenSTA starts no path at a port that has no input delay, so the D pin of the synchroniser's first flop was unconstrained and the bound on test_start was never checked, while the slack still looked clean. Both pins now have an input delay of 0 on clk, which only gives the bound a start, and the script refuses any warning of `check_setup`.

**Density rules of the kit's DRC.** Without fill, the kit's minimal DRC reported 15 markers on the 146 um block, one for every global density or coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), and the script once left these rules out of the count. The unfilled GDS of the run `make flow FLOW_WORK=/tmp/runs-fill/base`, measured in KLayout, held 16.2% Activ, 11.2% GatPoly, 14.8% Metal1 and under 5% on Metal2 to Metal5. The stock fill step fills the core alone, where the rows leave no room for Metal1 fill. The platform's fill over the whole die of that run's routed block (density_fill by hand) still left Metal1 at 27% and Metal2 at 24%, because the rails of the rows run out to the power ring through the 17.5 um margin and the core takes over half of the die. The fix is the fill described above, over a die with a 60 um margin, and every marker now counts.

**Fill lost by a second make call.** The DRC runs in a second `make` call, after the Activ and GatPoly fill. The merge target of the flow has a phony prerequisite (`check-klayout`), so a plain `make drc` streams the GDS again and drops that fill. On a copy of the final run (`/tmp/runs-fill/ocheck`) it did so, and the DRC reported AFil.g/g1, AFil.g2/g3 and GFil.g. The script marks the merged and the final GDS as old (`make -o`), so that only the DRC runs.

**Kit fill macro without a view.** The kit's fill macro reads the layout of the current view, and `klayout -zz` opens none, so the first fill script stopped for want of a main window. KLayout runs with `-z` on Qt's offscreen platform instead.

## Not covered

The flow runs no LVS, because the platform's `make lvs` fails as installed. The metal fill reaches the die edge, because the platform's rules keep no distance to the outline, so at chip level the space between this block's fill and its neighbours' shapes has to be checked again. Whether OpenRCX counts the coupling of the fill in the corner timing was not checked. The corners' parasitics are the nominal extraction scaled by 10%, not rules of their own.
