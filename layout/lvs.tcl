# LVS of one drawn cell against its schematic in netgen

set source_dir [file dirname [file normalize [info script]]]
set out [file normalize $env(LAYOUT_OUT)]
set cells $env(CELL_NETLISTS)
set cell $env(LVS_CELL)

puts "lvs: $cell"
set layout [readnet spice $out/${cell}_lvs.spice]
if {$cell eq "ota"} {
    set schematic [readnet spice $cells/ota.spice]
} else {
    # integrator 1 over its leaf cells
    set schematic [readnet spice $cells/tgate.spice]
    foreach leaf {dacsw chopper ota} {
        readnet spice $cells/$leaf.spice $schematic
    }
    readnet spice $env(INTEGRATOR_NETLIST) $schematic
}
lvs "$layout $cell" "$schematic $cell" $source_dir/lvs_setup.tcl $out/${cell}_lvs.out
quit
