# Layout of integrator 1

Integrator 1 is drawn in Magic by the Tcl scripts in this folder, and OTA 1 is its own cell inside it. You build, check and extract both with:

```
make layout
```

`make layout-views` only draws and extracts, with the junction check of the simulation netlists (every build runs it), and `make layout` adds Magic's DRC count and netgen's LVS, and fails on any error. Every output goes to `build/layout`, or to the folder that you give with `LAYOUT_OUT=...`, but the benches read `build/layout`. `make layout-png` also redraws `doc/integrator1_layout.png` from the GDS of the top cell. The sign-off of the drawn block is signoff/integrator1.toml, and every bench of signoff/mimcapdelta.toml simulates the extraction of both cells.

| file | content |
|---|---|
| devices.tcl | painting primitives, the MOS finger row, the MIM unit and the row and channel cell |
| ota.tcl | device rows, tracks and capacitors of OTA 1 |
| integrator1.tcl | switch cell, capacitor array with its dummy ring, and the top cell |
| draw.tcl | draws and saves every cell, runs the full DRC deck and writes the area and the GDS |
| extract.tcl | extracts every cell, once for LVS and twice flat with capacitance for simulation, merged and per finger |
| lvs.tcl, lvs_setup.tcl | netgen LVS of one cell, with the kit's setup and the dummy units dropped |
| check.tcl | fails unless every cell has zero DRC errors and a unique LVS match without property errors |

## Outputs

| file in build/layout | content |
|---|---|
| CELL.mag, integrator1.gds | the drawn cells |
| CELL.drc | DRC errors by rule, with their areas, and the total |
| CELL_lvs.spice, CELL_lvs.out | netlist extracted for LVS and netgen's report |
| CELL_merged.spice, CELL_unmerged.spice | flat netlists with the extracted capacitance and no resistance, nets of subcells named as x1_n, with each device's fingers merged into one instance with m, and with one instance a finger |
| CELL_extracted.spice | the merged netlist with the junctions of each device's fingers (scripts/junctions.py); the benches simulate it |
| integrator1_wires.inc | the integrator's wiring outside OTA 1 for the benches that build its p2 network from parts (scripts/network_wires.py, doc/notes/integrator1-wiring.md) |
| area.txt, summary.txt | cell sizes, and the DRC and LVS verdict |

## How a cell is drawn

Each cell of transistors is an NMOS row, a channel of horizontal m4 tracks (one per net, 0.5 um apart, with an empty slot where the track list has a "-") and a PMOS row in one n-well. Inside a device the diffusion columns of each net are joined by an m2 bar and the gates by a poly and m1 bar. Each net of a device rises on its own m3 riser to its track. Risers sit on a 1 um grid, and the PMOS grid is offset by half a pitch, so that risers from the two rows never meet. Tap rails run along the outer side of each row. Each track runs from its left end, the cell's pin, to its last riser.

MIM units have their bottom plate on Metal5. The top plate is taken up to TopMetal2 and down again to a Metal5 island beside the unit, because Magic flags any TopMetal1 strap next to a MIM as unrelated metal (doc/notes/magic-mim-top-plate.md). Each plate drops to its track on a Metal5 strip.

Note that `load` reads a cell that an earlier run saved, so draw.tcl deletes the old .mag files first. Extraction runs in its own Magic session (doc/notes/magic-extraction-session.md). Magic runs without address randomisation (`setarch -R`), because it orders the extracted devices and capacitors by address, and a netlist in another order gave the benches other round-off (note "Extraction order and a planted case that flipped").

The fingers of a device are merged back into one instance in the simulation netlist (`ext2spice merge conservative`), because one PSP instance per finger would load 219 devices in place of the schematic's 92, a third more devices in a whole-modulator run, whose device loading is about 90% of its time. Magic writes a merged instance with one finger's junction areas and perimeters, which the model multiplies by m, so `make layout-views` replaces them by the mean of the fingers' values from the unmerged extraction and fails unless the junction totals of every net then equal the unmerged ones (note "Junctions of merged devices in the extraction"). signoff takes that netlist through the `extracted` key, and its pex check matches it against the schematic and against the capacitance of signoff's own extraction.
