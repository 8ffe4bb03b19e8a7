# Drawing primitives for the integrator 1 layout

namespace eval lay {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # current mirror of the y axis: y' = origin + direction * y
    variable origin 0.0
    variable direction 1

    # set while sizing a device without drawing it
    variable dry 0
}

# Snap a coordinate to the 5 nm grid
proc lay::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint a rectangle in microns, mirrored in y when the row is flipped
proc lay::rect {layer x0 y0 x1 y1} {
    variable origin
    variable direction
    variable dry
    if {$dry} return
    set ya [expr {$origin + $direction * $y0}]
    set yb [expr {$origin + $direction * $y1}]
    set xa [snap [min $x0 $x1]]
    set xb [snap [max $x0 $x1]]
    set ylow [snap [min $ya $yb]]
    set yhigh [snap [max $ya $yb]]
    box values ${xa}um ${ylow}um ${xb}um ${yhigh}um
    paint $layer
}

# Paint a rectangle in absolute coordinates
proc lay::abs {layer x0 y0 x1 y1} {
    variable origin
    variable direction
    set saved [list $origin $direction]
    set origin 0.0
    set direction 1
    rect $layer $x0 $y0 $x1 $y1
    lassign $saved origin direction
}

# Map a row coordinate to an absolute one
proc lay::y {value} {
    variable origin
    variable direction
    return [snap [expr {$origin + $direction * $value}]]
}

# Place a port label on a rectangle in absolute coordinates
proc lay::pin {name layer x0 y0 x1 y1 index} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Via stacks centred on (x, y), absolute coordinates
# m1 to m2, with the pads each via needs on both metals
proc lay::via1 {x y} {
    abs via1 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    abs m1 [- $x 0.105] [- $y 0.145] [+ $x 0.105] [+ $y 0.145]
    abs m2 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
}

proc lay::via2 {x y} {
    abs via2 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    abs m2 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
    abs m3 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
}

proc lay::via3 {x y} {
    abs via3 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    abs m3 [- $x 0.1] [- $y 0.145] [+ $x 0.1] [+ $y 0.145]
    abs m4 [- $x 0.145] [- $y 0.13] [+ $x 0.145] [+ $y 0.13]
}

