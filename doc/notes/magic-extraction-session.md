# Extraction in a session of its own

When the draw script extracted OTA 1 in the same Magic session that had drawn it and run DRC, ext2spice wrote every MIM capacitor twice. The .ext file held four capacitors and the netlist eight, so netgen merged each pair in parallel and reported property errors (128 um2 against 64 um2 of area). ext2spice on the same .ext file in a fresh session writes each capacitor once.

Extraction therefore runs in its own session (layout/extract.tcl), after layout/draw.tcl has saved the cells.

A related trap: Magic's `load` reads a cell of that name from the working folder if an earlier run saved one, and the new drawing is painted over the old. The draw script deletes the old .mag and .ext files before it draws.
