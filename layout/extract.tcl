# Extract the integrator 1 cells in Magic

set out [file normalize $env(LAYOUT_OUT)]

if {[catch {
    cd $out
    foreach cell {ota integrator1} {
        load $cell
        extract path $out
        extract all

        # devices only for LVS, then capacitance to substrate for simulation
        ext2spice lvs
        ext2spice -o $out/${cell}_lvs.spice
        ext2spice cthresh 0
        ext2spice -o $out/${cell}_extracted.spice
        puts "layout: $cell extracted"
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