proc lay::via4 {x y} {
    abs via4 [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    abs m4 [- $x 0.145] [- $y 0.13] [+ $x 0.145] [+ $y 0.13]
    abs m5 [- $x 0.145] [- $y 0.145] [+ $x 0.145] [+ $y 0.145]
}

# Draw a MOS finger row, one net per diffusion column and per gate,
# returning its width, top, bottom and the bar of every net
proc lay::mos {type x0 l wf columns gates} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set pitch [+ $l 0.38]
    set nf [llength $gates]
    set right [+ $x0 0.30 [* $nf $pitch]]

    # order the column nets so that every net gets its own bar
    set column_nets {}
    foreach net $columns {
        if {[lsearch $column_nets $net] < 0} {lappend column_nets $net}
    }
    set gate_nets {}
    foreach net $gates {
        if {[lsearch $gate_nets $net] < 0} {lappend gate_nets $net}
    }
    if {[llength $gate_nets] > 2} {error "at most two gate nets in one device"}

    # bar centres from the bottom of the diffusion, 0.5 um apart
    set bars [dict create]
    set index 0
    foreach net $column_nets {
        dict set bars $net [+ 0.145 [* $index 0.5]]
        incr index
    }
    set strip_top [max [- $wf 0.02] [+ 0.145 [* [- $index 1] 0.5] 0.145]]
    set strip_bottom 0.0

    # diffusion and contacts
    rect $diff $x0 0 $right $wf
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [+ $x0 0.15 [* $i $pitch]]
        rect $contact [- $cx 0.08] 0.07 [+ $cx 0.08] [- $wf 0.07]
        rect m1 [- $cx 0.08] $strip_bottom [+ $cx 0.08] $strip_top
        set net [lindex $columns $i]
        set yc [dict get $bars $net]
        rect via1 [- $cx 0.1] [- $yc 0.1] [+ $cx 0.1] [+ $yc 0.1]
        rect m1 [- $cx 0.105] [- $yc 0.145] [+ $cx 0.105] [+ $yc 0.145]
        dict lappend spans $net $cx
    }

    # gates, top bar for the first gate net and bottom bar for the second
    set top [snap [max [+ $wf 0.07] [+ $strip_top 0.14]]]
    set bottom [snap [min -0.07 [- $strip_bottom 0.14]]]
    if {[llength $gate_nets] == 2} {
        # keep each bar clear of the other net's gate ends
        set top [max $top [+ $wf 0.36]]
        set bottom [min $bottom -0.36]
    }
    set result [dict create]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [+ $x0 0.15 [* $i $pitch] 0.19]
        set net [lindex $gates $i]
        if {$net eq [lindex $gate_nets 0]} {
            rect poly $gx -0.18 [+ $gx $l] [+ $top 0.30]
        } else {
            rect poly $gx [- $bottom 0.30] [+ $gx $l] [+ $wf 0.18]
        }
        dict lappend gate_spans $net [+ $gx [/ $l 2.0]]
    }
    foreach net $gate_nets side {top bottom} {
        if {$net eq ""} break
        set centres [dict get $gate_spans $net]
        set first [min {*}$centres]
        set last [max {*}$centres]
        if {$side eq "top"} {
            set p0 $top
            set p1 [+ $top 0.30]
            set c0 [+ $top 0.07]
            set c1 [+ $top 0.23]
            set m0 [+ $top 0.07]
            set m1y [+ $top 0.37]
        } else {
            set p0 [- $bottom 0.30]
            set p1 $bottom
            set c0 [- $bottom 0.23]
            set c1 [- $bottom 0.07]
            set m0 [- $bottom 0.37]
            set m1y [- $bottom 0.07]
        }
        rect poly [min [- $first 0.15] [- $first [/ $l 2.0]]] $p0 \
            [max [+ $last 0.15] [+ $last [/ $l 2.0]]] $p1
        rect pc [- $first 0.08] $c0 [+ $last 0.08] $c1
        rect m1 [- $first 0.16] $m0 [+ $last 0.16] $m1y
        dict set result $net [list m1 [/ [+ $m0 $m1y] 2.0] [- $first 0.16] [+ $last 0.16]]
    }

    # column bars on m2
    foreach net $column_nets {
        if {[dict exists $result $net]} {error "net $net on a gate and a column"}
        set xs [dict get $spans $net]
        set yc [dict get $bars $net]
        dict set result $net [list m2 $yc [- [min {*}$xs] 0.145] [+ [max {*}$xs] 0.145]]
    }
    return [list [- $right $x0] [+ $top 0.37] [- $bottom 0.37] $result]
}

# Size a device without drawing it
proc lay::mos_size {l wf columns gates} {
    variable dry
    set dry 1
    set size [mos n 0 $l $wf $columns $gates]
    set dry 0
    return [lrange $size 0 2]
}

