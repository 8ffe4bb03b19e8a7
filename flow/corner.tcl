# testctl timing at one corner

# Check the settings
foreach name {CORNER_LIBERTY CORNER_ODB CORNER_SDC CORNER_SPEF CORNER_RC_SCALE RCX_RULES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corner timing: $name is not set"
        exit 1
    }
}

# Load the routed design with this corner's Liberty alone
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(CORNER_ODB)
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires and scale them to the corner
# The kit's rules file holds only the nominal corner, so resistance and
# capacitance are scaled by 1.1 at the slow corner and 0.9 at the fast one.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(CORNER_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Refuse a design with paths left out or loops cut
set endpoints [llength [sta::endpoints]]
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$endpoints == 0 || $problems ne ""} {
    puts stderr "corner timing: $endpoints endpoints\n$problems"
    exit 1
}

# Report the worst paths for the record
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures for the flow script
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "corner result endpoints $endpoints"
puts [format "corner result setup_ns %.4f" [expr {$setup * 1e9}]]
puts [format "corner result hold_ns %.4f" [expr {$hold * 1e9}]]
puts "corner result electrical $electrical"
