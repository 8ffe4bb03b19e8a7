#!/usr/bin/env tclsh
# testctl through the OpenROAD flow

set flow_dir [file dirname [file normalize [info script]]]
set platform ihp-sg13g2
set design testctl

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Pick the work folder
if {$argc > 1} {
    fail "usage: tclsh flow/run.tcl ?WORK_FOLDER?"
} elseif {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) orfs]
} else {
    set work [file join [file dirname $flow_dir] build flow]
}

# Check the tools and the kit
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
set kit_lib [file join $env(PDK_ROOT) $platform libs.ref sg13g2_stdcell lib]
set corners [dict create \
    slow [list [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib] 1.1] \
    fast [list [file join $kit_lib sg13g2_stdcell_fast_1p32V_m40C.lib] 0.9]]
dict for {corner setting} $corners {
    if {![file readable [lindex $setting 0]]} {
        fail "missing Liberty: [lindex $setting 0]"
    }
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing report: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the number in the last line that matches pattern
proc last_count {path pattern} {
    set matches [regexp -all -inline -line -- $pattern [read_text $path]]
    if {[llength $matches] == 0} {
        fail "no line matching '$pattern' in $path"
    }
    return [lindex $matches end]
}

proc show_tail {path} {
    if {[file readable $path]} {
        set lines [split [string trimright [read_text $path]] "\n"]
        puts stderr [join [lrange $lines end-30 end] "\n"]
    }
}

# Clear the previous run of this design
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder $platform $design]
}
file mkdir $work
set start [clock milliseconds]

# Run the stock flow from synthesis to the final reports and the kit's DRC
set make_log [file join $work flow.log]
puts "flow: running OpenROAD-flow-scripts in $work (log $make_log)"
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish drc >& $make_log} message]} {
    show_tail $make_log
    fail "OpenROAD-flow-scripts failed: [lindex [split $message \n] 0]"
}
puts [format "flow: routed in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

set logs [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set results [file join $work results $platform $design base]

# Count the detailed router's violations after its last iteration
set route_log [file join $logs 5_2_route.log]
set violations [dict create]
dict set violations routing [last_count $route_log {Number of violations = (\d+)}]
set markers [regexp -all -- {violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {$markers > [dict get $violations routing]} {
    dict set violations routing $markers
}

# Count the antenna violations after the last repair
dict set violations antenna_nets [last_count $route_log {Found (\d+) net violations}]
dict set violations antenna_pins [last_count $route_log {Found (\d+) pin violations}]

# Read the electrical and timing counts of the final report
set finish_report [file join $reports 6_finish.rpt]
foreach {key pattern} {
    max_slew {max slew violation count (\d+)}
    max_fanout {max fanout violation count (\d+)}
    max_capacitance {max cap violation count (\d+)}
    setup {setup violation count (\d+)}
    hold {hold violation count (\d+)}
} {
    dict set violations $key [last_count $finish_report $pattern]
}

# Count the kit's DRC markers
# The global density and coverage rules (Activ, GatPoly and every metal) are
# left to the chip, because they are judged over the chip after its fill. They
# are listed but not counted.
set drc_text [read_text [file join $reports 6_drc.lyrdb]]
if {![regexp {<categories>} $drc_text]} {
    fail "the DRC report has no categories"
}
set density_rules {}
foreach {whole name description} [regexp -all -inline -- \
        {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $drc_text] {
    if {[regexp {density|coverage ratio} $description]} {
        lappend density_rules $name
    }
}
set drc 0
set density_markers {}
foreach {whole category} [regexp -all -inline -- {<item>.*?<category>([^<]*)</category>} $drc_text] {
    set category [string trim $category ']
    if {$category in $density_rules} {
        lappend density_markers $category
    } else {
        incr drc
    }
}
dict set violations drc $drc
if {[llength $density_markers] > 0} {
    puts "flow: density rules left to the chip: [join [lsort -unique $density_markers] {, }]"
}

# Time the routed design at each corner alone
set setup_worst {}
set hold_worst {}
dict for {corner setting} $corners {
    set corner_log [file join $work timing_$corner.log]
    puts "flow: timing the $corner corner (log $corner_log)"
    set env(CORNER_LIBERTY) [lindex $setting 0]
    set env(CORNER_RC_SCALE) [lindex $setting 1]
    set env(CORNER_ODB) [file join $results 6_final.odb]
    set env(CORNER_SDC) [file join $flow_dir testctl.sdc]
    set env(CORNER_SPEF) [file join $work timing_$corner.spef]
    set env(RCX_RULES) [file join $env(FLOW_HOME) platforms $platform rcx_patterns.rules]
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 \
            [file join $flow_dir corner.tcl] >& $corner_log} message]} {
        show_tail $corner_log
        fail "timing failed at the $corner corner"
    }
    set setup [last_count $corner_log {^corner result setup_ns (-?[0-9.]+)$}]
    set hold [last_count $corner_log {^corner result hold_ns (-?[0-9.]+)$}]
    dict set violations electrical_$corner [last_count $corner_log {^corner result electrical (\d+)$}]
    puts "flow: $corner setup slack $setup ns, hold slack $hold ns"
    if {$setup_worst eq "" || $setup < $setup_worst} {
        set setup_worst $setup
    }
    if {$hold_worst eq "" || $hold < $hold_worst} {
        set hold_worst $hold
    }
}

# Print the figures
set total 0
dict for {key count} $violations {
    puts "flow: $key violations $count"
    incr total $count
}
puts [format "flow: finished in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
puts "violations = $total"
