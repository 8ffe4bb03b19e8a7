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

    # write the size of every cell, the top cell first
    set report [open $out/area.txt w]
    foreach cell {integrator1 caparray switches ota} {
        load $cell
        select top cell
        lassign [box values] x0 y0 x1 y1
        puts $report [format "%s %.2f um x %.2f um = %.4f mm2" $cell \
            [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0) * 1e-6}]]
    }
    close $report

    # write the GDS of the top cell
    load integrator1
    gds write $out/integrator1.gds
} message]} {
    fail $message
}
exit 0
