# Integrator 1: switch cell, capacitor array and top cell

namespace eval integrator1 {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

# List the columns and gates of one chopper row. The four switches go
# round the ring of nets forward for the first half of the fingers and
# backward for the second, so that every switch has the row centre as
# its centroid.
proc integrator1::chopper_row {l wf nets gates fingers} {
    lassign $nets first second third fourth
    lassign $gates on off
    if {$fingers % 2} {error "a chopper row needs an even finger count"}
    set columns {}
    set gate_list {}
    for {set sweep 0} {$sweep < $fingers / 2} {incr sweep} {
        lappend columns $first $second $third $fourth
        lappend gate_list $on $off $on $off
    }
    for {set sweep 0} {$sweep < $fingers / 2} {incr sweep} {
        lappend columns $first $fourth $third $second
        lappend gate_list $off $on $off $on
    }
    lappend columns $first
    return [list $l $wf $columns $gate_list]
}

# A chopper in two rows of diffusion, each with half the fingers of every
# switch: the second starts from the other side's net of the first pair, so
# that the two end columns of each row give both sides the same unshared
# diffusion and the same gate edges.
proc integrator1::chopper_rows {l wf nets gates fingers} {
    lassign $nets first second third fourth
    return [list \
        [chopper_row $l $wf [list $first $second $third $fourth] $gates [/ $fingers 2]] \
        [chopper_row $l $wf [list $third $fourth $first $second] $gates [/ $fingers 2]]]
}

namespace eval integrator1 {

    # transmission gates, DAC switches and choppers, diffusion shared where
    # two switches meet on one net. The p side is placed on the left, the
    # choppers and the switches between b0p and b0n in the centre, and the
    # n side mirrored on the right, each device with its columns reversed.
    variable nmos [list \
        {0.28 0.9 {vinp b1p vcm} {smp zro}} \
        {0.28 0.9 {b0p vinp} {smp0}} \
        {0.28 0.9 {b0p vcm b1p} {dz dz}} \
        {0.13 0.3 {b0p vrefn b1p} {dpd dpd}} \
        {0.28 0.9 {vcm tp vgp} {p1 p2}} \
        {0.28 0.9 {vgp y1p} {irst}} \
        {*}[chopper_rows 0.28 1.0 {oinp vgp oinn vgn} {chop chopb} 8] \
        {0.13 0.3 {b0p vrefn b0n} {tien tiep}} \
        {0.28 0.9 {b0p vcm b0n} {zro0 zro0}} \
        {*}[chopper_rows 0.28 1.0 {y1n ooutp y1p ooutn} {chop chopb} 8] \
        {0.28 0.9 {y1n vgn} {irst}} \
        {0.28 0.9 {vgn tn vcm} {p2 p1}} \
        {0.13 0.3 {b1n vrefn b0n} {dnd dnd}} \
        {0.28 0.9 {b1n vcm b0n} {dz dz}} \
        {0.28 0.9 {vinn b0n} {smp0}} \
        {0.28 0.9 {vcm b1n vinn} {zro smp}} \
    ]
    variable pmos [list \
        {0.15 1.5 {vinp b1p vcm} {smpb zrob}} \
        {0.15 1.5 {b0p vinp} {smp0b}} \
        {0.15 1.5 {b0p vcm b1p} {dzb dzb}} \
        {0.13 0.3 {b0p vrefp b1p} {dpu_b dpu_b}} \
        {0.15 1.5 {vcm tp vgp} {p1b p2b}} \
        {0.15 1.5 {vgp y1p} {irstb}} \
        {*}[chopper_rows 0.15 1.4 {oinp vgp oinn vgn} {chopb chop} 8] \
        {0.13 0.3 {b0p vrefp b0n} {tiepb tienb}} \
        {0.15 1.5 {b0p vcm b0n} {zro0b zro0b}} \
        {*}[chopper_rows 0.15 1.4 {y1n ooutp y1p ooutn} {chopb chop} 8] \
        {0.15 1.5 {y1n vgn} {irstb}} \
        {0.15 1.5 {vgn tn vcm} {p2b p1b}} \
        {0.13 0.3 {b1n vrefp b0n} {dnu_b dnu_b}} \
        {0.15 1.5 {b1n vcm b0n} {dzb dzb}} \
        {0.15 1.5 {vinn b0n} {smp0b}} \
        {0.15 1.5 {vcm b1n vinn} {zrob smpb}} \
    ]
    # m4 tracks of the switch cell, from the bottom. Each net of the signal
    # path has an empty slot on either side, and the clocks run apart from it.
    variable tracks {
        vss vinp vinn vcm vrefn vrefp - b0p b1p - b1n b0n - tp - tn -
        vgp - oinp - oinn - vgn - y1p - ooutp - ooutn - y1n -
        smp zro smp0 dz dpd dnd tien tiep zro0 p1 p2 chop chopb irst
        smpb zrob smp0b dzb dpu_b dnu_b tiepb tienb zro0b p1b p2b irstb vdd
    }

