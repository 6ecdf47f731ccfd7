# ----------------------------------------------------------------------------
# sta.tcl : worst setup and hold slack of 6_final.odb at one corner
# ----------------------------------------------------------------------------

foreach var {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($var)]} { error "sta.tcl: $var is not set" }
}
foreach var {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
    if {![file exists $::env($var)]} { error "sta.tcl: $::env($var) does not exist" }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# The SDC with the tree built: port budgets from the mean clock arrival. Its
# set_load follows the first SPEF read, so the SPEF is read again after it.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set report $::env(FLOW_REPORT)
set fields {slew cap input_pins fanout}

proc figure {path_delay} {
    set slack [sta::worst_slack_cmd $path_delay]
    if {abs($slack) > 1e-3} { return "none" }   ;# no constrained path (INF)
    return [format %.4f [sta::time_sta_ui $slack]]
}

set setup [figure max]
set hold  [figure min]

# OpenSTA's report stream, captured into a string for the report file
proc captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message options]
    set text [sta::redirect_string_end]
    if {$failed} { return -options $options $message }
    return $text
}

set out [open $report w]
puts $out "# modulator_logic, corner $::env(FLOW_CORNER), 5% derate"
puts $out "# liberty $::env(FLOW_LIB)"
puts $out "# spef    $::env(FLOW_SPEF)"
puts $out "\n## check_setup"
puts $out [captured { check_setup -verbose }]
puts $out "\n## parasitics"
puts $out [captured { report_parasitic_annotation -report_unannotated }]
puts $out "\n## setup paths"
puts $out [captured { report_checks -path_delay max -group_path_count 3 -fields $fields -digits 3 }]
puts $out "\n## hold paths"
puts $out [captured { report_checks -path_delay min -group_path_count 3 -fields $fields -digits 3 }]
puts $out "\n## electrical"
puts $out [captured { report_check_types -max_slew -max_capacitance -max_fanout -violators }]
puts $out [captured { report_tns }]
puts $out "\n## figures"
puts $out "corner = $::env(FLOW_CORNER)"
puts $out "worst_setup_slack_ns = $setup"
puts $out "worst_hold_slack_ns = $hold"
close $out
puts "sta.tcl: $::env(FLOW_CORNER) setup $setup ns, hold $hold ns"
