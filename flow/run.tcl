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

set logs [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set results [file join $work results $platform $design base]
set make_command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
    WORK_HOME=$work NUM_CORES=1]

proc run_make {command log targets} {
    if {[catch {exec {*}$command {*}$targets >>& $log} message]} {
        show_tail $log
        fail "OpenROAD-flow-scripts failed: [lindex [split $message \n] 0]"
    }
}

# Run the stock flow from synthesis to the final reports and GDS
set make_log [file join $work flow.log]
file delete $make_log
puts "flow: running OpenROAD-flow-scripts in $work (log $make_log)"
run_make $make_command $make_log finish
puts [format "flow: routed in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Fill Activ and GatPoly with the kit's generator
# The flow's density fill step has already filled the metals. The kit's macro
# works on the layout of the current view, which klayout -zz does not create,
# so KLayout runs with a hidden view on Qt's offscreen platform instead.
set final_gds [file join $results 6_final.gds]
set filled_gds [file join $results 6_final_filled.gds]
set fill_log [file join $work fill_active.log]
set fill_macro [file join $env(PDK_ROOT) $platform libs.tech klayout tech macros sg13g2_filler_ActGatP.lym]
if {![file readable $fill_macro]} {
    fail "missing fill generator: $fill_macro"
}
puts "flow: filling Activ and GatPoly (log $fill_log)"
if {[catch {exec env QT_QPA_PLATFORM=offscreen klayout -z -nc -rx \
        -rd in_gds=$final_gds -rd out_gds=$filled_gds -rd macro=$fill_macro \
        -r [file join $flow_dir fill_active.py] >& $fill_log} message]} {
    show_tail $fill_log
    fail "Activ and GatPoly fill failed"
}
if {![regexp {fill_active: wrote } [read_text $fill_log]]} {
    show_tail $fill_log
    fail "Activ and GatPoly fill wrote no GDS"
}
file rename -force $filled_gds $final_gds

# Run the kit's DRC on the filled GDS
# The merged and final GDS are marked old, because the merge target has a
# phony prerequisite and would otherwise stream the GDS again without the fill.
run_make [concat $make_command -o [file join $results 6_1_merged.gds] -o $final_gds] $make_log drc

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

# Count the kit's DRC markers, rule by rule
set drc_text [read_text [file join $reports 6_drc.lyrdb]]
if {![regexp {<categories>} $drc_text]} {
    fail "the DRC report has no categories"
}
set drc 0
set drc_rules [dict create]
foreach {whole category} [regexp -all -inline -- {<item>.*?<category>([^<]*)</category>} $drc_text] {
    dict incr drc_rules [string trim $category ']
    incr drc
}
dict set violations drc $drc
dict for {rule count} $drc_rules {
    puts "flow: DRC rule $rule has $count markers"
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