# Draw a MIM unit, lower left at (x, y), returning its bottom plate and
# top plate island. The top plate goes over TopMetal2, because Magic
# flags a TopMetal1 strap beside a MIM as unrelated metal (MIM.e).
proc lay::mim {x y size {via_offset 0.69}} {
    set x1 [+ $x $size]
    set y1 [+ $y $size]
    abs m5 [- $x 0.6] [- $y 0.6] [+ $x1 0.6] [+ $y1 0.6]
    abs mimcap $x $y $x1 $y1
    abs mimcc [+ $x 0.2] [+ $y 0.2] [- $x1 0.2] [- $y1 0.2]
    abs m6 [+ $x 0.2] [+ $y 0.2] [- $x1 0.2] [- $y1 0.2]

    # top plate up to TopMetal2 and across to the island
    set xv [+ $x1 1.8]
    abs via6 [- $x1 2.5] [+ $y 0.5] [- $x1 0.5] [+ $y 2.5]
    abs m7 [- $x1 2.5] [+ $y 0.5] [+ $xv 2.0] [+ $y 2.5]
    abs via6 $xv [+ $y 0.5] [+ $xv 2.0] [+ $y 2.5]
    abs m6 [- $xv 0.2] [+ $y 0.3] [+ $xv 2.2] [+ $y 2.7]
    set xi [+ $xv $via_offset]
    abs via5 $xi [+ $y 1.19] [+ $xi 0.62] [+ $y 1.81]
    abs m5 [- $xi 0.19] [+ $y 1.0] [+ $xi 0.81] [+ $y 2.0]
    return [list [list [- $x 0.6] [- $y 0.6] [+ $x1 0.6] [+ $y1 0.6]] \
                [list [- $xi 0.19] [+ $y 1.0] [+ $xi 0.81] [+ $y 2.0]]]
}

# Join a Metal5 area to an m4 track with a vertical strip at x
proc lay::drop5 {x area ytrack} {
    lassign $area x0 y0 x1 y1
    if {$ytrack < $y0} {
        abs m5 [- $x 0.145] [- $ytrack 0.145] [+ $x 0.145] [+ $y0 0.3]
    } else {
        abs m5 [- $x 0.145] [- $y1 0.3] [+ $x 0.145] [+ $ytrack 0.145]
    }
    via4 $x $ytrack
}

