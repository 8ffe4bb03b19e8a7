# Extract the integrator 1 cells in Magic

set out [file normalize $env(LAYOUT_OUT)]

# Name the nets of flattened subcells as signoff's extraction does (x1/n becomes
# x1_n), which ngspice reads as plain node names, and drop the capacitors of zero
# value that cthresh 0 writes.
proc tidy_netlist {path} {
    set in [open $path r]
    set lines [split [read $in] "\n"]
    close $in
    set kept {}
    foreach line $lines {
        if {[regexp {^C\S+ \S+ \S+ 0$} $line]} {
            continue
        }
        lappend kept [string map {/ _} $line]
    }
    set outfile [open $path w]
    puts -nonewline $outfile [join $kept "\n"]
    close $outfile
}

if {[catch {
    cd $out
    foreach cell {ota integrator1} {
        load $cell
        extract path $out
        extract all

        # devices only for LVS
        ext2spice lvs
        ext2spice merge none
        ext2spice -o $out/${cell}_lvs.spice

        # flat, with every capacitance, for simulation; the fingers of a device are
        # merged back into one instance with m, so that a simulation loads as many
        # PSP devices as the schematic does rather than one per finger
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice merge conservative
        ext2spice -o $out/${cell}_merged.spice
        tidy_netlist $out/${cell}_merged.spice

        # The merged netlist carries one finger's junctions times m, so the same
        # extraction is also written per finger, and scripts/junctions.py takes the
        # junctions of each merged device from its fingers.
        ext2spice merge none
        ext2spice -o $out/${cell}_unmerged.spice
        tidy_netlist $out/${cell}_unmerged.spice
        puts "layout: $cell extracted"
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
