# Drawn choppers behind the schematic

## Failure

After the chopper schematic went from two to eight fingers a device, `make layout` still drew integrator 1 with zero DRC errors, and netgen still reported a unique match of 71 devices and 55 nets, but with property errors on all 16 chopper devices of the two choppers: w 2 um drawn against 8 um for every NMOS, and 2.8 um against 11.2 um for every PMOS. The layout check failed on them (`integrator1 LVS: match with property errors`).

## Cause

The switch cell's finger lists were written by hand for the two-finger chopper. Netgen merges parallel fingers before it compares, so a device with fewer fingers of the right finger width has the right topology and only its summed width is wrong. Only the property check sees it.

## Fix

The chopper rows are now built from the finger count (eight a device, 32 fingers a row), with the finger widths of the schematic. The rows go round the chopper's ring of nets forward and then backward, so every switch is centred on its row. Both cells are again DRC clean and match uniquely with no property errors. Note that a change of W, L or finger count in any cell of integrator 1 needs the same change in layout/integrator1.tcl or layout/ota.tcl, and `make layout` shows whether it was made.
