# Verdict on the DRC and LVS reports of the drawn cells

set out [lindex $argv 0]
set failed 0

proc read_file {path} {
    if {![file exists $path]} {return ""}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

foreach cell {ota integrator1} {
    # DRC: the report must end with its total
    set text [read_file $out/$cell.drc]
    if {![regexp {total (\d+)\s*$} $text -> total]} {
        puts "$cell DRC: no report"
        set failed 1
    } elseif {$total != 0} {
        puts "$cell DRC: $total errors"
        set failed 1
    } else {
        puts "$cell DRC: clean"
    }

    # LVS: a unique match without property errors
    set text [read_file $out/${cell}_lvs.out]
    if {$text eq ""} {
        puts "$cell LVS: no report"
        set failed 1
    } elseif {![string match "*Final result: Circuits match uniquely.*" $text]} {
        puts "$cell LVS: no match"
        set failed 1
    } elseif {[string match "*Property errors were found*" $text]} {
        puts "$cell LVS: match with property errors"
        set failed 1
    } else {
        puts "$cell LVS: match"
    }
}
exit $failed
