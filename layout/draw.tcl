# Draw and check the integrator 1 cells in Magic

set source_dir [file dirname [file normalize [info script]]]
set out [file normalize $env(LAYOUT_OUT)]
set cells {ota integrator1}

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

if {[catch {
    source $source_dir/devices.tcl
    source $source_dir/ota.tcl
    source $source_dir/integrator1.tcl
    file mkdir $out
    cd $out

    # start from empty cells, since load would read an earlier run
    foreach file [glob -nocomplain $out/*.mag $out/*.ext] {
        file delete $file
    }

    # draw and save every cell
    puts "layout: drawing ota"
    ota::draw
    save ota
    puts "layout: drawing integrator1"
    integrator1::draw
    save integrator1
    writeall force

    # check every cell with the full rule deck
    drc style drc(full)
    foreach cell $cells {
        load $cell
        select top cell
        drc check
        drc catchup
        set report [open $out/$cell.drc w]
        set total 0
        foreach {rule boxes} [drc listall why] {
            puts $report "[llength $boxes] $rule"
            foreach area $boxes {puts $report "    $area"}
            incr total [llength $boxes]
        }
        puts $report "total $total"
        close $report
        puts "layout: $cell DRC errors $total"
    }

    # area and GDS of the top cell
    load integrator1
    select top cell
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set report [open $out/area.txt w]
    puts $report [format "integrator1 %.2f um x %.2f um = %.4f mm2" $width $height \
        [expr {$width * $height * 1e-6}]]
    load ota
    select top cell
    set bbox [box values]
    puts $report [format "ota %.2f um x %.2f um = %.4f mm2" \
        [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
        [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1]) * 1e-6}]]
    close $report
    load integrator1
    gds write $out/integrator1.gds
} message]} {
    fail $message
}
exit 0
