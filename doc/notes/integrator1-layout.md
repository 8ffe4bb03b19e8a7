# Integrator 1 layout

Integrator 1 is drawn in Magic from the scripts in layout/ (layout/README.md explains how they draw). The top cell integrator1 stacks three subcells on a common left edge: the capacitor array at the bottom, the switch cell above it and OTA 1 on top, so that the choppers and switches sit between the array and the OTA. One vertical m3 column per net runs left of the subcells, and every subcell pin reaches its column on an m4 stub. The top cell's pins are labels at the foot of the columns.

## Floorplan

| cell | size | content |
|---|---|---|
| caparray | 190.6 um x 184.7 um | 48 units of 12.86 um x 12.86 um (250 fF) in an 8 x 6 block, inside a ring of 32 dummy units, rows in pairs around four m4 channels of 1.5 um track pitch |
| switches | 105.2 um x 39.9 um | the 12 transmission gates, 6 DAC switches and 2 choppers, 176 fingers in one NMOS and one PMOS row of 88 each |
| ota | 94.2 um x 34.9 um | OTA 1, 43 fingers in two rows, and its four 8 um x 8 um MIM capacitors beside them |
| integrator1 | 225.8 um x 265.4 um | 0.0599 mm2 |

The switch cell grew from 73.2 um to 105.2 um when the choppers went from two to eight fingers a device, but it is still narrower than the array. The array and the switch cell then grew in height when their wiring was redrawn for the virtual grounds' sake (doc/notes/integrator1-wiring.md): the channels mirror the two sides about a vss track at a 1.5 um pitch, and the switch cell and the top cell's columns leave an empty slot on either side of each signal net.

The array block reads as follows, with the top row first. S is a unit of Cs1 and I a unit of Cint1, p and n give the side, and S0 is unit 0 (b0p, b0n), which the self-test ties on its own.

```
 In  Ip  In  Ip  In  Ip  In  Ip
 Ip  In  Ip  In  Ip  In  Ip  In
 In  Ip  Sn  Sp  Sn  Sp  In  Ip
 Ip  In S0p  Sn  Sp S0n  Ip  In
 In  Ip  In  Ip  In  Ip  In  Ip
 Ip  In  Ip  In  Ip  In  Ip  In
```

Cs1 takes the centre 4 x 2 block and Cint1 the rest, each side on a checkerboard. Every set is unchanged by a half turn about the block centre, so the centroids of Cs1p, Cs1n, Cint1p and Cint1n all fall on it, and the two sides mirror about the vertical axis. Each dummy unit has both plates tied together and to vss.

In OTA 1 the input pair is one row of four fingers on shared tail sources in the order M1 M2 M2 M1. The CMFB sinks M9 and M10 are split into two fingers each in the same order on shared vss sources, and the PMOS sources M3 and M4 are one row of eight fingers in the order M3 M3 M4 M4 M4 M4 M3 M3. In the switch cell the p side is placed to the left and the n side in mirror order to the right, each n side device with its columns reversed. The two choppers and the two switches between b0p and b0n (tie and zro0) sit in the centre, input chopper left and output chopper right. Read from the device positions in switches.ext of the same run, every n side finger lies within 1.8 um of the mirror image of its p side finger about the row centre, and the offset comes from the 1 um riser grid.

Each chopper device has eight fingers, as in the schematic (NMOS 1.0 um and PMOS 1.4 um a finger), so a chopper is 32 NMOS and 32 PMOS fingers. Since the offset found on the extraction, they lie in two rows of 16 on shared diffusion for each type, the second row starting from the other side's net, so that both OTA inputs get the same end columns (doc/notes/chopper-injection.md). In each row the four switches go round their ring of nets (oinp, vgp, oinn, vgn for the input chopper) forward for the first 8 fingers and backward for the last 8, so that each switch has two fingers on either side of the row centre.

## Results

These figures come from `make layout-png`, which runs `make layout` first (Magic 8.3.629 with the kit's full DRC style, netgen 1.5.321 with the kit's setup), on commit 88904cf, which redrew the wiring, and were the same on the commit that added the eight-finger choppers. They are from the drawn and extracted layout, checked against the netlists that `make all` writes from the current schematics.

| cell | DRC errors | LVS against | LVS result |
|---|---|---|---|
| ota | 0 | build/cells/ota.spice | circuits match uniquely, 32 devices and 29 nets after merging, no property errors |
| integrator1 | 0 | spice/integrator1.spice with the tgate, dacsw, chopper and ota netlists | circuits match uniquely, 71 devices and 55 nets after merging, no property errors |

`make layout` runs these steps, each of which writes into `build/layout` (or `LAYOUT_OUT`):

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/draw.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
python3 -m scripts.junctions fit build/layout/CELL_merged.spice build/layout/CELL_unmerged.spice build/layout/CELL_extracted.spice
python3 -m scripts.junctions check build/layout/CELL_extracted.spice build/layout/CELL_unmerged.spice
LVS_CELL=ota netgen -batch source layout/lvs.tcl
LVS_CELL=integrator1 netgen -batch source layout/lvs.tcl
tclsh layout/check.tcl build/layout
```

The junction steps run for both cells, as the note "Junctions of merged devices in the extraction" describes. The target fails unless both cells are DRC clean and match and the junction totals of every net agree. `area.txt` gives the size of every cell in the table above. The two-finger choppers of the first cut still matched in topology after the schematic went to eight fingers, and only the property check caught them, as the note "Drawn choppers behind the schematic" describes. In the LVS of the top cell, netgen flattens the schematic's tgate, dacsw and chopper instances and the layout's switch and array cells, and compares OTA 1 as a cell of its own. The schematic's cparasitic wire loads are dropped, because the kit's netgen setup ignores that class, so the drawn block is compared without them. The dummy units are a cell of their own (dummycap), which layout/lvs_setup.tcl tells netgen to ignore, because the schematic has no dummies. The 48 units merge in parallel into the six capacitors of the schematic, and their areas agree.

The extracted netlists with capacitance (`ota_extracted.spice`, `integrator1_extracted.spice`, no resistance) are what every bench simulates since commit 88904cf: both cells have their `layout` and `extracted` keys in signoff/mimcapdelta.toml, and signoff/integrator1.toml (kind analog) runs the kit's KLayout DRC, signoff's LVS and its extraction check on them, with one row on the block alone (OTA 1's feedback factor in p2) and the planted layout fault tests/faults/cint1_unit_unconnected.patch, which its LVS catches.

## Not done yet

- The area is 0.0599 mm2 against about 0.03 mm2 in the plan. The array alone takes 0.035 mm2: the ring of dummies brings it to 80 units, each column is 6 um wider than a unit for the TopMetal2 detour of its top plate, and each pair of rows has a channel of 10.5 um or 19.5 um, wide for the virtual grounds' sake. The subcells are stacked rather than placed side by side.
- Routing is by the fixed row, riser and track pattern. The array's channels mirror the two sides, but the switch cell and the top cell do not, and their wire capacitances differ between the p and n nets by up to 16 fF (doc/notes/integrator1-wiring.md).
- No guard rings. The virtual grounds are shielded by vss tracks in the array only, and elsewhere kept apart by empty track slots.
- Density and antenna rules have not been run (signoff/integrator1.toml runs the kit's KLayout DRC without them).
