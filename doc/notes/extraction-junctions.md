# Junctions of merged devices in the extraction

## What failed

The benches simulate integrator 1 and OTA 1 from a flat extraction in which the fingers of each device are merged back into one instance with M (`ext2spice merge conservative`), so that a bench loads as many PSP devices as the schematic. Magic writes such an instance with the AD, AS, PD and PS of one finger, and the kit's model multiplies them by M. The fingers of a row do not all have the same diffusion, because the end fingers have a wider outer column than the inner ones, so the junction totals of a net depended on which finger Magic happened to take. In the chopper the difference fell on one side only, and the chopper outputs, which the layout draws alike, were simulated with unequal junctions:

| net | device | area, merged (um2) | area, drawn (um2) | perimeter, merged (um) | perimeter, drawn (um) |
|---|---|---|---|---|---|
| oinp | NMOS | 3.040 | 3.340 | 22.08 | 24.68 |
| oinn | NMOS | 4.240 | 3.340 | 32.48 | 24.68 |
| oinp, oinn | PMOS | 4.256 | 4.676 | 28.48 | 31.88 |
| y1p, y1n | NMOS | 4.546 | 3.646 | 34.96 | 27.16 |
| y1p | PMOS | 4.766 | 5.186 | 32.16 | 35.56 |
| y1n | PMOS | 6.446 | 5.186 | 45.76 | 35.56 |

"Drawn" is the total of the unmerged extraction of the same cell (`ext2spice merge none`), in which every finger carries its own diffusion. At zero bias, with the kit's typical bottom and sidewall capacitance per area and length, oinn carried about 1.4 fF more junction capacitance than oinp, and y1n about 1.9 fF more than y1p. That is several times the 0.28 fF of clock coupling difference that was left at the chopper outputs after the choppers were drawn in two rows (note "Chopper charge injection in the drawn integrator"). OTA 1's own current sources had the same error on vdd and vss (3.04 um2 against 3.64 um2 of PMOS on vdd, 2.28 um2 against 2.88 um2 of NMOS on vss), which does no harm there. Every other net of both cells already matched.

## Fix

layout/extract.tcl now writes the flat extraction twice, merged (`CELL_merged.spice`) and per finger (`CELL_unmerged.spice`). `scripts/junctions.py fit` gives each merged device the sum of its fingers' AD, AS, PD and PS divided by M and writes the result as `CELL_extracted.spice`, which the benches simulate. A finger belongs to the merged device with the same model, gate, bulk, W, L and pair of diffusion nets. Magic writes some fingers with drain and source swapped against the merged instance, so the script takes each finger's drain-side values to the side that lies on the merged device's drain net. The script fails if a merged device finds no fingers, if the finger count differs from M, or if a finger is left over.

`scripts/junctions.py check` then sums area and perimeter on every net for each device model, on both diffusion sides, in the built netlist and in the unmerged one, and `make layout-views` fails if any total differs by more than 1e-5 of itself. The capacitor lines are not touched. The unit test (tests/test_junctions.py) runs both steps on a small case with a known answer, in which one finger is written swapped.

After the fix, every per-net total of both cells equals the unmerged extraction, so the chopper outputs have 3.340 um2 of NMOS and 4.676 um2 of PMOS junction on each side, and y1p and y1n 3.646 um2 and 5.186 um2. `make layout` still ends with zero DRC errors and a unique LVS match for both cells. The LVS netlist is now always written per finger (it used to be merged for the top cell), because netgen merges parallel devices itself.

The offset row was run again on this extraction with the drift over 64 cycles. Its figures are in the note "Residual offset of the chopped first integrator".
