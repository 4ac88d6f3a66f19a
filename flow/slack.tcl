# one library corner a session, as sign-off times it
foreach name {CAL_LIB CAL_ODB CAL_SPEF CAL_SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        error "slack.tcl: $name is unset or names no file"
    }
}

proc read_parasitics {} {
    sta::set_path_divider [lindex [exec grep -m1 DIVIDER $::env(CAL_SPEF)] 1]
    read_spef $::env(CAL_SPEF)
    sta::set_path_divider /
}

read_liberty $::env(CAL_LIB)
read_db $::env(CAL_ODB)
read_parasitics

set ::clock_tree_built 1
source $::env(CAL_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# loads set by the SDC reach the nets' reduced models only once the SPEF is read again
read_parasitics

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

check_setup -verbose
# an unconstrained design reports an infinite slack, which must not pass
foreach {check side} {setup -max hold -min} {
    set slack [worst_slack $side]
    if {abs($slack) > 1e6} { error "slack.tcl: no $check path at $::env(CAL_CORNER)" }
    puts "slack $check $::env(CAL_CORNER) [format %.4f $slack]"
}
