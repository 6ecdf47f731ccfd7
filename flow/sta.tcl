# ----------------------------------------------------------------------------
# sta.tcl : timing and electrical checks of 6_final.odb at one corner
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

# ---------------------------------------------------------------- helpers ---

proc figure {path_delay} {
    set slack [sta::worst_slack_cmd $path_delay]
    if {abs($slack) > 1e-3} { return "none" }   ;# no constrained path (INF)
    return [format %.4f [sta::time_sta_ui $slack]]
}

# OpenSTA's report stream, captured into a string for the report file
proc captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message options]
    set text [sta::redirect_string_end]
    if {$failed} { return -options $options $message }
    return $text
}

# Findings of one check_setup kind. A message without OpenSTA's
# "There is/are N" form counts as one finding, so it can never read as zero.
proc setup_findings {flags} {
    set count 0
    foreach finding [sta::check_timing_cmd {*}$flags] {
        if {[regexp {^Warning: There (?:is|are) (\d+) } [lindex $finding 0] -> number]} {
            incr count $number
        } else {
            incr count
        }
    }
    return $count
}

proc annotation_count {text what} {
    if {![regexp -line "^Found (\\d+) $what drivers\\.\$" $text -> count]} {
        error "sta.tcl: report_parasitic_annotation gave no count of $what drivers"
    }
    return $count
}

# ---------------------------------------------------------------- checks ---

set setup [figure max]
set hold  [figure min]

# check_timing_cmd flags, in its order: no input delay, no output delay,
# multiple clocks, no clock, unconstrained endpoints, loops, generated clocks
set setup_checks {
    missing_input_delays          {1 0 0 0 0 0 0}
    missing_output_delays         {0 1 0 0 0 0 0}
    multiple_clock_pins           {0 0 1 0 0 0 0}
    unclocked_pins                {0 0 0 1 0 0 0}
    unconstrained_endpoints       {0 0 0 0 1 0 0}
    combinational_loops           {0 0 0 0 0 1 0}
    unsourced_generated_clocks    {0 0 0 0 0 0 1}
}
set setup_text [captured { check_setup -verbose }]
set setup_counts {}
dict for {key flags} $setup_checks {
    dict set setup_counts $key [setup_findings $flags]
}

set annotation [captured { report_parasitic_annotation -report_unannotated }]
set unannotated [annotation_count $annotation unannotated]
set partial     [annotation_count $annotation "partially unannotated"]

set setup_paths [captured { report_checks -path_delay max -group_path_count 3 -fields $fields -digits 3 }]
set hold_paths  [captured { report_checks -path_delay min -group_path_count 3 -fields $fields -digits 3 }]

# max_fanout_violation_count crashes (signal 11) unless a fanout check has
# run before it, so the counts are taken after report_check_types.
set electrical [captured { report_check_types -max_slew -max_capacitance -max_fanout -violators }]
set tns        [captured { report_tns }]
set slew_violators        [sta::max_slew_violation_count]
set capacitance_violators [sta::max_capacitance_violation_count]
set fanout_violators      [sta::max_fanout_violation_count]

# ---------------------------------------------------------------- report ---

set out [open $report w]
puts $out "# modulator_logic, corner $::env(FLOW_CORNER), 5% derate"
puts $out "# liberty $::env(FLOW_LIB)"
puts $out "# spef    $::env(FLOW_SPEF)"

puts $out "\n## check_setup"
puts $out $setup_text
dict for {key count} $setup_counts {
    puts $out [format "%-29s = %d" $key $count]
}

puts $out "\n## parasitics"
puts $out $annotation
puts $out [format "%-29s = %d" unannotated_drivers $unannotated]
puts $out [format "%-29s = %d" partially_unannotated_drivers $partial]

puts $out "\n## setup paths"
puts $out $setup_paths

puts $out "\n## hold paths"
puts $out $hold_paths

puts $out "\n## electrical"
puts $out $electrical
puts $out $tns
puts $out [format "%-29s = %d" slew_violators $slew_violators]
puts $out [format "%-29s = %d" capacitance_violators $capacitance_violators]
puts $out [format "%-29s = %d" fanout_violators $fanout_violators]

puts $out "\n## figures"
puts $out "corner = $::env(FLOW_CORNER)"
puts $out "worst_setup_slack_ns = $setup"
puts $out "worst_hold_slack_ns = $hold"
close $out

puts "sta.tcl: $::env(FLOW_CORNER) setup $setup ns, hold $hold ns,\
      unannotated drivers $unannotated, unconstrained endpoints\
      [dict get $setup_counts unconstrained_endpoints], slew, capacitance and\
      fanout violators $slew_violators, $capacitance_violators, $fanout_violators"