# Draw an NMOS row, a channel of m4 tracks, a PMOS row and MIM units.
# The PMOS risers sit half a pitch off the NMOS ones, so that risers
# from the two rows never meet.
# A "-" in the track list leaves its slot empty, a wider gap between the
# tracks on either side of it.
proc lay::channel_cell {nmos pmos tracks caps ports {gap 0.6}} {
    if {$ports eq "all"} {set ports [lsearch -all -inline -not -exact $tracks -]}
    variable origin
    variable direction

    set track_y [dict create]
    set reach [dict create]
    set terminals {}
    set right_edge 0.0

    # size both rows
    set ntop 0.0
    set nbottom 0.0
    foreach device $nmos {
        lassign [mos_size {*}$device] width top bottom
        set ntop [max $ntop $top]
        set nbottom [min $nbottom $bottom]
    }
    set ptop 0.0
    set pbottom 0.0
    foreach device $pmos {
        lassign [mos_size {*}$device] width top bottom
        set ptop [max $ptop $top]
        set pbottom [min $pbottom $bottom]
    }

    # channel between the rows
    set channel0 [snap [+ $ntop 0.6]]
    set index 0
    foreach net $tracks {
        if {$net ne "-"} {
            dict set track_y $net [snap [+ $channel0 0.25 [* $index 0.5]]]
        }
        incr index
    }
    set channel1 [snap [+ $channel0 [* $index 0.5]]]
    set porigin [snap [+ $channel1 0.6 $ptop]]

    # draw both rows, each starting after its tap riser
    foreach type {n p} devices [list $nmos $pmos] {
        if {$type eq "n"} {
            set origin 0.0
            set direction 1
            set offset 0.25
            set supply vss
        } else {
            set origin $porigin
            set direction -1
            set offset 0.75
            set supply vdd
        }
        set tap_x [+ $offset 1.0]
        set x [+ $tap_x 0.6]
        foreach device $devices {
            lassign $device l wf columns gates
            lassign [mos $type $x $l $wf $columns $gates] width top bottom bars
            set k [expr {int(ceil($x + 0.1 - $offset))}]
            foreach net [dict keys $bars] {
                set riser [+ $offset $k]
                incr k
                lassign [dict get $bars $net] layer yrow xmin xmax
                lappend terminals [list $type $net $riser $layer [y $yrow] \
                    [min $xmin [- $riser 0.145]] [max $xmax [+ $riser 0.145]]]
            }
            set x [snap [+ [max [+ $x $width] [+ $riser 0.3]] $gap]]
        }
        set row_end($type) $x
        set right_edge [max $right_edge $x]

        # tap rail beyond the far side of the row, and its riser
        if {$type eq "n"} {
            set rail [- $nbottom 0.7]
        } else {
            set rail [- $pbottom 0.7]
        }
        set tap_diff [expr {$type eq "n" ? "psd" : "nsd"}]
        set tap_contact [expr {$type eq "n" ? "psc" : "nsc"}]
        rect $tap_diff [- $tap_x 0.3] [- $rail 0.4] $x $rail
        rect $tap_contact [- $tap_x 0.23] [- $rail 0.28] [- $x 0.07] [- $rail 0.12]
        rect m1 [- $tap_x 0.28] [- $rail 0.33] [- $x 0.02] [- $rail 0.07]
        lappend terminals [list $type $supply $tap_x m1 [y [- $rail 0.2]] \
            [- $tap_x 0.28] [- $x 0.02]]
        set rail_y($type) [y [- $rail 0.4]]
    }

    # n-well over the PMOS row and its rail
    abs nwell 0.0 [+ $channel1 0.3] [+ $row_end(p) 0.5] [+ $rail_y(p) 0.4]

    # capacitors right of the rows, the lower row shifted to keep
    # the strips of the two rows apart
    set cap_x(above) [+ $right_edge 2.0]
    set cap_x(below) [+ $right_edge 7.0]
    foreach cap $caps {
        lassign $cap top_net bottom_net size side
        if {$side eq "above"} {
            set y [+ $channel1 1.6]
        } else {
            set y [- $channel0 1.6 $size]
        }
        set x $cap_x($side)
        lassign [mim $x $y $size] plate island
        drop5 [+ $x 0.4] $plate [dict get $track_y $bottom_net]
        drop5 [+ $x $size 2.8] $island [dict get $track_y $top_net]
        dict lappend reach $bottom_net [+ $x 0.4]
        dict lappend reach $top_net [+ $x $size 2.8]
        set cap_x($side) [+ $x $size 6.0]
        set right_edge [max $right_edge [+ $x $size 4.5]]
    }

    # bars, vias and risers
    foreach terminal $terminals {
        lassign $terminal type net riser layer ybar xmin xmax
        set ytrack [dict get $track_y $net]
        dict lappend reach $net $riser
        if {$layer eq "m1"} {
            abs m1 $xmin [- $ybar 0.15] $xmax [+ $ybar 0.15]
            via1 $riser $ybar
            # widen the m2 landing between the stacked vias to its minimum area
            abs m2 [- $riser 0.3] [- $ybar 0.145] [+ $riser 0.3] [+ $ybar 0.145]
        } else {
            abs m2 $xmin [- $ybar 0.13] $xmax [+ $ybar 0.13]
        }
        via2 $riser $ybar
        abs m3 [- $riser 0.1] [- [min $ybar $ytrack] 0.145] \
            [+ $riser 0.1] [+ [max $ybar $ytrack] 0.145]
        via3 $riser $ytrack
    }

    # each track from the port at the left end to its last riser or strip,
    # so that it couples to its neighbours only where it must run
    foreach net $tracks {
        if {$net eq "-"} continue
        set yt [dict get $track_y $net]
        set end 0.6
        if {[dict exists $reach $net]} {
            set end [max $end [+ [max {*}[dict get $reach $net]] 0.3]]
        }
        abs m4 0.0 [- $yt 0.13] $end [+ $yt 0.13]
        set index [lsearch $ports $net]
        if {$index >= 0} {
            pin $net m4 0.0 [- $yt 0.13] 0.26 [+ $yt 0.13] [+ $index 1]
        } else {
            box values 0.0um [- $yt 0.13]um 0.26um [+ $yt 0.13]um
            label $net c m4
        }
    }
    return [list $right_edge $track_y]
}