    # m3 columns of the top cell, from the cells outwards, with the same
    # empty slots around the signal path; nets not named here follow in
    # alphabetical order
    variable column_order {
        vss vdd vcm cm vbp vbpc vbn vbnc vbcm vrefp vrefn vinp vinn -
        b0p b1p - b1n b0n - tp - tn - vgp - oinp - oinn - vgn -
        y1p - ooutp - ooutn - y1n - -
    }

    # unit capacitor and array pitch
    variable unit 12.86
    variable columns 10
    variable rows 8
    # m4 tracks of each channel of the array, from the bottom, track_pitch apart. The
    # p side mirrors the n side about a vss track in the middle, so that no
    # track runs beside a track of the other side, and vss tracks shield the
    # channel's edges. Only the two inner channels carry the sampling nets.
    variable outer_tracks {vss vgp y1p vss y1n vgn vss}
    variable inner_tracks {vss vgp tp b0p b1p y1p vss y1n b1n b0n tn vgn vss}
    variable track_pitch 1.5

    # port order of the integrator1 subcircuit
    variable ports {
        vinp vinn vrefp vrefn vcm y1p y1n vbp vbpc vbn vbnc vbcm
        p1 p1b p2 p2b chop chopb irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b
        tien tienb tiep tiepb dpu_b dpd dnu_b dnd dz dzb vdd vss
    }
}

# Name the nets of one unit of the 8 x 6 array inside the dummy ring.
# Sampling units take the centre 4 x 2 block and integrating units the
# rest, each on a checkerboard, so that every capacitor's centroid is the
# array centre and the two sides mirror about the vertical axis.
proc integrator1::unit_nets {i j} {
    set even [expr {($i + $j) % 2 == 0}]
    if {$j >= 2 && $j <= 3 && $i >= 2 && $i <= 5} {
        if {$even} {
            set bottom [expr {$i == 2 && $j == 2 ? "b0p" : "b1p"}]
            return [list tp $bottom]
        }
        set bottom [expr {$i == 5 && $j == 2 ? "b0n" : "b1n"}]
        return [list tn $bottom]
    }
    if {$even} {return {vgp y1p}}
    return {vgn y1n}
}

# Draw the dummy unit once, both plates tied together
proc integrator1::draw_dummy {} {
    variable unit
    load dummycap -silent
    lassign [lay::mim 0 0 $unit] plate island
    lay::abs m5 [lindex $plate 2] 1.0 [lindex $island 0] 2.0
    lay::pin plate m5 [- [lindex $plate 2] 0.3] 1.0 [lindex $plate 2] 2.0 1
}

# Draw the capacitor array: rows in pairs around channels of m4 tracks
proc integrator1::draw_array {} {
    variable unit
    variable columns
    variable rows
    variable outer_tracks
    variable inner_tracks
    variable track_pitch
    load caparray -silent
    set pitch_x [+ $unit 6.0]
    set width [+ 2.0 [* $columns $pitch_x]]
    set track_y [dict create]
    set channels [list $outer_tracks $inner_tracks $inner_tracks $outer_tracks]

    set below 0.0
    for {set pair 0} {$pair < $rows / 2} {incr pair} {
        set array_tracks [lindex $channels $pair]
        set channel_height [* [llength $array_tracks] $track_pitch]
        set channel [+ $below $unit 1.6]
        set above [+ $channel $channel_height 1.6]

        # tracks of this channel
        set index 0
        foreach net $array_tracks {
            set y [lay::snap [+ $channel [/ $track_pitch 2.0] [* $index $track_pitch]]]
            dict lappend track_y $net $y
            lay::abs m4 0.0 [- $y 0.13] $width [+ $y 0.13]
            incr index
        }

        foreach gj [list [* 2 $pair] [+ [* 2 $pair] 1]] y [list $below $above] {
            for {set gi 0} {$gi < $columns} {incr gi} {
                set x [+ 2.6 [* $gi $pitch_x]]
                set dummy [expr {$gi == 0 || $gi == $columns - 1 || $gj == 0 || $gj == $rows - 1}]
                set up [expr {$gj % 2 == 0}]
                set tab_x [expr {$up ? $x + 2.0 : $x + 0.4}]
                if {$dummy} {
                    getcell dummycap child 0 0 parent ${x}um ${y}um
                    set plate [list [- $x 0.6] [- $y 0.6] [+ $x $unit 0.6] [+ $y $unit 0.6]]
                    set ytrack [lindex [dict get $track_y vss] end]
                    lay::drop5 $tab_x $plate $ytrack
                    continue
                }
                lassign [unit_nets [- $gi 1] [- $gj 1]] top bottom
                set offset [expr {$up ? 1.26 : 0.12}]
                lassign [lay::mim $x $y $unit $offset] plate island
                set island_x [+ [lindex $island 0] 0.19 0.31]
                lay::drop5 $tab_x $plate [lindex [dict get $track_y $bottom] end]
                lay::drop5 $island_x $island [lindex [dict get $track_y $top] end]
            }
        }
        set below [+ $above $unit 2.6]
    }

    # a port on every track end, named by net and channel
    set index 1
    foreach net [dict keys $track_y] {
        set pair 0
        foreach y [dict get $track_y $net] {
            lay::pin ${net}_$pair m4 0.0 [- $y 0.13] 0.26 [+ $y 0.13] $index
            incr index
            incr pair
        }
    }
    return $track_y
}

# Draw the top cell: array at the bottom, switches above it and OTA 1 on
# top, joined by one m3 column per net left of the cells
proc integrator1::draw {} {
    variable nmos
    variable pmos
    variable tracks
    variable ports
    variable column_order

    draw_dummy
    save dummycap
    set array_tracks [draw_array]
    save caparray
    load switches -silent
    lassign [lay::channel_cell $nmos $pmos $tracks {} all] switch_width switch_tracks
    save switches

    # stack the cells
    load integrator1 -silent
    set stubs [dict create]
    getcell caparray child 0 0 parent 0um 0um
    identify xarray
    load caparray
    select top cell
    set array_top [lindex [box values] 3]
    load integrator1
    dict for {net ys} $array_tracks {
        foreach y $ys {dict lappend stubs $net $y}
    }

    load switches
    select top cell
    set switch_box [box values]
    load integrator1
    set switch_y [lay::snap [- [+ $array_top 3.0] [lindex $switch_box 1]]]
    getcell switches child 0 0 parent 0um ${switch_y}um
    identify xswitches
    dict for {net y} $switch_tracks {
        dict lappend stubs $net [+ $switch_y $y]
    }

    load ota
    select top cell
    set ota_box [box values]
    load integrator1
    set ota_y [lay::snap [- [+ $switch_y [lindex $switch_box 3] 3.0] [lindex $ota_box 1]]]
    getcell ota child 0 0 parent 0um ${ota_y}um
    identify xota
    foreach {pin net} {
        inp oinp inn oinn outp ooutp outn ooutn cms cm cmg cm vcm vcm
        vbp vbp vbpc vbpc vbn vbn vbnc vbnc vbcm vbcm p1 p1 p1b p1b p2 p2 p2b p2b
        prst prst prstb prstb vdd vdd vss vss
    } {
        dict lappend stubs $net [+ $ota_y [dict get $ota::track_y $pin]]
    }

    # one m3 column per net, m4 stubs from the cell edges
    set order $column_order
    foreach net [lsort [dict keys $stubs]] {
        if {$net ni $order} {lappend order $net}
    }
    set column -1
    foreach net $order {
        incr column
        if {$net eq "-"} continue
        set x [lay::snap [- -1.0 [* $column 0.5]]]
        set ys [dict get $stubs $net]
        foreach y $ys {
            lay::abs m4 [- $x 0.145] [- $y 0.13] 0.26 [+ $y 0.13]
            lay::via3 $x $y
        }
        set bottom [min {*}$ys]
        set top [max [+ $bottom 0.8] {*}$ys]
        lay::abs m3 [- $x 0.1] [- $bottom 0.145] [+ $x 0.1] [+ $top 0.145]
        set index [lsearch $ports $net]
        if {$index >= 0} {
            lay::pin $net m3 [- $x 0.1] [- $bottom 0.145] [+ $x 0.1] [+ $bottom 0.145] [+ $index 1]
        } else {
            box values [- $x 0.1]um [- $bottom 0.145]um [+ $x 0.1]um [+ $bottom 0.145]um
            label $net c m3
        }
    }
}
